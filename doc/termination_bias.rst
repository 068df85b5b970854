Termination bias
================

Two cells bias the active termination. ``cgm_bias`` makes the unit current I_u, a constant-gm current
set by V_T ln 8 across R_ptat, and sinks the fixed part of REP's standing current. ``zcode_dac`` takes
I_u and sends n I_u to the tail of the selected termination pair, and sinks beta n I_u / 8 from REP. Both
parts of REP's standing current therefore follow the same I_u and the same beta as the replica codes.
This page also covers two repairs in the tap bias: the npn cascode in ``tail_dac5`` and the reference
of ``bias_gen``.

Ports
-----

=========  =====================================================================================
cell       ports, in netlist order
=========  =====================================================================================
cgm_bias   iunit istand vcc vss
zcode_dac  n0 n1 n2 n3 n4 n5 n6 n7 mode beta0 beta1 beta2 beta3 beta4 beta5 beta6 iunit tail75
           tail50 repsink vcc vdd vss
=========  =====================================================================================

``iunit`` carries I_u from ``cgm_bias`` into ``zcode_dac`` (sourced by ``cgm_bias``). ``istand`` and
``repsink`` both sink from REP. ``n``, ``mode`` and ``beta`` are vdd-level CMOS inputs. ``mode`` high
selects the 50 ohm pair (``tail50``), and beta = code / 128.

cgm_bias
--------

The core is the usual delta V_BE cell: Q1 (one npn13G2v unit, El = 1 um) and Q2 (eight units) run at
equal currents from a thick-oxide PMOS mirror, with R_ptat under Q2, so I_u = V_T ln 8 / R_ptat. The
units are the smallest emitter the kit allows, the nearest we can get to the current density of the
termination pairs. R_ptat is built from R_rep units (rppd, w 4 um, l 3.58 um) as 7 + 1/4 + 1/36 of them,
which is 3.5 ln 8 = 7.278 units, so that R_rep n0 / N = 4 R_ptat / ln 8 holds with n0 = 56 and N = 4 at
every res corner. That gives R_ptat near 1.82 kohm and I_u of 30.3 uA at typ. Over the corners I_u runs
from 25 to 42 uA, because it is PTAT and follows 1/R_ptat.

The standing sink is a degenerated mirror: Q9 takes 3.5 I_u from the PMOS mirror and Q8, twice its
size with half its emitter resistor, sinks 7 I_u (n0 / (2N) I_u) from REP. R8 is about 11 R_rep, so its
emitter sits at 7 I_u R8, a ratio of resistors times V_T ln 8: 0.52 V at 0 C and 0.74 V at 100 C at any
res corner. That keeps Q8 under vce_max with REP at vcc.

A start-up follower (Qs) lifts the base line from zero and then idles below 1 uA. The start-up current
(Rs, 200 kohm) is about three times the first version's, which settles the core within 27 to 46 ns of
the supply ramp over the corners.

zcode_dac
---------

The DAC works in four steps.

1. Code DAC. I_u enters an npn reference of eight units (Qnr, with a beta helper on its base line) and
   the code bits switch binary-weighted npn branches of the same unit (I_u/8 each, 1 to 128 units) by
   NMOS switches in their emitters. The switches sit a few hundred millivolts above ground and the
   base line is driven by the helper, so there is no MOS gate line to charge.
2. Current flip. The branches sum into a thick-oxide PMOS diode (Mpd) at n I_u/8, whose outputs give
   n I_u/8 to the tail reference and n I_u/16 to the beta reference.
3. Tail mirror. The tail reference Qtr is one unit (npn13G2v, Nx = 2, El = 5 um) over 125 ohm. Each
   tail has eight such units, so the mirror is 1:8 with about 50 mV of degeneration at n = 108. The
   mode bit switches the emitters of the unselected bank off (Mtr matches an eighth of a mode switch).
   The reference node sits two V_BE up (about 1.5 V), which keeps the PMOS drain within 1.6 V of its
   bulk at vcc.
4. Beta DAC and repsink. The beta reference (64 units) takes n I_u/16, so each unit of the beta DAC
   carries n I_u/1024 and the seven beta bits give beta n I_u/8. The beta DAC sums into the emitter of
   one cascode, Qrs, whose collector is ``repsink`` and whose base sits on the beta reference. Its
   emitter stays at 0.56 V or more, and REP sees one small device.

Both tails carry a bleed of I_u/4 from two always-on units (6 to 17 uA over the corners, see the
bleed column below), so an idle tail or a tail at code 0 never floats up. A keep-alive of about a tenth of an LSB holds the PMOS gate
line and both references at n = 0, and two clamps from ``iunit`` lift the references at power-up with
n = 0. They are off once the references run.

