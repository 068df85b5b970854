zcode_dac block bench, tail and repsink accuracy, settling and device limits under the termination pairs

* Gear integration, because trapezoidal steps of 1 ns give a slow false drift of about 2% in
* the thick-oxide PMOS currents.
.option method=gear trtol=3

* The DC sweeps run with gmin at 1e-11 S. At slow_fast_passives the emitters of the off code
* branches are held only by leakage, and at the default 1e-12 S every code point of every sweep
* needed dynamic gmin stepping, and the sweeps took about 35 minutes. It moves those errors by
* under 0.001%.
.option gmin=1e-11

* supplies: steady ones for the accuracy and load copies, and a 2 ns ramp from zero for the
* settling copies. The ramp is eased at both ends, since ngspice stops on a timestep in the hot
* fast corners with a plain linear ramp, and it starts at 10 mV, since the operating point of the
* unpowered copies beside the powered ones does not converge from zero.
vccs vccs 0 {vcc}
vdds vdds 0 {vdd}
vcc vcc 0 dc {vcc} pwl(0 10m 0.5n {0.0625*vcc} 1n {0.5*vcc} 1.5n {0.9375*vcc} 2n {vcc})
vdd vdd 0 dc {vdd} pwl(0 10m 0.5n {0.0625*vdd} 1n {0.5*vdd} 1.5n {0.9375*vdd} 2n {vdd})

* accuracy copy, outputs held by sources, code bits altered below
xbias iunit_src istand vccs 0 cgm_bias
viunit iunit_src iunit 0
vistand rep istand 0
xrep vccs rep 0 rppd w=4u l=3.58u b=0 m=1
* Bits follow two swept sources, vcode and vbeta (a code each), so that a DC sweep steps the
* code from the previous solution.
vcode code 0 60
vbeta beta 0 87
bn0 n0 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bn1 n1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bn2 n2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bn3 n3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bn4 n4 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bn5 n5 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bn6 n6 0 v = {vdd}*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
bn7 n7 0 v = {vdd}*(floor((v(code) + 0.5)/128) - 2*floor((v(code) + 0.5)/256))
vmode mode 0 0
bbeta0 beta0 0 v = {vdd}*(floor((v(beta) + 0.5)/1) - 2*floor((v(beta) + 0.5)/2))
bbeta1 beta1 0 v = {vdd}*(floor((v(beta) + 0.5)/2) - 2*floor((v(beta) + 0.5)/4))
bbeta2 beta2 0 v = {vdd}*(floor((v(beta) + 0.5)/4) - 2*floor((v(beta) + 0.5)/8))
bbeta3 beta3 0 v = {vdd}*(floor((v(beta) + 0.5)/8) - 2*floor((v(beta) + 0.5)/16))
bbeta4 beta4 0 v = {vdd}*(floor((v(beta) + 0.5)/16) - 2*floor((v(beta) + 0.5)/32))
bbeta5 beta5 0 v = {vdd}*(floor((v(beta) + 0.5)/32) - 2*floor((v(beta) + 0.5)/64))
bbeta6 beta6 0 v = {vdd}*(floor((v(beta) + 0.5)/64) - 2*floor((v(beta) + 0.5)/128))
xdac n0 n1 n2 n3 n4 n5 n6 n7 mode beta0 beta1 beta2 beta3 beta4 beta5 beta6 iunit tail75 tail50 repsink vccs vdds 0 zcode_dac
vt75 tail75 0 1.0
et50 tail50 0 tail75 0 1
vrs repsink 0 {vcc - 0.1}

