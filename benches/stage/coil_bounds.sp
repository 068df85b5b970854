Return loss at the pad into 75 ohm with the coil and the termination scaled to the model's bounds

.include $ROOT/spice/pad_coil.spice

.param lscale=1 cscale=1 zscale=1

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* static tap streams at data level behind the 300 ohm cml_mux2 load, every tap at the same bit
Vbit bit 0 dc 1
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

* predrivers and the stage
Xpdpre dpre_p dpre_n prep pren vcc 0 vbn predriver
Xpdmain dmain_p dmain_n mainp mainn vcc 0 vbn predriver
Xpdpost dpost_p dpost_n postp postn vcc 0 vbn predriver
Xdut prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tail75 tail50 sdo rep vcc 0 out_stage

* coil, stage-side top-up, pad and ESD, as in tx_driver
Xcoil sdo pad 0 pad_coil
XCtop sdo 0 cap_cmim w=10e-6 l=10e-6 m=1
Xpad pad vcc 0 pad_esd

* R_ptat of R_rep units (7 + 1/4 + 1/32 = 7.28, 1820 ohm), for I_u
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

* the bounds, read into the control section
Vlscale lscale 0 {lscale}
Vcscale cscale 0 {cscale}
Vzscale zscale 0 {zscale}

* tails, ideal, with the drain capacitance of the real DACs
* The control section sets main, its replica, the termination and REP's sinks for each code it tries.
Itpre tpre 0 0
Itmain tmain 0 0
Itpost tpost 0 0
Irpre rpre 0 0
Irmain rmain 0 0
Irpost rpost 0 0
Ctpre tpre 0 40f
Ctmain tmain 0 120f
Ctpost tpost 0 60f
Crpre rpre 0 15f
Crmain rmain 0 30f
Crpost rpost 0 20f
It75 tail75 0 0
It50 tail50 0 10u
Ct75 tail75 0 40f
Ct50 tail50 0 50f
Istand rep 0 0
Irepsink rep 0 0
Cstand rep 0 10f
Crepsink rep 0 8f
Cfsdo sdo 0 3f
Cfrep rep 0 3f

* load to vcc through the far-end source, which steps by twice a 150 mV wave when sign is set
Rload pad far 75
Vstep step 0 pwl(0 0 1n 0 1.03n 0.3)
Vsign sign 0 0
Bfar far 0 v=v(vcc)+v(sign)*v(step)
Iac_pad 0 pad dc 0 ac 1

.control
set num_threads=1

* unit current and the bounds
op
let iu_amps = 1e-6*v(iu)
set iu_amps = "$&iu_amps"
let lscale = v(lscale)
let cscale = v(cscale)
let zscale = v(zscale)
set zscale = "$&zscale"
let iu_ua = v(iu)
echo "iu_ua = $&iu_ua"
echo "lscale = $&lscale"
echo "cscale = $&cscale"
echo "zscale = $&zscale"

* coil elements scaled in place
* pad_coil takes no parameters, so the bench alters its elements after the netlist is read. No reset
* may follow, because it would restore them, and the codes below are set by alter for the same reason.
let value = 1.685e-9*lscale
alter l.xcoil.lmain = $&value
let value = 0.083e-9*lscale
alter l.xcoil.lskin = $&value
let value = 64e-15*cscale
alter c.xcoil.cstage = $&value
alter c.xcoil.cpad = $&value
let value = 3e-15*cscale
alter c.xcoil.cwinding = $&value
let coil_nh = 1e9*(@l.xcoil.lmain[inductance] + @l.xcoil.lskin[inductance])
let coil_cpad_ff = 1e15*@c.xcoil.cpad[capacitance]
echo "coil_nh = $&coil_nh"
echo "coil_cpad_ff = $&coil_cpad_ff"

* main at its FFE-off code 86, beta at the lane's register 92, REP's fixed 7 I_u
let main_amps = 86*125e-6
let stand_amps = 7*$iu_amps
alter itmain dc = $&main_amps
alter istand dc = $&stand_amps

