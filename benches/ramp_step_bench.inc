*------------------------------------------------------------------------------
* ramp_step_bench.inc  array, drivers and step sequence of the ramp step
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

* No net is called vdd or vref: a node of that name on an instance line is
* read as the parameter.
vvdda   vdda_pin  0          {vdd}
rvdda   vdda_pin  vdda       1
vvddd   vddd_pin  0          {vdd}
rvddd   vddd_pin  vddd       1
vvref   vref_pin  0          {vref}
rvref   vref_pin  reference  1
vvss    vss_pin   0          0
rvss    vss_pin   vss        1

*------------------------------------------------------------------------------
* Timing
*------------------------------------------------------------------------------

* Each step starts from a settled state and is held for 40 ns, two clock
* periods, whose last 9 ns give its settled value. In a frame the next step
* follows after 20 ns, when the ramp has settled just as far.
*
*   edge  time    step                              units up  nominal LSB
*   e0     40 ns  reset switch and sampler open         0
*   e1     60 ns  first coarse                         16       +16
*   e2    100 ns  coarse, row 1                        32       +16
*   e3    140 ns  rows 2 to 14 (setup)                240
*   e4    180 ns  coarse, row 15                      256       +16
*   e5    220 ns  step-back at K = 16                 241       -15
*   e6    260 ns  fine, row 15                        242        +1
*   e7    300 ns  back to 16 rows (setup)             256
*   e8    340 ns  step-back at K = 15                 225       -31
*   e9    380 ns  units 1 to 14 of row 14 (setup)     239
*   e10   420 ns  fine, last unit of row 14           240        +1
*   e11   460 ns  fine, crossing into row 15          241        +1
*   e12   500 ns  down to 2 rows (setup)               32
*   e13   540 ns  step-back at K = 1                    1       -31
*   e14   580 ns  fine, row 0                           2        +1

.param e0  = 40n
.param e1  = 60n
.param e2  = 100n
.param e3  = 140n
.param e4  = 180n
.param e5  = 220n
.param e6  = 260n
.param e7  = 300n
.param e8  = 340n
.param e9  = 380n
.param e10 = 420n
.param e11 = 460n
.param e12 = 500n
.param e13 = 540n
.param e14 = 580n

* Controller outputs are kit buffers fed at the clock edge plus the clock to
* output of a flop at the slow corner (dfrtp_1, about 0.7 ns), kept at every
* corner. Falling controls lead rising ones by 0.2 ns, so that the decode gates
* of units that stay raised through a change of decode input see the order
* that makes them glitch.
.param rise_delay = 0.85n
.param fall_delay = 0.65n
.param edge       = 0.1n

*------------------------------------------------------------------------------
* Controller outputs
*------------------------------------------------------------------------------

* reset and sample, high in track and low from e0
vreset      set_reset     0  pwl(0 {vdd}  {e0+fall_delay} {vdd}  {e0+fall_delay+edge} 0)
vcompare    set_compare   0  0

* full rows
vfull_0     set_full_0    0  pwl(0 0  {e1+rise_delay} 0  {e1+rise_delay+edge} {vdd}
+                                {e13+fall_delay} {vdd}  {e13+fall_delay+edge} 0)
vfull_1     set_full_1    0  pwl(0 0  {e2+rise_delay} 0  {e2+rise_delay+edge} {vdd}
+                                {e13+fall_delay} {vdd}  {e13+fall_delay+edge} 0)
vmiddle     set_middle    0  pwl(0 0  {e3+rise_delay} 0  {e3+rise_delay+edge} {vdd}
+                                {e12+fall_delay} {vdd}  {e12+fall_delay+edge} 0)
vfull_14    set_full_14   0  pwl(0 0  {e3+rise_delay} 0  {e3+rise_delay+edge} {vdd}
+                                {e8+fall_delay} {vdd}  {e8+fall_delay+edge} 0
+                                {e11+rise_delay} 0  {e11+rise_delay+edge} {vdd}
+                                {e12+fall_delay} {vdd}  {e12+fall_delay+edge} 0)
vfull_15    set_full_15   0  pwl(0 0  {e4+rise_delay} 0  {e4+rise_delay+edge} {vdd}
+                                {e5+fall_delay} {vdd}  {e5+fall_delay+edge} 0
+                                {e7+rise_delay} 0  {e7+rise_delay+edge} {vdd}
+                                {e8+fall_delay} {vdd}  {e8+fall_delay+edge} 0)