* settling copies, 75 ohm mode at 108, 109, 108, 124, 108 and 50 ohm mode at 165, 166, 165, 181, 165
* Steps at 600 ns, 1000 ns, 1400 ns and 1800 ns, bits through 50 ohm. Beta is 87 (0.68). The held
* outputs and the bits follow the supply ramp (tails at 0.4 vcc, repsink at 0.96 vcc), since sources
* that stand at their full level while the copy is unpowered stop the transient's operating point.
vp0 p0_level 0 pwl(0 0 600n 0 600.1n 1 1000n 1 1000.1n 0)
bp0 p0_src 0 v = v(vdd)*v(p0_level)
rp0 p0_src p0 50
ep1 p1 0 vdd 0 0
ep2 p2 0 vdd 0 1
ep3 p3 0 vdd 0 1
vp4 p4_level 0 pwl(0 0 1400n 0 1400.1n 1 1800n 1 1800.1n 0)
bp4 p4_src 0 v = v(vdd)*v(p4_level)
rp4 p4_src p4 50
ep5 p5 0 vdd 0 1
ep6 p6 0 vdd 0 1
ep7 p7 0 vdd 0 0
xbias_p iunit_p_src istand_p vcc 0 cgm_bias
viunit_p iunit_p_src iunit_p 0
xrep_p vcc istand_p 0 rppd w=4u l=3.58u b=0 m=1
xwire_p iunit_p 0 cparasitic C=20f
xdac_p p0 p1 p2 p3 p4 p5 p6 p7 0 vdd vdd vdd 0 vdd 0 vdd iunit_p t75_p t50_p rs_p vcc vdd 0 zcode_dac
esel_p t75_p 0 vcc 0 0.4
eidle_p t50_p 0 vcc 0 0.4
ers_p rs_p 0 vcc 0 0.96
vq0 q0_level 0 pwl(0 1 600n 1 600.1n 0 1000n 0 1000.1n 1)
bq0 q0_src 0 v = v(vdd)*v(q0_level)
rq0 q0_src q0 50
vq1 q1_level 0 pwl(0 0 600n 0 600.1n 1 1000n 1 1000.1n 0)
bq1 q1_src 0 v = v(vdd)*v(q1_level)
rq1 q1_src q1 50
eq2 q2 0 vdd 0 1
eq3 q3 0 vdd 0 0
vq4 q4_level 0 pwl(0 0 1400n 0 1400.1n 1 1800n 1 1800.1n 0)
bq4 q4_src 0 v = v(vdd)*v(q4_level)
rq4 q4_src q4 50
eq5 q5 0 vdd 0 1
eq6 q6 0 vdd 0 0
eq7 q7 0 vdd 0 1
xbias_q iunit_q_src istand_q vcc 0 cgm_bias
viunit_q iunit_q_src iunit_q 0
xrep_q vcc istand_q 0 rppd w=4u l=3.58u b=0 m=1
xwire_q iunit_q 0 cparasitic C=20f
xdac_q q0 q1 q2 q3 q4 q5 q6 q7 vdd vdd vdd vdd 0 vdd 0 vdd iunit_q t75_q t50_q rs_q vcc vdd 0 zcode_dac
esel_q t50_q 0 vcc 0 0.4
eidle_q t75_q 0 vcc 0 0.4
ers_q rs_q 0 vcc 0 0.96

