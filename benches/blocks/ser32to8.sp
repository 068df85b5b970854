ser32to8 with 8 bus cycles at 312.5 MHz
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/ser32to8.spice
.param delay=1.05n

vsupply vdd 0 {vdd}

* clocks, 50 ohm sources, 50 ps edges
vclock312 source312 0 pulse(0 {vdd} 1.975n 50p 50p 1550p 3.2n)
rclock312 source312 ck312 50
vclock625 source625 0 pulse(0 {vdd} {0.375n+delay} 50p 50p 750p 1.6n)
rclock625 source625 ck625 50

* data bus, changing on the falling edge of ck312
vdata0 data0 0 pwl(0 {vdd} 3.575n {vdd} 3.625n 0 13.175n 0 13.225n {vdd} 19.575n {vdd} 19.625n 0 22.775n 0 22.825n {vdd})
vdata1 data1 0 pwl(0 0 6.775n 0 6.825n {vdd} 22.775n {vdd} 22.825n 0)
vdata2 data2 0 pwl(0 {vdd} 13.175n {vdd} 13.225n 0 16.375n 0 16.425n {vdd} 22.775n {vdd} 22.825n 0 29.175n 0 29.225n {vdd})
vdata3 data3 0 pwl(0 0 6.775n 0 6.825n {vdd} 16.375n {vdd} 16.425n 0 19.575n 0 19.625n {vdd} 22.775n {vdd} 22.825n 0)
vdata4 data4 0 pwl(0 0 6.775n 0 6.825n {vdd} 9.975n {vdd} 10.025n 0 13.175n 0 13.225n {vdd} 16.375n {vdd} 16.425n 0 25.975n 0 26.025n {vdd})
vdata5 data5 0 pwl(0 0 6.775n 0 6.825n {vdd} 13.175n {vdd} 13.225n 0 19.575n 0 19.625n {vdd} 22.775n {vdd} 22.825n 0)
vdata6 data6 0 pwl(0 {vdd} 3.575n {vdd} 3.625n 0 9.975n 0 10.025n {vdd} 13.175n {vdd} 13.225n 0 16.375n 0 16.425n {vdd} 22.775n {vdd} 22.825n 0 29.175n 0 29.225n {vdd})
vdata7 data7 0 pwl(0 0 3.575n 0 3.625n {vdd} 6.775n {vdd} 6.825n 0 9.975n 0 10.025n {vdd} 13.175n {vdd} 13.225n 0 16.375n 0 16.425n {vdd} 25.975n {vdd} 26.025n 0 29.175n 0 29.225n {vdd})
vdata8 data8 0 pwl(0 0 3.575n 0 3.625n {vdd} 13.175n {vdd} 13.225n 0 16.375n 0 16.425n {vdd} 22.775n {vdd} 22.825n 0 29.175n 0 29.225n {vdd})
vdata9 data9 0 pwl(0 0 3.575n 0 3.625n {vdd} 16.375n {vdd} 16.425n 0 22.775n 0 22.825n {vdd} 25.975n {vdd} 26.025n 0)
vdata10 data10 0 pwl(0 0 3.575n 0 3.625n {vdd} 6.775n {vdd} 6.825n 0 22.775n 0 22.825n {vdd} 29.175n {vdd} 29.225n 0)
vdata11 data11 0 pwl(0 {vdd} 6.775n {vdd} 6.825n 0 29.175n 0 29.225n {vdd})
vdata12 data12 0 pwl(0 {vdd} 9.975n {vdd} 10.025n 0 13.175n 0 13.225n {vdd} 19.575n {vdd} 19.625n 0)
vdata13 data13 0 pwl(0 0 3.575n 0 3.625n {vdd} 9.975n {vdd} 10.025n 0 19.575n 0 19.625n {vdd} 22.775n {vdd} 22.825n 0 25.975n 0 26.025n {vdd} 29.175n {vdd} 29.225n 0)
vdata14 data14 0 pwl(0 0 6.775n 0 6.825n {vdd} 9.975n {vdd} 10.025n 0 25.975n 0 26.025n {vdd})
vdata15 data15 0 pwl(0 0 6.775n 0 6.825n {vdd} 9.975n {vdd} 10.025n 0 16.375n 0 16.425n {vdd} 22.775n {vdd} 22.825n 0)
vdata16 data16 0 pwl(0 {vdd} 3.575n {vdd} 3.625n 0 6.775n 0 6.825n {vdd} 9.975n {vdd} 10.025n 0)
vdata17 data17 0 pwl(0 0 16.375n 0 16.425n {vdd} 25.975n {vdd} 26.025n 0 29.175n 0 29.225n {vdd})
vdata18 data18 0 pwl(0 0 3.575n 0 3.625n {vdd} 19.575n {vdd} 19.625n 0)
vdata19 data19 0 pwl(0 0 3.575n 0 3.625n {vdd} 9.975n {vdd} 10.025n 0 19.575n 0 19.625n {vdd} 22.775n {vdd} 22.825n 0 25.975n 0 26.025n {vdd})
vdata20 data20 0 pwl(0 0 3.575n 0 3.625n {vdd} 6.775n {vdd} 6.825n 0 9.975n 0 10.025n {vdd} 13.175n {vdd} 13.225n 0 16.375n 0 16.425n {vdd} 22.775n {vdd} 22.825n 0)
vdata21 data21 0 pwl(0 {vdd} 6.775n {vdd} 6.825n 0 9.975n 0 10.025n {vdd} 13.175n {vdd} 13.225n 0 22.775n 0 22.825n {vdd} 25.975n {vdd} 26.025n 0 29.175n 0 29.225n {vdd})
vdata22 data22 0 pwl(0 0 3.575n 0 3.625n {vdd} 9.975n {vdd} 10.025n 0 13.175n 0 13.225n {vdd} 19.575n {vdd} 19.625n 0 25.975n 0 26.025n {vdd} 29.175n {vdd} 29.225n 0)
vdata23 data23 0 pwl(0 0 19.575n 0 19.625n {vdd} 25.975n {vdd} 26.025n 0)
vdata24 data24 0 pwl(0 0 9.975n 0 10.025n {vdd} 16.375n {vdd} 16.425n 0 29.175n 0 29.225n {vdd})
vdata25 data25 0 pwl(0 0 3.575n 0 3.625n {vdd} 16.375n {vdd} 16.425n 0 19.575n 0 19.625n {vdd})
vdata26 data26 0 pwl(0 {vdd} 3.575n {vdd} 3.625n 0 9.975n 0 10.025n {vdd} 19.575n {vdd} 19.625n 0 22.775n 0 22.825n {vdd} 29.175n {vdd} 29.225n 0)
vdata27 data27 0 pwl(0 {vdd} 6.775n {vdd} 6.825n 0 13.175n 0 13.225n {vdd} 16.375n {vdd} 16.425n 0 19.575n 0 19.625n {vdd} 25.975n {vdd} 26.025n 0)
vdata28 data28 0 pwl(0 0 6.775n 0 6.825n {vdd} 9.975n {vdd} 10.025n 0 19.575n 0 19.625n {vdd} 22.775n {vdd} 22.825n 0 25.975n 0 26.025n {vdd} 29.175n {vdd} 29.225n 0)
vdata29 data29 0 pwl(0 0 3.575n 0 3.625n {vdd} 13.175n {vdd} 13.225n 0 16.375n 0 16.425n {vdd} 19.575n {vdd} 19.625n 0 25.975n 0 26.025n {vdd})
vdata30 data30 0 pwl(0 {vdd})
vdata31 data31 0 pwl(0 0 9.975n 0 10.025n {vdd} 16.375n {vdd} 16.425n 0 19.575n 0 19.625n {vdd} 25.975n {vdd} 26.025n 0 29.175n 0 29.225n {vdd})
xbuffer0 d0 data0 vdd 0 sg13g2_buf_1
xbuffer1 d1 data1 vdd 0 sg13g2_buf_1
xbuffer2 d2 data2 vdd 0 sg13g2_buf_1
xbuffer3 d3 data3 vdd 0 sg13g2_buf_1
xbuffer4 d4 data4 vdd 0 sg13g2_buf_1
xbuffer5 d5 data5 vdd 0 sg13g2_buf_1
xbuffer6 d6 data6 vdd 0 sg13g2_buf_1
xbuffer7 d7 data7 vdd 0 sg13g2_buf_1
xbuffer8 d8 data8 vdd 0 sg13g2_buf_1
xbuffer9 d9 data9 vdd 0 sg13g2_buf_1
xbuffer10 d10 data10 vdd 0 sg13g2_buf_1
xbuffer11 d11 data11 vdd 0 sg13g2_buf_1
xbuffer12 d12 data12 vdd 0 sg13g2_buf_1
xbuffer13 d13 data13 vdd 0 sg13g2_buf_1
xbuffer14 d14 data14 vdd 0 sg13g2_buf_1
xbuffer15 d15 data15 vdd 0 sg13g2_buf_1
xbuffer16 d16 data16 vdd 0 sg13g2_buf_1
xbuffer17 d17 data17 vdd 0 sg13g2_buf_1
xbuffer18 d18 data18 vdd 0 sg13g2_buf_1
xbuffer19 d19 data19 vdd 0 sg13g2_buf_1
xbuffer20 d20 data20 vdd 0 sg13g2_buf_1
xbuffer21 d21 data21 vdd 0 sg13g2_buf_1
xbuffer22 d22 data22 vdd 0 sg13g2_buf_1
xbuffer23 d23 data23 vdd 0 sg13g2_buf_1
xbuffer24 d24 data24 vdd 0 sg13g2_buf_1
xbuffer25 d25 data25 vdd 0 sg13g2_buf_1
xbuffer26 d26 data26 vdd 0 sg13g2_buf_1
xbuffer27 d27 data27 vdd 0 sg13g2_buf_1
xbuffer28 d28 data28 vdd 0 sg13g2_buf_1
xbuffer29 d29 data29 vdd 0 sg13g2_buf_1
xbuffer30 d30 data30 vdd 0 sg13g2_buf_1
xbuffer31 d31 data31 vdd 0 sg13g2_buf_1

xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 ck312 ck625
+ q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 vdd 0 ser32to8

* cml_conv inputs
cq0 q0 0 15f
cqb0 qb0 0 15f
cq1 q1 0 15f
cqb1 qb1 0 15f
cq2 q2 0 15f
cqb2 qb2 0 15f
cq3 q3 0 15f
cqb3 qb3 0 15f
cq4 q4 0 15f
cqb4 qb4 0 15f
cq5 q5 0 15f
cqb5 qb5 0 15f
cq6 q6 0 15f
cqb6 qb6 0 15f
cq7 q7 0 15f
cqb7 qb7 0 15f

.control
set num_threads=1

* expected streams, one bit every 800 ps
compose expected0 values 0 1 0 0 0 1 1 0 0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 0 1 0 0 0 1 0 0 0
compose expected1 values 0 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 0 1 0 1 0 1 1 0 1 1 1 0 0 0 1
compose expected2 values 1 1 1 0 1 0 1 0 1 0 1 1 0 0 1 1 1 0 1 1 1 0 0 0 0 1 0 1 0 1 0 1
compose expected3 values 0 1 1 1 1 0 1 0 1 0 0 0 1 0 0 1 0 0 0 0 1 0 1 1 0 0 0 1 0 0 1 0
compose expected4 values 0 1 1 0 1 1 0 1 0 0 1 0 1 1 0 0 0 1 1 0 0 0 1 1 0 0 0 0 1 0 0 1
compose expected5 values 0 1 1 1 1 1 0 1 1 0 1 1 0 0 0 0 0 0 0 1 1 1 0 0 0 0 1 0 0 1 0 1
compose expected6 values 0 0 1 1 0 1 1 1 1 0 0 1 0 0 1 1 1 0 1 1 1 0 0 1 0 0 0 1 0 1 1 1
compose expected7 values 1 0 0 0 0 1 0 0 1 0 0 1 0 0 0 1 1 1 0 0 1 1 1 1 1 0 1 1 0 0 0 0
let bits = length(expected0)

