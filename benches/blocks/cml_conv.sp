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
rdat dat dats 50

* ser2_cmos output stage, ab one inverter behind a
* Both inputs are low for a moment on every falling edge of a, which pulls the tail
* down as in the lane.
xi1 mux dats vdd 0 sg13g2_inv_1
xi2 a mux vdd 0 sg13g2_inv_2
xi3 muxp mux vdd 0 sg13g2_inv_1
xi4 ab muxp vdd 0 sg13g2_inv_2
xwa a 0 cparasitic c=10f
xwab ab 0 cparasitic c=10f

xdut a ab op on vcc vdd 0 vbn cml_conv

* cml_latch data input stand-in
cop op 0 20f
con on 0 20f

.save all @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq3.qnpn13g2[ic] @q.xdut.xq4.qnpn13g2[ic]

.control
set num_threads=1
tran 1p 6.4n

* supplies as simulated
meas tran vcc_v find v(vcc) at=2.0n
meas tran vdd_v find v(vdd) at=2.0n
let half_vdd = vdd_v/2
let level20 = vcc_v - 0.24
let level80 = vcc_v - 0.06

* levels at mid bit
meas tran op_high_v find v(op) at=2.0n
meas tran op_low_v find v(op) at=2.8n
meas tran on_high_v find v(on) at=2.8n
meas tran on_low_v find v(on) at=2.0n
meas tran vbn_v find v(vbn) at=2.0n
meas tran vcas_v find v(xdut.vcas) at=2.0n
meas tran tail_v find v(xdut.tail) at=2.0n
let swing_v = op_high_v - op_low_v
let top_drop_v = vcc_v - op_high_v

* input crossing to output crossing
let dout = v(op) - v(on)
meas tran delay_rise trig v(a) val=$&half_vdd rise=2 targ dout val=0 rise=2
meas tran delay_fall trig v(a) val=$&half_vdd fall=2 targ dout val=0 fall=2
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12

* 20 to 80 percent of a 0.3 V leg
meas tran rise trig v(op) val=$&level20 rise=2 targ v(op) val=$&level80 rise=2
meas tran fall trig v(op) val=$&level80 fall=2 targ v(op) val=$&level20 fall=2
let rise_ps = rise*1e12
let fall_ps = fall*1e12

* common-mode bump while a and ab cross
let cm = (v(op) + v(on))/2
meas tran cm_min_v min cm from=1n to=6.4n
meas tran cm_max_v max cm from=1n to=6.4n
meas tran tail_min_v min v(xdut.tail) from=1n to=6.4n

* worst V_CE while conducting (over 1 uA), after start-up
let after = time ge 1n
let vce_q1 = (v(xdut.ca) - v(xdut.tail)) * (@q.xdut.xq1.qnpn13g2[ic] gt 1u) * after
let vce_q2 = (v(xdut.cb) - v(xdut.tail)) * (@q.xdut.xq2.qnpn13g2[ic] gt 1u) * after
let vce_q3 = (v(on) - v(xdut.ca)) * (@q.xdut.xq3.qnpn13g2[ic] gt 1u) * after
let vce_q4 = (v(op) - v(xdut.cb)) * (@q.xdut.xq4.qnpn13g2[ic] gt 1u) * after
let vce_q1_max_v = vecmax(vce_q1)
let vce_q2_max_v = vecmax(vce_q2)
let vce_q3_max_v = vecmax(vce_q3)
let vce_q4_max_v = vecmax(vce_q4)

* highest bleed drain
let drain_max_v = vecmax(max(v(xdut.ca), v(xdut.cb)) * after)

echo "swing_v = $&swing_v"
echo "top_drop_v = $&top_drop_v"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "vce_q1_max_v = $&vce_q1_max_v"
echo "vce_q2_max_v = $&vce_q2_max_v"
echo "vce_q3_max_v = $&vce_q3_max_v"
echo "vce_q4_max_v = $&vce_q4_max_v"
echo "drain_max_v = $&drain_max_v"
.endc
.end
