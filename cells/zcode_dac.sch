v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p227 lab=n0}
C {devices/ipin.sym} -400 -580 0 0 {name=p228 lab=n1}
C {devices/ipin.sym} -400 -560 0 0 {name=p229 lab=n2}
C {devices/ipin.sym} -400 -540 0 0 {name=p230 lab=n3}
C {devices/ipin.sym} -400 -520 0 0 {name=p231 lab=n4}
C {devices/ipin.sym} -400 -500 0 0 {name=p232 lab=n5}
C {devices/ipin.sym} -400 -480 0 0 {name=p233 lab=n6}
C {devices/ipin.sym} -400 -460 0 0 {name=p234 lab=n7}
C {devices/iopin.sym} -400 -440 0 0 {name=p235 lab=iunit}
C {devices/iopin.sym} -400 -420 0 0 {name=p236 lab=out}
C {devices/iopin.sym} -400 -400 0 0 {name=p237 lab=vcc}
C {devices/iopin.sym} -400 -380 0 0 {name=p238 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p239 lab=vss}
T {unit diode, self-biased cascode} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=Md model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l3 lab=m0}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l4 lab=vdd}
T {32/1 runs in weak inversion and is saturated at 0.1 V} 40 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=Mdc model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=1}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l5 lab=m0}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l6 lab=iunit}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l8 lab=vdd}
T {cascode with the W/L of Md at a 16th of its gate, so a switched gate dumps little charge on iunit} 40 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=Rb model=rppd spiceprefix=X w=1u l=47u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l9 lab=pg}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l10 lab=iunit}
T {12 kohm, so I_u Rb of 0.16 V sets V_SD of Md and of every branch device alike} 340 -650 0 0 0.2 0.2 {}
T {weighted branches, cascode gate switched} -400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mn0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l11 lab=nb0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 lab=n0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l14 lab=vss}
T {minimum inverter} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mi0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l16 lab=n0}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l17 lab=nb0}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mp0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l19 lab=iunit}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l20 lab=nb0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l21 lab=gc0}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l22 lab=vdd}
T {pass device, scaled with the branch so each cascode gate settles alike} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mu0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l24 lab=n0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l25 lab=gc0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l26 lab=vdd}
T {pull-up, branch off while the bit is low} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=Mb0 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -20 150 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 20 180 0 1 {name=l29 lab=m1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l30 lab=vdd}
T {m=1, weight of n0} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mc0 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l31 lab=m1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l32 lab=gc0}
C {devices/lab_pin.sym} 20 280 0 1 {name=l33 lab=low}
C {devices/lab_pin.sym} 20 250 0 1 {name=l34 lab=vdd}
T {cascode, same as Mdc} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=Mn1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l35 lab=nb1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l36 lab=n1}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mi1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l40 lab=n1}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l41 lab=nb1}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mp1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l43 lab=iunit}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l44 lab=nb1}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l45 lab=gc1}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mu1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l48 lab=n1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l49 lab=gc1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=Mb1 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=2}
C {devices/lab_pin.sym} 320 120 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 280 150 0 0 {name=l52 lab=pg}
C {devices/lab_pin.sym} 320 180 0 1 {name=l53 lab=m2}
C {devices/lab_pin.sym} 320 150 0 1 {name=l54 lab=vdd}
T {m=2, weight of n1} 340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=Mc1 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=2}
C {devices/lab_pin.sym} 320 220 0 1 {name=l55 lab=m2}
C {devices/lab_pin.sym} 280 250 0 0 {name=l56 lab=gc1}
C {devices/lab_pin.sym} 320 280 0 1 {name=l57 lab=low}
C {devices/lab_pin.sym} 320 250 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=Mn2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l59 lab=nb2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l60 lab=n2}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Mi2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l64 lab=n2}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l65 lab=nb2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mp2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l67 lab=iunit}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l68 lab=nb2}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l69 lab=gc2}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mu2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l72 lab=n2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l73 lab=gc2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=Mb2 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=4}
C {devices/lab_pin.sym} 620 120 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 580 150 0 0 {name=l76 lab=pg}
C {devices/lab_pin.sym} 620 180 0 1 {name=l77 lab=m3}
C {devices/lab_pin.sym} 620 150 0 1 {name=l78 lab=vdd}
T {m=4, weight of n2} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=Mc2 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=4}
C {devices/lab_pin.sym} 620 220 0 1 {name=l79 lab=m3}
C {devices/lab_pin.sym} 580 250 0 0 {name=l80 lab=gc2}
C {devices/lab_pin.sym} 620 280 0 1 {name=l81 lab=low}
C {devices/lab_pin.sym} 620 250 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=Mn3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l83 lab=nb3}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l84 lab=n3}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=Mi3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l88 lab=n3}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l89 lab=nb3}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=Mp3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=2}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l91 lab=iunit}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l92 lab=nb3}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l93 lab=gc3}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mu3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l96 lab=n3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l97 lab=gc3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=Mb3 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=8}
C {devices/lab_pin.sym} 920 120 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 880 150 0 0 {name=l100 lab=pg}
C {devices/lab_pin.sym} 920 180 0 1 {name=l101 lab=m4}
C {devices/lab_pin.sym} 920 150 0 1 {name=l102 lab=vdd}
T {m=8, weight of n3} 940 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=Mc3 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=8}
C {devices/lab_pin.sym} 920 220 0 1 {name=l103 lab=m4}
C {devices/lab_pin.sym} 880 250 0 0 {name=l104 lab=gc3}
C {devices/lab_pin.sym} 920 280 0 1 {name=l105 lab=low}
C {devices/lab_pin.sym} 920 250 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=Mn4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l107 lab=nb4}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l108 lab=n4}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Mi4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l112 lab=n4}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l113 lab=nb4}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Mp4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=4}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l115 lab=iunit}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l116 lab=nb4}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l117 lab=gc4}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mu4 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l120 lab=n4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l121 lab=gc4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=Mb4 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=16}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l124 lab=pg}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l125 lab=m5}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l126 lab=vdd}
T {m=16, weight of n4} 1240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mc4 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=16}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l127 lab=m5}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l128 lab=gc4}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l129 lab=low}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=Mn5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l131 lab=nb5}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l132 lab=n5}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=Mi5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l136 lab=n5}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l137 lab=nb5}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=Mp5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=8}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l139 lab=iunit}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l140 lab=nb5}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l141 lab=gc5}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mu5 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l144 lab=n5}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l145 lab=gc5}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=Mb5 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=32}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l148 lab=pg}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l149 lab=m6}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l150 lab=vdd}
T {m=32, weight of n5} 1540 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mc5 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=32}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l151 lab=m6}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l152 lab=gc5}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l153 lab=low}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=Mn6 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l155 lab=nb6}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l156 lab=n6}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=Mi6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l160 lab=n6}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l161 lab=nb6}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=Mp6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=16}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l163 lab=iunit}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l164 lab=nb6}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l165 lab=gc6}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mu6 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l168 lab=n6}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l169 lab=gc6}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=Mb6 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=64}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l172 lab=pg}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l173 lab=m7}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l174 lab=vdd}
T {m=64, weight of n6} 1840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=Mc6 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=64}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l175 lab=m7}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l176 lab=gc6}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l177 lab=low}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=Mn7 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l179 lab=nb7}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l180 lab=n7}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=Mi7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l184 lab=n7}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l185 lab=nb7}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=Mp7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=32}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l187 lab=iunit}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l188 lab=nb7}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l189 lab=gc7}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mu7 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l192 lab=n7}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l193 lab=gc7}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 150 0 0 {name=Mb7 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=1 m=128}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l196 lab=pg}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l197 lab=m8}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l198 lab=vdd}
T {m=128, weight of n7} 2140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=Mc7 model=sg13_lv_pmos spiceprefix=X w=8u l=0.25u ng=1 m=128}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l199 lab=m8}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l200 lab=gc7}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l201 lab=low}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l202 lab=vdd}
T {tail mirror} -400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 400 0 0 {name=Qra model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 20 370 0 1 {name=l203 lab=low}
C {devices/lab_pin.sym} -20 400 0 0 {name=l204 lab=low}
C {devices/lab_pin.sym} 20 430 0 1 {name=l205 lab=era}
C {devices/lab_pin.sym} 20 400 0 1 {name=l206 lab=vss}
T {two Nx=4 El=5 a side halve the self-heating step as out moves} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rra model=rppd spiceprefix=X w=5u l=0.9u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 570 0 0 {name=l207 lab=era}
C {devices/lab_pin.sym} 0 630 0 0 {name=l208 lab=vss}
T {61 ohm for 50 mV at n = 128} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 400 0 0 {name=Qrb model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 320 370 0 1 {name=l209 lab=low}
C {devices/lab_pin.sym} 280 400 0 0 {name=l210 lab=low}
C {devices/lab_pin.sym} 320 430 0 1 {name=l211 lab=erb}
C {devices/lab_pin.sym} 320 400 0 1 {name=l212 lab=vss}
T {second half of the reference} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Rrb model=rppd spiceprefix=X w=5u l=0.9u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 570 0 0 {name=l213 lab=erb}
C {devices/lab_pin.sym} 300 630 0 0 {name=l214 lab=vss}
T {same as Rra} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 600 400 0 0 {name=Qoa model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 620 370 0 1 {name=l215 lab=out}
C {devices/lab_pin.sym} 580 400 0 0 {name=l216 lab=low}
C {devices/lab_pin.sym} 620 430 0 1 {name=l217 lab=eoa}
C {devices/lab_pin.sym} 620 400 0 1 {name=l218 lab=vss}
T {matches Qra and Qrb} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Roa model=rppd spiceprefix=X w=5u l=0.9u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 570 0 0 {name=l219 lab=eoa}
C {devices/lab_pin.sym} 600 630 0 0 {name=l220 lab=vss}
T {same as Rra} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 900 400 0 0 {name=Qob model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 920 370 0 1 {name=l221 lab=out}
C {devices/lab_pin.sym} 880 400 0 0 {name=l222 lab=low}
C {devices/lab_pin.sym} 920 430 0 1 {name=l223 lab=eob}
C {devices/lab_pin.sym} 920 400 0 1 {name=l224 lab=vss}
T {second half of the output} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=Rob model=rppd spiceprefix=X w=5u l=0.9u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 900 570 0 0 {name=l225 lab=eob}
C {devices/lab_pin.sym} 900 630 0 0 {name=l226 lab=vss}
T {same as Rra} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=Rk model=rhigh spiceprefix=X w=0.5u l=11u b=9 m=1 body=vss}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l227 lab=vcc}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l228 lab=low}
T {keep-alive, 340 kohm from vcc for about 5 uA (0.4 code), so tterm stays a V_BE below SDO while the gate line settles} 1240 350 0 0 0.2 0.2 {}
