v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p107 lab=iunit}
C {devices/iopin.sym} -400 -580 0 0 {name=p108 lab=istand}
C {devices/iopin.sym} -400 -560 0 0 {name=p109 lab=vcc}
C {devices/iopin.sym} -400 -540 0 0 {name=p110 lab=vss}
T {supply mirror} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M3 model=sg13_hv_pmos spiceprefix=X w=28u l=1.4u ng=2 m=1}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=g}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vcc}
T {thick oxide. At 28/1.4 the gate line is about 0.5 pF and the core settles in about 90 ns from zero. W/L of 20 gives V_SG of 0.85 V and keeps M5 saturated with 0.33 V across it at the slow corner} 40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=28u l=1.4u ng=2 m=1}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=vcc}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vcc}
T {same as M3} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=28u l=1.4u ng=2 m=2}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l11 lab=y}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l12 lab=vcc}
T {m=2 gives 2 I_u to Q9} 640 -550 0 0 0.2 0.2 {}
T {delta V_BE core} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 -200 0 0 {name=Q1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 lab=vss}
T {smallest emitter (0.12 x 1 um), the nearest the kit allows to the termination's density (4x below it at n = 128)} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 600 -200 0 0 {name=Q6 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l17 lab=vcc}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vss}
T {beta helper} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 900 -200 0 0 {name=Q12 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l24 lab=vss}
T {bleed of I_u so Q6 stays fast} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 -200 0 0 {name=Q2a model=npn13G2v spiceprefix=X Nx=4 El=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l25 lab=g}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l27 lab=e2}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 lab=vss}
T {Q2a and Q2b make 8 units, since is scales exactly with Nx at equal El} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} -200 -200 0 0 {name=Q2b model=npn13G2v spiceprefix=X Nx=4 El=1}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l29 lab=g}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l31 lab=e2}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l32 lab=vss}
T {second half of Q2} -160 -250 0 0 0.2 0.2 {}
T {R_ptat, 16.625 units of R_rep} -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=Rp0 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} -400 70 0 0 {name=l33 lab=e2}
C {devices/lab_pin.sym} -400 130 0 0 {name=l34 lab=p1}
T {R_rep geometry (4 x 3.58 um, 250 ohm) so the ratio holds over the res corners} -360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=Rp1 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} -300 70 0 0 {name=l35 lab=p1}
C {devices/lab_pin.sym} -300 130 0 0 {name=l36 lab=p2}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=Rp2 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} -200 70 0 0 {name=l37 lab=p2}
C {devices/lab_pin.sym} -200 130 0 0 {name=l38 lab=p3}
C {sg13g2_pr/rppd.sym} -100 100 0 0 {name=Rp3 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} -100 70 0 0 {name=l39 lab=p3}
C {devices/lab_pin.sym} -100 130 0 0 {name=l40 lab=p4}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rp4 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 70 0 0 {name=l41 lab=p4}
C {devices/lab_pin.sym} 0 130 0 0 {name=l42 lab=p5}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=Rp5 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 100 70 0 0 {name=l43 lab=p5}
C {devices/lab_pin.sym} 100 130 0 0 {name=l44 lab=p6}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=Rp6 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 200 70 0 0 {name=l45 lab=p6}
C {devices/lab_pin.sym} 200 130 0 0 {name=l46 lab=p7}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=Rp7 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 70 0 0 {name=l47 lab=p7}
C {devices/lab_pin.sym} 300 130 0 0 {name=l48 lab=p8}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rp8 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 400 70 0 0 {name=l49 lab=p8}
C {devices/lab_pin.sym} 400 130 0 0 {name=l50 lab=p9}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=Rp9 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 500 70 0 0 {name=l51 lab=p9}
C {devices/lab_pin.sym} 500 130 0 0 {name=l52 lab=p10}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=Rp10 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 600 70 0 0 {name=l53 lab=p10}
C {devices/lab_pin.sym} 600 130 0 0 {name=l54 lab=p11}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=Rp11 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 700 70 0 0 {name=l55 lab=p11}
C {devices/lab_pin.sym} 700 130 0 0 {name=l56 lab=p12}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=Rp12 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 800 70 0 0 {name=l57 lab=p12}
C {devices/lab_pin.sym} 800 130 0 0 {name=l58 lab=p13}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=Rp13 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 900 70 0 0 {name=l59 lab=p13}
C {devices/lab_pin.sym} 900 130 0 0 {name=l60 lab=p14}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=Rp14 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l61 lab=p14}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l62 lab=p15}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=Rp15 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l63 lab=p15}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l64 lab=pa}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=Rp16 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=2 body=vss}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l65 lab=pa}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l66 lab=pb}
T {m=2 for half a unit} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=Rp17 model=rppd spiceprefix=X w=4u l=3.58u b=0 m=8 body=vss}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l67 lab=pb}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l68 lab=vss}
T {m=8 for an eighth} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 300 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l69 lab=iunit}
C {devices/lab_pin.sym} -20 300 0 0 {name=l70 lab=b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l72 lab=vss}
T {copy of Q1, active down to V_CE = 0.3 V} 40 250 0 0 0.2 0.2 {}
T {standing sink} -400 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 500 0 0 {name=Q9 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {devices/lab_pin.sym} 320 470 0 1 {name=l73 lab=y}
C {devices/lab_pin.sym} 280 500 0 0 {name=l74 lab=y2}
C {devices/lab_pin.sym} 320 530 0 1 {name=l75 lab=e9}
C {devices/lab_pin.sym} 320 500 0 1 {name=l76 lab=vss}
T {same as Q8 at an eighth of its current, so their V_BE differ by V_T ln 8} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 600 500 0 0 {name=Q10 model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 620 470 0 1 {name=l77 lab=vcc}
C {devices/lab_pin.sym} 580 500 0 0 {name=l78 lab=y}
C {devices/lab_pin.sym} 620 530 0 1 {name=l79 lab=y2}
C {devices/lab_pin.sym} 620 500 0 1 {name=l80 lab=vss}
T {beta helper with the largest emitter, which lowers y by 70 mV to leave M5 headroom at 2.375 V} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 900 500 0 0 {name=Q11 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 920 470 0 1 {name=l81 lab=y2}
C {devices/lab_pin.sym} 880 500 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 920 530 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l84 lab=vss}
T {I_u bleed for Q10} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=R9 model=rppd spiceprefix=X w=1u l=95.4u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 300 670 0 0 {name=l85 lab=e9}
C {devices/lab_pin.sym} 300 730 0 0 {name=l86 lab=vss}
T {(R_ptat + 16 R8) / 2, trimmed to give 16.0 I_u} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1200 500 0 0 {name=Q8 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l87 lab=istand}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l88 lab=y2}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l89 lab=e8}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l90 lab=vss}
T {Nx=2 adds 5 fF at REP} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=R8 model=rppd spiceprefix=X w=1u l=10.7u b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l91 lab=e8}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l92 lab=vss}
T {0.68 R_ptat puts the emitter at 0.535 V at the fast corner (V_CE 2.09 V with REP at vcc) and 0.75 V at the slow corner} 1240 650 0 0 0.2 0.2 {}
T {start-up} -400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=Rs model=rhigh spiceprefix=X w=0.5u l=25u b=9 m=1 body=vss}
C {devices/lab_pin.sym} 0 870 0 0 {name=l93 lab=vcc}
C {devices/lab_pin.sym} 0 930 0 0 {name=l94 lab=s}
T {830 kohm, about 1.4 uA into the clamp} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 300 900 0 0 {name=Qd model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 320 870 0 1 {name=l95 lab=s}
C {devices/lab_pin.sym} 280 900 0 0 {name=l96 lab=s}
C {devices/lab_pin.sym} 320 930 0 1 {name=l97 lab=sm}
C {devices/lab_pin.sym} 320 900 0 1 {name=l98 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 1100 0 0 {name=Qd2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l107 lab=sm}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l108 lab=sm}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l110 lab=vss}
T {two diodes clamp s at 2 V_BE} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 600 900 0 0 {name=Qs model=npn13G2v spiceprefix=X Nx=1 El=1}
C {devices/lab_pin.sym} 620 870 0 1 {name=l99 lab=vcc}
C {devices/lab_pin.sym} 580 900 0 0 {name=l100 lab=s}
C {devices/lab_pin.sym} 620 930 0 1 {name=l101 lab=b}
C {devices/lab_pin.sym} 620 900 0 1 {name=l102 lab=vss}
T {follower lifts b from zero and drops to 0.13 to 0.25 uA (V_BE 0.50 to 0.66 V) once b runs at its own level, against 13 uA in Q6. No device is left saturated} 640 850 0 0 0.2 0.2 {}
