cml_latch as a master-slave flip-flop at 5 GHz
* times are differential crossings at the latch pins

.param tdat=400p pol=1

* supplies and tail bias
vcc vcc 0 {vcc}
vccclk vccb 0 {vcc}
vccff vccf 0 {vcc}
vccmux vccm 0 {vcc}
ibias vcc vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2

* 5 GHz clock, 25 ps edges, 49% duty
vckp ckps 0 pulse({vcc-0.3} {vcc} 100p 25p 25p 73p 200p)
vckn ckns 0 pulse({vcc} {vcc-0.3} 100p 25p 25p 73p 200p)
rckp ckps ckip 50
rckn ckns ckin 50
xclk ckip ckin ckp ckn vccb 0 vbn cml_clkbuf

* one data edge with 20 ps ramps, pol sets its direction
vdp dps 0 pwl(0 {vcc-0.15-0.15*pol} {tdat-10p} {vcc-0.15-0.15*pol} {tdat+10p} {vcc-0.15+0.15*pol})
vdn dns 0 pwl(0 {vcc-0.15+0.15*pol} {tdat-10p} {vcc-0.15+0.15*pol} {tdat+10p} {vcc-0.15-0.15*pol})
rdp dps d 50
rdn dns dn 50

* flip-flop under test
xmaster d dn ckn ckp m mn vccf 0 vbn cml_latch
xslave m mn ckp ckn q qn vccf 0 vbn cml_latch
xwq q 0 cparasitic c=5f
xwqn qn 0 cparasitic c=5f

* loads as in ffe_mux, a selector and a holding latch
vlo lo 0 {vcc-0.3}
xsel q qn lo vcc ckn ckp s sn vccm 0 vbn cml_mux2
xhold q qn ckn ckp h hn vcc 0 vbn cml_latch
cs s 0 20f
csn sn 0 20f

* ten more clock loads, 14 in all
xc0 vcc lo ckp ckn c0 c0n vcc 0 vbn cml_latch
xc1 vcc lo ckp ckn c1 c1n vcc 0 vbn cml_latch
xc2 vcc lo ckp ckn c2 c2n vcc 0 vbn cml_latch
xc3 vcc lo ckp ckn c3 c3n vcc 0 vbn cml_latch
xc4 vcc lo ckp ckn c4 c4n vcc 0 vbn cml_latch
xc5 vcc lo ckn ckp c5 c5n vcc 0 vbn cml_latch
xc6 vcc lo ckn ckp c6 c6n vcc 0 vbn cml_latch
xc7 vcc lo ckn ckp c7 c7n vcc 0 vbn cml_latch
xc8 vcc lo ckn ckp c8 c8n vcc 0 vbn cml_latch
xc9 vcc lo ckn ckp c9 c9n vcc 0 vbn cml_latch
xwckp ckp 0 cparasitic c=20f
xwckn ckn 0 cparasitic c=20f

.control
* nominal run, data well ahead of the edge at 500 ps
tran 0.5p 0.9n
let dck = v(ckp) - v(ckn)
let dckin = v(ckip) - v(ckin)
let dq = v(q) - v(qn)
let ds = v(s) - v(sn)
meas tran tck when dck=0 rise=3
meas tran tckin when dckin=0 rise=3
meas tran tckfall when dck=0 fall=3
meas tran tq when dq=0 rise=1 td=tck
meas tran tsel when ds=0 rise=1 td=tckfall
meas tran tckrise4 when dck=0 rise=4
meas tran tselb when ds=0 fall=1 td=tckrise4
meas tran qswing avg dq from=0.6n to=0.7n
meas tran latch_ma avg i(vccff) from=0.3n to=0.9n
meas tran mux2_ma avg i(vccmux) from=0.3n to=0.9n
meas tran clkbuf_ma avg i(vccclk) from=0.3n to=0.9n
let clkbuf_delay_ps = (tck - tckin) * 1e12
let clk_to_q_ps = (tq - tck) * 1e12
let q_swing_mv = qswing * 1e3
let select_a_ps = (tsel - tckfall) * 1e12
let select_b_ps = (tselb - tckrise4) * 1e12
let latch_supply_ma = -latch_ma * 1e3 / 2
let mux2_supply_ma = -mux2_ma * 1e3
let clkbuf_supply_ma = -clkbuf_ma * 1e3
meas tran ckhi max v(ckp) from=0.3n to=0.9n
meas tran cklo min v(ckp) from=0.3n to=0.9n
let level20 = cklo + 0.2 * (ckhi - cklo)
let level80 = cklo + 0.8 * (ckhi - cklo)
meas tran rise20 when v(ckp)=$&level20 rise=3
meas tran rise80 when v(ckp)=$&level80 rise=3
meas tran fall80 when v(ckp)=$&level80 fall=3
meas tran fall20 when v(ckp)=$&level20 fall=3
let ck_rise_ps = (rise80 - rise20) * 1e12
let ck_fall_ps = (fall20 - fall80) * 1e12
print ckhi cklo ck_rise_ps ck_fall_ps
print clkbuf_delay_ps clk_to_q_ps select_a_ps select_b_ps q_swing_mv
print latch_supply_ma mux2_supply_ma clkbuf_supply_ma
set edge = "$&tck"

* setup and hold by bisection on the edge at 500 ps, both data directions
* A pass needs q at 200 mV of its swing 90 ps after the edge, when a selector
* at 5 GHz takes it.
* Bookkeeping lives in the const plot because every tran opens a new plot.
setplot const
let edge = $edge
let look = edge + 90e-12
let setup_ps = -1000
let hold_ps = -1000
let direction = 1
while direction > -2
  let hold_sign = -direction
  let low = -40e-12
  let high = 80e-12
  while (high - low) > 1e-12
    let mid = (low + high) / 2
    let moment = edge - mid
    alterparam tdat=$&moment
    alterparam pol=$&direction
    reset
    tran 0.5p 0.7n
    let dq = v(q) - v(qn)
    meas tran qlate find dq at=$&look
    set qval = "$&qlate"
    setplot const
    destroy all
    if ($qval * direction) > 0.2
      let high = mid
    else
      let low = mid
    end
  end
  let setup_ps = max(setup_ps, high * 1e12)
  let low = -80e-12
  let high = 60e-12
  while (high - low) > 1e-12
    let mid = (low + high) / 2
    let moment = edge + mid
    alterparam tdat=$&moment
    alterparam pol=$&hold_sign
    reset
    tran 0.5p 0.7n
    let dq = v(q) - v(qn)
    meas tran qlate find dq at=$&look
    set qval = "$&qlate"
    setplot const
    destroy all
    if ($qval * direction) > 0.2
      let high = mid
    else
      let low = mid
    end
  end
  let hold_ps = max(hold_ps, high * 1e12)
  let direction = direction - 2
end
let window_ps = setup_ps + hold_ps
print setup_ps hold_ps window_ps
.endc
.end
