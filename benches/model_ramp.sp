model_ramp testbench

*------------------------------------------------------------------------------
* model_ramp.sp  unit weights, parasitic, settling and delay of the ramp
*------------------------------------------------------------------------------

.include $ROOT/spice/liberty_timing.spice
.include $ROOT/spice/wire_loads.spice

*------------------------------------------------------------------------------
* Timing
*------------------------------------------------------------------------------

* Two runs. The staircase (mode 0) raises one unit a period in raise order,
* with a known charge onto the ramp before the first and off it after the
* last. The settling run (mode 1) raises every unit at once, then steps back
* 31 units, lowers one more to leave 14 full rows, raises row 14 (coarse)
* and one unit of row 15 (fine), each step from a settled ramp.
.param mode       = 0
.param period     = 10n
.param stair_edge = 1.5n
.param t_open     = 20n
.param t_charge   = 30n
.param t_stair    = {mode > 0.5 ? 25n : 50n}
.param t_top      = {mode > 0.5 ? t_stair + 30n : t_stair + 256*period}
.param t_back     = {t_top + 20n}
.param t_setup    = {t_back + 20n}
.param t_coarse   = {t_setup + 20n}
.param t_fine     = {t_coarse + 20n}
.param t_end      = {mode > 0.5 ? t_fine + 20n : t_top + 20n}
.param charge_current = {mode > 0.5 ? 0 : 25u}
.param charge_time    = 10n

.csparam period       = {period}
.csparam t_charge     = {t_charge}
.csparam t_stair      = {t_stair}
.csparam t_top        = {t_top}
.csparam t_back       = {t_back}
.csparam t_coarse     = {t_coarse}
.csparam t_fine       = {t_fine}
.csparam t_end        = {t_end}
.csparam charge       = {charge_current*charge_time}
.csparam supply       = {vdd}
.csparam flop_delay   = {max(flop_cell_rise, flop_cell_fall)}
.csparam decode_fall  = {decode_cell_fall}
.csparam decode_rise  = {decode_cell_rise}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdda   vdda_pin  0          {vdd}
rvdda   vdda_pin  vdda       1
vvddd   vddd_pin  0          {vdd}
rvddd   vddd_pin  vddd       1
vvref   vref_pin  0          {vref}
rvref   vref_pin  reference  1
vhost   vhost     0          {vdd}
vvss    vss       0          0

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------

