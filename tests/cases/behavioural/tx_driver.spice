* Behavioural tx_driver with the ports of the transistor block

* ideal current-mode driver with a 75 ohm back termination in place of the active one
.subckt tx_driver prep pren mainp mainn postp postn
+ main0 main1 main2 main3 main4 main5 main6 pre0 pre1 pre2 pre3 pre4 post0 post1 post2 post3 post4 post5
+ rmain0 rmain1 rmain2 rmain3 rmain4 rmain5 rmain6 rmain7 rmain8 rmain9 rmain10
+ rpre0 rpre1 rpre2 rpre3 rpre4 rpre5 rpre6 rpre7 rpre8 rpre9 rpre10
+ rpost0 rpost1 rpost2 rpost3 rpost4 rpost5 rpost6 rpost7 rpost8 rpost9 rpost10
+ n0 n1 n2 n3 n4 n5 n6 n7 mode beta0 beta1 beta2 beta3 beta4 beta5 beta6
+ iref_main iref_pre iref_post iref_rmain iref_rpre iref_rpost
+ sdo sdo_stage rep vcc vdd vss vbn
epre dpre 0 prep pren 1
emain dmain 0 mainp mainn 1
epost dpost 0 postp postn 1
ain [dpre dmain dpost] [pre main post] to_logic_pair
aout [pre main post] [upre umain upost] to_unit
bmain sdo vss i = v(umain) * 125u * ((v(main0) > 0.6) + 2*(v(main1) > 0.6) + 4*(v(main2) > 0.6)
+ + 8*(v(main3) > 0.6) + 16*(v(main4) > 0.6) + 32*(v(main5) > 0.6) + 64*(v(main6) > 0.6))
bpre sdo vss i = (1 - v(upre)) * 125u * ((v(pre0) > 0.6) + 2*(v(pre1) > 0.6) + 4*(v(pre2) > 0.6)
+ + 8*(v(pre3) > 0.6) + 16*(v(pre4) > 0.6))
bpost sdo vss i = (1 - v(upost)) * 125u * ((v(post0) > 0.6) + 2*(v(post1) > 0.6) + 4*(v(post2) > 0.6)
+ + 8*(v(post3) > 0.6) + 16*(v(post4) > 0.6) + 32*(v(post5) > 0.6))
rback sdo vcc 75
cpad sdo vss 200f
vstage sdo_stage sdo dc 0
erep rep vss sdo vss 1
riref_main iref_main vss 6k
riref_pre iref_pre vss 6k
riref_post iref_post vss 6k
riref_rmain iref_rmain vss 6k
riref_rpre iref_rpre vss 6k
riref_rpost iref_rpost vss 6k
.ends tx_driver