Two capacitors matter. Cg (about 10 pF) from the PMOS gate line to ground balances that line's
capacitance to vcc, so a supply ramp leaves the line low and the diode pulls it up at once. Without
it, at n = 0 the keep-alive needs microseconds to bring the line down from vcc. Ctd (about 10 pF) holds
the tail base line. The output units' collector-base capacitance couples every tail swing into that
line, and with 1 pF the mean tail current fell 7% while SDO toggled with isolated FFE peaks.

Results
-------

All figures are from the schematics (kit junction areas, estimated wire loads, no extraction). Each
comes from the named bench at the named corner, run with ``make bench BENCH=NAME CORNER=CORNER`` or the
same ``signoff sim`` with another output folder. A corner marked "not run" or "not finished" had no
finished run when this page was written.

``cgm_bias`` (bench ``cgm_bias``). The settling times are the last sample outside 1% of the final
value after the 2 ns supply ramp. The emitter voltages come from operating points at 0 C and 100 C with
the corner's process and supplies.

==================  ========  =====================  ==============  =================  ===================  ==========================  ============  =================  ==========
corner              I_u (uA)  I_u R_ptat / V_T ln 8  istand / 7 I_u  core settles (ns)  istand settles (ns)  Q8 emitter 0 C / 100 C (V)  max V_CE (V)  max PMOS V_DB (V)  violations
==================  ========  =====================  ==============  =================  ===================  ==========================  ============  =================  ==========
typ                 30.3      1.029                  1.000           35                 40                   0.53 to 0.74                1.87          1.17               0
slow                34.8      1.041                  0.990           36                 41                   0.53 to 0.74                1.69          1.01               0
fast                30.5      1.025                  1.003           30                 35                   0.53 to 0.74                2.05          1.33               0
slow_cold           25.2      1.021                  0.999           46                 52                   0.53 to 0.74                1.80          1.07               0
slow_cold_high      25.4      1.026                  0.999           41                 47                   0.53 to 0.74                2.04          1.31               0
fast_hot_low        42.0      1.043                  0.997           27                 32                   0.52 to 0.73                1.70          1.04               0
slow_fast_passives  42.0      1.043                  0.990           29                 34                   0.52 to 0.73                1.68          1.03               0
fast_slow_passives  25.3      1.024                  1.003           37                 43                   0.53 to 0.75                2.04          1.33               0
==================  ========  =====================  ==============  =================  ===================  ==========================  ============  =================  ==========

``zcode_dac`` accuracy (bench ``zcode_dac``). The tail error is taken against n I_u for n from 60 to
255 in steps of 13, both modes, the tail held at 0.6, 1.0 and 1.5 V, and the selected tail's bleed
counts as error. The repsink error is taken against beta n I_u / 8 for beta codes 59, 87 and 127. The
runs at slow, slow_cold and fast_hot_low were made before code 1 was split off and include it.
At fast_hot_low code 1 alone gives the +6.68% (2.62 uA against 2.46 uA at n = 60, checked by an
operating point), while code 59 at n = 60 is within 0.1%. The 0.16 uA is most likely the leakage of the
six off beta branches at 100 C, which we have not measured on its own. The bleed is the idle tail's current over every code, and both
tails' current at code 0.

==================  ========  ==============  ============  =================  =======================
corner              I_u (uA)  tail error (%)  bleed (uA)    repsink error (%)  repsink emitter min (V)
==================  ========  ==============  ============  =================  =======================
typ                 30.3      -1.18 to 0.40   7.7 to 9.0    -0.82 to -0.20     0.67
slow                34.8      -1.36 to 0.31   8.9 to 9.3    -1.91 to -0.15     0.58
fast                30.5      -1.12 to 0.55   7.8 to 10.0   -0.40 to 0.06      0.70
slow_cold           25.2      -1.35 to 0.09   6.4 to 6.6    -1.25 to -0.32     0.72
slow_cold_high      25.4      -1.08 to 0.28   6.4 to 6.6    -0.96 to -0.33     0.72
fast_hot_low        42.0      -1.36 to 0.77   11.3 to 16.9  -0.78 to 6.68      0.55
slow_fast_passives  42.0      -1.73 to 0.27   10.9 to 11.7  -2.00 to -0.81     0.57
fast_slow_passives  25.3      -0.93 to 0.57   6.4 to 8.0    -0.37 to 0.09      0.71
==================  ========  ==============  ============  =================  =======================

