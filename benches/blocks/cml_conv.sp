cml_conv block bench, CMOS data at 1.25 Gb/s into CML data level
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref 0 nref 100u
xbias nref vbn vcc vdd 0 bias_gen

* data 0 1 1 0 1 0 0 1 at 800 ps a bit, 40 ps edges
vdat dat 0 pwl(0 0 0.78n 0 0.82n {vdd} 2.38n {vdd} 2.42n 0 3.18n 0 3.22n {vdd} 3.98n {vdd}
+ 4.02n 0 5.58n 0 5.62n {vdd} 6.4n {vdd})
vdatb datb 0 pwl(0 {vdd} 0.78n {vdd} 0.82n 0 2.38n 0 2.42n {vdd} 3.18n {vdd} 3.22n 0 3.98n 0
+ 4.02n {vdd} 5.58n {vdd} 5.62n 0 6.4n 0)
rdat dat dats 50
rdatb datb datbs 50

* kit inverter chains
xi1 n1 dats vdd 0 sg13g2_inv_1
xi2 a n1 vdd 0 sg13g2_inv_1
xi3 n2 datbs vdd 0 sg13g2_inv_1
xi4 ab n2 vdd 0 sg13g2_inv_1

xdut a ab op on vcc vdd 0 vbn cml_conv

* cml_latch data input stand-in
cop op 0 20f
con on 0 20f

.tran 1p 6.4n

* levels at mid bit
.meas tran op_high_v find v(op) at=2.0n
.meas tran op_low_v find v(op) at=2.8n
.meas tran on_high_v find v(on) at=2.8n
.meas tran on_low_v find v(on) at=2.0n
.meas tran swing_v param='op_high_v-op_low_v'
.meas tran top_drop_v param='vcc-op_high_v'
.meas tran vbn_v find v(vbn) at=2.0n
.meas tran vcas_v find v(xdut.vcas) at=2.0n
.meas tran tail_v find v(xdut.tail) at=2.0n

* input crossing to output crossing
.meas tran delay_rise trig v(a) val={vdd/2} rise=2 targ par('v(op)-v(on)') val=0 rise=2
.meas tran delay_fall trig v(a) val={vdd/2} fall=2 targ par('v(op)-v(on)') val=0 fall=2
.meas tran delay_rise_ps param='delay_rise*1e12'
.meas tran delay_fall_ps param='delay_fall*1e12'

* 20 to 80 percent of a 0.3 V leg
.meas tran rise trig v(op) val={vcc-0.24} rise=2 targ v(op) val={vcc-0.06} rise=2
.meas tran fall trig v(op) val={vcc-0.06} fall=2 targ v(op) val={vcc-0.24} fall=2
.meas tran rise_ps param='rise*1e12'
.meas tran fall_ps param='fall*1e12'

* common-mode bump while a and ab cross
.meas tran cm_min_v min par('(v(op)+v(on))/2') from=1n to=6.4n
.meas tran cm_max_v max par('(v(op)+v(on))/2') from=1n to=6.4n
.meas tran tail_min_v min v(xdut.tail) from=1n to=6.4n

* V_CE, conducting side and worst over the run
.meas tran vce_cascode_on_v find par('v(on)-v(xdut.ca)') at=2.0n
.meas tran vce_input_on_v find par('v(xdut.ca)-v(xdut.tail)') at=2.0n
.meas tran vce_cascode_max_v max par('max(v(op)-v(xdut.cb),v(on)-v(xdut.ca))') from=1n to=6.4n
.meas tran vce_input_max_v max par('max(v(xdut.ca)-v(xdut.tail),v(xdut.cb)-v(xdut.tail))') from=1n to=6.4n
.end
