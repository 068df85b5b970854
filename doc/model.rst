Bit-by-bit model
================

The model is what we use where a transistor run would be far too long: training with the logic
around it, the FFE code search, and a million bits of PRBS31 for the total jitter. It is linear. Each
tap's far-end response to one bit comes from the pad and the channel, the data pattern is summed over
those responses, and the eye is measured with the same functions as the lane bench
(``txlane/eye.py``). Its numbers come from short block simulations at the corner being judged, so
the model of the slow corner is fed by the slow corner's transistors.

The code is in ``txlane/model/``: ``params.py`` (the numbers of one corner), ``blocks.py`` (the block
simulations that fill them), ``link.py`` (pulse responses, eye and FFE search), ``jitter.py`` (the
PRBS31 run and the dual-Dirac estimate), ``run.py`` (the benches' entry) and ``plots.py`` (the
bathtub). ``loop.py``, the adaptation loop's plant, belongs to the logic and reads the same
``Corner``.

Parameters of a corner
----------------------

``Corner`` holds every number the model and the loop plant read. Its defaults are the plan's values
at typ, and ``params.estimate("slow")`` or ``"fast"`` scales them by the plan's spreads (rppd
+/-10%, r_E +/-27%, the filter's tau up to 1.4 times). ``Corner.from_blocks(header, netlist, folder)``
replaces them with simulated values, and ``corner.origin`` says where each one came from.

=====================  ============  ===============================================================
field                  default       filled from
=====================  ============  ===============================================================
i_unit                 30 uA         REP's standing drop in ``tx_driver`` with static zeros
r_rep                  250 ohm       REP's drop between static ones and zeros over the replica current
tap_gain               1.0 per tap   tail DAC currents against code at 0.9 V
replica_gain           1.0           ``tail_dac11`` current against code
zout_a, zout_b         3500, 42.4 /  Z_out at the pad at 100 MHz at three codes around the match, both
                       28.6 ohm      states, so b holds the coil's R_c
beta_code              92 / 64       the register, not simulated
coil_resistance        1.29 ohm      Rdc of ``spice/pad_coil.spice`` and its tc1 at the corner's
                                     temperature, counted from ngspice's TNOM of 27 C
filter_tau             100 ns        ``lp_filter`` step, when the netlist holds it (ports in, out, vss)
comparator_offset      4 mV          plan budget at the pad, until the comparator bench reports
comparator_noise       1 mV rms      plan, as above
trim_step              2.78 mV       the strongarm bench's mean step at typ
bleed                  20 uA         plan (the most the tails may carry)
tail_gain              1.0           SDO's standing drop with static zeros, the bleed taken as set
duty                   0.49          ``cml_clkbuf`` driven by the bench's 49% clock
driver_noise           0.2 mV rms    ``.noise`` of ``tx_driver`` into the channel, at the far end
waves                  empty         pad step, Z_out(f) and the channel AC (see below)
=====================  ============  ===============================================================

Loads are keyed by their impedance (75 or 50). A few methods carry the DC equations of the loop,
with drops D measured down from vcc:

- ``d_rep``: D_REP = R_rep (I (n0/n + beta)/N + (n0 + beta n) I_u / (2N))
- ``d_stage``: the stage side of the coil, where the calibration path taps,
  D_stage = D_REP + ((R_L + R_c) (I + S) - D_REP) / (1 + (R_L + R_c) / (Z_out(n) - R_c)), with the
  standing current S = (g n I_u + 2 I_bleed) / 2 and g the tail gain, and
  D_REP + (Z_out - R_c) (I + S) for an open load
- ``d_sdo``: the pad, D_SDO = D_stage R_L / (R_L + R_c), and D_stage for an open load
- ``match_code``: n = n0 / (N (R_L + R_c) / R_rep - beta), infinite when the load is at or below
  R_rep beta / N - R_c (25 ohm is)

