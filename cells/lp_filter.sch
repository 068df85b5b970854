v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -1180 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -1160 0 0 {name=p3 lab=vss}
T {filter} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -500 0 0 {name=R1 model=rhigh spiceprefix=X w=0.5u l=31u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=out}
T {about 92 kohm, tau near 95 ns at typ so that it stays under 140 ns at the slow corner at 0 C} 40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=C1 model=cap_cmim spiceprefix=X w=25u l=25u m=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l4 lab=vss}
T {about 1.03 pF} 340 -550 0 0 0.2 0.2 {}
T {wire load} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l6 lab=vss}
T {route to lvl_shift and trim_switch} 40 -150 0 0 0.2 0.2 {}
