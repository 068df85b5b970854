v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -1180 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -1160 0 0 {name=p3 lab=enb}
T {pass devices, one n-well on each side} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=12u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=middle}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=a}
T {12/0.45 um: 3.1 kohm worst on (slow, vcc - 1.1 V) against the filter's 92 kohm; n-well on a, so no junction sees more than the difference between a and b, whatever their levels} 40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=12u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=middle}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=b}
T {mirror of M1, so a and b carry the same load} 40 -350 0 0 0.2 0.2 {}
