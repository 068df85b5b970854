tail_dac block bench, output current against code and output voltage

vdd vdd 0 {vdd}

* .meas cannot read a lone operating point, so a dummy source is swept over two points
vsweep sweep 0 0

* tail_dac7
* code 1
idac7_c1_0v5 0 rdac7_c1_0v5 100u
vdac7_c1_0v5 odac7_c1_0v5 0 0.5
xdac7_c1_0v5 vdd 0 0 0 0 0 0 rdac7_c1_0v5 odac7_c1_0v5 vdd 0 tail_dac7
idac7_c1_0v9 0 rdac7_c1_0v9 100u
vdac7_c1_0v9 odac7_c1_0v9 0 0.9
xdac7_c1_0v9 vdd 0 0 0 0 0 0 rdac7_c1_0v9 odac7_c1_0v9 vdd 0 tail_dac7

* code 63
idac7_c63_0v5 0 rdac7_c63_0v5 100u
vdac7_c63_0v5 odac7_c63_0v5 0 0.5
xdac7_c63_0v5 vdd vdd vdd vdd vdd vdd 0 rdac7_c63_0v5 odac7_c63_0v5 vdd 0 tail_dac7
idac7_c63_0v9 0 rdac7_c63_0v9 100u
vdac7_c63_0v9 odac7_c63_0v9 0 0.9
xdac7_c63_0v9 vdd vdd vdd vdd vdd vdd 0 rdac7_c63_0v9 odac7_c63_0v9 vdd 0 tail_dac7

* code 64
idac7_c64_0v5 0 rdac7_c64_0v5 100u
vdac7_c64_0v5 odac7_c64_0v5 0 0.5
xdac7_c64_0v5 0 0 0 0 0 0 vdd rdac7_c64_0v5 odac7_c64_0v5 vdd 0 tail_dac7
idac7_c64_0v9 0 rdac7_c64_0v9 100u
vdac7_c64_0v9 odac7_c64_0v9 0 0.9
xdac7_c64_0v9 0 0 0 0 0 0 vdd rdac7_c64_0v9 odac7_c64_0v9 vdd 0 tail_dac7

* code 86
idac7_c86_0v5 0 rdac7_c86_0v5 100u
vdac7_c86_0v5 odac7_c86_0v5 0 0.5
xdac7_c86_0v5 0 vdd vdd 0 vdd 0 vdd rdac7_c86_0v5 odac7_c86_0v5 vdd 0 tail_dac7
idac7_c86_0v9 0 rdac7_c86_0v9 100u
vdac7_c86_0v9 odac7_c86_0v9 0 0.9
xdac7_c86_0v9 0 vdd vdd 0 vdd 0 vdd rdac7_c86_0v9 odac7_c86_0v9 vdd 0 tail_dac7

* code 127
idac7_c127_0v45 0 rdac7_c127_0v45 100u
vdac7_c127_0v45 odac7_c127_0v45 0 0.45
xdac7_c127_0v45 vdd vdd vdd vdd vdd vdd vdd rdac7_c127_0v45 odac7_c127_0v45 vdd 0 tail_dac7
idac7_c127_0v5 0 rdac7_c127_0v5 100u
vdac7_c127_0v5 odac7_c127_0v5 0 0.5
xdac7_c127_0v5 vdd vdd vdd vdd vdd vdd vdd rdac7_c127_0v5 odac7_c127_0v5 vdd 0 tail_dac7
idac7_c127_0v9 0 rdac7_c127_0v9 100u
vdac7_c127_0v9 odac7_c127_0v9 0 0.9
xdac7_c127_0v9 vdd vdd vdd vdd vdd vdd vdd rdac7_c127_0v9 odac7_c127_0v9 vdd 0 tail_dac7
idac7_c127_1v 0 rdac7_c127_1v 100u
vdac7_c127_1v odac7_c127_1v 0 1.0
xdac7_c127_1v vdd vdd vdd vdd vdd vdd vdd rdac7_c127_1v odac7_c127_1v vdd 0 tail_dac7

* tail_dac5
* code 1
idac5_c1_0v5 0 rdac5_c1_0v5 100u
vdac5_c1_0v5 odac5_c1_0v5 0 0.5
xdac5_c1_0v5 vdd 0 0 0 0 rdac5_c1_0v5 odac5_c1_0v5 vdd 0 tail_dac5
idac5_c1_0v9 0 rdac5_c1_0v9 100u
vdac5_c1_0v9 odac5_c1_0v9 0 0.9
xdac5_c1_0v9 vdd 0 0 0 0 rdac5_c1_0v9 odac5_c1_0v9 vdd 0 tail_dac5

* code 15
idac5_c15_0v5 0 rdac5_c15_0v5 100u
vdac5_c15_0v5 odac5_c15_0v5 0 0.5
xdac5_c15_0v5 vdd vdd vdd vdd 0 rdac5_c15_0v5 odac5_c15_0v5 vdd 0 tail_dac5
idac5_c15_0v9 0 rdac5_c15_0v9 100u
vdac5_c15_0v9 odac5_c15_0v9 0 0.9
xdac5_c15_0v9 vdd vdd vdd vdd 0 rdac5_c15_0v9 odac5_c15_0v9 vdd 0 tail_dac5

* code 16
idac5_c16_0v5 0 rdac5_c16_0v5 100u
vdac5_c16_0v5 odac5_c16_0v5 0 0.5
xdac5_c16_0v5 0 0 0 0 vdd rdac5_c16_0v5 odac5_c16_0v5 vdd 0 tail_dac5
idac5_c16_0v9 0 rdac5_c16_0v9 100u
vdac5_c16_0v9 odac5_c16_0v9 0 0.9
xdac5_c16_0v9 0 0 0 0 vdd rdac5_c16_0v9 odac5_c16_0v9 vdd 0 tail_dac5

* code 31
idac5_c31_0v45 0 rdac5_c31_0v45 100u
vdac5_c31_0v45 odac5_c31_0v45 0 0.45
xdac5_c31_0v45 vdd vdd vdd vdd vdd rdac5_c31_0v45 odac5_c31_0v45 vdd 0 tail_dac5
idac5_c31_0v5 0 rdac5_c31_0v5 100u
vdac5_c31_0v5 odac5_c31_0v5 0 0.5
xdac5_c31_0v5 vdd vdd vdd vdd vdd rdac5_c31_0v5 odac5_c31_0v5 vdd 0 tail_dac5
idac5_c31_0v9 0 rdac5_c31_0v9 100u
vdac5_c31_0v9 odac5_c31_0v9 0 0.9
xdac5_c31_0v9 vdd vdd vdd vdd vdd rdac5_c31_0v9 odac5_c31_0v9 vdd 0 tail_dac5
idac5_c31_1v 0 rdac5_c31_1v 100u
vdac5_c31_1v odac5_c31_1v 0 1.0
xdac5_c31_1v vdd vdd vdd vdd vdd rdac5_c31_1v odac5_c31_1v vdd 0 tail_dac5

* tail_dac6
* code 1
idac6_c1_0v5 0 rdac6_c1_0v5 100u
vdac6_c1_0v5 odac6_c1_0v5 0 0.5
xdac6_c1_0v5 vdd 0 0 0 0 0 rdac6_c1_0v5 odac6_c1_0v5 vdd 0 tail_dac6
idac6_c1_0v9 0 rdac6_c1_0v9 100u
vdac6_c1_0v9 odac6_c1_0v9 0 0.9
xdac6_c1_0v9 vdd 0 0 0 0 0 rdac6_c1_0v9 odac6_c1_0v9 vdd 0 tail_dac6

* code 31
idac6_c31_0v5 0 rdac6_c31_0v5 100u
vdac6_c31_0v5 odac6_c31_0v5 0 0.5
xdac6_c31_0v5 vdd vdd vdd vdd vdd 0 rdac6_c31_0v5 odac6_c31_0v5 vdd 0 tail_dac6
idac6_c31_0v9 0 rdac6_c31_0v9 100u
vdac6_c31_0v9 odac6_c31_0v9 0 0.9
xdac6_c31_0v9 vdd vdd vdd vdd vdd 0 rdac6_c31_0v9 odac6_c31_0v9 vdd 0 tail_dac6

* code 32
idac6_c32_0v5 0 rdac6_c32_0v5 100u
vdac6_c32_0v5 odac6_c32_0v5 0 0.5
xdac6_c32_0v5 0 0 0 0 0 vdd rdac6_c32_0v5 odac6_c32_0v5 vdd 0 tail_dac6
idac6_c32_0v9 0 rdac6_c32_0v9 100u
vdac6_c32_0v9 odac6_c32_0v9 0 0.9
xdac6_c32_0v9 0 0 0 0 0 vdd rdac6_c32_0v9 odac6_c32_0v9 vdd 0 tail_dac6

