* ============================================================================
* maira_dac.spice       gain code DAC, tap string and pin gate
* ============================================================================
* Switch resistances are at ss_cold (1.08 V, 0 C), and those of the tap and
* pin gates are the worst over 0.25 to 0.75 vdd. Leakages are at ff_hot
* (1.32 V, 85 C), with the full supply across the end switches.
.subckt maira_dac vdd vss en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13
+ s14 s15 vctrl vc pd

* ----------------------------------------------------------------------------
* Local inverters
* ----------------------------------------------------------------------------
* The NMOS is of minimum size because its off current, seventeen times over,
* sets the supply in pin mode.
xien  en_n  en    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ 0.57 nA off, the least of any length
xiep  en_n  en    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ 0.26 nA off, switches at 0.55 V at ss_cold and ff_hot
xin0  s0_n  s0    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip0  s0_n  s0    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin1  s1_n  s1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip1  s1_n  s1    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin2  s2_n  s2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip2  s2_n  s2    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin3  s3_n  s3    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip3  s3_n  s3    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin4  s4_n  s4    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip4  s4_n  s4    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin5  s5_n  s5    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip5  s5_n  s5    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin6  s6_n  s6    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip6  s6_n  s6    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin7  s7_n  s7    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip7  s7_n  s7    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin8  s8_n  s8    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip8  s8_n  s8    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin9  s9_n  s9    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip9  s9_n  s9    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin10 s10_n s10   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip10 s10_n s10   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin11 s11_n s11   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip11 s11_n s11   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin12 s12_n s12   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip12 s12_n s12   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin13 s13_n s13   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip13 s13_n s13   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin14 s14_n s14   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip14 s14_n s14   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep
xin15 s15_n s15   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xip15 s15_n s15   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep

* ----------------------------------------------------------------------------
* String enable
* ----------------------------------------------------------------------------
* The string runs only in code mode and out of power-down: run = en and not
* pd, a NOR of en_n and pd, and run_n beside it for the top switch. The code
* lines keep their state in power-down; with the string cut a closed tap
* draws nothing.
xrnn1 run   en_n  vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien, two in parallel
xrnn2 run   pd    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xrnn1
xrnp1 rm    en_n  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.3u  $ two in series, twice the width of xiep
xrnp2 run   pd    rm   vdd  sg13_lv_pmos w=0.6u  l=0.3u  $ as xrnp1
xirn  run_n run   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xirp  run_n run   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep

* The pin gate passes vctrl only in pin mode and out of power-down: pin =
* not en and not pd, so that in power-down vc hangs from vss through the
* vgc network and the vctrl pin draws nothing.
xpnn1 pin   en    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xrnn1
xpnn2 pin   pd    vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xrnn1
xpnp1 pm    en    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.3u  $ as xrnp1
xpnp2 pin   pd    pm   vdd  sg13_lv_pmos w=0.6u  l=0.3u  $ as xrnp1
xipn  pin_n pin   vss  vss  sg13_lv_nmos w=0.15u l=0.13u $ as xien
xipp  pin_n pin   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.3u  $ as xiep

* ----------------------------------------------------------------------------
* End switches
* ----------------------------------------------------------------------------
xtop  u192  run_n vdd  vdd  sg13_lv_pmos w=4u    l=0.3u  $ 1.3 kohm, 1.7 nA off, a quarter of an l=0.13u one of equal resistance
xbot  u0    run   vss  vss  sg13_lv_nmos w=1u    l=0.13u $ 0.88 kohm, 1.9 nA off, longer ones leak more