* match code by bisection on the stage side at static ones; SDO above REP asks for a larger n
* The replica codes use max(n, 64), the 75 ohm floor.
set nlo = 40
set nhi = 255
repeat 8
  let mid = floor(($nlo + $nhi)/2)
  set n = "$&mid"
  let m = ($n + 64 + abs($n - 64))/2
  let rmain_amps = 3.90625e-6*floor(8*86*(56/m + 92/128) + 0.5)
  let tail_amps = $n*$iu_amps + 10e-6
  let sink_amps = 92/128*$n*$iu_amps/8
  alter irmain dc = $&rmain_amps
  alter it75 dc = $&tail_amps
  alter irepsink dc = $&sink_amps
  op
  let diff = v(sdo) - v(rep)
  if diff gt 0
    set nlo = $n
    set dlo = "$&diff"
  else
    set nhi = $n
    set dhi = "$&diff"
  end
end
let n_match = $nlo + $dlo/($dlo - $dhi)
let n_code = floor(n_match + 0.5)
set n_code = "$&n_code"
echo "n_match = $&n_match"

* termination raised by zscale: the largest code whose Z_out at 100 MHz, ones, is at or above 75 zscale
let raise = abs($zscale - 1) gt 1e-6
if raise
  let z_target = 75*$zscale
  set z_target = "$&z_target"
  set nlo = 1
  set nhi = $n_code
  repeat 8
    let mid = floor(($nlo + $nhi)/2)
    set n = "$&mid"
    let m = ($n + 64 + abs($n - 64))/2
    let rmain_amps = 3.90625e-6*floor(8*86*(56/m + 92/128) + 0.5)
    let tail_amps = $n*$iu_amps + 10e-6
    let sink_amps = 92/128*$n*$iu_amps/8
    alter irmain dc = $&rmain_amps
    alter it75 dc = $&tail_amps
    alter irepsink dc = $&sink_amps
    ac lin 1 100meg 100meg
    let z = real(1/(1/v(pad) - 1/75))
    if z gt $z_target
      set nlo = $n
    else
      set nhi = $n
    end
  end
  set n_code = $nlo
end
set n = $n_code
let m = ($n + 64 + abs($n - 64))/2
let rmain_amps = 3.90625e-6*floor(8*86*(56/m + 92/128) + 0.5)
let tail_amps = $n*$iu_amps + 10e-6
let sink_amps = 92/128*$n*$iu_amps/8
alter irmain dc = $&rmain_amps
alter it75 dc = $&tail_amps
alter irepsink dc = $&sink_amps
echo "n_code = $n_code"

* Z_out at 100 MHz and return loss from 10 MHz to 5 GHz, both static states
set rl_worst = 100
foreach bit 1 0
  alter vbit dc = $bit
  ac lin 500 10meg 5g
  let zout = 1/(1/v(pad) - 1/75)
  let rloss = -db((zout - 75)/(zout + 75))
  let zmag = mag(zout)
  meas ac z100 find zmag at=100meg
  meas ac rlmin min rloss
  echo "zout_100mhz_ohm_{$bit} = $&z100"
  echo "return_loss_db_{$bit} = $&rlmin"
  if rlmin lt $rl_worst
    set rl_worst = "$&rlmin"
  end
end
echo "return_loss_db = $rl_worst"

* 150 mV wave from the cable, both states and both directions
* The far end steps by twice the wave, so a matched pad moves by the wave alone.
set wave_worst = 100
foreach bit 1 0
  alter vbit dc = $bit
  foreach direction 1 -1
    alter vsign dc = $direction
    tran 1p 1.6n
    meas tran vbefore avg v(pad) from=0.8n to=1n
    meas tran vafter avg v(pad) from=1.4n to=1.6n
    let gamma = abs(2*(vafter - vbefore)/(0.3*$direction) - 1)
    let wave_rl = -20*log10(gamma)
    if wave_rl lt $wave_worst
      set wave_worst = "$&wave_rl"
    end
  end
end
alter vsign dc = 0
echo "wave_return_loss_db = $wave_worst"
.endc

.end
