Output stage
============

The output stage drives SDO with three current-steering HBT pairs (pre, main and post) and terminates
it with an active transconductor instead of a back-termination resistor. Every tap pair sends its tail
current either into SDO or back to vcc, so the supply current does not depend on the data. A 1/4
replica of the three tap pairs, driven by the same bases, makes the node REP across one fixed rppd
(R_rep, 250 ohm). For each load there is one degenerated npn13G2v pair. One device has base and
collector on SDO, the other has its base on REP and its collector on vcc, and both emitters reach the
pair's tail through equal rppd resistors R_E. Only the pair of the selected mode gets tail current
(n units of I_u from ``zcode_dac``), and the idle pair sits on its bleed.

The pair adds a current in proportion to V_REP - V_SDO to SDO, so it looks like a resistor of

    Z_out(n) = 4 R_ptat / (n ln 8) + 2 R_E + 2 r_E

from SDO, where r_E is the ohmic emitter and base resistance of one device. The slow loop steps n until
the filtered SDO equals the filtered REP. For example, at the typical corner into 75 ohm the loop
settles at n = 114 (3.35 mA of tail), which gives 30.7 ohm from the gm term, 38.0 ohm from R2 and R3
and about 6.4 ohm from 2 r_E. The bench measures 75.0 ohm. Three identical predrivers bring the tap
streams from data level to the level the tap bases need, and ``pad_esd`` holds the kit's ESD diodes
and the pad capacitance.

Cells and ports
---------------

=========  =============================================================================================
cell       ports, in netlist order
=========  =============================================================================================
out_stage  prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tail75 tail50 sdo rep vcc vss
predriver  dp dn op on vcc vss vbn
pad_esd    sdo vcc vss
=========  =============================================================================================

``tpre``, ``tmain``, ``tpost``, ``rpre``, ``rmain`` and ``rpost`` are the common emitters of the tap and
replica pairs and sink into the tail DACs. ``tail75`` and ``tail50`` are the bottoms of the two
termination pairs (the far ends of R_E) and sink into the ``zcode_dac`` mirrors. A tap input ``p``
above ``n`` steers that tap's current into SDO (or into REP for the replica).

Tap pairs
---------

Each pad-side device is an npn13G2 sized for at most about 2.6 mA per emitter at the tap's full scale.
The replica devices carry I (n0 / n + beta) / N, which is about 0.3 of the tap current at the match, and
are sized for roughly the same current density as their taps.

=====  ================  ================  ===========================  =================  ===================
tap    full scale        pad side          pad dump side                replica            replica dump side
=====  ================  ================  ===========================  =================  ===================
main   15.875 mA (7 b)   Q1 npn13G2 Nx=6   Q2, Q3 npn13G2v Nx=4 El=4    Q8 npn13G2 Nx=2    Q9 Nx=2 El=4
pre    3.875 mA (5 b)    Q4 npn13G2 Nx=2   Q5 npn13G2v Nx=2 El=4        Q10 npn13G2 Nx=1   Q11 Nx=1 El=3
post   7.875 mA (6 b)    Q6 npn13G2 Nx=3   Q7 npn13G2v Nx=4 El=4        Q12 npn13G2 Nx=1   Q13 Nx=2 El=3
=====  ================  ================  ===========================  =================  ===================

Every dump side is an npn13G2v (vce_max 2.2 V) with its collector on vcc. At the model's 0.5 mA per um
of emitter, the pad dump sides are sized for their tap's full scale and the replica dump sides for their
largest current at a matched code. On an open pad the replica codes hold at those of the mode's floor
(see Replica), where the main replica carries 18% more than at its lowest matched code in either mode.

Main dump side
~~~~~~~~~~~~~~

The main dump side used to be an npn13G2 (Nx=6, like Q1) returning to vcc through a 40 ohm rppd. At the
slow corner at 0 C and 2.625 V (corner ``slow_cold_high``) it conducted at 1.642 V into 75 ohm with FFE
off in the bench of that design, above the 1.6 V of npn13G2. The worst moment is the turn-off. The
collector is then back at vcc, because the resistor carries almost no current, while the emitter is
still held one V_BE below the rising base of Q1. A larger resistor cannot help there, and a higher
predriver level would only move the stress onto Q1's forward V_BC at the FFE peak.

We replaced it with two npn13G2v (Q2 and Q3, Nx=4 El=4 each, 32 um for 15.875 mA) with their collectors
straight on vcc, and removed the resistor. The out_stage bench now puts them at 1.69 V at
``slow_cold_high`` against 2.2 V. The price is a switching offset: 32 um of npn13G2v has about five
times the saturation current of Q1, so the main pair switches about 40 mV off centre, as the pre, post
and replica pairs already did. At typ into 75 ohm (FFE off) this made the SDO rise 1.8 ps slower and the
fall 3.1 ps faster than with the old npn13G2 and its resistor, run in the same deck. The replica's main
pair has the same kind of offset, so REP keeps its timing relation to SDO.

Replica
-------

REP is loaded by R1 (rppd, w = 4 um, l = 3.58 um, 250 ohm at typ) to vcc, with nothing switched. The
replica DAC codes are round(8 c (n0 / m + beta)) for tap code c, with n0 = 56, beta = code / 128 from
the mode's register and m = max(n, floor), with a floor of 64 in the 75 ohm mode and 96 in the 50 ohm
mode. REP also carries a standing current (n0 + beta n) I_u / 8:
7 I_u from ``cgm_bias`` and beta n I_u / 8 from the second output of ``zcode_dac``. Both are joined to
REP outside this cell. With the drops measured from vcc,

    D_REP = R_rep (I (n0 / m + beta) + (n0 + beta n) I_u / 2) / 4

and for n at or above the floor the loop balances at R_L = R_rep (n0 / n + beta) / 4 whatever Z_out is. Since
R_rep n0 / 4 = 4 R_ptat / ln 8 by construction, Z_out equals R_L at the match when
R_rep beta / 4 = 2 R_E + 2 r_E. R_E is rppd like R_rep, and beta takes up 2 r_E at typ.