* code 63
idac6_c63_0v45 0 rdac6_c63_0v45 100u
vdac6_c63_0v45 odac6_c63_0v45 0 0.45
xdac6_c63_0v45 vdd vdd vdd vdd vdd vdd rdac6_c63_0v45 odac6_c63_0v45 vdd 0 tail_dac6
idac6_c63_0v5 0 rdac6_c63_0v5 100u
vdac6_c63_0v5 odac6_c63_0v5 0 0.5
xdac6_c63_0v5 vdd vdd vdd vdd vdd vdd rdac6_c63_0v5 odac6_c63_0v5 vdd 0 tail_dac6
idac6_c63_0v9 0 rdac6_c63_0v9 100u
vdac6_c63_0v9 odac6_c63_0v9 0 0.9
xdac6_c63_0v9 vdd vdd vdd vdd vdd vdd rdac6_c63_0v9 odac6_c63_0v9 vdd 0 tail_dac6
idac6_c63_1v 0 rdac6_c63_1v 100u
vdac6_c63_1v odac6_c63_1v 0 1.0
xdac6_c63_1v vdd vdd vdd vdd vdd vdd rdac6_c63_1v odac6_c63_1v vdd 0 tail_dac6

* tail_dac11
* A source holds the tap emitter node. out_stage puts it near 0.8 to 1.0 V once the predriver
* high level is at vcc - 0.70 V, and the npn cascodes need 0.6 to 0.7 V.
* code 1
idac11_c1_0v7 0 rdac11_c1_0v7 100u
vdac11_c1_0v7 odac11_c1_0v7 0 0.7
xdac11_c1_0v7 vdd 0 0 0 0 0 0 0 0 0 0 rdac11_c1_0v7 odac11_c1_0v7 vdd 0 tail_dac11
idac11_c1_1v1 0 rdac11_c1_1v1 100u
vdac11_c1_1v1 odac11_c1_1v1 0 1.1
xdac11_c1_1v1 vdd 0 0 0 0 0 0 0 0 0 0 rdac11_c1_1v1 odac11_c1_1v1 vdd 0 tail_dac11

* code 31
idac11_c31_0v9 0 rdac11_c31_0v9 100u
vdac11_c31_0v9 odac11_c31_0v9 0 0.9
xdac11_c31_0v9 vdd vdd vdd vdd vdd 0 0 0 0 0 0 rdac11_c31_0v9 odac11_c31_0v9 vdd 0 tail_dac11

* code 32
idac11_c32_0v9 0 rdac11_c32_0v9 100u
vdac11_c32_0v9 odac11_c32_0v9 0 0.9
xdac11_c32_0v9 0 0 0 0 0 vdd 0 0 0 0 0 rdac11_c32_0v9 odac11_c32_0v9 vdd 0 tail_dac11

* code 839 (main 86 at n = 105)
idac11_c839_0v7 0 rdac11_c839_0v7 100u
vdac11_c839_0v7 odac11_c839_0v7 0 0.7
xdac11_c839_0v7 vdd vdd vdd 0 0 0 vdd 0 vdd vdd 0 rdac11_c839_0v7 odac11_c839_0v7 vdd 0 tail_dac11
idac11_c839_0v9 0 rdac11_c839_0v9 100u
vdac11_c839_0v9 odac11_c839_0v9 0 0.9
xdac11_c839_0v9 vdd vdd vdd 0 0 0 vdd 0 vdd vdd 0 rdac11_c839_0v9 odac11_c839_0v9 vdd 0 tail_dac11
idac11_c839_1v1 0 rdac11_c839_1v1 100u
vdac11_c839_1v1 odac11_c839_1v1 0 1.1
xdac11_c839_1v1 vdd vdd vdd 0 0 0 vdd 0 vdd vdd 0 rdac11_c839_1v1 odac11_c839_1v1 vdd 0 tail_dac11

* code 1023
idac11_c1023_0v9 0 rdac11_c1023_0v9 100u
vdac11_c1023_0v9 odac11_c1023_0v9 0 0.9
xdac11_c1023_0v9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac11_c1023_0v9 odac11_c1023_0v9 vdd 0 tail_dac11

* code 1024
idac11_c1024_0v9 0 rdac11_c1024_0v9 100u
vdac11_c1024_0v9 odac11_c1024_0v9 0 0.9
xdac11_c1024_0v9 0 0 0 0 0 0 0 0 0 0 vdd rdac11_c1024_0v9 odac11_c1024_0v9 vdd 0 tail_dac11

* code 2047
idac11_c2047_0v6 0 rdac11_c2047_0v6 100u
vdac11_c2047_0v6 odac11_c2047_0v6 0 0.6
xdac11_c2047_0v6 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_0v6 odac11_c2047_0v6 vdd 0 tail_dac11
idac11_c2047_0v7 0 rdac11_c2047_0v7 100u
vdac11_c2047_0v7 odac11_c2047_0v7 0 0.7
xdac11_c2047_0v7 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_0v7 odac11_c2047_0v7 vdd 0 tail_dac11
idac11_c2047_0v9 0 rdac11_c2047_0v9 100u
vdac11_c2047_0v9 odac11_c2047_0v9 0 0.9
xdac11_c2047_0v9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_0v9 odac11_c2047_0v9 vdd 0 tail_dac11
idac11_c2047_1v1 0 rdac11_c2047_1v1 100u
vdac11_c2047_1v1 odac11_c2047_1v1 0 1.1
xdac11_c2047_1v1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_1v1 odac11_c2047_1v1 vdd 0 tail_dac11
idac11_c2047_1v9 0 rdac11_c2047_1v9 100u
vdac11_c2047_1v9 odac11_c2047_1v9 0 1.9
xdac11_c2047_1v9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_1v9 odac11_c2047_1v9 vdd 0 tail_dac11

* base current of the npn cascodes, from a supply of their own
vvdd_base839 vdd_base839 0 {vdd}
idac11_c839_0v9_base 0 rdac11_c839_0v9_base 100u
vdac11_c839_0v9_base odac11_c839_0v9_base 0 0.9
xdac11_c839_0v9_base vdd_base839 vdd_base839 vdd_base839 0 0 0 vdd_base839 0 vdd_base839 vdd_base839 0 rdac11_c839_0v9_base odac11_c839_0v9_base vdd_base839 0 tail_dac11
vvdd_base2047 vdd_base2047 0 {vdd}
idac11_c2047_0v9_base 0 rdac11_c2047_0v9_base 100u
vdac11_c2047_0v9_base odac11_c2047_0v9_base 0 0.9
xdac11_c2047_0v9_base vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 vdd_base2047 rdac11_c2047_0v9_base odac11_c2047_0v9_base vdd_base2047 0 tail_dac11

* main tap DAC at the replica's output levels, for the replica ratio
idac7_c86_0v7 0 rdac7_c86_0v7 100u
vdac7_c86_0v7 odac7_c86_0v7 0 0.7
xdac7_c86_0v7 0 vdd vdd 0 vdd 0 vdd rdac7_c86_0v7 odac7_c86_0v7 vdd 0 tail_dac7
idac7_c86_1v1 0 rdac7_c86_1v1 100u
vdac7_c86_1v1 odac7_c86_1v1 0 1.1
xdac7_c86_1v1 0 vdd vdd 0 vdd 0 vdd rdac7_c86_1v1 odac7_c86_1v1 vdd 0 tail_dac7

* safe-operating points: code 0 and full scale with the output pulled low and high
idac11_c0_0v3 0 rdac11_c0_0v3 100u
vdac11_c0_0v3 odac11_c0_0v3 0 0.3
xdac11_c0_0v3 0 0 0 0 0 0 0 0 0 0 0 rdac11_c0_0v3 odac11_c0_0v3 vdd 0 tail_dac11
idac11_c0_1v9 0 rdac11_c0_1v9 100u
vdac11_c0_1v9 odac11_c0_1v9 0 1.9
xdac11_c0_1v9 0 0 0 0 0 0 0 0 0 0 0 rdac11_c0_1v9 odac11_c0_1v9 vdd 0 tail_dac11
idac11_c0_2v2 0 rdac11_c0_2v2 100u
vdac11_c0_2v2 odac11_c0_2v2 0 2.2
xdac11_c0_2v2 0 0 0 0 0 0 0 0 0 0 0 rdac11_c0_2v2 odac11_c0_2v2 vdd 0 tail_dac11
idac11_c2047_0v3 0 rdac11_c2047_0v3 100u
vdac11_c2047_0v3 odac11_c2047_0v3 0 0.3
xdac11_c2047_0v3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_0v3 odac11_c2047_0v3 vdd 0 tail_dac11

.dc vsweep 0 1 1