* active row
vactive_0   set_active_0  0  pwl(0 0  {e13+rise_delay} 0  {e13+rise_delay+edge} {vdd})
vactive_1   set_active_1  0  0
vactive_14  set_active_14 0  pwl(0 0  {e8+rise_delay} 0  {e8+rise_delay+edge} {vdd}
+                                {e11+fall_delay} {vdd}  {e11+fall_delay+edge} 0)
vactive_15  set_active_15 0  pwl(0 0  {e5+rise_delay} 0  {e5+rise_delay+edge} {vdd}
+                                {e7+fall_delay} {vdd}  {e7+fall_delay+edge} 0
+                                {e11+rise_delay} 0  {e11+rise_delay+edge} {vdd}
+                                {e12+fall_delay} {vdd}  {e12+fall_delay+edge} 0)

* unit thermometer
vunit_0     set_unit_0    0  pwl(0 0  {e5+rise_delay} 0  {e5+rise_delay+edge} {vdd}
+                                {e7+fall_delay} {vdd}  {e7+fall_delay+edge} 0
+                                {e8+rise_delay} 0  {e8+rise_delay+edge} {vdd}
+                                {e12+fall_delay} {vdd}  {e12+fall_delay+edge} 0
+                                {e13+rise_delay} 0  {e13+rise_delay+edge} {vdd})
vunit_1     set_unit_1    0  pwl(0 0  {e6+rise_delay} 0  {e6+rise_delay+edge} {vdd}
+                                {e7+fall_delay} {vdd}  {e7+fall_delay+edge} 0
+                                {e9+rise_delay} 0  {e9+rise_delay+edge} {vdd}
+                                {e11+fall_delay} {vdd}  {e11+fall_delay+edge} 0
+                                {e14+rise_delay} 0  {e14+rise_delay+edge} {vdd})
vunit_2     set_unit_2    0  pwl(0 0  {e9+rise_delay} 0  {e9+rise_delay+edge} {vdd}
+                                {e11+fall_delay} {vdd}  {e11+fall_delay+edge} 0)
vunit_15    set_unit_15   0  pwl(0 0  {e10+rise_delay} 0  {e10+rise_delay+edge} {vdd}
+                                {e11+fall_delay} {vdd}  {e11+fall_delay+edge} 0)

* one buffer a control line, as in the controller
xbuf_rst        set_reset      vss vss vddd vddd rst        sky130_fd_sc_hd__buf_2
xbuf_smp        set_reset      vss vss vddd vddd smp        sky130_fd_sc_hd__buf_2
xbuf_comp_clk   set_compare    vss vss vddd vddd comp_clk   sky130_fd_sc_hd__buf_2

xbuf_full_0     set_full_0     vss vss vddd vddd full_0     sky130_fd_sc_hd__buf_2
xbuf_full_1     set_full_1     vss vss vddd vddd full_1     sky130_fd_sc_hd__buf_2
xbuf_full_14    set_full_14    vss vss vddd vddd full_14    sky130_fd_sc_hd__buf_2
xbuf_full_15    set_full_15    vss vss vddd vddd full_15    sky130_fd_sc_hd__buf_2

xbuf_active_0   set_active_0   vss vss vddd vddd active_0   sky130_fd_sc_hd__buf_2
xbuf_active_1   set_active_1   vss vss vddd vddd active_1   sky130_fd_sc_hd__buf_2
xbuf_active_14  set_active_14  vss vss vddd vddd active_14  sky130_fd_sc_hd__buf_2
xbuf_active_15  set_active_15  vss vss vddd vddd active_15  sky130_fd_sc_hd__buf_2

