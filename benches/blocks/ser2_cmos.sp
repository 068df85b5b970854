ser2_cmos at 625 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=1.6n skew=800p

vsupply vdd 0 {vdd}

* clock, 50 ohm source, 50 ps edges
vclock clocksource 0 pulse(0 {vdd} 975p 50p 50p 750p {period})
rclock clocksource ck 50

* data, each bit valid from skew ahead of its rising edge
vdata0 data0 0 pwl(
+ 0 {0}
+ {4.2n-skew-25p} {0} {4.2n-skew+25p} {vdd}
+ {7.4n-skew-25p} {vdd} {7.4n-skew+25p} {0}
+ {9n-skew-25p} {0} {9n-skew+25p} {vdd}
+ {10.6n-skew-25p} {vdd} {10.6n-skew+25p} {0}
+ {13.8n-skew-25p} {0} {13.8n-skew+25p} {vdd}
+ {17n-skew-25p} {vdd} {17n-skew+25p} {0}
+ {18.6n-skew-25p} {0} {18.6n-skew+25p} {vdd}
+ {20.2n-skew-25p} {vdd} {20.2n-skew+25p} {0}
+ {23.4n-skew-25p} {0} {23.4n-skew+25p} {vdd})
vdata1 data1 0 pwl(
+ 0 {0}
+ {7.4n-skew-25p} {0} {7.4n-skew+25p} {vdd}
+ {10.6n-skew-25p} {vdd} {10.6n-skew+25p} {0}
+ {12.2n-skew-25p} {0} {12.2n-skew+25p} {vdd}
+ {15.4n-skew-25p} {vdd} {15.4n-skew+25p} {0}
+ {18.6n-skew-25p} {0} {18.6n-skew+25p} {vdd}
+ {23.4n-skew-25p} {vdd} {23.4n-skew+25p} {0})
xbuffer0 d0 data0 vdd 0 sg13g2_buf_1
xbuffer1 d1 data1 vdd 0 sg13g2_buf_1

xdut d0 d1 ck q qb vdd 0 ser2_cmos

* cml_conv input and route on each output
cq q 0 15f
cqb qb 0 15f
xrouteq q 0 cparasitic c=10f
xrouteqb qb 0 cparasitic c=10f

.control
set num_threads=1

* expected stream, sampled in the middle of each half period
compose expected values 0 1 0 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 1 1 0 1 0 1 1
compose previous values 0 1 0 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 1 1 0 1 0
let length_expected = length(expected)
let length_previous = length(previous)

* loop state lives in the const plot, so that every run sees it
let half = 0
let pin_offset = 0
let errors = 0
let lost = 0
let index = 0
let lead = 0
let lag = 0
let skew_now = 0
let setup_lead = 0
let hold_lag = 0
let good = 400p
let bad = -200p

* nominal run: data changes on the falling edge
tran 5p 26n
let const.half = v(vdd)[0]/2
meas tran clock_rise when v(ck)=$&half rise=3
meas tran data_pin when v(d0)=$&half cross=1
let const.pin_offset = data_pin - 3.4n - (clock_rise - 4.2n)
meas tran tq_rise_up when v(q)=$&half rise=1 td=8.90n
meas tran tq_rise_down when v(q)=$&half fall=1 td=5.70n
meas tran tq_fall_up when v(q)=$&half rise=1 td=4.90n
meas tran tq_fall_down when v(q)=$&half fall=1 td=11.30n
meas tran tqb_fall_up when v(qb)=$&half fall=1 td=4.90n
meas tran ck_rise_up when v(ck)=$&half rise=1 td=8.90n
meas tran ck_rise_down when v(ck)=$&half rise=1 td=5.70n
meas tran ck_fall_up when v(ck)=$&half fall=1 td=4.90n
meas tran ck_fall_down when v(ck)=$&half fall=1 td=11.30n
meas tran q_rise_time trig v(q) val=0.2*$&half rise=1 td=4.90n targ v(q) val=1.8*$&half rise=1 td=4.90n
let clock_to_q_rise_ps = (tq_rise_up - ck_rise_up)*1e12
let clock_to_q_rise_fall_ps = (tq_rise_down - ck_rise_down)*1e12
let clock_to_q_fall_ps = (tq_fall_up - ck_fall_up)*1e12
let clock_to_q_fall_fall_ps = (tq_fall_down - ck_fall_down)*1e12
let q_qb_skew_ps = (tqb_fall_up - tq_fall_up)*1e12
let q_edge_ps = q_rise_time*1e12
echo clock_to_q_rise_ps = $&clock_to_q_rise_ps
echo clock_to_q_rise_fall_ps = $&clock_to_q_rise_fall_ps
echo clock_to_q_fall_ps = $&clock_to_q_fall_ps
echo clock_to_q_fall_fall_ps = $&clock_to_q_fall_fall_ps
echo q_qb_skew_ps = $&q_qb_skew_ps
echo q_edge_ps = $&q_edge_ps

let const.index = 0
while index < length_expected
  let when = 4.7n + 0.8n*index
  meas tran sample find v(q) at=$&when
  if (sample > half) ne expected[index]
    let const.errors = errors + 1
  end
  let const.index = index + 1
end
echo errors = $&errors

* setup: halve the interval between a passing and a failing data lead
while good - bad > 10p
  let const.lead = (good + bad)/2
  alterparam skew = $&lead
  reset
  tran 10p 26n
  let const.lost = 0
  let const.index = 0
  while index < length_expected
    let when = 4.7n + 0.8n*index
    meas tran sample find v(q) at=$&when
    if (sample > half) ne expected[index]
      let const.lost = lost + 1
    end
    let const.index = index + 1
  end
  if lost > 0
    let const.bad = lead
  else
    let const.good = lead
  end
end
let const.setup_lead = good

* hold: the same for a data edge after the clock edge, which must keep the old bit
let const.good = 400p
let const.bad = -200p
while good - bad > 10p
  let const.lag = (good + bad)/2
  let const.skew_now = -lag
  alterparam skew = $&skew_now
  reset
  tran 10p 26n
  let const.lost = 0
  let const.index = 0
  while index < length_previous
    let when = 6.3n + 0.8n*index
    meas tran sample find v(q) at=$&when
    if (sample > half) ne previous[index]
      let const.lost = lost + 1
    end
    let const.index = index + 1
  end
  if lost > 0
    let const.bad = lag
  else
    let const.good = lag
  end
end
let const.hold_lag = good

* referred to the cell pins
let setup_ps = (setup_lead - pin_offset)*1e12
let hold_ps = (hold_lag + pin_offset)*1e12
let setup_margin_ps = (800p - pin_offset)*1e12 - setup_ps
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps
echo setup_margin_ps = $&setup_margin_ps
.endc
.end
