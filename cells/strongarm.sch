v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -1180 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -1160 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} -400 -1140 0 0 {name=p4 lab=trim0}
C {devices/iopin.sym} -400 -1120 0 0 {name=p5 lab=trim1}
C {devices/iopin.sym} -400 -1100 0 0 {name=p6 lab=trim2}
C {devices/iopin.sym} -400 -1080 0 0 {name=p7 lab=trim3}
C {devices/iopin.sym} -400 -1060 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -400 -1040 0 0 {name=p9 lab=trim5}
C {devices/iopin.sym} -400 -1020 0 0 {name=p10 lab=trim6}
C {devices/iopin.sym} -400 -1000 0 0 {name=p11 lab=q}
C {devices/iopin.sym} -400 -980 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -960 0 0 {name=p13 lab=vss}
T {core} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mt model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=t}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=2}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=t}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vss}
T {8/0.5 a side, about 2.8 mV sigma of V_T difference} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=2}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 lab=xn}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l11 lab=t}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l13 lab=op}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l14 lab=on}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l15 lab=xp}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l17 lab=on}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l18 lab=op}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l19 lab=xn}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l22 lab=on}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l23 lab=op}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l26 lab=op}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l27 lab=on}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l28 lab=vdd}
T {precharge} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mr1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l31 lab=op}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mr2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l35 lab=on}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mr3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l39 lab=xp}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=Mr4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l43 lab=xn}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l44 lab=vdd}
T {wire loads} -400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cwop model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l45 lab=op}
C {devices/lab_pin.sym} 0 330 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 300 0 0 {name=Cwon model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l47 lab=on}
C {devices/lab_pin.sym} 150 330 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=Cwxp model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l49 lab=xp}
C {devices/lab_pin.sym} 300 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 300 0 0 {name=Cwxn model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 450 270 0 0 {name=l51 lab=xn}
C {devices/lab_pin.sym} 450 330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=Cwt model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l53 lab=t}
C {devices/lab_pin.sym} 600 330 0 0 {name=l54 lab=vss}
T {input hold} -400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=Cp model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l55 lab=inp}
C {devices/lab_pin.sym} 0 730 0 0 {name=l56 lab=vss}
T {0.66 pF a side. Without it the inputs dip by 280 mV when the tail opens and the decision follows the kickback} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=Cn model=cap_cmim spiceprefix=X w=20u l=20u m=1}
C {devices/lab_pin.sym} 300 670 0 0 {name=l57 lab=inn}
C {devices/lab_pin.sym} 300 730 0 0 {name=l58 lab=vss}
T {decision buffers and hold latch} -400 1000 0 0 0.2 0.2 {}
T {two inverters on each of op and on, so both see the same load whatever the latch holds} -400 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mndp1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l59 lab=opb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l60 lab=op}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1100 0 0 {name=Mpdp1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 140 1070 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 100 1100 0 0 {name=l64 lab=op}
C {devices/lab_pin.sym} 140 1130 0 1 {name=l65 lab=opb}
C {devices/lab_pin.sym} 140 1100 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=Mndp2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l67 lab=opd}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l68 lab=opb}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=Mpdp2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l72 lab=opb}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l73 lab=opd}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=Mndn1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l75 lab=onb}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l76 lab=on}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=Mpdn1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l80 lab=on}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l81 lab=onb}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Mndn2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l83 lab=ond}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l84 lab=onb}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1100 0 0 {name=Mpdn2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l88 lab=onb}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l89 lab=ond}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l90 lab=vdd}
T {hold latch} -400 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mns1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l91 lab=qs}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l92 lab=opd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l93 lab=ms}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1500 0 0 {name=Mns2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l95 lab=ms}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l96 lab=qb}
C {devices/lab_pin.sym} 140 1530 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 140 1500 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1500 0 0 {name=Mps1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 260 1470 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l100 lab=opd}
C {devices/lab_pin.sym} 260 1530 0 1 {name=l101 lab=qs}
C {devices/lab_pin.sym} 260 1500 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1500 0 0 {name=Mps2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 340 1500 0 0 {name=l104 lab=qb}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l105 lab=qs}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1500 0 0 {name=Mnr1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 560 1470 0 1 {name=l107 lab=qb}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l108 lab=ond}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l109 lab=mr}
C {devices/lab_pin.sym} 560 1500 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1500 0 0 {name=Mnr2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 680 1470 0 1 {name=l111 lab=mr}
C {devices/lab_pin.sym} 640 1500 0 0 {name=l112 lab=qs}
C {devices/lab_pin.sym} 680 1530 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 680 1500 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1500 0 0 {name=Mpr1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l116 lab=ond}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l117 lab=qb}
C {devices/lab_pin.sym} 800 1500 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=Mpr2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l120 lab=qs}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l121 lab=qb}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1500 0 0 {name=Mnq model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l123 lab=q}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l124 lab=qb}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1100 1500 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mpq model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l128 lab=qb}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l129 lab=q}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l130 lab=vdd}
T {trim drivers} -400 1800 0 0 0.2 0.2 {}
T {b drives the inp ladder with the inverted bits, c the inn ladder with the bits} -400 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=Mnb0 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l131 lab=b0}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l132 lab=trim0}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1900 0 0 {name=Mpb0 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 140 1870 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 100 1900 0 0 {name=l136 lab=trim0}
C {devices/lab_pin.sym} 140 1930 0 1 {name=l137 lab=b0}
C {devices/lab_pin.sym} 140 1900 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=Mnb1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l139 lab=b1}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l140 lab=trim1}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1900 0 0 {name=Mpb1 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l144 lab=trim1}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l145 lab=b1}
C {devices/lab_pin.sym} 440 1900 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=Mnb2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l147 lab=b2}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l148 lab=trim2}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1900 0 0 {name=Mpb2 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 740 1870 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l152 lab=trim2}
C {devices/lab_pin.sym} 740 1930 0 1 {name=l153 lab=b2}
C {devices/lab_pin.sym} 740 1900 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=Mnb3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l155 lab=b3}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l156 lab=trim3}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1900 0 0 {name=Mpb3 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1040 1870 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1000 1900 0 0 {name=l160 lab=trim3}
C {devices/lab_pin.sym} 1040 1930 0 1 {name=l161 lab=b3}
C {devices/lab_pin.sym} 1040 1900 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=Mnb4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l163 lab=b4}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l164 lab=trim4}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1900 0 0 {name=Mpb4 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1340 1870 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1300 1900 0 0 {name=l168 lab=trim4}
C {devices/lab_pin.sym} 1340 1930 0 1 {name=l169 lab=b4}
C {devices/lab_pin.sym} 1340 1900 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=Mnb5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1520 1870 0 1 {name=l171 lab=b5}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l172 lab=trim5}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1900 0 0 {name=Mpb5 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1640 1870 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1600 1900 0 0 {name=l176 lab=trim5}
C {devices/lab_pin.sym} 1640 1930 0 1 {name=l177 lab=b5}
C {devices/lab_pin.sym} 1640 1900 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=Mnb6 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l179 lab=b6}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l180 lab=trim6}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1900 0 0 {name=Mpb6 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1940 1870 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1900 1900 0 0 {name=l184 lab=trim6}
C {devices/lab_pin.sym} 1940 1930 0 1 {name=l185 lab=b6}
C {devices/lab_pin.sym} 1940 1900 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=Mnc0 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2120 1870 0 1 {name=l187 lab=c0}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l188 lab=b0}
C {devices/lab_pin.sym} 2120 1930 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 2120 1900 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1900 0 0 {name=Mpc0 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2240 1870 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2200 1900 0 0 {name=l192 lab=b0}
C {devices/lab_pin.sym} 2240 1930 0 1 {name=l193 lab=c0}
C {devices/lab_pin.sym} 2240 1900 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1900 0 0 {name=Mnc1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2420 1870 0 1 {name=l195 lab=c1}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l196 lab=b1}
C {devices/lab_pin.sym} 2420 1930 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 2420 1900 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1900 0 0 {name=Mpc1 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2540 1870 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2500 1900 0 0 {name=l200 lab=b1}
C {devices/lab_pin.sym} 2540 1930 0 1 {name=l201 lab=c1}
C {devices/lab_pin.sym} 2540 1900 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1900 0 0 {name=Mnc2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2720 1870 0 1 {name=l203 lab=c2}
C {devices/lab_pin.sym} 2680 1900 0 0 {name=l204 lab=b2}
C {devices/lab_pin.sym} 2720 1930 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 2720 1900 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1900 0 0 {name=Mpc2 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 2840 1870 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 2800 1900 0 0 {name=l208 lab=b2}
C {devices/lab_pin.sym} 2840 1930 0 1 {name=l209 lab=c2}
C {devices/lab_pin.sym} 2840 1900 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1900 0 0 {name=Mnc3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 3020 1870 0 1 {name=l211 lab=c3}
C {devices/lab_pin.sym} 2980 1900 0 0 {name=l212 lab=b3}
C {devices/lab_pin.sym} 3020 1930 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 3020 1900 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1900 0 0 {name=Mpc3 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 3140 1870 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 3100 1900 0 0 {name=l216 lab=b3}
C {devices/lab_pin.sym} 3140 1930 0 1 {name=l217 lab=c3}
C {devices/lab_pin.sym} 3140 1900 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1900 0 0 {name=Mnc4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 3320 1870 0 1 {name=l219 lab=c4}
C {devices/lab_pin.sym} 3280 1900 0 0 {name=l220 lab=b4}
C {devices/lab_pin.sym} 3320 1930 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 3320 1900 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 1900 0 0 {name=Mpc4 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 3440 1870 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 3400 1900 0 0 {name=l224 lab=b4}
C {devices/lab_pin.sym} 3440 1930 0 1 {name=l225 lab=c4}
C {devices/lab_pin.sym} 3440 1900 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1900 0 0 {name=Mnc5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 3620 1870 0 1 {name=l227 lab=c5}
C {devices/lab_pin.sym} 3580 1900 0 0 {name=l228 lab=b5}
C {devices/lab_pin.sym} 3620 1930 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 3620 1900 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 1900 0 0 {name=Mpc5 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 3740 1870 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 3700 1900 0 0 {name=l232 lab=b5}
C {devices/lab_pin.sym} 3740 1930 0 1 {name=l233 lab=c5}
C {devices/lab_pin.sym} 3740 1900 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1900 0 0 {name=Mnc6 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 3920 1870 0 1 {name=l235 lab=c6}
C {devices/lab_pin.sym} 3880 1900 0 0 {name=l236 lab=b6}
C {devices/lab_pin.sym} 3920 1930 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 3920 1900 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 1900 0 0 {name=Mpc6 model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4040 1870 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 4000 1900 0 0 {name=l240 lab=b6}
C {devices/lab_pin.sym} 4040 1930 0 1 {name=l241 lab=c6}
C {devices/lab_pin.sym} 4040 1900 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1900 0 0 {name=Mntp model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4220 1870 0 1 {name=l243 lab=tp}
C {devices/lab_pin.sym} 4180 1900 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 4220 1930 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 4220 1900 0 1 {name=l246 lab=vss}
T {dummy drivers, so the end legs carry the same on-resistance as the bit legs. 2/6 gives equal pull-up and pull-down resistance} 4240 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 1900 0 0 {name=Mptp model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4340 1870 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 4300 1900 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 4340 1930 0 1 {name=l249 lab=tp}
C {devices/lab_pin.sym} 4340 1900 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1900 0 0 {name=Mntn model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4520 1870 0 1 {name=l251 lab=tn}
C {devices/lab_pin.sym} 4480 1900 0 0 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 4520 1930 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 4520 1900 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 1900 0 0 {name=Mptn model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4640 1870 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 4600 1900 0 0 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 4640 1930 0 1 {name=l257 lab=tn}
C {devices/lab_pin.sym} 4640 1900 0 1 {name=l258 lab=vdd}
T {R-2R ladder on inp} -400 2200 0 0 0.2 0.2 {}
T {2R legs are two 20 kohm units in series, so the ratio holds without head resistance. The ladder adds (64 - code) vdd/64 to inp and (code - 64) vdd/64 to inn, each scaled by 0.064} -400 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=Rpta model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l259 lab=tp}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l260 lab=ptm}
C {sg13g2_pr/rppd.sym} 100 2300 0 0 {name=Rptb model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 100 2270 0 0 {name=l261 lab=ptm}
C {devices/lab_pin.sym} 100 2330 0 0 {name=l262 lab=p0}
C {sg13g2_pr/rppd.sym} 200 2300 0 0 {name=Rp0a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l263 lab=b0}
C {devices/lab_pin.sym} 200 2330 0 0 {name=l264 lab=pm0}
C {sg13g2_pr/rppd.sym} 300 2300 0 0 {name=Rp0b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 2270 0 0 {name=l265 lab=pm0}
C {devices/lab_pin.sym} 300 2330 0 0 {name=l266 lab=p0}
C {sg13g2_pr/rppd.sym} 400 2300 0 0 {name=Rps0 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 400 2270 0 0 {name=l267 lab=p0}
C {devices/lab_pin.sym} 400 2330 0 0 {name=l268 lab=p1}
T {R plus half a driver's 330 ohm, so the R-2R ratio holds with the drivers in the legs} 440 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2300 0 0 {name=Rp1a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l269 lab=b1}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l270 lab=pm1}
C {sg13g2_pr/rppd.sym} 600 2300 0 0 {name=Rp1b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 2270 0 0 {name=l271 lab=pm1}
C {devices/lab_pin.sym} 600 2330 0 0 {name=l272 lab=p1}
C {sg13g2_pr/rppd.sym} 700 2300 0 0 {name=Rps1 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 700 2270 0 0 {name=l273 lab=p1}
C {devices/lab_pin.sym} 700 2330 0 0 {name=l274 lab=p2}
C {sg13g2_pr/rppd.sym} 800 2300 0 0 {name=Rp2a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 800 2270 0 0 {name=l275 lab=b2}
C {devices/lab_pin.sym} 800 2330 0 0 {name=l276 lab=pm2}
C {sg13g2_pr/rppd.sym} 900 2300 0 0 {name=Rp2b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 900 2270 0 0 {name=l277 lab=pm2}
C {devices/lab_pin.sym} 900 2330 0 0 {name=l278 lab=p2}
C {sg13g2_pr/rppd.sym} 1000 2300 0 0 {name=Rps2 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l279 lab=p2}
C {devices/lab_pin.sym} 1000 2330 0 0 {name=l280 lab=p3}
C {sg13g2_pr/rppd.sym} 1100 2300 0 0 {name=Rp3a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1100 2270 0 0 {name=l281 lab=b3}
C {devices/lab_pin.sym} 1100 2330 0 0 {name=l282 lab=pm3}
C {sg13g2_pr/rppd.sym} 1200 2300 0 0 {name=Rp3b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l283 lab=pm3}
C {devices/lab_pin.sym} 1200 2330 0 0 {name=l284 lab=p3}
C {sg13g2_pr/rppd.sym} 1300 2300 0 0 {name=Rps3 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1300 2270 0 0 {name=l285 lab=p3}
C {devices/lab_pin.sym} 1300 2330 0 0 {name=l286 lab=p4}
C {sg13g2_pr/rppd.sym} 1400 2300 0 0 {name=Rp4a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1400 2270 0 0 {name=l287 lab=b4}
C {devices/lab_pin.sym} 1400 2330 0 0 {name=l288 lab=pm4}
C {sg13g2_pr/rppd.sym} 1500 2300 0 0 {name=Rp4b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1500 2270 0 0 {name=l289 lab=pm4}
C {devices/lab_pin.sym} 1500 2330 0 0 {name=l290 lab=p4}
C {sg13g2_pr/rppd.sym} 1600 2300 0 0 {name=Rps4 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1600 2270 0 0 {name=l291 lab=p4}
C {devices/lab_pin.sym} 1600 2330 0 0 {name=l292 lab=p5}
C {sg13g2_pr/rppd.sym} 1700 2300 0 0 {name=Rp5a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1700 2270 0 0 {name=l293 lab=b5}
C {devices/lab_pin.sym} 1700 2330 0 0 {name=l294 lab=pm5}
C {sg13g2_pr/rppd.sym} 1800 2300 0 0 {name=Rp5b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1800 2270 0 0 {name=l295 lab=pm5}
C {devices/lab_pin.sym} 1800 2330 0 0 {name=l296 lab=p5}
C {sg13g2_pr/rppd.sym} 1900 2300 0 0 {name=Rps5 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1900 2270 0 0 {name=l297 lab=p5}
C {devices/lab_pin.sym} 1900 2330 0 0 {name=l298 lab=p6}
C {sg13g2_pr/rppd.sym} 2000 2300 0 0 {name=Rp6a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2000 2270 0 0 {name=l299 lab=b6}
C {devices/lab_pin.sym} 2000 2330 0 0 {name=l300 lab=pm6}
C {sg13g2_pr/rppd.sym} 2100 2300 0 0 {name=Rp6b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l301 lab=pm6}
C {devices/lab_pin.sym} 2100 2330 0 0 {name=l302 lab=p6}
C {sg13g2_pr/rppd.sym} 2200 2300 0 0 {name=Rpc model=rppd spiceprefix=X w=0.5u l=142u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2200 2270 0 0 {name=l303 lab=p6}
C {devices/lab_pin.sym} 2200 2330 0 0 {name=l304 lab=inp}
T {73 kohm, with the ladder's 20 kohm a 0.064 share of the input node} 2240 2250 0 0 0.2 0.2 {}
T {R-2R ladder on inn} -400 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=Rnta model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l305 lab=tn}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l306 lab=ntm}
C {sg13g2_pr/rppd.sym} 100 2700 0 0 {name=Rntb model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 100 2670 0 0 {name=l307 lab=ntm}
C {devices/lab_pin.sym} 100 2730 0 0 {name=l308 lab=n0}
C {sg13g2_pr/rppd.sym} 200 2700 0 0 {name=Rn0a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 200 2670 0 0 {name=l309 lab=c0}
C {devices/lab_pin.sym} 200 2730 0 0 {name=l310 lab=nm0}
C {sg13g2_pr/rppd.sym} 300 2700 0 0 {name=Rn0b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l311 lab=nm0}
C {devices/lab_pin.sym} 300 2730 0 0 {name=l312 lab=n0}
C {sg13g2_pr/rppd.sym} 400 2700 0 0 {name=Rns0 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l313 lab=n0}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l314 lab=n1}
C {sg13g2_pr/rppd.sym} 500 2700 0 0 {name=Rn1a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l315 lab=c1}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l316 lab=nm1}
C {sg13g2_pr/rppd.sym} 600 2700 0 0 {name=Rn1b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l317 lab=nm1}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l318 lab=n1}
C {sg13g2_pr/rppd.sym} 700 2700 0 0 {name=Rns1 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 700 2670 0 0 {name=l319 lab=n1}
C {devices/lab_pin.sym} 700 2730 0 0 {name=l320 lab=n2}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=Rn2a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l321 lab=c2}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l322 lab=nm2}
C {sg13g2_pr/rppd.sym} 900 2700 0 0 {name=Rn2b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l323 lab=nm2}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l324 lab=n2}
C {sg13g2_pr/rppd.sym} 1000 2700 0 0 {name=Rns2 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l325 lab=n2}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l326 lab=n3}
C {sg13g2_pr/rppd.sym} 1100 2700 0 0 {name=Rn3a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1100 2670 0 0 {name=l327 lab=c3}
C {devices/lab_pin.sym} 1100 2730 0 0 {name=l328 lab=nm3}
C {sg13g2_pr/rppd.sym} 1200 2700 0 0 {name=Rn3b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l329 lab=nm3}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l330 lab=n3}
C {sg13g2_pr/rppd.sym} 1300 2700 0 0 {name=Rns3 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1300 2670 0 0 {name=l331 lab=n3}
C {devices/lab_pin.sym} 1300 2730 0 0 {name=l332 lab=n4}
C {sg13g2_pr/rppd.sym} 1400 2700 0 0 {name=Rn4a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1400 2670 0 0 {name=l333 lab=c4}
C {devices/lab_pin.sym} 1400 2730 0 0 {name=l334 lab=nm4}
C {sg13g2_pr/rppd.sym} 1500 2700 0 0 {name=Rn4b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l335 lab=nm4}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l336 lab=n4}
C {sg13g2_pr/rppd.sym} 1600 2700 0 0 {name=Rns4 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1600 2670 0 0 {name=l337 lab=n4}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l338 lab=n5}
C {sg13g2_pr/rppd.sym} 1700 2700 0 0 {name=Rn5a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1700 2670 0 0 {name=l339 lab=c5}
C {devices/lab_pin.sym} 1700 2730 0 0 {name=l340 lab=nm5}
C {sg13g2_pr/rppd.sym} 1800 2700 0 0 {name=Rn5b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l341 lab=nm5}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l342 lab=n5}
C {sg13g2_pr/rppd.sym} 1900 2700 0 0 {name=Rns5 model=rppd spiceprefix=X w=0.5u l=38.8u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1900 2670 0 0 {name=l343 lab=n5}
C {devices/lab_pin.sym} 1900 2730 0 0 {name=l344 lab=n6}
C {sg13g2_pr/rppd.sym} 2000 2700 0 0 {name=Rn6a model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2000 2670 0 0 {name=l345 lab=c6}
C {devices/lab_pin.sym} 2000 2730 0 0 {name=l346 lab=nm6}
C {sg13g2_pr/rppd.sym} 2100 2700 0 0 {name=Rn6b model=rppd spiceprefix=X w=0.5u l=38.5u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l347 lab=nm6}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l348 lab=n6}
C {sg13g2_pr/rppd.sym} 2200 2700 0 0 {name=Rnc model=rppd spiceprefix=X w=0.5u l=142u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2200 2670 0 0 {name=l349 lab=n6}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l350 lab=inn}