``zcode_dac`` settling and device limits (bench ``zcode_dac``). Power-up is the selected tail within 1%
after a 2 ns ramp from zero, at n = 108 (75 ohm) and 165 (50 ohm), the worse of the two. The code steps
are 108 to 109 to 108 and 108 to 124 to 108, and 165 to 181 and back in the 50 ohm mode. A step of one
code is under 1% of these tails, so the steps are also timed to a quarter of an LSB. The limits are
read on every copy in the transient: the two settling copies and two copies under the termination pairs
with SDO and REP dipping by 1.05 V every 400 ps (code 160 in the 75 ohm mode, and code 0 stepping to 235
in the 50 ohm mode). The mean tail shift compares the 75 ohm tail current while SDO toggles with the
mean before.

==================  =============  =================  ==========================  ============  ================  =================  ==========  ==============  ===================
corner              power-up (ns)  16-code step (ns)  1 / 16 codes to I_u/4 (ns)  max V_CE (V)  max thin MOS (V)  max PMOS V_DB (V)  violations  tail75 min (V)  mean tail shift (%)
==================  =============  =================  ==========================  ============  ================  =================  ==========  ==============  ===================
typ                 62             21                 11 to 32                    2.03          1.20              1.40               0           0.51            0.3
slow                65             24                 13 to 37                    2.02          1.14              1.49               0           0.43            0.1
fast                53             18                 10 to 29                    2.13          1.26              1.46               0           0.61            1.0
slow_cold           79             23                 13 to 36                    1.86          1.14              1.17               0           0.40            5.0
slow_cold_high      73             23                 13 to 36                    2.10          1.26              1.42               0           0.65            6.0
fast_hot_low        49             19                 10 to 30                    2.03          1.14              1.53               0           0.38            0.3
slow_fast_passives  54             21                 11 to 34                    2.07          1.15              1.50               0           0.39            -11.7
fast_slow_passives  66             26                 12 to 41                    2.14          1.27              1.47               0           0.62            2.8
==================  =============  =================  ==========================  ============  ================  =================  ==========  ==============  ===================

The last column of this table is the bench's first reading, a plain mean of the transient's samples.
Its steps crowd at the toggling edges, where the pair is briefly cut off, so that mean read -11.7% at
``slow_fast_passives`` and +5.0 and +6.0% at the two cold slow crossings. The bench now takes time
means over 25 whole periods (commits c976eef and 2c45c33), and the shift is +0.84 to +1.40% at typ,
slow, fast and the five crossings, inside the 5% of the lane's termination row. The crossed corners
page (Failures) has the figures.

``tail_dac5`` (bench ``tail_dac``). Errors against code times 125 uA.

==================  ===================  ====================  ====================  ==========================  ===================  ==============================  ================================
corner              code 1 at 0.7 V (%)  code 31 at 0.6 V (%)  code 31 at 1.0 V (%)  worst, codes 16 and 31 (%)  step 15 to 16 (LSB)  MOS max, code 0, out 2.2 V (V)  npn V_CE, code 31, out 2.2 V (V)
==================  ===================  ====================  ====================  ==========================  ===================  ==============================  ================================
typ                 0.61                 -0.44                 -0.01                 0.44                        0.999                1.20                            1.81
slow                0.58                 -1.22                 -0.51                 1.22                        0.992                1.14                            1.82
fast                1.15                 0.19                  0.65                  0.76                        1.005                1.26                            1.77
slow_cold           -0.39                -1.26                 -1.04                 1.26                        0.989                1.14                            1.90
slow_cold_high      0.17                 -0.74                 -0.23                 0.74                        0.997                1.26                            1.78
fast_hot_low        3.07                 0.97                  1.65                  1.95                        1.014                1.14                            1.80
slow_fast_passives  1.02                 -1.40                 -0.63                 1.40                        0.990                1.14                            1.82
fast_slow_passives  0.73                 0.01                  0.41                  0.48                        1.003                1.26                            1.77
==================  ===================  ====================  ====================  ==========================  ===================  ==============================  ================================

``bias_gen`` (bench ``bias_gen``). Unit tails (``sg13_lv_nmos w=2u l=0.5u``) against their 50 uA
target at three drain voltages. The old cell gave +4.1, +8.2 and +12.0% at typ, +2.3, +5.9 and +9.3%
at slow and +5.9, +10.2 and +14.3% at fast on the same three tails (our scratch runs of the previous
schematic).

