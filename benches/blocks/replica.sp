replica block bench: REP's currents, levels and swing from a zero state, as the lane starts
.include $ROOT/spice/pad_coil.spice

.param n0=56 lsb=125u rlsb=3.90625u iu=29.4u bleed=10u
.param nterm=111 betacode=87 rload=75
.param cmain=66 cpre=0 cpost=30
.param hold=0 stat=1
.param ratio={n0/floor(nterm+0.5)+betacode/128}
.param crmain={floor(8*cmain*ratio+0.5)}
.param crpre={floor(8*cpre*ratio+0.5)}
.param crpost={floor(8*cpost*ratio+0.5)}
.func bit(code,k) {floor(code/pow(2,k))-2*floor(code/pow(2,k+1))}

* supplies and vbn
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=2

* PRBS7 at 10 Gb/s: pre carries b(k+1), main b(k), post b(k-1)
Vbit_pre bit_pre 0 dc 0 pwl(0p 0 387.5p 0 412.5p 1 487.5p 1 512.5p 0 987.5p 0 1012.5p 1 1187.5p 1
+ 1212.5p 0 1587.5p 0 1612.5p 1 1687.5p 1 1712.5p 0 1787.5p 0 1812.5p 1 1887.5p 1
+ 1912.5p 0 2187.5p 0 2212.5p 1 2587.5p 1 2612.5p 0 2787.5p 0 2812.5p 1 2887.5p 1
+ 2912.5p 0 3187.5p 0 3212.5p 1 3287.5p 1 3312.5p 0 3387.5p 0 3412.5p 1 3587.5p 1
+ 3612.5p 0 3787.5p 0 3812.5p 1 4087.5p 1 4112.5p 0 4187.5p 0 4212.5p 1 4287.5p 1
+ 4312.5p 0 4387.5p 0 4412.5p 1 4487.5p 1 4512.5p 0 4687.5p 0 4712.5p 1 5187.5p 1
+ 5212.5p 0 5287.5p 0 5312.5p 1 5387.5p 1 5412.5p 0 5787.5p 0 5812.5p 1 6087.5p 1
+ 6112.5p 0 6387.5p 0 6412.5p 1 6487.5p 1 6512.5p 0 6687.5p 0 6712.5p 1 6787.5p 1
+ 6812.5p 0 6987.5p 0 7012.5p 1 7187.5p 1 7212.5p 0 7287.5p 0 7312.5p 1 7487.5p 1
+ 7512.5p 0 7587.5p 0 7612.5p 1 7687.5p 1 7712.5p 0 7787.5p 0 7812.5p 1 7987.5p 1
+ 8012.5p 0 8087.5p 0 8112.5p 1 8487.5p 1 8512.5p 0 8587.5p 0 8612.5p 1 8787.5p 1
+ 8812.5p 0 9087.5p 0 9112.5p 1 9287.5p 1 9312.5p 0 9387.5p 0 9412.5p 1 9487.5p 1
+ 9512.5p 0 9687.5p 0 9712.5p 1 9787.5p 1 9812.5p 0 9887.5p 0 9912.5p 1 10187.5p 1
+ 10212.5p 0 10287.5p 0 10312.5p 1 10587.5p 1 10612.5p 0 10787.5p 0 10812.5p 1 10987.5p 1
+ 11012.5p 0 11187.5p 0 11212.5p 1 11287.5p 1 11312.5p 0 11387.5p 0 11412.5p 1 11487.5p 1
+ 11512.5p 0 11587.5p 0 11612.5p 1 11687.5p 1 11712.5p 0 11787.5p 0 11812.5p 1 12487.5p 1
+ 12512.5p 0 13087.5p 0 13112.5p 1 13187.5p 1 13212.5p 0 13687.5p 0 13712.5p 1 13887.5p 1
+ 13912.5p 0 14287.5p 0 14312.5p 1 14387.5p 1 14412.5p 0 14487.5p 0 14512.5p 1 14587.5p 1
+ 14612.5p 0 14887.5p 0 14912.5p 1 15287.5p 1 15312.5p 0 15487.5p 0 15512.5p 1 15587.5p 1
+ 15612.5p 0 15887.5p 0 15912.5p 1 15987.5p 1 16012.5p 0 16087.5p 0 16112.5p 1 16287.5p 1
+ 16312.5p 0 16487.5p 0 16512.5p 1 16787.5p 1 16812.5p 0 16887.5p 0 16912.5p 1 16987.5p 1
+ 17012.5p 0 17087.5p 0 17112.5p 1 17187.5p 1 17212.5p 0 17387.5p 0 17412.5p 1 17887.5p 1
+ 17912.5p 0 17987.5p 0 18012.5p 1 18087.5p 1 18112.5p 0 18487.5p 0 18512.5p 1 18787.5p 1
+ 18812.5p 0 19087.5p 0 19112.5p 1 19187.5p 1 19212.5p 0 19387.5p 0 19412.5p 1 19487.5p 1
+ 19512.5p 0 19687.5p 0 19712.5p 1 19887.5p 1 19912.5p 0)
Vbit_main bit_main 0 dc 0 pwl(0p 0 487.5p 0 512.5p 1 587.5p 1 612.5p 0 1087.5p 0 1112.5p 1 1287.5p 1
+ 1312.5p 0 1687.5p 0 1712.5p 1 1787.5p 1 1812.5p 0 1887.5p 0 1912.5p 1 1987.5p 1
+ 2012.5p 0 2287.5p 0 2312.5p 1 2687.5p 1 2712.5p 0 2887.5p 0 2912.5p 1 2987.5p 1
+ 3012.5p 0 3287.5p 0 3312.5p 1 3387.5p 1 3412.5p 0 3487.5p 0 3512.5p 1 3687.5p 1
+ 3712.5p 0 3887.5p 0 3912.5p 1 4187.5p 1 4212.5p 0 4287.5p 0 4312.5p 1 4387.5p 1
+ 4412.5p 0 4487.5p 0 4512.5p 1 4587.5p 1 4612.5p 0 4787.5p 0 4812.5p 1 5287.5p 1
+ 5312.5p 0 5387.5p 0 5412.5p 1 5487.5p 1 5512.5p 0 5887.5p 0 5912.5p 1 6187.5p 1
+ 6212.5p 0 6487.5p 0 6512.5p 1 6587.5p 1 6612.5p 0 6787.5p 0 6812.5p 1 6887.5p 1
+ 6912.5p 0 7087.5p 0 7112.5p 1 7287.5p 1 7312.5p 0 7387.5p 0 7412.5p 1 7587.5p 1
+ 7612.5p 0 7687.5p 0 7712.5p 1 7787.5p 1 7812.5p 0 7887.5p 0 7912.5p 1 8087.5p 1
+ 8112.5p 0 8187.5p 0 8212.5p 1 8587.5p 1 8612.5p 0 8687.5p 0 8712.5p 1 8887.5p 1
+ 8912.5p 0 9187.5p 0 9212.5p 1 9387.5p 1 9412.5p 0 9487.5p 0 9512.5p 1 9587.5p 1
+ 9612.5p 0 9787.5p 0 9812.5p 1 9887.5p 1 9912.5p 0 9987.5p 0 10012.5p 1 10287.5p 1
+ 10312.5p 0 10387.5p 0 10412.5p 1 10687.5p 1 10712.5p 0 10887.5p 0 10912.5p 1 11087.5p 1
+ 11112.5p 0 11287.5p 0 11312.5p 1 11387.5p 1 11412.5p 0 11487.5p 0 11512.5p 1 11587.5p 1
+ 11612.5p 0 11687.5p 0 11712.5p 1 11787.5p 1 11812.5p 0 11887.5p 0 11912.5p 1 12587.5p 1
+ 12612.5p 0 13187.5p 0 13212.5p 1 13287.5p 1 13312.5p 0 13787.5p 0 13812.5p 1 13987.5p 1
+ 14012.5p 0 14387.5p 0 14412.5p 1 14487.5p 1 14512.5p 0 14587.5p 0 14612.5p 1 14687.5p 1
+ 14712.5p 0 14987.5p 0 15012.5p 1 15387.5p 1 15412.5p 0 15587.5p 0 15612.5p 1 15687.5p 1
+ 15712.5p 0 15987.5p 0 16012.5p 1 16087.5p 1 16112.5p 0 16187.5p 0 16212.5p 1 16387.5p 1
+ 16412.5p 0 16587.5p 0 16612.5p 1 16887.5p 1 16912.5p 0 16987.5p 0 17012.5p 1 17087.5p 1
+ 17112.5p 0 17187.5p 0 17212.5p 1 17287.5p 1 17312.5p 0 17487.5p 0 17512.5p 1 17987.5p 1
+ 18012.5p 0 18087.5p 0 18112.5p 1 18187.5p 1 18212.5p 0 18587.5p 0 18612.5p 1 18887.5p 1
+ 18912.5p 0 19187.5p 0 19212.5p 1 19287.5p 1 19312.5p 0 19487.5p 0 19512.5p 1 19587.5p 1
+ 19612.5p 0 19787.5p 0 19812.5p 1)
Vbit_post bit_post 0 dc 0 pwl(0p 0 587.5p 0 612.5p 1 687.5p 1 712.5p 0 1187.5p 0 1212.5p 1 1387.5p 1
+ 1412.5p 0 1787.5p 0 1812.5p 1 1887.5p 1 1912.5p 0 1987.5p 0 2012.5p 1 2087.5p 1
+ 2112.5p 0 2387.5p 0 2412.5p 1 2787.5p 1 2812.5p 0 2987.5p 0 3012.5p 1 3087.5p 1
+ 3112.5p 0 3387.5p 0 3412.5p 1 3487.5p 1 3512.5p 0 3587.5p 0 3612.5p 1 3787.5p 1
+ 3812.5p 0 3987.5p 0 4012.5p 1 4287.5p 1 4312.5p 0 4387.5p 0 4412.5p 1 4487.5p 1
+ 4512.5p 0 4587.5p 0 4612.5p 1 4687.5p 1 4712.5p 0 4887.5p 0 4912.5p 1 5387.5p 1
+ 5412.5p 0 5487.5p 0 5512.5p 1 5587.5p 1 5612.5p 0 5987.5p 0 6012.5p 1 6287.5p 1
+ 6312.5p 0 6587.5p 0 6612.5p 1 6687.5p 1 6712.5p 0 6887.5p 0 6912.5p 1 6987.5p 1
+ 7012.5p 0 7187.5p 0 7212.5p 1 7387.5p 1 7412.5p 0 7487.5p 0 7512.5p 1 7687.5p 1
+ 7712.5p 0 7787.5p 0 7812.5p 1 7887.5p 1 7912.5p 0 7987.5p 0 8012.5p 1 8187.5p 1
+ 8212.5p 0 8287.5p 0 8312.5p 1 8687.5p 1 8712.5p 0 8787.5p 0 8812.5p 1 8987.5p 1
+ 9012.5p 0 9287.5p 0 9312.5p 1 9487.5p 1 9512.5p 0 9587.5p 0 9612.5p 1 9687.5p 1
+ 9712.5p 0 9887.5p 0 9912.5p 1 9987.5p 1 10012.5p 0 10087.5p 0 10112.5p 1 10387.5p 1
+ 10412.5p 0 10487.5p 0 10512.5p 1 10787.5p 1 10812.5p 0 10987.5p 0 11012.5p 1 11187.5p 1
+ 11212.5p 0 11387.5p 0 11412.5p 1 11487.5p 1 11512.5p 0 11587.5p 0 11612.5p 1 11687.5p 1
+ 11712.5p 0 11787.5p 0 11812.5p 1 11887.5p 1 11912.5p 0 11987.5p 0 12012.5p 1 12687.5p 1
+ 12712.5p 0 13287.5p 0 13312.5p 1 13387.5p 1 13412.5p 0 13887.5p 0 13912.5p 1 14087.5p 1
+ 14112.5p 0 14487.5p 0 14512.5p 1 14587.5p 1 14612.5p 0 14687.5p 0 14712.5p 1 14787.5p 1
+ 14812.5p 0 15087.5p 0 15112.5p 1 15487.5p 1 15512.5p 0 15687.5p 0 15712.5p 1 15787.5p 1
+ 15812.5p 0 16087.5p 0 16112.5p 1 16187.5p 1 16212.5p 0 16287.5p 0 16312.5p 1 16487.5p 1
+ 16512.5p 0 16687.5p 0 16712.5p 1 16987.5p 1 17012.5p 0 17087.5p 0 17112.5p 1 17187.5p 1
+ 17212.5p 0 17287.5p 0 17312.5p 1 17387.5p 1 17412.5p 0 17587.5p 0 17612.5p 1 18087.5p 1
+ 18112.5p 0 18187.5p 0 18212.5p 1 18287.5p 1 18312.5p 0 18687.5p 0 18712.5p 1 18987.5p 1
+ 19012.5p 0 19287.5p 0 19312.5p 1 19387.5p 1 19412.5p 0 19587.5p 0 19612.5p 1 19687.5p 1
+ 19712.5p 0 19887.5p 0 19912.5p 1)
Vstat stat 0 dc {stat}
Vhold hold 0 dc {hold}
Bpre bit0 0 v=v(bit_pre)*(1-v(hold))+v(stat)*v(hold)
Bmain bit1 0 v=v(bit_main)*(1-v(hold))+v(stat)*v(hold)
Bpost bit2 0 v=v(bit_post)*(1-v(hold))+v(stat)*v(hold)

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

