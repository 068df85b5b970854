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
* code 1
idac11_c1_0v5 0 rdac11_c1_0v5 100u
vdac11_c1_0v5 odac11_c1_0v5 0 0.5
xdac11_c1_0v5 vdd 0 0 0 0 0 0 0 0 0 0 rdac11_c1_0v5 odac11_c1_0v5 vdd 0 tail_dac11
idac11_c1_0v9 0 rdac11_c1_0v9 100u
vdac11_c1_0v9 odac11_c1_0v9 0 0.9
xdac11_c1_0v9 vdd 0 0 0 0 0 0 0 0 0 0 rdac11_c1_0v9 odac11_c1_0v9 vdd 0 tail_dac11

* code 31
idac11_c31_0v5 0 rdac11_c31_0v5 100u
vdac11_c31_0v5 odac11_c31_0v5 0 0.5
xdac11_c31_0v5 vdd vdd vdd vdd vdd 0 0 0 0 0 0 rdac11_c31_0v5 odac11_c31_0v5 vdd 0 tail_dac11
idac11_c31_0v9 0 rdac11_c31_0v9 100u
vdac11_c31_0v9 odac11_c31_0v9 0 0.9
xdac11_c31_0v9 vdd vdd vdd vdd vdd 0 0 0 0 0 0 rdac11_c31_0v9 odac11_c31_0v9 vdd 0 tail_dac11

* code 32
idac11_c32_0v5 0 rdac11_c32_0v5 100u
vdac11_c32_0v5 odac11_c32_0v5 0 0.5
xdac11_c32_0v5 0 0 0 0 0 vdd 0 0 0 0 0 rdac11_c32_0v5 odac11_c32_0v5 vdd 0 tail_dac11
idac11_c32_0v9 0 rdac11_c32_0v9 100u
vdac11_c32_0v9 odac11_c32_0v9 0 0.9
xdac11_c32_0v9 0 0 0 0 0 vdd 0 0 0 0 0 rdac11_c32_0v9 odac11_c32_0v9 vdd 0 tail_dac11

* code 1023
idac11_c1023_0v5 0 rdac11_c1023_0v5 100u
vdac11_c1023_0v5 odac11_c1023_0v5 0 0.5
xdac11_c1023_0v5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac11_c1023_0v5 odac11_c1023_0v5 vdd 0 tail_dac11
idac11_c1023_0v9 0 rdac11_c1023_0v9 100u
vdac11_c1023_0v9 odac11_c1023_0v9 0 0.9
xdac11_c1023_0v9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 rdac11_c1023_0v9 odac11_c1023_0v9 vdd 0 tail_dac11

* code 1024
idac11_c1024_0v5 0 rdac11_c1024_0v5 100u
vdac11_c1024_0v5 odac11_c1024_0v5 0 0.5
xdac11_c1024_0v5 0 0 0 0 0 0 0 0 0 0 vdd rdac11_c1024_0v5 odac11_c1024_0v5 vdd 0 tail_dac11
idac11_c1024_0v9 0 rdac11_c1024_0v9 100u
vdac11_c1024_0v9 odac11_c1024_0v9 0 0.9
xdac11_c1024_0v9 0 0 0 0 0 0 0 0 0 0 vdd rdac11_c1024_0v9 odac11_c1024_0v9 vdd 0 tail_dac11