Z_out(n) = a/n + b is the impedance at the pad, so the pair alone is Z_out - R_c. At the match the
stage side equals REP whatever Z_out is, so a heavier load pulls it below REP and asks for a smaller n.
The beta registers carry 2 R_c, so that Z_out at the pad lands on R_L at the match: the match needs
a/n = R_L - b, and R_rep beta / N = b + R_c, where b already holds one R_c. The loop plant reads the
same equations. The tests check each of them with R_c = 0, where they give the pad-only answers, and
with R_c = 1.3 ohm, which lowers the match code at 75.4 ohm from 106.3 to 102.3 at beta 87.

Block simulations
-----------------

``blocks.measure`` runs short ngspice decks at the corner of the header it is given, with the cells'
netlist and ``spice/tx_driver.spice``, one thread each and one at a time. They take 2.5 to 4
CPU-minutes a corner.

===========================  ========================================================================
run                          what we take from it
===========================  ========================================================================
tail DACs                    current against code at 0.9 V, fitted through the origin, for each tap
                             and the replica
cml_clkbuf                   duty of the 5 GHz clock over eight periods, from a 49% bench clock
tx_driver, termination       operating point and Z_out at 100 MHz, static ones and zeros, at three
                             codes 10% apart around the match
tx_driver, pad steps         SDO's drop after each tap steps into R_L, the others holding zeros at
                             60/4/32 (75 ohm) or 90/0/54 (50 ohm, main only), n at the match
lp_filter                    tau from a 1 V step
tx_driver, pad impedance     Z_out(f) from 10 MHz to 61 GHz in both states, and the return loss
tx_driver, noise             integrated ``.noise`` at the far-end node with the channel
channel                      impedance seen from the pad and transfer to the receiver node
===========================  ========================================================================

The termination runs place the match first. One pair of runs at the code that the present numbers
predict gives R_rep from REP alone, which fixes the match without Z_out, and the fit then runs at
0.9, 1.0 and 1.1 of that code. We learned this the hard way: far from the match the termination pair
is steered off balance, its large-signal Z_out is 114 ohm at n = 80 on a 75 ohm load, and a fit over
80 to 140 gave a = 5600 ohm. Near the match, a comes out at typ about 5% above R_rep n0 / N, and
that is why the recommended beta code at 75 ohm is 90 and not 87.

Every operating point is its own deck. The kit's HBT model sends NaN into its thermal limiting on
the first Newton step, so ngspice falls back to gmin stepping (about 550 iterations) on every point,
and several copies in one deck, or a DC sweep through the states, took several times longer.

The runs also give checks that are printed with the figures: the return loss in the worse state, the
match code, the beta code at which the match would land on Z_out(n) = R_L, and the plant's D_SDO
less the simulated one at the match code.

The link
--------

The pad is treated as a Norton source. A tap current I_tap, plus the termination's own feed of
D_REP / Z_out, flows into the termination's admittance in parallel with the channel's:

    D_SDO(f) = I_tap (1 + R_L' H_rep / Z_out) / (1/Z_out + j w C_SDO + 1/Z_ch)

where R_L' is REP's drop per ampere of that tap and H_rep is REP's lag. With a measured pad step
into R_L, the Norton current is taken from the step, V_RL (1/Z_out(f) + 1/R_L), and Z_out(f) from the
AC run, so nothing of the analytic pad remains. Each tap has its own step, taken with the other taps
at FFE codes near the peak (see below for why). The far-end response is D_SDO times the channel's
transfer to the receiver node, and an inverse FFT gives it in 1 ps steps over 32.8 ns.

For example, the main tap's step at typ settles at about 74 ohm per ampere into 75.4 ohm, and with
the channel its far-end pulse of one UI peaks at about 22 ohm per ampere, 2.2 ns after the bit
leaves. A main code of 62 (7.75 mA) therefore pulls the far end down by about 170 mV for an isolated
one.

Pre carries b(k+1) and post b(k-1), so a bit's pre pulse leaves one UI early and its post pulse one
UI late, both subtracting. For a periodic pattern each tap's response is folded onto the pattern
length and convolved circularly, which gives one row a bit with that bit's cursor in the middle of
the row. The eye height and width then come from ``eye.eye_height`` and ``eye.eye_width``.

The FFE search tries every main, pre and post code whose sum stays within the mode's peak (96 codes,
12.0 mA, at 75 ohm and 144 codes at 50 ohm) and keeps the highest PRBS7 opening at any phase. It
takes about 4 s.