* predrivers, output stage, pad; pre and post are crossed in the streams above
Xpdpre dpre_p dpre_n prep pren vcc 0 vbn predriver
Xpdmain dmain_p dmain_n mainp mainn vcc 0 vbn predriver
Xpdpost dpost_p dpost_n postp postn vcc 0 vbn predriver
Cw_pre_p prep 0 6f
Cw_pre_n pren 0 6f
Cw_main_p mainp 0 6f
Cw_main_n mainn 0 6f
Cw_post_p postp 0 6f
Cw_post_n postn 0 6f
Xdut prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tail75 tail50 sdo_stage rep vcc 0 out_stage
Xcoil sdo_stage sdo 0 pad_coil
XCtop sdo_stage 0 cap_cmim w=10e-6 l=10e-6 m=1 $ stage-side top-up of tx_driver
Xpad sdo vcc 0 pad_esd

* replica tails, each from its own 100 uA reference; the zero-volt sources read their currents
Iref_rmain vdd iref_rmain 100u
Iref_rpre vdd iref_rpre 100u
Iref_rpost vdd iref_rpost 100u
Vsense_rmain rmain rtmain 0
Vsense_rpre rpre rtpre 0
Vsense_rpost rpost rtpost 0
Xdac_rmain rm0 rm1 rm2 rm3 rm4 rm5 rm6 rm7 rm8 rm9 rm10 iref_rmain rtmain vdd 0 tail_dac11
Xdac_rpre rp0 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 iref_rpre rtpre vdd 0 tail_dac11
Xdac_rpost rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 iref_rpost rtpost vdd 0 tail_dac11
Vrm0 rm0 0 {vdd*bit(crmain,0)}
Vrm1 rm1 0 {vdd*bit(crmain,1)}
Vrm2 rm2 0 {vdd*bit(crmain,2)}
Vrm3 rm3 0 {vdd*bit(crmain,3)}
Vrm4 rm4 0 {vdd*bit(crmain,4)}
Vrm5 rm5 0 {vdd*bit(crmain,5)}
Vrm6 rm6 0 {vdd*bit(crmain,6)}
Vrm7 rm7 0 {vdd*bit(crmain,7)}
Vrm8 rm8 0 {vdd*bit(crmain,8)}
Vrm9 rm9 0 {vdd*bit(crmain,9)}
Vrm10 rm10 0 {vdd*bit(crmain,10)}
Vrp0 rp0 0 {vdd*bit(crpre,0)}
Vrp1 rp1 0 {vdd*bit(crpre,1)}
Vrp2 rp2 0 {vdd*bit(crpre,2)}
Vrp3 rp3 0 {vdd*bit(crpre,3)}
Vrp4 rp4 0 {vdd*bit(crpre,4)}
Vrp5 rp5 0 {vdd*bit(crpre,5)}
Vrp6 rp6 0 {vdd*bit(crpre,6)}
Vrp7 rp7 0 {vdd*bit(crpre,7)}
Vrp8 rp8 0 {vdd*bit(crpre,8)}
Vrp9 rp9 0 {vdd*bit(crpre,9)}
Vrp10 rp10 0 {vdd*bit(crpre,10)}
Vrq0 rq0 0 {vdd*bit(crpost,0)}
Vrq1 rq1 0 {vdd*bit(crpost,1)}
Vrq2 rq2 0 {vdd*bit(crpost,2)}
Vrq3 rq3 0 {vdd*bit(crpost,3)}
Vrq4 rq4 0 {vdd*bit(crpost,4)}
Vrq5 rq5 0 {vdd*bit(crpost,5)}
Vrq6 rq6 0 {vdd*bit(crpost,6)}
Vrq7 rq7 0 {vdd*bit(crpost,7)}
Vrq8 rq8 0 {vdd*bit(crpost,8)}
Vrq9 rq9 0 {vdd*bit(crpost,9)}
Vrq10 rq10 0 {vdd*bit(crpost,10)}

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

