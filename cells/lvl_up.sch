v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -1180 0 0 {name=p2 lab=outb}
C {devices/iopin.sym} -400 -1160 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -400 -1140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -1120 0 0 {name=p5 lab=vss}
T {Every device here sees the full 2.5 V swing, so no MOS is used (1.6 V from drain to bulk)} -400 -1000 0 0 0.2 0.2 {}
T {first pull-down, cascoded} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=middle}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vss}
T {thin oxide, since middle stays under 1.45 V. A few tens of uA pull outb down in a few ns} 40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 -500 0 0 {name=Q3 model="npn13G2v selft=0" spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=outb}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=bias}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=middle}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vss}
T {cascode with its emitter at 0.55 vcc - V_BE, at least 0.5 V, so it never conducts above 2.2 V. It brings outb below 1 V} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -500 0 0 {name=Rm model=rhigh spiceprefix=X w=0.5u l=68u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l10 lab=middle}
T {about 200 kohm. It holds middle near vdd while M1 is off, so Q3 sits firmly off at V_BE under 0.3 V instead of floating on leakage} 640 -550 0 0 0.2 0.2 {}
T {cascode bias} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=Rd1 model=rhigh spiceprefix=X w=0.5u l=33.2u b=9 m=1 body=vss}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l11 lab=vcc}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l12 lab=bias}
T {about 1 Mohm} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=Rd2 model=rhigh spiceprefix=X w=0.5u l=40.65u b=9 m=1 body=vss}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l14 lab=vss}
T {about 1.22 Mohm} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=Cd model=cap_cmim spiceprefix=X w=8u l=8u m=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l15 lab=bias}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l16 lab=vss}
T {holds the bias against the fall of outb} 640 -150 0 0 0.2 0.2 {}
T {second pull-down, late} -400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rb2 model=rhigh spiceprefix=X w=0.5u l=33.2u b=4 m=1 body=vss}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=base2}
T {about 500 kohm} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=Cb2 model=cap_cmim spiceprefix=X w=11u l=11u m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l19 lab=base2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l20 lab=vss}
T {0.2 pF, 100 ns with Rb2, so Q2 turns on only once Q3 has taken outb below 1 V. Q2 then takes it to 10 mV} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 600 300 0 0 {name=Q2 model="npn13G2v selft=0" spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 620 270 0 1 {name=l21 lab=outb}
C {devices/lab_pin.sym} 580 300 0 0 {name=l22 lab=base2}
C {devices/lab_pin.sym} 620 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l24 lab=vss}
T {Q2 and Q3 have self-heating off, since with it ngspice stopped in them (timestep too small) while they were off} 640 250 0 0 0.2 0.2 {}
T {pull-up} -400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=Rup model=rhigh spiceprefix=X w=0.5u l=33.2u b=9 m=1 body=vss}
C {devices/lab_pin.sym} 0 670 0 0 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 0 730 0 0 {name=l26 lab=outb}
T {about 1 Mohm. Q2 can carry 1 uA only once outb is 0.75 V below vcc, also while it turns off} 40 650 0 0 0.2 0.2 {}
T {wire loads} -400 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=Co model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l27 lab=outb}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l28 lab=vss}
T {route to trim_switch} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=Cm model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l29 lab=middle}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l30 lab=vss}