* currents and errors against code times step
.meas dc dac7_c1_0v5_ua find par('-i(vdac7_c1_0v5)*1e6') at=0
.meas dc dac7_c1_0v5_err_pct param='(dac7_c1_0v5_ua/125-1)*100'
.meas dc dac7_c1_0v9_ua find par('-i(vdac7_c1_0v9)*1e6') at=0
.meas dc dac7_c1_0v9_err_pct param='(dac7_c1_0v9_ua/125-1)*100'
.meas dc dac7_c63_0v5_ua find par('-i(vdac7_c63_0v5)*1e6') at=0
.meas dc dac7_c63_0v5_err_pct param='(dac7_c63_0v5_ua/7875-1)*100'
.meas dc dac7_c63_0v9_ua find par('-i(vdac7_c63_0v9)*1e6') at=0
.meas dc dac7_c63_0v9_err_pct param='(dac7_c63_0v9_ua/7875-1)*100'
.meas dc dac7_c64_0v5_ua find par('-i(vdac7_c64_0v5)*1e6') at=0
.meas dc dac7_c64_0v5_err_pct param='(dac7_c64_0v5_ua/8000-1)*100'
.meas dc dac7_c64_0v9_ua find par('-i(vdac7_c64_0v9)*1e6') at=0
.meas dc dac7_c64_0v9_err_pct param='(dac7_c64_0v9_ua/8000-1)*100'
.meas dc dac7_c86_0v5_ua find par('-i(vdac7_c86_0v5)*1e6') at=0
.meas dc dac7_c86_0v5_err_pct param='(dac7_c86_0v5_ua/10750-1)*100'
.meas dc dac7_c86_0v9_ua find par('-i(vdac7_c86_0v9)*1e6') at=0
.meas dc dac7_c86_0v9_err_pct param='(dac7_c86_0v9_ua/10750-1)*100'
.meas dc dac7_c127_0v45_ua find par('-i(vdac7_c127_0v45)*1e6') at=0
.meas dc dac7_c127_0v45_err_pct param='(dac7_c127_0v45_ua/15875-1)*100'
.meas dc dac7_c127_0v5_ua find par('-i(vdac7_c127_0v5)*1e6') at=0
.meas dc dac7_c127_0v5_err_pct param='(dac7_c127_0v5_ua/15875-1)*100'
.meas dc dac7_c127_0v9_ua find par('-i(vdac7_c127_0v9)*1e6') at=0
.meas dc dac7_c127_0v9_err_pct param='(dac7_c127_0v9_ua/15875-1)*100'
.meas dc dac7_c127_1v_ua find par('-i(vdac7_c127_1v)*1e6') at=0
.meas dc dac7_c127_1v_err_pct param='(dac7_c127_1v_ua/15875-1)*100'
.meas dc dac5_c1_0v5_ua find par('-i(vdac5_c1_0v5)*1e6') at=0
.meas dc dac5_c1_0v5_err_pct param='(dac5_c1_0v5_ua/125-1)*100'
.meas dc dac5_c1_0v9_ua find par('-i(vdac5_c1_0v9)*1e6') at=0
.meas dc dac5_c1_0v9_err_pct param='(dac5_c1_0v9_ua/125-1)*100'
.meas dc dac5_c15_0v5_ua find par('-i(vdac5_c15_0v5)*1e6') at=0
.meas dc dac5_c15_0v5_err_pct param='(dac5_c15_0v5_ua/1875-1)*100'
.meas dc dac5_c15_0v9_ua find par('-i(vdac5_c15_0v9)*1e6') at=0
.meas dc dac5_c15_0v9_err_pct param='(dac5_c15_0v9_ua/1875-1)*100'
.meas dc dac5_c16_0v5_ua find par('-i(vdac5_c16_0v5)*1e6') at=0
.meas dc dac5_c16_0v5_err_pct param='(dac5_c16_0v5_ua/2000-1)*100'
.meas dc dac5_c16_0v9_ua find par('-i(vdac5_c16_0v9)*1e6') at=0
.meas dc dac5_c16_0v9_err_pct param='(dac5_c16_0v9_ua/2000-1)*100'
.meas dc dac5_c31_0v45_ua find par('-i(vdac5_c31_0v45)*1e6') at=0
.meas dc dac5_c31_0v45_err_pct param='(dac5_c31_0v45_ua/3875-1)*100'
.meas dc dac5_c31_0v5_ua find par('-i(vdac5_c31_0v5)*1e6') at=0
.meas dc dac5_c31_0v5_err_pct param='(dac5_c31_0v5_ua/3875-1)*100'
.meas dc dac5_c31_0v9_ua find par('-i(vdac5_c31_0v9)*1e6') at=0
.meas dc dac5_c31_0v9_err_pct param='(dac5_c31_0v9_ua/3875-1)*100'
.meas dc dac5_c31_1v_ua find par('-i(vdac5_c31_1v)*1e6') at=0
.meas dc dac5_c31_1v_err_pct param='(dac5_c31_1v_ua/3875-1)*100'
.meas dc dac6_c1_0v5_ua find par('-i(vdac6_c1_0v5)*1e6') at=0
.meas dc dac6_c1_0v5_err_pct param='(dac6_c1_0v5_ua/125-1)*100'
.meas dc dac6_c1_0v9_ua find par('-i(vdac6_c1_0v9)*1e6') at=0
.meas dc dac6_c1_0v9_err_pct param='(dac6_c1_0v9_ua/125-1)*100'
.meas dc dac6_c31_0v5_ua find par('-i(vdac6_c31_0v5)*1e6') at=0
.meas dc dac6_c31_0v5_err_pct param='(dac6_c31_0v5_ua/3875-1)*100'
.meas dc dac6_c31_0v9_ua find par('-i(vdac6_c31_0v9)*1e6') at=0
.meas dc dac6_c31_0v9_err_pct param='(dac6_c31_0v9_ua/3875-1)*100'
.meas dc dac6_c32_0v5_ua find par('-i(vdac6_c32_0v5)*1e6') at=0
.meas dc dac6_c32_0v5_err_pct param='(dac6_c32_0v5_ua/4000-1)*100'
.meas dc dac6_c32_0v9_ua find par('-i(vdac6_c32_0v9)*1e6') at=0
.meas dc dac6_c32_0v9_err_pct param='(dac6_c32_0v9_ua/4000-1)*100'
.meas dc dac6_c63_0v45_ua find par('-i(vdac6_c63_0v45)*1e6') at=0
.meas dc dac6_c63_0v45_err_pct param='(dac6_c63_0v45_ua/7875-1)*100'
.meas dc dac6_c63_0v5_ua find par('-i(vdac6_c63_0v5)*1e6') at=0
.meas dc dac6_c63_0v5_err_pct param='(dac6_c63_0v5_ua/7875-1)*100'
.meas dc dac6_c63_0v9_ua find par('-i(vdac6_c63_0v9)*1e6') at=0
.meas dc dac6_c63_0v9_err_pct param='(dac6_c63_0v9_ua/7875-1)*100'
.meas dc dac6_c63_1v_ua find par('-i(vdac6_c63_1v)*1e6') at=0
.meas dc dac6_c63_1v_err_pct param='(dac6_c63_1v_ua/7875-1)*100'

* worst error at mid and full code
.meas dc dac7_err_worst_pct param='max(max(max(max(max(abs(dac7_c64_0v5_err_pct),abs(dac7_c64_0v9_err_pct)),abs(dac7_c127_0v45_err_pct)),abs(dac7_c127_0v5_err_pct)),abs(dac7_c127_0v9_err_pct)),abs(dac7_c127_1v_err_pct))'
.meas dc dac5_err_worst_pct param='max(max(max(max(max(abs(dac5_c16_0v5_err_pct),abs(dac5_c16_0v9_err_pct)),abs(dac5_c31_0v45_err_pct)),abs(dac5_c31_0v5_err_pct)),abs(dac5_c31_0v9_err_pct)),abs(dac5_c31_1v_err_pct))'
.meas dc dac6_err_worst_pct param='max(max(max(max(max(abs(dac6_c32_0v5_err_pct),abs(dac6_c32_0v9_err_pct)),abs(dac6_c63_0v45_err_pct)),abs(dac6_c63_0v5_err_pct)),abs(dac6_c63_0v9_err_pct)),abs(dac6_c63_1v_err_pct))'

* major-carry steps in LSB
.meas dc dac7_step64_lsb param='(dac7_c64_0v5_ua-dac7_c63_0v5_ua)/125'
.meas dc dac5_step16_lsb param='(dac5_c16_0v5_ua-dac5_c15_0v5_ua)/125'
.meas dc dac6_step32_lsb param='(dac6_c32_0v5_ua-dac6_c31_0v5_ua)/125'

