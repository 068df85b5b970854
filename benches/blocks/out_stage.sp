out_stage block bench: three predrivers, pad, 75 ohm load, ideal tail sinks

.param n0=128 lsb=125u rlsb=3.90625u iu=12.9u
.param nterm=107 delta=0 rload=75
.param cmain=86 cpre=0 cpost=0
.param rmain={rlsb*floor(8*cmain*n0/nterm+0.5)}
.param rpre={rlsb*floor(8*cpre*n0/nterm+0.5)}
.param rpost={rlsb*floor(8*cpost*n0/nterm+0.5)}
.param vstep=0 hold=0 state=1

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* data: 64 bits at 10 Gb/s, main one UI behind pre and post one UI behind main
Vpat0 pat0 0 dc 0 pwl(0p 0 1587.5p 0 1612.5p 1 3187.5p 1 3212.5p 0 3287.5p 0 3312.5p 1 3387.5p 1 3412.5p 0 3487.5p 0 3512.5p 1 3687.5p 1 3712.5p 0 3887.5p 0 3912.5p 1 4187.5p 1 4212.5p 0 4487.5p 0 4512.5p 1 4587.5p 1 4612.5p 0 4987.5p 0 5012.5p 1 5387.5p 1 5412.5p 0 5487.5p 0 5512.5p 1 5587.5p 1 5612.5p 0 5787.5p 0 5812.5p 1 5887.5p 1 5912.5p 0 5987.5p 0 6012.5p 1 6187.5p 1 6212.5p 0 6287.5p 0 6312.5p 1)
Vpat1 pat1 0 dc 0 pwl(0p 0 1587.5p 0 1612.5p 1 3187.5p 1 3212.5p 0 3287.5p 0 3312.5p 1 3387.5p 1 3412.5p 0 3487.5p 0 3512.5p 1 3687.5p 1 3712.5p 0 3887.5p 0 3912.5p 1 4187.5p 1 4212.5p 0 4487.5p 0 4512.5p 1 4587.5p 1 4612.5p 0 4987.5p 0 5012.5p 1 5387.5p 1 5412.5p 0 5487.5p 0 5512.5p 1 5587.5p 1 5612.5p 0 5787.5p 0 5812.5p 1 5887.5p 1 5912.5p 0 5987.5p 0 6012.5p 1 6187.5p 1 6212.5p 0 6287.5p 0 6312.5p 1) td=100p
Vpat2 pat2 0 dc 0 pwl(0p 0 1587.5p 0 1612.5p 1 3187.5p 1 3212.5p 0 3287.5p 0 3312.5p 1 3387.5p 1 3412.5p 0 3487.5p 0 3512.5p 1 3687.5p 1 3712.5p 0 3887.5p 0 3912.5p 1 4187.5p 1 4212.5p 0 4487.5p 0 4512.5p 1 4587.5p 1 4612.5p 0 4987.5p 0 5012.5p 1 5387.5p 1 5412.5p 0 5487.5p 0 5512.5p 1 5587.5p 1 5612.5p 0 5787.5p 0 5812.5p 1 5887.5p 1 5912.5p 0 5987.5p 0 6012.5p 1 6187.5p 1 6212.5p 0 6287.5p 0 6312.5p 1) td=200p

* bit selection: the pattern, or a static state for the AC and reflection runs
Vhold hold 0 dc {hold}
Vstat stat 0 dc {state}
Bbit0 bit0 0 v=v(pat0)*(1-v(hold))+v(stat)*v(hold)
Bbit1 bit1 0 v=v(pat1)*(1-v(hold))+v(stat)*v(hold)
Bbit2 bit2 0 v=v(pat2)*(1-v(hold))+v(stat)*v(hold)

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

* predrivers and output stage
Xpdpre dpre_p dpre_n prep pren vcc 0 vbn predriver
Xpdmain dmain_p dmain_n mainp mainn vcc 0 vbn predriver
Xpdpost dpost_p dpost_n postp postn vcc 0 vbn predriver
Xdut prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tterm sdo rep vcc 0 out_stage
Xpad sdo vcc 0 pad_esd

