v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary tail DAC, 125 uA a step} -600 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=b4}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=b5}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=iref}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=vss}
T {self-biased cascode reference} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=R1 w=1u l=8u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -200 -180 0 0 {name=p11 lab=iref}
C {devices/lab_pin.sym} -200 -120 0 0 {name=p12 lab=ng}
T {iref times R puts the mirror Vds near 0.2 V, low enough to fit under the npn emitters} -160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=4}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p13 lab=ng}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p14 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p15 lab=cref}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p16 lab=vss}
T {cascode, 6u/0.3u a 25 uA, wide so it stays saturated between the mirror and cas} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p17 lab=cref}
C {devices/lab_pin.sym} -20 0 0 0 {name=p18 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p19 lab=sref}
C {devices/lab_pin.sym} 20 0 0 1 {name=p20 lab=vss}
T {always-on copy of the bit switch} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=1 m=4}
C {devices/lab_pin.sym} 20 170 0 1 {name=p21 lab=sref}
C {devices/lab_pin.sym} -20 200 0 0 {name=p22 lab=ng}
C {devices/lab_pin.sym} 20 230 0 1 {name=p23 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=p24 lab=vss}
T {element 25 uA, 8u/1u for 0.1 V of overdrive under cas, 4 of them take iref} 40 150 0 0 0.2 0.2 {}
T {two npn13G2v 4 x 5 um carry full scale (7.9 mA) at 0.2 mA/um, as in tail_dac11} 40 -490 0 0 0.2 0.2 {}
T {bases on vdd hold cas, and every MOS node, below vdd at any out, also at code 0} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 -400 0 0 {name=Q1 model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 20 -430 0 1 {name=p101 lab=out}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p102 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p103 lab=cas}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p104 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 150 -400 0 0 {name=Q2 model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 170 -430 0 1 {name=p105 lab=out}
C {devices/lab_pin.sym} 130 -400 0 0 {name=p106 lab=vdd}
C {devices/lab_pin.sym} 170 -370 0 1 {name=p107 lab=cas}
C {devices/lab_pin.sym} 170 -400 0 1 {name=p108 lab=vss}
T {b0, 5 elements (125 uA)} 280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=5}
C {devices/lab_pin.sym} 320 -230 0 1 {name=p25 lab=cas}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p26 lab=iref}
C {devices/lab_pin.sym} 320 -170 0 1 {name=p27 lab=c0}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=5}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p29 lab=c0}
C {devices/lab_pin.sym} 280 0 0 0 {name=p30 lab=b0}
C {devices/lab_pin.sym} 320 30 0 1 {name=p31 lab=s0}
C {devices/lab_pin.sym} 320 0 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=1 m=5}
C {devices/lab_pin.sym} 320 170 0 1 {name=p33 lab=s0}
C {devices/lab_pin.sym} 280 200 0 0 {name=p34 lab=ng}
C {devices/lab_pin.sym} 320 230 0 1 {name=p35 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=p36 lab=vss}
T {b1, 10 elements (250 uA)} 530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=10}
C {devices/lab_pin.sym} 570 -230 0 1 {name=p37 lab=cas}
C {devices/lab_pin.sym} 530 -200 0 0 {name=p38 lab=iref}
C {devices/lab_pin.sym} 570 -170 0 1 {name=p39 lab=c1}
C {devices/lab_pin.sym} 570 -200 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=10}
C {devices/lab_pin.sym} 570 -30 0 1 {name=p41 lab=c1}
C {devices/lab_pin.sym} 530 0 0 0 {name=p42 lab=b1}
C {devices/lab_pin.sym} 570 30 0 1 {name=p43 lab=s1}
C {devices/lab_pin.sym} 570 0 0 1 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=1 m=10}
C {devices/lab_pin.sym} 570 170 0 1 {name=p45 lab=s1}
C {devices/lab_pin.sym} 530 200 0 0 {name=p46 lab=ng}
C {devices/lab_pin.sym} 570 230 0 1 {name=p47 lab=vss}
C {devices/lab_pin.sym} 570 200 0 1 {name=p48 lab=vss}
T {b2, 20 elements (500 uA)} 780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=20}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p49 lab=cas}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p50 lab=iref}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p51 lab=c2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=20}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p53 lab=c2}
C {devices/lab_pin.sym} 780 0 0 0 {name=p54 lab=b2}
C {devices/lab_pin.sym} 820 30 0 1 {name=p55 lab=s2}
C {devices/lab_pin.sym} 820 0 0 1 {name=p56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=1 m=20}
C {devices/lab_pin.sym} 820 170 0 1 {name=p57 lab=s2}
C {devices/lab_pin.sym} 780 200 0 0 {name=p58 lab=ng}
C {devices/lab_pin.sym} 820 230 0 1 {name=p59 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=p60 lab=vss}
T {b3, 40 elements (1 mA)} 1030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=40}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=p61 lab=cas}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=p62 lab=iref}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=p63 lab=c3}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=40}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=p65 lab=c3}
C {devices/lab_pin.sym} 1030 0 0 0 {name=p66 lab=b3}
C {devices/lab_pin.sym} 1070 30 0 1 {name=p67 lab=s3}
C {devices/lab_pin.sym} 1070 0 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=1 m=40}
C {devices/lab_pin.sym} 1070 170 0 1 {name=p69 lab=s3}
C {devices/lab_pin.sym} 1030 200 0 0 {name=p70 lab=ng}
C {devices/lab_pin.sym} 1070 230 0 1 {name=p71 lab=vss}
C {devices/lab_pin.sym} 1070 200 0 1 {name=p72 lab=vss}
T {b4, 80 elements (2 mA)} 1280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=80}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=p73 lab=cas}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=p74 lab=iref}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=p75 lab=c4}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=80}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p77 lab=c4}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p78 lab=b4}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p79 lab=s4}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=1 m=80}
C {devices/lab_pin.sym} 1320 170 0 1 {name=p81 lab=s4}
C {devices/lab_pin.sym} 1280 200 0 0 {name=p82 lab=ng}
C {devices/lab_pin.sym} 1320 230 0 1 {name=p83 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=p84 lab=vss}
T {b5, 160 elements (4 mA)} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=6u l=0.3u ng=1 m=160}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=p85 lab=cas}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=p86 lab=iref}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=p87 lab=c5}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=p88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=160}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=p89 lab=c5}
C {devices/lab_pin.sym} 1530 0 0 0 {name=p90 lab=b5}
C {devices/lab_pin.sym} 1570 30 0 1 {name=p91 lab=s5}
C {devices/lab_pin.sym} 1570 0 0 1 {name=p92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=8u l=1u ng=1 m=160}
C {devices/lab_pin.sym} 1570 170 0 1 {name=p93 lab=s5}
C {devices/lab_pin.sym} 1530 200 0 0 {name=p94 lab=ng}
C {devices/lab_pin.sym} 1570 230 0 1 {name=p95 lab=vss}
C {devices/lab_pin.sym} 1570 200 0 1 {name=p96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -150 0 0 {name=C2 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
C {devices/lab_pin.sym} -400 -180 0 0 {name=p97 lab=iref}
C {devices/lab_pin.sym} -400 -120 0 0 {name=p98 lab=vss}
T {about 1.4 pF, enough now that the npn shields the cascode gates from out, and more would slow the start-up} -360 -200 0 0 0.2 0.2 {}
T {route to the output stage} -200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=p99 lab=out}
C {devices/lab_pin.sym} 0 530 0 0 {name=p100 lab=vss}
