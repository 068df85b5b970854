v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -600 -580 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -520 0 0 {name=p5 lab=vss}
T {reference at the tails' V_DS} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=vg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
T {2 unit tails at 100 uA, so 50 uA a unit} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=12u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 lab=vg}
C {devices/lab_pin.sym} 420 0 0 1 {name=l13 lab=vss}
T {follower from the drain puts iref about 0.35
V over vg, near 0.9 V, the middle of the
tails' 0.72 to 1.09 V} 440 -82 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 model=rppd spiceprefix=X w=0.5u l=40u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l14 lab=vg}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
T {20 kohm, about 27 uA for the follower} 840 -50 0 0 0.2 0.2 {}
T {gate filter} -400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 model=rppd spiceprefix=X w=0.5u l=2u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 370 0 0 {name=l16 lab=vg}
C {devices/lab_pin.sym} 0 430 0 0 {name=l17 lab=vbn}
T {about 1 k, no DC current: with the follower
it sets a 20 ns settling of vbn} 40 334 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1 model=cap_cmim spiceprefix=X w=40u l=40u m=4}
C {devices/lab_pin.sym} 400 370 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 400 430 0 0 {name=l19 lab=vss}
T {about 10 pF, holds vbn against tail kickback} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 800 430 0 0 {name=l21 lab=vss}
T {lane-wide vbn route} 840 350 0 0 0.2 0.2 {}
