v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=b}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=s}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=sn}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=q}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=qn}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vcc}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=vbn}
T {loads} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1e-6 l=0.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l12 lab=vcc}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l13 lab=q}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=1e-6 l=0.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l14 lab=vcc}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l15 lab=qn}
T {a pair} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l16 lab=qn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l18 lab=ea}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l20 lab=q}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l21 lab=an}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l22 lab=ea}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l23 lab=vss}
T {b pair} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l24 lab=qn}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l26 lab=eb}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l27 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l28 lab=q}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l29 lab=bn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l30 lab=eb}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l31 lab=vss}
T {select pair} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 70 0 1 {name=l32 lab=ea}
C {devices/lab_pin.sym} 180 100 0 0 {name=l33 lab=s}
C {devices/lab_pin.sym} 220 130 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 220 100 0 1 {name=l35 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l36 lab=eb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l37 lab=sn}
C {devices/lab_pin.sym} 420 130 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 420 100 0 1 {name=l39 lab=vss}
T {tail} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=20}
C {devices/lab_pin.sym} 320 270 0 1 {name=l40 lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l43 lab=vss}
