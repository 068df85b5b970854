v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary tail DAC, 125/32 uA a step} -600 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=b4}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=b5}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=b6}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=b7}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=b8}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=b9}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=b10}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=iref}
C {devices/iopin.sym} -600 -160 0 0 {name=p13 lab=out}
C {devices/iopin.sym} -600 -140 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p15 lab=vss}
T {self-biased cascode reference} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=R1 w=1u l=10u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -200 -180 0 0 {name=p16 lab=iref}
C {devices/lab_pin.sym} -200 -120 0 0 {name=p17 lab=ng}
T {iref times R puts the mirror Vds near 0.2 V (0.19 to 0.2 V over the corners), low enough to fit under the npn emitters} -160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=127}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p18 lab=ng}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p19 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p20 lab=cref}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p21 lab=vss}
T {cascodes at the reference's density, small because all 10362 gates hang on iref} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p22 lab=cref}
C {devices/lab_pin.sym} -20 0 0 0 {name=p23 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p24 lab=sref}
C {devices/lab_pin.sym} 20 0 0 1 {name=p25 lab=vss}
T {always-on copy of the bit switch} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=127}
C {devices/lab_pin.sym} 20 170 0 1 {name=p26 lab=sref}
C {devices/lab_pin.sym} -20 200 0 0 {name=p27 lab=ng}
C {devices/lab_pin.sym} 20 230 0 1 {name=p28 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=p29 lab=vss}
T {reference elements} 40 150 0 0 0.2 0.2 {}
T {Elements are 0.25u/0.4u so that iref alone charges the 10362 gates on ng within the lane's 200 ns operating point. At 0.6u/2u ng took about 1 us and the replica currents started near half their codes.} 40 190 0 0 0.2 0.2 {}
T {127 elements, not 128: the step comes out 0.8% high, as the tap DACs do at their working point} 40 170 0 0 0.2 0.2 {}
T {two npn13G2v 4 x 5 um hold full scale (8 mA) down to out = 0.7 V within vce_max} 40 -490 0 0 0.2 0.2 {}
T {bases on vdd hold cas, and every MOS node, below vdd whatever out does} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 -400 0 0 {name=Q1 model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 20 -430 0 1 {name=p30 lab=out}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p31 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p32 lab=cas}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p33 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 150 -400 0 0 {name=Q2 model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 170 -430 0 1 {name=p34 lab=out}
C {devices/lab_pin.sym} 130 -400 0 0 {name=p35 lab=vdd}
C {devices/lab_pin.sym} 170 -370 0 1 {name=p36 lab=cas}
C {devices/lab_pin.sym} 170 -400 0 1 {name=p37 lab=vss}
T {b0, 5 elements (3.937 uA)} 280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=5}
C {devices/lab_pin.sym} 320 -230 0 1 {name=p38 lab=cas}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p39 lab=iref}
C {devices/lab_pin.sym} 320 -170 0 1 {name=p40 lab=c0}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=0.3125u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p42 lab=c0}
C {devices/lab_pin.sym} 280 0 0 0 {name=p43 lab=b0}
C {devices/lab_pin.sym} 320 30 0 1 {name=p44 lab=s0}
C {devices/lab_pin.sym} 320 0 0 1 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=5}
C {devices/lab_pin.sym} 320 170 0 1 {name=p46 lab=s0}
C {devices/lab_pin.sym} 280 200 0 0 {name=p47 lab=ng}
C {devices/lab_pin.sym} 320 230 0 1 {name=p48 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=p49 lab=vss}
T {b1, 10 elements (7.874 uA)} 530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=10}
C {devices/lab_pin.sym} 570 -230 0 1 {name=p50 lab=cas}
C {devices/lab_pin.sym} 530 -200 0 0 {name=p51 lab=iref}
C {devices/lab_pin.sym} 570 -170 0 1 {name=p52 lab=c1}
C {devices/lab_pin.sym} 570 -200 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=0.625u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 570 -30 0 1 {name=p54 lab=c1}
C {devices/lab_pin.sym} 530 0 0 0 {name=p55 lab=b1}
C {devices/lab_pin.sym} 570 30 0 1 {name=p56 lab=s1}
C {devices/lab_pin.sym} 570 0 0 1 {name=p57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=10}
C {devices/lab_pin.sym} 570 170 0 1 {name=p58 lab=s1}
C {devices/lab_pin.sym} 530 200 0 0 {name=p59 lab=ng}
C {devices/lab_pin.sym} 570 230 0 1 {name=p60 lab=vss}
C {devices/lab_pin.sym} 570 200 0 1 {name=p61 lab=vss}
T {b2, 20 elements (15.75 uA)} 780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=20}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p62 lab=cas}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p63 lab=iref}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p64 lab=c2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=1.25u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p66 lab=c2}
C {devices/lab_pin.sym} 780 0 0 0 {name=p67 lab=b2}
C {devices/lab_pin.sym} 820 30 0 1 {name=p68 lab=s2}
C {devices/lab_pin.sym} 820 0 0 1 {name=p69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=20}
C {devices/lab_pin.sym} 820 170 0 1 {name=p70 lab=s2}
C {devices/lab_pin.sym} 780 200 0 0 {name=p71 lab=ng}
C {devices/lab_pin.sym} 820 230 0 1 {name=p72 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=p73 lab=vss}
T {b3, 40 elements (31.5 uA)} 1030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=40}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=p74 lab=cas}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=p75 lab=iref}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=p76 lab=c3}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=p77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=2.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=p78 lab=c3}
C {devices/lab_pin.sym} 1030 0 0 0 {name=p79 lab=b3}
C {devices/lab_pin.sym} 1070 30 0 1 {name=p80 lab=s3}
C {devices/lab_pin.sym} 1070 0 0 1 {name=p81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=40}
C {devices/lab_pin.sym} 1070 170 0 1 {name=p82 lab=s3}
C {devices/lab_pin.sym} 1030 200 0 0 {name=p83 lab=ng}
C {devices/lab_pin.sym} 1070 230 0 1 {name=p84 lab=vss}
C {devices/lab_pin.sym} 1070 200 0 1 {name=p85 lab=vss}
T {b4, 80 elements (62.99 uA)} 1280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=80}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=p86 lab=cas}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=p87 lab=iref}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=p88 lab=c4}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p90 lab=c4}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p91 lab=b4}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p92 lab=s4}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=80}
C {devices/lab_pin.sym} 1320 170 0 1 {name=p94 lab=s4}
C {devices/lab_pin.sym} 1280 200 0 0 {name=p95 lab=ng}
C {devices/lab_pin.sym} 1320 230 0 1 {name=p96 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=p97 lab=vss}
T {b5, 160 elements (126 uA)} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=160}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=p98 lab=cas}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=p99 lab=iref}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=p100 lab=c5}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=p101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=5}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=p102 lab=c5}
C {devices/lab_pin.sym} 1530 0 0 0 {name=p103 lab=b5}
C {devices/lab_pin.sym} 1570 30 0 1 {name=p104 lab=s5}
C {devices/lab_pin.sym} 1570 0 0 1 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=160}
C {devices/lab_pin.sym} 1570 170 0 1 {name=p106 lab=s5}
C {devices/lab_pin.sym} 1530 200 0 0 {name=p107 lab=ng}
C {devices/lab_pin.sym} 1570 230 0 1 {name=p108 lab=vss}
C {devices/lab_pin.sym} 1570 200 0 1 {name=p109 lab=vss}
T {b6, 320 elements (252 uA)} 1780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M22 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=320}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=p110 lab=cas}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=p111 lab=iref}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=p112 lab=c6}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=p113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M23 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=10}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p114 lab=c6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p115 lab=b6}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p116 lab=s6}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=320}
C {devices/lab_pin.sym} 1820 170 0 1 {name=p118 lab=s6}
C {devices/lab_pin.sym} 1780 200 0 0 {name=p119 lab=ng}
C {devices/lab_pin.sym} 1820 230 0 1 {name=p120 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=p121 lab=vss}
T {b7, 640 elements (503.9 uA)} 2030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -200 0 0 {name=M25 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=640}
C {devices/lab_pin.sym} 2070 -230 0 1 {name=p122 lab=cas}
C {devices/lab_pin.sym} 2030 -200 0 0 {name=p123 lab=iref}
C {devices/lab_pin.sym} 2070 -170 0 1 {name=p124 lab=c7}
C {devices/lab_pin.sym} 2070 -200 0 1 {name=p125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 0 0 0 {name=M26 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=20}
C {devices/lab_pin.sym} 2070 -30 0 1 {name=p126 lab=c7}
C {devices/lab_pin.sym} 2030 0 0 0 {name=p127 lab=b7}
C {devices/lab_pin.sym} 2070 30 0 1 {name=p128 lab=s7}
C {devices/lab_pin.sym} 2070 0 0 1 {name=p129 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 200 0 0 {name=M27 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=640}
C {devices/lab_pin.sym} 2070 170 0 1 {name=p130 lab=s7}
C {devices/lab_pin.sym} 2030 200 0 0 {name=p131 lab=ng}
C {devices/lab_pin.sym} 2070 230 0 1 {name=p132 lab=vss}
C {devices/lab_pin.sym} 2070 200 0 1 {name=p133 lab=vss}
T {b8, 1280 elements (1.008 mA)} 2280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M28 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=1280}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=p134 lab=cas}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=p135 lab=iref}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=p136 lab=c8}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=p137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M29 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=40}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=p138 lab=c8}
C {devices/lab_pin.sym} 2280 0 0 0 {name=p139 lab=b8}
C {devices/lab_pin.sym} 2320 30 0 1 {name=p140 lab=s8}
C {devices/lab_pin.sym} 2320 0 0 1 {name=p141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M30 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=1280}
C {devices/lab_pin.sym} 2320 170 0 1 {name=p142 lab=s8}
C {devices/lab_pin.sym} 2280 200 0 0 {name=p143 lab=ng}
C {devices/lab_pin.sym} 2320 230 0 1 {name=p144 lab=vss}
C {devices/lab_pin.sym} 2320 200 0 1 {name=p145 lab=vss}
T {b9, 2560 elements (2.016 mA)} 2530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -200 0 0 {name=M31 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=2560}
C {devices/lab_pin.sym} 2570 -230 0 1 {name=p146 lab=cas}
C {devices/lab_pin.sym} 2530 -200 0 0 {name=p147 lab=iref}
C {devices/lab_pin.sym} 2570 -170 0 1 {name=p148 lab=c9}
C {devices/lab_pin.sym} 2570 -200 0 1 {name=p149 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 0 0 0 {name=M32 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=80}
C {devices/lab_pin.sym} 2570 -30 0 1 {name=p150 lab=c9}
C {devices/lab_pin.sym} 2530 0 0 0 {name=p151 lab=b9}
C {devices/lab_pin.sym} 2570 30 0 1 {name=p152 lab=s9}
C {devices/lab_pin.sym} 2570 0 0 1 {name=p153 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 200 0 0 {name=M33 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=2560}
C {devices/lab_pin.sym} 2570 170 0 1 {name=p154 lab=s9}
C {devices/lab_pin.sym} 2530 200 0 0 {name=p155 lab=ng}
C {devices/lab_pin.sym} 2570 230 0 1 {name=p156 lab=vss}
C {devices/lab_pin.sym} 2570 200 0 1 {name=p157 lab=vss}
T {b10, 5120 elements (4.031 mA)} 2780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=M34 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.3u ng=1 m=5120}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=p158 lab=cas}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=p159 lab=iref}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=p160 lab=c10}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=p161 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M35 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=160}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=p162 lab=c10}
C {devices/lab_pin.sym} 2780 0 0 0 {name=p163 lab=b10}
C {devices/lab_pin.sym} 2820 30 0 1 {name=p164 lab=s10}
C {devices/lab_pin.sym} 2820 0 0 1 {name=p165 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M36 model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.4u ng=1 m=5120}
C {devices/lab_pin.sym} 2820 170 0 1 {name=p166 lab=s10}
C {devices/lab_pin.sym} 2780 200 0 0 {name=p167 lab=ng}
C {devices/lab_pin.sym} 2820 230 0 1 {name=p168 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=p169 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -150 0 0 {name=C2 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {devices/lab_pin.sym} -400 -180 0 0 {name=p170 lab=iref}
C {devices/lab_pin.sym} -400 -120 0 0 {name=p171 lab=vss}
T {about 2.4 pF, holds the cascode gates across a code change} -360 -200 0 0 0.2 0.2 {}
T {route to the output stage} -200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=p172 lab=out}
C {devices/lab_pin.sym} 0 530 0 0 {name=p173 lab=vss}
