*------------------------------------------------------------------------------
* converter_bench.inc  supplies, clock, input and converter for the decks
*------------------------------------------------------------------------------

.include $ROOT/spice/kerbstep.spice

.param tedge=0.2n

* KLU factors the large matrix faster. Device bypass would save more, but it
* moves the top endpoint at ff (design notes, 1.1).
.option klu
.param t_release={2*tper}
.param t_first={5.5*tper}
.param t_frame={50*tper}
.param vin_0=0.3
.csparam tper={tper}
.csparam supply={vdd}


*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdda   vdda_pin   0  {vdd}
rvdda   vdda_pin   vdda   1
vvddd   vddd_pin   0  {vdd}
rvddd   vddd_pin   vddd   1
vvref   vref_pin   0  {vref}
rvref   vref_pin   vref   1

* host drivers have their own supply, so the macro's current stays apart
vhost   vhost      0  {vdd}

*------------------------------------------------------------------------------
* Converter
*------------------------------------------------------------------------------

* first among the kit's devices, so that a seed draws the same mismatch for
* its blocks here as in the block decks of the behavioural model

xdut vin vref vdda vddd 0 clk rst_n pd start
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 done ready kerbstep

* host inputs
ccode_0  code_0  0  2f
ccode_1  code_1  0  2f
ccode_2  code_2  0  2f
ccode_3  code_3  0  2f
ccode_4  code_4  0  2f
ccode_5  code_5  0  2f
ccode_6  code_6  0  2f
ccode_7  code_7  0  2f
cdone    done    0  2f
cready   ready   0  2f

* code as a number, for the measurements only
bcode   code_value  0  v = u(v(code_0)-{vdd/2}) + 2*u(v(code_1)-{vdd/2}) + 4*u(v(code_2)-{vdd/2})
+ + 8*u(v(code_3)-{vdd/2}) + 16*u(v(code_4)-{vdd/2}) + 32*u(v(code_5)-{vdd/2})
+ + 64*u(v(code_6)-{vdd/2}) + 128*u(v(code_7)-{vdd/2})

*------------------------------------------------------------------------------
* Clock and controls
*------------------------------------------------------------------------------

* Rising edges at (k + 1/2) tper. pd falls between edges, so the first frame
* starts at the fourth edge after release, at t_first.
vclk    clk_src    0  pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
* pd rises just after the start: the cosimulated controller's registers
* take their reset values on that edge, where silicon takes them from the level.
vpd     pd_src     0  pwl(0 0 {tper/4} 0 {tper/4+tedge} {vdd} {t_release} {vdd} {t_release+tedge} 0)
vrst    rst_src    0  {vdd}
vstart  start_src  0  {vdd}

xclk_drv    clk_src    0  0  vhost  vhost  clk    sky130_fd_sc_hd__clkbuf_4
* pd_wake_src comes from the deck: power-down pulses during the run
xpd_drv     pd_src  pd_wake_src  0  0  vhost  vhost  pd  sky130_fd_sc_hd__or2_1
xrst_drv    rst_src    0  0  vhost  vhost  rst_n  sky130_fd_sc_hd__buf_2
xstart_drv  start_src  0  0  vhost  vhost  start  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Input
*------------------------------------------------------------------------------

* set between frames by the deck's measurement block
vvin    vin_src    0  dc {vin_0}
rvin    vin_src    vin  1k
