Stage-side top-up against REP's time constant, at the match and at termination code 0, 75 ohm, FFE off

.include $ROOT/spice/pad_coil.spice

.param n0=56 lsb=125u rlsb=3.90625u iu=29.4u bleed=10u nfloor=64
.param rload=75 nterm=94 betacode=96 cmain=86 hold=1 state=1 acsdo=0 acrep=0
.param topup=1 crep_add=0 speed=1 grep=4m
.param nrep={max(floor(nterm+0.5), nfloor)}
.param ratio={n0/nrep+betacode/128}
.param rmain={speed*rlsb*floor(8*cmain*ratio+0.5)}

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* data: zeros to 1 ns, ones to 2.6 ns, zeros to 4.2 ns, or held at state
Vpat pat 0 dc 0 pwl(0 0 0.9875n 0 1.0125n 1 2.5875n 1 2.6125n 0)
Vhold hold 0 dc {hold}
Vstate statebit 0 dc {state}
Bbit bit 0 v=v(pat)*(1-v(hold))+v(statebit)*v(hold)

* tap streams at data level behind the 300 ohm cml_mux2 load, pre and post tails at zero
Bpre_p spre_p 0 v=v(vcc)-0.3*v(bit)
Bpre_n spre_n 0 v=v(vcc)-0.3+0.3*v(bit)
Bmain_p smain_p 0 v=v(vcc)-0.3+0.3*v(bit)
Bmain_n smain_n 0 v=v(vcc)-0.3*v(bit)
Bpost_p spost_p 0 v=v(vcc)-0.3*v(bit)
Bpost_n spost_n 0 v=v(vcc)-0.3+0.3*v(bit)
Rpre_p spre_p dpre_p 300
Rpre_n spre_n dpre_n 300
Rmain_p smain_p dmain_p 300
Rmain_n smain_n dmain_n 300
Rpost_p spost_p dpost_p 300
Rpost_n spost_n dpost_n 300

* predrivers, output stage, coil, pad
Xpdpre dpre_p dpre_n prep pren vcc 0 vbn predriver
Xpdmain dmain_p dmain_n mainp mainn vcc 0 vbn predriver
Xpdpost dpost_p dpost_n postp postn vcc 0 vbn predriver
Xdut prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tail75 tail50 sdo rep vcc 0 out_stage
Xcoil sdo pad 0 pad_coil
Xpad pad vcc 0 pad_esd

* stage-side top-up, its area scaled by topup
* The run without it opens the 1 mohm link, so the cmim keeps a valid size and its capacitance leaves SDO.
XCtop ctop 0 cap_cmim w={10e-6*sqrt(max(topup, 0.25))} l={10e-6*sqrt(max(topup, 0.25))} m=1
Rtop sdo ctop {topup > 0 ? 1e-3 : 1e12}

* REP made slower by added capacitance, or faster by a resistor to vcc
* The resistor adds (speed - 1) times REP's own conductance, and the replica and standing currents
* grow by speed, so REP keeps its levels and swing while its time constant falls by speed. A negative
* capacitance at REP, tried first, stopped the transient on its time step.
Cslow rep vcc {max(crep_add, 1e-18)}
Rfast rep vcc {speed > 1 ? 1/((speed - 1)*grep) : 1e12}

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

* tap and replica tails, main alone, with the drain capacitance of the real DACs
* The replica code uses the mode's floor, as the logic does, so code 0 keeps REP's swing.
Itpre tpre 0 0
Itmain tmain 0 {cmain*lsb}
Itpost tpost 0 0
Irpre rpre 0 0
Irmain rmain 0 {rmain}
Irpost rpost 0 0
Ctpre tpre 0 40f
Ctmain tmain 0 120f
Ctpost tpost 0 60f
Crpre rpre 0 15f
Crmain rmain 0 30f
Crpost rpost 0 20f

* termination tails: n units on the 75 ohm pair, the bleed on both
It75 tail75 0 {floor(nterm+0.5)*iu+bleed}
It50 tail50 0 {bleed}
Ct75 tail75 0 40f
Ct50 tail50 0 50f

* standing REP current, 7 I_u from cgm_bias and beta n I_u / 8 from zcode_dac, with their collectors
Istand rep 0 {speed*7*iu}
Irepsink rep 0 {speed*betacode/128*floor(nterm+0.5)*iu/8}
Cstand rep 0 10f
Crepsink rep 0 8f
Cfsdo sdo 0 3f
Cfrep rep 0 3f

