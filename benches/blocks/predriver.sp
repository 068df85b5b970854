predriver block bench: main tap of out_stage as the load
.include $ROOT/spice/pad_coil.spice

.param iu=29.4u lsb=125u rlsb=3.90625u n0=56
.param cmain=86 rload=75 nterm=108 betacode=92 mode=0 bleed=10u hold=0
.param ratio={n0/nterm+betacode/128}

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* 1010 at 10 Gb/s, then runs of 4, through the 300 ohm cml_mux2 load; hold parks a one for the match
Vhold hold 0 dc {hold}
Vpat patd 0 pwl(0 0 487.5p 0 512.5p 1 587.5p 1 612.5p 0 687.5p 0 712.5p 1 787.5p 1 812.5p 0 887.5p 0 912.5p 1 987.5p 1 1012.5p 0 1087.5p 0 1112.5p 1 1487.5p 1 1512.5p 0 1887.5p 0 1912.5p 1 2287.5p 1 2312.5p 0)
Bpat pat 0 v=v(patd)*(1-v(hold))+v(hold)
Bdp sp 0 v=v(vcc)-0.3+0.3*v(pat)
Bdn sn 0 v=v(vcc)-0.3*v(pat)
Rdp sp dp 300
Rdn sn dn 300

* predriver into the main pair and its replica; pre and post inputs parked
* Vccp is a 0 V probe, so the predriver follows a swept vcc
Vccp vccp vcc 0
Xpd dp dn mainp mainn vccp 0 vbn predriver
Vpre_p prep 0 {vcc-1.3}
Vpre_n pren 0 {vcc-0.9}
Vpost_p postp 0 {vcc-1.3}
Vpost_n postn 0 {vcc-0.9}
Xos prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tail75 tail50 sdo rep vcc 0 out_stage
Xcoil sdo pad 0 pad_coil
XCtop sdo 0 cap_cmim w=10e-6 l=10e-6 m=1 $ stage-side top-up of tx_driver
Xpad pad vcc 0 pad_esd
Rload pad vcc {rload}

* R_ptat of R_rep units (7 + 1/4 + 1/32 = 7.28, 1820 ohm), read once into iu
Vptat ptat 0 1
XRp1 ptat p1 0 rppd w=4u l=3.58u b=0 m=1
XRp2 p1 p2 0 rppd w=4u l=3.58u b=0 m=1
XRp3 p2 p3 0 rppd w=4u l=3.58u b=0 m=1
XRp4 p3 p4 0 rppd w=4u l=3.58u b=0 m=1
XRp5 p4 p5 0 rppd w=4u l=3.58u b=0 m=1
XRp6 p5 p6 0 rppd w=4u l=3.58u b=0 m=1
XRp7 p6 p7 0 rppd w=4u l=3.58u b=0 m=1
XRp8 p7 p8 0 rppd w=4u l=3.58u b=0 m=4
XRp9 p8 0 0 rppd w=4u l=3.58u b=0 m=32
Biu iu 0 v=1e6*1.380649e-23*(temper+273.15)/1.602177e-19*log(8)*abs(i(Vptat))

* ideal tail sinks with the drain capacitance of the real DACs
* The termination takes the corner's unit current at the mode's match code, as the loop sets it.
Itmain tmain 0 {cmain*lsb}
Irmain rmain 0 {rlsb*floor(8*cmain*ratio+0.5)}
Itpre tpre 0 0
Itpost tpost 0 0
Irpre rpre 0 0
Irpost rpost 0 0
It75 tail75 0 {(1-mode)*nterm*iu+bleed}
It50 tail50 0 {mode*nterm*iu+bleed}
Istand rep 0 {7*iu}
Irepsink rep 0 {betacode/128*nterm*iu/8}
Ctmain tmain 0 120f
Crmain rmain 0 30f
Ct75 tail75 0 40f
Ct50 tail50 0 50f
Cstand rep 0 10f
Crepsink rep 0 8f

* a second pad on its own node for its capacitance and leakage
Vpadc padc 0 dc {vcc-0.5} ac 1
Xpadc padc vcc 0 pad_esd

.save all
.save @q.xpd.xq1.qnpn13g2[ic] @q.xpd.xq2.qnpn13g2[ic] @q.xpd.xq3.qnpn13g2[ic] @q.xpd.xq4.qnpn13g2[ic]
.save @q.xos.xq1.qnpn13g2[ic] @q.xos.xq8.qnpn13g2[ic] @q.xos.xq2.qnpn13g2v[ic] @q.xos.xq3.qnpn13g2v[ic]

.control
set num_threads=1

* unit current at this corner
op
let iu_corner = 1e-6*v(iu)
set iu_amps = "$&iu_corner"
alterparam iu = $iu_amps
let iu_ua = v(iu)
echo "iu_ua = $&iu_ua"

* HBTs of the safe-operating check: path, model, collector, emitter
set hbt_names = ( pd_q1 pd_q2 pd_q3 pd_q4 q1 q8 q2 q3 )
set hbt_paths = ( xpd.xq1 xpd.xq2 xpd.xq3 xpd.xq4 xos.xq1 xos.xq8 xos.xq2 xos.xq3 )
set hbt_models = ( npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2v npn13g2v )
set hbt_collectors = ( mainn mainp vccp vccp sdo rep vcc vcc )
set hbt_emitters = ( xpd.ta xpd.ta xpd.bp xpd.bn tmain rmain tmain tmain )