==================  ==================  ============  =============  =======  =============  ================  ===============  ===========
corner              tail at 0.72 V (%)  at 0.9 V (%)  at 1.09 V (%)  vbn (V)  iref node (V)  vbn settles (ns)  vbn ripple (mV)  MOS max (V)
==================  ==================  ============  =============  =======  =============  ================  ===============  ===========
typ                 -4.0                -0.1          3.5            0.552    0.91           67                2.9              1.20
slow                -4.8                -1.4          1.9            0.608    0.98           79                2.8              1.14
fast                -2.3                1.8           5.7            0.502    0.82           57                3.2              1.26
slow_cold           -6.5                -2.5          1.1            0.604    1.03           78                2.7              1.14
slow_cold_high      -6.4                -2.4          1.2            0.604    1.02           78                2.7              1.26
fast_hot_low        -1.0                2.6           6.0            0.505    0.77           58                3.2              1.14
slow_fast_passives  -5.1                -1.6          1.6            0.607    0.99           57                3.1              1.14
fast_slow_passives  -2.1                2.1           5.9            0.502    0.81           79                2.8              1.26
==================  ==================  ============  =============  =======  =============  ================  ===============  ===========

tail_dac5
---------

With the pre code at 0 the output of ``tail_dac5`` used to float up with the pre tap's emitters, to
1.55 V at the fast corner, 50 mV under the thin-oxide limit. It now has the protection of
``tail_dac11``: an npn13G2v output cascode (Q1, Nx = 4, El = 5 um) with its base on vdd, which holds the
NMOS DAC at vdd - V_BE whatever ``out`` does. That leaves only 0.3 to 0.45 V for the DAC's own cascode,
switch and mirror, and with the old sizes the mirror fell into triode and the full-scale current came
out 5% low at slow_cold. The mirror and cascode devices are four times wider (0.1 V of overdrive) and
the reference resistor puts the mirror V_DS near 0.2 V, which keeps the accuracy of the old cell. The
npn needs about 0.6 V at ``out``, and the pre tap's emitters sit at 0.8 to 1.0 V.

``tail_dac6`` had the same fault with the post code at 0 (1.613 V from drain to bulk at the fast corner
in the adapt bench) and has the same cure, with the sizes of ``tail_dac5``. Its reference capacitor is
1.4 pF, because the wider gates with the old 2.4 pF took 203 ns to settle at the slow corner from power-up.
In ``benches/blocks/tail_dac.sp`` every MOS node stays at or below vdd at code 0 with ``out`` at 2.2 V at
all eight corners, the worst error at codes 32 and 63 is 0.46% at typ and 1.94% at fast_hot_low, and the
output capacitance falls from about 400 fF to 90 to 150 fF. ``tail_dac7`` keeps its cell, because the same
cascode slowed its start-up to 350 ns at the slow corner. Main only reaches code 0 in reset, and the logic
now holds it at the 75 ohm code there. Note that ``tail_dac7`` from a zero start is still 5.7% low at
200 ns at the slow corner, which the lane's operating point inherits.

bias_gen
--------

The CML tails are single NMOS devices whose drains sit at 0.72 to 1.09 V, while the old reference
diode sat at its own V_GS of 0.56 V, so the tails ran 2 to 14% high over the corners. The reference device M1 now has
its drain on ``iref`` and its gate driven by a source follower (M2) from that drain, so its V_DS is
V_GS plus the follower's V_GS, about 0.9 V, the middle of the tails' range. A tail at 0.9 V now runs
within 2% of 50 uA at typ, slow and fast. The follower also drives the 10 pF filter harder, so vbn
settles in 66 ns instead of 161 ns under the lane's 300 unit tails.

Special cases and simulation notes
----------------------------------

At n = 0 the code DAC carries only the keep-alive, and the selected tail carries its bleed plus about
1 uA. In the first version, without keep-alive, clamps or Cg, the supply ramp left the PMOS gate line
near vcc and the tail reference near 0 V at 400 ns with n = 0 (typ), so the PMOS drain saw 2.56 V to
its bulk. With the keep-alive and the clamps alone it still saw 1.66 V, and the reference helper 2.37 V
from collector to emitter, at the fast corner. Cg brought both within their limits.

At an FFE peak SDO and REP dip together and the tail follows them down by a V_BE, to 0.40 V at
slow_cold with code 160 in the 75 ohm mode, which is above the stack rule's 0.35 V for the mirror.
While SDO toggles with isolated FFE peaks, the 75 ohm tail's mean current rises by 0.84 to 1.40% at
every corner and crossing, taken as a time mean (the first bench's sample mean read 5 to 6% at the cold
slow crossings). With 1 pF on the tail base line the mean fell 7% at typ, so the base line keeps its
bleed and capacitor. The final
bench does not run code 255 in the 75 ohm mode under the pair: in an earlier version it pulled the
tail to 0.40 V at typ and collapsed the tail reference, and the 75 ohm match range ends near 160.