* tail_dac11 currents, against code times the nominal step
.meas dc dac11_c1_0v7_ua find par('-i(vdac11_c1_0v7)*1e6') at=0
.meas dc dac11_c1_0v7_err_pct param='(dac11_c1_0v7_ua/3.90625-1)*100'
.meas dc dac11_c1_1v1_ua find par('-i(vdac11_c1_1v1)*1e6') at=0
.meas dc dac11_c1_1v1_err_pct param='(dac11_c1_1v1_ua/3.90625-1)*100'
.meas dc dac11_c31_0v9_ua find par('-i(vdac11_c31_0v9)*1e6') at=0
.meas dc dac11_c31_0v9_err_pct param='(dac11_c31_0v9_ua/121.094-1)*100'
.meas dc dac11_c32_0v9_ua find par('-i(vdac11_c32_0v9)*1e6') at=0
.meas dc dac11_c32_0v9_err_pct param='(dac11_c32_0v9_ua/125-1)*100'
.meas dc dac11_c839_0v7_ua find par('-i(vdac11_c839_0v7)*1e6') at=0
.meas dc dac11_c839_0v7_err_pct param='(dac11_c839_0v7_ua/3277.34-1)*100'
.meas dc dac11_c839_0v9_ua find par('-i(vdac11_c839_0v9)*1e6') at=0
.meas dc dac11_c839_0v9_err_pct param='(dac11_c839_0v9_ua/3277.34-1)*100'
.meas dc dac11_c839_1v1_ua find par('-i(vdac11_c839_1v1)*1e6') at=0
.meas dc dac11_c839_1v1_err_pct param='(dac11_c839_1v1_ua/3277.34-1)*100'
.meas dc dac11_c1023_0v9_ua find par('-i(vdac11_c1023_0v9)*1e6') at=0
.meas dc dac11_c1023_0v9_err_pct param='(dac11_c1023_0v9_ua/3996.09-1)*100'
.meas dc dac11_c1024_0v9_ua find par('-i(vdac11_c1024_0v9)*1e6') at=0
.meas dc dac11_c1024_0v9_err_pct param='(dac11_c1024_0v9_ua/4000-1)*100'
.meas dc dac11_c2047_0v6_ua find par('-i(vdac11_c2047_0v6)*1e6') at=0
.meas dc dac11_c2047_0v6_err_pct param='(dac11_c2047_0v6_ua/7996.09-1)*100'
.meas dc dac11_c2047_0v7_ua find par('-i(vdac11_c2047_0v7)*1e6') at=0
.meas dc dac11_c2047_0v7_err_pct param='(dac11_c2047_0v7_ua/7996.09-1)*100'
.meas dc dac11_c2047_0v9_ua find par('-i(vdac11_c2047_0v9)*1e6') at=0
.meas dc dac11_c2047_0v9_err_pct param='(dac11_c2047_0v9_ua/7996.09-1)*100'
.meas dc dac11_c2047_1v1_ua find par('-i(vdac11_c2047_1v1)*1e6') at=0
.meas dc dac11_c2047_1v1_err_pct param='(dac11_c2047_1v1_ua/7996.09-1)*100'
.meas dc dac11_c2047_1v9_ua find par('-i(vdac11_c2047_1v9)*1e6') at=0
.meas dc dac11_c2047_1v9_err_pct param='(dac11_c2047_1v9_ua/7996.09-1)*100'

* replica step against main step, the ratio the replica code law assumes
.meas dc dac7_c86_0v7_ua find par('-i(vdac7_c86_0v7)*1e6') at=0
.meas dc dac7_c86_1v1_ua find par('-i(vdac7_c86_1v1)*1e6') at=0
.meas dc dac11_ratio_0v7_pct param='((dac11_c839_0v7_ua/3277.34)/(dac7_c86_0v7_ua/10750)-1)*100'
.meas dc dac11_ratio_0v9_pct param='((dac11_c839_0v9_ua/3277.34)/(dac7_c86_0v9_ua/10750)-1)*100'
.meas dc dac11_ratio_1v1_pct param='((dac11_c839_1v1_ua/3277.34)/(dac7_c86_1v1_ua/10750)-1)*100'

* worst error over the working range, major carries and output resistance
.meas dc dac11_err_worst_pct param='max(max(max(max(abs(dac11_c1024_0v9_err_pct),abs(dac11_c2047_0v7_err_pct)),abs(dac11_c2047_0v9_err_pct)),abs(dac11_c2047_1v1_err_pct)),abs(dac11_c2047_1v9_err_pct))'
.meas dc dac11_step32_lsb param='(dac11_c32_0v9_ua-dac11_c31_0v9_ua)/3.90625'
.meas dc dac11_step1024_lsb param='(dac11_c1024_0v9_ua-dac11_c1023_0v9_ua)/3.90625'
.meas dc dac11_rout_c839_mohm param='0.4/abs(dac11_c839_1v1_ua-dac11_c839_0v7_ua)'
.meas dc dac11_rout_c2047_mohm param='0.4/abs(dac11_c2047_1v1_ua-dac11_c2047_0v7_ua)'
.meas dc dac11_c839_base_ua find par('-i(vvdd_base839)*1e6') at=0
.meas dc dac11_c839_base_pct param='dac11_c839_base_ua/dac11_c839_0v9_ua*100'
.meas dc dac11_c2047_base_ua find par('-i(vvdd_base2047)*1e6') at=0
.meas dc dac11_c2047_base_pct param='dac11_c2047_base_ua/dac11_c2047_0v9_ua*100'

* safe operating: worst voltage across any two terminals of each MOS device, 1.6 V allowed
* Elsewhere only the worst is printed: every bulk is on vss, so the highest MOS node less the lowest
* (or 0) bounds every pair.
.meas dc vdd_v find v(vdd) at=0
.meas dc dac11_c0_0v3_c0_v find v(xdac11_c0_0v3.c0) at=0
.meas dc dac11_c0_0v3_c1_v find v(xdac11_c0_0v3.c1) at=0
.meas dc dac11_c0_0v3_c10_v find v(xdac11_c0_0v3.c10) at=0
.meas dc dac11_c0_0v3_c2_v find v(xdac11_c0_0v3.c2) at=0
.meas dc dac11_c0_0v3_c3_v find v(xdac11_c0_0v3.c3) at=0
.meas dc dac11_c0_0v3_c4_v find v(xdac11_c0_0v3.c4) at=0
.meas dc dac11_c0_0v3_c5_v find v(xdac11_c0_0v3.c5) at=0
.meas dc dac11_c0_0v3_c6_v find v(xdac11_c0_0v3.c6) at=0
.meas dc dac11_c0_0v3_c7_v find v(xdac11_c0_0v3.c7) at=0
.meas dc dac11_c0_0v3_c8_v find v(xdac11_c0_0v3.c8) at=0
.meas dc dac11_c0_0v3_c9_v find v(xdac11_c0_0v3.c9) at=0
.meas dc dac11_c0_0v3_cas_v find v(xdac11_c0_0v3.cas) at=0
.meas dc dac11_c0_0v3_cref_v find v(xdac11_c0_0v3.cref) at=0
.meas dc dac11_c0_0v3_iref_v find v(rdac11_c0_0v3) at=0
.meas dc dac11_c0_0v3_ng_v find v(xdac11_c0_0v3.ng) at=0
.meas dc dac11_c0_0v3_s0_v find v(xdac11_c0_0v3.s0) at=0
.meas dc dac11_c0_0v3_s1_v find v(xdac11_c0_0v3.s1) at=0
.meas dc dac11_c0_0v3_s10_v find v(xdac11_c0_0v3.s10) at=0
.meas dc dac11_c0_0v3_s2_v find v(xdac11_c0_0v3.s2) at=0
.meas dc dac11_c0_0v3_s3_v find v(xdac11_c0_0v3.s3) at=0
.meas dc dac11_c0_0v3_s4_v find v(xdac11_c0_0v3.s4) at=0
.meas dc dac11_c0_0v3_s5_v find v(xdac11_c0_0v3.s5) at=0
.meas dc dac11_c0_0v3_s6_v find v(xdac11_c0_0v3.s6) at=0
.meas dc dac11_c0_0v3_s7_v find v(xdac11_c0_0v3.s7) at=0
.meas dc dac11_c0_0v3_s8_v find v(xdac11_c0_0v3.s8) at=0
.meas dc dac11_c0_0v3_s9_v find v(xdac11_c0_0v3.s9) at=0
.meas dc dac11_c0_0v3_sref_v find v(xdac11_c0_0v3.sref) at=0
.meas dc dac11_c0_0v3_mos_worst_v param='max(max(max(max(max(dac11_c0_0v3_c0_v,dac11_c0_0v3_c10_v),max(dac11_c0_0v3_c1_v,dac11_c0_0v3_c2_v)),max(max(dac11_c0_0v3_c3_v,dac11_c0_0v3_c4_v),dac11_c0_0v3_c5_v)),max(max(max(dac11_c0_0v3_c6_v,dac11_c0_0v3_c7_v),max(dac11_c0_0v3_c8_v,dac11_c0_0v3_c9_v)),max(max(dac11_c0_0v3_cas_v,dac11_c0_0v3_cref_v),dac11_c0_0v3_iref_v))),max(max(max(max(dac11_c0_0v3_ng_v,dac11_c0_0v3_s0_v),max(dac11_c0_0v3_s10_v,dac11_c0_0v3_s1_v)),max(max(dac11_c0_0v3_s2_v,dac11_c0_0v3_s3_v),dac11_c0_0v3_s4_v)),max(max(max(dac11_c0_0v3_s5_v,dac11_c0_0v3_s6_v),max(dac11_c0_0v3_s7_v,dac11_c0_0v3_s8_v)),max(max(dac11_c0_0v3_s9_v,dac11_c0_0v3_sref_v),vdd_v))))-min(min(min(min(min(min(dac11_c0_0v3_c0_v,dac11_c0_0v3_c10_v),min(dac11_c0_0v3_c1_v,dac11_c0_0v3_c2_v)),min(min(dac11_c0_0v3_c3_v,dac11_c0_0v3_c4_v),dac11_c0_0v3_c5_v)),min(min(min(dac11_c0_0v3_c6_v,dac11_c0_0v3_c7_v),min(dac11_c0_0v3_c8_v,dac11_c0_0v3_c9_v)),min(min(dac11_c0_0v3_cas_v,dac11_c0_0v3_cref_v),dac11_c0_0v3_iref_v))),min(min(min(min(dac11_c0_0v3_ng_v,dac11_c0_0v3_s0_v),min(dac11_c0_0v3_s10_v,dac11_c0_0v3_s1_v)),min(min(dac11_c0_0v3_s2_v,dac11_c0_0v3_s3_v),dac11_c0_0v3_s4_v)),min(min(min(dac11_c0_0v3_s5_v,dac11_c0_0v3_s6_v),min(dac11_c0_0v3_s7_v,dac11_c0_0v3_s8_v)),min(min(dac11_c0_0v3_s9_v,dac11_c0_0v3_sref_v),vdd_v)))),0)'

