bias_gen block bench, unit tail current against its 50 uA target, power-up and kickback

* supplies, 2 ns ramp from zero
vcc vcc 0 dc {vcc} pwl(0 0 2n {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 2n {vdd})
iref vdd nref dc 100u pwl(0 0 2n 100u)
xbias nref vbn vcc vdd 0 bias_gen

* unit tails at the ends and the middle of the lane's tail V_DS range
vd72 d72 0 0.72
vd90 d90 0 0.9
vd109 d109 0 1.09
xunit72 d72 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xunit90 d90 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xunit109 d109 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* lane load, 300 unit tails whose drains move at 5 GHz from 2 us on
vlane dl 0 dc 0.9 pulse(0.85 0.95 2u 20p 20p 80p 200p)
xlane dl vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=300

.control
set num_threads=1
op
let unit_0v72_ua = -i(vd72)*1e6
let unit_0v9_ua = -i(vd90)*1e6
let unit_1v09_ua = -i(vd109)*1e6
let unit_0v72_err_pct = (unit_0v72_ua/50 - 1)*100
let unit_0v9_err_pct = (unit_0v9_ua/50 - 1)*100
let unit_1v09_err_pct = (unit_1v09_ua/50 - 1)*100
let vbn_v = v(vbn)
let iref_node_v = v(nref)
echo "vbn_v = $&vbn_v"
echo "iref_node_v = $&iref_node_v"
echo "unit_0v72_ua = $&unit_0v72_ua"
echo "unit_0v9_ua = $&unit_0v9_ua"
echo "unit_1v09_ua = $&unit_1v09_ua"
echo "unit_0v72_err_pct = $&unit_0v72_err_pct"
echo "unit_0v9_err_pct = $&unit_0v9_err_pct"
echo "unit_1v09_err_pct = $&unit_1v09_err_pct"
let worst = vector(3)
let worst[0] = abs(unit_0v72_err_pct)
let worst[1] = abs(unit_0v9_err_pct)
let worst[2] = abs(unit_1v09_err_pct)
let unit_err_worst_pct = vecmax(worst)
echo "unit_err_worst_pct = $&unit_err_worst_pct"

* power-up from zero, then the lane's kickback
tran 0.1n 2.1u 0 0.5n
meas tran vbn_final find v(vbn) at=1.99u
let vbn_settle_ns = vecmax(time*(abs(v(vbn) - vbn_final) gt 0.01*vbn_final)*(time lt 1.99u))*1e9
echo "vbn_settle_ns = $&vbn_settle_ns"
meas tran vbn_high max v(vbn) from=2.05u to=2.1u
meas tran vbn_low min v(vbn) from=2.05u to=2.1u
let vbn_ripple_mv = (vbn_high - vbn_low)*1e3
echo "vbn_ripple_mv = $&vbn_ripple_mv"

* device limits, every node against vss, whose bulk every device shares
let late = time ge 200n
let nodes = vector(3)
let nodes[0] = vecmax(v(nref)*late)
let nodes[1] = vecmax(v(vdd)*late)
let nodes[2] = vecmax(v(xbias.vg)*late)
let mos_max_v = vecmax(nodes)
echo "mos_max_v = $&mos_max_v"
.endc