The floor protects the REP-side devices Q15 and Q17 on an open pad. Both have their bases on REP and
their collectors on vcc, and with SDO pulled low they carry the whole tail at V_CE = D_REP + V_BE.
Training walks n to 0 there, and without the floor the main replica code rises to 2047 and REP falls to
about 1 V, which put Q15 at 2.21 V against the 2.2 V of npn13G2v at typ. The 50 ohm mode needs the
higher floor, because its main code of 127 gives a replica code of 1357 at n = 64 against 1070 at 75 ohm,
and that put Q17 at 2.22 V at ``fast_slow_passives``. At 96 the code is 1061.

The lowest match codes at the lane's three corners are 87 at 75 ohm (adapt bench) and 132 at 50 ohm
(this bench, 133 in the adapt bench), both at fast, so each floor sits about 27% below its mode's
lowest match and moves no matched code. The crossings do not go lower, because the match follows R1,
and R1 is 228 ohm at the two hot crossings with fast passives against 226 ohm at fast. Both floors
leave the same headroom over the cable. The largest load with a match, R_rep (n0 / floor + beta) / 4,
is 97 ohm and 65 ohm at typ and 88 ohm and 59 ohm at fast, about 17% over the cable at fast in both
modes. A larger load is not terminated and raises OPEN (see the logic's Replica codes). SDO on the
open pad hardly moves (0.772 V before and 0.774 V after at typ in the 75 ohm mode), since REP does not
set it.

The table gives the largest conducting V_CE of the open-pad run of the adapt bench (all taps at one,
n = 1, FFE off). The corner headers are those that ``make bench`` writes from ``benches/corners.toml``,
which at typ and fast are the adapt bench's own. The 50 ohm columns are the same deck in mode 1, which
the bench itself does not run. Without any floor Q15 reaches 2.213 V at typ and 2.208 V at fast.

==================  ========================  ========================  ========================
corner              Q15, 75 ohm mode,         Q17, 50 ohm mode,         Q17, 50 ohm mode,
                    floor 64 (V)              floor 64 (V)              floor 96 (V)
==================  ========================  ========================  ========================
typ                 1.784                     2.026                     1.770
slow                1.782                     1.994                     1.760
fast                1.721                     1.964                     1.711
slow_cold_high      1.897                     2.136                     1.880
fast_slow_passives  1.92                      2.216                     1.907
==================  ========================  ========================  ========================

The 75 ohm run at ``fast_slow_passives`` stops on its time step at the end of the transient in the
present deck, so its figure is from the deck before the adapt bench's operating-point change.

With the floor of 96 no device of ``tx_driver`` is over a limit in either static state at those five
corners, and the least margin is that of Q17 at ``fast_slow_passives``.

Replica against the pad in the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench fitted REP's drop 5.3% below SDO's at typ, while the replica bench gives REP's drop
between held ones and held zeros within 0.12% of SDO's (``rep_held_error_pct``). The replica is not
the cause. With the lane's channel in place of the 75 ohm load, the lane's codes (n = 109, main 62,
post 33) and a Newton operating point, the same fit gives -0.4%, and held data gives -0.5%, which is
the 0.9 ohm of DC resistance in the package and cable.

The error comes from the lane's start. ngspice's ``optran`` does not advance the history of the 2 ns
lossless line in the channel, so during the pseudo-transient each end of the line looks like 75 ohm to
ground. The transient then starts with SDO at 0.70 V and the far end at 1.25 V, and the slow sections
of the cable ladder keep SDO's mean drop 110 mV above REP's at 5 ns and still 55 mV above it at 35 ns.
A pad at the balance point stays within 5 mV of REP. The lane bench prints this offset over the compared
bits (``pad_offset_mv``) and its change from the first half to the second (``pad_offset_change_mv``).

=============================================  ===============  ================  ===============
lane at typ, n = 109                           replica error    pad offset        offset change
=============================================  ===============  ================  ===============
channel as generated (2 ns lossless line)      -5.33%           72.7 mV           -20.1 mV
the same line as 400 LC sections               -1.29%           21.0 mV           0.5 mV
=============================================  ===============  ================  ===============

The 21 mV that remains with LC sections is the skin-effect sections of the ladder, whose time constants
reach microseconds and which 200 ns of ``optran`` leaves unsettled. It stays constant over the run. The channel's bulk delay is now
drawn as 200 LC sections (``txlane/channel.py``), so the lane starts from the second row's state.

Termination pairs
-----------------

=======  ===================  =======================  ==========================  ===============
load     SDO side, REP side   R_E (rppd, each side)    tail at the match           beta register
=======  ===================  =======================  ==========================  ===============
75 ohm   Q14, Q15             R2, R3: 16 x 0.9 um,     2.7 to 5.0 mA               96 (0.750)
                              19.0 ohm at typ          (n = 91 to 150)
50 ohm   Q16, Q17             R4, R5: 20 x 0.6 um,     3.9 to 7.2 mA               64 (0.500)
                              11.3 ohm at typ          (n = 132 to 217)
=======  ===================  =======================  ==========================  ===============

All four devices are npn13G2v with Nx=3 and El=5 (15 um of emitter). The REP-side device conducts at
V_CE = D_SDO + V_BE, up to 1.84 V in the bench, so npn13G2 would not do. The bench's beta registers
are the codes that put Z_out on the load at typ with the coil and the stage tap (its fit gives 96.05
and 64.65, and 91.07 and 59.38 before the coil). The lane's registers are 92 and 64 (Series coil). The
tail and code ranges above are those of the four corners in Results, before the coil.

The resistors are short and wide so that each end carries only about 2 fF. About a quarter of R2's
value and a third of R4's is contact head, which does not follow the rppd corner, so R_E tracks R_rep
only to about 2.5%. The measured 2 r_E (from the beta fit, R_rep beta / 4 - 2 R_E) is 6.4 ohm in the
75 ohm pair and 6.3 ohm in the 50 ohm pair, that is 8.5% and 12.6% of Z_out, above the 6% we aimed for.
At the four main corners this costs nothing: Z_out stays within 0.9% of the load with the typical beta,
because r_E and the heads move against each other there. At the corners that cross passives against
transistors they move together, and Z_out is 3.8% off at 75 ohm and 5.0% off at 50 ohm (table under
Results). Building R_E from parallel R_rep units would remove the head part (about 1.3%), and we
estimate it would add about 15 fF at SDO.

We chose one geometry for both pairs after trying others in the bench deck:

- With a 20 um 50 ohm pair, the idle pair put about 48 fF on SDO and the return loss at the slow corner
  was 8.34 dB against 8.62 dB with 15 um. REP was 12 fF heavier.
- With a 10 um 75 ohm pair, beta rose to 96 and n to 169 at the slow corner, and the larger tail left
  28 mV of stack margin instead of 79 mV.

The 50 ohm pair runs at the densest: 7.2 mA of tail at the slow corner is 0.24 mA per um on each side,
and a 150 mV wave moves one side to about 0.45 mA per um, within the model's 0.5 mA per um at 100 C.

Both tails carry a bleed (10 uA in the bench) so that the idle pair's emitters cannot float up towards
SDO. The idle pair still costs capacitance, because its two base-emitter junctions connect SDO to REP
through a node that only the bleed holds.

Stack rule
~~~~~~~~~~

The tail mirror in ``zcode_dac`` needs 0.35 V. The worst case is the FFE peak held at REP while a
150 mV wave from the cable pulls SDO down, which steers the whole tail into the REP-side device. The
bench holds the FFE peak static (main and post taps into SDO), steps the far end down by 300 mV and reads
the operating point. Worked at the slow corner at 0 C and 2.375 V (corner ``slow_cold``):

=====================================================  =================  =================
item                                                   75 ohm             50 ohm
=====================================================  =================  =================
FFE peak (main + post codes)                           12.0 mA (66 + 30)  18.0 mA (99 + 45)
tail at the corner's match code                        3.56 mA            5.11 mA
REP at the peak                                        1.344 V            1.352 V
SDO under the wave                                     1.172 V            1.175 V
less V_BE of the REP-side device and its R_E drop      0.919 V            0.921 V
tail node                                              0.424 V            0.431 V
margin over 0.35 V                                     74 mV              81 mV
=====================================================  =================  =================

At 75 ohm the 0.919 V splits into 0.848 V of V_BE (Q15 with the whole tail) and 71 mV across R3 and
r_E. With the earlier 13.25 mA peak (main 72, post 34) the same operating point puts the tail at 0.332 V,
18 mV short, so the peak stays near 12.0 mA (for example main 66, pre 0, post 30). The largest peak that
fits at 75 ohm is about 13.0 mA.

What that costs the eye is an estimate. The channel is linear and the taps are current steering, so the
eye scales with the tap currents when their ratio is kept. Going from a 13.25 mA peak to 12.0 mA takes
about 9% off the eye, so the 169 mV (typ) and 161 mV (slow) of the first transistor lane would become
about 153 mV and 146 mV. This leaves out the slower edges of the degenerated termination (see Results),
which only a lane run can price.

Predriver
---------

The predriver is a pair of input emitter followers and a differential pair whose collectors drive the
tap bases directly, with a high level near vcc - 0.53 V and a swing of about 370 mV. Its own figures
are in ``benches/blocks/predriver.sp``. Note that V_CE of a pad-side device at its turn-off and its
forward V_BC at the FFE peak add up to about vcc - SDO lowest + V_BE + 0.1 V whatever level the
predriver sets, so the predriver can only trade one against the other.

The largest conducting V_CE of Q1 at ``slow_cold_high`` is 1.496 V with the predriver of commit 9f4af63
and 1.410 V with the predriver of commit 1fe7474, both in the out_stage bench at the match and with FFE
on and off at both loads. SDO's high level now sits lower by the standing half tail in the load (about
130 mV at that corner), which is why Q1 is further from 1.6 V here than with the old termination.

