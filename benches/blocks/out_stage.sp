out_stage block bench: three predrivers, coil, pad, load, termination pairs at both loads
.include $ROOT/spice/pad_coil.spice

.param n0=56 lsb=125u rlsb=3.90625u iu=29.4u bleed=10u
.param mode=0 rload=75 nterm=108 betacode=89
.param cmain=86 cpre=0 cpost=0
.param hold=0 spre=1 smain=1 spost=1 vstep=0 vwave=0 acsdo=0 acrep=0
.param ratio={n0/floor(nterm+0.5)+betacode/128}
.param rmain={rlsb*floor(8*cmain*ratio+0.5)}
.param rpre={rlsb*floor(8*cpre*ratio+0.5)}
.param rpost={rlsb*floor(8*cpost*ratio+0.5)}

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* data: 64 bits at 10 Gb/s, main one UI behind pre and post one UI behind main
Vpat0 pat0 0 dc 0 pwl(0p 0 1587.5p 0 1612.5p 1 3187.5p 1 3212.5p 0 3287.5p 0 3312.5p 1 3387.5p 1 3412.5p 0 3487.5p 0 3512.5p 1 3687.5p 1 3712.5p 0 3887.5p 0 3912.5p 1 4187.5p 1 4212.5p 0 4487.5p 0 4512.5p 1 4587.5p 1 4612.5p 0 4987.5p 0 5012.5p 1 5387.5p 1 5412.5p 0 5487.5p 0 5512.5p 1 5587.5p 1 5612.5p 0 5787.5p 0 5812.5p 1 5887.5p 1 5912.5p 0 5987.5p 0 6012.5p 1 6187.5p 1 6212.5p 0 6287.5p 0 6312.5p 1)
Vpat1 pat1 0 dc 0 pwl(0p 0 1587.5p 0 1612.5p 1 3187.5p 1 3212.5p 0 3287.5p 0 3312.5p 1 3387.5p 1 3412.5p 0 3487.5p 0 3512.5p 1 3687.5p 1 3712.5p 0 3887.5p 0 3912.5p 1 4187.5p 1 4212.5p 0 4487.5p 0 4512.5p 1 4587.5p 1 4612.5p 0 4987.5p 0 5012.5p 1 5387.5p 1 5412.5p 0 5487.5p 0 5512.5p 1 5587.5p 1 5612.5p 0 5787.5p 0 5812.5p 1 5887.5p 1 5912.5p 0 5987.5p 0 6012.5p 1 6187.5p 1 6212.5p 0 6287.5p 0 6312.5p 1) td=100p
Vpat2 pat2 0 dc 0 pwl(0p 0 1587.5p 0 1612.5p 1 3187.5p 1 3212.5p 0 3287.5p 0 3312.5p 1 3387.5p 1 3412.5p 0 3487.5p 0 3512.5p 1 3687.5p 1 3712.5p 0 3887.5p 0 3912.5p 1 4187.5p 1 4212.5p 0 4487.5p 0 4512.5p 1 4587.5p 1 4612.5p 0 4987.5p 0 5012.5p 1 5387.5p 1 5412.5p 0 5487.5p 0 5512.5p 1 5587.5p 1 5612.5p 0 5787.5p 0 5812.5p 1 5887.5p 1 5912.5p 0 5987.5p 0 6012.5p 1 6187.5p 1 6212.5p 0 6287.5p 0 6312.5p 1) td=200p

* bits: the pattern, or each tap held static for the AC, wave and stack runs
Vhold hold 0 dc {hold}
Vspre statpre 0 dc {spre}
Vsmain statmain 0 dc {smain}
Vspost statpost 0 dc {spost}
Bbit0 bit0 0 v=v(pat0)*(1-v(hold))+v(statpre)*v(hold)
Bbit1 bit1 0 v=v(pat1)*(1-v(hold))+v(statmain)*v(hold)
Bbit2 bit2 0 v=v(pat2)*(1-v(hold))+v(statpost)*v(hold)