.meas dc dac11_c0_1v9_c0_v find v(xdac11_c0_1v9.c0) at=0
.meas dc dac11_c0_1v9_c1_v find v(xdac11_c0_1v9.c1) at=0
.meas dc dac11_c0_1v9_c10_v find v(xdac11_c0_1v9.c10) at=0
.meas dc dac11_c0_1v9_c2_v find v(xdac11_c0_1v9.c2) at=0
.meas dc dac11_c0_1v9_c3_v find v(xdac11_c0_1v9.c3) at=0
.meas dc dac11_c0_1v9_c4_v find v(xdac11_c0_1v9.c4) at=0
.meas dc dac11_c0_1v9_c5_v find v(xdac11_c0_1v9.c5) at=0
.meas dc dac11_c0_1v9_c6_v find v(xdac11_c0_1v9.c6) at=0
.meas dc dac11_c0_1v9_c7_v find v(xdac11_c0_1v9.c7) at=0
.meas dc dac11_c0_1v9_c8_v find v(xdac11_c0_1v9.c8) at=0
.meas dc dac11_c0_1v9_c9_v find v(xdac11_c0_1v9.c9) at=0
.meas dc dac11_c0_1v9_cas_v find v(xdac11_c0_1v9.cas) at=0
.meas dc dac11_c0_1v9_cref_v find v(xdac11_c0_1v9.cref) at=0
.meas dc dac11_c0_1v9_iref_v find v(rdac11_c0_1v9) at=0
.meas dc dac11_c0_1v9_ng_v find v(xdac11_c0_1v9.ng) at=0
.meas dc dac11_c0_1v9_s0_v find v(xdac11_c0_1v9.s0) at=0
.meas dc dac11_c0_1v9_s1_v find v(xdac11_c0_1v9.s1) at=0
.meas dc dac11_c0_1v9_s10_v find v(xdac11_c0_1v9.s10) at=0
.meas dc dac11_c0_1v9_s2_v find v(xdac11_c0_1v9.s2) at=0
.meas dc dac11_c0_1v9_s3_v find v(xdac11_c0_1v9.s3) at=0
.meas dc dac11_c0_1v9_s4_v find v(xdac11_c0_1v9.s4) at=0
.meas dc dac11_c0_1v9_s5_v find v(xdac11_c0_1v9.s5) at=0
.meas dc dac11_c0_1v9_s6_v find v(xdac11_c0_1v9.s6) at=0
.meas dc dac11_c0_1v9_s7_v find v(xdac11_c0_1v9.s7) at=0
.meas dc dac11_c0_1v9_s8_v find v(xdac11_c0_1v9.s8) at=0
.meas dc dac11_c0_1v9_s9_v find v(xdac11_c0_1v9.s9) at=0
.meas dc dac11_c0_1v9_sref_v find v(xdac11_c0_1v9.sref) at=0
.meas dc dac11_c0_1v9_m1_v param='max(max(max(abs(dac11_c0_1v9_ng_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_ng_v-dac11_c0_1v9_cref_v)),abs(dac11_c0_1v9_ng_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_cref_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_cref_v-0)))'
.meas dc dac11_c0_1v9_m2_v param='max(max(max(abs(dac11_c0_1v9_cref_v-vdd_v),abs(dac11_c0_1v9_cref_v-dac11_c0_1v9_sref_v)),abs(dac11_c0_1v9_cref_v-0)),max(max(abs(vdd_v-dac11_c0_1v9_sref_v),abs(vdd_v-0)),abs(dac11_c0_1v9_sref_v-0)))'
.meas dc dac11_c0_1v9_m3_v param='max(max(abs(dac11_c0_1v9_sref_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_sref_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m4_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c0_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c0_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c0_v-0)))'
.meas dc dac11_c0_1v9_m5_v param='max(max(abs(dac11_c0_1v9_c0_v-0),abs(dac11_c0_1v9_c0_v-dac11_c0_1v9_s0_v)),max(abs(0-dac11_c0_1v9_s0_v),abs(dac11_c0_1v9_s0_v-0)))'
.meas dc dac11_c0_1v9_m6_v param='max(max(abs(dac11_c0_1v9_s0_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s0_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m7_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c1_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c1_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c1_v-0)))'
.meas dc dac11_c0_1v9_m8_v param='max(max(abs(dac11_c0_1v9_c1_v-0),abs(dac11_c0_1v9_c1_v-dac11_c0_1v9_s1_v)),max(abs(0-dac11_c0_1v9_s1_v),abs(dac11_c0_1v9_s1_v-0)))'
.meas dc dac11_c0_1v9_m9_v param='max(max(abs(dac11_c0_1v9_s1_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s1_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m10_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c2_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c2_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c2_v-0)))'
.meas dc dac11_c0_1v9_m11_v param='max(max(abs(dac11_c0_1v9_c2_v-0),abs(dac11_c0_1v9_c2_v-dac11_c0_1v9_s2_v)),max(abs(0-dac11_c0_1v9_s2_v),abs(dac11_c0_1v9_s2_v-0)))'
.meas dc dac11_c0_1v9_m12_v param='max(max(abs(dac11_c0_1v9_s2_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s2_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m13_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c3_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c3_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c3_v-0)))'
.meas dc dac11_c0_1v9_m14_v param='max(max(abs(dac11_c0_1v9_c3_v-0),abs(dac11_c0_1v9_c3_v-dac11_c0_1v9_s3_v)),max(abs(0-dac11_c0_1v9_s3_v),abs(dac11_c0_1v9_s3_v-0)))'
.meas dc dac11_c0_1v9_m15_v param='max(max(abs(dac11_c0_1v9_s3_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s3_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m16_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c4_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c4_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c4_v-0)))'
.meas dc dac11_c0_1v9_m17_v param='max(max(abs(dac11_c0_1v9_c4_v-0),abs(dac11_c0_1v9_c4_v-dac11_c0_1v9_s4_v)),max(abs(0-dac11_c0_1v9_s4_v),abs(dac11_c0_1v9_s4_v-0)))'
.meas dc dac11_c0_1v9_m18_v param='max(max(abs(dac11_c0_1v9_s4_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s4_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m19_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c5_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c5_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c5_v-0)))'
.meas dc dac11_c0_1v9_m20_v param='max(max(abs(dac11_c0_1v9_c5_v-0),abs(dac11_c0_1v9_c5_v-dac11_c0_1v9_s5_v)),max(abs(0-dac11_c0_1v9_s5_v),abs(dac11_c0_1v9_s5_v-0)))'
.meas dc dac11_c0_1v9_m21_v param='max(max(abs(dac11_c0_1v9_s5_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s5_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m22_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c6_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c6_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c6_v-0)))'
.meas dc dac11_c0_1v9_m23_v param='max(max(abs(dac11_c0_1v9_c6_v-0),abs(dac11_c0_1v9_c6_v-dac11_c0_1v9_s6_v)),max(abs(0-dac11_c0_1v9_s6_v),abs(dac11_c0_1v9_s6_v-0)))'
.meas dc dac11_c0_1v9_m24_v param='max(max(abs(dac11_c0_1v9_s6_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s6_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m25_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c7_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c7_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c7_v-0)))'
.meas dc dac11_c0_1v9_m26_v param='max(max(abs(dac11_c0_1v9_c7_v-0),abs(dac11_c0_1v9_c7_v-dac11_c0_1v9_s7_v)),max(abs(0-dac11_c0_1v9_s7_v),abs(dac11_c0_1v9_s7_v-0)))'
.meas dc dac11_c0_1v9_m27_v param='max(max(abs(dac11_c0_1v9_s7_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s7_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m28_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c8_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c8_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c8_v-0)))'
.meas dc dac11_c0_1v9_m29_v param='max(max(abs(dac11_c0_1v9_c8_v-0),abs(dac11_c0_1v9_c8_v-dac11_c0_1v9_s8_v)),max(abs(0-dac11_c0_1v9_s8_v),abs(dac11_c0_1v9_s8_v-0)))'
.meas dc dac11_c0_1v9_m30_v param='max(max(abs(dac11_c0_1v9_s8_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s8_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m31_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c9_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c9_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c9_v-0)))'
.meas dc dac11_c0_1v9_m32_v param='max(max(abs(dac11_c0_1v9_c9_v-0),abs(dac11_c0_1v9_c9_v-dac11_c0_1v9_s9_v)),max(abs(0-dac11_c0_1v9_s9_v),abs(dac11_c0_1v9_s9_v-0)))'
.meas dc dac11_c0_1v9_m33_v param='max(max(abs(dac11_c0_1v9_s9_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s9_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_m34_v param='max(max(max(abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_iref_v),abs(dac11_c0_1v9_cas_v-dac11_c0_1v9_c10_v)),abs(dac11_c0_1v9_cas_v-0)),max(max(abs(dac11_c0_1v9_iref_v-dac11_c0_1v9_c10_v),abs(dac11_c0_1v9_iref_v-0)),abs(dac11_c0_1v9_c10_v-0)))'
.meas dc dac11_c0_1v9_m35_v param='max(max(abs(dac11_c0_1v9_c10_v-0),abs(dac11_c0_1v9_c10_v-dac11_c0_1v9_s10_v)),max(abs(0-dac11_c0_1v9_s10_v),abs(dac11_c0_1v9_s10_v-0)))'
.meas dc dac11_c0_1v9_m36_v param='max(max(abs(dac11_c0_1v9_s10_v-dac11_c0_1v9_ng_v),abs(dac11_c0_1v9_s10_v-0)),abs(dac11_c0_1v9_ng_v-0))'
.meas dc dac11_c0_1v9_mos_worst_v param='max(max(max(max(max(max(dac11_c0_1v9_m1_v,dac11_c0_1v9_m2_v),dac11_c0_1v9_m3_v),max(dac11_c0_1v9_m4_v,dac11_c0_1v9_m5_v)),max(max(dac11_c0_1v9_m6_v,dac11_c0_1v9_m7_v),max(dac11_c0_1v9_m8_v,dac11_c0_1v9_m9_v))),max(max(max(max(dac11_c0_1v9_m10_v,dac11_c0_1v9_m11_v),dac11_c0_1v9_m12_v),max(dac11_c0_1v9_m13_v,dac11_c0_1v9_m14_v)),max(max(dac11_c0_1v9_m15_v,dac11_c0_1v9_m16_v),max(dac11_c0_1v9_m17_v,dac11_c0_1v9_m18_v)))),max(max(max(max(max(dac11_c0_1v9_m19_v,dac11_c0_1v9_m20_v),dac11_c0_1v9_m21_v),max(dac11_c0_1v9_m22_v,dac11_c0_1v9_m23_v)),max(max(dac11_c0_1v9_m24_v,dac11_c0_1v9_m25_v),max(dac11_c0_1v9_m26_v,dac11_c0_1v9_m27_v))),max(max(max(max(dac11_c0_1v9_m28_v,dac11_c0_1v9_m29_v),dac11_c0_1v9_m30_v),max(dac11_c0_1v9_m31_v,dac11_c0_1v9_m32_v)),max(max(dac11_c0_1v9_m33_v,dac11_c0_1v9_m34_v),max(dac11_c0_1v9_m35_v,dac11_c0_1v9_m36_v)))))'

