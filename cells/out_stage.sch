v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -980 0 0 {name=p1 lab=prep}
C {devices/ipin.sym} -1400 -960 0 0 {name=p2 lab=pren}
C {devices/ipin.sym} -1400 -940 0 0 {name=p3 lab=mainp}
C {devices/ipin.sym} -1400 -920 0 0 {name=p4 lab=mainn}
C {devices/ipin.sym} -1400 -900 0 0 {name=p5 lab=postp}
C {devices/ipin.sym} -1400 -880 0 0 {name=p6 lab=postn}
C {devices/iopin.sym} -1400 -860 0 0 {name=p7 lab=tpre}
C {devices/iopin.sym} -1400 -840 0 0 {name=p8 lab=tmain}
C {devices/iopin.sym} -1400 -820 0 0 {name=p9 lab=tpost}
C {devices/iopin.sym} -1400 -800 0 0 {name=p10 lab=rpre}
C {devices/iopin.sym} -1400 -780 0 0 {name=p11 lab=rmain}
C {devices/iopin.sym} -1400 -760 0 0 {name=p12 lab=rpost}
C {devices/iopin.sym} -1400 -740 0 0 {name=p13 lab=tail75}
C {devices/iopin.sym} -1400 -720 0 0 {name=p14 lab=tail50}
C {devices/iopin.sym} -1400 -700 0 0 {name=p15 lab=sdo}
C {devices/iopin.sym} -1400 -680 0 0 {name=p16 lab=rep}
C {devices/iopin.sym} -1400 -660 0 0 {name=p17 lab=vcc}
C {devices/iopin.sym} -1400 -640 0 0 {name=p18 lab=vss}
T {tap pairs} -1000 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -900 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} -920 -600 0 0 {name=l1 lab=mainp}
C {devices/lab_pin.sym} -880 -600 0 1 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -740 -600 0 1 {name=Q2 model=npn13G2v spiceprefix=X Nx=4 El=4}
C {devices/lab_pin.sym} -720 -600 0 1 {name=l3 lab=mainn}
C {devices/lab_pin.sym} -760 -600 0 0 {name=l4 lab=vss}
N -880 -570 -880 -540 {}
N -760 -570 -760 -540 {}
N -880 -540 -820 -540 {}
N -820 -540 -760 -540 {}
N -820 -540 -820 -510 {}
C {devices/lab_pin.sym} -820 -510 0 1 {name=l5 lab=tmain}
N -760 -630 -760 -660 {}
C {devices/lab_pin.sym} -760 -660 0 0 {name=l6 lab=vcc}
N -880 -630 -880 -720 {}
C {sg13g2_pr/npn13G2v.sym} -620 -600 0 1 {name=Q3 model=npn13G2v spiceprefix=X Nx=4 El=4}
C {devices/lab_pin.sym} -600 -600 0 1 {name=l7 lab=mainn}
C {devices/lab_pin.sym} -640 -600 0 0 {name=l8 lab=vss}
N -640 -570 -640 -540 {}
N -760 -540 -640 -540 {}
N -640 -630 -640 -660 {}
C {devices/lab_pin.sym} -640 -660 0 0 {name=l9 lab=vcc}
T {Q2, Q3: 32 um of npn13G2v carry 15.875 mA at 0.5 mA/um.} -780 -490 0 0 0.2 0.2 {}
T {They turn off with the collector at vcc, above what npn13G2 allows.} -780 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -320 -600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -340 -600 0 0 {name=l10 lab=prep}
C {devices/lab_pin.sym} -300 -600 0 1 {name=l11 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -160 -600 0 1 {name=Q5 model=npn13G2v spiceprefix=X Nx=2 El=4}
C {devices/lab_pin.sym} -140 -600 0 1 {name=l12 lab=pren}
C {devices/lab_pin.sym} -180 -600 0 0 {name=l13 lab=vss}
N -300 -570 -300 -540 {}
N -180 -570 -180 -540 {}
N -300 -540 -240 -540 {}
N -240 -540 -180 -540 {}
N -240 -540 -240 -510 {}
C {devices/lab_pin.sym} -240 -510 0 1 {name=l14 lab=tpre}
N -180 -630 -180 -660 {}
C {devices/lab_pin.sym} -180 -660 0 0 {name=l15 lab=vcc}
N -300 -630 -300 -720 {}
C {sg13g2_pr/npn13G2.sym} 140 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l16 lab=postp}
C {devices/lab_pin.sym} 160 -600 0 1 {name=l17 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 -600 0 1 {name=Q7 model=npn13G2v spiceprefix=X Nx=4 El=4}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l18 lab=postn}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l19 lab=vss}
N 160 -570 160 -540 {}
N 280 -570 280 -540 {}
N 160 -540 220 -540 {}
N 220 -540 280 -540 {}
N 220 -540 220 -510 {}
C {devices/lab_pin.sym} 220 -510 0 1 {name=l20 lab=tpost}
N 280 -630 280 -660 {}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l21 lab=vcc}
N 160 -630 160 -720 {}
N -880 -720 -300 -720 {}
N -300 -720 160 -720 {}
N 160 -720 560 -720 {}
C {devices/lab_pin.sym} 560 -720 0 1 {name=l22 lab=sdo}
T {replica taps} -1000 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -900 -100 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l23 lab=mainp}
C {devices/lab_pin.sym} -880 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -740 -100 0 1 {name=Q9 model=npn13G2v spiceprefix=X Nx=2 El=4}
C {devices/lab_pin.sym} -720 -100 0 1 {name=l25 lab=mainn}
C {devices/lab_pin.sym} -760 -100 0 0 {name=l26 lab=vss}
N -880 -70 -880 -40 {}
N -760 -70 -760 -40 {}
N -880 -40 -820 -40 {}
N -820 -40 -760 -40 {}
N -820 -40 -820 -10 {}
C {devices/lab_pin.sym} -820 -10 0 1 {name=l27 lab=rmain}
N -760 -130 -760 -160 {}
C {devices/lab_pin.sym} -760 -160 0 0 {name=l28 lab=vcc}
N -880 -130 -880 -220 {}
C {sg13g2_pr/npn13G2.sym} -320 -100 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l29 lab=prep}
C {devices/lab_pin.sym} -300 -100 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -160 -100 0 1 {name=Q11 model=npn13G2v spiceprefix=X Nx=1 El=3}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l31 lab=pren}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l32 lab=vss}
N -300 -70 -300 -40 {}
N -180 -70 -180 -40 {}
N -300 -40 -240 -40 {}
N -240 -40 -180 -40 {}
N -240 -40 -240 -10 {}
C {devices/lab_pin.sym} -240 -10 0 1 {name=l33 lab=rpre}
N -180 -130 -180 -160 {}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l34 lab=vcc}
N -300 -130 -300 -220 {}
C {sg13g2_pr/npn13G2.sym} 140 -100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l35 lab=postp}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 -100 0 1 {name=Q13 model=npn13G2v spiceprefix=X Nx=2 El=3}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l37 lab=postn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l38 lab=vss}
N 160 -70 160 -40 {}
N 280 -70 280 -40 {}
N 160 -40 220 -40 {}
N 220 -40 280 -40 {}
N 220 -40 220 -10 {}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l39 lab=rpost}
N 280 -130 280 -160 {}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l40 lab=vcc}
N 160 -130 160 -220 {}
N -880 -220 -300 -220 {}
N -300 -220 160 -220 {}
C {sg13g2_pr/rppd.sym} 560 -250 0 0 {name=R1 w=4e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
N 160 -220 560 -220 {}
C {devices/lab_pin.sym} 560 -280 0 0 {name=l41 lab=vcc}
N 560 -220 720 -220 {}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l42 lab=rep}
T {R_rep, 250 ohm, no switch on rep} 590 -310 0 0 0.2 0.2 {}
T {termination pairs, 75 ohm and 50 ohm} -1000 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} -900 400 0 0 {name=Q14 model=npn13G2v spiceprefix=X Nx=3 El=5}
C {devices/lab_pin.sym} -880 400 0 1 {name=l43 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -740 400 0 1 {name=Q15 model=npn13G2v spiceprefix=X Nx=3 El=5}
C {devices/lab_pin.sym} -760 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -500 400 0 0 {name=Q17 model=npn13G2v spiceprefix=X Nx=3 El=5}
C {devices/lab_pin.sym} -480 400 0 1 {name=l45 lab=vss}
C {sg13g2_pr/npn13G2v.sym} -340 400 0 1 {name=Q16 model=npn13G2v spiceprefix=X Nx=3 El=5}
C {devices/lab_pin.sym} -360 400 0 0 {name=l46 lab=vss}
N -920 400 -920 300 {}
N -880 370 -880 300 {}
N -920 300 -880 300 {}
N -320 400 -320 300 {}
N -360 370 -360 300 {}
N -360 300 -320 300 {}
N -880 300 -620 300 {}
N -620 300 -360 300 {}
N -620 300 -620 260 {}
C {devices/lab_pin.sym} -620 260 0 1 {name=l47 lab=sdo}
N -720 400 -620 400 {}
N -620 400 -520 400 {}
N -620 400 -620 440 {}
C {devices/lab_pin.sym} -620 440 0 1 {name=l48 lab=rep}
N -760 370 -760 340 {}
C {devices/lab_pin.sym} -760 340 0 0 {name=l49 lab=vcc}
N -480 370 -480 340 {}
C {devices/lab_pin.sym} -480 340 0 1 {name=l50 lab=vcc}
C {sg13g2_pr/rppd.sym} -880 490 0 0 {name=R2 w=16e-6 l=0.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
N -880 430 -880 460 {}
C {devices/lab_pin.sym} -880 430 0 1 {name=l51 lab=e75s}
C {sg13g2_pr/rppd.sym} -760 490 0 0 {name=R3 w=16e-6 l=0.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
N -760 430 -760 460 {}
C {devices/lab_pin.sym} -760 430 0 0 {name=l52 lab=e75r}
C {sg13g2_pr/rppd.sym} -480 490 0 0 {name=R5 w=20e-6 l=0.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
N -480 430 -480 460 {}
C {devices/lab_pin.sym} -480 430 0 1 {name=l53 lab=e50r}
C {sg13g2_pr/rppd.sym} -360 490 0 0 {name=R4 w=20e-6 l=0.6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
N -360 430 -360 460 {}
C {devices/lab_pin.sym} -360 430 0 0 {name=l54 lab=e50s}
N -880 520 -820 520 {}
N -820 520 -760 520 {}
N -820 520 -820 550 {}
C {devices/lab_pin.sym} -820 550 0 1 {name=l55 lab=tail75}
N -480 520 -420 520 {}
N -420 520 -360 520 {}
N -420 520 -420 550 {}
C {devices/lab_pin.sym} -420 550 0 1 {name=l56 lab=tail50}
T {R2, R3 19 ohm and R4, R5 11.3 ohm: short and wide, about 2 fF an end} -1000 580 0 0 0.2 0.2 {}
T {Q14 to Q17: one geometry, 15 um a side. A 20 um 50 ohm pair cost 0.3 dB of return loss} -1000 600 0 0 0.2 0.2 {}
T {while idle, and a 10 um 75 ohm pair left 28 mV of stack margin at the slow corner.} -1000 620 0 0 0.2 0.2 {}