* ----------------------------------------------------------------------------
* Tap string
* ----------------------------------------------------------------------------
* 13.3 kohm units at tt, 2.55 Mohm and 0.47 uA in all.
* ---- string: written by sizing/dac_taps.py ----
xu0   u0    u1    vss  rhigh w=0.5u l=4u
xu1   u1    u2    vss  rhigh w=0.5u l=4u
xu2   u2    u3    vss  rhigh w=0.5u l=4u
xu3   u3    u4    vss  rhigh w=0.5u l=4u
xu4   u4    u5    vss  rhigh w=0.5u l=4u
xu5   u5    u6    vss  rhigh w=0.5u l=4u
xu6   u6    u7    vss  rhigh w=0.5u l=4u
xu7   u7    u8    vss  rhigh w=0.5u l=4u
xu8   u8    u9    vss  rhigh w=0.5u l=4u
xu9   u9    u10   vss  rhigh w=0.5u l=4u
xu10  u10   u11   vss  rhigh w=0.5u l=4u
xu11  u11   u12   vss  rhigh w=0.5u l=4u
xu12  u12   u13   vss  rhigh w=0.5u l=4u
xu13  u13   u14   vss  rhigh w=0.5u l=4u
xu14  u14   u15   vss  rhigh w=0.5u l=4u
xu15  u15   u16   vss  rhigh w=0.5u l=4u
xu16  u16   u17   vss  rhigh w=0.5u l=4u
xu17  u17   u18   vss  rhigh w=0.5u l=4u
xu18  u18   u19   vss  rhigh w=0.5u l=4u
xu19  u19   u20   vss  rhigh w=0.5u l=4u
xu20  u20   u21   vss  rhigh w=0.5u l=4u
xu21  u21   u22   vss  rhigh w=0.5u l=4u
xu22  u22   u23   vss  rhigh w=0.5u l=4u
xu23  u23   u24   vss  rhigh w=0.5u l=4u
xu24  u24   u25   vss  rhigh w=0.5u l=4u
xu25  u25   u26   vss  rhigh w=0.5u l=4u
xu26  u26   u27   vss  rhigh w=0.5u l=4u
xu27  u27   u28   vss  rhigh w=0.5u l=4u
xu28  u28   u29   vss  rhigh w=0.5u l=4u
xu29  u29   u30   vss  rhigh w=0.5u l=4u
xu30  u30   u31   vss  rhigh w=0.5u l=4u
xu31  u31   u32   vss  rhigh w=0.5u l=4u
xu32  u32   u33   vss  rhigh w=0.5u l=4u
xu33  u33   u34   vss  rhigh w=0.5u l=4u
xu34  u34   u35   vss  rhigh w=0.5u l=4u
xu35  u35   u36   vss  rhigh w=0.5u l=4u
xu36  u36   u37   vss  rhigh w=0.5u l=4u
xu37  u37   u38   vss  rhigh w=0.5u l=4u
xu38  u38   u39   vss  rhigh w=0.5u l=4u
xu39  u39   u40   vss  rhigh w=0.5u l=4u
xu40  u40   u41   vss  rhigh w=0.5u l=4u
xu41  u41   u42   vss  rhigh w=0.5u l=4u
xu42  u42   u43   vss  rhigh w=0.5u l=4u
xu43  u43   u44   vss  rhigh w=0.5u l=4u
xu44  u44   u45   vss  rhigh w=0.5u l=4u
xu45  u45   u46   vss  rhigh w=0.5u l=4u
xu46  u46   u47   vss  rhigh w=0.5u l=4u
xu47  u47   u48   vss  rhigh w=0.5u l=4u
xu48  u48   u49   vss  rhigh w=0.5u l=4u
xu49  u49   u50   vss  rhigh w=0.5u l=4u
xu50  u50   u51   vss  rhigh w=0.5u l=4u
xu51  u51   u52   vss  rhigh w=0.5u l=4u
xu52  u52   t0    vss  rhigh w=0.5u l=4u
xu53  t0    u54   vss  rhigh w=0.5u l=4u
xu54  u54   t1    vss  rhigh w=0.5u l=4u
xu55  t1    u56   vss  rhigh w=0.5u l=4u
xu56  u56   u57   vss  rhigh w=0.5u l=4u
xu57  u57   t2    vss  rhigh w=0.5u l=4u
xu58  t2    u59   vss  rhigh w=0.5u l=4u
xu59  u59   u60   vss  rhigh w=0.5u l=4u
xu60  u60   t3    vss  rhigh w=0.5u l=4u
xu61  t3    u62   vss  rhigh w=0.5u l=4u
xu62  u62   u63   vss  rhigh w=0.5u l=4u
xu63  u63   t4    vss  rhigh w=0.5u l=4u
xu64  t4    u65   vss  rhigh w=0.5u l=4u
xu65  u65   u66   vss  rhigh w=0.5u l=4u
xu66  u66   t5    vss  rhigh w=0.5u l=4u
xu67  t5    u68   vss  rhigh w=0.5u l=4u
xu68  u68   u69   vss  rhigh w=0.5u l=4u
xu69  u69   t6    vss  rhigh w=0.5u l=4u
xu70  t6    u71   vss  rhigh w=0.5u l=4u
xu71  u71   u72   vss  rhigh w=0.5u l=4u
xu72  u72   t7    vss  rhigh w=0.5u l=4u
xu73  t7    u74   vss  rhigh w=0.5u l=4u
xu74  u74   u75   vss  rhigh w=0.5u l=4u
xu75  u75   t8    vss  rhigh w=0.5u l=4u
xu76  t8    u77   vss  rhigh w=0.5u l=4u
xu77  u77   u78   vss  rhigh w=0.5u l=4u
xu78  u78   u79   vss  rhigh w=0.5u l=4u
xu79  u79   t9    vss  rhigh w=0.5u l=4u
xu80  t9    u81   vss  rhigh w=0.5u l=4u
xu81  u81   u82   vss  rhigh w=0.5u l=4u
xu82  u82   t10   vss  rhigh w=0.5u l=4u
xu83  t10   u84   vss  rhigh w=0.5u l=4u
xu84  u84   u85   vss  rhigh w=0.5u l=4u
xu85  u85   u86   vss  rhigh w=0.5u l=4u
xu86  u86   t11   vss  rhigh w=0.5u l=4u
xu87  t11   u88   vss  rhigh w=0.5u l=4u
xu88  u88   u89   vss  rhigh w=0.5u l=4u
xu89  u89   u90   vss  rhigh w=0.5u l=4u
xu90  u90   u91   vss  rhigh w=0.5u l=4u
xu91  u91   t12   vss  rhigh w=0.5u l=4u
xu92  t12   u93   vss  rhigh w=0.5u l=4u
xu93  u93   u94   vss  rhigh w=0.5u l=4u
xu94  u94   u95   vss  rhigh w=0.5u l=4u
xu95  u95   u96   vss  rhigh w=0.5u l=4u
xu96  u96   u97   vss  rhigh w=0.5u l=4u
xu97  u97   t13   vss  rhigh w=0.5u l=4u
xu98  t13   u99   vss  rhigh w=0.5u l=4u
xu99  u99   u100  vss  rhigh w=0.5u l=4u
xu100 u100  u101  vss  rhigh w=0.5u l=4u
xu101 u101  u102  vss  rhigh w=0.5u l=4u
xu102 u102  u103  vss  rhigh w=0.5u l=4u
xu103 u103  u104  vss  rhigh w=0.5u l=4u
xu104 u104  u105  vss  rhigh w=0.5u l=4u
xu105 u105  t14   vss  rhigh w=0.5u l=4u
xu106 t14   u107  vss  rhigh w=0.5u l=4u
xu107 u107  u108  vss  rhigh w=0.5u l=4u
xu108 u108  u109  vss  rhigh w=0.5u l=4u
xu109 u109  u110  vss  rhigh w=0.5u l=4u
xu110 u110  u111  vss  rhigh w=0.5u l=4u
xu111 u111  u112  vss  rhigh w=0.5u l=4u
xu112 u112  u113  vss  rhigh w=0.5u l=4u
xu113 u113  u114  vss  rhigh w=0.5u l=4u
xu114 u114  u115  vss  rhigh w=0.5u l=4u
xu115 u115  u116  vss  rhigh w=0.5u l=4u
xu116 u116  u117  vss  rhigh w=0.5u l=4u
xu117 u117  u118  vss  rhigh w=0.5u l=4u
xu118 u118  u119  vss  rhigh w=0.5u l=4u
xu119 u119  u120  vss  rhigh w=0.5u l=4u
xu120 u120  t15   vss  rhigh w=0.5u l=4u
xu121 t15   u122  vss  rhigh w=0.5u l=4u
xu122 u122  u123  vss  rhigh w=0.5u l=4u
xu123 u123  u124  vss  rhigh w=0.5u l=4u
xu124 u124  u125  vss  rhigh w=0.5u l=4u
xu125 u125  u126  vss  rhigh w=0.5u l=4u
xu126 u126  u127  vss  rhigh w=0.5u l=4u
xu127 u127  u128  vss  rhigh w=0.5u l=4u
xu128 u128  u129  vss  rhigh w=0.5u l=4u
xu129 u129  u130  vss  rhigh w=0.5u l=4u
xu130 u130  u131  vss  rhigh w=0.5u l=4u
xu131 u131  u132  vss  rhigh w=0.5u l=4u
xu132 u132  u133  vss  rhigh w=0.5u l=4u
xu133 u133  u134  vss  rhigh w=0.5u l=4u
xu134 u134  u135  vss  rhigh w=0.5u l=4u
xu135 u135  u136  vss  rhigh w=0.5u l=4u
xu136 u136  u137  vss  rhigh w=0.5u l=4u
xu137 u137  u138  vss  rhigh w=0.5u l=4u
xu138 u138  u139  vss  rhigh w=0.5u l=4u
xu139 u139  u140  vss  rhigh w=0.5u l=4u
xu140 u140  u141  vss  rhigh w=0.5u l=4u
xu141 u141  u142  vss  rhigh w=0.5u l=4u
xu142 u142  u143  vss  rhigh w=0.5u l=4u
xu143 u143  u144  vss  rhigh w=0.5u l=4u
xu144 u144  u145  vss  rhigh w=0.5u l=4u
xu145 u145  u146  vss  rhigh w=0.5u l=4u
xu146 u146  u147  vss  rhigh w=0.5u l=4u
xu147 u147  u148  vss  rhigh w=0.5u l=4u
xu148 u148  u149  vss  rhigh w=0.5u l=4u
xu149 u149  u150  vss  rhigh w=0.5u l=4u
xu150 u150  u151  vss  rhigh w=0.5u l=4u
xu151 u151  u152  vss  rhigh w=0.5u l=4u
xu152 u152  u153  vss  rhigh w=0.5u l=4u
xu153 u153  u154  vss  rhigh w=0.5u l=4u
xu154 u154  u155  vss  rhigh w=0.5u l=4u
xu155 u155  u156  vss  rhigh w=0.5u l=4u
xu156 u156  u157  vss  rhigh w=0.5u l=4u
xu157 u157  u158  vss  rhigh w=0.5u l=4u
xu158 u158  u159  vss  rhigh w=0.5u l=4u
xu159 u159  u160  vss  rhigh w=0.5u l=4u
xu160 u160  u161  vss  rhigh w=0.5u l=4u
xu161 u161  u162  vss  rhigh w=0.5u l=4u
xu162 u162  u163  vss  rhigh w=0.5u l=4u
xu163 u163  u164  vss  rhigh w=0.5u l=4u
xu164 u164  u165  vss  rhigh w=0.5u l=4u
xu165 u165  u166  vss  rhigh w=0.5u l=4u
xu166 u166  u167  vss  rhigh w=0.5u l=4u
xu167 u167  u168  vss  rhigh w=0.5u l=4u
xu168 u168  u169  vss  rhigh w=0.5u l=4u
xu169 u169  u170  vss  rhigh w=0.5u l=4u
xu170 u170  u171  vss  rhigh w=0.5u l=4u
xu171 u171  u172  vss  rhigh w=0.5u l=4u
xu172 u172  u173  vss  rhigh w=0.5u l=4u
xu173 u173  u174  vss  rhigh w=0.5u l=4u
xu174 u174  u175  vss  rhigh w=0.5u l=4u
xu175 u175  u176  vss  rhigh w=0.5u l=4u
xu176 u176  u177  vss  rhigh w=0.5u l=4u
xu177 u177  u178  vss  rhigh w=0.5u l=4u
xu178 u178  u179  vss  rhigh w=0.5u l=4u
xu179 u179  u180  vss  rhigh w=0.5u l=4u
xu180 u180  u181  vss  rhigh w=0.5u l=4u
xu181 u181  u182  vss  rhigh w=0.5u l=4u
xu182 u182  u183  vss  rhigh w=0.5u l=4u
xu183 u183  u184  vss  rhigh w=0.5u l=4u
xu184 u184  u185  vss  rhigh w=0.5u l=4u
xu185 u185  u186  vss  rhigh w=0.5u l=4u
xu186 u186  u187  vss  rhigh w=0.5u l=4u
xu187 u187  u188  vss  rhigh w=0.5u l=4u
xu188 u188  u189  vss  rhigh w=0.5u l=4u
xu189 u189  u190  vss  rhigh w=0.5u l=4u
xu190 u190  u191  vss  rhigh w=0.5u l=4u
xu191 u191  u192  vss  rhigh w=0.5u l=4u
* ---- end of string ----

