*------------------------------------------------------------------------------
* sampler.spice  bootstrapped transmission-gate sampler onto the hold capacitor
*------------------------------------------------------------------------------

.subckt sampler vin vhold smp vdda vss

*------------------------------------------------------------------------------
* Switch
*------------------------------------------------------------------------------

* Near-minimum nfet_01v8. With its gate boosted to vin + vdda, it and the pfet
* stay under 4 kOhm together at every corner, and its channel charge is small.
* The regular threshold keeps the off current near 25 pA at ff, 105 C with
* 1.1 V across it. Note that after a full-scale input change its gate sits up
* to 2.5 V above vhold for the first 15 ns of track, until vhold catches up.
xswitch_n        vin     gate    vhold   vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58

* Twice the smallest width, so that its half-size dummy is a legal device
xswitch_p        vin     trackb  vhold   vdda    sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* The dummy turns on just after the pfet turns off and takes back the pfet's
* signal-dependent channel charge. The nfet needs no dummy because its boosted
* channel charge hardly moves with vin, and a plain dummy would add a slope.
xdummy_p         vhold   dummy   vhold   vdda    sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

*------------------------------------------------------------------------------
* Bootstrap
*------------------------------------------------------------------------------

* 8 x 8 um, 133 fF, about nine times the gate node, so the gate drive (about
* 0.92 vdda) moves by less than 20 mV across the input range. Bottom plate on
* the driven node.
xboost           top     bottom                  sky130_fd_pr__cap_mim_m3_1  w=8     l=8

* Small precharge devices, since hold lasts 760 ns
xcharge_bottom   bottom  trackb  vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xcharge_top      top     gate    vdda    top     sky130_fd_pr__pfet_01v8     w=0.5   l=0.25  ad=0.145   as=0.145   pd=1.58  ps=1.58

* The gate reaches vin + vdda, about 3 V at ff, so the discharge is cascoded
* to keep its drain-source voltages under vdda. Falls in 0.5 ns at ss.
xgate_cascode    gate    vdda    tail    vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xgate_off        tail    trackb  vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* Boost path, gate within 0.1 V of its final value 4 ns after the track edge
* at ss
xboost_p         gate    pass    top     top     sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58
xboost_n         bottom  gate    vin     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* Pass node, at bottom during track and at top during hold. The pull-up is the
* smallest device so that the track edge wins at once, and xpass_keep, driven by
* the boosted gate, holds pass down where track has little overdrive at high vin.
xpass_up         pass    gate    top     top     sky130_fd_pr__pfet_01v8     w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xpass_on         pass    track   bottom  vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xpass_keep       pass    gate    bottom  vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58

*------------------------------------------------------------------------------
* Gate drivers
*------------------------------------------------------------------------------

* Loads of a few fF. The pfets are 0.25 um long because at 0.15 um each would
* leak about 0.1 uA at ff, 105 C, and the drivers sit idle in power-down.
xtrackb_p        trackb  smp     vdda    vdda    sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58
xtrackb_n        trackb  smp     vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xtrack_p         track   trackb  vdda    vdda    sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58
xtrack_n         track   trackb  vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58
xdummy_drv_p     dummy   trackb  vdda    vdda    sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58
xdummy_drv_n     dummy   trackb  vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58

*------------------------------------------------------------------------------
* Hold capacitor
*------------------------------------------------------------------------------

* Always-off copy of the reset switch, for the ramp node's drain junction
xjunction        vhold   vss     vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58

* 256 units of the array's own geometry, top plate (c0) on vhold
xhold_0          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_1          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_2          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_3          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_4          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_5          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_6          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_7          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_8          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_9          vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_10         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_11         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_12         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_13         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_14         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_15         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_16         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_17         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_18         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_19         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_20         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_21         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_22         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_23         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_24         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_25         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_26         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_27         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_28         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_29         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_30         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_31         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_32         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_33         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_34         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_35         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_36         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_37         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_38         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_39         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_40         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_41         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_42         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_43         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_44         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_45         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_46         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_47         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_48         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_49         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_50         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_51         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_52         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_53         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_54         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_55         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_56         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_57         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_58         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_59         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_60         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_61         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_62         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_63         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_64         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_65         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_66         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_67         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_68         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_69         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_70         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_71         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_72         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_73         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_74         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_75         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_76         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_77         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_78         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_79         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_80         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_81         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_82         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_83         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_84         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_85         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_86         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_87         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_88         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_89         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_90         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_91         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_92         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_93         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_94         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_95         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_96         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_97         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_98         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_99         vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_100        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_101        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_102        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_103        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_104        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_105        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_106        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_107        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_108        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_109        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_110        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_111        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_112        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_113        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_114        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_115        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_116        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_117        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_118        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_119        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_120        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_121        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_122        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_123        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_124        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_125        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_126        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_127        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_128        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_129        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_130        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_131        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_132        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_133        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_134        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_135        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_136        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_137        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_138        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_139        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_140        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_141        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_142        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_143        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_144        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_145        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_146        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_147        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_148        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_149        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_150        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_151        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_152        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_153        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_154        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_155        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_156        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_157        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_158        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_159        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_160        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_161        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_162        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_163        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_164        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_165        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_166        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_167        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_168        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_169        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_170        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_171        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_172        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_173        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_174        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_175        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_176        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_177        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_178        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_179        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_180        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_181        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_182        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_183        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_184        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_185        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_186        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_187        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_188        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_189        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_190        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_191        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_192        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_193        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_194        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_195        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_196        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_197        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_198        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_199        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_200        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_201        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_202        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_203        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_204        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_205        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_206        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_207        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_208        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_209        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_210        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_211        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_212        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_213        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_214        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_215        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_216        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_217        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_218        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_219        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_220        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_221        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_222        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_223        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_224        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_225        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_226        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_227        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_228        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_229        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_230        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_231        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_232        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_233        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_234        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_235        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_236        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_237        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_238        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_239        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_240        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_241        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_242        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_243        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_244        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_245        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_246        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_247        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_248        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_249        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_250        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_251        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_252        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_253        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_254        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2
xhold_255        vhold   vss                     sky130_fd_pr__cap_mim_m3_1  w=2     l=2

.ends sampler