* tap tails
Itpre tpre 0 {cpre*lsb}
Itmain tmain 0 {cmain*lsb}
Itpost tpost 0 {cpost*lsb}
Ctpre tpre 0 40f
Ctmain tmain 0 120f
Ctpost tpost 0 60f

* termination tails and the standing REP sinks (7 I_u and beta n I_u / 8)
It75 tail75 0 {floor(nterm+0.5)*iu+bleed}
It50 tail50 0 {bleed}
Ct75 tail75 0 40f
Ct50 tail50 0 50f
Istand rep 0 {7*iu}
Irepsink rep 0 {betacode/128*floor(nterm+0.5)*iu/8}
Cstand rep 0 10f
Crepsink rep 0 8f
Cfsdo sdo 0 3f
Cfrep rep 0 3f

* 75 ohm load to vcc
Rload sdo vcc {rload}

.save v(vcc) v(vdd) v(sdo) v(rep) i(vsense_rmain) i(vsense_rpre) i(vsense_rpost) v(iu)
.save v(xdac_rmain.ng) v(xdac_rmain.cref) v(xdac_rmain.sref) v(xdac_rmain.cas) v(xdac_rmain.c0) v(xdac_rmain.c1) v(xdac_rmain.c2) v(xdac_rmain.c3)
.save v(xdac_rmain.c4) v(xdac_rmain.c5) v(xdac_rmain.c6) v(xdac_rmain.c7) v(xdac_rmain.c8) v(xdac_rmain.c9) v(xdac_rmain.c10) v(xdac_rmain.s0)
.save v(xdac_rmain.s1) v(xdac_rmain.s2) v(xdac_rmain.s3) v(xdac_rmain.s4) v(xdac_rmain.s5) v(xdac_rmain.s6) v(xdac_rmain.s7) v(xdac_rmain.s8)
.save v(xdac_rmain.s9) v(xdac_rmain.s10) v(xdac_rpre.ng) v(xdac_rpre.cref) v(xdac_rpre.sref) v(xdac_rpre.cas) v(xdac_rpre.c0) v(xdac_rpre.c1)
.save v(xdac_rpre.c2) v(xdac_rpre.c3) v(xdac_rpre.c4) v(xdac_rpre.c5) v(xdac_rpre.c6) v(xdac_rpre.c7) v(xdac_rpre.c8) v(xdac_rpre.c9)
.save v(xdac_rpre.c10) v(xdac_rpre.s0) v(xdac_rpre.s1) v(xdac_rpre.s2) v(xdac_rpre.s3) v(xdac_rpre.s4) v(xdac_rpre.s5) v(xdac_rpre.s6)
.save v(xdac_rpre.s7) v(xdac_rpre.s8) v(xdac_rpre.s9) v(xdac_rpre.s10) v(xdac_rpost.ng) v(xdac_rpost.cref) v(xdac_rpost.sref) v(xdac_rpost.cas)
.save v(xdac_rpost.c0) v(xdac_rpost.c1) v(xdac_rpost.c2) v(xdac_rpost.c3) v(xdac_rpost.c4) v(xdac_rpost.c5) v(xdac_rpost.c6) v(xdac_rpost.c7)
.save v(xdac_rpost.c8) v(xdac_rpost.c9) v(xdac_rpost.c10) v(xdac_rpost.s0) v(xdac_rpost.s1) v(xdac_rpost.s2) v(xdac_rpost.s3) v(xdac_rpost.s4)
.save v(xdac_rpost.s5) v(xdac_rpost.s6) v(xdac_rpost.s7) v(xdac_rpost.s8) v(xdac_rpost.s9) v(xdac_rpost.s10) v(iref_rmain) v(iref_rpre)
.save v(iref_rpost)