xbuf_unit_0     set_unit_0     vss vss vddd vddd unit_0     sky130_fd_sc_hd__buf_2
xbuf_unit_1     set_unit_1     vss vss vddd vddd unit_1     sky130_fd_sc_hd__buf_2
xbuf_unit_2     set_unit_2     vss vss vddd vddd unit_2     sky130_fd_sc_hd__buf_2
xbuf_unit_3     set_unit_2     vss vss vddd vddd unit_3     sky130_fd_sc_hd__buf_2
xbuf_unit_4     set_unit_2     vss vss vddd vddd unit_4     sky130_fd_sc_hd__buf_2
xbuf_unit_5     set_unit_2     vss vss vddd vddd unit_5     sky130_fd_sc_hd__buf_2
xbuf_unit_6     set_unit_2     vss vss vddd vddd unit_6     sky130_fd_sc_hd__buf_2
xbuf_unit_7     set_unit_2     vss vss vddd vddd unit_7     sky130_fd_sc_hd__buf_2
xbuf_unit_8     set_unit_2     vss vss vddd vddd unit_8     sky130_fd_sc_hd__buf_2
xbuf_unit_9     set_unit_2     vss vss vddd vddd unit_9     sky130_fd_sc_hd__buf_2
xbuf_unit_10    set_unit_2     vss vss vddd vddd unit_10    sky130_fd_sc_hd__buf_2
xbuf_unit_11    set_unit_2     vss vss vddd vddd unit_11    sky130_fd_sc_hd__buf_2
xbuf_unit_12    set_unit_2     vss vss vddd vddd unit_12    sky130_fd_sc_hd__buf_2
xbuf_unit_13    set_unit_2     vss vss vddd vddd unit_13    sky130_fd_sc_hd__buf_2
xbuf_unit_14    set_unit_2     vss vss vddd vddd unit_14    sky130_fd_sc_hd__buf_2
xbuf_unit_15    set_unit_15    vss vss vddd vddd unit_15    sky130_fd_sc_hd__buf_2

* Each unit line drives 16 decode gates in the controller, of which 4 are
* simulated. The other 12 gates' inputs are these devices.
xload_n_0  vss       unit_0  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_0  vddd      unit_0  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_1  vss       unit_1  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_1  vddd      unit_1  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_2  vss       unit_2  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_2  vddd      unit_2  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_3  vss       unit_3  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_3  vddd      unit_3  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_4  vss       unit_4  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_4  vddd      unit_4  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_5  vss       unit_5  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_5  vddd      unit_5  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_6  vss       unit_6  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_6  vddd      unit_6  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_7  vss       unit_7  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_7  vddd      unit_7  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_8  vss       unit_8  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_8  vddd      unit_8  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_9  vss       unit_9  vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_9  vddd      unit_9  vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_10 vss       unit_10 vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_10 vddd      unit_10 vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_11 vss       unit_11 vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_11 vddd      unit_11 vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_12 vss       unit_12 vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_12 vddd      unit_12 vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_13 vss       unit_13 vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_13 vddd      unit_13 vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_14 vss       unit_14 vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_14 vddd      unit_14 vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58
xload_n_15 vss       unit_15 vss  vss   sky130_fd_pr__nfet_01v8      w=7.8  l=0.15  ad=2.262  as=2.262  pd=16.18  ps=16.18
xload_p_15 vddd      unit_15 vddd vddd  sky130_fd_pr__pfet_01v8_hvt  w=12   l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58

*------------------------------------------------------------------------------
* Unit decode
*------------------------------------------------------------------------------

