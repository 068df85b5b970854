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
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=R1 w=1u l=16u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -200 -180 0 0 {name=p16 lab=iref}
C {devices/lab_pin.sym} -200 -120 0 0 {name=p17 lab=ng}
T {iref times R sets the mirror Vds near 0.3 V} -160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=4}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p18 lab=ng}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p19 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p20 lab=cref}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p21 lab=vss}
T {cascode, 1.5u/0.3u a 25 uA, small drain area on out} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p22 lab=cref}
C {devices/lab_pin.sym} -20 0 0 0 {name=p23 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p24 lab=sref}
C {devices/lab_pin.sym} 20 0 0 1 {name=p25 lab=vss}
T {always-on copy of the bit switch} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=128}
C {devices/lab_pin.sym} 20 170 0 1 {name=p26 lab=sref}
C {devices/lab_pin.sym} -20 200 0 0 {name=p27 lab=ng}
C {devices/lab_pin.sym} 20 230 0 1 {name=p28 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=p29 lab=vss}
T {element 0.78 uA at the density of the 25 uA one, 128 take iref} 40 150 0 0 0.2 0.2 {}
T {b0, 5 elements (3.90625 uA)} 280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=0.2344u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 320 -230 0 1 {name=p30 lab=out}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p31 lab=iref}
C {devices/lab_pin.sym} 320 -170 0 1 {name=p32 lab=c0}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=0.1562u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p34 lab=c0}
C {devices/lab_pin.sym} 280 0 0 0 {name=p35 lab=b0}
C {devices/lab_pin.sym} 320 30 0 1 {name=p36 lab=s0}
C {devices/lab_pin.sym} 320 0 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=5}
C {devices/lab_pin.sym} 320 170 0 1 {name=p38 lab=s0}
C {devices/lab_pin.sym} 280 200 0 0 {name=p39 lab=ng}
C {devices/lab_pin.sym} 320 230 0 1 {name=p40 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=p41 lab=vss}
T {b1, 10 elements (7.8125 uA)} 530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=0.4688u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 570 -230 0 1 {name=p42 lab=out}
C {devices/lab_pin.sym} 530 -200 0 0 {name=p43 lab=iref}
C {devices/lab_pin.sym} 570 -170 0 1 {name=p44 lab=c1}
C {devices/lab_pin.sym} 570 -200 0 1 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=0.3125u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 570 -30 0 1 {name=p46 lab=c1}
C {devices/lab_pin.sym} 530 0 0 0 {name=p47 lab=b1}
C {devices/lab_pin.sym} 570 30 0 1 {name=p48 lab=s1}
C {devices/lab_pin.sym} 570 0 0 1 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=10}
C {devices/lab_pin.sym} 570 170 0 1 {name=p50 lab=s1}
C {devices/lab_pin.sym} 530 200 0 0 {name=p51 lab=ng}
C {devices/lab_pin.sym} 570 230 0 1 {name=p52 lab=vss}
C {devices/lab_pin.sym} 570 200 0 1 {name=p53 lab=vss}
T {b2, 20 elements (15.625 uA)} 780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=0.9375u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p54 lab=out}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p55 lab=iref}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p56 lab=c2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=0.625u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p58 lab=c2}
C {devices/lab_pin.sym} 780 0 0 0 {name=p59 lab=b2}
C {devices/lab_pin.sym} 820 30 0 1 {name=p60 lab=s2}
C {devices/lab_pin.sym} 820 0 0 1 {name=p61 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=20}
C {devices/lab_pin.sym} 820 170 0 1 {name=p62 lab=s2}
C {devices/lab_pin.sym} 780 200 0 0 {name=p63 lab=ng}
C {devices/lab_pin.sym} 820 230 0 1 {name=p64 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=p65 lab=vss}
T {b3, 40 elements (31.25 uA)} 1030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=1.875u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=p66 lab=out}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=p67 lab=iref}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=p68 lab=c3}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=p69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=1.25u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=p70 lab=c3}
C {devices/lab_pin.sym} 1030 0 0 0 {name=p71 lab=b3}
C {devices/lab_pin.sym} 1070 30 0 1 {name=p72 lab=s3}
C {devices/lab_pin.sym} 1070 0 0 1 {name=p73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=40}
C {devices/lab_pin.sym} 1070 170 0 1 {name=p74 lab=s3}
C {devices/lab_pin.sym} 1030 200 0 0 {name=p75 lab=ng}
C {devices/lab_pin.sym} 1070 230 0 1 {name=p76 lab=vss}
C {devices/lab_pin.sym} 1070 200 0 1 {name=p77 lab=vss}
T {b4, 80 elements (62.5 uA)} 1280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=3.75u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=p78 lab=out}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=p79 lab=iref}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=p80 lab=c4}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=p81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=2.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p82 lab=c4}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p83 lab=b4}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p84 lab=s4}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p85 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=80}
C {devices/lab_pin.sym} 1320 170 0 1 {name=p86 lab=s4}
C {devices/lab_pin.sym} 1280 200 0 0 {name=p87 lab=ng}
C {devices/lab_pin.sym} 1320 230 0 1 {name=p88 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=p89 lab=vss}
T {b5, 160 elements (125 uA)} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=5}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=p90 lab=out}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=p91 lab=iref}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=p92 lab=c5}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=p93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=5}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=p94 lab=c5}
C {devices/lab_pin.sym} 1530 0 0 0 {name=p95 lab=b5}
C {devices/lab_pin.sym} 1570 30 0 1 {name=p96 lab=s5}
C {devices/lab_pin.sym} 1570 0 0 1 {name=p97 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=160}
C {devices/lab_pin.sym} 1570 170 0 1 {name=p98 lab=s5}
C {devices/lab_pin.sym} 1530 200 0 0 {name=p99 lab=ng}
C {devices/lab_pin.sym} 1570 230 0 1 {name=p100 lab=vss}
C {devices/lab_pin.sym} 1570 200 0 1 {name=p101 lab=vss}
T {b6, 320 elements (250 uA)} 1780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M22 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=10}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=p102 lab=out}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=p103 lab=iref}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=p104 lab=c6}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M23 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=10}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p106 lab=c6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p107 lab=b6}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p108 lab=s6}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=320}
C {devices/lab_pin.sym} 1820 170 0 1 {name=p110 lab=s6}
C {devices/lab_pin.sym} 1780 200 0 0 {name=p111 lab=ng}
C {devices/lab_pin.sym} 1820 230 0 1 {name=p112 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=p113 lab=vss}
T {b7, 640 elements (500 uA)} 2030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -200 0 0 {name=M25 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=20}
C {devices/lab_pin.sym} 2070 -230 0 1 {name=p114 lab=out}
C {devices/lab_pin.sym} 2030 -200 0 0 {name=p115 lab=iref}
C {devices/lab_pin.sym} 2070 -170 0 1 {name=p116 lab=c7}
C {devices/lab_pin.sym} 2070 -200 0 1 {name=p117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 0 0 0 {name=M26 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=20}
C {devices/lab_pin.sym} 2070 -30 0 1 {name=p118 lab=c7}
C {devices/lab_pin.sym} 2030 0 0 0 {name=p119 lab=b7}
C {devices/lab_pin.sym} 2070 30 0 1 {name=p120 lab=s7}
C {devices/lab_pin.sym} 2070 0 0 1 {name=p121 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 200 0 0 {name=M27 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=640}
C {devices/lab_pin.sym} 2070 170 0 1 {name=p122 lab=s7}
C {devices/lab_pin.sym} 2030 200 0 0 {name=p123 lab=ng}
C {devices/lab_pin.sym} 2070 230 0 1 {name=p124 lab=vss}
C {devices/lab_pin.sym} 2070 200 0 1 {name=p125 lab=vss}
T {b8, 1280 elements (1 mA)} 2280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M28 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=40}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=p126 lab=out}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=p127 lab=iref}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=p128 lab=c8}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=p129 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M29 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=40}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=p130 lab=c8}
C {devices/lab_pin.sym} 2280 0 0 0 {name=p131 lab=b8}
C {devices/lab_pin.sym} 2320 30 0 1 {name=p132 lab=s8}
C {devices/lab_pin.sym} 2320 0 0 1 {name=p133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M30 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=1280}
C {devices/lab_pin.sym} 2320 170 0 1 {name=p134 lab=s8}
C {devices/lab_pin.sym} 2280 200 0 0 {name=p135 lab=ng}
C {devices/lab_pin.sym} 2320 230 0 1 {name=p136 lab=vss}
C {devices/lab_pin.sym} 2320 200 0 1 {name=p137 lab=vss}
T {b9, 2560 elements (2 mA)} 2530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -200 0 0 {name=M31 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=80}
C {devices/lab_pin.sym} 2570 -230 0 1 {name=p138 lab=out}
C {devices/lab_pin.sym} 2530 -200 0 0 {name=p139 lab=iref}
C {devices/lab_pin.sym} 2570 -170 0 1 {name=p140 lab=c9}
C {devices/lab_pin.sym} 2570 -200 0 1 {name=p141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 0 0 0 {name=M32 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=80}
C {devices/lab_pin.sym} 2570 -30 0 1 {name=p142 lab=c9}
C {devices/lab_pin.sym} 2530 0 0 0 {name=p143 lab=b9}
C {devices/lab_pin.sym} 2570 30 0 1 {name=p144 lab=s9}
C {devices/lab_pin.sym} 2570 0 0 1 {name=p145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 200 0 0 {name=M33 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=2560}
C {devices/lab_pin.sym} 2570 170 0 1 {name=p146 lab=s9}
C {devices/lab_pin.sym} 2530 200 0 0 {name=p147 lab=ng}
C {devices/lab_pin.sym} 2570 230 0 1 {name=p148 lab=vss}
C {devices/lab_pin.sym} 2570 200 0 1 {name=p149 lab=vss}
T {b10, 5120 elements (4 mA)} 2780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=M34 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=160}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=p150 lab=out}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=p151 lab=iref}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=p152 lab=c10}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=p153 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M35 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=160}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=p154 lab=c10}
C {devices/lab_pin.sym} 2780 0 0 0 {name=p155 lab=b10}
C {devices/lab_pin.sym} 2820 30 0 1 {name=p156 lab=s10}
C {devices/lab_pin.sym} 2820 0 0 1 {name=p157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M36 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=5120}
C {devices/lab_pin.sym} 2820 170 0 1 {name=p158 lab=s10}
C {devices/lab_pin.sym} 2780 200 0 0 {name=p159 lab=ng}
C {devices/lab_pin.sym} 2820 230 0 1 {name=p160 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=p161 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -150 0 0 {name=C2 model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {devices/lab_pin.sym} -400 -180 0 0 {name=p162 lab=iref}
C {devices/lab_pin.sym} -400 -120 0 0 {name=p163 lab=vss}
T {about 2.4 pF, holds the cascode gates while out swings} -360 -200 0 0 0.2 0.2 {}
T {route to the output stage} -200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=p164 lab=out}
C {devices/lab_pin.sym} 0 530 0 0 {name=p165 lab=vss}
