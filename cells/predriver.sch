v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -980 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -1200 -960 0 0 {name=p2 lab=dn}
C {devices/opin.sym} -1200 -940 0 0 {name=p3 lab=op}
C {devices/opin.sym} -1200 -920 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -1200 -900 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -1200 -880 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -1200 -860 0 0 {name=p7 lab=vbn}
T {input followers} -1080 -560 0 0 0.2 0.2 {}
T {one V_BE down keeps the switching pair out of saturation} -970 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1000 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -980 -430 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} -980 -370 0 1 {name=l3 lab=bp}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} -520 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -500 -430 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} -540 -400 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} -500 -370 0 1 {name=l7 lab=bn}
C {devices/lab_pin.sym} -500 -400 0 1 {name=l8 lab=vss}
T {1.5 kohm holds the sink drain under 1.6 V} -970 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 -200 0 0 {name=R4 w=1e-6 l=5.53e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -1000 -230 0 0 {name=l9 lab=bp}
C {devices/lab_pin.sym} -1000 -170 0 0 {name=l10 lab=gp}
C {sg13g2_pr/rppd.sym} -520 -200 0 0 {name=R5 w=1e-6 l=5.53e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -520 -230 0 0 {name=l11 lab=bn}
C {devices/lab_pin.sym} -520 -170 0 0 {name=l12 lab=gn}
T {follower sinks} -970 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=6}
C {devices/lab_pin.sym} -980 -30 0 1 {name=l13 lab=gp}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} -980 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 0 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=6}
C {devices/lab_pin.sym} -500 -30 0 1 {name=l17 lab=gn}
C {devices/lab_pin.sym} -540 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} -500 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -500 0 0 1 {name=l20 lab=vss}
T {switching pair} -80 -960 0 0 0.2 0.2 {}
T {102 ohm puts the high level near vcc - 0.53 V} 270 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 -800 0 0 {name=R3 w=6e-6 l=2.09e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 240 -830 0 0 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 240 -770 0 0 {name=l22 lab=cm}
T {0.6 pF keeps cm still against the tap base currents} 750 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 -800 0 0 {name=C3 model=cap_cmim spiceprefix=X w=20e-6 l=20e-6 m=1}
C {devices/lab_pin.sym} 720 -830 0 0 {name=l23 lab=vcc}
C {devices/lab_pin.sym} 720 -770 0 0 {name=l24 lab=cm}
T {loads} 30 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1 w=5e-6 l=1.08e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l25 lab=cm}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l26 lab=on}
C {sg13g2_pr/rppd.sym} 480 -600 0 0 {name=R2 w=5e-6 l=1.08e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 480 -630 0 0 {name=l27 lab=cm}
C {devices/lab_pin.sym} 480 -570 0 0 {name=l28 lab=op}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l29 lab=on}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l30 lab=bp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l31 lab=ta}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l33 lab=op}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l34 lab=bn}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l35 lab=ta}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l36 lab=vss}
T {tail, 5.3 mA. The wide top device holds the bottom one near 0.15 V, so the current and the high level barely move when ta follows vcc} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=544}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l37 lab=ta}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l39 lab=ts}
C {devices/lab_pin.sym} 20 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=136}
C {devices/lab_pin.sym} 20 130 0 1 {name=l41 lab=ts}
C {devices/lab_pin.sym} -20 160 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 20 190 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l48 lab=vss}
T {route loads} 920 -560 0 0 0.2 0.2 {}
T {15 fF each, route to the tap bases} 1030 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l43 lab=op}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 -400 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l45 lab=on}
C {devices/lab_pin.sym} 1480 -370 0 0 {name=l46 lab=vss}