* The blocks are the deck's first devices with mismatch, in the order of the
* converter's core, so that a sample's seed gives them the converter's
* devices. The sampler is open and only loads the hold node.
xcomparator  ramp  vhold  comp_clk  decision  vdda  vss  comparator
xsampler     hold_pin  vhold  vss  vdda  vss  sampler
xreset       ramp  rst  vss  reset_switch
xarray  ramp
+ u_b_0 u_b_1 u_b_2 u_b_3 u_b_4 u_b_5 u_b_6 u_b_7 u_b_8 u_b_9 u_b_10 u_b_11 u_b_12 u_b_13 u_b_14 u_b_15
+ u_b_16 u_b_17 u_b_18 u_b_19 u_b_20 u_b_21 u_b_22 u_b_23 u_b_24 u_b_25 u_b_26 u_b_27 u_b_28 u_b_29 u_b_30 u_b_31
+ u_b_32 u_b_33 u_b_34 u_b_35 u_b_36 u_b_37 u_b_38 u_b_39 u_b_40 u_b_41 u_b_42 u_b_43 u_b_44 u_b_45 u_b_46 u_b_47
+ u_b_48 u_b_49 u_b_50 u_b_51 u_b_52 u_b_53 u_b_54 u_b_55 u_b_56 u_b_57 u_b_58 u_b_59 u_b_60 u_b_61 u_b_62 u_b_63
+ u_b_64 u_b_65 u_b_66 u_b_67 u_b_68 u_b_69 u_b_70 u_b_71 u_b_72 u_b_73 u_b_74 u_b_75 u_b_76 u_b_77 u_b_78 u_b_79
+ u_b_80 u_b_81 u_b_82 u_b_83 u_b_84 u_b_85 u_b_86 u_b_87 u_b_88 u_b_89 u_b_90 u_b_91 u_b_92 u_b_93 u_b_94 u_b_95
+ u_b_96 u_b_97 u_b_98 u_b_99 u_b_100 u_b_101 u_b_102 u_b_103 u_b_104 u_b_105 u_b_106 u_b_107 u_b_108 u_b_109 u_b_110 u_b_111
+ u_b_112 u_b_113 u_b_114 u_b_115 u_b_116 u_b_117 u_b_118 u_b_119 u_b_120 u_b_121 u_b_122 u_b_123 u_b_124 u_b_125 u_b_126 u_b_127
+ u_b_128 u_b_129 u_b_130 u_b_131 u_b_132 u_b_133 u_b_134 u_b_135 u_b_136 u_b_137 u_b_138 u_b_139 u_b_140 u_b_141 u_b_142 u_b_143
+ u_b_144 u_b_145 u_b_146 u_b_147 u_b_148 u_b_149 u_b_150 u_b_151 u_b_152 u_b_153 u_b_154 u_b_155 u_b_156 u_b_157 u_b_158 u_b_159
+ u_b_160 u_b_161 u_b_162 u_b_163 u_b_164 u_b_165 u_b_166 u_b_167 u_b_168 u_b_169 u_b_170 u_b_171 u_b_172 u_b_173 u_b_174 u_b_175
+ u_b_176 u_b_177 u_b_178 u_b_179 u_b_180 u_b_181 u_b_182 u_b_183 u_b_184 u_b_185 u_b_186 u_b_187 u_b_188 u_b_189 u_b_190 u_b_191
+ u_b_192 u_b_193 u_b_194 u_b_195 u_b_196 u_b_197 u_b_198 u_b_199 u_b_200 u_b_201 u_b_202 u_b_203 u_b_204 u_b_205 u_b_206 u_b_207
+ u_b_208 u_b_209 u_b_210 u_b_211 u_b_212 u_b_213 u_b_214 u_b_215 u_b_216 u_b_217 u_b_218 u_b_219 u_b_220 u_b_221 u_b_222 u_b_223
+ u_b_224 u_b_225 u_b_226 u_b_227 u_b_228 u_b_229 u_b_230 u_b_231 u_b_232 u_b_233 u_b_234 u_b_235 u_b_236 u_b_237 u_b_238 u_b_239
+ u_b_240 u_b_241 u_b_242 u_b_243 u_b_244 u_b_245 u_b_246 u_b_247 u_b_248 u_b_249 u_b_250 u_b_251 u_b_252 u_b_253 u_b_254 u_b_255
+ reference  vss  ramp_array

*------------------------------------------------------------------------------
* Clock and controls
*------------------------------------------------------------------------------

* one clock edge through the macro's clock root, for its delay
vclk       clk_src  0  pwl(0 0 10n 0 10.2n {vdd})
xclk_drv   clk_src  0  0  vhost  vhost  clk  sky130_fd_sc_hd__clkbuf_4
xclk_gate  clk  vddd  vss  vss  vddd  vddd  clk_g  sky130_fd_sc_hd__dlclkp_1
xclk_buf   clk_g  vss  vss  vddd  vddd  clk_i  sky130_fd_sc_hd__clkbuf_4

* comparator clock held low by its gate, as while the ramp steps
xcomp_gate  clk_i  vss  vss  vss  vddd  vddd  comp_clk_n  sky130_fd_sc_hd__nor2b_1
xcomp_buf   comp_clk_n  vss  vss  vddd  vddd  comp_clk  sky130_fd_sc_hd__clkbuf_4

* reset from the controller's flop through its buffer
vcontrol  control_d  0  pwl(0 {vdd} {t_open} {vdd} {t_open + flop_fall_transition} 0)
xrst_buf  control_d  vss  vss  vddd  vddd  rst  sky130_fd_sc_hd__buf_2

* known charge onto the ramp at the bottom and off it at the top
icharge  0  ramp  pwl(0 0 {t_charge} 0 {t_charge + 0.1n} {charge_current}
+                     {t_charge + charge_time} {charge_current} {t_charge + charge_time + 0.1n} 0
+                     {t_top} 0 {t_top + 0.1n} {-charge_current}
+                     {t_top + charge_time} {-charge_current} {t_top + charge_time + 0.1n} 0)

*------------------------------------------------------------------------------
* Unit lines
*------------------------------------------------------------------------------