* load copies under the termination pairs, beta 87, on the steady supplies
* Copy l selects the 75 ohm pair at code 160, the top of its match range. Copy m selects the 50 ohm pair and holds code 0, the
* state an open load leaves, until a step to 235 at 2204 ns while SDO toggles. Each idle pair keeps
* only its bleed. SDO sits at vcc until 2200 ns and then dips to vcc - 1.05 V every 400 ps with
* 25 ps edges, an isolated FFE peak. REP follows through R_rep, as the replica does, and carries
* both standing sinks. The SDO high level is above the real one by the standing drop.
vsdo sdo_src 0 dc {vcc} pulse({vcc} {vcc - 1.05} 2200n 25p 25p 75p 400p)
vm_on m_on_src 0 pwl(0 0 2204n 0 2204.1n {vdd})
rm_on m_on_src m_on 50
.subckt pairs sdo rep t75 t50 vcc
xq75s sdo sdo e75s 0 npn13G2v Nx=3 El=5
re75s e75s m75 19
xq75r vcc rep e75r 0 npn13G2v Nx=3 El=5
re75r e75r m75 19
vmeas75 m75 t75 0
xq50s sdo sdo e50s 0 npn13G2v Nx=3 El=5
re50s e50s m50 11.3
xq50r vcc rep e50r 0 npn13G2v Nx=3 El=5
re50r e50r m50 11.3
vmeas50 m50 t50 0
.ends
rsdo_l sdo_src sdo_l 37.5
rrep_l sdo_src rs_l 250
xbias_l iunit_l rs_l vccs 0 cgm_bias
xwire_l iunit_l 0 cparasitic C=20f
xdac_l 0 0 0 0 0 vdds 0 vdds 0 vdds vdds vdds 0 vdds 0 vdds iunit_l t75_l t50_l rs_l vccs vdds 0 zcode_dac
xpairs_l sdo_l rs_l t75_l t50_l vccs pairs
xwire75_l t75_l 0 cparasitic C=20f
xwire50_l t50_l 0 cparasitic C=20f
rsdo_m sdo_src sdo_m 37.5
rrep_m sdo_src rs_m 250
xbias_m iunit_m rs_m vccs 0 cgm_bias
xwire_m iunit_m 0 cparasitic C=20f
xdac_m m_on m_on 0 m_on 0 m_on m_on m_on vdds vdds vdds vdds 0 vdds 0 vdds iunit_m t75_m t50_m rs_m vccs vdds 0 zcode_dac
xpairs_m sdo_m rs_m t75_m t50_m vccs pairs
xwire75_m t75_m 0 cparasitic C=20f
xwire50_m t50_m 0 cparasitic C=20f

.save all
+ @q.xdac_l.xq75_0.qnpn13g2v[ic] @q.xdac_l.xq50_0.qnpn13g2v[ic] @q.xdac_m.xq75_0.qnpn13g2v[ic] @q.xdac_m.xq50_0.qnpn13g2v[ic]
+ @q.xdac_p.xq75_0.qnpn13g2v[ic] @q.xdac_p.xq50_0.qnpn13g2v[ic] @q.xdac_q.xq75_0.qnpn13g2v[ic] @q.xdac_q.xq50_0.qnpn13g2v[ic]
+ @q.xdac_l.xqk75.qnpn13g2v[ic] @q.xdac_l.xqk50.qnpn13g2v[ic] @q.xdac_m.xqk75.qnpn13g2v[ic] @q.xdac_m.xqk50.qnpn13g2v[ic]
+ @q.xdac_p.xqk75.qnpn13g2v[ic] @q.xdac_p.xqk50.qnpn13g2v[ic] @q.xdac_q.xqk75.qnpn13g2v[ic] @q.xdac_q.xqk50.qnpn13g2v[ic]
+ @q.xdac_l.xqrs.qnpn13g2v[ic] @q.xdac_m.xqrs.qnpn13g2v[ic] @q.xdac_p.xqrs.qnpn13g2v[ic] @q.xdac_q.xqrs.qnpn13g2v[ic]
+ @q.xdac_l.xqct.qnpn13g2v[ic] @q.xdac_m.xqct.qnpn13g2v[ic] @q.xdac_p.xqct.qnpn13g2v[ic] @q.xdac_q.xqct.qnpn13g2v[ic]
+ @q.xdac_l.xqcb.qnpn13g2v[ic] @q.xdac_m.xqcb.qnpn13g2v[ic] @q.xdac_p.xqcb.qnpn13g2v[ic] @q.xdac_q.xqcb.qnpn13g2v[ic]

.control
set num_threads=1

* bleeds at code 0
alter vcode dc=0
op
let vdd_now = v(vdd)
set vdd_v = "$&vdd_now"
let bleed = -i(vt75)
let bleed_lo = bleed
let bleed_hi = bleed
let bleed = -i(et50)
let bleed_lo = (bleed_lo + bleed - abs(bleed_lo - bleed))/2
let bleed_hi = (bleed_hi + bleed + abs(bleed_hi - bleed))/2
set bleed_lo_v = "$&bleed_lo"
set bleed_hi_v = "$&bleed_hi"
let iunit_ua = i(viunit)*1e6
echo "iunit_ua = $&iunit_ua"