Total jitter
------------

``jitter.run`` sends 2^20 bits of PRBS31 and finds every crossing of the far-end node at the PRBS7
eye's threshold, twice: once clean and once with the random parts. It is an estimate and assumes:

- 0.5 ps rms white clock jitter on every UI boundary, the same for the three taps (seed 31)
- the 5 GHz duty moving every second boundary by (2 duty - 1) UI
- the driver noise as Gaussian voltage at the far end, turned into time by the slope at the crossing
- the clock jitter entering linearly through the slope of each tap's step response

DJ is the peak-to-peak of the clean crossings, which bounds the dual-Dirac DJ from above, RJ is the
rms of the difference between the two runs, and TJ = DJ + 2 Q(1e-12) RJ with Q = 7.03. The run takes
about 16 s. The bathtub in ``doc/plots/bathtub.png`` draws the dual-Dirac curve with each edge's outer
Dirac at full weight, so it meets 1e-12 exactly at an opening of 1 - TJ, beside the crossings of the
run itself.

.. image:: plots/bathtub.png

Entry points
------------

==================================================  ==============================================
call                                                returns
==================================================  ==============================================
``Corner.from_blocks(header, netlist, folder)``      the filled ``Corner``
``run.find_ffe(corner, codes)``                     codes with the main, pre and post of the
                                                    highest eye, and that eye in volts
``run.link_eye(corner, codes)``                     the PRBS7 eye (height in volts, width in UI),
                                                    for the lane's model comparison
``run.evaluate(corner, codes)``                     ``eye_height_mv``, ``eye_width_ui``,
                                                    ``dj_ui``, ``rj_ui``, ``tj_ui``
``python3 -m txlane.model.run``                     the block runs, the match, the FFE search and
                                                    the figures, printed as ``name = value``
``python3 -m txlane.model.check``                   transistor and model eyes at ``--codes``
``python3 -m txlane.model.plots``                   the bathtub plot
==================================================  ==============================================

