model_check testbench

*------------------------------------------------------------------------------
* model_check.sp  whole converter at the model check's fixed inputs
*------------------------------------------------------------------------------

.param vref=1.2
.param tper=20n

.include $ROOT/benches/converter_bench.inc

* no power-down pulse in this run
vpd_wake  pd_wake_src  0  0

* Inputs, in volts with the nominal LSB of 4.453 mV:
*   0.011133   p = 2.5, bottom of the range
*   0.35       lower handover of the comparator's input pairs
*   0.640137   p = 143.75, below the boundary of rows 8 and 9
*   0.642363   p = 144.25, above it
*   0.9        upper handover
*   1.124414   p = 252.5, top of the range
*
* One transient with frames back to back, paused after each result edge to
* read the code and set the next input. The list lives in the const plot,
* because every other vector stays with the plot it was made in.
.control
save v(code_value)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p
setplot const
compose levels values 0.011133 0.35 0.640137 0.642363 0.9 1.124414
let frame = 0
let frame_start = 5.5*tper
setplot tran1

let t_max = (5.5 + 50*length(const.levels) + 1)*tper
let level = const.levels[0]
alter vvin dc = $&level
let t_stop = (5.5 + 48.75)*tper
stop when time = $&t_stop
tran 2n $&t_max

while const.frame < length(const.levels)
  let t_read = const.frame_start + 48.5*tper
  meas tran code_read find v(code_value) at=$&t_read
  let level = const.levels[const.frame]
  let code = floor(code_read + 0.5)
  echo conversion $&level $&code
  let const.frame = const.frame + 1
  if const.frame < length(const.levels)
    let level = const.levels[const.frame]
    alter vvin dc = $&level
    let const.frame_start = const.frame_start + 50*tper
    let t_stop = const.frame_start + 48.75*tper
    stop when time = $&t_stop
    resume
  end
end
rusage all
.endc
