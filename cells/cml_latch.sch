v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=qn}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vcc}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=vbn}
T {loads} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=1e-6 l=2.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l10 lab=vcc}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l11 lab=q}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=1e-6 l=2.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l12 lab=vcc}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l13 lab=qn}
T {data pair} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l14 lab=qn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l16 lab=ed}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l17 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l18 lab=q}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l20 lab=ed}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l21 lab=vss}
T {hold pair} 440 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l22 lab=qn}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=q}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l24 lab=eh}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l26 lab=q}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l27 lab=qn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l28 lab=eh}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l29 lab=vss}
T {clock pair} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 70 0 1 {name=l30 lab=ed}
C {devices/lab_pin.sym} 180 100 0 0 {name=l31 lab=ck}
C {devices/lab_pin.sym} 220 130 0 1 {name=l32 lab=tail}
C {devices/lab_pin.sym} 220 100 0 1 {name=l33 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 70 0 1 {name=l34 lab=eh}
C {devices/lab_pin.sym} 380 100 0 0 {name=l35 lab=ckn}
C {devices/lab_pin.sym} 420 130 0 1 {name=l36 lab=tail}
C {devices/lab_pin.sym} 420 100 0 1 {name=l37 lab=vss}
T {tail} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=8}
C {devices/lab_pin.sym} 320 270 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l41 lab=vss}
