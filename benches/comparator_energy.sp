comparator_energy testbench

*------------------------------------------------------------------------------
* comparator_energy.sp  supply energy of a comparator decision
*------------------------------------------------------------------------------

.param vcm       = 0.6
.param overdrive = 1m

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vvdd  vdd_pin    0      {vdd}
rvdd  vdd_pin    vdda   1
vvdl  logic_pin  0      {vdd}
rvdl  logic_pin  vlogic 1
vss   vss        0      0

*------------------------------------------------------------------------------
* Clock
*------------------------------------------------------------------------------
* ten decisions from 22 ns, the last eight measured, then held in reset
vclock  clock_in  0  pulse(0 {vdd} 22n 0.2n 0.2n 9.8n 20n 10)
xclock  clock_in  vss  vss  vlogic  vlogic  clk  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------
* The positive input swaps sides every other cycle, so the output toggles
* and the set-reset latch's own charge is counted. It stops with the clock.
vpos  pos_src  0    pulse({vcm+overdrive} {vcm-overdrive} 35n 0.2n 0.2n 19.8n 40n 5)
vneg  neg_src  0    {vcm}
rpos  pos_src  inp  1k
rneg  neg_src  inn  1k
xcp   inp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xcn   inn  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34

*------------------------------------------------------------------------------
* Comparator and its load
*------------------------------------------------------------------------------
xdut    inp  inn  clk  out  vdda  vss  comparator
xclinv  clk  vss  vss  vlogic  vlogic  clock_bar  sky130_fd_sc_hd__inv_2
xflop   clock_bar  out  vss  vss  vlogic  vlogic  flop_q  sky130_fd_sc_hd__dfxtp_1

.option reltol=1e-4

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Energy from vdda over eight whole cycles, and the reset-state current
* once the decisions are over
.control
save i(vvdd) v(vdd_pin)
tran 20p 400n
meas tran charge_busy  integ i(vvdd) from=60n  to=220n
meas tran charge_idle  integ i(vvdd) from=300n to=400n
let energy_fj = -charge_busy*v(vdd_pin)[0]/8*1e15
let idle_na   = -charge_idle/100n*1e9
echo energy_fj = $&energy_fj
echo idle_na = $&idle_na
.endc

.end
