v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=op}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vbn}
T {loads} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1e-6 l=0.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l8 lab=vcc}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l9 lab=xp}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=1e-6 l=0.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l10 lab=vcc}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l11 lab=xn}
T {input pair} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l12 lab=xn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l13 lab=ip}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l14 lab=ce}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l16 lab=xp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l18 lab=ce}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l19 lab=vss}
T {drops 0.5 V so the tail drain sits near 1.1 V} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R3 w=1e-6 l=1.7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 100 70 0 1 {name=l20 lab=ce}
C {devices/lab_pin.sym} 100 130 0 1 {name=l21 lab=tail}
T {tail} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=20}
C {devices/lab_pin.sym} 120 270 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} 80 300 0 0 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 120 330 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l25 lab=vss}
T {level-shift followers} 640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l26 lab=vcc}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l27 lab=xp}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l28 lab=op}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l30 lab=vcc}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l31 lab=xn}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l32 lab=on}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l33 lab=vss}
T {drops 0.45 V so the sink drains stay under 1.6 V at fast} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R4 w=1e-6 l=1.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l34 lab=op}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l35 lab=fp}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R5 w=1e-6 l=1.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l36 lab=on}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l37 lab=fn}
T {follower sinks} 620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=24}
C {devices/lab_pin.sym} 600 70 0 1 {name=l38 lab=fp}
C {devices/lab_pin.sym} 560 100 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 600 130 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 600 100 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=24}
C {devices/lab_pin.sym} 800 70 0 1 {name=l42 lab=fn}
C {devices/lab_pin.sym} 760 100 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 800 130 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l45 lab=vss}
