predriver block bench: main tap of out_stage as the load

.param iu=12.9u lsb=125u rlsb=3.90625u cmain=86 rload=75 nterm=107

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* 1010 at 10 Gb/s, then runs of 4, through the 300 ohm cml_mux2 load
Vpat pat 0 pwl(0 0 487.5p 0 512.5p 1 587.5p 1 612.5p 0 687.5p 0 712.5p 1 787.5p 1 812.5p 0 887.5p 0 912.5p 1 987.5p 1 1012.5p 0 1087.5p 0 1112.5p 1 1487.5p 1 1512.5p 0 1887.5p 0 1912.5p 1 2287.5p 1 2312.5p 0)
Bdp sp 0 v=v(vcc)-0.3+0.3*v(pat)
Bdn sn 0 v=v(vcc)-0.3*v(pat)
Rdp sp dp 300
Rdn sn dn 300

* predriver into the main pair and its replica; pre and post inputs parked
Vccp vccp 0 {vcc}
Xpd dp dn mainp mainn vccp 0 vbn predriver
Vpre_p prep 0 {vcc-1.3}
Vpre_n pren 0 {vcc-0.9}
Vpost_p postp 0 {vcc-1.3}
Vpost_n postn 0 {vcc-0.9}
Xos prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tterm sdo rep vcc 0 out_stage
Xpad sdo vcc 0 pad_esd
Rload sdo vcc {rload}

* ideal tail sinks at the matching code
Itmain tmain 0 {cmain*lsb}
Irmain rmain 0 {rlsb*floor(8*cmain*128/nterm+0.5)}
Itpre tpre 0 0
Itpost tpost 0 0
Irpre rpre 0 0
Irpost rpost 0 0
Itterm tterm 0 {nterm*iu}
Istand rep 0 {16*iu}
Ctmain tmain 0 120f
Crmain rmain 0 30f

* collector currents for the safe-operating check
.save all
.save @q.xpd.xq1.qnpn13g2[ic] @q.xpd.xq2.qnpn13g2[ic] @q.xpd.xq3.qnpn13g2[ic] @q.xpd.xq4.qnpn13g2[ic]
.save @q.xos.xq1.qnpn13g2[ic] @q.xos.xq2.qnpn13g2[ic] @q.xos.xq7.qnpn13g2[ic]

.control
foreach code 86 127
  alterparam cmain = $code
  if $code = 127
    alterparam rload = 50
    alterparam nterm = 160
  end
  reset
  tran 0.5p 2.4n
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
  let vbc = v(xpd.bp) - v(mainn)
  meas tran vbc_p max vbc from=0.3n to=2.3n
  let vbc = v(xpd.bn) - v(mainp)
  meas tran vbc_n max vbc from=0.3n to=2.3n
  compose vbc_all values $&vbc_p $&vbc_n
  let vbc_max = vecmax(vbc_all)
  let sat = v(mainp) - v(sdo)
  meas tran sat_max max sat from=0.3n to=2.3n
  meas tran tail_min min v(tmain) from=0.3n to=2.3n
  meas tran td_max max v(xpd.gp) from=0.3n to=2.3n
  meas tran ta_max max v(xpd.ta) from=0.3n to=2.3n

  * worst V_CE while the collector carries more than 1 uA
  let window = time ge 0.3n
  let vce1 = vecmax((v(mainn)-v(xpd.ta))*(@q.xpd.xq1.qnpn13g2[ic] gt 1u)*window)
  let vce2 = vecmax((v(mainp)-v(xpd.ta))*(@q.xpd.xq2.qnpn13g2[ic] gt 1u)*window)
  let vce3 = vecmax((v(vccp)-v(xpd.bp))*(@q.xpd.xq3.qnpn13g2[ic] gt 1u)*window)
  let vce4 = vecmax((v(vccp)-v(xpd.bn))*(@q.xpd.xq4.qnpn13g2[ic] gt 1u)*window)
  compose vce_all values $&vce1 $&vce2 $&vce3 $&vce4
  let vce_pd = vecmax(vce_all)
  let vce_q1 = vecmax((v(sdo)-v(tmain))*(@q.xos.xq1.qnpn13g2[ic] gt 1u)*window)
  let vce_q2 = vecmax((v(xos.dmain)-v(tmain))*(@q.xos.xq2.qnpn13g2[ic] gt 1u)*window)
  let vce_q7 = vecmax((v(rep)-v(rmain))*(@q.xos.xq7.qnpn13g2[ic] gt 1u)*window)

  let op_drop = vsup - op_high
  let swing_mv = 1000*swing
  let rise_ps = 1e12*trise
  let fall_ps = 1e12*tfall
  let delay_ps = 1e12*(tout - tin + tout_f - tin_f)/2
  let power_mw = -1000*icc*vsup
  echo "op_high_v_$code = $&op_high"
  echo "op_high_below_vcc_v_$code = $&op_drop"
  echo "swing_mv_$code = $&swing_mv"
  echo "rise_2080_ps_$code = $&rise_ps"
  echo "fall_2080_ps_$code = $&fall_ps"
  echo "delay_ps_$code = $&delay_ps"
  echo "power_mw_$code = $&power_mw"
  echo "input_vbc_max_v_$code = $&vbc_max"
  echo "tap_vbc_max_v_$code = $&sat_max"
  echo "tmain_min_v_$code = $&tail_min"
  echo "input_drain_max_v_$code = $&td_max"
  echo "tail_drain_max_v_$code = $&ta_max"
  echo "vce_predriver_max_v_$code = $&vce_pd"
  echo "vce_q1_v_$code = $&vce_q1"
  echo "vce_q2_v_$code = $&vce_q2"
  echo "vce_q7_v_$code = $&vce_q7"
end
.endc

.end
