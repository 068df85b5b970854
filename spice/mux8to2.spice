* mux8to2: CML 8:2 tree on the 1.25 GHz and 2.5 GHz clocks

* one 2:1 stage, first input sent while ck is low
.subckt mux8to2_stage ap an bp bn ckp ckn qp qn vcc vss vbn

* first input, rising-edge flip-flop
xa1 ap an ckn ckp am amn vcc vss vbn cml_latch
xa2 am amn ckp ckn a1 a1n vcc vss vbn cml_latch

* second input, flip-flop and low-transparent latch
xb1 bp bn ckn ckp bm bmn vcc vss vbn cml_latch
xb2 bm bmn ckp ckn b1 b1n vcc vss vbn cml_latch
xb3 b1 b1n ckn ckp b2 b2n vcc vss vbn cml_latch

* selector, a while ck is low
xsel a1 a1n b2 b2n ckn ckp qp qn vcc vss vbn cml_mux2

* short routes between the latches
xwam am vss cparasitic c=2f
xwamn amn vss cparasitic c=2f
xwa1 a1 vss cparasitic c=2f
xwa1n a1n vss cparasitic c=2f
xwbm bm vss cparasitic c=2f
xwbmn bmn vss cparasitic c=2f
xwb1 b1 vss cparasitic c=2f
xwb1n b1n vss cparasitic c=2f
xwb2 b2 vss cparasitic c=2f
xwb2n b2n vss cparasitic c=2f
.ends

.subckt mux8to2 i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n
+ ck1p ck1n ck2p ck2n ep en op on vcc vss vbn

* first stage, 1.25 GHz
xs0 i0p i0n i4p i4n ck1p ck1n s0p s0n vcc vss vbn mux8to2_stage
xs1 i1p i1n i5p i5n ck1p ck1n s1p s1n vcc vss vbn mux8to2_stage
xs2 i2p i2n i6p i6n ck1p ck1n s2p s2n vcc vss vbn mux8to2_stage
xs3 i3p i3n i7p i7n ck1p ck1n s3p s3n vcc vss vbn mux8to2_stage

* second stage, 2.5 GHz
xe s0p s0n s2p s2n ck2p ck2n ep en vcc vss vbn mux8to2_stage
xo s1p s1n s3p s3n ck2p ck2n op on vcc vss vbn mux8to2_stage

* routes from the first stage to the second
xws0p s0p vss cparasitic c=5f
xws0n s0n vss cparasitic c=5f
xws1p s1p vss cparasitic c=5f
xws1n s1n vss cparasitic c=5f
xws2p s2p vss cparasitic c=5f
xws2n s2n vss cparasitic c=5f
xws3p s3p vss cparasitic c=5f
xws3n s3n vss cparasitic c=5f

* clock trees, about 150 um each
xwck1p ck1p vss cparasitic c=20f
xwck1n ck1n vss cparasitic c=20f
xwck2p ck2p vss cparasitic c=20f
xwck2n ck2n vss cparasitic c=20f
.ends