* tap streams at data level behind the 300 ohm cml_mux2 load
Bpre_p spre_p 0 v=v(vcc)-0.3*v(bit0)
Bpre_n spre_n 0 v=v(vcc)-0.3+0.3*v(bit0)
Bmain_p smain_p 0 v=v(vcc)-0.3+0.3*v(bit1)
Bmain_n smain_n 0 v=v(vcc)-0.3*v(bit1)
Bpost_p spost_p 0 v=v(vcc)-0.3*v(bit2)
Bpost_n spost_n 0 v=v(vcc)-0.3+0.3*v(bit2)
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
XCtop sdo 0 cap_cmim w=10e-6 l=10e-6 m=1 $ stage-side top-up of tx_driver
Xpad pad vcc 0 pad_esd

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

* tap and replica tails, with the drain capacitance of the real DACs
Itpre tpre 0 {cpre*lsb}
Itmain tmain 0 {cmain*lsb}
Itpost tpost 0 {cpost*lsb}
Irpre rpre 0 {rpre}
Irmain rmain 0 {rmain}
Irpost rpost 0 {rpost}
Ctpre tpre 0 40f
Ctmain tmain 0 120f
Ctpost tpost 0 60f
Crpre rpre 0 15f
Crmain rmain 0 30f
Crpost rpost 0 20f

* termination tails: the mode's pair gets n units, and both carry the bleed
It75 tail75 0 {(1-mode)*floor(nterm+0.5)*iu+bleed}
It50 tail50 0 {mode*floor(nterm+0.5)*iu+bleed}
Ct75 tail75 0 40f
Ct50 tail50 0 50f

* standing REP current, 7 I_u from cgm_bias and beta n I_u / 8 from zcode_dac, with their collectors
Istand rep 0 {7*iu}
Irepsink rep 0 {betacode/128*floor(nterm+0.5)*iu/8}
Cstand rep 0 10f
Crepsink rep 0 8f
Cfsdo pad 0 3f
Cfrep rep 0 3f

* load to vcc through the far-end source, which also steps by twice a wave
Rload pad far {rload}
Vfar far 0 dc {vcc+vwave} pwl(0 {vcc} 1n {vcc} 1.03n {vcc+vstep})
Iac_sdo 0 pad dc 0 ac {acsdo}
Iac_rep 0 rep dc 0 ac {acrep}

.save all
.save @q.xpdpre.xq1.qnpn13g2[ic] @q.xpdpre.xq2.qnpn13g2[ic] @q.xpdpre.xq3.qnpn13g2[ic] @q.xpdpre.xq4.qnpn13g2[ic]
.save @q.xpdmain.xq1.qnpn13g2[ic] @q.xpdmain.xq2.qnpn13g2[ic] @q.xpdmain.xq3.qnpn13g2[ic] @q.xpdmain.xq4.qnpn13g2[ic]
.save @q.xpdpost.xq1.qnpn13g2[ic] @q.xpdpost.xq2.qnpn13g2[ic] @q.xpdpost.xq3.qnpn13g2[ic] @q.xpdpost.xq4.qnpn13g2[ic]
.save @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq4.qnpn13g2[ic] @q.xdut.xq6.qnpn13g2[ic] @q.xdut.xq8.qnpn13g2[ic]
.save @q.xdut.xq10.qnpn13g2[ic] @q.xdut.xq12.qnpn13g2[ic]
.save @q.xdut.xq2.qnpn13g2v[ic] @q.xdut.xq3.qnpn13g2v[ic] @q.xdut.xq5.qnpn13g2v[ic] @q.xdut.xq7.qnpn13g2v[ic]
.save @q.xdut.xq9.qnpn13g2v[ic] @q.xdut.xq11.qnpn13g2v[ic] @q.xdut.xq13.qnpn13g2v[ic] @q.xdut.xq14.qnpn13g2v[ic]
.save @q.xdut.xq15.qnpn13g2v[ic] @q.xdut.xq16.qnpn13g2v[ic] @q.xdut.xq17.qnpn13g2v[ic]

.control
set num_threads=1

* unit current at this corner
op
let iu_corner = 1e-6*v(iu)
set iu_amps = "$&iu_corner"
alterparam iu = $iu_amps
let iu_ua = v(iu)
echo "iu_ua = $&iu_ua"