* The staircase edge is smooth and slow, because a bridge edge's two
* breakpoints cost about 20 time points a unit. Only its settled levels are
* used. Every measured step has the bridge edges of the corner.
.subckt unit_line line index=0
.param raise = {mode > 0.5 ? t_stair : t_stair + index*period}
.param lower = {index > 224 ? t_back : (index > 223 ? t_setup : t_end + 10n)}
.param again = {index > 223 && index < 240 ? t_coarse : (index > 239 && index < 241 ? t_fine : t_end + 20n)}
bstair  line   moved  v = {vdd}*(0.5 - 0.5*tanh((time - {raise})/{stair_edge}))
vmoved  moved  0      pwl(0 0 {lower} 0 {lower + decode_rise_transition} {vdd}
+                         {again} {vdd} {again + decode_fall_transition} 0)
.ends unit_line

xline_0    u_b_0    unit_line  index=0
xline_1    u_b_1    unit_line  index=1
xline_2    u_b_2    unit_line  index=2
xline_3    u_b_3    unit_line  index=3
xline_4    u_b_4    unit_line  index=4
xline_5    u_b_5    unit_line  index=5
xline_6    u_b_6    unit_line  index=6
xline_7    u_b_7    unit_line  index=7
xline_8    u_b_8    unit_line  index=8
xline_9    u_b_9    unit_line  index=9
xline_10   u_b_10   unit_line  index=10
xline_11   u_b_11   unit_line  index=11
xline_12   u_b_12   unit_line  index=12
xline_13   u_b_13   unit_line  index=13
xline_14   u_b_14   unit_line  index=14
xline_15   u_b_15   unit_line  index=15
xline_16   u_b_16   unit_line  index=16
xline_17   u_b_17   unit_line  index=17
xline_18   u_b_18   unit_line  index=18
xline_19   u_b_19   unit_line  index=19
xline_20   u_b_20   unit_line  index=20
xline_21   u_b_21   unit_line  index=21
xline_22   u_b_22   unit_line  index=22
xline_23   u_b_23   unit_line  index=23
xline_24   u_b_24   unit_line  index=24
xline_25   u_b_25   unit_line  index=25
xline_26   u_b_26   unit_line  index=26
xline_27   u_b_27   unit_line  index=27
xline_28   u_b_28   unit_line  index=28
xline_29   u_b_29   unit_line  index=29
xline_30   u_b_30   unit_line  index=30
xline_31   u_b_31   unit_line  index=31
xline_32   u_b_32   unit_line  index=32
xline_33   u_b_33   unit_line  index=33
xline_34   u_b_34   unit_line  index=34
xline_35   u_b_35   unit_line  index=35
xline_36   u_b_36   unit_line  index=36
xline_37   u_b_37   unit_line  index=37
xline_38   u_b_38   unit_line  index=38
xline_39   u_b_39   unit_line  index=39
xline_40   u_b_40   unit_line  index=40
xline_41   u_b_41   unit_line  index=41
xline_42   u_b_42   unit_line  index=42
xline_43   u_b_43   unit_line  index=43
xline_44   u_b_44   unit_line  index=44
xline_45   u_b_45   unit_line  index=45
xline_46   u_b_46   unit_line  index=46
xline_47   u_b_47   unit_line  index=47
xline_48   u_b_48   unit_line  index=48
xline_49   u_b_49   unit_line  index=49
xline_50   u_b_50   unit_line  index=50
xline_51   u_b_51   unit_line  index=51
xline_52   u_b_52   unit_line  index=52
xline_53   u_b_53   unit_line  index=53
xline_54   u_b_54   unit_line  index=54
xline_55   u_b_55   unit_line  index=55
xline_56   u_b_56   unit_line  index=56
xline_57   u_b_57   unit_line  index=57
xline_58   u_b_58   unit_line  index=58
xline_59   u_b_59   unit_line  index=59
xline_60   u_b_60   unit_line  index=60
xline_61   u_b_61   unit_line  index=61
xline_62   u_b_62   unit_line  index=62
xline_63   u_b_63   unit_line  index=63
xline_64   u_b_64   unit_line  index=64
xline_65   u_b_65   unit_line  index=65
xline_66   u_b_66   unit_line  index=66
xline_67   u_b_67   unit_line  index=67
xline_68   u_b_68   unit_line  index=68
xline_69   u_b_69   unit_line  index=69
xline_70   u_b_70   unit_line  index=70
xline_71   u_b_71   unit_line  index=71
xline_72   u_b_72   unit_line  index=72
xline_73   u_b_73   unit_line  index=73
xline_74   u_b_74   unit_line  index=74
xline_75   u_b_75   unit_line  index=75
xline_76   u_b_76   unit_line  index=76
xline_77   u_b_77   unit_line  index=77
xline_78   u_b_78   unit_line  index=78
xline_79   u_b_79   unit_line  index=79
xline_80   u_b_80   unit_line  index=80
xline_81   u_b_81   unit_line  index=81
xline_82   u_b_82   unit_line  index=82
xline_83   u_b_83   unit_line  index=83
xline_84   u_b_84   unit_line  index=84
xline_85   u_b_85   unit_line  index=85
xline_86   u_b_86   unit_line  index=86
xline_87   u_b_87   unit_line  index=87
xline_88   u_b_88   unit_line  index=88
xline_89   u_b_89   unit_line  index=89
xline_90   u_b_90   unit_line  index=90
xline_91   u_b_91   unit_line  index=91
xline_92   u_b_92   unit_line  index=92
xline_93   u_b_93   unit_line  index=93
xline_94   u_b_94   unit_line  index=94
xline_95   u_b_95   unit_line  index=95
xline_96   u_b_96   unit_line  index=96
xline_97   u_b_97   unit_line  index=97
xline_98   u_b_98   unit_line  index=98
xline_99   u_b_99   unit_line  index=99
xline_100  u_b_100  unit_line  index=100
xline_101  u_b_101  unit_line  index=101
xline_102  u_b_102  unit_line  index=102
xline_103  u_b_103  unit_line  index=103
xline_104  u_b_104  unit_line  index=104
xline_105  u_b_105  unit_line  index=105
xline_106  u_b_106  unit_line  index=106
xline_107  u_b_107  unit_line  index=107
xline_108  u_b_108  unit_line  index=108
xline_109  u_b_109  unit_line  index=109
xline_110  u_b_110  unit_line  index=110
xline_111  u_b_111  unit_line  index=111
xline_112  u_b_112  unit_line  index=112
xline_113  u_b_113  unit_line  index=113
xline_114  u_b_114  unit_line  index=114
xline_115  u_b_115  unit_line  index=115
xline_116  u_b_116  unit_line  index=116
xline_117  u_b_117  unit_line  index=117
xline_118  u_b_118  unit_line  index=118
xline_119  u_b_119  unit_line  index=119
xline_120  u_b_120  unit_line  index=120
xline_121  u_b_121  unit_line  index=121
xline_122  u_b_122  unit_line  index=122
xline_123  u_b_123  unit_line  index=123
xline_124  u_b_124  unit_line  index=124
xline_125  u_b_125  unit_line  index=125
xline_126  u_b_126  unit_line  index=126
xline_127  u_b_127  unit_line  index=127
xline_128  u_b_128  unit_line  index=128
xline_129  u_b_129  unit_line  index=129
xline_130  u_b_130  unit_line  index=130
xline_131  u_b_131  unit_line  index=131
xline_132  u_b_132  unit_line  index=132
xline_133  u_b_133  unit_line  index=133
xline_134  u_b_134  unit_line  index=134
xline_135  u_b_135  unit_line  index=135
xline_136  u_b_136  unit_line  index=136
xline_137  u_b_137  unit_line  index=137
xline_138  u_b_138  unit_line  index=138
xline_139  u_b_139  unit_line  index=139
xline_140  u_b_140  unit_line  index=140
xline_141  u_b_141  unit_line  index=141
xline_142  u_b_142  unit_line  index=142
xline_143  u_b_143  unit_line  index=143
xline_144  u_b_144  unit_line  index=144
xline_145  u_b_145  unit_line  index=145
xline_146  u_b_146  unit_line  index=146
xline_147  u_b_147  unit_line  index=147
xline_148  u_b_148  unit_line  index=148
xline_149  u_b_149  unit_line  index=149
xline_150  u_b_150  unit_line  index=150
xline_151  u_b_151  unit_line  index=151
xline_152  u_b_152  unit_line  index=152
xline_153  u_b_153  unit_line  index=153
xline_154  u_b_154  unit_line  index=154
xline_155  u_b_155  unit_line  index=155
xline_156  u_b_156  unit_line  index=156
xline_157  u_b_157  unit_line  index=157
xline_158  u_b_158  unit_line  index=158
xline_159  u_b_159  unit_line  index=159
xline_160  u_b_160  unit_line  index=160
xline_161  u_b_161  unit_line  index=161
xline_162  u_b_162  unit_line  index=162
xline_163  u_b_163  unit_line  index=163
xline_164  u_b_164  unit_line  index=164
xline_165  u_b_165  unit_line  index=165
xline_166  u_b_166  unit_line  index=166
xline_167  u_b_167  unit_line  index=167
xline_168  u_b_168  unit_line  index=168
xline_169  u_b_169  unit_line  index=169
xline_170  u_b_170  unit_line  index=170
xline_171  u_b_171  unit_line  index=171
xline_172  u_b_172  unit_line  index=172
xline_173  u_b_173  unit_line  index=173
xline_174  u_b_174  unit_line  index=174
xline_175  u_b_175  unit_line  index=175
xline_176  u_b_176  unit_line  index=176
xline_177  u_b_177  unit_line  index=177
xline_178  u_b_178  unit_line  index=178
xline_179  u_b_179  unit_line  index=179
xline_180  u_b_180  unit_line  index=180
xline_181  u_b_181  unit_line  index=181
xline_182  u_b_182  unit_line  index=182
xline_183  u_b_183  unit_line  index=183
xline_184  u_b_184  unit_line  index=184
xline_185  u_b_185  unit_line  index=185
xline_186  u_b_186  unit_line  index=186
xline_187  u_b_187  unit_line  index=187
xline_188  u_b_188  unit_line  index=188
xline_189  u_b_189  unit_line  index=189
xline_190  u_b_190  unit_line  index=190
xline_191  u_b_191  unit_line  index=191
xline_192  u_b_192  unit_line  index=192
xline_193  u_b_193  unit_line  index=193
xline_194  u_b_194  unit_line  index=194
xline_195  u_b_195  unit_line  index=195
xline_196  u_b_196  unit_line  index=196
xline_197  u_b_197  unit_line  index=197
xline_198  u_b_198  unit_line  index=198
xline_199  u_b_199  unit_line  index=199
xline_200  u_b_200  unit_line  index=200
xline_201  u_b_201  unit_line  index=201
xline_202  u_b_202  unit_line  index=202
xline_203  u_b_203  unit_line  index=203
xline_204  u_b_204  unit_line  index=204
xline_205  u_b_205  unit_line  index=205
xline_206  u_b_206  unit_line  index=206
xline_207  u_b_207  unit_line  index=207
xline_208  u_b_208  unit_line  index=208
xline_209  u_b_209  unit_line  index=209
xline_210  u_b_210  unit_line  index=210
xline_211  u_b_211  unit_line  index=211
xline_212  u_b_212  unit_line  index=212
xline_213  u_b_213  unit_line  index=213
xline_214  u_b_214  unit_line  index=214
xline_215  u_b_215  unit_line  index=215
xline_216  u_b_216  unit_line  index=216
xline_217  u_b_217  unit_line  index=217
xline_218  u_b_218  unit_line  index=218
xline_219  u_b_219  unit_line  index=219
xline_220  u_b_220  unit_line  index=220
xline_221  u_b_221  unit_line  index=221
xline_222  u_b_222  unit_line  index=222
xline_223  u_b_223  unit_line  index=223
xline_224  u_b_224  unit_line  index=224
xline_225  u_b_225  unit_line  index=225
xline_226  u_b_226  unit_line  index=226
xline_227  u_b_227  unit_line  index=227
xline_228  u_b_228  unit_line  index=228
xline_229  u_b_229  unit_line  index=229
xline_230  u_b_230  unit_line  index=230
xline_231  u_b_231  unit_line  index=231
xline_232  u_b_232  unit_line  index=232
xline_233  u_b_233  unit_line  index=233
xline_234  u_b_234  unit_line  index=234
xline_235  u_b_235  unit_line  index=235
xline_236  u_b_236  unit_line  index=236
xline_237  u_b_237  unit_line  index=237
xline_238  u_b_238  unit_line  index=238
xline_239  u_b_239  unit_line  index=239
xline_240  u_b_240  unit_line  index=240
xline_241  u_b_241  unit_line  index=241
xline_242  u_b_242  unit_line  index=242
xline_243  u_b_243  unit_line  index=243
xline_244  u_b_244  unit_line  index=244
xline_245  u_b_245  unit_line  index=245
xline_246  u_b_246  unit_line  index=246
xline_247  u_b_247  unit_line  index=247
xline_248  u_b_248  unit_line  index=248
xline_249  u_b_249  unit_line  index=249
xline_250  u_b_250  unit_line  index=250
xline_251  u_b_251  unit_line  index=251
xline_252  u_b_252  unit_line  index=252
xline_253  u_b_253  unit_line  index=253
xline_254  u_b_254  unit_line  index=254
xline_255  u_b_255  unit_line  index=255