* load to an AC ground at vcc, and the test currents
Rload pad far {rload}
Vfar far 0 dc {vcc}
Iac_sdo 0 sdo dc 0 ac {acsdo}
Iac_rep 0 rep dc 0 ac {acrep}

.save v(iu) v(sdo) v(pad) v(rep) v(tmain) @q.xdut.xq1.qnpn13g2[ic]

.control
set num_threads=1

* unit current at this corner
op
let iu_corner = 1e-6*v(iu)
set iu_amps = "$&iu_corner"
alterparam iu = $iu_amps
let iu_ua = v(iu)
echo "iu_ua = $&iu_ua"

* match code by bisection on the stage side at static ones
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
set ncode = "$&ncode"
echo "n_code = $ncode"

* REP's time constant as drawn, C at 1 GHz over G at 100 MHz
alterparam nterm = $ncode
alterparam acrep = 1
reset
ac lin 1 100meg 100meg
let grep = real(1/v(rep))
set grep = "$&grep"
reset
ac lin 1 1g 1g
let crep = imag(1/v(rep))/(2*pi*1e9)
set crep = "$&crep"
let tau_ps = 1e12*$crep/$grep
let crep_ff = 1e15*$crep
echo "rep_cap_1ghz_ff = $&crep_ff"
echo "rep_tau_ps = $&tau_ps"
alterparam acrep = 0
alterparam hold = 0

* edges at each REP time constant and top-up
* REP's time constant is in ps, with 1 for REP as drawn and 0 for the termination at code 0 with REP as
* drawn. Overshoot is the peak past the level that each run of bits settles to, the worse of both edges.
alterparam grep = $grep
foreach rep 10 15 1 30 45 0
  alterparam nterm = $ncode
  alterparam crep_add = 0
  alterparam speed = 1
  if $rep = 0
    alterparam nterm = 0
  end
  if $rep gt 1
    let target = $rep*1e-12
    let drawn = $crep/$grep
    if target lt drawn
      let speed = drawn/target
      alterparam speed = $&speed
    else
      let added = (target - drawn)*$grep
      alterparam crep_add = $&added
    end
  end
  foreach area 0 50 100 150
    alterparam topup = {$area/100}
    reset
    tran 0.5p 4.2n
    meas tran stage_low avg v(sdo) from=2.2n to=2.6n
    meas tran stage_high avg v(sdo) from=3.8n to=4.2n
    meas tran stage_min min v(sdo) from=1n to=2.6n
    meas tran stage_max max v(sdo) from=2.6n to=4.2n
    meas tran pad_low avg v(pad) from=2.2n to=2.6n
    meas tran pad_high avg v(pad) from=3.8n to=4.2n
    meas tran pad_min min v(pad) from=1n to=2.6n
    meas tran pad_max max v(pad) from=2.6n to=4.2n
    meas tran rep_low avg v(rep) from=2.2n to=2.6n
    meas tran rep_high avg v(rep) from=3.8n to=4.2n
    let r20 = rep_low + 0.2*(rep_high - rep_low)
    let r80 = rep_low + 0.8*(rep_high - rep_low)
    meas tran rep_rise trig v(rep) val=$&r20 rise=1 td=2.5n targ v(rep) val=$&r80 rise=1 td=2.5n
    let stage_fall = stage_low - stage_min
    let stage_rise = stage_max - stage_high
    let pad_fall = pad_low - pad_min
    let pad_rise = pad_max - pad_high
    let stage_os = 500*(stage_fall + stage_rise + abs(stage_fall - stage_rise))
    let pad_os = 500*(pad_fall + pad_rise + abs(pad_fall - pad_rise))
    let swing = 1000*(pad_high - pad_low)
    let rep_rise_ps = 1e12*rep_rise
    let window = time ge 0.2n
    let q1_vce = vecmax((v(sdo) - v(tmain))*(@q.xdut.xq1.qnpn13g2[ic] gt 1u)*window)
    set case = t{$area}_rep{$rep}
    if $rep = 1
      set case = t{$area}_drawn
    end
    if $rep = 0
      set case = t{$area}_code0
    end
    echo "stage_overshoot_mv_$case = $&stage_os"
    echo "pad_overshoot_mv_$case = $&pad_os"
    echo "pad_swing_mv_$case = $&swing"
    echo "rep_rise_ps_$case = $&rep_rise_ps"
    echo "q1_vce_v_$case = $&q1_vce"
  end
end
.endc

.end