* HBTs of the safe-operating count: path, model, collector, emitter
set hbt_paths = ( xpdpre.xq1 xpdpre.xq2 xpdpre.xq3 xpdpre.xq4 xpdmain.xq1 xpdmain.xq2 xpdmain.xq3 xpdmain.xq4 xpdpost.xq1 xpdpost.xq2 xpdpost.xq3 xpdpost.xq4 xdut.xq1 xdut.xq4 xdut.xq6 xdut.xq8 xdut.xq10 xdut.xq12 xdut.xq2 xdut.xq3 xdut.xq5 xdut.xq7 xdut.xq9 xdut.xq11 xdut.xq13 xdut.xq14 xdut.xq15 xdut.xq16 xdut.xq17 )
set hbt_models = ( npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2 npn13g2v npn13g2v npn13g2v npn13g2v npn13g2v npn13g2v npn13g2v npn13g2v npn13g2v npn13g2v npn13g2v )
set hbt_limits = ( 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 1.6 2.2 2.2 2.2 2.2 2.2 2.2 2.2 2.2 2.2 2.2 2.2 )
set hbt_collectors = ( pren prep vcc vcc mainn mainp vcc vcc postn postp vcc vcc sdo sdo sdo rep rep rep vcc vcc vcc vcc vcc vcc vcc sdo vcc sdo vcc )
set hbt_emitters = ( xpdpre.ta xpdpre.ta xpdpre.bp xpdpre.bn xpdmain.ta xpdmain.ta xpdmain.bp xpdmain.bn xpdpost.ta xpdpost.ta xpdpost.bp xpdpost.bn tmain tpre tpost rmain rpre rpost tmain tmain tpre tpost rmain rpre rpost xdut.e75s xdut.e75r xdut.e50s xdut.e50r )
set hbt_names = ( pre_q1 pre_q2 pre_q3 pre_q4 main_q1 main_q2 main_q3 main_q4 post_q1 post_q2 post_q3 post_q4 q1 q4 q6 q8 q10 q12 q2 q3 q5 q7 q9 q11 q13 q14 q15 q16 q17 )
set vce_list = ( )
foreach name $hbt_names
  set vce_list = ( $vce_list 0 )
end

