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
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=b6}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=iref}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=vss}
T {self-biased cascode reference} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=R1 w=1u l=13u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -200 -180 0 0 {name=p12 lab=iref}
C {devices/lab_pin.sym} -200 -120 0 0 {name=p13 lab=ng}
T {iref times R sets the mirror Vds near 0.3 V} -160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=4}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p14 lab=ng}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p15 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p16 lab=cref}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p17 lab=vss}
T {cascodes} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p18 lab=cref}
C {devices/lab_pin.sym} -20 0 0 0 {name=p19 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p20 lab=sref}
C {devices/lab_pin.sym} 20 0 0 1 {name=p21 lab=vss}
T {always-on copy of the bit switch} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=4}
C {devices/lab_pin.sym} 20 170 0 1 {name=p22 lab=sref}
C {devices/lab_pin.sym} -20 200 0 0 {name=p23 lab=ng}
C {devices/lab_pin.sym} 20 230 0 1 {name=p24 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=p25 lab=vss}
T {reference elements} 40 150 0 0 0.2 0.2 {}
T {b0, 5 elements (125 uA)} 280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=5}
C {devices/lab_pin.sym} 320 -230 0 1 {name=p26 lab=out}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p27 lab=iref}
C {devices/lab_pin.sym} 320 -170 0 1 {name=p28 lab=c0}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=5}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p30 lab=c0}
C {devices/lab_pin.sym} 280 0 0 0 {name=p31 lab=b0}
C {devices/lab_pin.sym} 320 30 0 1 {name=p32 lab=s0}
C {devices/lab_pin.sym} 320 0 0 1 {name=p33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=5}
C {devices/lab_pin.sym} 320 170 0 1 {name=p34 lab=s0}
C {devices/lab_pin.sym} 280 200 0 0 {name=p35 lab=ng}
C {devices/lab_pin.sym} 320 230 0 1 {name=p36 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=p37 lab=vss}
T {b1, 10 elements (250 uA)} 530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=10}
C {devices/lab_pin.sym} 570 -230 0 1 {name=p38 lab=out}
C {devices/lab_pin.sym} 530 -200 0 0 {name=p39 lab=iref}
C {devices/lab_pin.sym} 570 -170 0 1 {name=p40 lab=c1}
C {devices/lab_pin.sym} 570 -200 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=10}
C {devices/lab_pin.sym} 570 -30 0 1 {name=p42 lab=c1}
C {devices/lab_pin.sym} 530 0 0 0 {name=p43 lab=b1}
C {devices/lab_pin.sym} 570 30 0 1 {name=p44 lab=s1}
C {devices/lab_pin.sym} 570 0 0 1 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=10}
C {devices/lab_pin.sym} 570 170 0 1 {name=p46 lab=s1}
C {devices/lab_pin.sym} 530 200 0 0 {name=p47 lab=ng}
C {devices/lab_pin.sym} 570 230 0 1 {name=p48 lab=vss}
C {devices/lab_pin.sym} 570 200 0 1 {name=p49 lab=vss}
T {b2, 20 elements (500 uA)} 780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=20}
C {devices/lab_pin.sym} 820 -230 0 1 {name=p50 lab=out}
C {devices/lab_pin.sym} 780 -200 0 0 {name=p51 lab=iref}
C {devices/lab_pin.sym} 820 -170 0 1 {name=p52 lab=c2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=p53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=20}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p54 lab=c2}
C {devices/lab_pin.sym} 780 0 0 0 {name=p55 lab=b2}
C {devices/lab_pin.sym} 820 30 0 1 {name=p56 lab=s2}
C {devices/lab_pin.sym} 820 0 0 1 {name=p57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=20}
C {devices/lab_pin.sym} 820 170 0 1 {name=p58 lab=s2}
C {devices/lab_pin.sym} 780 200 0 0 {name=p59 lab=ng}
C {devices/lab_pin.sym} 820 230 0 1 {name=p60 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=p61 lab=vss}
T {b3, 40 elements (1 mA)} 1030 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=M13 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=40}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=p62 lab=out}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=p63 lab=iref}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=p64 lab=c3}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=p65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=M14 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=40}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=p66 lab=c3}
C {devices/lab_pin.sym} 1030 0 0 0 {name=p67 lab=b3}
C {devices/lab_pin.sym} 1070 30 0 1 {name=p68 lab=s3}
C {devices/lab_pin.sym} 1070 0 0 1 {name=p69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=M15 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=40}
C {devices/lab_pin.sym} 1070 170 0 1 {name=p70 lab=s3}
C {devices/lab_pin.sym} 1030 200 0 0 {name=p71 lab=ng}
C {devices/lab_pin.sym} 1070 230 0 1 {name=p72 lab=vss}
C {devices/lab_pin.sym} 1070 200 0 1 {name=p73 lab=vss}
T {b4, 80 elements (2 mA)} 1280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M16 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=80}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=p74 lab=out}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=p75 lab=iref}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=p76 lab=c4}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=p77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M17 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=80}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p78 lab=c4}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p79 lab=b4}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p80 lab=s4}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M18 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=80}
C {devices/lab_pin.sym} 1320 170 0 1 {name=p82 lab=s4}
C {devices/lab_pin.sym} 1280 200 0 0 {name=p83 lab=ng}
C {devices/lab_pin.sym} 1320 230 0 1 {name=p84 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=p85 lab=vss}
T {b5, 160 elements (4 mA)} 1530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=M19 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=160}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=p86 lab=out}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=p87 lab=iref}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=p88 lab=c5}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M20 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=160}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=p90 lab=c5}
C {devices/lab_pin.sym} 1530 0 0 0 {name=p91 lab=b5}
C {devices/lab_pin.sym} 1570 30 0 1 {name=p92 lab=s5}
C {devices/lab_pin.sym} 1570 0 0 1 {name=p93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 200 0 0 {name=M21 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=160}
C {devices/lab_pin.sym} 1570 170 0 1 {name=p94 lab=s5}
C {devices/lab_pin.sym} 1530 200 0 0 {name=p95 lab=ng}
C {devices/lab_pin.sym} 1570 230 0 1 {name=p96 lab=vss}
C {devices/lab_pin.sym} 1570 200 0 1 {name=p97 lab=vss}
T {b6, 320 elements (8 mA)} 1780 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M22 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.3u ng=1 m=320}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=p98 lab=out}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=p99 lab=iref}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=p100 lab=c6}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=p101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M23 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=320}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p102 lab=c6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p103 lab=b6}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p104 lab=s6}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M24 model=sg13_lv_nmos spiceprefix=X w=2u l=1u ng=1 m=320}
C {devices/lab_pin.sym} 1820 170 0 1 {name=p106 lab=s6}
C {devices/lab_pin.sym} 1780 200 0 0 {name=p107 lab=ng}
C {devices/lab_pin.sym} 1820 230 0 1 {name=p108 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=p109 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -150 0 0 {name=C2 model=cap_cmim spiceprefix=X w=40u l=40u m=2}
C {devices/lab_pin.sym} -400 -180 0 0 {name=p110 lab=iref}
C {devices/lab_pin.sym} -400 -120 0 0 {name=p111 lab=vss}
T {about 4.8 pF, holds the cascode gates while out swings} -360 -200 0 0 0.2 0.2 {}
T {route to the output stage} -200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=p112 lab=out}
C {devices/lab_pin.sym} 0 530 0 0 {name=p113 lab=vss}
