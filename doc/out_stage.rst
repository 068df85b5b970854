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

A dump device starts and stops conducting with its collector at about vcc. With the first predriver
(high level vcc - 0.88 V) that put it near 1.75 V, above the 1.6 V vce_max of npn13G2, and the choices
below date from then. They still hold margin with the present level (vcc - 0.53 V):

- Main (Q2) keeps an npn13G2 of the same size as Q1 and returns to vcc through R1 (40 ohm). The main
  code only runs between 68 (FFE on, 8.5 mA) and 127 (15.875 mA), so R1 drops 0.34 to 0.64 V. That
  holds the static V_CE at 1.04 V (typ). At 127 codes Q2's base sits about 0.1 V above its collector,
  which is harmless. Below about 40 codes the drop would be too small, so the main code must not be
  set that low. We kept a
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
SDO lowest (vcc - 1.04 V)                               1.332 V
less V_BE of Q13                                        0.80 V
``tterm`` lowest                                        0.530 V
less the mirror minimum (V_CE 0.3 V, 50 mV of R_E)      0.35 V
margin                                                  0.18 V
======================================================  =========

Predriver
---------

The predriver is a pair of input emitter followers and a differential pair whose collectors drive the
tap bases directly. The followers (0.3 mA each) move the data pair down by one V_BE, so the pair
collectors can sit well below vcc without saturating the pair. The pair (3 emitters a side, 5 mA)
steers its tail between two 70 ohm loads, which return to vcc through one common 102 ohm resistor
(R3). The whole tail flows in R3 whatever the data, so R3 sets the high level near vcc - 0.53 V and
the loads set a swing of about 370 mV. A 0.6 pF cmim from vcc to the common node keeps it still while
the tap bases draw their switching charge. The sink drains hang below rppd as before (1.5 kohm under
each follower), and the tail node sits two V_BE below vcc, so no MOS drain comes near 1.6 V.

==================================  ===========================
output level                        value (typ)
==================================  ===========================
high level                          1.968 V (vcc - 0.53 V)
low level                           1.601 V
swing, single ended                 367 mV
20-80% rise / fall into main        19.7 ps / 9.2 ps
delay, input to output crossing     9.7 ps
power                               14.6 mW
==================================  ===========================

The high level is set by the collector-emitter voltage of the tap devices. A tap device starts and
stops conducting while its collector is still at the high level, and at that moment its emitter sits
one V_BE below the base that is still rising, less the dip while the two bases cross. The main dump
side Q2 is the worst case, because its collector returns to vcc through only 40 ohm. Counted this way
its V_CE comes to about 1.0 V more than vcc - V_high, and it falls by as much as the high level rises.
With the earlier output followers (high level vcc - 0.88 V) the lane showed 1.81 V on Q2 and 1.83 V on
the predriver pairs at typ. R3 puts Q2 at 1.55 V at the slow corner at 0 C, the worst of the four
columns in Results, and every other conducting npn13G2 stays below it.

About 1 mA of the tail flows in R6 (750 ohm) from the tail node to vss instead of the NMOS sink. That
current follows vcc - 2 V_BE, so the high level rises with the tap V_BE when the chip is cold, and the
part of the drop that R6 carries is a resistor ratio that does not move with the rppd corner. Without
R6 the slow corner at 0 C came out 0.05 V above typ on Q2, and with it the four columns stay within
0.03 V.

The price is forward bias on the conducting pad-side devices at the FFE peak, where the base now sits
0.52 to 0.55 V above SDO. At typ the FFE peak moves by less than 2 mV when the high level is swept
from vcc - 0.41 V to vcc - 0.77 V. At the slow corner, where the junction turns on earliest, it loses
3 mV (0.3%) at our level. The FFE peak swing in Results is 2 to 8 mV below that of the followers,
mostly from the slower settling of the tap bases. With static ones the forward-biased collector
junction of Q1, and the 70 ohm source at its base in place of a follower, add about 7 fF at SDO, so
the worst return loss is 0.3 dB (typ) to 0.45 dB (slow) lower than with the followers. Note that V_CE
of Q2 at its turn-off and the forward V_BC of Q1 at the FFE peak add up to vcc - SDO lowest + V_BE +
0.1 V, about 2.07 V at typ, for any level the predriver sets. With this output stage the predriver can
only trade one against the other, and it cannot hold both 1.55 V and 0.4 V.

The predriver testbench (``benches/blocks/predriver.sp``) gives the table above. Across the corners
the high level is vcc - 0.52 V (fast, and slow at 0 C) to vcc - 0.56 V (slow), the swing 354 to
370 mV, the 20-80% edges 8 to 23 ps, the delay 8 to 12 ps and the power 12.5 to 16.5 mW. The largest
MOS drain voltage is 1.31 V (fast). The input pair reaches a forward V_BC of 0.16 V at the slow corner
and its own V_CE stays below 1.38 V. In the 50 ohm mode (main 127 codes, FFE off) Q2 reaches 1.55 V
at typ and 1.57 V at the slow corner at 0 C, inside the model's 1.6 V but above our 1.55 V target.

One predriver design serves all three taps, sized for main (Q1 and Q7, 8 emitters, plus 15 fF of route
on each output). Three predrivers take about 44 mW, still well above the 9 mW that the power budget
allows.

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
SDO - REP, static zeros (mV)                      0.04         0.40         0.18         0.26
SDO - REP, static ones (mV)                       -2.15        -1.71        1.58         0.48
SDO rise / fall, 20-80% (ps)                      23.2 / 23.1  26.0 / 25.7  21.1 / 21.6  25.4 / 25.5
REP rise / fall, 20-80% (ps)                      18.3 / 16.5  22.1 / 19.9  15.4 / 14.2  21.0 / 19.3
SDO rise / fall, 10-90% (ps)                      37.2 / 36.3  41.8 / 40.4  33.8 / 34.0  40.8 / 40.2
Z_out at 100 MHz, static ones (ohm)               81.0         84.5         79.5         82.5
Z_out at 100 MHz, static zeros (ohm)              80.8         84.4         79.3         82.4
return loss, worst to 5 GHz (dB)                  11.8         10.1         13.0         10.6
FFE peak swing (mVpp)                             1006         999          1010         1005
SDO lowest at the FFE peak (V)                    1.452        1.319        1.577        1.332
``tmain`` lowest, FFE on (V)                      0.891        0.773        1.024        0.749
``tterm`` lowest, FFE on (V)                      0.682        0.610        0.791        0.530
V_CE of Q2, static zeros (V)                      1.04         1.00         1.06         1.03
V_CE of Q14, static ones (V)                      1.62         1.57         1.64         1.65
largest V_CE, conducting npn13G2, FFE off (V)     1.536        1.521        1.536        1.550
largest V_CE, conducting npn13G2, FFE on (V)      1.530        1.513        1.530        1.543
largest V_CE, predriver HBTs (V)                  1.31         1.17         1.34         1.38
largest V_CE, conducting npn13G2v (V)             1.82         1.76         1.83         1.85
pad-side base above SDO, FFE on (V)               0.535        0.519        0.537        0.549
largest predriver MOS drain (V)                   1.18         1.07         1.32         1.00
================================================  ===========  ===========  ===========  ===========

The lowest ``tmain`` (0.75 V at the slow corner at 0 C) is the short dip while the main pair crosses
over, well above the 0.35 V rule now that the predriver high level sits at about vcc - 0.53 V.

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