* constant-gm unit current, I_u = V_T ln 8 / R_ptat, 12.9 uA at typ (node iu in uA)
* R_ptat is an rppd of the R_rep family, so the unit tracks temperature and the res corner as cgm_bias
* does. The first op reads it into the parameter iu, because a B-source tail stops source stepping.
Vptat ptat 0 1
XRptat ptat 0 0 rppd w=4e-6 l=63.55e-6 b=0 m=1
Biu iu 0 v=1e6*1.380649e-23*(temper+273.15)/1.602177e-19*log(8)*abs(i(Vptat))

* tail sinks, with the drain capacitance of the real DACs and mirror
Itpre tpre 0 {cpre*lsb}
Itmain tmain 0 {cmain*lsb}
Itpost tpost 0 {cpost*lsb}
Irpre rpre 0 {rpre}
Irmain rmain 0 {rmain}
Irpost rpost 0 {rpost}
Itterm tterm 0 {(nterm+delta)*iu}
Istand rep 0 {16*iu}
Ctpre tpre 0 40f
Ctmain tmain 0 120f
Ctpost tpost 0 60f
Crpre rpre 0 15f
Crmain rmain 0 30f
Crpost rpost 0 20f
Ctterm tterm 0 30f

* standing sink collector and filter taps
Cstand rep 0 10f
Cfsdo sdo 0 3f
Cfrep rep 0 3f

* load to vcc through the far-end source
Rload sdo far {rload}
Vfar far 0 dc {vcc} pwl(0 {vcc} 1n {vcc} 1.03n {vcc+vstep})
Iac 0 sdo dc 0 ac 1

* collector currents for the safe-operating check
.save all
.save @q.xpdpre.xq1.qnpn13g2[ic] @q.xpdpre.xq2.qnpn13g2[ic] @q.xpdpre.xq3.qnpn13g2[ic] @q.xpdpre.xq4.qnpn13g2[ic]
.save @q.xpdmain.xq1.qnpn13g2[ic] @q.xpdmain.xq2.qnpn13g2[ic] @q.xpdmain.xq3.qnpn13g2[ic] @q.xpdmain.xq4.qnpn13g2[ic]
.save @q.xpdpost.xq1.qnpn13g2[ic] @q.xpdpost.xq2.qnpn13g2[ic] @q.xpdpost.xq3.qnpn13g2[ic] @q.xpdpost.xq4.qnpn13g2[ic]
.save @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq3.qnpn13g2[ic] @q.xdut.xq5.qnpn13g2[ic]
.save @q.xdut.xq7.qnpn13g2[ic] @q.xdut.xq9.qnpn13g2[ic] @q.xdut.xq11.qnpn13g2[ic] @q.xdut.xq4.qnpn13g2v[ic]
.save @q.xdut.xq6.qnpn13g2v[ic] @q.xdut.xq8.qnpn13g2v[ic] @q.xdut.xq10.qnpn13g2v[ic] @q.xdut.xq12.qnpn13g2v[ic]
.save @q.xdut.xq13.qnpn13g2v[ic] @q.xdut.xq14.qnpn13g2v[ic]

.control

* unit current at this corner
op
let iu_corner = 1e-6*v(iu)
alterparam iu = $&iu_corner
let iu_ua = v(iu)
echo "iu_ua = $&iu_ua"

