lp_filter block bench, time constant and load at the pad tap

.option method=gear
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* 100 mV step at the match level, into the shifter's follower
vin in 0 dc {vcc-0.93} pwl(0 {vcc-0.93} 20n {vcc-0.93} 20.1n {vcc-0.83}) ac 1
xfilter in out 0 lp_filter
xshift out shifted vcc vdd 0 lvl_shift

.control
tran 0.5n 1.5u 0 0.5n
let last = length(time) - 1
let start = v(out)[0]
let target = start + 0.632*(v(out)[last] - start)
meas tran t63 when v(out)=$&target rise=1
let tau_ns = (t63 - 20.05n)*1e9
let drop_mv = (v(in)[0] - start)*1000
echo "tau_ns = $&tau_ns"
echo "base_current_drop_mv = $&drop_mv"

* capacitance seen at the tap at 5 GHz
ac lin 1 5e9 5e9
let tap_cap_ff = imag(-i(vin))/(2*pi*5e9)*1e15
echo "tap_cap_ff = $&tap_cap_ff"
.endc