* tail against n I_u, both modes, tail at 0.6, 1.0 and 1.5 V, n from 60 to 255 in steps of 13
* The selected tail carries n I_u plus its bleed, which is counted as error.
set err_lo = 100
set err_hi = -100
foreach mode_level 0 1
  let mode_drive = $mode_level*$vdd_v
  set mode_v = "$&mode_drive"
  alter vmode dc=$mode_v
  foreach level 0.6 1.0 1.5
    alter vt75 dc=$level
    dc vcode 60 255 13
    if $mode_level = 0
      let selected = -i(vt75)
      let idle = -i(et50)
    else
      let selected = -i(et50)
      let idle = -i(vt75)
    end
    let err = 100*(selected/(v(code)*i(viunit)) - 1)
    let low = vecmin(err)
    let high = vecmax(err)
    let err_lo = ($err_lo + low - abs($err_lo - low))/2
    let err_hi = ($err_hi + high + abs($err_hi - high))/2
    set err_lo = "$&err_lo"
    set err_hi = "$&err_hi"
    let low = vecmin(idle)
    let high = vecmax(idle)
    let bleed_lo = ($bleed_lo_v + low - abs($bleed_lo_v - low))/2
    let bleed_hi = ($bleed_hi_v + high + abs($bleed_hi_v - high))/2
    set bleed_lo_v = "$&bleed_lo"
    set bleed_hi_v = "$&bleed_hi"
  end
end
let tail_err_min_pct = $err_lo
let tail_err_max_pct = $err_hi
let tail_err_worst_pct = (abs(tail_err_min_pct) + abs(tail_err_max_pct) + abs(abs(tail_err_min_pct) - abs(tail_err_max_pct)))/2
let bleed_min_ua = $bleed_lo_v*1e6
let bleed_max_ua = $bleed_hi_v*1e6
echo "tail_err_min_pct = $&tail_err_min_pct"
echo "tail_err_max_pct = $&tail_err_max_pct"
echo "tail_err_worst_pct = $&tail_err_worst_pct"
echo "bleed_min_ua = $&bleed_min_ua"
echo "bleed_max_ua = $&bleed_max_ua"

* repsink against beta n I_u / 8, tail at 1.0 V, beta codes 59 (0.46), 87 (0.68) and 127
* Code 1 is printed apart: its 2 to 8 uA are within reach of the off switches' leakage when hot.
alter vmode dc=0
alter vt75 dc=1.0
set err_lo = 100
set err_hi = -100
set emitter_lo = 9
foreach beta_code 1 59 87 127
  alter vbeta dc=$beta_code
  dc vcode 60 255 13
  let err = 100*(-i(vrs)/($beta_code*v(code)*i(viunit)/1024) - 1)
  if $beta_code = 1
    let worst1 = vecmax(abs(err))
    set beta1_err = "$&worst1"
  else
    let low = vecmin(err)
    let high = vecmax(err)
    let err_lo = ($err_lo + low - abs($err_lo - low))/2
    let err_hi = ($err_hi + high + abs($err_hi - high))/2
    set err_lo = "$&err_lo"
    set err_hi = "$&err_hi"
  end
  let low = vecmin(v(xdac.pb))
  let emitter_lo = ($emitter_lo + low - abs($emitter_lo - low))/2
  set emitter_lo = "$&emitter_lo"
end
let repsink_err_min_pct = $err_lo
let repsink_err_max_pct = $err_hi
let repsink_err_worst_pct = (abs(repsink_err_min_pct) + abs(repsink_err_max_pct) + abs(abs(repsink_err_min_pct) - abs(repsink_err_max_pct)))/2
let repsink_emitter_min_v = $emitter_lo
echo "repsink_err_min_pct = $&repsink_err_min_pct"
echo "repsink_err_max_pct = $&repsink_err_max_pct"
echo "repsink_err_worst_pct = $&repsink_err_worst_pct"
echo "repsink_err_beta1_pct = $beta1_err"
echo "repsink_emitter_min_v = $&repsink_emitter_min_v"