* termination code where sdo meets rep, static ones
alterparam hold = 1
alterparam state = 1
foreach case 75 50
  if $case = 75
    alterparam rload = 75
    alterparam cmain = 86
  else
    alterparam rload = 50
    alterparam cmain = 127
  end
  set nlo = 64
  set nhi = 320
  repeat 8
    let mid = floor(($nlo + $nhi)/2)
    set nmid = "$&mid"
    alterparam nterm = $nmid
    reset
    op
    let diff = v(sdo) - v(rep)
    if diff > 0
      set nlo = $nmid
      set dlo = "$&diff"
    else
      set nhi = $nmid
      set dhi = "$&diff"
    end
  end
  let nmatch = $nlo + $dlo/($dlo - $dhi)
  echo "n_match_$case = $&nmatch"
  let ncode = floor(nmatch + 0.5)
  if $case = 75
    set n75 = "$&ncode"
  else
    set n50 = "$&ncode"
  end
end
echo "n_code_75 = $n75"
echo "n_code_50 = $n50"
alterparam rload = 75
alterparam cmain = 86
alterparam nterm = $n75
alterparam hold = 0
reset

* transients at the matched code, FFE off and then FFE on (68, 8 and 30 codes)
foreach ffe 0 1
  if $ffe = 0
    set mode = off
  else
    set mode = on
    alterparam cmain = 68
    alterparam cpre = 8
    alterparam cpost = 30
  end
  reset
  tran 0.5p 6.6n
  if $ffe = 0
    meas tran sdo_zero avg v(sdo) from=0.9n to=1.7n
    meas tran sdo_one avg v(sdo) from=2.5n to=3.3n
    meas tran rep_zero avg v(rep) from=0.9n to=1.7n
    meas tran rep_one avg v(rep) from=2.5n to=3.3n
    meas tran tmain_one avg v(tmain) from=2.5n to=3.3n
    let vce_q2 = v(xdut.dmain) - v(tmain)
    let vce_q14 = v(vcc) - v(tterm)
    meas tran vce_q2_zero avg vce_q2 from=0.9n to=1.7n
    meas tran vce_q14_one avg vce_q14 from=2.5n to=3.3n
    let swing = sdo_zero - sdo_one
    let rswing = rep_zero - rep_one
    let s10 = sdo_one + 0.1*swing
    let s20 = sdo_one + 0.2*swing
    let s80 = sdo_one + 0.8*swing
    let s90 = sdo_one + 0.9*swing
    let r20 = rep_one + 0.2*rswing
    let r80 = rep_one + 0.8*rswing
    meas tran tf_sdo trig v(sdo) val=$&s80 fall=1 td=1.6n targ v(sdo) val=$&s20 fall=1 td=1.6n
    meas tran tr_sdo trig v(sdo) val=$&s20 rise=1 td=3.2n targ v(sdo) val=$&s80 rise=1 td=3.2n
    meas tran tf_rep trig v(rep) val=$&r80 fall=1 td=1.6n targ v(rep) val=$&r20 fall=1 td=1.6n
    meas tran tr_rep trig v(rep) val=$&r20 rise=1 td=3.2n targ v(rep) val=$&r80 rise=1 td=3.2n
    meas tran tf90_sdo trig v(sdo) val=$&s90 fall=1 td=1.6n targ v(sdo) val=$&s10 fall=1 td=1.6n
    meas tran tr90_sdo trig v(sdo) val=$&s10 rise=1 td=3.2n targ v(sdo) val=$&s90 rise=1 td=3.2n
    let launch_mvpp = 1000*swing
    let sdo_minus_rep_zeros_mv = 1000*(sdo_zero - rep_zero)
    let sdo_minus_rep_ones_mv = 1000*(sdo_one - rep_one)
    let sdo_rise_2080_ps = 1e12*tr_sdo
    let sdo_fall_2080_ps = 1e12*tf_sdo
    let rep_rise_2080_ps = 1e12*tr_rep
    let rep_fall_2080_ps = 1e12*tf_rep
    let sdo_rise_1090_ps = 1e12*tr90_sdo
    let sdo_fall_1090_ps = 1e12*tf90_sdo
    echo "sdo_high_v = $&sdo_zero"
    echo "sdo_low_v = $&sdo_one"
    echo "launch_mvpp = $&launch_mvpp"
    echo "sdo_minus_rep_zeros_mv = $&sdo_minus_rep_zeros_mv"
    echo "sdo_minus_rep_ones_mv = $&sdo_minus_rep_ones_mv"
    echo "sdo_rise_2080_ps = $&sdo_rise_2080_ps"
    echo "sdo_fall_2080_ps = $&sdo_fall_2080_ps"
    echo "rep_rise_2080_ps = $&rep_rise_2080_ps"
    echo "rep_fall_2080_ps = $&rep_fall_2080_ps"
    echo "sdo_rise_1090_ps = $&sdo_rise_1090_ps"
    echo "sdo_fall_1090_ps = $&sdo_fall_1090_ps"
    echo "tmain_ones_v = $&tmain_one"
    echo "vce_q2_zeros_v = $&vce_q2_zero"
    echo "vce_q14_ones_v = $&vce_q14_one"
  else
    meas tran ffe_hi max v(sdo) from=3.3n to=6.5n
    meas tran ffe_lo min v(sdo) from=3.3n to=6.5n
    meas tran ffe_zero avg v(sdo) from=0.9n to=1.7n
    meas tran ffe_one avg v(sdo) from=2.5n to=3.3n
    meas tran ffe_tail min v(tmain) from=3.3n to=6.5n
    meas tran ffe_tterm min v(tterm) from=3.3n to=6.5n
    let ffe_peak_mvpp = 1000*(ffe_hi - ffe_lo)
    let ffe_static_mvpp = 1000*(ffe_zero - ffe_one)
    echo "ffe_peak_mvpp = $&ffe_peak_mvpp"
    echo "ffe_static_mvpp = $&ffe_static_mvpp"
    echo "ffe_sdo_min_v = $&ffe_lo"
    echo "ffe_tmain_min_v = $&ffe_tail"
    echo "ffe_tterm_min_v = $&ffe_tterm"
  end

  * worst V_CE of every HBT while its collector carries more than 1 uA
  let window = time ge 0.2n
  let vce_predriver = 0
  let drain_predriver = vecmax(v(vbn))
  foreach tap pre main post
    let vce1 = vecmax((v({$tap}n)-v(xpd{$tap}.ta))*(@q.xpd{$tap}.xq1.qnpn13g2[ic] gt 1u)*window)
    let vce2 = vecmax((v({$tap}p)-v(xpd{$tap}.ta))*(@q.xpd{$tap}.xq2.qnpn13g2[ic] gt 1u)*window)
    let vce3 = vecmax((v(vcc)-v(xpd{$tap}.bp))*(@q.xpd{$tap}.xq3.qnpn13g2[ic] gt 1u)*window)
    let vce4 = vecmax((v(vcc)-v(xpd{$tap}.bn))*(@q.xpd{$tap}.xq4.qnpn13g2[ic] gt 1u)*window)
    compose vce_all values $&vce_predriver $&vce1 $&vce2 $&vce3 $&vce4
    let vce_predriver = vecmax(vce_all)
    let drain1 = vecmax(v(xpd{$tap}.ta)*window)
    let drain2 = vecmax(v(xpd{$tap}.gp)*window)
    let drain3 = vecmax(v(xpd{$tap}.gn)*window)
    compose drain_all values $&drain_predriver $&drain1 $&drain2 $&drain3
    let drain_predriver = vecmax(drain_all)
  end
  echo "vce_predriver_max_v_{$mode} = $&vce_predriver"
  echo "predriver_drain_max_v_{$mode} = $&drain_predriver"

  set devices = ( q1 q2 q3 q5 q7 q9 q11 )
  set collectors = ( sdo xdut.dmain sdo sdo rep rep rep )
  set emitters = ( tmain tmain tpre tpost rmain rpre rpost )
  let index = 0
  let vce_taps = 0
  foreach device $devices
    let index = index + 1
    set collector = $collectors[$&index]
    set emitter = $emitters[$&index]
    let vce = vecmax((v($collector)-v($emitter))*(@q.xdut.x{$device}.qnpn13g2[ic] gt 1u)*window)
    echo "vce_{$device}_v_{$mode} = $&vce"
    compose vce_all values $&vce_taps $&vce
    let vce_taps = vecmax(vce_all)
  end
  echo "vce_taps_max_v_{$mode} = $&vce_taps"

  set devices = ( q4 q6 q8 q10 q12 q13 q14 )
  set collectors = ( vcc vcc vcc vcc vcc sdo vcc )
  set emitters = ( tpre tpost rmain rpre rpost tterm tterm )
  let index = 0
  let vce_wide = 0
  foreach device $devices
    let index = index + 1
    set collector = $collectors[$&index]
    set emitter = $emitters[$&index]
    let vce = vecmax((v($collector)-v($emitter))*(@q.xdut.x{$device}.qnpn13g2v[ic] gt 1u)*window)
    compose vce_all values $&vce_wide $&vce
    let vce_wide = vecmax(vce_all)
  end
  echo "vce_npn13g2v_max_v_{$mode} = $&vce_wide"

  * forward V_BC of the pad-side devices, largest at the FFE peak
  let vbc_main = vecmax((v(mainp)-v(sdo))*window)
  let vbc_pre = vecmax((v(prep)-v(sdo))*window)
  let vbc_post = vecmax((v(postp)-v(sdo))*window)
  compose vbc_all values $&vbc_main $&vbc_pre $&vbc_post
  let vbc_pad = vecmax(vbc_all)
  echo "tap_vbc_max_v_{$mode} = $&vbc_pad"