.meas dc dac11_c0_2v2_c0_v find v(xdac11_c0_2v2.c0) at=0
.meas dc dac11_c0_2v2_c1_v find v(xdac11_c0_2v2.c1) at=0
.meas dc dac11_c0_2v2_c10_v find v(xdac11_c0_2v2.c10) at=0
.meas dc dac11_c0_2v2_c2_v find v(xdac11_c0_2v2.c2) at=0
.meas dc dac11_c0_2v2_c3_v find v(xdac11_c0_2v2.c3) at=0
.meas dc dac11_c0_2v2_c4_v find v(xdac11_c0_2v2.c4) at=0
.meas dc dac11_c0_2v2_c5_v find v(xdac11_c0_2v2.c5) at=0
.meas dc dac11_c0_2v2_c6_v find v(xdac11_c0_2v2.c6) at=0
.meas dc dac11_c0_2v2_c7_v find v(xdac11_c0_2v2.c7) at=0
.meas dc dac11_c0_2v2_c8_v find v(xdac11_c0_2v2.c8) at=0
.meas dc dac11_c0_2v2_c9_v find v(xdac11_c0_2v2.c9) at=0
.meas dc dac11_c0_2v2_cas_v find v(xdac11_c0_2v2.cas) at=0
.meas dc dac11_c0_2v2_cref_v find v(xdac11_c0_2v2.cref) at=0
.meas dc dac11_c0_2v2_iref_v find v(rdac11_c0_2v2) at=0
.meas dc dac11_c0_2v2_ng_v find v(xdac11_c0_2v2.ng) at=0
.meas dc dac11_c0_2v2_s0_v find v(xdac11_c0_2v2.s0) at=0
.meas dc dac11_c0_2v2_s1_v find v(xdac11_c0_2v2.s1) at=0
.meas dc dac11_c0_2v2_s10_v find v(xdac11_c0_2v2.s10) at=0
.meas dc dac11_c0_2v2_s2_v find v(xdac11_c0_2v2.s2) at=0
.meas dc dac11_c0_2v2_s3_v find v(xdac11_c0_2v2.s3) at=0
.meas dc dac11_c0_2v2_s4_v find v(xdac11_c0_2v2.s4) at=0
.meas dc dac11_c0_2v2_s5_v find v(xdac11_c0_2v2.s5) at=0
.meas dc dac11_c0_2v2_s6_v find v(xdac11_c0_2v2.s6) at=0
.meas dc dac11_c0_2v2_s7_v find v(xdac11_c0_2v2.s7) at=0
.meas dc dac11_c0_2v2_s8_v find v(xdac11_c0_2v2.s8) at=0
.meas dc dac11_c0_2v2_s9_v find v(xdac11_c0_2v2.s9) at=0
.meas dc dac11_c0_2v2_sref_v find v(xdac11_c0_2v2.sref) at=0
.meas dc dac11_c0_2v2_mos_worst_v param='max(max(max(max(max(dac11_c0_2v2_c0_v,dac11_c0_2v2_c10_v),max(dac11_c0_2v2_c1_v,dac11_c0_2v2_c2_v)),max(max(dac11_c0_2v2_c3_v,dac11_c0_2v2_c4_v),dac11_c0_2v2_c5_v)),max(max(max(dac11_c0_2v2_c6_v,dac11_c0_2v2_c7_v),max(dac11_c0_2v2_c8_v,dac11_c0_2v2_c9_v)),max(max(dac11_c0_2v2_cas_v,dac11_c0_2v2_cref_v),dac11_c0_2v2_iref_v))),max(max(max(max(dac11_c0_2v2_ng_v,dac11_c0_2v2_s0_v),max(dac11_c0_2v2_s10_v,dac11_c0_2v2_s1_v)),max(max(dac11_c0_2v2_s2_v,dac11_c0_2v2_s3_v),dac11_c0_2v2_s4_v)),max(max(max(dac11_c0_2v2_s5_v,dac11_c0_2v2_s6_v),max(dac11_c0_2v2_s7_v,dac11_c0_2v2_s8_v)),max(max(dac11_c0_2v2_s9_v,dac11_c0_2v2_sref_v),vdd_v))))-min(min(min(min(min(min(dac11_c0_2v2_c0_v,dac11_c0_2v2_c10_v),min(dac11_c0_2v2_c1_v,dac11_c0_2v2_c2_v)),min(min(dac11_c0_2v2_c3_v,dac11_c0_2v2_c4_v),dac11_c0_2v2_c5_v)),min(min(min(dac11_c0_2v2_c6_v,dac11_c0_2v2_c7_v),min(dac11_c0_2v2_c8_v,dac11_c0_2v2_c9_v)),min(min(dac11_c0_2v2_cas_v,dac11_c0_2v2_cref_v),dac11_c0_2v2_iref_v))),min(min(min(min(dac11_c0_2v2_ng_v,dac11_c0_2v2_s0_v),min(dac11_c0_2v2_s10_v,dac11_c0_2v2_s1_v)),min(min(dac11_c0_2v2_s2_v,dac11_c0_2v2_s3_v),dac11_c0_2v2_s4_v)),min(min(min(dac11_c0_2v2_s5_v,dac11_c0_2v2_s6_v),min(dac11_c0_2v2_s7_v,dac11_c0_2v2_s8_v)),min(min(dac11_c0_2v2_s9_v,dac11_c0_2v2_sref_v),vdd_v)))),0)'

