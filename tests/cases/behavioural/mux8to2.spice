* Behavioural mux8to2 with the ports of the transistor block

.subckt mux8to2 i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n
+ ck1p ck1n ck2p ck2n ep en op on vcc vss vbn
ei0 di0 0 i0p i0n 1
ei1 di1 0 i1p i1n 1
ei2 di2 0 i2p i2n 1
ei3 di3 0 i3p i3n 1
ei4 di4 0 i4p i4n 1
ei5 di5 0 i5p i5n 1
ei6 di6 0 i6p i6n 1
ei7 di7 0 i7p i7n 1
ec1 dc1 0 ck1p ck1n 1
ec2 dc2 0 ck2p ck2n 1
ain [di0 di1 di2 di3 di4 di5 di6 di7 dc1 dc2] [l0 l1 l2 l3 l4 l5 l6 l7 c1 c2] to_logic_pair
x4_0 l0 l4 c1 s4_0 stage2
x4_1 l1 l5 c1 s4_1 stage2
x4_2 l2 l6 c1 s4_2 stage2
x4_3 l3 l7 c1 s4_3 stage2
xe s4_0 s4_2 c2 e stage2
xo s4_1 s4_3 c2 o stage2
anote e eb gate_not
anoto o ob gate_not
aout [e eb o ob] [ep en op on] to_cml_high
.ends mux8to2