* power-up, code steps and the load copies, one run from zero
* The transient runs at the default gmin and with reltol at 1e-4. With 1e-3, the kit's HBT
* self-heating stopped the step at the end of the supply ramp at slow_fast_passives.
option gmin=1e-12
option reltol=1e-4
tran 0.5n 2210n 0 0.5n
* The toggling ends with the run, and meas reads a window cut short without complaint.
let t_end = time[length(time) - 1]
if t_end lt 2209.9e-9
  echo "Error: transient stopped at $&t_end s"
else

* settling, the last sample outside 1% of the final value
* Each window ends at the next step, and its final value is the mean of its last 40 ns. The steps
* are also timed to a quarter of an LSB (I_u/4), since one LSB is under 1% of these tails.
  let powerup_worst = 0
  let step1_worst = 0
  let step16_worst = 0
  let repsink_worst = 0
  let step1_fine = 0
  let step16_fine = 0
  foreach copy p q
    let tail = -i(esel_$copy)
    let sink = -i(ers_$copy)
    let unit_now = i(viunit_$copy)
    let unit = unit_now[length(unit_now) - 1]
    foreach start 0 600 1000 1400 1800
      let t0 = $start*1e-9
      let t1 = t0 + 400e-9 + 200e-9*(t0 lt 1e-9)
      let t_from = t1 - 40e-9
      set from_v = "$&t_from"
      set to_v = "$&t1"
      meas tran final avg tail from=$from_v to=$to_v
      meas tran sink_final avg sink from=$from_v to=$to_v
      let window = (time gt t0)*(time le t1)
      let settle = vecmax((time - t0)*(abs(tail - final) gt 0.01*final)*window)*1e9
      let fine = vecmax((time - t0)*(abs(tail - final) gt 0.25*unit)*window)*1e9
      let sink_settle = vecmax((time - t0)*(abs(sink - sink_final) gt 0.01*sink_final)*window)*1e9
      let repsink_worst = (repsink_worst + sink_settle + abs(repsink_worst - sink_settle))/2
      if $start = 0
        let powerup_worst = (powerup_worst + settle + abs(powerup_worst - settle))/2
      end
      if $start = 600
        let step1_worst = (step1_worst + settle + abs(step1_worst - settle))/2
        let step1_fine = (step1_fine + fine + abs(step1_fine - fine))/2
      end
      if $start = 1000
        let step1_worst = (step1_worst + settle + abs(step1_worst - settle))/2
        let step1_fine = (step1_fine + fine + abs(step1_fine - fine))/2
      end
      if $start = 1400
        let step16_worst = (step16_worst + settle + abs(step16_worst - settle))/2
        let step16_fine = (step16_fine + fine + abs(step16_fine - fine))/2
      end
      if $start = 1800
        let step16_worst = (step16_worst + settle + abs(step16_worst - settle))/2
        let step16_fine = (step16_fine + fine + abs(step16_fine - fine))/2
      end
    end
  end
  echo "powerup_settle_ns = $&powerup_worst"
  echo "step1_settle_ns = $&step1_worst"
  echo "step16_settle_ns = $&step16_worst"
  echo "repsink_settle_ns = $&repsink_worst"
  echo "step1_quarter_lsb_ns = $&step1_fine"
  echo "step16_quarter_lsb_ns = $&step16_fine"