The three commands take ``--header`` and ``--netlist`` (a corner header as signoff writes it, and the
cells' netlist). ``codes`` is a ``deck.Codes``. Its ``beta`` replaces the corner's register for its mode, and its
``n`` is used as given.

Results
-------

Every figure below comes from ``python3 -m txlane.model.run`` on the committed tree of a6ea096
(cells netlisted from it), with corner headers like signoff's for typ, slow and fast. The block
figures are schematic simulations, and the eye and jitter figures are the model's at 75 ohm, at n on
the match and the FFE codes that the model's own search found.

=========================================  ==========  ==========  ==========
figure                                     typ         slow        fast
=========================================  ==========  ==========  ==========
I_u (uA)                                   30.42       35.19       30.63
R_rep (ohm)                                249.2       274.3       225.8
tail gain                                  0.985       0.976       0.988
a, b at 75 ohm (ohm)                       3624, 42.8  3866, 48.6  3350, 37.8
a, b at 50 ohm (ohm)                       3644, 27.9  3841, 31.8  3401, 24.3
match code at 75 / 50 ohm (beta 87 / 59)   106 / 161   133 / 204   85 / 130
beta code that lands the match on R_L      91 / 59     91 / 59     91 / 59
plant's SDO less the simulated (mV)        1.6 / 2.0   7.2 / 8.2   -1.5 / -1.0
return loss, worse state, to 5 GHz (dB)    7.81        6.29        8.91
return loss at 50 ohm (dB)                 10.81       8.18        12.44
5 GHz duty after cml_clkbuf                0.4889      0.4891      0.4887
filter tau (ns)                            95.9        110.6       68.6
driver noise at the far end (uV rms)       168         189         158
tap DAC gain, main / pre / post            1.008 /     1.008 /     1.009 /
                                           1.000 /     0.996 /     1.007 /
                                           1.008       1.008       1.009
replica DAC gain                           1.006       1.001       1.011
FFE codes found (main / pre / post)        62/0/34     62/0/34     62/0/34
eye height, PRBS7 (mV)                     150.2       142.0       155.2
eye width, PRBS7 (UI)                      0.83        0.82        0.83
DJ, RJ (UI)                                0.318,      0.316,      0.319,
                                           0.0067      0.0068      0.0067
TJ at 1e-12, PRBS31, 2^20 bits (UI)        0.413       0.412       0.412
block simulations, CPU (s)                 197         272         178
FFE search, eyes and jitter run, CPU (s)   31          30          32
=========================================  ==========  ==========  ==========

The slow corner's block runs have since lost one pair of termination runs (the 50 ohm mode now starts
from the 75 ohm mode's R_rep), about 25 s.

At 50 ohm and typ, on the cells just before (the working tree of commit 2a11bfc), the search found
95/1/48 at n = 161, for an eye of 166.1 mV and 0.86 UI and a TJ of 0.422 UI. The 50 ohm mode takes
all three taps from its main step.

The return loss here is the model's small-signal figure at the match with FFE off, and it is under
the specification's 8 dB at typ and slow. The adapt bench owns that row. The TJ estimate assumes the
clock jitter, duty and noise listed above and nothing else, and 2^20 bits give crossings down to
about 2e-6, so the 1e-12 point is the dual-Dirac extrapolation.

Agreement with the transistors
------------------------------

``python3 -m txlane.model.check`` runs ``tx_driver`` with the 75 ohm channel and the receiver on
transistors, the three tap streams of PRBS7 coming from sources at data level with 20 ps edges
through 300 ohm, and measures the far-end eye over 254 bits after 40 bits of warm-up, with the lane
bench's eye functions. The model's PRBS7 eye at the same codes is set beside it, with n at the match
(106 at typ, 133 at slow, 85 at fast) and beta 87. The first row is on the committed cells of a6ea096,
and the others on the working tree of 2a11bfc, whose cells differed from them only in small ways
(the typ row at 62/0/34 moved from 139.6 to 140.0 mV between the two).

=======  ================  ======================  ======================  =========
corner   main/pre/post     transistors (mV, UI)    model (mV, UI)          error
=======  ================  ======================  ======================  =========
typ      62/0/34           140.0, 0.86             150.2, 0.83             7.3%
typ      60/3/33           131.4, 0.84             138.8, 0.84             5.6%
typ      56/0/40           103.3, 0.72             111.2, 0.74             7.6%
slow     62/0/34           131.5, 0.86             141.6, 0.82             7.7%
fast     62/0/34           141.9, 0.86             154.8, 0.83             9.1%
=======  ================  ======================  ======================  =========

The model stays within 10% of the transistors on eye height at these codes, and it ranks them as the
transistors do at typ, so the code search can be trusted near its optimum. It reads a little high at
every point. The check costs about 7 CPU-minutes a code set, so it is a command to run by hand, not a
CI step.

The check also showed two weak points on the way. The first led to a change in the model, and the
second went away with the cells:

- A pad step taken with FFE off (main 86, pre and post at 0) gave a far-end swing 14% above the
  transistors' in a PRBS run, because with the FFE codes the pad sits about 340 mV lower and the tap
  devices switch more slowly there. Each tap now has its own step at FFE codes near the peak.
- On the cells of an earlier working state the transistor eyes were 70 to 91 mV, and the model was
  off by 1% to 67% depending on the codes. Those runs showed SDO recovering over about 2 ns after a
  burst of data (up to 65 mV away from REP) and a termination tail node that swung from 0.76 to
  1.57 V with the data, and neither can be superposed. Single, double and quadruple main bits into
  the channel differed from the sum of single bits by +3% and -4% at the far end. Once the bias and
  termination cells moved on, the same check gave the table above.

The plant's DC equations were checked against the termination runs too: at the match code the plant
puts SDO within the ``sdo_error`` of the results table of the simulated value, once the termination's
tail gain is taken from SDO's standing drop. Without it, the slow corner's tail (about 4% under
n I_u) left the plant 8 mV off at 75 ohm and 9 mV at 50 ohm.

The lane's comparison
~~~~~~~~~~~~~~~~~~~~~

The lane bench sets the model's eye beside its own at the codes that the logic trained on the model.
Once the lane ran settled (commit dc31728 onward), the linear model read 25.5% high at typ, 18.3% at
slow and 25.0% at fast (CI run of commit 032cf90: 133.8 against 106.6 mV at typ), against the
specification's 20%. We split the gap on the files of that run's typ corner (its corner header, cell
netlist and waves) with two runs of the driver alone, by hand, using ``blocks.driver_prbs`` and
``link.measured_pattern_eye`` of commit 8499555 and ``check.compare``:

======================================================================  ==========
run at typ, n = 113, main/pre/post 62/4/30                              eye (mV)
======================================================================  ==========
model, linear pad steps                                                 133.8
model, the driver's own PRBS7 drop into R_L through the linear channel  116.6
tx_driver and channel on transistors (``txlane.model.check``'s deck)    115.1
the lane (CI run of commit 032cf90)                                     106.6
======================================================================  ==========

The driver is not linear at the FFE peaks. In a PRBS7 run of ``tx_driver`` into R_L with all three
taps at their codes, the pad's drop leaves the sum of the measured rising steps by 31 mV rms (at
n = 109, 60/4/32). Most of it depends on whether the bit follows a transition, whatever its
direction: the stage node first stays about 70 mV high and then falls about 70 mV low against the
linear sum. A term in b(k) b(k-1) is second order, so neither the steps nor separate rising and
falling steps (38.7 mV rms, tried) can superpose it. Once the pad's drop is taken from the driver's
own PRBS7 run, the far end through the measured Z_out(f) and the channel lands within 1.5 mV of the
transistor driver with the channel, so the channel's side of the model holds. The last 8 to 10 mV
lie in the lane's own data path (the serialiser's edges and timing at the taps), which the model
does not see.