.meas dc dac11_c2047_0v3_c0_v find v(xdac11_c2047_0v3.c0) at=0
.meas dc dac11_c2047_0v3_c1_v find v(xdac11_c2047_0v3.c1) at=0
.meas dc dac11_c2047_0v3_c10_v find v(xdac11_c2047_0v3.c10) at=0
.meas dc dac11_c2047_0v3_c2_v find v(xdac11_c2047_0v3.c2) at=0
.meas dc dac11_c2047_0v3_c3_v find v(xdac11_c2047_0v3.c3) at=0
.meas dc dac11_c2047_0v3_c4_v find v(xdac11_c2047_0v3.c4) at=0
.meas dc dac11_c2047_0v3_c5_v find v(xdac11_c2047_0v3.c5) at=0
.meas dc dac11_c2047_0v3_c6_v find v(xdac11_c2047_0v3.c6) at=0
.meas dc dac11_c2047_0v3_c7_v find v(xdac11_c2047_0v3.c7) at=0
.meas dc dac11_c2047_0v3_c8_v find v(xdac11_c2047_0v3.c8) at=0
.meas dc dac11_c2047_0v3_c9_v find v(xdac11_c2047_0v3.c9) at=0
.meas dc dac11_c2047_0v3_cas_v find v(xdac11_c2047_0v3.cas) at=0
.meas dc dac11_c2047_0v3_cref_v find v(xdac11_c2047_0v3.cref) at=0
.meas dc dac11_c2047_0v3_iref_v find v(rdac11_c2047_0v3) at=0
.meas dc dac11_c2047_0v3_ng_v find v(xdac11_c2047_0v3.ng) at=0
.meas dc dac11_c2047_0v3_s0_v find v(xdac11_c2047_0v3.s0) at=0
.meas dc dac11_c2047_0v3_s1_v find v(xdac11_c2047_0v3.s1) at=0
.meas dc dac11_c2047_0v3_s10_v find v(xdac11_c2047_0v3.s10) at=0
.meas dc dac11_c2047_0v3_s2_v find v(xdac11_c2047_0v3.s2) at=0
.meas dc dac11_c2047_0v3_s3_v find v(xdac11_c2047_0v3.s3) at=0
.meas dc dac11_c2047_0v3_s4_v find v(xdac11_c2047_0v3.s4) at=0
.meas dc dac11_c2047_0v3_s5_v find v(xdac11_c2047_0v3.s5) at=0
.meas dc dac11_c2047_0v3_s6_v find v(xdac11_c2047_0v3.s6) at=0
.meas dc dac11_c2047_0v3_s7_v find v(xdac11_c2047_0v3.s7) at=0
.meas dc dac11_c2047_0v3_s8_v find v(xdac11_c2047_0v3.s8) at=0
.meas dc dac11_c2047_0v3_s9_v find v(xdac11_c2047_0v3.s9) at=0
.meas dc dac11_c2047_0v3_sref_v find v(xdac11_c2047_0v3.sref) at=0
.meas dc dac11_c2047_0v3_mos_worst_v param='max(max(max(max(max(dac11_c2047_0v3_c0_v,dac11_c2047_0v3_c10_v),max(dac11_c2047_0v3_c1_v,dac11_c2047_0v3_c2_v)),max(max(dac11_c2047_0v3_c3_v,dac11_c2047_0v3_c4_v),dac11_c2047_0v3_c5_v)),max(max(max(dac11_c2047_0v3_c6_v,dac11_c2047_0v3_c7_v),max(dac11_c2047_0v3_c8_v,dac11_c2047_0v3_c9_v)),max(max(dac11_c2047_0v3_cas_v,dac11_c2047_0v3_cref_v),dac11_c2047_0v3_iref_v))),max(max(max(max(dac11_c2047_0v3_ng_v,dac11_c2047_0v3_s0_v),max(dac11_c2047_0v3_s10_v,dac11_c2047_0v3_s1_v)),max(max(dac11_c2047_0v3_s2_v,dac11_c2047_0v3_s3_v),dac11_c2047_0v3_s4_v)),max(max(max(dac11_c2047_0v3_s5_v,dac11_c2047_0v3_s6_v),max(dac11_c2047_0v3_s7_v,dac11_c2047_0v3_s8_v)),max(max(dac11_c2047_0v3_s9_v,dac11_c2047_0v3_sref_v),vdd_v))))-min(min(min(min(min(min(dac11_c2047_0v3_c0_v,dac11_c2047_0v3_c10_v),min(dac11_c2047_0v3_c1_v,dac11_c2047_0v3_c2_v)),min(min(dac11_c2047_0v3_c3_v,dac11_c2047_0v3_c4_v),dac11_c2047_0v3_c5_v)),min(min(min(dac11_c2047_0v3_c6_v,dac11_c2047_0v3_c7_v),min(dac11_c2047_0v3_c8_v,dac11_c2047_0v3_c9_v)),min(min(dac11_c2047_0v3_cas_v,dac11_c2047_0v3_cref_v),dac11_c2047_0v3_iref_v))),min(min(min(min(dac11_c2047_0v3_ng_v,dac11_c2047_0v3_s0_v),min(dac11_c2047_0v3_s10_v,dac11_c2047_0v3_s1_v)),min(min(dac11_c2047_0v3_s2_v,dac11_c2047_0v3_s3_v),dac11_c2047_0v3_s4_v)),min(min(min(dac11_c2047_0v3_s5_v,dac11_c2047_0v3_s6_v),min(dac11_c2047_0v3_s7_v,dac11_c2047_0v3_s8_v)),min(min(dac11_c2047_0v3_s9_v,dac11_c2047_0v3_sref_v),vdd_v)))),0)'
.meas dc dac11_c2047_0v3_npn_vce_v param='0.3-dac11_c2047_0v3_cas_v'

