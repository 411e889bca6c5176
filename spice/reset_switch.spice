*------------------------------------------------------------------------------
* reset_switch.spice  ramp node reset to ground
*------------------------------------------------------------------------------

.subckt reset_switch ramp rst vss

* 1 um wide, 0.5 um long: about 3 kOhm at ss, so the ramp (2.4 pF) resets
* in a few ns, while the off current stays in the tens of pA at ff, 105 C
xm1  ramp  rst  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends reset_switch