* first-rank bits just before and after those streams, s16_0 to s16_15
compose before16 values 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0
compose after16 values 1 0 1 0 1 0 1 1 1 0 0 1 0 0 1 0

tran 10p 36.6n
let half = v(vdd)[0]/2
meas tran edge312 when v(ck312)=$&half rise=2
let start = edge312 + 0.2n
meas tran rise625 when v(ck625)=$&half rise=1 td=$&start
let edge625 = rise625 + 2.4n

* sample each stream in the middle of its bit, and find every crossing
let errors = 0
let early = 1
let late = 0
foreach lane 0 1 2 3 4 5 6 7
  let expected = expected$lane
  let index = 0
  while index < bits
    let when = edge625 + 0.8n*index + 0.8n
    meas tran sample find v(q$lane) at=$&when
    if (sample > half) ne expected[index]
      let errors = errors + 1
    end
    if index > 0
      if expected[index] ne expected[index - 1]
        let start = edge625 + 0.8n*index
        meas tran crossing when v(q$lane)=$&half cross=1 td=$&start
        let delay_now = crossing - start
        let early = min(early, delay_now)
        let late = max(late, delay_now)
      end
    end
    let index = index + 1
  end
end
echo errors = $&errors

* timing against the clock ports
let ck625_after_ck312_ps = (rise625 - edge312)*1e12
let first_bit_after_ck312_ps = (edge625 + early - edge312)*1e12
let q_after_ck625_min_ps = early*1e12
let q_after_ck625_max_ps = late*1e12
let window_start_ps = late*1e12
let window_end_ps = (800p + early)*1e12
let window_ps = window_end_ps - window_start_ps
echo ck625_after_ck312_ps = $&ck625_after_ck312_ps
echo first_bit_after_ck312_ps = $&first_bit_after_ck312_ps
echo q_after_ck625_min_ps = $&q_after_ck625_min_ps
echo q_after_ck625_max_ps = $&q_after_ck625_max_ps
echo window_start_ps = $&window_start_ps
echo window_end_ps = $&window_end_ps
echo window_ps = $&window_ps

