*------------------------------------------------------------------------------
* comparator.spice  complementary-input double-tail dynamic comparator
*------------------------------------------------------------------------------

.subckt comparator inp inn clk out vdda vss

*------------------------------------------------------------------------------
* Clock inverter
*------------------------------------------------------------------------------
xck1  clk_b  clk  vdda  vdda  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xck2  clk_b  clk  vss   vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* NMOS input stage
*------------------------------------------------------------------------------
* 14 um2 each holds the offset where this pair works alone, near 1.1 V.
* W/L of 18 gives the subthreshold current that decisions near mid-range
* need at ss. Two fingers with a shared drain load nd_p and nd_n like a
* single 8 um finger.
xn1  nd_p  inp  ntail  vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.875  ad=2.32  as=4.64  pd=16.58  ps=33.16  nf=2
xn2  nd_n  inn  ntail  vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.875  ad=2.32  as=4.64  pd=16.58  ps=33.16  nf=2

* The long tail limits the current, so the pair keeps its gain at high
* inputs. It is 1.5 um wide because at ss its triode drop near mid-range
* cuts the pair's subthreshold current several times over.
xn3  ntail  clk  nstop  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=2  ad=0.435  as=0.435  pd=3.58  ps=3.58

* precharge
xn4  nd_p   clk  vdda  vdda  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xn5  nd_n   clk  vdda  vdda  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* In reset the common source is pulled to a threshold below vdda, and the
* pair's own leakage lifts it further near the top of the range, so the
* input devices stay off at every input level. This keeps their gate
* capacitance low and flat, leaves no charge from one decision to the next,
* and takes less charge than a full swing.
xn6  vdda  clk_b  ntail  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* PMOS input stage
*------------------------------------------------------------------------------
* 26 um2 each, the most that the ramp-node capacitance budget leaves beside
* the NMOS pair. The lvt PMOS matches poorly and alone sets the offset near
* 0 V. Two fingers halve the drain junction on pd_p and pd_n.
xp1  pd_p  inp  ptail  vdda  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2.167  ad=1.74  as=3.48  pd=12.58  ps=25.16  nf=2
xp2  pd_n  inn  ptail  vdda  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2.167  ad=1.74  as=3.48  pd=12.58  ps=25.16  nf=2

* The tail draws on a precharged capacitor, not on vdda. The pair stops once
* the capacitor has fallen to an input plus a threshold, so its channel
* charge is not taken from the supply at every decision. 167 fF is the
* smallest that keeps decisions near 0 V fast enough at ss.
* 0.3 um long, so the switch limits the current at ff, where the stage's
* gain near 0 V would otherwise leave xp8 and xp9 as the main offset
xp3  ptail     clk_b  pstop  vdda  sky130_fd_pr__pfet_01v8  w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xp4  tail_cap  clk    vdda   vdda  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xc1  tail_cap  vss  sky130_fd_pr__cap_mim_m3_1  w=9  l=9

* reset, common source to vss for the same reason as the NMOS stage
xp5  pd_p   clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xp6  pd_n   clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xp7  ptail  clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Crossed onto the NMOS stage outputs, so both stages drive one latch. At
* ff near 0 V the PMOS stage reaches these gates with a gain below 2, so
* they are 6 um2 each. Two fingers with a shared drain keep their load on
* nd_p and nd_n small.
xp8  nd_p  pd_n  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1.5  ad=0.58  as=1.16  pd=4.58  ps=9.16  nf=2
xp9  nd_n  pd_p  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1.5  ad=0.58  as=1.16  pd=4.58  ps=9.16  nf=2

*------------------------------------------------------------------------------
* Latch
*------------------------------------------------------------------------------
* Stacked inputs: the first stage outputs feed the latch through PMOS in
* series with its pull-ups, so no current flows once it has decided. lvt
* devices turn on after a short fall of nd_p and nd_n, for speed at ss.
xl1  src_p  nd_p  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xl2  src_n  nd_n  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* cross-coupled pair, 0.25 um long to halve the pull-up mismatch
* lvt pull-downs join the regeneration sooner at ss
xl3  lat_p  lat_n  src_p  vdda  sky130_fd_pr__pfet_01v8      w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xl4  lat_n  lat_p  src_n  vdda  sky130_fd_pr__pfet_01v8      w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xl5  lat_p  lat_n  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
xl6  lat_n  lat_p  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58

* reset
xl7  lat_p  clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xl8  lat_n  clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

*------------------------------------------------------------------------------
* Output latch and buffer
*------------------------------------------------------------------------------
* NOR set-reset latch. Both latch nodes are low in reset, so it holds the
* last decision, and a decision not made before clk falls leaves it as it was.
* lvt set and reset inputs flip it earlier at ss.
xs1  set_p  lat_n  vdda   vdda  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs2  q      q_b    set_p  vdda  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs3  q      lat_n  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xs4  q      q_b    vss    vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xs5  set_n  lat_p  vdda   vdda  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs6  q_b    q      set_n  vdda  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs7  q_b    lat_p  vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xs8  q_b    q      vss    vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* output buffer, one flop D input and its wire
xo1  out  q_b  vdda  vdda  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xo2  out  q_b  vss   vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Early stop
*------------------------------------------------------------------------------
* Once a latch node rises, both input stages are cut from their tails, so
* nd_p, nd_n and the tail capacitor stop discharging after the decision.
* This saves about a fifth of a decision's charge near 1.1 V.

* NOR of the latch nodes, high until the latch decides
* 0.25 um where a device is off in reset: at 0.15 um these three leak about
* 0.1 uA together at ff, 105 C, in power-down
xd1  undecided  lat_p      mid_d     vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xd2  mid_d      lat_n      vdda      vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
xd3  undecided  lat_p      vss       vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  ad=0.145  as=0.145  pd=1.58  ps=1.58
xd4  undecided  lat_n      vss       vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  ad=0.145  as=0.145  pd=1.58  ps=1.58
xd5  decided    undecided  vdda      vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.25  ad=0.29   as=0.29   pd=2.58  ps=2.58
xd6  decided    undecided  vss       vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* wide, so that their drop adds nothing to the tails' before the decision
xd7  nstop      undecided  vss       vss   sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
xd8  pstop      decided    tail_cap  vdda  sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends comparator