* pad leakage over the SDO range and pad capacitance at 1 GHz
op
let supply = v(vcc)
let low = supply - 1.1
dc vpadc $&low $&supply 0.05
let pad_leak_ua = 1e6*vecmax(abs(i(vpadc)))
echo "pad_leak_ua = $&pad_leak_ua"
ac lin 1 1g 1g
let pad_cap_ff = 1e15*abs(imag(i(vpadc)))/(2*pi*1e9)
echo "pad_cap_ff = $&pad_cap_ff"

* high level over the supply range, static zero (mainn high)
dc vcc 2.375 2.625 0.125
let drop = v(vcc) - v(mainn)
let drop_change_mv = 1000*(drop[2] - drop[0])
echo "op_high_drop_change_mv = $&drop_change_mv"

foreach load 75 50
  if $load = 75
    alterparam cmain = 86
    alterparam rload = 75
    alterparam betacode = 92
    alterparam mode = 0
  else
    alterparam cmain = 127
    alterparam rload = 50
    alterparam betacode = 64
    alterparam mode = 1
  end

  * match code by bisection with main held at one, SDO above REP asking for a larger n
  alterparam hold = 1
  set nlo = 40
  set nhi = 255
  repeat 8
    let mid = floor(($nlo + $nhi)/2)
    set nmid = "$&mid"
    alterparam nterm = $nmid
    reset
    op
    let diff = v(sdo) - v(rep)
    if diff gt 0
      set nlo = $nmid
      set dlo = "$&diff"
    else
      set nhi = $nmid
      set dhi = "$&diff"
    end
  end
  let nmatch = $nlo + $dlo/($dlo - $dhi)
  let ncode = floor(nmatch + 0.5)
  echo "n_code_$load = $&ncode"
  alterparam nterm = $&ncode
  alterparam hold = 0
  reset
  tran 0.5p 2.4n

  * levels, edges and delay at op (mainp)
  meas tran op_high avg v(mainp) from=2.0n to=2.25n
  meas tran op_low avg v(mainp) from=1.6n to=1.85n
  let swing = op_high - op_low
  let o20 = op_low + 0.2*swing
  let o80 = op_low + 0.8*swing
  let vdiff = v(mainp) - v(mainn)
  let vin = v(dp) - v(dn)
  meas tran trise trig v(mainp) val=$&o20 rise=2 targ v(mainp) val=$&o80 rise=2
  meas tran tfall trig v(mainp) val=$&o80 fall=2 targ v(mainp) val=$&o20 fall=2
  meas tran tin when vin=0 rise=1 td=0.45n
  meas tran tout when vdiff=0 rise=1 td=0.49n
  meas tran tin_f when vin=0 fall=1 td=0.55n
  meas tran tout_f when vdiff=0 fall=1 td=0.59n
  meas tran icc avg i(vccp) from=0.4n to=2.3n
  meas tran vsup avg v(vccp) from=0.4n to=2.3n
  meas tran op_peak max v(mainp) from=0.3n to=2.3n
  meas tran stage_high avg v(sdo) from=1.6n to=1.85n
  meas tran stage_peak max v(sdo) from=0.3n to=2.3n

  * forward V_BC of the predriver pair and of the pad-side tap
  let window = time ge 0.3n
  let vbc_p = vecmax((v(xpd.bp) - v(mainn))*window)
  let vbc_n = vecmax((v(xpd.bn) - v(mainp))*window)
  let input_vbc_max = max(vbc_p, vbc_n)
  let tap_vbc_max = vecmax((v(mainp) - v(sdo))*window)

  * MOS drains and the tail stack
  let tmain_min = vecmin(v(tmain)*window + 10*(1 - window))
  let gate_drain_max = max(vecmax(v(xpd.gp)*window), vecmax(v(xpd.gn)*window))
  let tail_drain_max = vecmax(v(xpd.ta)*window)
  let stack_mid_max = vecmax(v(xpd.ts)*window)

  * largest V_CE of each HBT while it carries more than 1 uA
  let index = 0
  foreach name $hbt_names
    let index = index + 1
    set path = $hbt_paths[$&index]
    set model = $hbt_models[$&index]
    set collector = $hbt_collectors[$&index]
    set emitter = $hbt_emitters[$&index]
    let vce = vecmax((v($collector) - v($emitter))*(@q.{$path}.q{$model}[ic] gt 1u)*window)
    echo "vce_{$name}_v_$load = $&vce"
  end

  let op_drop = vsup - op_high
  let overshoot_mv = 1000*(op_peak - op_high)
  let stage_overshoot_mv = 1000*(stage_peak - stage_high)
  let swing_mv = 1000*swing
  let rise_ps = 1e12*trise
  let fall_ps = 1e12*tfall
  let delay_ps = 1e12*(tout - tin + tout_f - tin_f)/2
  let power_mw = -1000*icc*vsup
  echo "op_high_v_$load = $&op_high"
  echo "op_high_below_vcc_v_$load = $&op_drop"
  echo "swing_mv_$load = $&swing_mv"
  echo "overshoot_mv_$load = $&overshoot_mv"
  echo "stage_overshoot_mv_$load = $&stage_overshoot_mv"
  echo "rise_2080_ps_$load = $&rise_ps"
  echo "fall_2080_ps_$load = $&fall_ps"
  echo "delay_ps_$load = $&delay_ps"
  echo "power_mw_$load = $&power_mw"
  echo "input_vbc_max_v_$load = $&input_vbc_max"
  echo "tap_vbc_max_v_$load = $&tap_vbc_max"
  echo "tmain_min_v_$load = $&tmain_min"
  echo "input_drain_max_v_$load = $&gate_drain_max"
  echo "tail_drain_max_v_$load = $&tail_drain_max"
  echo "tail_stack_mid_max_v_$load = $&stack_mid_max"
end
.endc

.end
