* Behavioural ser32to8 with the ports of the transistor block

.subckt ser32to8 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ ck312 ck625 q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7 vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 ck312 ck625]
+ [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 c312 c625] to_logic_cmos
x16_0 l0 l16 c312 s16_0 stage2
x16_1 l1 l17 c312 s16_1 stage2
x16_2 l2 l18 c312 s16_2 stage2
x16_3 l3 l19 c312 s16_3 stage2
x16_4 l4 l20 c312 s16_4 stage2
x16_5 l5 l21 c312 s16_5 stage2
x16_6 l6 l22 c312 s16_6 stage2
x16_7 l7 l23 c312 s16_7 stage2
x16_8 l8 l24 c312 s16_8 stage2
x16_9 l9 l25 c312 s16_9 stage2
x16_10 l10 l26 c312 s16_10 stage2
x16_11 l11 l27 c312 s16_11 stage2
x16_12 l12 l28 c312 s16_12 stage2
x16_13 l13 l29 c312 s16_13 stage2
x16_14 l14 l30 c312 s16_14 stage2
x16_15 l15 l31 c312 s16_15 stage2
x8_0 s16_0 s16_8 c625 s8_0 stage2
x8_1 s16_1 s16_9 c625 s8_1 stage2
x8_2 s16_2 s16_10 c625 s8_2 stage2
x8_3 s16_3 s16_11 c625 s8_3 stage2
x8_4 s16_4 s16_12 c625 s8_4 stage2
x8_5 s16_5 s16_13 c625 s8_5 stage2
x8_6 s16_6 s16_14 c625 s8_6 stage2
x8_7 s16_7 s16_15 c625 s8_7 stage2
ainv0 s8_0 n8_0 gate_not
ainv1 s8_1 n8_1 gate_not
ainv2 s8_2 n8_2 gate_not
ainv3 s8_3 n8_3 gate_not
ainv4 s8_4 n8_4 gate_not
ainv5 s8_5 n8_5 gate_not
ainv6 s8_6 n8_6 gate_not
ainv7 s8_7 n8_7 gate_not
aout [s8_0 n8_0 s8_1 n8_1 s8_2 n8_2 s8_3 n8_3 s8_4 n8_4 s8_5 n8_5 s8_6 n8_6 s8_7 n8_7]
+ [q0 qb0 q1 qb1 q2 qb2 q3 qb3 q4 qb4 q5 qb5 q6 qb6 q7 qb7] to_cmos
.ends ser32to8
