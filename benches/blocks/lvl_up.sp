lvl_up block bench, switching the trim switch's gate

.option method=gear
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* logic input through 200 ohm with 100 ps edges, high from 0.2 to 1.2 us
vsource source 0 dc 0 pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0)
rsource source in 200
xup in short_b vcc vdd 0 lvl_up

* load: the trim switch between two filter outputs at the match level
vsdo sdo 0 {vcc-0.93}
vrep rep 0 {vcc-0.93}
xfilter_sdo sdo a 0 lp_filter
xfilter_rep rep b 0 lp_filter
xswitch a b short_b trim_switch

.control
save all @q.xup.xq3.qnpn13g2v[ic] @q.xup.xq2.qnpn13g2v[ic]
tran 0.1n 2.5u 0 1n
let supply = v(vcc)[0]
let half = supply/2
meas tran outb_low_v find v(short_b) at=1.1u
meas tran outb_high_v find v(short_b) at=2.4u
meas tran t_fall when v(short_b)=$&half fall=1
meas tran t_rise when v(short_b)=$&half rise=1
let on_ns = (t_fall - 200.05n)*1e9
let off_ns = (t_rise - 1200.05n)*1e9
echo "on_ns = $&on_ns"
echo "off_ns = $&off_ns"

* V_CE of both pull-downs while they carry more than 1 uA
let first = vecmax((v(short_b) - v(xup.middle))*(@q.xup.xq3.qnpn13g2v[ic] gt 1u))
let second = vecmax(v(short_b)*(@q.xup.xq2.qnpn13g2v[ic] gt 1u))
let vce_conducting_max_v = max(first, second)
echo "q3_vce_max_v = $&first"
echo "q2_vce_max_v = $&second"

* thin-oxide M1 sits under the cascode
let m1_drain_max_v = vecmax(v(xup.middle))
echo "m1_drain_max_v = $&m1_drain_max_v"
echo "vce_conducting_max_v = $&vce_conducting_max_v"
meas tran supply_on find i(vcc) at=1.1u
let on_current_ua = -supply_on*1e6
echo "on_current_ua = $&on_current_ua"
.endc
