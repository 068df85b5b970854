v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMOS to CML data level} -600 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=ab}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=op}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=vbn}
T {loads} -200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R1 w=1u l=6u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -530 0 0 {name=p9 lab=vcc}
C {devices/lab_pin.sym} 0 -470 0 0 {name=p10 lab=on}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=R2 w=1u l=6u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 200 -530 0 0 {name=p11 lab=vcc}
C {devices/lab_pin.sym} 200 -470 0 0 {name=p12 lab=op}
T {cascodes} -200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=p13 lab=on}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p14 lab=vcas}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p15 lab=ca}
C {devices/lab_pin.sym} 20 -300 0 1 {name=p16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -330 0 1 {name=p17 lab=op}
C {devices/lab_pin.sym} 180 -300 0 0 {name=p18 lab=vcas}
C {devices/lab_pin.sym} 220 -270 0 1 {name=p19 lab=cb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=p20 lab=vss}
T {input pair} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=p21 lab=ca}
C {devices/lab_pin.sym} -20 -100 0 0 {name=p22 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=p23 lab=tail}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p24 lab=vss}
T {bases swing 0 to vdd, emitters near 0.4 V} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=p25 lab=cb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p26 lab=ab}
C {devices/lab_pin.sym} 220 -70 0 1 {name=p27 lab=tail}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p28 lab=vss}
T {tail} -200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=4}
C {devices/lab_pin.sym} 120 70 0 1 {name=p29 lab=tail}
C {devices/lab_pin.sym} 80 100 0 0 {name=p30 lab=vbn}
C {devices/lab_pin.sym} 120 130 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=p32 lab=vss}
T {cascode bias} 500 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -500 0 0 {name=R3 w=0.5u l=7.9u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 -530 0 0 {name=p33 lab=vcc}
C {devices/lab_pin.sym} 600 -470 0 0 {name=p34 lab=vcas}
T {vcas near 0.775 vcc. A cascode that turns on with its collector still at vcc sees vcc - vcas + V_BE, about 1.42 V at 2.625 V} 640 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=R4 w=0.5u l=27.8u model=rhigh spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 -330 0 0 {name=p35 lab=vcas}
C {devices/lab_pin.sym} 600 -270 0 0 {name=p36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C1 model=cap_cmim spiceprefix=X w=10u l=10u m=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=p37 lab=vcas}
C {devices/lab_pin.sym} 800 -270 0 0 {name=p38 lab=vss}
T {route to the mux tree} 1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -500 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=p39 lab=op}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=p40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -500 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=p41 lab=on}
C {devices/lab_pin.sym} 1300 -470 0 0 {name=p42 lab=vss}
T {off-side bleeds} -200 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=3u ng=1 m=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=p43 lab=ca}
C {devices/lab_pin.sym} -20 300 0 0 {name=p44 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=p45 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=p46 lab=vss}
T {about 2 uA, 3 mV off the high level. An off ca floated to vcas - 0.35 V without them and sits near vcas - 0.7 V with them} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=0.3u l=3u ng=1 m=1}
C {devices/lab_pin.sym} 20 390 0 1 {name=p47 lab=cb}
C {devices/lab_pin.sym} -20 420 0 0 {name=p48 lab=vbn}
C {devices/lab_pin.sym} 20 450 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=p50 lab=vss}
T {cascode emitter caps} 500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C4 model=cap_cmim spiceprefix=X w=1.8u l=1.8u m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=p51 lab=ca}
C {devices/lab_pin.sym} 600 330 0 0 {name=p52 lab=vss}
T {about 5 fF. Takes 0.1 V off the kick that a rising base couples through C_BC into its off collector while a and ab are both low} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 420 0 0 {name=C5 model=cap_cmim spiceprefix=X w=1.8u l=1.8u m=1}
C {devices/lab_pin.sym} 600 390 0 0 {name=p53 lab=cb}
C {devices/lab_pin.sym} 600 450 0 0 {name=p54 lab=vss}
