v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -980 0 0 {name=p1 lab=prep}
C {devices/ipin.sym} -1200 -960 0 0 {name=p2 lab=pren}
C {devices/ipin.sym} -1200 -940 0 0 {name=p3 lab=mainp}
C {devices/ipin.sym} -1200 -920 0 0 {name=p4 lab=mainn}
C {devices/ipin.sym} -1200 -900 0 0 {name=p5 lab=postp}
C {devices/ipin.sym} -1200 -880 0 0 {name=p6 lab=postn}
C {devices/iopin.sym} -1200 -860 0 0 {name=p7 lab=tpre}
C {devices/iopin.sym} -1200 -840 0 0 {name=p8 lab=tmain}
C {devices/iopin.sym} -1200 -820 0 0 {name=p9 lab=tpost}
C {devices/iopin.sym} -1200 -800 0 0 {name=p10 lab=rpre}
C {devices/iopin.sym} -1200 -780 0 0 {name=p11 lab=rmain}
C {devices/iopin.sym} -1200 -760 0 0 {name=p12 lab=rpost}
C {devices/iopin.sym} -1200 -740 0 0 {name=p13 lab=tterm}
C {devices/iopin.sym} -1200 -720 0 0 {name=p14 lab=sdo}
C {devices/iopin.sym} -1200 -700 0 0 {name=p15 lab=rep}
C {devices/iopin.sym} -1200 -680 0 0 {name=p16 lab=vcc}
C {devices/iopin.sym} -1200 -660 0 0 {name=p17 lab=vss}
T {main tap} -80 -760 0 0 0.2 0.2 {}
T {6 emitters: 2.6 mA each at the 15.875 mA full scale} 30 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=sdo}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=mainp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=tmain}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {matches Q1 so the main pair switches symmetrically} 510 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l5 lab=dmain}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l6 lab=mainn}
C {devices/lab_pin.sym} 500 -570 0 1 {name=l7 lab=tmain}
C {devices/lab_pin.sym} 500 -600 0 1 {name=l8 lab=vss}
T {40 ohm: holds Q2 under 1.6 V V_CE down to 5 mA of main} 510 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -780 0 0 {name=R1 w=10e-6 l=1.2e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 480 -810 0 0 {name=l9 lab=vcc}
C {devices/lab_pin.sym} 480 -750 0 0 {name=l10 lab=dmain}
T {pre tap} 920 -760 0 0 0.2 0.2 {}
T {2 emitters: 1.9 mA each at the 3.875 mA full scale} 1030 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l11 lab=sdo}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l12 lab=prep}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l13 lab=tpre}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l14 lab=vss}
T {2 x 4 um npn13G2v: 4 mA at 0.5 mA/um, vce_max 2.2 V} 1510 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1480 -600 0 0 {name=Q4 model=npn13G2v spiceprefix=X Nx=2 El=4}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l15 lab=vcc}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l16 lab=pren}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l17 lab=tpre}
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l18 lab=vss}
T {post tap} 1920 -760 0 0 0.2 0.2 {}
T {3 emitters: 2.6 mA each at the 7.875 mA full scale} 2030 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=3}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l19 lab=sdo}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l20 lab=postp}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l21 lab=tpost}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l22 lab=vss}
T {4 x 4 um npn13G2v: 8 mA at 0.5 mA/um, vce_max 2.2 V} 2510 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 2480 -600 0 0 {name=Q6 model=npn13G2v spiceprefix=X Nx=4 El=4}
C {devices/lab_pin.sym} 2500 -630 0 1 {name=l23 lab=vcc}
C {devices/lab_pin.sym} 2460 -600 0 0 {name=l24 lab=postn}
C {devices/lab_pin.sym} 2500 -570 0 1 {name=l25 lab=tpost}
C {devices/lab_pin.sym} 2500 -600 0 1 {name=l26 lab=vss}
T {replica taps} -80 -360 0 0 0.2 0.2 {}
T {2 emitters: same current density as Q1 at n = 107} 30 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l27 lab=rep}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l28 lab=mainp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l29 lab=rmain}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l30 lab=vss}
T {2 x 4 um npn13G2v: 4 mA, above every matched code} 510 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 480 -200 0 0 {name=Q8 model=npn13G2v spiceprefix=X Nx=2 El=4}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l31 lab=vcc}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l32 lab=mainn}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l33 lab=rmain}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l34 lab=vss}
T {1 emitter: at most 1.3 mA} 1030 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l35 lab=rep}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l36 lab=prep}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l37 lab=rpre}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l38 lab=vss}
T {1 x 3 um npn13G2v: 1.5 mA} 1510 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1480 -200 0 0 {name=Q10 model=npn13G2v spiceprefix=X Nx=1 El=3}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l39 lab=vcc}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l40 lab=pren}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l41 lab=rpre}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l42 lab=vss}
T {1 emitter: 1.1 to 1.7 mA in use} 2030 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l43 lab=rep}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l44 lab=postp}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l45 lab=rpost}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l46 lab=vss}
T {2 x 3 um npn13G2v: 3 mA} 2510 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 2480 -200 0 0 {name=Q12 model=npn13G2v spiceprefix=X Nx=2 El=3}
C {devices/lab_pin.sym} 2500 -230 0 1 {name=l47 lab=vcc}
C {devices/lab_pin.sym} 2460 -200 0 0 {name=l48 lab=postn}
C {devices/lab_pin.sym} 2500 -170 0 1 {name=l49 lab=rpost}
C {devices/lab_pin.sym} 2500 -200 0 1 {name=l50 lab=vss}
T {250 ohm R_rep, one fixed resistor: no switch on rep} 3030 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=R2 w=4e-6 l=3.58e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 3000 -230 0 0 {name=l51 lab=vcc}
C {devices/lab_pin.sym} 3000 -170 0 0 {name=l52 lab=rep}
T {termination} -80 40 0 0 0.2 0.2 {}
T {4 x 5 um npn13G2v: r_E 1.65 ohm, 2.2 V vce_max} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 200 0 0 {name=Q13 model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 20 170 0 1 {name=l53 lab=sdo}
C {devices/lab_pin.sym} -20 200 0 0 {name=l54 lab=sdo}
C {devices/lab_pin.sym} 20 230 0 1 {name=l55 lab=tterm}
C {devices/lab_pin.sym} 20 200 0 1 {name=l56 lab=vss}
T {same geometry as Q13 and the cgm_bias core} 510 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 480 200 0 0 {name=Q14 model=npn13G2v spiceprefix=X Nx=4 El=5}
C {devices/lab_pin.sym} 500 170 0 1 {name=l57 lab=vcc}
C {devices/lab_pin.sym} 460 200 0 0 {name=l58 lab=rep}
C {devices/lab_pin.sym} 500 230 0 1 {name=l59 lab=tterm}
C {devices/lab_pin.sym} 500 200 0 1 {name=l60 lab=vss}
T {route loads} 920 40 0 0 0.2 0.2 {}
T {15 fF: sdo route to the pad and the filter tap} 1030 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l61 lab=sdo}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l62 lab=vss}
T {5 fF: short rep route to the filter tap} 1510 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l63 lab=rep}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l64 lab=vss}
