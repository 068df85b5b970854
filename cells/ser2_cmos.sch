v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
T {clock phases} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPck1 model=sg13_lv_pmos spiceprefix=X w=1.6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l9 lab=ckn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNck1 model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l12 lab=ckn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 20 100 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MPck2 model=sg13_lv_pmos spiceprefix=X w=1.6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l17 lab=ckp}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l18 lab=ckn}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MNck2 model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 70 0 1 {name=l20 lab=ckp}
C {devices/lab_pin.sym} 260 130 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l22 lab=ckn}
C {devices/lab_pin.sym} 260 100 0 1 {name=l23 lab=vss}
T {d1 inverted so both paths meet muxn in one polarity} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MPin1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l25 lab=d1n}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MNin1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 500 70 0 1 {name=l28 lab=d1n}
C {devices/lab_pin.sym} 500 130 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 460 100 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 500 100 0 1 {name=l31 lab=vss}
T {d0 master} 680 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MPm0a model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l33 lab=master0_up}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l34 lab=d0}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=MPm0b model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l36 lab=master0_up}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l37 lab=master0}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l38 lab=ckp}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=MNm0b model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 740 30 0 1 {name=l40 lab=master0}
C {devices/lab_pin.sym} 740 90 0 1 {name=l41 lab=master0_down}
C {devices/lab_pin.sym} 700 60 0 0 {name=l42 lab=ckn}
C {devices/lab_pin.sym} 740 60 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MNm0a model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 740 130 0 1 {name=l44 lab=master0_down}
C {devices/lab_pin.sym} 740 190 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 700 160 0 0 {name=l46 lab=d0}
C {devices/lab_pin.sym} 740 160 0 1 {name=l47 lab=vss}
T {d0 slave} 920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -160 0 0 {name=MPs0a model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l49 lab=slave0_up}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l50 lab=master0}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MPs0b model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l52 lab=slave0_up}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l53 lab=slave0}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l54 lab=ckn}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MNs0b model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l56 lab=slave0}
C {devices/lab_pin.sym} 980 90 0 1 {name=l57 lab=slave0_down}
C {devices/lab_pin.sym} 940 60 0 0 {name=l58 lab=ckp}
C {devices/lab_pin.sym} 980 60 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=MNs0a model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 980 130 0 1 {name=l60 lab=slave0_down}
C {devices/lab_pin.sym} 980 190 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 940 160 0 0 {name=l62 lab=master0}
C {devices/lab_pin.sym} 980 160 0 1 {name=l63 lab=vss}
T {d1 master} 1160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MPm1a model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l65 lab=master1_up}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l66 lab=d1n}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MPm1b model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l68 lab=master1_up}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l69 lab=master1}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l70 lab=ckp}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNm1b model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l72 lab=master1}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l73 lab=master1_down}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l74 lab=ckn}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MNm1a model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l76 lab=master1_down}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l78 lab=d1n}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l79 lab=vss}
T {d1 slave} 1400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -160 0 0 {name=MPs1a model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l81 lab=slave1_up}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l82 lab=master1}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -60 0 0 {name=MPs1b model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1460 -90 0 1 {name=l84 lab=slave1_up}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l85 lab=slave1}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l86 lab=ckn}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 0 {name=MNs1b model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l88 lab=slave1}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l89 lab=slave1_down}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l90 lab=ckp}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 160 0 0 {name=MNs1a model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l92 lab=slave1_down}
C {devices/lab_pin.sym} 1460 190 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l94 lab=master1}
C {devices/lab_pin.sym} 1460 160 0 1 {name=l95 lab=vss}
T {d1 latch, open while ck low} 1640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -160 0 0 {name=MPl1a model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l97 lab=latch1_up}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l98 lab=slave1}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -60 0 0 {name=MPl1b model=sg13_lv_pmos spiceprefix=X w=0.84u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1700 -90 0 1 {name=l100 lab=latch1_up}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l101 lab=latch1}
C {devices/lab_pin.sym} 1660 -60 0 0 {name=l102 lab=ckp}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 60 0 0 {name=MNl1b model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l104 lab=latch1}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l105 lab=latch1_down}
C {devices/lab_pin.sym} 1660 60 0 0 {name=l106 lab=ckn}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MNl1a model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l108 lab=latch1_down}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l110 lab=slave1}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l111 lab=vss}
T {selector, d0 side} 1880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -160 0 0 {name=MPx0a model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1940 -190 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l113 lab=select0_up}
C {devices/lab_pin.sym} 1900 -160 0 0 {name=l114 lab=slave0}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -60 0 0 {name=MPx0b model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1940 -90 0 1 {name=l116 lab=select0_up}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l117 lab=muxn}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l118 lab=ckp}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=MNx0b model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l120 lab=muxn}
C {devices/lab_pin.sym} 1940 90 0 1 {name=l121 lab=select0_down}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l122 lab=ckn}
C {devices/lab_pin.sym} 1940 60 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 160 0 0 {name=MNx0a model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1940 130 0 1 {name=l124 lab=select0_down}
C {devices/lab_pin.sym} 1940 190 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1900 160 0 0 {name=l126 lab=slave0}
C {devices/lab_pin.sym} 1940 160 0 1 {name=l127 lab=vss}
T {selector, d1 side} 2120 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -160 0 0 {name=MPx1a model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2180 -190 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2180 -130 0 1 {name=l129 lab=select1_up}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l130 lab=latch1}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -60 0 0 {name=MPx1b model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2180 -90 0 1 {name=l132 lab=select1_up}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l133 lab=muxn}
C {devices/lab_pin.sym} 2140 -60 0 0 {name=l134 lab=ckn}
C {devices/lab_pin.sym} 2180 -60 0 1 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 60 0 0 {name=MNx1b model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l136 lab=muxn}
C {devices/lab_pin.sym} 2180 90 0 1 {name=l137 lab=select1_down}
C {devices/lab_pin.sym} 2140 60 0 0 {name=l138 lab=ckp}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 160 0 0 {name=MNx1a model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2180 130 0 1 {name=l140 lab=select1_down}
C {devices/lab_pin.sym} 2180 190 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l142 lab=latch1}
C {devices/lab_pin.sym} 2180 160 0 1 {name=l143 lab=vss}
T {q driver} 2360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MPo1 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=2 m=1}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l145 lab=q}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l146 lab=muxn}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNo1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=2 m=1}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l148 lab=q}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l150 lab=muxn}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l151 lab=vss}
T {upsized to keep q-qb skew near 30 ps} 2600 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -100 0 0 {name=MPo2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2660 -130 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2660 -70 0 1 {name=l153 lab=muxp}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l154 lab=muxn}
C {devices/lab_pin.sym} 2660 -100 0 1 {name=l155 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 100 0 0 {name=MNo2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2660 70 0 1 {name=l156 lab=muxp}
C {devices/lab_pin.sym} 2660 130 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l158 lab=muxn}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l159 lab=vss}
T {qb driver} 2840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -100 0 0 {name=MPo3 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=2 m=1}
C {devices/lab_pin.sym} 2900 -130 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2900 -70 0 1 {name=l161 lab=qb}
C {devices/lab_pin.sym} 2860 -100 0 0 {name=l162 lab=muxp}
C {devices/lab_pin.sym} 2900 -100 0 1 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 100 0 0 {name=MNo3 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=2 m=1}
C {devices/lab_pin.sym} 2900 70 0 1 {name=l164 lab=qb}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2860 100 0 0 {name=l166 lab=muxp}
C {devices/lab_pin.sym} 2900 100 0 1 {name=l167 lab=vss}
T {Clocked inverters store on their output nodes for half a period, so ck must keep running.} -400 -400 0 0 0.2 0.2 {}
