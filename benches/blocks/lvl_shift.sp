lvl_shift block bench, transfer over the filtered SDO and REP range

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* one input swept, the other held at the match level; the comparator is the load, clock low, trim 64
vin in 0 dc {vcc-0.93}
vref ref 0 dc {vcc-0.93}
xshift in out vcc vdd 0 lvl_shift
xshift_ref ref out_ref vcc vdd 0 lvl_shift
xcmp out out_ref 0 0 0 0 0 0 0 vdd q vdd 0 strongarm

.control
dc vin 1.1 2.7 0.005
let supply = v(vcc)[0]
let low = supply - 1.1
let match = supply - 0.93
let high = supply - 0.1
let gain = deriv(v(out))
let inside = (v(in) ge low - 1e-6) * (v(in) le high + 1e-6)
let gain_min = vecmin(gain*inside + 10*(1 - inside))
let gain_max = vecmax(gain*inside)
meas dc gain_match find gain at=$&match
meas dc out_low_v find v(out) at=$&low
meas dc out_match_v find v(out) at=$&match
meas dc out_high_v find v(out) at=$&high
let base = -i(vin)
meas dc base_current find base at=$&match
let base_current_na = base_current*1e9
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "base_current_na = $&base_current_na"
.endc