The self-heating of the tail units sets the mirror's accuracy against the tail voltage. Every output
unit copies the reference unit exactly, so the heating cancels at equal V_CE, and the error comes from
the difference of V_CE. The reference runs at two V_BE, so the tail is most accurate near 1.5 V and
reads about 1% low at 0.6 V.

In transient runs we use Gear integration. With trapezoidal steps of 1 ns the thick-oxide PMOS currents
show a slow false drift of about 2% that goes away at 0.2 ns. The power-up ramps are eased at both
ends, because ngspice stops on a timestep in the hot fast corners with a plain linear 2 ns ramp.

tail_dac11 has one operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the ``tail_dac`` bench ran its DC rows after the settling transient, ``tail_dac11`` read 4.6 to 5.6%
low at typ, which suggested a second DC solution that the lane's operating point could meet. There is
none that we can reach. The low reading comes from ngspice, which carries the npn13G2v devices' state
from a transient into a later DC run in the same session. In a small deck run by hand, a copy at code
839 read 3.303 mA in a DC run before a 2.5 us transient, and 3.14 mA and then 3.34 mA at the two points
of the same dummy sweep after it. After a 100 ns transient it read 3.07 mA, with 0.28 mA of base current
drawn from vdd against 5 uA before. The transient itself held the copy at 3.303 mA throughout, a
``reset`` between the transient and the DC run gave back 3.303 mA, and turning the npn models'
self-heating off did not remove the error. A wrong DC result after a transient with the kit's HBTs is
also reported in the IHP Open PDK's issue tracker (issue 995, "BJT modelling showing strange
behaviour").

The bench now checks the cell from other states at code 839 with out at 0.9 V. Four copies start from
their own nodesets (every node at ground, every node at 1.2 V, the reference high with the output stack
collapsed, and the reference starved with the stack high). Two more copies follow the DC sweep, which
takes their supply and reference, or the reference alone, from full scale to zero and back in 20 steps,
each point starting from the one before. Last, after a ``reset``, the deck starts as the lane does, from
200 ns of ``optran`` (``optran 0 0 0 200p 200n 0``), and the plain rows at codes 32, 839, 1024 and 2047
are read at the transient's first point and after 20 ns. Each figure was printed by
``make review-tail-dac``, which runs ``make bench BENCH=tail_dac`` at each corner, on the deck of commit
2f74ec9.

================================================  =========================  =========================  =========================
figure                                            typ                        slow                       fast
================================================  =========================  =========================  =========================
code 839, plain DC row (uA)                       3302.6                     3289.8                     3320.1
four nodesets, largest gap to the plain row (%)   3e-9                       9e-9                       6e-9
supply cycle, largest gap down against up (%)     1.3e-3                     3.8e-5                     4.7e-5
reference cycle, largest gap down against up (%)  4e-8                       4e-8                       3e-8
optran start, codes 32 / 839 / 1024 / 2047 (%)    4.67 / 0.17 / 0.13 / 0.06  6.41 / 0.21 / 0.17 / 0.08  0.40 / 0.14 / 0.14 / 0.11
optran start after 20 ns, worst of the four (%)   0.10                       0.013                      0.35
================================================  =========================  =========================  =========================

The gaps of the cycles are taken at equal supply or reference, against the current at full scale. Every
start and both cycles end on the same point, well within the solver's tolerance, so the lane's optran
has no second point to land on. The optran leaves each row a few uA short (5 to 8 uA at typ and slow,
0.5 to 9 uA at fast), which is 0.06 to 0.21% at the replica's working codes and up to 6.4% at code 32
(125 uA), and after 20 ns of transient every row is within 0.35% of its DC value. A ``tail_dac11`` 5%
low would put the lane's replica error near -5%, while the CI run of commit 032cf90 gave -0.79% at typ.
Its +3.52% at slow has the other sign and is not explained by ``tail_dac11``.

At fast the bench's settling transient stopped on its time step at 2.0001 us, in ``tail_dac5``'s DC copy
at code 15 and 0.7 V, so ``make review-tail-dac`` failed there and the fast column is read from that
run's log. The deck of commit b0bcc36, before these rows, stops at the same point, and the fault has
not been looked into.