*------------------------------------------------------------------------------
* Ramp node
*------------------------------------------------------------------------------


xwires       ramp  vhold  vss  wire_loads

* hold side of the comparator at mid-scale, the sampler open
vvhold  hold_pin  0      0.6
rvhold  hold_pin  vhold  1k

* KLU, as in ramp_step. At trtol 20 the staircase's steps agree within 0.06 %
* of a unit (0.012 % rms at tt) with those of a run at the default trtol of 7
* with bridge edges, which took four times as long.
.options klu reltol=1e-4 trtol=20

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
save v(ramp) v(reference) v(clk) v(clk_i)
tran 2n $&t_end

* settled levels, 3 ns before each unit's edge
meas tran reset_level find v(ramp) at=29.5n
let t_at = t_stair - 3n
meas tran level_0 find v(ramp) at=$&t_at
let previous = level_0
let k = 1
while k < 257
  let t_at = t_stair + k*period - 3n
  meas tran level find v(ramp) at=$&t_at
  let difference = level - previous
  echo "stair_step_$&k = $&difference"
  let previous = level
  let k = k + 1
end
let t_at = t_top - 3n
meas tran reference find v(reference) at=$&t_at
let t_at = t_top + 18n
meas tran top_charged find v(ramp) at=$&t_at
print reset_level level_0 top_charged charge reference
rusage all