Pad
---

``pad_esd`` holds diodevdd_2kv (SDO to vcc), diodevss_2kv (vss to SDO), a cap_cpara of 50 fF for the
bond pad (an estimate for an 80 um pad on the top metal, because the kit's bondpad model is empty) and
a cmim of 8.2 um x 8.2 um (102 fF). Pad and ESD come to 198 to 203 fF at typ between 1.45 V and
2.45 V, and about 214 fF at the cap corner.

Series coil
-----------

Pad and ESD alone would leave about 12.8 dB of return loss at 5 GHz across 75 ohm. What pulled the
return loss under 8 dB was the stage's own capacitance and the termination's roll-off sitting on the
same node. A series coil (``pad_coil``, in ``spice/pad_coil.spice``) now joins the stage's SDO to the
pad, so the pad and ESD capacitance, the coil and the stage-side capacitance form a low-pass pi
section. The pad side holds the pad and ESD (214 fF at the cap corner) and half of the coil's own
capacitance (64 fF). The stage side holds the stage (about 80 fF at 5 GHz), the other 64 fF of the coil
and a 10 um x 10 um cmim (152 fF at typ) in ``tx_driver``. With 1.77 nH and about 290 fF at each end
the section's cutoff is near 10 GHz. Note that it is not matched to 75 ohm in the constant-k sense
(that would take about 160 fF at each end), because the stage is no plain 75 ohm at 5 GHz. The active
pair's impedance rises with frequency, so L and the stage-side capacitance were found in the bench.

Without the cmim the stage side has about half the pad side's capacitance, and the stage node
overshoots on every edge because the coil holds its current while the taps switch. In the bench deck of
commit d754571, which had no cmim, that put Q1 and Q6 at 1.61 V (typ) and 1.70 V (fast), over the
1.6 V of npn13G2.

We chose a plain spiral over a T-coil. A T-coil's match rests on its coupling factor and its bridging
capacitance, which only a field solver can give for a drawn coil, while a single winding can be
modelled from the kit's layer data to the accuracy below. L was chosen at the slow corner, where the
return loss was worst. In the bench deck with ideal tails the best L was near 1.5 nH, and with 450 fF
on the 75 ohm tail node (which brings the bench without a coil down to the adapt bench's figure) it was
near 2.2 nH, so 1.77 nH sits between them.

==================  ==================================  ==============================================
item                value                               from
==================  ==================================  ==============================================
cell                inductor2, nr_r 3, w 15 um,         octagon on TopMetal2 with TopMetal1 crossings,
                    s 2.1 um, d 100 um                  198 um across
L                   1.77 nH                             current-sheet formula for an octagon,
                                                        d_avg 149 um
R at DC             1.3 ohm at 25 C                     1483 um at 11 mohm/sq (1.09 ohm), crossings
                                                        and TopVia2 arrays
R at 5 GHz          2.6 ohm at 25 C                     skin depth 1.3 um in 3 um of metal, and the
                                                        inner turns crowd the current
C to substrate      64 fF at each end                   49.2 um band 494 um round at 11.2 um of oxide,
                                                        edge fringe included
C end to end        3 fF                                two crossings of 225 um2 at 2.8 um
==================  ==================================  ==============================================

The model assumes the following. L holds to about 10% and C to about 30% until the drawn coil has been
through a field solver. Both resistors follow aluminium's 0.39%/K, because the kit's layer data gives no
temperature coefficient for TopMetal2, and there is no metal corner. The skin rise goes as f squared up
to 5 GHz instead of as its root. The capacitors go straight to vss, without the substrate's
resistance. The self-resonance, near 15 GHz, is well above the band. The coil carries the pad's DC
current, up to about 17 mA, and the kit's current-density rule for TopMetal2 must be checked against
its 15 um width when the coil is drawn.

Calibration tap
~~~~~~~~~~~~~~~

The calibration path taps the stage side of the coil (``sdo_stage``, a port of ``tx_driver``), and the
out_stage bench finds its match code there too. At the match the stage side equals REP, so the pair
is balanced and keeps its whole range for a wave from the cable. The loop then balances at
R_L + R_c = R_rep (n0 / n + beta) / 4, and the beta registers carry 2 R_c on top of 2 R_E + 2 r_E
(R_rep beta / 4 = 2 R_E + 2 r_E + 2 R_c), so the pair settles at R_L - R_c and Z_out at the pad,
R_pair + R_c, is on the load.

Both registers were raised by 5 codes, to 92 and 64. That is 2 R_c / (R_rep / 4) x 128 = 5.3 codes
with R_c = 1.29 ohm at typ, and the out_stage bench at typ agrees. Its beta fit is 91.08 and 59.38
without the coil and 96.05 and 64.65 with the coil and the stage tap, 4.97 and 5.27 codes higher.
The registers were held below the fit at 75 ohm before the coil, and they keep that offset. The bench
holds its own registers at 96 and 64.

R_c follows aluminium rather than rppd, so about 0.4 ohm of it is not tracked by beta over the corners
(1.16 ohm at fast, 1.67 ohm at slow). At slow into 50 ohm that puts Z_out 2.2% high in the bench.

The pad tap, which this replaced, settled at the same match codes with the pair off balance, its SDO
side I_L R_c (about 15 mV) below REP in the ones state. That took as much from the range that absorbs
a wave pulling SDO down, and the 150 mV wave return loss at 75 ohm fell to 7.97 dB at the fast corner
in the bench, under the 8 dB of our own row.

In the next table the columns with the coil are those of the pad tap. They were printed by
``make bench BENCH=out_stage CORNER=<corner>`` on the deck of commit 360c591, and those before it come from the tables under Results (the slow column was run again
on commit 8db7a8d and agrees).

=========================================  =============  =============  =============
75 ohm unless marked, before / with coil   typ            slow           fast
=========================================  =============  =============  =============
match code n, 75 ohm                       114 / 120      150 / 161      91 / 94
match code n, 50 ohm                       166 / 177      217 / 242      132 / 140
Z_out error, worse state (%)               0.12 / 0.53    0.34 / 0.71    0.49 / 0.76
Z_out error at 50 ohm (%)                  0.33 / 2.05    0.80 / 1.55    0.25 / 2.41
return loss to 5 GHz (dB)                  9.81 / 14.44   8.61 / 12.82   10.83 / 16.32
return loss to 5 GHz at 50 ohm (dB)        13.38 / 13.82  11.57 / 14.59  14.75 / 13.00
150 mV wave return loss (dB)               14.46 / 12.02  25.51 / 23.67  9.65 / 7.97
150 mV wave return loss at 50 ohm (dB)     13.34 / 10.20  23.18 / 21.74  9.12 / 6.74
launch amplitude, FFE off (mVpp)           804.5 / 789.3  799.7 / 781.2  805.1 / 792.7
pad rise / fall, 20-80% (ps)               32.3 / 33.2,   36.9 / 36.0,   28.4 / 31.0,
                                           27.2 / 29.3    30.8 / 31.8    25.1 / 27.6
stack margin over 0.35 V (mV)              245 / 254      79 / 75        404 / 412
Q1 V_CE, conducting (V)                    1.313 / 1.452  1.310 / 1.301  1.264 / 1.521
largest npn13G2v V_CE (V)                  1.809 / 1.811  1.814 / 1.814  1.805 / 1.812
devices over their limit                   0 / 0          0 / 0          0 / 0
=========================================  =============  =============  =============

The launch falls by about R_c / R_L (1.5 to 2.3%), because the coil's resistance now takes part of the
output impedance from outside the pair. Q1 moves closest to its limit at the fast corner, 79 mV under
1.6 V, and the crossed corners have not been run with the coil.

With the stage tap and the bench's registers at 96 and 64, the same command on the deck of commit
fef73f5 prints the following, beside the pad tap of the table above.

=========================================  =============  =============  =============
75 ohm unless marked, pad / stage tap      typ            slow           fast
=========================================  =============  =============  =============
match code n, 75 ohm                       120 / 119      161 / 156      94 / 94
match code n, 50 ohm                       177 / 175      242 / 230      140 / 138
Z_out error, worse state (%)               0.53 / 0.13    0.71 / 1.16    0.76 / 0.42
Z_out error at 50 ohm (%)                  2.05 / 0.72    1.55 / 2.15    2.41 / 0.50
return loss to 5 GHz (dB)                  14.44 / 14.60  12.82 / 12.80  16.32 / 16.67
return loss to 5 GHz at 50 ohm (dB)        13.82 / 13.23  14.59 / 13.86  13.00 / 12.59
150 mV wave return loss (dB)               12.02 / 15.55  23.67 / 25.99  7.97 / 10.14
150 mV wave return loss at 50 ohm (dB)     10.20 / 14.99  21.74 / 23.60  6.74 / 9.88
launch amplitude, FFE off (mVpp)           789.3 / 803.9  781.2 / 799.8  792.7 / 804.6
stack margin over 0.35 V (mV)              254 / 222      75 / 43        412 / 383
Q1 V_CE, conducting (V)                    1.452 / 1.477  1.301 / 1.329  1.521 / 1.549
largest npn13G2v V_CE (V)                  1.811 / 1.861  1.814 / 1.869  1.812 / 1.860
devices over their limit                   0 / 0          0 / 0          0 / 0
=========================================  =============  =============  =============

The balanced pair gains 2.1 to 3.5 dB of wave return loss at fast, and the launch comes back to within
0.2% of its figure before the coil. The stage tap and the higher beta cost 29 to 32 mV of stack margin,
16 mV of it from the 5 codes of beta alone (a run at typ with 91 gave 238 mV). At slow into 75 ohm
43 mV are left. Q1
comes to 51 mV under its 1.6 V at fast. The bench's beta fit at slow into 50 ohm does not converge,
because its second trial asks for a code above 255.

With ``zcode_dac`` and the tail DACs in place of the bench sinks, the adapt bench
(``signoff sim signoff/lane.toml adapt --corner <corner>``, commit 360c591) gives the following at the
codes that training found. The figures before the coil are those of the CI run of commit df38f77. The
codes are within one of those before the coil (n = 108, 135 and 87 at 75 ohm), so Z_out at the pad
comes out 1.6 to 2.6 ohm higher than before.

================================  ==============  ==============  ==============
adapt bench, before / with coil   typ             slow            fast
================================  ==============  ==============  ==============
return loss to 5 GHz (dB)         7.56 / 12.55    6.63 / 11.55    8.16 / 13.41
150 mV wave return loss (dB)      13.2 / 11.61    21.9 / 21.53    9.12 / 8.08
launch amplitude (mVpp)           811.6 / 804.8   810.3 / 800.5   816.2 / 810.0
Z_out at 75 ohm (ohm)             76.4 / 78.16    77.4 / 79.02    76.1 / 77.88
Z_out at 50 ohm (ohm)             49.6 / 51.94    50.8 / 52.59    49.3 / 51.87
devices over their limit          1 / 1           0 / 0           1 / 1
================================  ==============  ==============  ==============

The device over its limit is Q15 with an open pad (2.213 V at typ and 2.208 V at fast against 2.2 V),
as before the coil.

With the stage tap and the registers at 92 and 64, the same command at commit fef73f5, on the
extraction of the output stage, gives the following. The pad-tap figures are those of the table above.

================================  ==============  ==============  ==============
adapt bench, pad / stage tap      typ             slow            fast
================================  ==============  ==============  ==============
return loss to 5 GHz (dB)         12.55 / 11.55   11.55 / 10.64   13.41 / 12.31
150 mV wave return loss (dB)      11.61 / 14.08   21.53 / 22.51   8.08 / 9.38
the same at 50 ohm (dB)           \- / 15.59      \- / 23.12      \- / 10.62
launch amplitude (mVpp)           804.8 / 814.9   800.5 / 810.3   810.0 / 813.5
Z_out at 75 ohm (ohm)             78.16 / 77.01   79.02 / 77.93   77.88 / 75.90
Z_out at 50 ohm (ohm)             51.94 / 50.25   52.59 / 51.46   51.87 / 49.47
n at 75 ohm and 50 ohm            \- / 110, 173   \- / 139, 218   \- / 91, 139
devices over their limit          1 / 0           0 / 0           1 / 0
settling from reset (us)          \- / 27.07      \- / 27.07      \- / 27.07
================================  ==============  ==============  ==============

The return loss to 5 GHz is about 1 dB lower than in the pad-tap column, which was run on the
schematic, and the extraction alone took 1.1 to 1.5 dB (Layout). At the trained codes the stage side
sits 3.4 mV (typ), 1.7 mV (slow) and 9.8 mV (fast) below REP in the ones state at 75 ohm, and within
1.4 mV of it with zeros, so the model's codes are at most a few codes high at fast. Z_out at 75 ohm
stays 1 to 4% high because the 75 ohm register is 4 codes under the bench's fit. Both flags rose in
every column, and no device was over its limit.

Top-up against REP's speed
~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage-side cmim was sized at the fast corner with the termination matched and REP as drawn. A faster
REP, or a termination at code 0, changes what the termination does on an edge, so we checked that the
top-up still helps there. ``benches/stage/topup.sp`` runs the schematic at the fast corner into 75 ohm
with FFE off (main 86), the bench's beta of 96 and its match code (94). It scales the top-up's area from
none to 1.5 times and sets REP's time constant from 10 to 45 ps. REP is slowed by a capacitor to vcc. It
is made faster by a resistor to vcc with the replica and standing currents raised in the same ratio, so
REP keeps its levels and swing. A negative capacitor at REP, tried first, stopped the transient on its
time step. As drawn, REP has 94.4 fF at 1 GHz and a time constant of 21.3 ps here. The last row holds
the termination at code 0 (the bleed alone) with REP as drawn.

The pattern holds 10 zeros, 16 ones and 16 zeros, and the overshoot is the peak past the level that each
run settles to, the worse of both edges. Each cell gives the stage node's overshoot and the pad's, in
mV, as printed by ``make review-topup`` at commit 2f74ec9. The REP rise is its 20-80% edge with the cmim
as drawn, and Q1's V_CE is its largest while conducting, also with the cmim as drawn.

=====================  ======  =========  =========  =========  =========  ===========
REP time constant      REP     top-up     top-up     top-up     top-up     Q1 V_CE (V)
                       rise    none       76 fF      152 fF     228 fF
                       (ps)
=====================  ======  =========  =========  =========  =========  ===========
10 ps                  13.1    216 / 85   127 / 62   65 / 53    39 / 53    1.374
15 ps                  17.4    273 / 100  142 / 60   55 / 45    18 / 41    1.264
as drawn (21.3 ps)     23.3    267 / 93   132 / 51   31 / 27    16 / 21    1.246
30 ps                  35.1    256 / 83   118 / 40   17 / 5.9   8.5 / 4.5  1.236
45 ps                  63.0    242 / 70   103 / 26   1.8 / 0.3  0.4 / 0.3  1.233
termination at code 0  25.9    394 / 186  240 / 134  113 / 88   29 / 48    1.390
=====================  ======  =========  =========  =========  =========  ===========

The failing case of the review (the top-up helping only with a slow REP or the termination off, and
raising the pad's overshoot with a 10 ps REP) does not occur in this bench. The top-up lowers the stage
node's overshoot in every row, and the pad's in every row up to the drawn size. With a 10 ps REP it
takes the pad's from 85 mV to 53 mV. What a faster REP does raise is the pad's overshoot at the drawn top-up, from 27 mV as drawn to
53 mV at 10 ps, and Q1's V_CE by 0.13 V, still 0.23 V under its 1.6 V. At code 0 the termination no
longer damps the coil, and the drawn top-up leaves 113 mV at the stage node and 88 mV at the pad, with
Q1 at 1.390 V. The run covers FFE off only, and the extraction, whose REP is slower (Layout), was not
run.

Coil model at its bounds
~~~~~~~~~~~~~~~~~~~~~~~~

``pad_coil`` takes no parameters, so ``benches/stage/coil_bounds.sp`` scales its elements in place with
ngspice's ``alter`` after the netlist is read: both inductors by ``lscale`` and the three capacitors by
``cscale``, which ``make review-coil-bounds`` passes with ``--at``. The bench is the ``stage`` bench of
``signoff/out_stage.toml`` (extracted output stage, beta 92, main 86, the cmim, the coil and
``pad_esd``), with the 150 mV wave of the out_stage bench added. With the nominal coil it reproduces the
stage bench's match codes and return loss. For the termination at +10% (``zscale`` 1.1) it takes the
largest code whose Z_out at 100 MHz with static ones is at or above 82.5 ohm. The figures were printed
by ``make review-coil-bounds`` at commit 2f74ec9.

Each cell gives the nominal coil, then L -10% with C +30%, then the same with the termination +10%.

=====================================  ======================  ======================  ======================
75 ohm, extracted output stage         typ                     slow                    fast
=====================================  ======================  ======================  ======================
n                                      112 / 112 / 99          144 / 144 / 125         89 / 89 / 80
Z_out at 100 MHz, ones (ohm)           76.87 / 76.86 / 82.55   78.00 / 77.99 / 82.84   76.69 / 76.69 / 83.30
return loss to 5 GHz (dB)              12.85 / 10.62 / 9.61    11.41 / 9.55 / 8.81     14.36 / 11.72 / 10.42
150 mV wave return loss (dB)           13.62 / 13.63 / 7.73    22.61 / 22.61 / 14.65   9.29 / 9.29 / 5.32
=====================================  ======================  ======================  ======================

The small-signal return loss holds 8 dB at the bounds at all three corners, with 0.81 dB to spare at
slow, against 10 to 12 dB in the review's sketch. The coil's bounds alone take 1.9 to 2.6 dB. The wave
return loss does not see the coil, because it is read 0.4 to 0.6 ns after the step, but with the
termination 10% high it falls under our own 8 dB row at typ (7.73 dB) and fast (5.32 dB). There n is 10
to 13% under the match, so the pair has less tail and is no longer balanced at the stage node, and both
leave less of its range for the wave. We have not separated the two. The loop holds Z_out within a few
percent of the load (the adapt bench's Z_out rows), so +10% is the specification's edge rather than a
state the loop settles in, but the wave row has no margin for it at fast.

Capacitance at SDO and REP
--------------------------

Because the termination is active, its share of the SDO admittance is not a plain capacitor. The bench
prints the effective capacitance Im(Y) / (2 pi f) at 5 GHz, which is what sets the return loss, and the
items below split it at the slow corner (the cap corner) into 75 ohm with static ones. They were taken
before the coil, with the pad on SDO (deck of commit 8db7a8d). Items marked "removed" are the change
when that part is taken out of the bench deck. The others are the model's junction capacitances at the
operating point and the route values.

=================================================================  ========  ===================
SDO item                                                           fF        found by
=================================================================  ========  ===================
pad and ESD                                                        214.5     removed
route to the pad (C1, 15 fF) and filter tap (3 fF)                 19.5      values at the corner
tap collectors Q1, Q4, Q6 (C_BC and C_CS)                          40.1      operating point
idle 50 ohm pair Q16, Q17, R4, R5                                  40.4      removed
75 ohm pair Q14 (C_CS) and R2                                      11        operating point
sum of the passive items (limit 350 fF at the cap corner)          325.5
active 75 ohm pair as a whole, at 5 GHz                            -27.1     removed
effective at 5 GHz (bench, ``sdo_cap_5ghz_ff_1_75``)               292.4
=================================================================  ========  ===================

The active pair's impedance rises with frequency like an inductor, so at 5 GHz it takes back more than
its own junctions add.

REP is driven alone at 1 GHz for its figure, so the base-emitter capacitance of the REP-side devices
counts in full here. On a data edge SDO moves with REP and most of it is not charged, so REP's 20-80%
edge in Results is the figure that matters for the eye.

=================================================================  ========  ===================
REP item (1 GHz)                                                   fF        found by
=================================================================  ========  ===================
route C2 (5 fF), filter tap (3 fF), sink collectors (10 and 8 fF)  26.5      removed
replica collectors Q8, Q10, Q12 (C_BC and C_CS)                    14.9      operating point
REP-side device Q15 of the active pair                             32.4      removed
idle 50 ohm pair Q16, Q17                                          45.6      removed
R_rep and the rest                                                 1
total (bench, ``rep_cap_1ghz_ff_75``)                              120.3
=================================================================  ========  ===================

With all of it charged, REP would have a time constant of 275 ohm x 120 fF = 33 ps at this corner. In
the transient REP's 20-80% edges come out within about 1 ps of SDO's at 75 ohm. With the undegenerated
pair REP was the faster node (22 ps against 26 ps for SDO at the slow corner), and the termination now
holds SDO back to REP's pace on every edge.

Results
-------

``benches/blocks/out_stage.sp`` runs the three predrivers, the output stage, ``pad_esd`` and the load to
vcc through a far-end source. Tails come from bench sinks. I_u = V_T ln 8 / R_ptat with R_ptat built of
R_rep units (7 + 1/4 + 1/32 of them, 1.82 kohm), as ``cgm_bias`` makes it, and REP takes the standing
current (n0 + beta n) I_u / 8 from two bench sinks. The other pair idles on a 10 uA bleed. For each load
the bench:

1. fits beta: it finds the match code n (SDO = REP, FFE off, static ones) at the register beta, at beta
   + 6 and at a secant step, and prints the beta that would put Z_out at 100 MHz on the load;
2. measures Z_out at 100 MHz and the return loss from 10 MHz to 5 GHz in both static states, at the
   register beta and its match code;
3. steps the far end by twice a 150 mV wave, both ways and in both states, and prints the worst return
   loss 2 dV_SDO / dV_far - 1, read 0.4 to 0.6 ns after the step;
4. works the stack rule above;
5. runs the 64-bit pattern with FFE off (main 86 or 127 codes) and on (peak 12.0 or 18.0 mA), for the
   edges, the launch amplitude and the largest V_CE of all 29 HBTs while each carries more than 1 uA.

Each figure below was printed by ``make bench BENCH=out_stage CORNER=<corner>`` on the deck of commit
8db7a8d, before the coil, at the corner named in the column. The coil's own figures are under Series
coil.

======================================  ==============  ==============  ==============  ==============
75 ohm                                  typ             slow            fast            slow_cold
======================================  ==============  ==============  ==============  ==============
I_u (uA)                                29.41           33.37           29.76           24.71
match code n                            114             150             91              144
beta that matches Z_out (code)          91.07           91.26           90.72           91.07
Z_out, ones / zeros (ohm)               75.03 / 74.91   75.25 / 75.16   74.76 / 74.64   75.02 / 74.91
Z_out error, worse state (%)            0.12            0.34            0.49            0.12
return loss to 5 GHz (dB)               9.81            8.61            10.83           8.97
150 mV wave return loss (dB)            14.46           25.51           9.65            16.32
launch amplitude, FFE off (mVpp)        804.5           799.7           805.1           803.3
SDO rise / fall, 20-80% (ps)            32.3 / 27.2     36.9 / 30.8     28.4 / 25.1     35.9 / 29.3
REP rise / fall, 20-80% (ps)            31.8 / 27.2     37.8 / 32.0     26.8 / 23.7     36.7 / 30.5
SDO capacitance at 5 GHz, ones (fF)     256.8           292.4           233.0           279.9
REP capacitance at 1 GHz (fF)           108.8           120.3           99.2            116.5
stack margin over 0.35 V (mV)           245             79              404             74
======================================  ==============  ==============  ==============  ==============

======================================  ==============  ==============  ==============  ==============
50 ohm                                  typ             slow            fast            slow_cold
======================================  ==============  ==============  ==============  ==============
match code n                            166             217             132             207
beta that matches Z_out (code)          59.38           59.67           59.14           59.84
Z_out, ones / zeros (ohm)               50.16 / 50.04   50.37 / 50.40   50.13 / 50.01   50.45 / 50.33
Z_out error, worse state (%)            0.33            0.80            0.25            0.90
return loss to 5 GHz (dB)               13.38           11.57           14.75           12.18
150 mV wave return loss (dB)            13.34           23.18           9.12            14.74
launch amplitude, FFE off (mVpp)        790.3           784.5           792.7           789.4
SDO rise / fall, 20-80% (ps)            26.9 / 21.7     30.8 / 26.7     23.8 / 19.2     29.7 / 24.1
REP rise / fall, 20-80% (ps)            30.9 / 25.6     36.9 / 30.7     26.1 / 22.3     35.5 / 28.8
stack margin over 0.35 V (mV)           250             83              402             81
======================================  ==============  ==============  ==============  ==============

Z_out is read at 100 MHz and the return loss is the worse of both static states from 10 MHz to 5 GHz.
The wave return loss is the worst of both states and both step directions.

Safe operation, both loads, FFE off and on, largest conducting V_CE in volts:

==========================================  ======  ======  ======  =========  ==============
device                                      typ     slow    fast    slow_cold  slow_cold_high
==========================================  ======  ======  ======  =========  ==============
Q1, main pad side (npn13G2)                 1.313   1.310   1.264   1.393      1.410
largest npn13G2, predrivers included        1.318   1.310   1.399   1.393      1.410
Q2, Q3, main dump side (npn13G2v)           1.575   1.629   1.498   1.669      1.692
Q15, Q17, REP-side termination (npn13G2v)   1.809   1.814   1.805   1.840      1.841
devices over their limit                    0       0       0       0          0
==========================================  ======  ======  ======  =========  ==============

The largest npn13G2v is Q17 in every column. Crossed corners (same bench):

=====================================  ==============  ==================  ==================
figure                                 fast_hot_low    slow_fast_passives  fast_slow_passives
=====================================  ==============  ==================  ==================
Z_out error, 75 ohm / 50 ohm (%)       0.13 / 0.11     3.83 / 5.01         3.82 / 4.74
return loss to 5 GHz, 75 ohm (dB)      10.40           9.25                9.94
150 mV wave return loss, 75 ohm (dB)   16.99           16.56               16.44
stack margin, 75 ohm (mV)              182             162                 341
largest npn13G2 / npn13G2v V_CE (V)    1.202 / 1.754   1.257 / 1.764       1.369 / 1.830
devices over their limit               0               0                   0
=====================================  ==============  ==================  ==================

Large-signal return loss
------------------------

A 150 mV wave from the cable needs 2 mA from the pair at 75 ohm (3 mA at 50 ohm) to be absorbed, and a
pair can give at most half its tail either way. The undegenerated pair of the first cut matched 75 ohm
with only 1.4 mA of tail, so the same wave came back at 4.6 to 5.0 dB at the slow corner. With R_E
taking about half of Z_out, the gm term needs n to be about 2.5 times larger, and the tail is 2.7 to
5.0 mA at 75 ohm. The wave is then absorbed almost whole where the tail is large (25.5 dB at the slow
corner, 5.0 mA) and partly clipped where it is small (9.65 dB at the fast corner, 2.7 mA, with R_E at
the low end of rppd). The fast corner is therefore the one to watch for this figure.

Layout
------

The stage is drawn by ``layout/out_stage.tcl`` in Magic on the kit's KLayout PCells, which
``layout/devices.py`` writes to ``build/layout/devices.gds`` and Magic reads after ``gds readonly
true``. ``sh layout/build.sh`` builds both and writes ``build/layout/out_stage.gds``, and
``signoff/out_stage.toml`` judges it (DRC, LVS, extraction and the ``return_loss`` row).
``layout/plot.py`` draws the picture below from that GDS.

.. image:: plots/out_stage_layout.png

The cell is about 84.5 um wide and 115 um high (9703 um² in signoff's ``out_stage.area_um2``), with the
pad edge on the east side. The three tap rows (main at the bottom, then post and pre) each hold the
replica pair at the west edge and the tap pair at the east edge, so every pad-side collector (Q1, Q4,
Q6) sits next to the SDO strap and every replica collector (Q8, Q10, Q12) next to the REP strap. The two
termination rows above them are mirrored about the middle of the cell: Q14 and Q16 at the east edge, Q15
and Q17 at the west edge, each with its R_E directly below it and the tail bar on M2 joining the two
resistors. SDO and REP are vertical TopMetal1 straps of the same width and length along the two edges,
and R1 sits at the top of the REP strap. A vcc trunk on M4 runs up the middle and takes one vcc line on
M3 and M4 from each tap row and the REP-side collectors of both termination rows.

Metal is sized to the kit's technology LEF (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on
TopMetal1, 0.4 mA a via cut). Each tap tail is a strap of M4 and M5 4.2 um wide under its row (16.8 mA,
for the 15.875 mA of the main tap at full scale), and each termination tail leaves on a 4 um strap (M4
at 75 ohm, M3 at 50 ohm) for up to 8 mA. The pad-side collectors go straight up a full-width via stack
to TopMetal1 and out to the strap, and the via stack starts 0.6 um above the collector strip to keep its
plates away from the emitter.

Two kit traps shaped the drawing. Magic places via cuts up to 0.025 um from the edge of a painted via,
which fails the kit's endcap rules at corners, so every via is drawn as both metals on the whole box and
cuts on a box inset by 0.1 um (0.5 um under TopMetal1). The kit's npn13G2V PCell with a 3 um emitter
leaves 0.04 um of Metal1 past its last emitter via (V1.c1), so the script extends each such emitter
finger by 0.1 um.

The extracted netlist matches the schematic, and it carries the wiring in place of C1 and C2, which have
left the schematic. The table compares the ``stage`` bench (75 ohm, beta code 87, worse of both static
states) on the schematic with C1 and C2, and on the extraction.

==================================================  =============  =============  =============
figure                                              typ            slow           fast
==================================================  =============  =============  =============
match code n                                        107            138            86
return loss to 5 GHz, schematic with C1, C2 (dB)    9.58           8.40           10.60
return loss to 5 GHz, extracted (dB)                8.25           7.32           9.08
pad capacitance at 5 GHz, schematic (fF)            258.4          293.2          234.6
pad capacitance at 5 GHz, extracted (fF)            309.5          345.2          284.0
REP capacitance at 1 GHz, schematic (fF)            109.1          120.6          99.5
REP capacitance at 1 GHz, extracted (fF)            143.7          154.8          134.4
==================================================  =============  =============  =============

The extraction puts 61.9 fF of wiring on SDO, against 15 fF for C1, and 48.3 fF on REP, against 5 fF for
C2. About 23 fF of each comes from the metal inside the kit's devices, which the schematic never
counted. Most of it is in the termination devices, where the emitter stripes on Metal2 lie over the base
and collector fingers (7.7 fF to the emitter of Q14 and of Q16, 6.5 fF to the emitter of Q15 and of
Q17). SDO has 31 fF to ground (6 fF of it inside the devices), mostly the TopMetal1 strap and the via
stacks of the five SDO devices, and 8.6 fF to the tap tails beside the pad-side collectors. The pad
gains about 51 fF at 5 GHz at every corner, and the return loss drops by 1.1 to 1.5 dB. The locked row
holds at typ (8.25 dB) and fast (9.08 dB) and fails at slow (7.32 dB against 8 dB).

The ``stage`` bench now holds the coil and the 152 fF cmim between the stage and ``pad_esd``, as
``tx_driver`` does, and finds the match on the stage side with beta code 92. Run on the extraction by
``signoff run signoff/out_stage.toml`` at commit fef73f5, it gives the following.

==================================================  =============  =============  =============
figure, extracted, with the coil                    typ            slow           fast
==================================================  =============  =============  =============
match code n                                        112            144            89
Z_out at 100 MHz, ones / zeros (ohm)                76.87 / 76.75  78.00 / 77.93  76.69 / 76.57
return loss to 5 GHz (dB)                           12.85          11.41          14.36
pad capacitance at 5 GHz, ones (fF)                 154.6          169.6          130.4
REP capacitance at 1 GHz (fF)                       143.3          154.7          134.0
==================================================  =============  =============  =============

The locked row now holds at every corner, with 3.4 dB to spare at slow. Z_out sits 2.2 to 4.0% above
the load here, because the lane's register of 92 is 4 codes under the bench's fit.
