Bit-by-bit model
================

The model is what we use where a transistor run would be far too long: training with the logic
around it, the FFE code search, and a million bits of PRBS31 for the total jitter. Each tap's
far-end response to one bit comes from the pad and the channel, and three terms of the driver carry
what a sum of those responses cannot: a correction of each bit's response, a term for every
transition and one for every lone bit. The data pattern is summed over the responses and the terms,
and the eye is measured with the same functions as the lane bench (``txlane/eye.py``). Its numbers come from short block simulations at the corner being judged, so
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
tx_driver, pattern run       SDO's drop into R_L over 300 random bits (seed 3) after 40 of warm-up,
                             every tap at 60/4/32 and n at the match, for the driver's terms
                             (75 ohm only)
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

Driver terms
~~~~~~~~~~~~

A sum of steps misses much of what the driver does at the FFE peaks. In a PRBS7 run of ``tx_driver``
into R_L at 59/6/31, the pad's drop leaves the sum of the measured steps by 35 to 39 mV rms over the
three corners (scratch runs at the match on the corner files of the lane runs of commit bbdbd93), and most of it follows every
transition, whatever its direction. The model therefore
adds three terms, each carried by the main tap's current:

    D_SDO(u) = (the taps' steps) + I_main sum_j ( c(j) b(u-j) + q(j) T(u-j) + l(j) T(u-j) T(u-j-1) )

Here b(k) is bit k, T(k) = (b(k) - b(k-1))^2 marks a transition into bit k, and T(k) T(k-1) marks a
lone bit k - 1, one that differs from both of its neighbours. c corrects each bit's own response. Each
of c, q and l holds 100 phases for each of the 18 UIs from two ahead of the event to 15 after it, in
volts per ampere of main current at the pad into R_L.

They are fitted by least squares, phase by phase, to what the steps leave of a pattern run of their
own: 300 random bits of a fixed seed after 40 bits of warm-up, the taps related as the FFE mux relates
them, at the steps' codes of 60/4/32 and n at the match. A PRBS will not do here, because its
transitions are its own bits shifted (PRBS7's by six UIs), so a transition term and a linear response
to a later bit cannot be told apart on it. Random bits driven on each tap independently will not do
either. They take the tap devices to pad levels that the FFE never gives them, and there a response per
ampere no longer holds from one code set to the next. The adapt bench prints what the steps leave of
the pattern run and what the terms leave after them (``step_residual75_mv``, ``term_residual75_mv``):
37.2, 34.8 and 39.4 mV rms, and then 6.5, 3.5 and 9.1 mV, at typ, slow and fast in the CI run of commit
8cb581c. Like the pad steps, the pattern run drives the taps from sources of 20 ps edges through 300 ohm
in place of ffe_mux, and the residuals are rms over every phase of the waveform, not over bit means.

The terms reach the far end as a step does: the fitted drop becomes a Norton current through the
termination's measured admittance and drives the channel. They scale with main's current, so the FFE
search adds them to main's wave, and they are right near the codes where they were measured, that is
near the stack's peak, where the search and the register sit. The 50 ohm mode stays linear, since its
eye is no row of ours.

The FFE search tries every main, pre and post code whose sum stays within the mode's peak (96 codes,
12.0 mA, at 75 ohm and 144 codes at 50 ohm) and keeps the highest PRBS7 opening at any phase. It
takes about 4 s. The lane and the adapt bench no longer use it: they run the FFE75 register's set,
which it helped to choose.

An ideal driver gives the physical bound on the lane's eye at the same codes (``link.ideal_eye``):
tap currents of exactly 125 uA a code with 20 ps edges, a termination of exactly R_L that takes no
signal current, so that the Norton current is twice the tap's, and the specification's 200 fF at the
pad, into the same channel. The lane bench prints it as ``ideal_eye_height_mv``.

Total jitter
------------

``jitter.run`` sends 2^20 bits of PRBS31 and finds every crossing of the far-end node at the PRBS7
eye's threshold, twice: once clean and once with the random parts. It is an estimate and assumes:

- 0.5 ps rms white clock jitter on every UI boundary, the same for the three taps (seed 31)
- the 5 GHz duty moving every second boundary by (2 duty - 1) UI
- the driver noise as Gaussian voltage at the far end, turned into time by the slope at the crossing
- the clock jitter entering linearly through the slope of each tap's step response, of the
  correction's, and of the transition and lone-bit terms' own responses, each at its boundary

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
``link.ideal_eye(channel, codes, load)``            the ideal driver's PRBS7 eye, the bound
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
(cells netlisted from it), with corner headers like signoff's for typ, slow and fast. They are
schematic simulations of the blocks, taken before the driver's terms and the extracted output stage;
the model's eye and jitter at the lane's codes now come from the lane and adapt benches (The lane's
comparison, below).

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
block simulations, CPU (s)                 197         272         178
=========================================  ==========  ==========  ==========

The block runs have since lost one pair of termination runs at slow (the 50 ohm mode now starts from
the 75 ohm mode's R_rep), about 25 s, and gained the pattern run for the driver's terms, about 4
CPU-minutes, which runs beside the others.

The return loss here is the model's small-signal figure at the match with FFE off, and it is under
the specification's 8 dB at typ and slow. The adapt bench owns that row.

Agreement with the transistors
------------------------------

This check was made on the model before it carried the driver's terms.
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

The lane bench sets the model's eye (``run.link_eye``, the model that trains, searches and estimates
the jitter) beside its own at the lane's corner and codes: the n that the logic trained on the model
and the FFE75 register's 59/6/31. Beside them it prints the eye of the driver's own PRBS7 run at those
codes, carried through the measured Z_out(f) and the same channel (``blocks.driver_prbs`` and
``link.measured_pattern_eye``, started when the codes are known and run beside the lane's transient),
the same model without the driver's terms, and the ideal driver's eye. The figures below are from the
lane bench in the CI run of commit 8cb581c, schematic with the extracted output stage.

==========================================================  ==========  ==========  ==========
eye at 59/6/31 (mV)                                         typ         slow        fast
==========================================================  ==========  ==========  ==========
ideal driver at the same codes, the bound                   133.2       133.2       133.2
the step model alone (steps without the driver's terms)     126.4       121.8       127.5
the model                                                   120.1       113.5       119.8
the driver's own PRBS7 run through the channel              114.9       111.5       115.7
the lane                                                    106.3       102.8       103.9
model error against the lane (%)                            13.0        10.4        15.2
==========================================================  ==========  ==========  ==========

The driver's terms close about half of the step model's gap to the driver's own run at typ, two thirds
at fast and four fifths at slow. The last 9 to 12 mV between the driver's run and the lane lie in the
lane's own data path, which the model does not see: the taps' inputs come from ffe_mux and its
retiming on the 5 GHz clock of 49% duty, not from the sources of 20 ps edges that every driver run
uses. Slower source edges are not the cause: in scratch runs at typ at the match, 30, 40 and 50 ps
gave 113.7, 113.3 and 112.8 mV against 114.1 mV at 20 ps.

Margin scan
-----------

``python3 -m txlane.model.margin`` shows how far the lane's trained point sits from the specification's
eye-height limit of 100 mV at the far end when its codes move. It is a command bench like the adapt
bench. It fills the ``Corner`` from the block simulations, trains n on the model with mission mode at
half ones and takes the FFE75 register's set, as ``lane_codes`` does for the lane bench. It then reads
``run.link_eye`` at those FFE codes over n from 0.7 to 1.3 times the trained n in steps of 0.05, and at
the trained n over every main code up to the register's beside its pre and post. It prints the trained
point's eye and the ranges of n and of main over which the eye stays at or above 100 mV, and writes the
scan as ``margin_scan.csv`` in its folder.

The block runs take the pad steps and Z_out(f) at the match alone, and once they exist the link reads
n nowhere else, so a scan on them would be flat in n. The bench therefore takes the three pad steps
(the other taps at 60/4/32) and the static-ones Z_out(f) again at each scanned n, with the replica
codes that the logic forms at that n. This costs about 30 s a code with two runs at a time. The
driver's terms stay those of the match. The main scan reuses the pad of the trained n, since the
model scales with the codes. We scan main alone because the register fills the stack's peak of 96
codes, so main can only fall within it, and a fall of main (a DAC gain or a register error) is what
closes the eye.

``make margin-scan`` writes the configuration (the lane's typ, slow and fast corners, its library and
``[[cell]]`` tables and this one bench, so ``out_stage`` runs from its extraction), runs ``signoff
sim`` at each corner into ``build/margin``, and draws ``doc/plots/margin_scan.png`` from the three
scans. It is kept out of CI. Each corner took 6.5 to 7.5 CPU-minutes.

The figures below come from the margin bench on commit c21d454, its three corners run side by side
with the configuration that ``make margin-scan`` writes. They are the model's figures, which read 10
to 15% above the lane's transistor eye at the trained point (The lane's comparison).

=======  =========  =============  ==================  =======================  ===================
corner   trained n  main/pre/post  model eye (mV)      n at or above 100 mV     main at or above
                                   at the trained                               100 mV
                                   point
=======  =========  =============  ==================  =======================  ===================
typ      113        59/6/31        120.0               79 to 147 (whole scan)   53 to 59
slow     141        59/6/31        113.2               99 to 183 (whole scan)   54 to 59
fast     90         59/6/31        120.1               63 to 117 (whole scan)   53 to 59
=======  =========  =============  ==================  =======================  ===================

.. image:: plots/margin_scan.png

At every corner the model's eye stays above 100 mV over the whole scan of n, and it is flat within
about 1 mV from 0.9 to 1.1 times the trained n. It falls faster below the match than above it (109.8 mV
at n = 79 and 117.9 mV at n = 147 at typ), because below the match the termination pair is steered off
balance in the static-ones state. Main has the smaller margin, 6, 5 and 6 codes (10%, 8% and 10%) at
typ, slow and fast, about 3.2 mV of eye a code.

If the model's excess over the lane at the trained point held over the whole scan, the limit would lie
at 113.0, 110.4 and 115.2 mV of model eye at typ, slow and fast, and main would meet it only from 57,
57 and 58 upward. This reading is rough, because the excess was measured at the trained point alone,
but it says what the lane's 2.8 mV at slow says: a main current 3 codes (5%) low would cost the row.

Limits
------

The pad steps and the driver's terms are taken once, at the match and at one set of FFE codes near the
peak, and reused at every code, the terms scaled by main's current. The model is therefore best near
the peak, and it does not see the lane's data path ahead of the driver's tap inputs. The
comparator's offset and noise are the plan's until the comparator bench reports them, and the bleed
is the most the tails may carry, since the standing drop gives only the sum of tail and bleed.