* ----------------------------------------------------------------------------
* Tap switches
* ----------------------------------------------------------------------------
* Channels are longer than the minimum because the threshold falls with
* length. The worst point of a gate of 1 um devices falls from 76 kohm at
* l=0.13u to 17 kohm at NMOS l=0.5u and PMOS l=0.2u.
xgn0  t0    s0    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ 6.5 kohm worst with xgp0, 10 pA off with both ends inside the range
xgp0  t0    s0_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ equal widths give the lowest worst case
xgn1  t1    s1    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp1  t1    s1_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn2  t2    s2    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp2  t2    s2_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn3  t3    s3    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp3  t3    s3_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn4  t4    s4    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp4  t4    s4_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn5  t5    s5    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp5  t5    s5_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn6  t6    s6    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp6  t6    s6_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn7  t7    s7    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp7  t7    s7_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn8  t8    s8    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp8  t8    s8_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn9  t9    s9    vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp9  t9    s9_n  vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn10 t10   s10   vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp10 t10   s10_n vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn11 t11   s11   vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp11 t11   s11_n vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn12 t12   s12   vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp12 t12   s12_n vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn13 t13   s13   vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp13 t13   s13_n vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn14 t14   s14   vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp14 t14   s14_n vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0
xgn15 t15   s15   vc   vss  sg13_lv_nmos w=2.5u  l=0.5u  $ as xgn0
xgp15 t15   s15_n vc   vdd  sg13_lv_pmos w=2.5u  l=0.2u  $ as xgp0

* ----------------------------------------------------------------------------
* Pin gate
* ----------------------------------------------------------------------------
* In code mode vctrl can sit at a rail, which leaves one device of the gate
* at zero gate drive. The NMOS is short for its higher threshold and the
* PMOS long, which holds that leakage to 2.3 nA. Devices of l=0.5u and
* l=0.2u were 1.6 kohm lower at worst, but passed 13.7 nA from vctrl at vss
* and moved vc on tap 13 by 5 mV.
xpn   vctrl pin   vc   vss  sg13_lv_nmos w=1.5u  l=0.13u $ 1.8 nA off at zero gate drive
xpp   vctrl pin_n vc   vdd  sg13_lv_pmos w=8u    l=0.4u  $ 12.8 kohm worst with xpn, 2.3 nA off at zero gate drive
.ends maira_dac
