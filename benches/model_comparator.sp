model_comparator testbench

*------------------------------------------------------------------------------
* model_comparator.sp  input-referred offset at seven common modes
*------------------------------------------------------------------------------

* The comparators at 0.05, 0.6 and 1.1 V come first, with the clock roots
* before them, exactly as in model_comparator_timing.sp: ngspice draws each
* device's mismatch in netlist order, so that a sample gives those three
* the same devices in both decks.

.param vd_0 = 0
.param vd_1 = 0
.param vd_2 = 0
.param vd_3 = 0
.param vd_4 = 0
.param vd_5 = 0
.param vd_6 = 0
.param od_0 = 0
.param od_1 = 0
.param od_2 = 0
.param od_3 = 0
.param cycles = 2

.csparam supply = {vdd}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdda   vdda_pin  0     {vdd}
rvdda   vdda_pin  vdda  1
vvddd   vddd_pin  0     {vdd}
rvddd   vddd_pin  vddd  1
vhost   vhost     0     {vdd}
vvss    vss       0     0

*------------------------------------------------------------------------------
* Clock
*------------------------------------------------------------------------------

* Decisions while clk is low, from 1 ns in 20 ns cycles; clk stays high
* after the last
vclk      clk_src  0  pulse({vdd} 0 1n 0.2n 0.2n 9.8n 20n {cycles})
xclk_drv  clk_src  0  0  vhost  vhost  clk  sky130_fd_sc_hd__clkbuf_4

* macro clock root, its own for the comparator whose strobe is timed
xclk_gate    vss  clk  vss  vss  vddd  vddd  clk_g  sky130_fd_sc_hd__and2b_1
xclk_buf     clk_g  vss  vss  vddd  vddd  clk_i  sky130_fd_sc_hd__clkbuf_4
xstrobe_gate vss  clk  vss  vss  vddd  vddd  strobe_g  sky130_fd_sc_hd__and2b_1
xstrobe_buf  strobe_g  vss  vss  vddd  vddd  strobe_i  sky130_fd_sc_hd__clkbuf_4

*------------------------------------------------------------------------------
* Comparators with their clock gates and buffers
*------------------------------------------------------------------------------

* Inputs through 1 kOhm onto 2.4 pF each, at vcm +- vd/2. The difference
* steps of the timing deck stay at zero here (timed = 0).
.subckt slice clk_i out vdda vddd vss vcm=0.6 vd=0 timed=0
.param s = {timed/2}
vpos     pos_src  0        {vcm + vd/2}
vneg     neg_src  0        {vcm - vd/2}
vstep_p  pos_mid  pos_src  pwl(0 {-s*od_0} 11n {-s*od_0} 11.2n {s*od_0} 31n {s*od_0} 31.2n {-s*od_0}
+                              51n {-s*od_0} 51.2n {s*od_1} 71n {s*od_1} 71.2n {-s*od_1}
+                              91n {-s*od_1} 91.2n {s*od_2} 111n {s*od_2} 111.2n {-s*od_2}
+                              131n {-s*od_2} 131.2n {s*od_3} 151n {s*od_3} 151.2n {-s*od_3})
vstep_n  neg_mid  neg_src  pwl(0 {s*od_0} 11n {s*od_0} 11.2n {-s*od_0} 31n {-s*od_0} 31.2n {s*od_0}
+                              51n {s*od_0} 51.2n {-s*od_1} 71n {-s*od_1} 71.2n {s*od_1}
+                              91n {s*od_1} 91.2n {-s*od_2} 111n {-s*od_2} 111.2n {s*od_2}
+                              131n {s*od_2} 131.2n {-s*od_3} 151n {-s*od_3} 151.2n {s*od_3})
rpos     pos_mid  inp  1k
rneg     neg_mid  inn  1k
xcp      inp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xcn      inn  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xgate    clk_i  vddd  vss  vss  vddd  vddd  comp_clk_n  sky130_fd_sc_hd__nor2b_1
xbuf     comp_clk_n  vss  vss  vddd  vddd  comp_clk  sky130_fd_sc_hd__clkbuf_4
xdut     inp  inn  comp_clk  out  vdda  vss  comparator
.ends slice

xoffset_0  clk_i     out_0  vdda  vddd  vss  slice  vcm=0.05  vd={vd_0}
xoffset_3  strobe_i  out_3  vdda  vddd  vss  slice  vcm=0.6   vd={vd_3}
xoffset_6  clk_i     out_6  vdda  vddd  vss  slice  vcm=1.1   vd={vd_6}
xoffset_1  clk_i     out_1  vdda  vddd  vss  slice  vcm=0.2   vd={vd_1}
xoffset_2  clk_i     out_2  vdda  vddd  vss  slice  vcm=0.35  vd={vd_2}
xoffset_4  clk_i     out_4  vdda  vddd  vss  slice  vcm=0.8   vd={vd_4}
xoffset_5  clk_i     out_5  vdda  vddd  vss  slice  vcm=0.95  vd={vd_5}

* a looser reltol moves the trip point by up to 0.1 mV
.option reltol=1e-4

*------------------------------------------------------------------------------
* Bisection
*------------------------------------------------------------------------------

* The seven common modes at once. Each trial is two decisions from a fresh
* start, read just before the second clk rise. Eight halvings of +-25 mV
* leave 0.2 mV. An offset outside that range ends at its edge.
.control
save v(out_0) v(out_1) v(out_2) v(out_3) v(out_4) v(out_5) v(out_6)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p

* vectors of the const plot outlive the trials' plots
setplot const
let halvings = 8
let low = vector(7)*0 - 25m
let high = vector(7)*0 + 25m
let outs = vector(7)
let step = 0
while step < halvings
  let middle = (low + high)/2
  let k = 0
  while k < 7
    let level = middle[k]
    alterparam vd_$&k = $&level
    let k = k + 1
  end
  reset
  tran 0.5n 30.5n
  let last = length(v(out_0)) - 1
  let outs[0] = v(out_0)[last]
  let outs[1] = v(out_1)[last]
  let outs[2] = v(out_2)[last]
  let outs[3] = v(out_3)[last]
  let outs[4] = v(out_4)[last]
  let outs[5] = v(out_5)[last]
  let outs[6] = v(out_6)[last]
  let k = 0
  while k < 7
    if outs[k] > supply/2
      let high[k] = middle[k]
    else
      let low[k] = middle[k]
    end
    let k = k + 1
  end
  let step = step + 1
end

let offset = 1000*(low + high)/2
let k = 0
while k < 7
  let level = offset[k]
  echo "offset_mv_$&k = $&level"
  let k = k + 1
end
print halvings
rusage all
.endc

.end
