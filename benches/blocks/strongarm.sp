strongarm block bench, trim steps and range referred to the shifter inputs

* reltol 1e-4, because at fast_slow_passives the code 65 run stopped with timestep too small in the
* shifter's follower at 2.47 us with the default 1e-3
.option method=gear reltol=1e-4
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Both shifters as the drivers, since the trim ladders work against their output resistance.
* The sdo side ramps up over 4 us and back, and each trip is the mean of both directions.
.param code=64 centre=0 span=0.008
vsdo sdo 0 dc {vcc-0.93} pwl(0 {vcc-0.93+centre-span} 0.3u {vcc-0.93+centre-span} 4.3u {vcc-0.93+centre+span} 8.3u {vcc-0.93+centre-span})
vrep rep 0 dc {vcc-0.93}
xshift_sdo sdo sdo_shifted vcc vdd 0 lvl_shift
xshift_rep rep rep_shifted vcc vdd 0 lvl_shift

* clock through 100 ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 25.4n 51.2n)
rclock clock_source clk 100

vtrim0 trim0 0 {vdd*(floor(code/1)%2)}
vtrim1 trim1 0 {vdd*(floor(code/2)%2)}
vtrim2 trim2 0 {vdd*(floor(code/4)%2)}
vtrim3 trim3 0 {vdd*(floor(code/8)%2)}
vtrim4 trim4 0 {vdd*(floor(code/16)%2)}
vtrim5 trim5 0 {vdd*(floor(code/32)%2)}
vtrim6 trim6 0 {vdd*(floor(code/64)%2)}
xcmp sdo_shifted rep_shifted clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd 0 strongarm

.control
* code 0
alterparam code = 0
alterparam centre = -0.19
alterparam span = 0.04
reset
tran 2n 8.3u 0 2n
let x = v(sdo) - v(rep)
meas tran t_up when v(q)=0.6 rise=1 from=0.4u to=4.3u
meas tran t_down when v(q)=0.6 fall=1 from=4.3u to=8.3u
meas tran x_up find x at=t_up
meas tran x_down find x at=t_down
let trip = (x_up + x_down)/2*1000
set trip0 = "$&trip"

* code 63
alterparam code = 63
alterparam centre = -0.003
alterparam span = 0.008
reset
tran 2n 8.3u 0 2n
let x = v(sdo) - v(rep)
meas tran t_up when v(q)=0.6 rise=1 from=0.4u to=4.3u
meas tran t_down when v(q)=0.6 fall=1 from=4.3u to=8.3u
meas tran x_up find x at=t_up
meas tran x_down find x at=t_down
let trip = (x_up + x_down)/2*1000
set trip63 = "$&trip"

* code 64
alterparam code = 64
alterparam centre = 0
alterparam span = 0.008
reset
tran 2n 8.3u 0 2n
let x = v(sdo) - v(rep)
meas tran t_up when v(q)=0.6 rise=1 from=0.4u to=4.3u
meas tran t_down when v(q)=0.6 fall=1 from=4.3u to=8.3u
meas tran x_up find x at=t_up
meas tran x_down find x at=t_down
let trip = (x_up + x_down)/2*1000
set trip64 = "$&trip"

* code 65
alterparam code = 65
alterparam centre = 0.003
alterparam span = 0.008
reset
tran 2n 8.3u 0 2n
let x = v(sdo) - v(rep)
meas tran t_up when v(q)=0.6 rise=1 from=0.4u to=4.3u
meas tran t_down when v(q)=0.6 fall=1 from=4.3u to=8.3u
meas tran x_up find x at=t_up
meas tran x_down find x at=t_down
let trip = (x_up + x_down)/2*1000
set trip65 = "$&trip"

* code 127
alterparam code = 127
alterparam centre = 0.19
alterparam span = 0.04
reset
tran 2n 8.3u 0 2n
let x = v(sdo) - v(rep)
meas tran t_up when v(q)=0.6 rise=1 from=0.4u to=4.3u
meas tran t_down when v(q)=0.6 fall=1 from=4.3u to=8.3u
meas tran x_up find x at=t_up
meas tran x_down find x at=t_down
let trip = (x_up + x_down)/2*1000
set trip127 = "$&trip"

let trip0 = $trip0
let trip63 = $trip63
let trip64 = $trip64
let trip65 = $trip65
let trip127 = $trip127
let step_63_64_mv = trip64 - trip63
let step_64_65_mv = trip65 - trip64
let mean_step_mv = (trip127 - trip0)/127
echo "offset_mv = $&trip64"
echo "range_low_mv = $&trip0"
echo "range_high_mv = $&trip127"
echo "step_63_64_mv = $&step_63_64_mv"
echo "step_64_65_mv = $&step_64_65_mv"
echo "mean_step_mv = $&mean_step_mv"
.endc