* One a21oi a unit, as in the controller: a unit is raised (u_b low) when its
* row is full, or when its row is active and its unit bit is set. The wire
* from the gate to the unit is taken as 10 fF.
.subckt decode_row full active
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ u_b_0 u_b_1 u_b_2 u_b_3 u_b_4 u_b_5 u_b_6 u_b_7 u_b_8 u_b_9 u_b_10 u_b_11 u_b_12 u_b_13 u_b_14 u_b_15
+ supply vss
xgate_0   active  unit_0   full  vss vss supply supply  u_b_0   sky130_fd_sc_hd__a21oi_1
cwire_0   u_b_0   vss  10f
xgate_1   active  unit_1   full  vss vss supply supply  u_b_1   sky130_fd_sc_hd__a21oi_1
cwire_1   u_b_1   vss  10f
xgate_2   active  unit_2   full  vss vss supply supply  u_b_2   sky130_fd_sc_hd__a21oi_1
cwire_2   u_b_2   vss  10f
xgate_3   active  unit_3   full  vss vss supply supply  u_b_3   sky130_fd_sc_hd__a21oi_1
cwire_3   u_b_3   vss  10f
xgate_4   active  unit_4   full  vss vss supply supply  u_b_4   sky130_fd_sc_hd__a21oi_1
cwire_4   u_b_4   vss  10f
xgate_5   active  unit_5   full  vss vss supply supply  u_b_5   sky130_fd_sc_hd__a21oi_1
cwire_5   u_b_5   vss  10f
xgate_6   active  unit_6   full  vss vss supply supply  u_b_6   sky130_fd_sc_hd__a21oi_1
cwire_6   u_b_6   vss  10f
xgate_7   active  unit_7   full  vss vss supply supply  u_b_7   sky130_fd_sc_hd__a21oi_1
cwire_7   u_b_7   vss  10f
xgate_8   active  unit_8   full  vss vss supply supply  u_b_8   sky130_fd_sc_hd__a21oi_1
cwire_8   u_b_8   vss  10f
xgate_9   active  unit_9   full  vss vss supply supply  u_b_9   sky130_fd_sc_hd__a21oi_1
cwire_9   u_b_9   vss  10f
xgate_10  active  unit_10  full  vss vss supply supply  u_b_10  sky130_fd_sc_hd__a21oi_1
cwire_10  u_b_10  vss  10f
xgate_11  active  unit_11  full  vss vss supply supply  u_b_11  sky130_fd_sc_hd__a21oi_1
cwire_11  u_b_11  vss  10f
xgate_12  active  unit_12  full  vss vss supply supply  u_b_12  sky130_fd_sc_hd__a21oi_1
cwire_12  u_b_12  vss  10f
xgate_13  active  unit_13  full  vss vss supply supply  u_b_13  sky130_fd_sc_hd__a21oi_1
cwire_13  u_b_13  vss  10f
xgate_14  active  unit_14  full  vss vss supply supply  u_b_14  sky130_fd_sc_hd__a21oi_1
cwire_14  u_b_14  vss  10f
xgate_15  active  unit_15  full  vss vss supply supply  u_b_15  sky130_fd_sc_hd__a21oi_1
cwire_15  u_b_15  vss  10f
.ends decode_row

* rows whose steps are measured, gate by gate
xdecode_0   full_0  active_0
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ u_b_0 u_b_1 u_b_2 u_b_3 u_b_4 u_b_5 u_b_6 u_b_7 u_b_8 u_b_9 u_b_10 u_b_11 u_b_12 u_b_13 u_b_14 u_b_15
+ vddd vss  decode_row

xdecode_1   full_1  active_1
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ u_b_16 u_b_17 u_b_18 u_b_19 u_b_20 u_b_21 u_b_22 u_b_23 u_b_24 u_b_25 u_b_26 u_b_27 u_b_28 u_b_29 u_b_30 u_b_31
+ vddd vss  decode_row

xdecode_14  full_14 active_14
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ u_b_224 u_b_225 u_b_226 u_b_227 u_b_228 u_b_229 u_b_230 u_b_231 u_b_232 u_b_233 u_b_234 u_b_235 u_b_236 u_b_237 u_b_238 u_b_239
+ vddd vss  decode_row

xdecode_15  full_15 active_15
+ unit_0 unit_1 unit_2 unit_3 unit_4 unit_5 unit_6 unit_7 unit_8 unit_9 unit_10 unit_11 unit_12 unit_13 unit_14 unit_15
+ u_b_240 u_b_241 u_b_242 u_b_243 u_b_244 u_b_245 u_b_246 u_b_247 u_b_248 u_b_249 u_b_250 u_b_251 u_b_252 u_b_253 u_b_254 u_b_255
+ vddd vss  decode_row

