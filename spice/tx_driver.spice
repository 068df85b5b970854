* tx_driver: predrivers, output stage, tail DACs, termination bias, coil and pad
.include pad_coil.spice

.subckt tx_driver prep pren mainp mainn postp postn
+ main0 main1 main2 main3 main4 main5 main6 pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 post5
+ rmain0 rmain1 rmain2 rmain3 rmain4 rmain5 rmain6 rmain7 rmain8 rmain9 rmain10
+ rpre0 rpre1 rpre2 rpre3 rpre4 rpre5 rpre6 rpre7 rpre8 rpre9 rpre10
+ rpost0 rpost1 rpost2 rpost3 rpost4 rpost5 rpost6 rpost7 rpost8 rpost9 rpost10
+ n0 n1 n2 n3 n4 n5 n6 n7 mode beta0 beta1 beta2 beta3 beta4 beta5 beta6
+ iref_main iref_pre iref_post iref_rmain iref_rpre iref_rpost
+ sdo sdo_stage rep vcc vdd vss vbn

* predrivers
* Pre and post enter crossed, so their tap currents subtract from main.
xpd_pre pren prep dpre_p dpre_n vcc vss vbn predriver
xpd_main mainp mainn dmain_p dmain_n vcc vss vbn predriver
xpd_post postn postp dpost_p dpost_n vcc vss vbn predriver

* predriver to output stage routes, about 40 um each
xw_pre_p dpre_p vss cparasitic c=6f
xw_pre_n dpre_n vss cparasitic c=6f
xw_main_p dmain_p vss cparasitic c=6f
xw_main_n dmain_n vss cparasitic c=6f
xw_post_p dpost_p vss cparasitic c=6f
xw_post_n dpost_n vss cparasitic c=6f

* output stage
xout dpre_p dpre_n dmain_p dmain_n dpost_p dpost_n tpre tmain tpost rtpre rtmain rtpost tail75 tail50 sdo_stage rep vcc vss out_stage

* tap tails
xdac_main main0 main1 main2 main3 main4 main5 main6 iref_main tmain vdd vss tail_dac7
xdac_pre pre0 pre1 pre2 pre3 pre4 iref_pre tpre vdd vss tail_dac5
xdac_post post0 post1 post2 post3 post4 post5 iref_post tpost vdd vss tail_dac6

* replica tails
xdac_rmain rmain0 rmain1 rmain2 rmain3 rmain4 rmain5 rmain6 rmain7 rmain8 rmain9 rmain10 iref_rmain rtmain vdd vss tail_dac11
xdac_rpre rpre0 rpre1 rpre2 rpre3 rpre4 rpre5 rpre6 rpre7 rpre8 rpre9 rpre10 iref_rpre rtpre vdd vss tail_dac11
xdac_rpost rpost0 rpost1 rpost2 rpost3 rpost4 rpost5 rpost6 rpost7 rpost8 rpost9 rpost10 iref_rpost rtpost vdd vss tail_dac11

* termination bias
* Both standing sinks land on rep: 7 I_u from cgm_bias and beta n I_u / 8 from zcode_dac.
xcgm iunit rep vcc vss cgm_bias
xzdac n0 n1 n2 n3 n4 n5 n6 n7 mode beta0 beta1 beta2 beta3 beta4 beta5 beta6 iunit tail75 tail50 rep vcc vdd vss zcode_dac
xw_iunit iunit vss cparasitic c=20f

* coil and pad
* The calibration path taps sdo_stage, so the termination pair is balanced at the match and keeps its
* whole range for a wave from the cable, and the beta registers carry 2 R_c for the coil. Without the
* cmim the stage side holds about half of the pad side's capacitance, and the stage node overshoots on
* every edge (Q1 at 1.70 V at the fast corner).
xcoil sdo_stage sdo vss pad_coil
xctop sdo_stage vss cap_cmim w=10e-6 l=10e-6 m=1 $ 152 fF, brings the stage side near the pad side
xpad sdo vcc vss pad_esd
.ends tx_driver
