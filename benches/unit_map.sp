unit_map testbench

*------------------------------------------------------------------------------
* unit_map.sp  each controller bit drives its own bottom plate
*------------------------------------------------------------------------------

.include $ROOT/spice/kerbstep.spice

.param vref=1.2
.param tper=20n
.param tedge=0.2n
.csparam tper={tper}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvddd   vddd_pin   0  {vdd}
rvddd   vddd_pin   vddd   1
vvref   vref_pin   0  {vref}
rvref   vref_pin   ref    1
vhost   vhost      0  {vdd}

*------------------------------------------------------------------------------
* Clock, controls and forced decisions
*------------------------------------------------------------------------------

vclk    clk_src    0  pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vpd     pd_src     0  pwl(0 {vdd} {2*tper} {vdd} {2*tper+tedge} 0)

* One coarse trip a frame, at K rows, and no fine trip after it, so the fine
* search walks from unit 16(K-1) to the end of the frame. Frames with K = 1
* and K = 3 to 16 walk every unit once.
vcmp    cmp_src    0  pwl(0 0
+ {(19.5-0.5)*tper} 0 {(19.5-0.5)*tper+tedge} {vdd} {(19.5+0.3)*tper} {vdd} {(19.5+0.3)*tper+tedge} 0
+ {(71.5-0.5)*tper} 0 {(71.5-0.5)*tper+tedge} {vdd} {(71.5+0.3)*tper} {vdd} {(71.5+0.3)*tper+tedge} 0
+ {(122.5-0.5)*tper} 0 {(122.5-0.5)*tper+tedge} {vdd} {(122.5+0.3)*tper} {vdd} {(122.5+0.3)*tper+tedge} 0
+ {(173.5-0.5)*tper} 0 {(173.5-0.5)*tper+tedge} {vdd} {(173.5+0.3)*tper} {vdd} {(173.5+0.3)*tper+tedge} 0
+ {(224.5-0.5)*tper} 0 {(224.5-0.5)*tper+tedge} {vdd} {(224.5+0.3)*tper} {vdd} {(224.5+0.3)*tper+tedge} 0
+ {(275.5-0.5)*tper} 0 {(275.5-0.5)*tper+tedge} {vdd} {(275.5+0.3)*tper} {vdd} {(275.5+0.3)*tper+tedge} 0
+ {(326.5-0.5)*tper} 0 {(326.5-0.5)*tper+tedge} {vdd} {(326.5+0.3)*tper} {vdd} {(326.5+0.3)*tper+tedge} 0
+ {(377.5-0.5)*tper} 0 {(377.5-0.5)*tper+tedge} {vdd} {(377.5+0.3)*tper} {vdd} {(377.5+0.3)*tper+tedge} 0
+ {(428.5-0.5)*tper} 0 {(428.5-0.5)*tper+tedge} {vdd} {(428.5+0.3)*tper} {vdd} {(428.5+0.3)*tper+tedge} 0
+ {(479.5-0.5)*tper} 0 {(479.5-0.5)*tper+tedge} {vdd} {(479.5+0.3)*tper} {vdd} {(479.5+0.3)*tper+tedge} 0
+ {(530.5-0.5)*tper} 0 {(530.5-0.5)*tper+tedge} {vdd} {(530.5+0.3)*tper} {vdd} {(530.5+0.3)*tper+tedge} 0
+ {(581.5-0.5)*tper} 0 {(581.5-0.5)*tper+tedge} {vdd} {(581.5+0.3)*tper} {vdd} {(581.5+0.3)*tper+tedge} 0
+ {(632.5-0.5)*tper} 0 {(632.5-0.5)*tper+tedge} {vdd} {(632.5+0.3)*tper} {vdd} {(632.5+0.3)*tper+tedge} 0
+ {(683.5-0.5)*tper} 0 {(683.5-0.5)*tper+tedge} {vdd} {(683.5+0.3)*tper} {vdd} {(683.5+0.3)*tper+tedge} 0
+ {(734.5-0.5)*tper} 0 {(734.5-0.5)*tper+tedge} {vdd} {(734.5+0.3)*tper} {vdd} {(734.5+0.3)*tper+tedge} 0)

xclk_drv    clk_src    0  0  vhost  vhost  clk_i  sky130_fd_sc_hd__clkbuf_4
xpd_drv     pd_src     0  0  vhost  vhost  pd     sky130_fd_sc_hd__buf_2
xcmp_drv    cmp_src    0  0  vhost  vhost  cmp    sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Controller and array
*------------------------------------------------------------------------------

xcontrol clk_i vhost pd vhost cmp smp_d rst_d comp_en_d
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 done ready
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
+ kerbstep_control

