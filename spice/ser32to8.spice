* ser32to8: 32:8 CMOS serialiser, two ranks of ser2_cmos
.subckt ser32to8 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22
+ d23 d24 d25 d26 d27 d28 d29 d30 d31 ck312 ck625 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6
+ q7 qb7 vdd vss

* 312.5 MHz clock tree
* root buf_4 keeps the 50 ohm port lightly loaded and drives four branch buffers
xroot312 ck312_root ck312 vdd vss sg13g2_buf_4
xwire312 ck312_root vss cparasitic c=20f  $ trunk to four branches, about 200 um
xbranch312_0 ck312_0 ck312_root vdd vss sg13g2_buf_4  $ four ser2 clock inputs, about 20 fF with wire
xwire312_0 ck312_0 vss cparasitic c=8f  $ branch route, about 80 um
xbranch312_1 ck312_1 ck312_root vdd vss sg13g2_buf_4  $ four ser2 clock inputs, about 20 fF with wire
xwire312_1 ck312_1 vss cparasitic c=8f  $ branch route, about 80 um
xbranch312_2 ck312_2 ck312_root vdd vss sg13g2_buf_4  $ four ser2 clock inputs, about 20 fF with wire
xwire312_2 ck312_2 vss cparasitic c=8f  $ branch route, about 80 um
xbranch312_3 ck312_3 ck312_root vdd vss sg13g2_buf_4  $ four ser2 clock inputs, about 20 fF with wire
xwire312_3 ck312_3 vss cparasitic c=8f  $ branch route, about 80 um

* 625 MHz clock tree
* same branch buffers and loads as the 312.5 MHz tree, so the two trees track
xroot625 ck625_root ck625 vdd vss sg13g2_buf_4
xwire625 ck625_root vss cparasitic c=20f  $ trunk to two branches, about 200 um
xbranch625_0 ck625_0 ck625_root vdd vss sg13g2_buf_4  $ four ser2 clock inputs, about 20 fF with wire
xwire625_0 ck625_0 vss cparasitic c=8f  $ branch route, about 80 um
xbranch625_1 ck625_1 ck625_root vdd vss sg13g2_buf_4  $ four ser2 clock inputs, about 20 fF with wire
xwire625_1 ck625_1 vss cparasitic c=8f  $ branch route, about 80 um

* first rank, 312.5 MHz: s16[r] from d[r] then d[r+16]
xfirst0 d0 d16 ck312_0 s16_0 s16b_0 vdd vss ser2_cmos
xfirst1 d1 d17 ck312_0 s16_1 s16b_1 vdd vss ser2_cmos
xfirst2 d2 d18 ck312_0 s16_2 s16b_2 vdd vss ser2_cmos
xfirst3 d3 d19 ck312_0 s16_3 s16b_3 vdd vss ser2_cmos
xfirst4 d4 d20 ck312_1 s16_4 s16b_4 vdd vss ser2_cmos
xfirst5 d5 d21 ck312_1 s16_5 s16b_5 vdd vss ser2_cmos
xfirst6 d6 d22 ck312_1 s16_6 s16b_6 vdd vss ser2_cmos
xfirst7 d7 d23 ck312_1 s16_7 s16b_7 vdd vss ser2_cmos
xfirst8 d8 d24 ck312_2 s16_8 s16b_8 vdd vss ser2_cmos
xfirst9 d9 d25 ck312_2 s16_9 s16b_9 vdd vss ser2_cmos
xfirst10 d10 d26 ck312_2 s16_10 s16b_10 vdd vss ser2_cmos
xfirst11 d11 d27 ck312_2 s16_11 s16b_11 vdd vss ser2_cmos
xfirst12 d12 d28 ck312_3 s16_12 s16b_12 vdd vss ser2_cmos
xfirst13 d13 d29 ck312_3 s16_13 s16b_13 vdd vss ser2_cmos
xfirst14 d14 d30 ck312_3 s16_14 s16b_14 vdd vss ser2_cmos
xfirst15 d15 d31 ck312_3 s16_15 s16b_15 vdd vss ser2_cmos

* second rank, 625 MHz: s8[r] from s16[r] then s16[r+8]
xsecond0 s16_0 s16_8 ck625_0 q0 qb0 vdd vss ser2_cmos
xsecond1 s16_1 s16_9 ck625_0 q1 qb1 vdd vss ser2_cmos
xsecond2 s16_2 s16_10 ck625_0 q2 qb2 vdd vss ser2_cmos
xsecond3 s16_3 s16_11 ck625_0 q3 qb3 vdd vss ser2_cmos
xsecond4 s16_4 s16_12 ck625_1 q4 qb4 vdd vss ser2_cmos
xsecond5 s16_5 s16_13 ck625_1 q5 qb5 vdd vss ser2_cmos
xsecond6 s16_6 s16_14 ck625_1 q6 qb6 vdd vss ser2_cmos
xsecond7 s16_7 s16_15 ck625_1 q7 qb7 vdd vss ser2_cmos

* routes between the ranks, about 50 um each
xwire16_0 s16_0 vss cparasitic c=5f
xwire16_1 s16_1 vss cparasitic c=5f
xwire16_2 s16_2 vss cparasitic c=5f
xwire16_3 s16_3 vss cparasitic c=5f
xwire16_4 s16_4 vss cparasitic c=5f
xwire16_5 s16_5 vss cparasitic c=5f
xwire16_6 s16_6 vss cparasitic c=5f
xwire16_7 s16_7 vss cparasitic c=5f
xwire16_8 s16_8 vss cparasitic c=5f
xwire16_9 s16_9 vss cparasitic c=5f
xwire16_10 s16_10 vss cparasitic c=5f
xwire16_11 s16_11 vss cparasitic c=5f
xwire16_12 s16_12 vss cparasitic c=5f
xwire16_13 s16_13 vss cparasitic c=5f
xwire16_14 s16_14 vss cparasitic c=5f
xwire16_15 s16_15 vss cparasitic c=5f

* output routes to the cml_conv inputs, about 100 um each
xwireq0 q0 vss cparasitic c=10f
xwireqb0 qb0 vss cparasitic c=10f
xwireq1 q1 vss cparasitic c=10f
xwireqb1 qb1 vss cparasitic c=10f
xwireq2 q2 vss cparasitic c=10f
xwireqb2 qb2 vss cparasitic c=10f
xwireq3 q3 vss cparasitic c=10f
xwireqb3 qb3 vss cparasitic c=10f
xwireq4 q4 vss cparasitic c=10f
xwireqb4 qb4 vss cparasitic c=10f
xwireq5 q5 vss cparasitic c=10f
xwireqb5 qb5 vss cparasitic c=10f
xwireq6 q6 vss cparasitic c=10f
xwireqb6 qb6 vss cparasitic c=10f
xwireq7 q7 vss cparasitic c=10f
xwireqb7 qb7 vss cparasitic c=10f
.ends ser32to8
