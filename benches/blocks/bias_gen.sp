bias_gen block bench, vbn and the unit tail current

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref 0 nref 100u
xbias nref vbn vcc vdd 0 bias_gen

* unit tails under test
vd3 d3 0 0.3
vd8 d8 0 0.8
xunit3 d3 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xunit8 d8 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* lane load, 300 unit tails whose drains move at 5 GHz
vlane dl 0 pulse(0.55 0.65 0 20p 20p 80p 200p)
xlane dl vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=300

.tran 1p 4n

.meas tran vbn_v find v(vbn) at=4n
.meas tran unit_0v3_ua find par('-i(vd3)*1e6') at=4n
.meas tran unit_0v8_ua find par('-i(vd8)*1e6') at=4n
.meas tran iref_node_v find v(nref) at=4n
.meas tran vbn_ripple_mv pp par('v(vbn)*1e3') from=2n to=4n
.end