.control
set num_threads=1

* unit current at this corner
op
let iu_corner = 1e-6*v(iu)
set iu_amps = "$&iu_corner"
alterparam iu = $iu_amps

* match code, FFE off and static ones; SDO above REP asks for a larger n
alterparam cmain = 86
alterparam cpre = 0
alterparam cpost = 0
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
  else
    set nhi = $nmid
  end
end
let nmatch = $nlo
echo "n_match = $&nmatch"

* FFE codes of the lane at the match code
alterparam nterm = $nlo
alterparam cmain = 66
alterparam cpost = 30
alterparam hold = 0
reset

* replica currents at the operating point itself
op
let code_rmain = floor(8*66*(56/$nlo + 87/128) + 0.5)
let code_rpost = floor(8*30*(56/$nlo + 87/128) + 0.5)
let op_rmain = i(vsense_rmain)
let op_rpost = i(vsense_rpost)
set op_rmain = "$&op_rmain"
set op_rpost = "$&op_rpost"
echo "code_rmain = $&code_rmain"
echo "code_rpost = $&code_rpost"
let rmain_op_err_pct = 100*(op_rmain/(code_rmain*3.90625e-6) - 1)
let rpost_op_err_pct = 100*(op_rpost/(code_rpost*3.90625e-6) - 1)
echo "rmain_op_err_pct = $&rmain_op_err_pct"
echo "rpost_op_err_pct = $&rpost_op_err_pct"

