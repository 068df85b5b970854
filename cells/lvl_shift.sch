v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -1180 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -1160 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -400 -1140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -1120 0 0 {name=p5 lab=vss}
T {follower} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 -500 0 0 {name=Q1 model="npn13G2v selft=0" spiceprefix=X Nx=1 El=2.5}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=e}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vss}
T {npn13G2v, since V_CE reaches 2.0 V with the input at vcc - 1.1 V at 0 C. Self-heating is off (selft=0 after the model name) because with it ngspice stopped in this device with timestep too small. It dissipates about 0.1 mW, the same on both sides} 40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=Rs model=rppd spiceprefix=X w=1u l=96.7u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l5 lab=e}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l6 lab=vss}
T {25 kohm, 30 uA at the match level} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -500 0 0 {name=Ce model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l7 lab=e}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l8 lab=vss}
T {divider} -400 -200 0 0 0.2 0.2 {}
T {out = 0.48 e + 0.29 vdd + 0.064 of the trim ladder, 6 kohm seen from the comparator} -400 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=96.4u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l9 lab=e}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l10 lab=out}
T {12.5 kohm} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R2 model=rppd spiceprefix=X w=2u l=284u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l12 lab=vss}
T {36.8 kohm} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R3 model=rppd spiceprefix=X w=2u l=158u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l14 lab=out}
T {20.5 kohm. All three 2 um wide, so the gain ratio matches to about 0.15%} 640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=Co model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l16 lab=vss}