.meas dc dac11_c2047_1v9_c0_v find v(xdac11_c2047_1v9.c0) at=0
.meas dc dac11_c2047_1v9_c1_v find v(xdac11_c2047_1v9.c1) at=0
.meas dc dac11_c2047_1v9_c10_v find v(xdac11_c2047_1v9.c10) at=0
.meas dc dac11_c2047_1v9_c2_v find v(xdac11_c2047_1v9.c2) at=0
.meas dc dac11_c2047_1v9_c3_v find v(xdac11_c2047_1v9.c3) at=0
.meas dc dac11_c2047_1v9_c4_v find v(xdac11_c2047_1v9.c4) at=0
.meas dc dac11_c2047_1v9_c5_v find v(xdac11_c2047_1v9.c5) at=0
.meas dc dac11_c2047_1v9_c6_v find v(xdac11_c2047_1v9.c6) at=0
.meas dc dac11_c2047_1v9_c7_v find v(xdac11_c2047_1v9.c7) at=0
.meas dc dac11_c2047_1v9_c8_v find v(xdac11_c2047_1v9.c8) at=0
.meas dc dac11_c2047_1v9_c9_v find v(xdac11_c2047_1v9.c9) at=0
.meas dc dac11_c2047_1v9_cas_v find v(xdac11_c2047_1v9.cas) at=0
.meas dc dac11_c2047_1v9_cref_v find v(xdac11_c2047_1v9.cref) at=0
.meas dc dac11_c2047_1v9_iref_v find v(rdac11_c2047_1v9) at=0
.meas dc dac11_c2047_1v9_ng_v find v(xdac11_c2047_1v9.ng) at=0
.meas dc dac11_c2047_1v9_s0_v find v(xdac11_c2047_1v9.s0) at=0
.meas dc dac11_c2047_1v9_s1_v find v(xdac11_c2047_1v9.s1) at=0
.meas dc dac11_c2047_1v9_s10_v find v(xdac11_c2047_1v9.s10) at=0
.meas dc dac11_c2047_1v9_s2_v find v(xdac11_c2047_1v9.s2) at=0
.meas dc dac11_c2047_1v9_s3_v find v(xdac11_c2047_1v9.s3) at=0
.meas dc dac11_c2047_1v9_s4_v find v(xdac11_c2047_1v9.s4) at=0
.meas dc dac11_c2047_1v9_s5_v find v(xdac11_c2047_1v9.s5) at=0
.meas dc dac11_c2047_1v9_s6_v find v(xdac11_c2047_1v9.s6) at=0
.meas dc dac11_c2047_1v9_s7_v find v(xdac11_c2047_1v9.s7) at=0
.meas dc dac11_c2047_1v9_s8_v find v(xdac11_c2047_1v9.s8) at=0
.meas dc dac11_c2047_1v9_s9_v find v(xdac11_c2047_1v9.s9) at=0
.meas dc dac11_c2047_1v9_sref_v find v(xdac11_c2047_1v9.sref) at=0
.meas dc dac11_c2047_1v9_m1_v param='max(max(max(abs(dac11_c2047_1v9_ng_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_ng_v-dac11_c2047_1v9_cref_v)),abs(dac11_c2047_1v9_ng_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_cref_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_cref_v-0)))'
.meas dc dac11_c2047_1v9_m2_v param='max(max(max(abs(dac11_c2047_1v9_cref_v-vdd_v),abs(dac11_c2047_1v9_cref_v-dac11_c2047_1v9_sref_v)),abs(dac11_c2047_1v9_cref_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_sref_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_sref_v-0)))'
.meas dc dac11_c2047_1v9_m3_v param='max(max(abs(dac11_c2047_1v9_sref_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_sref_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m4_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c0_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c0_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c0_v-0)))'
.meas dc dac11_c2047_1v9_m5_v param='max(max(max(abs(dac11_c2047_1v9_c0_v-vdd_v),abs(dac11_c2047_1v9_c0_v-dac11_c2047_1v9_s0_v)),abs(dac11_c2047_1v9_c0_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s0_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s0_v-0)))'
.meas dc dac11_c2047_1v9_m6_v param='max(max(abs(dac11_c2047_1v9_s0_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s0_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m7_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c1_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c1_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c1_v-0)))'
.meas dc dac11_c2047_1v9_m8_v param='max(max(max(abs(dac11_c2047_1v9_c1_v-vdd_v),abs(dac11_c2047_1v9_c1_v-dac11_c2047_1v9_s1_v)),abs(dac11_c2047_1v9_c1_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s1_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s1_v-0)))'
.meas dc dac11_c2047_1v9_m9_v param='max(max(abs(dac11_c2047_1v9_s1_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s1_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m10_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c2_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c2_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c2_v-0)))'
.meas dc dac11_c2047_1v9_m11_v param='max(max(max(abs(dac11_c2047_1v9_c2_v-vdd_v),abs(dac11_c2047_1v9_c2_v-dac11_c2047_1v9_s2_v)),abs(dac11_c2047_1v9_c2_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s2_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s2_v-0)))'
.meas dc dac11_c2047_1v9_m12_v param='max(max(abs(dac11_c2047_1v9_s2_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s2_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m13_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c3_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c3_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c3_v-0)))'
.meas dc dac11_c2047_1v9_m14_v param='max(max(max(abs(dac11_c2047_1v9_c3_v-vdd_v),abs(dac11_c2047_1v9_c3_v-dac11_c2047_1v9_s3_v)),abs(dac11_c2047_1v9_c3_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s3_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s3_v-0)))'
.meas dc dac11_c2047_1v9_m15_v param='max(max(abs(dac11_c2047_1v9_s3_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s3_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m16_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c4_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c4_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c4_v-0)))'
.meas dc dac11_c2047_1v9_m17_v param='max(max(max(abs(dac11_c2047_1v9_c4_v-vdd_v),abs(dac11_c2047_1v9_c4_v-dac11_c2047_1v9_s4_v)),abs(dac11_c2047_1v9_c4_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s4_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s4_v-0)))'
.meas dc dac11_c2047_1v9_m18_v param='max(max(abs(dac11_c2047_1v9_s4_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s4_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m19_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c5_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c5_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c5_v-0)))'
.meas dc dac11_c2047_1v9_m20_v param='max(max(max(abs(dac11_c2047_1v9_c5_v-vdd_v),abs(dac11_c2047_1v9_c5_v-dac11_c2047_1v9_s5_v)),abs(dac11_c2047_1v9_c5_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s5_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s5_v-0)))'
.meas dc dac11_c2047_1v9_m21_v param='max(max(abs(dac11_c2047_1v9_s5_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s5_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m22_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c6_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c6_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c6_v-0)))'
.meas dc dac11_c2047_1v9_m23_v param='max(max(max(abs(dac11_c2047_1v9_c6_v-vdd_v),abs(dac11_c2047_1v9_c6_v-dac11_c2047_1v9_s6_v)),abs(dac11_c2047_1v9_c6_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s6_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s6_v-0)))'
.meas dc dac11_c2047_1v9_m24_v param='max(max(abs(dac11_c2047_1v9_s6_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s6_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m25_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c7_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c7_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c7_v-0)))'
.meas dc dac11_c2047_1v9_m26_v param='max(max(max(abs(dac11_c2047_1v9_c7_v-vdd_v),abs(dac11_c2047_1v9_c7_v-dac11_c2047_1v9_s7_v)),abs(dac11_c2047_1v9_c7_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s7_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s7_v-0)))'
.meas dc dac11_c2047_1v9_m27_v param='max(max(abs(dac11_c2047_1v9_s7_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s7_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m28_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c8_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c8_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c8_v-0)))'
.meas dc dac11_c2047_1v9_m29_v param='max(max(max(abs(dac11_c2047_1v9_c8_v-vdd_v),abs(dac11_c2047_1v9_c8_v-dac11_c2047_1v9_s8_v)),abs(dac11_c2047_1v9_c8_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s8_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s8_v-0)))'
.meas dc dac11_c2047_1v9_m30_v param='max(max(abs(dac11_c2047_1v9_s8_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s8_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m31_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c9_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c9_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c9_v-0)))'
.meas dc dac11_c2047_1v9_m32_v param='max(max(max(abs(dac11_c2047_1v9_c9_v-vdd_v),abs(dac11_c2047_1v9_c9_v-dac11_c2047_1v9_s9_v)),abs(dac11_c2047_1v9_c9_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s9_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s9_v-0)))'
.meas dc dac11_c2047_1v9_m33_v param='max(max(abs(dac11_c2047_1v9_s9_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s9_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_m34_v param='max(max(max(abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_iref_v),abs(dac11_c2047_1v9_cas_v-dac11_c2047_1v9_c10_v)),abs(dac11_c2047_1v9_cas_v-0)),max(max(abs(dac11_c2047_1v9_iref_v-dac11_c2047_1v9_c10_v),abs(dac11_c2047_1v9_iref_v-0)),abs(dac11_c2047_1v9_c10_v-0)))'
.meas dc dac11_c2047_1v9_m35_v param='max(max(max(abs(dac11_c2047_1v9_c10_v-vdd_v),abs(dac11_c2047_1v9_c10_v-dac11_c2047_1v9_s10_v)),abs(dac11_c2047_1v9_c10_v-0)),max(max(abs(vdd_v-dac11_c2047_1v9_s10_v),abs(vdd_v-0)),abs(dac11_c2047_1v9_s10_v-0)))'
.meas dc dac11_c2047_1v9_m36_v param='max(max(abs(dac11_c2047_1v9_s10_v-dac11_c2047_1v9_ng_v),abs(dac11_c2047_1v9_s10_v-0)),abs(dac11_c2047_1v9_ng_v-0))'
.meas dc dac11_c2047_1v9_mos_worst_v param='max(max(max(max(max(max(dac11_c2047_1v9_m1_v,dac11_c2047_1v9_m2_v),dac11_c2047_1v9_m3_v),max(dac11_c2047_1v9_m4_v,dac11_c2047_1v9_m5_v)),max(max(dac11_c2047_1v9_m6_v,dac11_c2047_1v9_m7_v),max(dac11_c2047_1v9_m8_v,dac11_c2047_1v9_m9_v))),max(max(max(max(dac11_c2047_1v9_m10_v,dac11_c2047_1v9_m11_v),dac11_c2047_1v9_m12_v),max(dac11_c2047_1v9_m13_v,dac11_c2047_1v9_m14_v)),max(max(dac11_c2047_1v9_m15_v,dac11_c2047_1v9_m16_v),max(dac11_c2047_1v9_m17_v,dac11_c2047_1v9_m18_v)))),max(max(max(max(max(dac11_c2047_1v9_m19_v,dac11_c2047_1v9_m20_v),dac11_c2047_1v9_m21_v),max(dac11_c2047_1v9_m22_v,dac11_c2047_1v9_m23_v)),max(max(dac11_c2047_1v9_m24_v,dac11_c2047_1v9_m25_v),max(dac11_c2047_1v9_m26_v,dac11_c2047_1v9_m27_v))),max(max(max(max(dac11_c2047_1v9_m28_v,dac11_c2047_1v9_m29_v),dac11_c2047_1v9_m30_v),max(dac11_c2047_1v9_m31_v,dac11_c2047_1v9_m32_v)),max(max(dac11_c2047_1v9_m33_v,dac11_c2047_1v9_m34_v),max(dac11_c2047_1v9_m35_v,dac11_c2047_1v9_m36_v)))))'
.meas dc dac11_c2047_1v9_npn_vce_v param='1.9-dac11_c2047_1v9_cas_v'

.end