end
alterparam cmain = 86
alterparam cpre = 0
alterparam cpost = 0

* output impedance and return loss at the matched code, both static states
alterparam hold = 1
foreach state 1 0
  alterparam state = $state
  if $state = 1
    set name = ones
  else
    set name = zeros
  end
  reset
  ac dec 20 10meg 10g
  let zout = 1/(1/v(sdo) - 1/75)
  let zmag = mag(zout)
  let rloss = -db((zout - 75)/(zout + 75))
  meas ac zout100 find zmag at=100meg
  meas ac rl100 find rloss at=100meg
  meas ac rlmin min rloss from=10meg to=5g
  echo "zout_100mhz_{$name} = $&zout100"
  echo "return_loss_100mhz_db_{$name} = $&rl100"
  echo "return_loss_min_5ghz_db_{$name} = $&rlmin"
end

* impedance against the termination code, static ones
alterparam state = 1
foreach case 75 50
  if $case = 75
    alterparam rload = 75
    alterparam cmain = 86
    set nbase = $n75
  else
    alterparam rload = 50
    alterparam cmain = 127
    set nbase = $n50
  end
  alterparam nterm = $nbase
  foreach delta 0 6 12
    alterparam delta = $delta
    reset
    ac lin 1 100meg 100meg
    let zout = mag(1/(1/v(sdo) - 1/$case))
    echo "zout_{$case}_delta{$delta} = $&zout"
  end
end
alterparam rload = 75
alterparam cmain = 86
alterparam nterm = $n75
alterparam delta = 0

* reflection of a far-end step, taps static
* The far-end source steps by twice the incident wave, so a matched pad moves by half of it.
foreach state 1 0
  alterparam state = $state
  if $state = 1
    set name = ones
  else
    set name = zeros
  end
  foreach size 150 50 10
    foreach sign 1 -1
      if $sign = 1
        set dir = up
      else
        set dir = down
      end
      alterparam vstep = {2e-3*$sign*$size}
      reset
      tran 1p 1.6n
      meas tran vpre avg v(sdo) from=0.8n to=1n
      meas tran vpost avg v(sdo) from=1.4n to=1.6n
      let gam = 2*(vpost - vpre)/(2e-3*$sign*$size) - 1
      echo "reflection_{$name}_{$dir}{$size}mv = $&gam"
    end
  end
end
alterparam vstep = 0
alterparam hold = 0

.endc

.end
