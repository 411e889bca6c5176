comparator_offset testbench

*------------------------------------------------------------------------------
* comparator_offset.sp  input-referred offset by bisection
*------------------------------------------------------------------------------

.param vcm = 0.6
.param vd  = 0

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
vclock  clock_in  0  pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
xclock  clock_in  vss  vss  vlogic  vlogic  clk  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------
* each input carries about 2.3 pF, the size of the ramp and hold nodes
vpos  pos_src  0    {vcm + vd/2}
vneg  neg_src  0    {vcm - vd/2}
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

* a looser reltol moves the trip point by up to 0.1 mV
.option reltol=1e-4

*------------------------------------------------------------------------------
* Bisection
*------------------------------------------------------------------------------
* Each trial is two decisions from a fresh start, read just before the
* second clk fall. Ten halvings of +-30 mV give 0.06 mV. An offset outside
* that range ends at its edge, which fails the limit.
.control
save v(out) v(vdd_pin)
let low  = -30m
let high = 30m
let step = 0
while step < 10
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 50p 31.5n
  let last = length(v(out)) - 1
  if v(out)[last] > v(vdd_pin)[0]/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = 1000*(low + high)/2
echo offset_mv = $&offset
.endc

.end