* held ones against held zeros at the FFE codes, REP's drop against SDO's
alterparam hold = 1
alterparam stat = 1
reset
op
let held_rep = v(vcc) - v(rep)
let held_sdo = v(vcc) - v(sdo)
set held_rep = "$&held_rep"
set held_sdo = "$&held_sdo"
alterparam stat = 0
reset
op
let rep_held_error_pct = 100*(($held_rep - v(vcc) + v(rep))/($held_sdo - v(vcc) + v(sdo)) - 1)
echo "rep_held_error_pct = $&rep_held_error_pct"
alterparam hold = 0
alterparam stat = 1
reset

* the lane's start: 200 ns of optran from a zero state at the time-zero levels, then the pattern
* Steps of 200 ps at every corner: 500 ps fails at t = 0 on a predriver npn at slow, and 100 ps
* at typ, and signoff counts that error against the bench even when a retry succeeds.
optran 0 0 0 200p 200n 0
tran 2p 20n 0 5p
set tran_ok = 0
let tran_end = time[length(time)-1]
if tran_end ge 19.9e-9
  set tran_ok = 1
end
if $tran_ok = 0
  echo "replica: the transient stopped before 20 ns"
  quit 1
end

* replica currents in the first and last 5 ns against their own operating point
* The first point after optran carries a step of capacitor current, so whole windows are read.
meas tran rmain_first avg i(vsense_rmain) from=0 to=5n
meas tran rpost_first avg i(vsense_rpost) from=0 to=5n
meas tran rmain_last avg i(vsense_rmain) from=15n to=20n
meas tran rpost_last avg i(vsense_rpost) from=15n to=20n
let rmain_start_pct = 100*(rmain_first/$op_rmain - 1)
let rpost_start_pct = 100*(rpost_first/$op_rpost - 1)
let rmain_end_pct = 100*(rmain_last/$op_rmain - 1)
let rpost_end_pct = 100*(rpost_last/$op_rpost - 1)
echo "rmain_start_pct = $&rmain_start_pct"
echo "rpost_start_pct = $&rpost_start_pct"
echo "rmain_end_pct = $&rmain_end_pct"
echo "rpost_end_pct = $&rpost_end_pct"

