v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=iunit}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=istand}
C {devices/iopin.sym} -600 -560 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -600 -540 0 0 {name=p4 lab=vss}
T {supply mirror} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=g}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vcc}
T {unit of I_u/2. Thick oxide, since g sits a
V_SG under vcc} 40 -66 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=x}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=7}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l13 lab=vcc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=g}
C {devices/lab_pin.sym} 820 30 0 1 {name=l15 lab=y}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 lab=vcc}
T {3.5 I_u into the standing reference} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M6 model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=g}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=iunit}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vcc}
T {I_u out to zcode_dac} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l22 lab=vss}
T {delta V_BE core} -400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2v.sym} 0 400 0 0 {name=Q1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l24 lab=b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l26 lab=vss}
T {smallest emitter, nearest the termination
pairs' density the kit allows} 40 334 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 400 400 0 0 {name=Q2 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l27 lab=g}
C {devices/lab_pin.sym} 380 400 0 0 {name=l28 lab=b}
C {devices/lab_pin.sym} 420 430 0 1 {name=l29 lab=e2}
C {devices/lab_pin.sym} 420 400 0 1 {name=l30 lab=vss}
T {8 units: is scales exactly with Nx at equal
El} 440 334 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 800 400 0 0 {name=Q6 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l31 lab=vcc}
C {devices/lab_pin.sym} 780 400 0 0 {name=l32 lab=x}
C {devices/lab_pin.sym} 820 430 0 1 {name=l33 lab=b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l34 lab=vss}
T {beta helper} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1200 400 0 0 {name=Q12 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l35 lab=b}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l36 lab=b}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l38 lab=vss}
T {I_u bleed so Q6 stays fast} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l40 lab=vss}
T {R_ptat, 7 + 1/4 + 1/36 units of R_rep (ln 8 x 3.5 = 7.278)} -400 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rp0 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 770 0 0 {name=l41 lab=e2}
C {devices/lab_pin.sym} 0 830 0 0 {name=l42 lab=p1}
T {R_rep geometry, so the ratio to R_rep holds
at every res corner} 40 734 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=Rp1 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 400 770 0 0 {name=l43 lab=p1}
C {devices/lab_pin.sym} 400 830 0 0 {name=l44 lab=p2}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=Rp2 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 800 770 0 0 {name=l45 lab=p2}
C {devices/lab_pin.sym} 800 830 0 0 {name=l46 lab=p3}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=Rp3 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l47 lab=p3}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l48 lab=p4}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=Rp4 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l49 lab=p4}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l50 lab=p5}
C {sg13g2_pr/rppd.sym} 2000 800 0 0 {name=Rp5 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l51 lab=p5}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l52 lab=p6}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=Rp6 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l53 lab=p6}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l54 lab=p7}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=Rp7 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=4 body=vss}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l55 lab=p7}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l56 lab=p8}
T {a quarter unit} 2840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 800 0 0 {name=Rp8 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=36 body=vss}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l57 lab=p8}
C {devices/lab_pin.sym} 3200 830 0 0 {name=l58 lab=vss}
T {1/36 unit} 3240 750 0 0 0.2 0.2 {}
T {standing sink, 7 I_u} -400 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2v.sym} 0 1200 0 0 {name=Q9 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l59 lab=y}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l60 lab=y}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l61 lab=e9}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l62 lab=vss}
T {half of Q8 at half its current} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R9a model=rppd spiceprefix=X w=4u l=42u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l63 lab=e9}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l64 lab=m9}
T {R9 = 2 R8} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R9b model=rppd spiceprefix=X w=4u l=42u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l65 lab=m9}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1200 1200 0 0 {name=Q8 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l67 lab=istand}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l68 lab=y}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l69 lab=e8}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l70 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R8 model=rppd spiceprefix=X w=4u l=42u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l71 lab=e8}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l72 lab=vss}
T {11 R_rep: 7 I_u puts e8 at 0.52 V at 0 C and
0.74 V at 100 C, ratios only} 1640 1134 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l73 lab=istand}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l74 lab=vss}
T {start-up} -400 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=Rs model=rhigh spiceprefix=X w=0.5u l=25u b=2 m=1 body=vss}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l75 lab=vcc}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l76 lab=s}
T {200 kohm, 3 to 6 uA into the clamp} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 400 1600 0 0 {name=Qd model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l77 lab=s}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l78 lab=s}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l79 lab=sm}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l80 lab=vss}
T {two diodes clamp s at 2 V_BE} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 800 1600 0 0 {name=Qd2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l81 lab=sm}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l82 lab=sm}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1200 1600 0 0 {name=Qs model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l85 lab=vcc}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l86 lab=s}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l87 lab=b}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l88 lab=vss}
T {lifts b from zero, then idles below 1 uA
once b runs at its own level} 1240 1534 0 0 0.2 0.2 {}