xarray ramp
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
+ ref 0 ramp_array
xreset  ramp  rst_a  0  reset_switch
xrst_buf  rst_d  0  0  vddd  vddd  rst_a  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* Unit i is stepped at edge e(14 + K + i - 16(K-1)) of the first frame that
* walks it. Its plate must be low 1 ns before that edge (but for the step-back
* unit, which is already up) and high 8 ns after it.
.control
save v(ramp) v(done)
save v(xarray.bottom_0) v(xarray.bottom_1) v(xarray.bottom_2) v(xarray.bottom_3) v(xarray.bottom_4) v(xarray.bottom_5) v(xarray.bottom_6) v(xarray.bottom_7) v(xarray.bottom_8) v(xarray.bottom_9) v(xarray.bottom_10) v(xarray.bottom_11) v(xarray.bottom_12) v(xarray.bottom_13) v(xarray.bottom_14) v(xarray.bottom_15)
save v(xarray.bottom_16) v(xarray.bottom_17) v(xarray.bottom_18) v(xarray.bottom_19) v(xarray.bottom_20) v(xarray.bottom_21) v(xarray.bottom_22) v(xarray.bottom_23) v(xarray.bottom_24) v(xarray.bottom_25) v(xarray.bottom_26) v(xarray.bottom_27) v(xarray.bottom_28) v(xarray.bottom_29) v(xarray.bottom_30) v(xarray.bottom_31)
save v(xarray.bottom_32) v(xarray.bottom_33) v(xarray.bottom_34) v(xarray.bottom_35) v(xarray.bottom_36) v(xarray.bottom_37) v(xarray.bottom_38) v(xarray.bottom_39) v(xarray.bottom_40) v(xarray.bottom_41) v(xarray.bottom_42) v(xarray.bottom_43) v(xarray.bottom_44) v(xarray.bottom_45) v(xarray.bottom_46) v(xarray.bottom_47)
save v(xarray.bottom_48) v(xarray.bottom_49) v(xarray.bottom_50) v(xarray.bottom_51) v(xarray.bottom_52) v(xarray.bottom_53) v(xarray.bottom_54) v(xarray.bottom_55) v(xarray.bottom_56) v(xarray.bottom_57) v(xarray.bottom_58) v(xarray.bottom_59) v(xarray.bottom_60) v(xarray.bottom_61) v(xarray.bottom_62) v(xarray.bottom_63)
save v(xarray.bottom_64) v(xarray.bottom_65) v(xarray.bottom_66) v(xarray.bottom_67) v(xarray.bottom_68) v(xarray.bottom_69) v(xarray.bottom_70) v(xarray.bottom_71) v(xarray.bottom_72) v(xarray.bottom_73) v(xarray.bottom_74) v(xarray.bottom_75) v(xarray.bottom_76) v(xarray.bottom_77) v(xarray.bottom_78) v(xarray.bottom_79)
save v(xarray.bottom_80) v(xarray.bottom_81) v(xarray.bottom_82) v(xarray.bottom_83) v(xarray.bottom_84) v(xarray.bottom_85) v(xarray.bottom_86) v(xarray.bottom_87) v(xarray.bottom_88) v(xarray.bottom_89) v(xarray.bottom_90) v(xarray.bottom_91) v(xarray.bottom_92) v(xarray.bottom_93) v(xarray.bottom_94) v(xarray.bottom_95)
save v(xarray.bottom_96) v(xarray.bottom_97) v(xarray.bottom_98) v(xarray.bottom_99) v(xarray.bottom_100) v(xarray.bottom_101) v(xarray.bottom_102) v(xarray.bottom_103) v(xarray.bottom_104) v(xarray.bottom_105) v(xarray.bottom_106) v(xarray.bottom_107) v(xarray.bottom_108) v(xarray.bottom_109) v(xarray.bottom_110) v(xarray.bottom_111)
save v(xarray.bottom_112) v(xarray.bottom_113) v(xarray.bottom_114) v(xarray.bottom_115) v(xarray.bottom_116) v(xarray.bottom_117) v(xarray.bottom_118) v(xarray.bottom_119) v(xarray.bottom_120) v(xarray.bottom_121) v(xarray.bottom_122) v(xarray.bottom_123) v(xarray.bottom_124) v(xarray.bottom_125) v(xarray.bottom_126) v(xarray.bottom_127)
save v(xarray.bottom_128) v(xarray.bottom_129) v(xarray.bottom_130) v(xarray.bottom_131) v(xarray.bottom_132) v(xarray.bottom_133) v(xarray.bottom_134) v(xarray.bottom_135) v(xarray.bottom_136) v(xarray.bottom_137) v(xarray.bottom_138) v(xarray.bottom_139) v(xarray.bottom_140) v(xarray.bottom_141) v(xarray.bottom_142) v(xarray.bottom_143)
save v(xarray.bottom_144) v(xarray.bottom_145) v(xarray.bottom_146) v(xarray.bottom_147) v(xarray.bottom_148) v(xarray.bottom_149) v(xarray.bottom_150) v(xarray.bottom_151) v(xarray.bottom_152) v(xarray.bottom_153) v(xarray.bottom_154) v(xarray.bottom_155) v(xarray.bottom_156) v(xarray.bottom_157) v(xarray.bottom_158) v(xarray.bottom_159)
save v(xarray.bottom_160) v(xarray.bottom_161) v(xarray.bottom_162) v(xarray.bottom_163) v(xarray.bottom_164) v(xarray.bottom_165) v(xarray.bottom_166) v(xarray.bottom_167) v(xarray.bottom_168) v(xarray.bottom_169) v(xarray.bottom_170) v(xarray.bottom_171) v(xarray.bottom_172) v(xarray.bottom_173) v(xarray.bottom_174) v(xarray.bottom_175)
save v(xarray.bottom_176) v(xarray.bottom_177) v(xarray.bottom_178) v(xarray.bottom_179) v(xarray.bottom_180) v(xarray.bottom_181) v(xarray.bottom_182) v(xarray.bottom_183) v(xarray.bottom_184) v(xarray.bottom_185) v(xarray.bottom_186) v(xarray.bottom_187) v(xarray.bottom_188) v(xarray.bottom_189) v(xarray.bottom_190) v(xarray.bottom_191)
save v(xarray.bottom_192) v(xarray.bottom_193) v(xarray.bottom_194) v(xarray.bottom_195) v(xarray.bottom_196) v(xarray.bottom_197) v(xarray.bottom_198) v(xarray.bottom_199) v(xarray.bottom_200) v(xarray.bottom_201) v(xarray.bottom_202) v(xarray.bottom_203) v(xarray.bottom_204) v(xarray.bottom_205) v(xarray.bottom_206) v(xarray.bottom_207)
save v(xarray.bottom_208) v(xarray.bottom_209) v(xarray.bottom_210) v(xarray.bottom_211) v(xarray.bottom_212) v(xarray.bottom_213) v(xarray.bottom_214) v(xarray.bottom_215) v(xarray.bottom_216) v(xarray.bottom_217) v(xarray.bottom_218) v(xarray.bottom_219) v(xarray.bottom_220) v(xarray.bottom_221) v(xarray.bottom_222) v(xarray.bottom_223)
save v(xarray.bottom_224) v(xarray.bottom_225) v(xarray.bottom_226) v(xarray.bottom_227) v(xarray.bottom_228) v(xarray.bottom_229) v(xarray.bottom_230) v(xarray.bottom_231) v(xarray.bottom_232) v(xarray.bottom_233) v(xarray.bottom_234) v(xarray.bottom_235) v(xarray.bottom_236) v(xarray.bottom_237) v(xarray.bottom_238) v(xarray.bottom_239)
save v(xarray.bottom_240) v(xarray.bottom_241) v(xarray.bottom_242) v(xarray.bottom_243) v(xarray.bottom_244) v(xarray.bottom_245) v(xarray.bottom_246) v(xarray.bottom_247) v(xarray.bottom_248) v(xarray.bottom_249) v(xarray.bottom_250) v(xarray.bottom_251) v(xarray.bottom_252) v(xarray.bottom_253) v(xarray.bottom_254) v(xarray.bottom_255)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p
let t_end = (5.5 + 50*15 + 2)*tper
tran 2n $&t_end

let checked = vector(256)*0
let miswired = 0
let covered = 0
let frame = 0
while frame < 15
  let k = frame + 2
  if frame = 0
    let k = 1
  end
  let step = 0
  while step < 34 - k
    let unit = 16*(k - 1) + step
    if unit < 256
      if checked[unit] = 0
        let edge = (5.5 + 50*frame + 14 + k + step)*tper
        let t_after = edge + 8e-9
        meas tran plate_after find v(xarray.bottom_$&unit) at=$&t_after
        if plate_after < 0.6
          let miswired = miswired + 1
          echo unit $&unit not raised at its step
        end
        if step > 0
          let t_before = edge - 1e-9
          meas tran plate_before find v(xarray.bottom_$&unit) at=$&t_before
          if plate_before > 0.6
            let miswired = miswired + 1
            echo unit $&unit raised before its step
          end
        end
        let checked[unit] = 1
        let covered = covered + 1
      end
    end
    let step = step + 1
  end
  let frame = frame + 1
end
let unchecked = 256 - covered
print miswired unchecked
.endc
