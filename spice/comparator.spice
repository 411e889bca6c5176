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
* 8 um2 each holds the offset where this pair works alone, near 1.1 V.
* W/L of 8 keeps it in moderate inversion for gain.
xn1  nd_p  inp  ntail  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1  ad=1.16  as=2.32  pd=8.58  ps=17.16  nf=2
xn2  nd_n  inn  ntail  vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1  ad=1.16  as=2.32  pd=8.58  ps=17.16  nf=2

* Long tail limits the current, so the pair keeps its gain at high inputs.
* 1.5 um wide for decisions near mid-range at ss, where the tail alone sets
* how fast nd_p and nd_n fall.
xn3  ntail  clk  nstop  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=2  ad=0.435  as=0.435  pd=3.58  ps=3.58

* precharge
xn4  nd_p   clk  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xn5  nd_n   clk  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* The common source is held at vdda in reset, so the input devices sit off
* in depletion at every input level. This keeps their gate capacitance low
* and flat, and leaves no charge from one decision to the next.
xn6  ntail  clk  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* PMOS input stage
*------------------------------------------------------------------------------
* 30 um2 each, because the lvt PMOS matches poorly and alone sets the
* offset near 0 V
xp1  pd_p  inp  ptail  vdda  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2.5  ad=3.48  as=3.48  pd=24.58  ps=24.58
xp2  pd_n  inn  ptail  vdda  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2.5  ad=3.48  as=3.48  pd=24.58  ps=24.58

* The tail draws on a precharged capacitor, not on vdda. The pair stops once
* the capacitor has fallen to an input plus a threshold, so its channel
* charge is not taken from the supply at every decision. The 295 fF keeps
* decisions near mid-range fast enough at ss.
* 0.3 um long, so the switch limits the current at ff, where the stage's
* gain near 0 V would otherwise leave xp8 and xp9 as the main offset
xp3  ptail     clk_b  pstop     vdda  sky130_fd_pr__pfet_01v8  w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58
xp4  tail_cap  clk    vdda      vdda  sky130_fd_pr__pfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xc1  tail_cap  vss  sky130_fd_pr__cap_mim_m3_1  w=12  l=12

* reset, common source to vss for the same reason as the NMOS stage
xp5  pd_p   clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xp6  pd_n   clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xp7  ptail  clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Crossed onto the NMOS stage outputs, so both stages drive one latch. 3 um2
* holds their mismatch, divided by the PMOS stage's small gain near 0 V, to
* about a millivolt.
xp8  nd_p  pd_n  vss  vss  sky130_fd_pr__nfet_01v8  w=3  l=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xp9  nd_n  pd_p  vss  vss  sky130_fd_pr__nfet_01v8  w=3  l=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

*------------------------------------------------------------------------------
* Latch
*------------------------------------------------------------------------------
* Stacked inputs: the first stage outputs feed the latch through PMOS in
* series with its pull-ups, so no current flows once it has decided. lvt
* devices turn on after a short fall of nd_p and nd_n, for speed at ss.
xl1  src_p  nd_p  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xl2  src_n  nd_n  vdda  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* cross-coupled pair, 0.25 um long to halve the pull-up mismatch
xl3  lat_p  lat_n  src_p  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.25  ad=0.29   as=0.29   pd=2.58  ps=2.58
xl4  lat_n  lat_p  src_n  vdda  sky130_fd_pr__pfet_01v8  w=1    l=0.25  ad=0.29   as=0.29   pd=2.58  ps=2.58
xl5  lat_p  lat_n  vss    vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  ad=0.145  as=0.145  pd=1.58  ps=1.58
xl6  lat_n  lat_p  vss    vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  ad=0.145  as=0.145  pd=1.58  ps=1.58

* reset
xl7  lat_p  clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xl8  lat_n  clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* Output latch and buffer
*------------------------------------------------------------------------------
* NOR set-reset latch. Both latch nodes are low in reset, so it holds the
* last decision, and a decision not made before clk falls leaves it as it was.
xs1  set_p  lat_n  vdda   vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs2  q      q_b    set_p  vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs3  q      lat_n  vss    vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xs4  q      q_b    vss    vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xs5  set_n  lat_p  vdda   vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs6  q_b    q      set_n  vdda  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
xs7  q_b    lat_p  vss    vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
xs8  q_b    q      vss    vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* output buffer, one flop D input and its wire
xo1  out  q_b  vdda  vdda  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xo2  out  q_b  vss   vss   sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Early stop
*------------------------------------------------------------------------------
* Once a latch node has risen, both stages are cut from their tails, so the
* losing side of nd_p and nd_n and the tail capacitor stop discharging and
* are not recharged in full at the next reset.
xd1  undecided  lat_p      mid_d     vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd2  mid_d      lat_n      vdda      vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd3  undecided  lat_p      vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd4  undecided  lat_n      vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd5  decided    undecided  vdda      vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd6  decided    undecided  vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

xd7  nstop      undecided  vss       vss   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xd8  pstop      decided    tail_cap  vdda  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58

.ends comparator
