v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit tail bias} -600 -460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
T {reference diode} -200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p6 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=p7 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=p9 lab=vss}
T {2 unit tails at 100 uA, so 50 uA a unit at Vds near 0.55 V} 40 -50 0 0 0.2 0.2 {}
T {gate filter} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5u l=2u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p10 lab=iref}
C {devices/lab_pin.sym} 300 30 0 0 {name=p11 lab=vbn}
T {about 1 k, no DC current: with the diode it sets a 20 ns settling of vbn, which start-up needs} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim spiceprefix=X w=40u l=40u m=4}
C {devices/lab_pin.sym} 500 -30 0 0 {name=p12 lab=vbn}
C {devices/lab_pin.sym} 500 30 0 0 {name=p13 lab=vss}
T {about 10 pF, holds vbn against tail kickback} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p14 lab=vbn}
C {devices/lab_pin.sym} 700 30 0 0 {name=p15 lab=vss}
T {lane-wide vbn route} 740 -50 0 0 0.2 0.2 {}
