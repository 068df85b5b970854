Output stage
============

The output stage drives SDO with three current-steering HBT pairs (pre, main and post) and terminates
it with an active transconductor instead of a back-termination resistor. Every tap pair sends its tail
current either into SDO or back to vcc, so the supply current does not depend on the data. A 1/4
replica of the three tap pairs, driven by the same inputs, makes the node REP across one fixed rppd
resistor. The termination pair then adds gm (V_REP - V_SDO) to SDO, and the slow loop sets its tail
(n units of I_u) so that the averaged SDO equals the averaged REP. Three identical predrivers bring the
tap streams from data level to the level the tap bases need, and ``pad_esd`` holds the kit's ESD diodes
and the pad capacitance.

Cells and ports
---------------

=========  ==============================================================================
cell       ports, in netlist order
=========  ==============================================================================
out_stage  prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tterm sdo rep vcc vss
predriver  dp dn op on vcc vss vbn
pad_esd    sdo vcc vss
=========  ==============================================================================

The tail ports (``tpre``, ``tmain``, ``tpost``, ``rpre``, ``rmain``, ``rpost`` and ``tterm``) are the
common emitter nodes and sink current into the DACs and the termination mirror. A tap input ``p``
above ``n`` steers that tap's current into SDO (or into REP for the replica).

Tap pairs
---------

Each pad-side device is an npn13G2 sized for at most about 2.6 mA per emitter at the tap's full scale.
The replica devices carry I n0 / (N n), which is 0.30 of the tap current at n = 107, and are sized for
roughly the same current density as their taps.

=====  ================  ========================  ====================  ==============================
tap    full scale        pad side                  replica pad side      dump side
=====  ================  ========================  ====================  ==============================
main   15.875 mA (7 b)   Q1, npn13G2 Nx=6          Q7, npn13G2 Nx=2      Q2 npn13G2 Nx=6 with 40 ohm R1
pre    3.875 mA (5 b)    Q3, npn13G2 Nx=2          Q9, npn13G2 Nx=1      Q4 npn13G2v Nx=2 El=4
post   7.875 mA (6 b)    Q5, npn13G2 Nx=3          Q11, npn13G2 Nx=1     Q6 npn13G2v Nx=4 El=4
=====  ================  ========================  ====================  ==============================

The replica dump sides are Q8 (npn13G2v Nx=2 El=4), Q10 (Nx=1 El=3) and Q12 (Nx=2 El=3).

Dump-side collectors
~~~~~~~~~~~~~~~~~~~~

A conducting dump device sits at about vcc minus the emitter node, near 1.75 V, which is above the
1.6 V vce_max of npn13G2. We resolve this in two ways:

- Main (Q2) keeps an npn13G2 of the same size as Q1 and returns to vcc through R1 (40 ohm). The main
  code only runs between 68 (FFE on, 8.5 mA) and 127 (15.875 mA), so R1 drops 0.34 to 0.64 V. That
  holds V_CE at 1.38 V (typ), and Q2 never saturates because its base sits 0.88 V below vcc. Below
  about 40 codes the drop would be too small, so the main code must not be set that low. We kept a
  matched npn13G2 pair here because main carries most of the edge, and identical devices give
  identical loads on both predriver outputs.
- Pre, post and all three replica pairs use npn13G2v (vce_max 2.2 V) on the dump side with the
  collector at vcc. Their currents go down to about 1 mA (pre at FFE codes, the replica at large n),
  where a resistor would drop too little.

The npn13G2v model is rated for 0.5 mA per um of emitter length (Nx x El), and each dump device is
sized for its tap's full scale on that basis. The replica devices are sized for the largest current at
a matched code (Q8 carries 3.6 mA at the fast corner), so at the bottom code of an open-load search
they run above their rating until the time-out. Note that an npn13G2v has 3 to 6 times the saturation
current of its npn13G2 partner, so these pairs switch 27 to 45 mV off centre. With the 410 mV drive
this moves each edge of the pre, post and replica currents by about 1.5 ps.

Replica
-------

REP is loaded by one rppd (R2, w = 4 um, l = 3.58 um, 250 ohm at typ) to vcc and nothing switched. The
standing current 16 I_u from ``cgm_bias`` is joined to REP outside this cell. With the drops measured
from vcc,

    D_REP = R_rep (I n0 / (N n) + 16 I_u)

and the loop balances at R_L = R_rep n0 / (N n), that is n = 107 for 75 ohm and n = 160 for 50 ohm.

Termination
-----------

Q13 and Q14 are npn13G2v with 4 emitters of 5 um each (r_E about 1.65 ohm at typ). Q13 has base and
collector on SDO, and Q14 has its base on REP and its collector on vcc. Their common emitter is
``tterm``. The REP-side device conducts with V_CE = D_SDO + V_BE, 1.62 V at typ with static ones and
about 1.85 V at the FFE peak, so npn13G2 would not do.

Stack rule
~~~~~~~~~~