* device limits, every copy that runs in the transient, from 200 ns on in the power-up copies
* Conducting V_CE is read on one device of each matched group. The code and beta DACs are bounded
* from above by their summing nodes. Thin-oxide NMOS have source and bulk on vss and thick-oxide PMOS
* on vcc, so their worst pairs are the node voltages below.
  let supply_l = v(vccs)
  let supply_m = v(vccs)
  let supply_p = v(vcc)
  let supply_q = v(vcc)
  let logic_l = v(vdds)
  let logic_m = v(vdds)
  let logic_p = v(vdd)
  let logic_q = v(vdd)
  let judged_l = time ge 0
  let judged_m = time ge 0
  let judged_p = time ge 200n
  let judged_q = time ge 200n
  let hbt_worst = 0
  let thin_worst = 0
  let thick_db_worst = 0
  let thick_dg_worst = 0
  let violations = 0
  foreach copy l m p q
    let judged = judged_$copy
    let supply = supply_$copy
    let logic = logic_$copy
    let t75 = v(t75_$copy)
    let t50 = v(t50_$copy)
    let rs = v(rs_$copy)
    let vce = vector(16)
    let vce[0] = vecmax((t75 - v(xdac_{$copy}.e75_0))*(@q.xdac_{$copy}.xq75_0.qnpn13g2v[ic] gt 1e-6)*judged)
    let vce[1] = vecmax((t50 - v(xdac_{$copy}.e50_0))*(@q.xdac_{$copy}.xq50_0.qnpn13g2v[ic] gt 1e-6)*judged)
    let vce[2] = vecmax((t75 - v(xdac_{$copy}.ek75))*(@q.xdac_{$copy}.xqk75.qnpn13g2v[ic] gt 1e-6)*judged)
    let vce[3] = vecmax((t50 - v(xdac_{$copy}.ek50))*(@q.xdac_{$copy}.xqk50.qnpn13g2v[ic] gt 1e-6)*judged)
    let vce[4] = vecmax((rs - v(xdac_{$copy}.pb))*(@q.xdac_{$copy}.xqrs.qnpn13g2v[ic] gt 1e-6)*judged)
    let vce[5] = vecmax((supply - v(xdac_{$copy}.bn))*judged)
    let vce[6] = vecmax((supply - v(xdac_{$copy}.bt))*judged)
    let vce[7] = vecmax((supply - v(xdac_{$copy}.bb))*judged)
    let vce[8] = vecmax((v(xdac_{$copy}.rt) - v(xdac_{$copy}.etr))*judged)
    let vce[9] = vecmax((v(iunit_{$copy}) - v(xdac_{$copy}.enr))*judged)
    let vce[10] = vecmax((v(xdac_{$copy}.rb) - v(xdac_{$copy}.ebr))*judged)
    let vce[11] = vecmax(v(xdac_{$copy}.sum)*judged)
    let vce[12] = vecmax(v(xdac_{$copy}.pb)*judged)
    let vce[13] = vecmax((v(xdac_{$copy}.sum) - v(xdac_{$copy}.eka))*judged)
    let vce[14] = vecmax((supply - v(xdac_{$copy}.rt))*(@q.xdac_{$copy}.xqct.qnpn13g2v[ic] gt 1e-6)*judged)
    let vce[15] = vecmax((supply - v(xdac_{$copy}.rb))*(@q.xdac_{$copy}.xqcb.qnpn13g2v[ic] gt 1e-6)*judged)
    let worst = vecmax(vce)
    let hbt_worst = (hbt_worst + worst + abs(hbt_worst - worst))/2
    let violations = violations + mean(vce gt 2.2)*length(vce)

    let thin = vector(23)
    let thin[0] = vecmax(v(xdac_{$copy}.snr)*judged)
    let thin[1] = vecmax(v(xdac_{$copy}.sn0)*judged)
    let thin[2] = vecmax(v(xdac_{$copy}.sn1)*judged)
    let thin[3] = vecmax(v(xdac_{$copy}.sn2)*judged)
    let thin[4] = vecmax(v(xdac_{$copy}.sn3)*judged)
    let thin[5] = vecmax(v(xdac_{$copy}.sn4)*judged)
    let thin[6] = vecmax(v(xdac_{$copy}.sn5)*judged)
    let thin[7] = vecmax(v(xdac_{$copy}.sn6)*judged)
    let thin[8] = vecmax(v(xdac_{$copy}.sn7)*judged)
    let thin[9] = vecmax(v(xdac_{$copy}.str)*judged)
    let thin[10] = vecmax(v(xdac_{$copy}.s75)*judged)
    let thin[11] = vecmax(v(xdac_{$copy}.s50)*judged)
    let thin[12] = vecmax(v(xdac_{$copy}.sbr)*judged)
    let thin[13] = vecmax(v(xdac_{$copy}.sb0)*judged)
    let thin[14] = vecmax(v(xdac_{$copy}.sb1)*judged)
    let thin[15] = vecmax(v(xdac_{$copy}.sb2)*judged)
    let thin[16] = vecmax(v(xdac_{$copy}.sb3)*judged)
    let thin[17] = vecmax(v(xdac_{$copy}.sb4)*judged)
    let thin[18] = vecmax(v(xdac_{$copy}.sb5)*judged)
    let thin[19] = vecmax(v(xdac_{$copy}.sb6)*judged)
    let thin[20] = vecmax(v(xdac_{$copy}.modeb)*judged)
    let thin[21] = vecmax(logic*judged)
    let thin[22] = vecmax(abs(v(xdac_{$copy}.s75) - v(xdac_{$copy}.modeb))*judged)
    let worst = vecmax(thin)
    let thin_worst = (thin_worst + worst + abs(thin_worst - worst))/2
    let violations = violations + mean(thin gt 1.6)*length(thin)

    let thick = vector(3)
    let thick[0] = vecmax((supply - v(xdac_{$copy}.sum))*judged)
    let thick[1] = vecmax((supply - v(xdac_{$copy}.rt))*judged)
    let thick[2] = vecmax((supply - v(xdac_{$copy}.rb))*judged)
    let worst = vecmax(thick)
    let thick_db_worst = (thick_db_worst + worst + abs(thick_db_worst - worst))/2
    let violations = violations + mean(thick gt 1.6)*length(thick)
    let gate_drain = vector(2)
    let gate_drain[0] = vecmax(abs(v(xdac_{$copy}.sum) - v(xdac_{$copy}.rt))*judged)
    let gate_drain[1] = vecmax(abs(v(xdac_{$copy}.sum) - v(xdac_{$copy}.rb))*judged)
    let worst = vecmax(gate_drain)
    let thick_dg_worst = (thick_dg_worst + worst + abs(thick_dg_worst - worst))/2
    let violations = violations + mean(gate_drain gt 3.0)*length(gate_drain)
  end
  echo "hbt_vce_max_v = $&hbt_worst"
  echo "mos_thin_max_v = $&thin_worst"
  echo "mos_thick_bulk_max_v = $&thick_db_worst"
  echo "mos_thick_gate_drain_max_v = $&thick_dg_worst"
  echo "soa_violations = $&violations"

* stack under the FFE peaks
* The tail current is read between the pair and the DAC. Its mean over the toggling is compared with
* the mean before, since the pair charges and discharges the tail node on every edge. Both means are
* taken over time by meas, and the toggling one over whole periods. A plain mean of the samples
* weights the edges, where the steps crowd and the pair is cut off, and read 11.6% low at
* slow_fast_passives.
  let peaks = (time ge 2200.1n)*(time le 2210n)
  meas tran tail_before avg i(v.xpairs_l.vmeas75) from=2150n to=2200n
  meas tran tail_toggling avg i(v.xpairs_l.vmeas75) from=2200n to=2210n
  let tail75_mean_shift_pct = 100*(tail_toggling/tail_before - 1)
  let tail75_min_v = vecmin(v(t75_l) + 5*(1 - peaks))
  let tail50_min_v = vecmin(v(t50_m) + 5*(1 - (time ge 2205n)))
  echo "tail75_min_v = $&tail75_min_v"
  echo "tail50_min_v = $&tail50_min_v"
  echo "tail75_mean_shift_pct = $&tail75_mean_shift_pct"
end
.endc