* settling run at the default trtol, whose waveform is fitted
alterparam mode = 1
reset
option trtol=7
tran 0.3n $&t_end
let half = supply/2
meas tran clock_root_delay trig v(clk) val=$&half rise=1 targ v(clk_i) val=$&half rise=1
print clock_root_delay flop_delay

* Each step's samples: time from the bridge edge and the ramp less its
* settled value, from the edge to 15 ns after it
let index = vector(length(time))
compose edges values 0 0 0
let edges[0] = t_coarse
let edges[1] = t_back
let edges[2] = t_fine
let steps = vector(3)
let j = 0
while j < 3
  let t_edge = edges[j]
  let t_before = t_edge - 0.5n
  let t_settled = t_edge + 19n
  meas tran before find v(ramp) at=$&t_before
  meas tran settled find v(ramp) at=$&t_settled
  let step = settled - before
  let first = length(time) - 1 - vecmax((length(time) - 1 - index)*(time gt t_edge))
  let last = vecmax(index*(time lt t_edge + 15n))
  let n = 0
  let k = first
  while k le last
    let sample_time = time[k] - t_edge
    let sample_error = v(ramp)[k] - settled
    if j eq 0
      echo "coarse_time_$&n = $&sample_time"
      echo "coarse_error_$&n = $&sample_error"
    end
    if j eq 1
      echo "back_time_$&n = $&sample_time"
      echo "back_error_$&n = $&sample_error"
    end
    if j eq 2
      echo "fine_time_$&n = $&sample_time"
      echo "fine_error_$&n = $&sample_error"
    end
    let n = n + 1
    let k = k + 1
  end
  let steps[j] = step
  let j = j + 1
end
let coarse_step = steps[0]
let back_step = steps[1]
let fine_step = steps[2]
print coarse_step back_step fine_step

* A step's delay from the macro's clock edge is the clock root simulated
* here, the controller's clock to output (the larger of the dfrtp_1 Liberty
* delays, as the cosimulated controller takes it), the unit's a21oi_1
* decode gate (its Liberty delay, falling for a raise and rising for a
* step-back) and the array's own response up to the start of the fitted
* exponential. It leaves out the 1 ps input bridge, the unit lines' wiring
* beyond the Liberty load, and the routed controller's clock tree.
echo "coarse_decode_delay = $&decode_fall"
echo "back_decode_delay = $&decode_rise"
echo "fine_decode_delay = $&decode_fall"
rusage all
.endc

.end