foreach load 75 50
  if $load = 75
    alterparam mode = 0
    alterparam rload = 75
    set beta = 96
    set peak_main = 66
    set peak_post = 30
    set ffe_off_main = 86
  else
    alterparam mode = 1
    alterparam rload = 50
    set beta = 64
    set peak_main = 99
    set peak_post = 45
    set ffe_off_main = 127
  end
  alterparam cmain = $ffe_off_main
  alterparam cpre = 0
  alterparam cpost = 0
  alterparam hold = 1
  alterparam smain = 1
  alterparam spre = 1
  alterparam spost = 1

  * beta fit at this corner: two trial codes and a secant step, each at its own match code
  foreach trial 1 2 3
    if $trial = 1
      let beta_trial = $beta
    end
    if $trial = 2
      let beta_trial = $beta + 6
    end
    if $trial = 3
      let beta_trial = $beta_2 + ($load - $z_2)*($beta_2 - $beta_1)/($z_2 - $z_1)
    end
    set beta_$trial = "$&beta_trial"
    alterparam betacode = $&beta_trial

    * match code by bisection on the stage side of the coil, where the calibration path taps; SDO above REP asks for a larger n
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
    set ncode_$trial = "$&ncode"
    set nmatch_$trial = "$&nmatch"
    alterparam nterm = $&ncode
    alterparam acsdo = 1
    reset
    ac lin 1 100meg 100meg
    let zfit = real(1/(1/v(pad) - 1/$load))
    set z_$trial = "$&zfit"
    alterparam acsdo = 0
  end
  let beta_fit = $beta_3 + ($load - $z_3)*($beta_3 - $beta_2)/($z_3 - $z_2)
  echo "beta_fit_code_$load = $&beta_fit"
  echo "n_match_$load = $nmatch_1"
  echo "n_code_$load = $ncode_1"
  let tail_ma = $ncode_1*$iu_amps*1000
  echo "tail_ma_$load = $&tail_ma"
  alterparam betacode = $beta
  alterparam nterm = $ncode_1
  alterparam acsdo = 1

  * Z_out at 100 MHz and return loss to 5 GHz, both static states
  set rl_worst = 100
  set zerr_worst = 0
  foreach state 1 0
    alterparam smain = $state
    alterparam spre = $state
    alterparam spost = $state
    reset
    ac lin 500 10meg 5g
    let zout = 1/(1/v(pad) - 1/$load)
    let rloss = -db((zout - $load)/(zout + $load))
    let zmag = mag(zout)
    meas ac z100 find zmag at=100meg
    meas ac rlmin min rloss
    let ypad = imag(1/v(pad))
    meas ac cpad find ypad at=5g
    let cpad_ff = 1e15*cpad/(2*pi*5e9)
    echo "zout_{$state}_$load = $&z100"
    echo "pad_cap_5ghz_ff_{$state}_$load = $&cpad_ff"
    let zerr = 100*abs(z100/$load - 1)
    if zerr gt $zerr_worst
      set zerr_worst = "$&zerr"
    end
    if rlmin lt $rl_worst
      set rl_worst = "$&rlmin"
    end
  end
  echo "zout_error_pct_$load = $zerr_worst"
  echo "return_loss_db_$load = $rl_worst"

  * REP capacitance, static ones
  alterparam smain = 1
  alterparam spre = 1
  alterparam spost = 1
  alterparam acsdo = 0
  alterparam acrep = 1
  reset
  ac lin 1 1g 1g
  let crep_ff = 1e15*imag(1/v(rep))/(2*pi*1e9)
  echo "rep_cap_1ghz_ff_$load = $&crep_ff"
  alterparam acrep = 0

  * 150 mV wave from the cable
  * The far end steps by twice the wave, so a matched pad moves by the wave alone.
  set wave_worst = 100
  foreach state 1 0
    alterparam smain = $state
    alterparam spre = $state
    alterparam spost = $state
    foreach sign 1 -1
      alterparam vstep = {0.3*$sign}
      reset
      tran 1p 1.6n
      meas tran vbefore avg v(pad) from=0.8n to=1n
      meas tran vafter avg v(pad) from=1.4n to=1.6n
      let gamma = abs(2*(vafter - vbefore)/(0.3*$sign) - 1)
      let wave_rl = -20*log10(gamma)
      if wave_rl lt $wave_worst
        set wave_worst = "$&wave_rl"
      end
    end
  end
  alterparam vstep = 0
  echo "wave_return_loss_db_$load = $wave_worst"

  * stack rule: FFE peak held static, a 150 mV wave pulling SDO down
  alterparam smain = 1
  alterparam spost = 0
  alterparam spre = 1
  alterparam cmain = $peak_main
  alterparam cpost = $peak_post
  alterparam vwave = -0.3
  reset
  op
  if $load = 75
    let tail_low = v(tail75)
  else
    let tail_low = v(tail50)
  end
  let stack_margin_mv = 1000*(tail_low - 0.35)
  let rep_low = v(rep)
  let sdo_low = v(sdo)
  let pad_low = v(pad)
  echo "stack_rep_v_$load = $&rep_low"
  echo "stack_sdo_v_$load = $&sdo_low"
  echo "stack_pad_v_$load = $&pad_low"
  echo "stack_tail_v_$load = $&tail_low"
  echo "stack_margin_mv_$load = $&stack_margin_mv"
  alterparam vwave = 0

  * transients at the match, FFE off and FFE on
  alterparam hold = 0
  foreach ffe 0 1
    if $ffe = 0
      alterparam cmain = $ffe_off_main
      alterparam cpost = 0
    else
      alterparam cmain = $peak_main
      alterparam cpost = $peak_post
    end
    reset
    tran 0.5p 6.6n
    let window = time ge 0.2n
    if $ffe = 0
      meas tran sdo_zero avg v(pad) from=0.9n to=1.7n
      meas tran sdo_one avg v(pad) from=2.5n to=3.3n
      meas tran rep_zero avg v(rep) from=0.9n to=1.7n
      meas tran rep_one avg v(rep) from=2.5n to=3.3n
      let swing = sdo_zero - sdo_one
      let rswing = rep_zero - rep_one
      let s20 = sdo_one + 0.2*swing
      let s80 = sdo_one + 0.8*swing
      let r20 = rep_one + 0.2*rswing
      let r80 = rep_one + 0.8*rswing
      meas tran tf_sdo trig v(pad) val=$&s80 fall=1 td=1.6n targ v(pad) val=$&s20 fall=1 td=1.6n
      meas tran tr_sdo trig v(pad) val=$&s20 rise=1 td=3.2n targ v(pad) val=$&s80 rise=1 td=3.2n
      meas tran tf_rep trig v(rep) val=$&r80 fall=1 td=1.6n targ v(rep) val=$&r20 fall=1 td=1.6n
      meas tran tr_rep trig v(rep) val=$&r20 rise=1 td=3.2n targ v(rep) val=$&r80 rise=1 td=3.2n
      let launch_mvpp = 1000*swing
      let sdo_rise_ps = 1e12*tr_sdo
      let sdo_fall_ps = 1e12*tf_sdo
      let rep_rise_ps = 1e12*tr_rep
      let rep_fall_ps = 1e12*tf_rep
      let sdo_minus_rep_mv = 1000*(sdo_one - rep_one)
      echo "launch_mvpp_$load = $&launch_mvpp"
      echo "sdo_high_v_$load = $&sdo_zero"
      echo "sdo_low_v_$load = $&sdo_one"
      echo "sdo_minus_rep_ones_mv_$load = $&sdo_minus_rep_mv"
      echo "sdo_rise_ps_$load = $&sdo_rise_ps"
      echo "sdo_fall_ps_$load = $&sdo_fall_ps"
      echo "rep_rise_ps_$load = $&rep_rise_ps"
      echo "rep_fall_ps_$load = $&rep_fall_ps"
    else
      meas tran ffe_hi max v(pad) from=3.3n to=6.5n
      meas tran ffe_lo min v(pad) from=3.3n to=6.5n
      let ffe_peak_mvpp = 1000*(ffe_hi - ffe_lo)
      echo "ffe_peak_mvpp_$load = $&ffe_peak_mvpp"
      echo "ffe_sdo_low_v_$load = $&ffe_lo"
      if $load = 75
        meas tran tail_min min v(tail75) from=0.2n to=6.6n
      else
        meas tran tail_min min v(tail50) from=0.2n to=6.6n
      end
      echo "ffe_tail_low_v_$load = $&tail_min"
    end

    * largest V_CE of every HBT while it carries more than 1 uA
    let index = 0
    set new_list = ( )
    foreach name $hbt_names
      let index = index + 1
      set path = $hbt_paths[$&index]
      set model = $hbt_models[$&index]
      set collector = $hbt_collectors[$&index]
      set emitter = $hbt_emitters[$&index]
      let vce = vecmax((v($collector)-v($emitter))*(@q.{$path}.q{$model}[ic] gt 1u)*window)
      let vce_old = $vce_list[$&index]
      if vce lt vce_old
        let vce = vce_old
      end
      set new_list = ( $new_list "$&vce" )
    end
    set vce_list = ( $new_list )
  end
end

* safe-operating summary over both loads, FFE off and on
let over = 0
let vce_npn13g2 = 0
let vce_npn13g2v = 0
let index = 0
foreach name $hbt_names
  let index = index + 1
  let vce = $vce_list[$&index]
  let limit = $hbt_limits[$&index]
  echo "vce_{$name}_v = $&vce"
  if limit lt 2
    if vce gt vce_npn13g2
      let vce_npn13g2 = vce
    end
  else
    if vce gt vce_npn13g2v
      let vce_npn13g2v = vce
    end
  end
  if vce gt limit
    let over = over + 1
  end
end
echo "vce_npn13g2_max_v = $&vce_npn13g2"
echo "vce_npn13g2v_max_v = $&vce_npn13g2v"
echo "soa_violations = $&over"

.endc

.end