The lane's model eye therefore comes from ``blocks.driver_prbs``, one PRBS7 period after 40 bits of
warm-up with every tap at the lane's codes, into R_L + R_cable. ``lane_codes`` starts it when the
codes are known, and it runs beside the lane's transient, since only the model-eye hook reads it.
``link.measured_pattern_eye`` turns its drop into the Norton current through the termination's
measured admittance and drives the channel with it on the pattern's harmonics. The same files at
slow (n = 140, 59/6/31) and fast (n = 90, 61/7/28) gave 111.4 and 117.6 mV against the lane's 103.0
and 109.4 mV, 8.2% and 7.5% high. In the CI run of commit e5a4d00 the lane bench gave model errors of 9.37, 8.17 and 7.49% at typ, slow
and fast (model eyes 116.56, 111.37 and 117.63 mV against 106.58, 102.96 and 109.44 mV). The FFE search, the training and the PRBS31 jitter run still use
the linear steps, so their eye reads 9 to 16% high and the TJ estimate holds none of the driver's
second-order term (the PRBS7 run's eye is 0.83 UI wide at typ against the linear 0.87).

Margin scan
-----------

``python3 -m txlane.model.margin`` shows how far the lane's trained point sits from the specification's
eye-height limit of 100 mV at the far end when its codes move. It is a command bench like the adapt
bench. It fills the ``Corner`` from the block simulations, trains n on the model with mission mode at
half ones and takes the FFE codes of the search at that n, as ``lane_codes`` does for the lane bench.
It then reads ``run.link_eye`` at the trained FFE codes over n from 0.7 to 1.3 times the trained n in
steps of 0.05, and at the trained n over every main code that fits within the mode's peak beside the
trained pre and post. It prints the trained point's eye and the ranges of n and of main over which the
eye stays at or above 100 mV, and writes the scan as ``margin_scan.csv`` in its folder.

The block runs take the pad steps and Z_out(f) at the match alone, and once they exist the link reads
n nowhere else, so a scan on them would be flat in n. The bench therefore takes the three pad steps
(the other taps at 60/4/32) and the static-ones Z_out(f) again at each scanned n, with the replica
codes that the logic forms at that n. This costs about 30 s a code with two runs at a time. The main
scan reuses the pad of the trained n, since the model is linear in the codes. We scan main alone
because the search leaves main, pre and post on the stack's peak of 96 codes, so main can only fall
within it, and a fall of main (a DAC gain or a register error) is what closes the eye. The trade of post
against main is the search's own, and it sits at its optimum.

``make margin-scan`` writes the configuration (the lane's typ, slow and fast corners, its library and
``[[cell]]`` tables and this one bench, so ``out_stage`` runs from its extraction), runs ``signoff
sim`` at each corner into ``build/margin``, and draws ``doc/plots/margin_scan.png`` from the three
scans. It is kept out of CI. Each corner took 12 to 15 CPU-minutes and 7 to 9 minutes of wall time.

The figures below come from ``make margin-scan`` on commit 50a3d4f. They are the linear model's
figures, which read high by the amounts that the lane's comparison above gives: 9 to 16% above the
driver's own PRBS7 run through the channel, and 18 to 26% above the lane's transistor eye at these
same codes. On the pad taken at the match, the trained point gives 133.8, 121.8 and 136.8 mV, which
agree with the lane's model figures at the same codes in the CI run of commit 032cf90.

=======  =========  =============  ==================  =======================  ===================
corner   trained n  main/pre/post  model eye (mV)      n at or above 100 mV     main at or above
                                   at the trained                               100 mV
                                   point
=======  =========  =============  ==================  =======================  ===================
typ      113        62/4/30        133.5               79 to 147 (whole scan)   51 to 62
slow     140        59/6/31        121.8               98 to 182 (whole scan)   53 to 59
fast     90         61/7/28        137.1               63 to 117 (whole scan)   52 to 61
=======  =========  =============  ==================  =======================  ===================

.. image:: plots/margin_scan.png

At every corner the model's eye stays above 100 mV over the whole scan of n. The eye is highest
within 9 codes of the trained n, and it falls faster below it than above it (116.6 mV at n = 79 at
typ, 129.3 mV at n = 147). Below the match the termination pair is steered off balance in the
static-ones state, and its Z_out at 100 MHz rises from 76 ohm at n = 113 to 131 ohm at n = 79 at typ,
and to 236 ohm at n = 63 at fast, where the replica codes are held at those of the floor of 64. Main
has the smaller margin, 11, 6 and 9 codes (18%, 10% and 15%) at typ, slow and fast, and the stack's
peak bounds it from above.

If the model's excess at the trained point held over the whole scan, the limit would lie at 125.5,
118.3 and 125.0 mV of model eye at typ, slow and fast. Main then meets it from 58, 58 and 57 upward,
and n from 90, 112 and 72 to the top of the scan. This reading is rough, because the excess was
measured at the trained point alone.

Limits
------

The model is linear outside the lane's eye, and a driver whose termination tail or pad level moves with the data is not.
The pad steps are taken once at the match and at one set of FFE codes and reused at every code. The
comparator's offset and noise are the plan's until the comparator bench reports them, and the bleed
is the most the tails may carry, since the standing drop gives only the sum of tail and bleed.