* Rows 2 to 13 only move in setup steps, so each row's 16 lines share one
* kit inverter.
xmiddle_2   set_middle  vss vss vddd vddd u_b_row_2   sky130_fd_sc_hd__inv_2
xmiddle_3   set_middle  vss vss vddd vddd u_b_row_3   sky130_fd_sc_hd__inv_2
xmiddle_4   set_middle  vss vss vddd vddd u_b_row_4   sky130_fd_sc_hd__inv_2
xmiddle_5   set_middle  vss vss vddd vddd u_b_row_5   sky130_fd_sc_hd__inv_2
xmiddle_6   set_middle  vss vss vddd vddd u_b_row_6   sky130_fd_sc_hd__inv_2
xmiddle_7   set_middle  vss vss vddd vddd u_b_row_7   sky130_fd_sc_hd__inv_2
xmiddle_8   set_middle  vss vss vddd vddd u_b_row_8   sky130_fd_sc_hd__inv_2
xmiddle_9   set_middle  vss vss vddd vddd u_b_row_9   sky130_fd_sc_hd__inv_2
xmiddle_10  set_middle  vss vss vddd vddd u_b_row_10  sky130_fd_sc_hd__inv_2
xmiddle_11  set_middle  vss vss vddd vddd u_b_row_11  sky130_fd_sc_hd__inv_2
xmiddle_12  set_middle  vss vss vddd vddd u_b_row_12  sky130_fd_sc_hd__inv_2
xmiddle_13  set_middle  vss vss vddd vddd u_b_row_13  sky130_fd_sc_hd__inv_2

*------------------------------------------------------------------------------
* Ramp node and hold node
*------------------------------------------------------------------------------

xarray ramp
+ u_b_0 u_b_1 u_b_2 u_b_3 u_b_4 u_b_5 u_b_6 u_b_7 u_b_8 u_b_9 u_b_10 u_b_11 u_b_12 u_b_13 u_b_14 u_b_15
+ u_b_16 u_b_17 u_b_18 u_b_19 u_b_20 u_b_21 u_b_22 u_b_23 u_b_24 u_b_25 u_b_26 u_b_27 u_b_28 u_b_29 u_b_30 u_b_31
+ u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2 u_b_row_2
+ u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3 u_b_row_3
+ u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4 u_b_row_4
+ u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5 u_b_row_5
+ u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6 u_b_row_6
+ u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7 u_b_row_7
+ u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8 u_b_row_8
+ u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9 u_b_row_9
+ u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10 u_b_row_10
+ u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11 u_b_row_11
+ u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12 u_b_row_12
+ u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13 u_b_row_13
+ u_b_224 u_b_225 u_b_226 u_b_227 u_b_228 u_b_229 u_b_230 u_b_231 u_b_232 u_b_233 u_b_234 u_b_235 u_b_236 u_b_237 u_b_238 u_b_239
+ u_b_240 u_b_241 u_b_242 u_b_243 u_b_244 u_b_245 u_b_246 u_b_247 u_b_248 u_b_249 u_b_250 u_b_251 u_b_252 u_b_253 u_b_254 u_b_255
+ reference vss
+ ramp_array

* The blocks' own files, for a configuration that does not list them as
* cells; where they are listed, the listed views replace these.
.include $ROOT/spice/reset_switch.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/comparator.spice

xreset       ramp  rst  vss  reset_switch

.include $ROOT/spice/wire_loads.spice
xwires       ramp  vhold  vss  wire_loads

* mid-scale input through its 1 kOhm source, held from e0
vvin         vin_pin  0    0.6
rvin         vin_pin  vin  1k
xsampler     vin   vhold  smp  vdda  vss  sampler

* comparator held in reset, so that no decision kicks the nodes while they
* settle; the kick has its own bench
xcomparator  ramp  vhold  comp_clk  decision  vdda  vss  comparator
xcapture     comp_clk  decision  vss  vss  vddd  vddd  captured  sky130_fd_sc_hd__dfxtp_1

*------------------------------------------------------------------------------
* Unit capacitance and solver
*------------------------------------------------------------------------------

* kit unit capacitance at this corner, in fF, for the settling measurements
vunit_cap    unit_cap  0  {sw_cap_mim_ca*(2+sw_cap_mim_dw*1e6)*(2+sw_cap_mim_dw*1e6)*1e15}

* KLU, because the default sparse solver is four times slower on this
* netlist. At the default reltol of 1e-3 the floating ramp drifts by up to
* 0.1 LSB within the solver's tolerance, which reads as a slow settling tail.
.options klu reltol=1e-4
