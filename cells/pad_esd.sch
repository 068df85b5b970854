v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -980 0 0 {name=p1 lab=sdo}
C {devices/iopin.sym} -1200 -960 0 0 {name=p2 lab=vcc}
C {devices/iopin.sym} -1200 -940 0 0 {name=p3 lab=vss}
T {ESD clamps} -80 -360 0 0 0.2 0.2 {}
T {kit 2 kV diode, sdo to vcc} 30 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -200 0 0 {name=D1 model=diodevdd_2kv spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=sdo}
C {devices/lab_pin.sym} -30 -200 0 0 {name=l3 lab=vss}
T {kit 2 kV diode, vss to sdo} 510 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 480 -200 0 0 {name=D2 model=diodevss_2kv spiceprefix=X m=1}
C {devices/lab_pin.sym} 450 -200 0 0 {name=l4 lab=vcc}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l5 lab=sdo}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l6 lab=vss}
T {pad and top-up} -80 40 0 0 0.2 0.2 {}
T {50 fF: 80 um bond pad estimate, the kit pad model is empty} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 lab=sdo}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 lab=vss}
T {102 fF: tops pad and ESD (47 fF) up to 200 fF at typ} 510 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=C2 model=cap_cmim spiceprefix=X w=8.2e-6 l=8.2e-6 m=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l9 lab=sdo}
C {devices/lab_pin.sym} 480 230 0 0 {name=l10 lab=vss}
