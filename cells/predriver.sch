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
T {1 emitter at 1 mA: light load on the mux output} -970 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1000 -400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -980 -430 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} -980 -370 0 1 {name=l3 lab=bp}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l4 lab=vss}
T {1 emitter at 1 mA: light load on the mux output} -490 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -520 -400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -500 -430 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} -540 -400 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} -500 -370 0 1 {name=l7 lab=bn}
C {devices/lab_pin.sym} -500 -400 0 1 {name=l8 lab=vss}
T {450 ohm: drops the follower drain under 1.6 V} -970 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 -200 0 0 {name=R6 w=1e-6 l=1.47e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -1000 -230 0 0 {name=l9 lab=bp}
C {devices/lab_pin.sym} -1000 -170 0 0 {name=l10 lab=gp}
T {450 ohm: drops the follower drain under 1.6 V} -490 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -520 -200 0 0 {name=R7 w=1e-6 l=1.47e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -520 -230 0 0 {name=l11 lab=bn}
C {devices/lab_pin.sym} -520 -170 0 0 {name=l12 lab=gn}
T {20 units: 1 mA} -970 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=20}
C {devices/lab_pin.sym} -980 -30 0 1 {name=l13 lab=gp}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} -980 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -980 0 0 1 {name=l16 lab=vss}
T {20 units: 1 mA} -490 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=20}
C {devices/lab_pin.sym} -500 -30 0 1 {name=l17 lab=gn}
C {devices/lab_pin.sym} -540 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} -500 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -500 0 0 1 {name=l20 lab=vss}
T {input pair} -80 -560 0 0 0.2 0.2 {}
T {200 ohm: 400 mV swing at the 2 mA tail} 30 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1 w=2e-6 l=1.27e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l21 lab=vcc}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l22 lab=cp}
T {200 ohm: 400 mV swing at the 2 mA tail} 510 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -600 0 0 {name=R2 w=2e-6 l=1.27e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 480 -630 0 0 {name=l23 lab=vcc}
C {devices/lab_pin.sym} 480 -570 0 0 {name=l24 lab=cn}
T {2 emitters: 1 mA each, near peak ft} 30 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l25 lab=cn}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 lab=bp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l27 lab=ta}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l28 lab=vss}
T {2 emitters: 1 mA each, near peak ft} 510 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l29 lab=cp}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l30 lab=bn}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l31 lab=ta}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l32 lab=vss}
T {40 units of 50 uA: 2 mA tail} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=40}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=ta}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
T {output followers} 920 -560 0 0 0.2 0.2 {}
T {2 emitters: drives 8 tap emitters and the route} 1030 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l37 lab=vcc}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l38 lab=cp}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l39 lab=op}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l40 lab=vss}
T {2 emitters: drives 8 tap emitters and the route} 1510 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l41 lab=vcc}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l42 lab=cn}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l43 lab=on}
C {devices/lab_pin.sym} 1500 -400 0 1 {name=l44 lab=vss}
T {220 ohm: drops the follower drain under 1.6 V} 1030 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=R4 w=2e-6 l=1.43e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l45 lab=op}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l46 lab=fp}
T {220 ohm: drops the follower drain under 1.6 V} 1510 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 -200 0 0 {name=R5 w=2e-6 l=1.43e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1480 -230 0 0 {name=l47 lab=on}
C {devices/lab_pin.sym} 1480 -170 0 0 {name=l48 lab=fn}
T {2 mA: pulls down 90 fF in about 20 ps} 1030 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=40}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l49 lab=fp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l52 lab=vss}
T {2 mA: pulls down 90 fF in about 20 ps} 1510 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=40}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l53 lab=fn}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l56 lab=vss}
T {route loads} 1920 -560 0 0 0.2 0.2 {}
T {15 fF: route to the tap bases} 2030 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -400 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l57 lab=op}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l58 lab=vss}
T {15 fF: route to the tap bases} 2510 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2480 -400 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 2480 -430 0 0 {name=l59 lab=on}
C {devices/lab_pin.sym} 2480 -370 0 0 {name=l60 lab=vss}