* highest MOS node of the three replica DACs over the run, against vdd
let node_max = 0
foreach node v(xdac_rmain.ng) v(xdac_rmain.cref) v(xdac_rmain.sref) v(xdac_rmain.cas) v(xdac_rmain.c0) v(xdac_rmain.c1) v(xdac_rmain.c2) v(xdac_rmain.c3) v(xdac_rmain.c4) v(xdac_rmain.c5) v(xdac_rmain.c6) v(xdac_rmain.c7) v(xdac_rmain.c8) v(xdac_rmain.c9) v(xdac_rmain.c10) v(xdac_rmain.s0) v(xdac_rmain.s1) v(xdac_rmain.s2) v(xdac_rmain.s3) v(xdac_rmain.s4) v(xdac_rmain.s5) v(xdac_rmain.s6) v(xdac_rmain.s7) v(xdac_rmain.s8) v(xdac_rmain.s9) v(xdac_rmain.s10) v(xdac_rpre.ng) v(xdac_rpre.cref) v(xdac_rpre.sref) v(xdac_rpre.cas) v(xdac_rpre.c0) v(xdac_rpre.c1) v(xdac_rpre.c2) v(xdac_rpre.c3) v(xdac_rpre.c4) v(xdac_rpre.c5) v(xdac_rpre.c6) v(xdac_rpre.c7) v(xdac_rpre.c8) v(xdac_rpre.c9) v(xdac_rpre.c10) v(xdac_rpre.s0) v(xdac_rpre.s1) v(xdac_rpre.s2) v(xdac_rpre.s3) v(xdac_rpre.s4) v(xdac_rpre.s5) v(xdac_rpre.s6) v(xdac_rpre.s7) v(xdac_rpre.s8) v(xdac_rpre.s9) v(xdac_rpre.s10) v(xdac_rpost.ng) v(xdac_rpost.cref) v(xdac_rpost.sref) v(xdac_rpost.cas) v(xdac_rpost.c0) v(xdac_rpost.c1) v(xdac_rpost.c2) v(xdac_rpost.c3) v(xdac_rpost.c4) v(xdac_rpost.c5) v(xdac_rpost.c6) v(xdac_rpost.c7) v(xdac_rpost.c8) v(xdac_rpost.c9) v(xdac_rpost.c10) v(xdac_rpost.s0) v(xdac_rpost.s1) v(xdac_rpost.s2) v(xdac_rpost.s3) v(xdac_rpost.s4) v(xdac_rpost.s5) v(xdac_rpost.s6) v(xdac_rpost.s7) v(xdac_rpost.s8) v(xdac_rpost.s9) v(xdac_rpost.s10) v(iref_rmain) v(iref_rpre) v(iref_rpost)
  let node_peak = vecmax($node)
  if node_peak gt node_max
    let node_max = node_peak
  end
