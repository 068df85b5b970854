v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -1180 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -400 -1160 0 0 {name=p3 lab=enb}
C {devices/iopin.sym} -400 -1140 0 0 {name=p4 lab=vcc}
T {pass device} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=10u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vcc}
T {a PMOS alone, because an NMOS half would see up to 2.5 V from drain to bulk and would hardly conduct above 1.27 V} 40 -550 0 0 0.2 0.2 {}