The tail mirror under ``tterm`` must stay out of saturation at the lowest SDO. The figures below are
from the testbench at the slow corner run at 0 C and 2.375 V, at the FFE peak (13.3 mA into 75 ohm):

======================================================  =========
item                                                    value
======================================================  =========
SDO lowest (vcc - 1.05 V)                               1.329 V
less V_BE of Q13                                        0.80 V
``tterm`` lowest                                        0.527 V
less the mirror minimum (V_CE 0.3 V, 50 mV of R_E)      0.35 V
margin                                                  0.18 V
======================================================  =========

Predriver
---------

The predriver is an emitter follower, a differential pair with rppd loads and a second emitter
follower. The input followers (1 mA each) take the data pair off vcc, so the differential pair works
with V_BC near -0.35 V instead of forward biased. The pair (2 mA tail, 200 ohm loads) gives about
410 mV, and the output followers (2 mA each) shift it down by one V_BE. Every NMOS sink hangs below an
rppd (450 ohm at the input, 220 ohm at the output), because a MOS drain on a follower emitter would
see vcc - V_BE, 1.8 V at the fast corner, against the 1.6 V limit of the kit's models.

==================================  ===========================
output level                        value (typ)
==================================  ===========================
high level                          1.616 V (vcc - 0.88 V)
low level                           1.207 V
swing, single ended                 410 mV
20-80% rise / fall into main        17.4 ps / 15.2 ps
delay, input to output crossing     8.5 ps
power                               21.6 mW
==================================  ===========================

The high level is set by two rules. With SDO at its lowest (vcc - 1.05 V) the pad-side base is then
0.2 V above its collector, which the HBT tolerates, and the main tail node stays above the 0.35 V
rule at 2.375 V and 0 C (see Results). One predriver design serves all three taps, sized for main
(Q1 and Q7, 8 emitters, plus 15 fF of route on each output). Note that three predrivers take about
65 mW, well above the 9 mW that the power budget allows.

Pad
---

