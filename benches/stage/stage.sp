Output stage return loss at the pad into 75 ohm, adapted at the corner's match code, with the coil and pad_esd

.include ../../build/netlists/predriver.spice
.include ../../build/netlists/pad_esd.spice

.param n0=56 lsb=125u rlsb=3.90625u iu=29.4u bleed=10u
.param rload=75 nterm=108 betacode=92 cmain=86 state=1 acpad=0 acrep=0
.param ratio={n0/floor(nterm+0.5)+betacode/128}
.param rmain={rlsb*floor(8*cmain*ratio+0.5)}

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* static tap streams at data level behind the 300 ohm cml_mux2 load, every tap at the same bit
Vbit bit 0 dc {state}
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

* coil, pad and ESD
.include pad.sp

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

* ideal tails: main tap at its FFE-off code, pre and post off, with the drain capacitance of the real DACs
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
Istand rep 0 {7*iu}
Irepsink rep 0 {betacode/128*floor(nterm+0.5)*iu/8}
Cstand rep 0 10f
Crepsink rep 0 8f
Cfsdo sdo 0 3f
Cfrep rep 0 3f

* line load to an AC ground at vcc, and the test currents
Rload pad far {rload}
Vfar far 0 dc {vcc}
Iac_pad 0 pad dc 0 ac {acpad}
Iac_rep 0 rep dc 0 ac {acrep}

.control
set num_threads=1

* unit current at this corner
op
let iu_corner = 1e-6*v(iu)
set iu_amps = "$&iu_corner"
alterparam iu = $iu_amps
let iu_ua = v(iu)
echo "iu_ua = $&iu_ua"

* match code by bisection at ones on the stage side, where the calibration path taps; SDO above REP asks for a larger n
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
echo "n_match = $&nmatch"
echo "n_code = $&ncode"
alterparam nterm = $&ncode

* return loss at the pad, 10 MHz to 5 GHz, in both static states
set rl_worst = 100
foreach bit 1 0
  alterparam state = $bit
  alterparam acpad = 1
  reset
  op
  let tail_v = v(tail75)
  echo "tail75_v_{$bit} = $&tail_v"
  ac lin 500 10meg 5g
  let zout = 1/(1/v(pad) - 1/75)
  let rloss = -db((zout - 75)/(zout + 75))
  let zmag = mag(zout)
  meas ac z100 find zmag at=100meg
  meas ac rlmin min rloss
  let ypad = imag(1/v(pad))
  meas ac cpad find ypad at=5g
  let cpad_ff = 1e15*cpad/(2*pi*5e9)
  echo "zout_100mhz_ohm_{$bit} = $&z100"
  echo "return_loss_db_{$bit} = $&rlmin"
  echo "pad_cap_5ghz_ff_{$bit} = $&cpad_ff"
  if rlmin lt $rl_worst
    set rl_worst = "$&rlmin"
  end
end
echo "return_loss_db = $rl_worst"

* REP capacitance at 1 GHz, static ones
alterparam state = 1
alterparam acpad = 0
alterparam acrep = 1
reset
ac lin 1 1g 1g
let crep_ff = 1e15*imag(1/v(rep))/(2*pi*1e9)
echo "rep_cap_1ghz_ff = $&crep_ff"
.endc

.end