end
let vdd_level = vecmax(v(vdd))
echo "dac_node_max_v = $&node_max"
echo "vdd_v = $&vdd_level"

* REP's drop against SDO's drop in 5 ns windows: least-squares slope, mean drops and swings
let drep = v(vcc) - v(rep)
let dsdo = v(vcc) - v(sdo)
let prod = drep*dsdo
let sq = dsdo*dsdo
set slope_worst = 0
foreach window 1 2 3 4
  let start = ($window - 1)*5e-9
  let stop = $window*5e-9
  meas tran mrep avg drep from=$&start to=$&stop
  meas tran msdo avg dsdo from=$&start to=$&stop
  meas tran mprod avg prod from=$&start to=$&stop
  meas tran msq avg sq from=$&start to=$&stop
  meas tran rep_hi max v(rep) from=$&start to=$&stop
  meas tran rep_lo min v(rep) from=$&start to=$&stop
  meas tran sdo_hi max v(sdo) from=$&start to=$&stop
  meas tran sdo_lo min v(sdo) from=$&start to=$&stop
  let slope = (mprod - mrep*msdo)/(msq - msdo*msdo)
  let rep_pp = rep_hi - rep_lo
  let sdo_pp = sdo_hi - sdo_lo
  echo "rep_slope_w$window = $&slope"
  echo "rep_drop_mean_v_w$window = $&mrep"
  echo "sdo_drop_mean_v_w$window = $&msdo"
  echo "rep_pp_v_w$window = $&rep_pp"
  echo "sdo_pp_v_w$window = $&sdo_pp"
  let slope_err = 100*abs(slope - 1)
  if slope_err gt $slope_worst
    set slope_worst = "$&slope_err"
  end
end
echo "rep_slope_err_worst_pct = $slope_worst"
.endc
.end