``pad_esd`` holds diodevdd_2kv (SDO to vcc), diodevss_2kv (vss to SDO), a cap_cpara of 50 fF for the
bond pad (an estimate for an 80 um pad on the top metal, because the kit's bondpad model is empty) and
a cmim of 8.2 um x 8.2 um (102 fF). Pad and ESD come to 198 to 203 fF at typ between 1.45 V and
2.45 V, and about 214 fF at the cap corner.

Capacitance at SDO and REP
--------------------------

The figures below are estimates from the model cards at the typical operating point, except the pad,
which was simulated. The return loss that the testbench measures includes all of them.

=============================================================  ========  ================
SDO item                                                       typ, fF   cap corner, fF
=============================================================  ========  ================
pad and ESD                                                    200       214
route to pad and filter tap (cap_cpara 15 fF, filter 3 fF)     18        20
tap collectors Q1, Q3, Q5 (11 emitters: C_BC and C_CS)         28        31
termination Q13: half of C_BE to ``tterm``, and C_CS           50        58
total (limit 350 fF at the cap corner)                         296       323
=============================================================  ========  ================

=============================================================  ========
REP item                                                       typ, fF
=============================================================  ========
Q14 base to collector (cjc, cjep, cbco)                        23
replica collectors Q7, Q9, Q11                                 11
route (cap_cpara 5 fF) and filter tap                          8
standing sink collector in ``cgm_bias`` (estimate)             10
R_rep                                                          1
total                                                          53
=============================================================  ========

Because SDO and REP move together with the data, the base-emitter capacitance of Q14 (about 42 fF as
seen from REP) is charged only by their difference and is left out of the REP total. The REP time
constant is then about 250 ohm x 53 fF = 13 ps. The cell's own share is 43 fF. Q14 is the largest
item, and it is fixed by the termination's geometry.

Results
-------

``benches/blocks/out_stage.sp`` runs the three predrivers, the output stage, ``pad_esd`` and a 75 ohm
load to vcc. Tails come from ideal sinks. I_u follows V_T ln 8 / R_ptat with an rppd R_ptat, as
``cgm_bias`` does, so the matching code moves with the corner. The bench first finds the code n where
SDO equals REP with static ones, and runs everything else at that code with Δ = 0. FFE off is main
86 codes (10.75 mA). FFE on is main 68, pre 8 and post 30 codes. The column "slow, 0 C" is the slow
corner run at 0 C, which is where the stack rules are set.

================================================  ===========  ===========  ===========  ===========
figure                                            typ          slow         fast         slow, 0 C
================================================  ===========  ===========  ===========  ===========
I_u (uA)                                          12.92        14.50        13.20        10.81
matching code, 75 ohm                             106.6        117.7        96.4         116.2
matching code, 50 ohm                             160.0        177.0        144.7        174.5
SDO high level (V)                                2.448        2.310        2.577        2.328
SDO low level (V)                                 1.646        1.511        1.771        1.524
launch amplitude, FFE off (mVpp)                  802          800          807          804
SDO - REP, static zeros (mV)                      0.05         0.44         0.18         0.27
SDO - REP, static ones (mV)                       -2.17        -1.67        1.54         0.46
SDO rise / fall, 20-80% (ps)                      23.2 / 23.4  25.9 / 25.5  21.1 / 22.0  25.5 / 25.6
REP rise / fall, 20-80% (ps)                      18.5 / 16.1  22.3 / 19.0  15.5 / 14.1  21.3 / 18.4
SDO rise / fall, 10-90% (ps)                      37.1 / 36.4  41.4 / 39.7  33.6 / 34.2  40.8 / 40.1
Z_out at 100 MHz, static ones (ohm)               81.0         84.5         79.5         82.5
Z_out at 100 MHz, static zeros (ohm)              80.8         84.4         79.3         82.4
return loss, worst to 5 GHz (dB)                  12.1         10.5         13.2         10.9
FFE peak swing (mVpp)                             1010         1007         1012         1011
SDO lowest at the FFE peak (V)                    1.449        1.315        1.576        1.329
``tmain`` lowest, FFE on (V)                      0.563        0.513        0.682        0.370
``tterm`` lowest, FFE on (V)                      0.680        0.606        0.789        0.527
V_CE of Q2, static zeros (V)                      1.38         1.28         1.42         1.42
V_CE of Q14, static ones (V)                      1.62         1.57         1.64         1.65
================================================  ===========  ===========  ===========  ===========

The lowest ``tmain`` (0.37 V at 0 C) is the short dip while the main pair crosses over. The static
value is 0.49 V at that corner. Both meet the 0.35 V rule, but with little margin, so the predriver
high level must not come down.

Z_out depends on the termination code offset Δ as follows (static ones, Δ added to the termination
tail only):

==========  ===========================  ===========================  ===========================
load        typ, Δ = 0 / 6 / 12          slow, Δ = 0 / 6 / 12         fast, Δ = 0 / 6 / 12
==========  ===========================  ===========================  ===========================
75 ohm      81.0 / 77.2 / 73.8           84.5 / 80.9 / 77.6           79.5 / 75.0 / 71.1
50 ohm      55.8 / 54.0 / 52.3           58.5 / 56.9 / 55.3           53.9 / 52.0 / 50.3
==========  ===========================  ===========================  ===========================

Z_out falls more slowly with Δ than 1/n would suggest, because about 10 ohm of it (2 r_E, the
ideality of the pair and its base terms) does not scale with the tail. At typ a Δ of about 10 codes
brings the 75 ohm case to 75 ohm, and the 50 ohm case needs about 21 codes, more than the 5 and 12
codes assumed so far. The spread of Z_out over the corners at a fixed Δ is about 6%.

The predriver testbench (``benches/blocks/predriver.sp``) drives the main pair and its replica from
one predriver, with 10.75 mA into 75 ohm and 15.875 mA into 50 ohm. Its figures at typ are in the
predriver table above. Across the corners the high level is 1.53 V (slow) to 1.74 V (fast), the
swing 394 to 428 mV, the 20-80% edges 12 to 20 ps, the delay 7 to 11 ps and the power 20 to
24 mW. The largest MOS drain voltage is 1.27 V (fast), and the input pair stays at V_BC of -0.30 V or
lower.

Large-signal return loss
------------------------

The loop and the AC return loss describe small signals. The termination pair is not degenerated and
its tail is about 1.4 mA, so it can move the pad current by only about +/-0.7 mA. A wave returning from
the cable that needs more current than that is not absorbed. To see the size of the effect, the bench holds
the taps static and steps the far end of the 75 ohm load by twice an incident wave (so that a matched
pad would move by exactly the wave). The reflection coefficient is then 2 dV_SDO / dV_far - 1, read
0.4 ns after the step.

=========================  =============  =============  =============
incident wave              typ, Γ         slow, Γ        slow, return loss
=========================  =============  =============  =============
10 mV                      0.03 to 0.05   0.06           23.9 to 24.5 dB
50 mV                      0.16 to 0.20   0.13 to 0.16   16.2 to 17.4 dB
150 mV                     0.64 to 0.67   0.56 to 0.59   4.6 to 5.0 dB
=========================  =============  =============  =============

The ranges cover both static states and both step directions. The AC return loss at 100 MHz at the
slow corner is 24.4 dB, which agrees with the 10 mV step. At 150 mV the pad sees mostly the open
termination (Γ near 0.6). The active termination absorbs reflections of a few tens of millivolts
only, which is the expected limit of an undegenerated pair on a 1.4 mA tail. On a 75 ohm cable with 14 dB of loss at 5 GHz, waves coming back
from the far end are small, but a large discontinuity near the pad (a package or connector step) will
be reflected a second time. With the 806 mV launch (800 mV measured) the 10-90% edges at SDO are
41.4 ps (rise) and 39.7 ps (fall) at the slow corner. The loop is unchanged. A degenerated or larger
termination tail would widen the linear range at the cost of gm per unit current and of SDO
capacitance.