* first rank outputs after each ck312 edge
* s16_r carries the even bits of q(r) and s16_(r+8) the odd ones, one bit every 1.6 ns from 6.8 ns.
let early16 = 1
let late16 = 0
foreach second 0 1
  foreach lane 0 1 2 3 4 5 6 7
    let stream = $lane + 8*$second
    set stream = "$&stream"
    let expected = expected$lane
    let previous = before16[stream]
    let k = 0
    while k < 17
      if k < 16
        let bit = expected[2*k + $second]
      else
        let bit = after16[stream]
      end
      if bit ne previous
        let moment = 6.8n + 1.6n*k
        let start = moment - 0.1n
        meas tran crossing when v(xdut.s16_$stream)=$&half cross=1 td=$&start
        let delay_now = crossing - moment
        let early16 = min(early16, delay_now)
        let late16 = max(late16, delay_now)
      end
      let previous = bit
      let k = k + 1
    end
  end
end
let s16_after_ck312_min_ps = early16*1e12
let s16_after_ck312_max_ps = late16*1e12
echo s16_after_ck312_min_ps = $&s16_after_ck312_min_ps
echo s16_after_ck312_max_ps = $&s16_after_ck312_max_ps

* clock tree insertion delays
meas tran tree312 trig v(ck312) val=$&half rise=2 targ v(xdut.ck312_0) val=$&half rise=2
meas tran tree625 trig v(ck625) val=$&half rise=2 targ v(xdut.ck625_0) val=$&half rise=2
let tree312_ps = tree312*1e12
let tree625_ps = tree625*1e12
echo tree312_ps = $&tree312_ps
echo tree625_ps = $&tree625_ps
.endc
.end