* code 2047
idac11_c2047_0v45 0 rdac11_c2047_0v45 100u
vdac11_c2047_0v45 odac11_c2047_0v45 0 0.45
xdac11_c2047_0v45 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_0v45 odac11_c2047_0v45 vdd 0 tail_dac11
idac11_c2047_0v5 0 rdac11_c2047_0v5 100u
vdac11_c2047_0v5 odac11_c2047_0v5 0 0.5
xdac11_c2047_0v5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_0v5 odac11_c2047_0v5 vdd 0 tail_dac11
idac11_c2047_0v9 0 rdac11_c2047_0v9 100u
vdac11_c2047_0v9 odac11_c2047_0v9 0 0.9
xdac11_c2047_0v9 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_0v9 odac11_c2047_0v9 vdd 0 tail_dac11
idac11_c2047_1v 0 rdac11_c2047_1v 100u
vdac11_c2047_1v odac11_c2047_1v 0 1.0
xdac11_c2047_1v vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdac11_c2047_1v odac11_c2047_1v vdd 0 tail_dac11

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
.meas dc dac11_c1_0v5_ua find par('-i(vdac11_c1_0v5)*1e6') at=0
.meas dc dac11_c1_0v5_err_pct param='(dac11_c1_0v5_ua/3.90625-1)*100'
.meas dc dac11_c1_0v9_ua find par('-i(vdac11_c1_0v9)*1e6') at=0
.meas dc dac11_c1_0v9_err_pct param='(dac11_c1_0v9_ua/3.90625-1)*100'
.meas dc dac11_c31_0v5_ua find par('-i(vdac11_c31_0v5)*1e6') at=0
.meas dc dac11_c31_0v5_err_pct param='(dac11_c31_0v5_ua/121.094-1)*100'
.meas dc dac11_c31_0v9_ua find par('-i(vdac11_c31_0v9)*1e6') at=0
.meas dc dac11_c31_0v9_err_pct param='(dac11_c31_0v9_ua/121.094-1)*100'
.meas dc dac11_c32_0v5_ua find par('-i(vdac11_c32_0v5)*1e6') at=0
.meas dc dac11_c32_0v5_err_pct param='(dac11_c32_0v5_ua/125-1)*100'
.meas dc dac11_c32_0v9_ua find par('-i(vdac11_c32_0v9)*1e6') at=0
.meas dc dac11_c32_0v9_err_pct param='(dac11_c32_0v9_ua/125-1)*100'
.meas dc dac11_c1023_0v5_ua find par('-i(vdac11_c1023_0v5)*1e6') at=0
.meas dc dac11_c1023_0v5_err_pct param='(dac11_c1023_0v5_ua/3996.09-1)*100'
.meas dc dac11_c1023_0v9_ua find par('-i(vdac11_c1023_0v9)*1e6') at=0
.meas dc dac11_c1023_0v9_err_pct param='(dac11_c1023_0v9_ua/3996.09-1)*100'
.meas dc dac11_c1024_0v5_ua find par('-i(vdac11_c1024_0v5)*1e6') at=0
.meas dc dac11_c1024_0v5_err_pct param='(dac11_c1024_0v5_ua/4000-1)*100'
.meas dc dac11_c1024_0v9_ua find par('-i(vdac11_c1024_0v9)*1e6') at=0
.meas dc dac11_c1024_0v9_err_pct param='(dac11_c1024_0v9_ua/4000-1)*100'
.meas dc dac11_c2047_0v45_ua find par('-i(vdac11_c2047_0v45)*1e6') at=0
.meas dc dac11_c2047_0v45_err_pct param='(dac11_c2047_0v45_ua/7996.09-1)*100'
.meas dc dac11_c2047_0v5_ua find par('-i(vdac11_c2047_0v5)*1e6') at=0
.meas dc dac11_c2047_0v5_err_pct param='(dac11_c2047_0v5_ua/7996.09-1)*100'
.meas dc dac11_c2047_0v9_ua find par('-i(vdac11_c2047_0v9)*1e6') at=0
.meas dc dac11_c2047_0v9_err_pct param='(dac11_c2047_0v9_ua/7996.09-1)*100'
.meas dc dac11_c2047_1v_ua find par('-i(vdac11_c2047_1v)*1e6') at=0
.meas dc dac11_c2047_1v_err_pct param='(dac11_c2047_1v_ua/7996.09-1)*100'

* worst error at mid and full code
.meas dc dac7_err_worst_pct param='max(max(max(max(max(abs(dac7_c64_0v5_err_pct),abs(dac7_c64_0v9_err_pct)),abs(dac7_c127_0v45_err_pct)),abs(dac7_c127_0v5_err_pct)),abs(dac7_c127_0v9_err_pct)),abs(dac7_c127_1v_err_pct))'
.meas dc dac5_err_worst_pct param='max(max(max(max(max(abs(dac5_c16_0v5_err_pct),abs(dac5_c16_0v9_err_pct)),abs(dac5_c31_0v45_err_pct)),abs(dac5_c31_0v5_err_pct)),abs(dac5_c31_0v9_err_pct)),abs(dac5_c31_1v_err_pct))'
.meas dc dac6_err_worst_pct param='max(max(max(max(max(abs(dac6_c32_0v5_err_pct),abs(dac6_c32_0v9_err_pct)),abs(dac6_c63_0v45_err_pct)),abs(dac6_c63_0v5_err_pct)),abs(dac6_c63_0v9_err_pct)),abs(dac6_c63_1v_err_pct))'
.meas dc dac11_err_worst_pct param='max(max(max(max(max(abs(dac11_c1024_0v5_err_pct),abs(dac11_c1024_0v9_err_pct)),abs(dac11_c2047_0v45_err_pct)),abs(dac11_c2047_0v5_err_pct)),abs(dac11_c2047_0v9_err_pct)),abs(dac11_c2047_1v_err_pct))'

* major-carry steps in LSB
.meas dc dac7_step64_lsb param='(dac7_c64_0v5_ua-dac7_c63_0v5_ua)/125'
.meas dc dac5_step16_lsb param='(dac5_c16_0v5_ua-dac5_c15_0v5_ua)/125'
.meas dc dac6_step32_lsb param='(dac6_c32_0v5_ua-dac6_c31_0v5_ua)/125'
.meas dc dac11_step32_lsb param='(dac11_c32_0v5_ua-dac11_c31_0v5_ua)/3.90625'
.meas dc dac11_step1024_lsb param='(dac11_c1024_0v5_ua-dac11_c1023_0v5_ua)/3.90625'
.end
