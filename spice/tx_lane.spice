* tx_lane: the transmit lane from the 32-bit bus to the pad

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck312 ck625 ck1p ck1n ck2p ck2n ck5p ck5n
+ main0 main1 main2 main3 main4 main5 main6 pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 post5
+ rmain0 rmain1 rmain2 rmain3 rmain4 rmain5 rmain6 rmain7 rmain8 rmain9 rmain10
+ rpre0 rpre1 rpre2 rpre3 rpre4 rpre5 rpre6 rpre7 rpre8 rpre9 rpre10
+ rpost0 rpost1 rpost2 rpost3 rpost4 rpost5 rpost6 rpost7 rpost8 rpost9 rpost10
+ n0 n1 n2 n3 n4 n5 n6 n7 mode beta0 beta1 beta2 beta3 beta4 beta5 beta6
+ iref_bias iref_main iref_pre iref_post iref_rmain iref_rpre iref_rpost
+ cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal_short cmp_out
+ sdo sdo_stage rep vcc vdd vss

* bias
xbias iref_bias vbn vcc vdd vss bias_gen

* CMOS serialiser
xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck312 ck625 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 vdd vss ser32to8

* CMOS to CML
xconv0 q0 qb0 s0p s0n vcc vdd vss vbn cml_conv
xconv1 q1 qb1 s1p s1n vcc vdd vss vbn cml_conv
xconv2 q2 qb2 s2p s2n vcc vdd vss vbn cml_conv
xconv3 q3 qb3 s3p s3n vcc vdd vss vbn cml_conv
xconv4 q4 qb4 s4p s4n vcc vdd vss vbn cml_conv
xconv5 q5 qb5 s5p s5n vcc vdd vss vbn cml_conv
xconv6 q6 qb6 s6p s6n vcc vdd vss vbn cml_conv
xconv7 q7 qb7 s7p s7n vcc vdd vss vbn cml_conv

* clock buffers
xck1 ck1p ck1n k1p k1n vcc vss vbn cml_clkbuf
xck2 ck2p ck2n k2p k2n vcc vss vbn cml_clkbuf
xck5 ck5p ck5n k5p k5n vcc vss vbn cml_clkbuf

* CML tree
xtree s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ k1p k1n k2p k2n ep en op on vcc vss vbn mux8to2
xffe ep en op on k5p k5n prep pren mainp mainn postp postn vcc vss vbn ffe_mux

* driver
xdrv prep pren mainp mainn postp postn
+ main0 main1 main2 main3 main4 main5 main6 pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 post5
+ rmain0 rmain1 rmain2 rmain3 rmain4 rmain5 rmain6 rmain7 rmain8 rmain9 rmain10
+ rpre0 rpre1 rpre2 rpre3 rpre4 rpre5 rpre6 rpre7 rpre8 rpre9 rpre10
+ rpost0 rpost1 rpost2 rpost3 rpost4 rpost5 rpost6 rpost7 rpost8 rpost9 rpost10
+ n0 n1 n2 n3 n4 n5 n6 n7 mode beta0 beta1 beta2 beta3 beta4 beta5 beta6
+ iref_main iref_pre iref_post iref_rmain iref_rpre iref_rpost
+ sdo sdo_stage rep vcc vdd vss vbn tx_driver

* calibration path
xcal sdo_stage rep cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal_short cmp_out vcc vdd vss cal_path
.ends tx_lane
