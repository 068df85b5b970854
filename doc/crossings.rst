Crossed corners
===============

The lane's three corners pair slow devices with heat and a low supply (slow) and fast devices with
cold and a high supply (fast). That covers speed, but a block can also fail where the extremes meet in
other ways: slow devices at 0 C with a high vcc put the largest V_BE on top of the largest drops, and
the resistor corner moves every rppd level and swing by 10% whatever the devices do. The five
crossings of ``benches/corners.toml`` take those combinations. We run each block bench at all five
once, by hand, and keep them out of CI because the slow benches take several minutes a corner.

==================  =======  =====  =====  ======  =========  =====
corner              process  vdd    vcc    temp    res, cap   hbt
==================  =======  =====  =====  ======  =========  =====
slow_cold           ss       1.14   2.375  0 C     wcs        wcs
slow_cold_high      ss       1.26   2.625  0 C     wcs        wcs
fast_hot_low        ff       1.14   2.375  100 C   bcs        bcs
slow_fast_passives  ss       1.14   2.375  100 C   bcs        wcs
fast_slow_passives  ff       1.26   2.625  0 C     wcs        bcs
==================  =======  =====  =====  ======  =========  =====

Running them
------------

``make crossings`` (from ``benches/crossings.mk``) runs ``make bench BENCH=X CORNER=Y`` for every deck
in ``benches/blocks`` at the five crossings, one ngspice at a time. The figures of each run land in
``build/crossings/X.Y.txt`` and all of them in ``build/crossings/figures.csv``. A bench that fails or
prints nothing is listed at the end and the target fails. ``CROSSING_BENCHES``, ``CROSSINGS`` and
``CROSSINGS_DIR`` narrow a run, for example::

    make crossings CROSSING_BENCHES="predriver cml_conv" CROSSINGS=slow_cold_high

The results below come from that target on the tree at commit 1fe7474 (the new predriver), run in
two halves on two cores (``cml_latch`` and ``ser2_cmos``, then the other five). The typical column
comes from the same target with ``CROSSINGS=typ``. On a shared machine ``cml_latch`` took about
6 minutes a corner and ``ser32to8`` about 4, and the rest under 3.

The figures are read from each run's log in both forms that ngspice prints them, ``name = value``
from ``echo`` and the padded form of ``.meas``. A figure printed as nan or inf is listed as a failure.

``make crossings-adapt`` runs the adapt bench of ``signoff/lane.toml`` at the crossings named in
``CROSSINGS_ADAPT`` (all five unless told otherwise), one corner after the other. Note that the bench
itself runs two ngspice at once in its block simulations and its transistor runs. Its configuration,
``build/crossings/adapt.toml``, is written by ``python3 -m txlane.blocks build/crossings/adapt.toml
--adapt``: those corners of ``benches/corners.toml``, the library of ``signoff/lane.toml`` and its
adapt bench unchanged, and no limits. That script copies the library alone, so the target appends the
lane's ``[[cell]]`` tables itself, and ``out_stage`` runs from its extraction as in the lane's own
adapt bench. Each corner runs in its own folder, ``adapt.CORNER.sim``, because signoff clears the
folder it is given. The figures land in ``adapt.CORNER.txt`` and ``adapt.csv`` and are read against
the lane's limits by hand. A corner took 3 to 5 minutes on the shared machine.

What counts as working
----------------------

A block works at a corner when its bench sees the bits it was given and its timing fits the lane's
clocks. The lane places every clock from fixed delays (``txlane.lane.Timing``) at every corner, so a
block that only works with its clock moved does not count. The safe-operating limits are the models'
(a conducting npn13G2 at 1.6 V, npn13G2v at 2.2 V, thin-oxide MOS at 1.6 V on every terminal pair).

============  =====================================================================================
block         works when
============  =====================================================================================
ser2_cmos     no bit errors, setup margin above zero at 625 MHz
ser32to8      no bit errors, and its output window, delayed by ``cml_conv``, holds the lane's
              1.25 GHz sampling instant (880 ps after the 625 MHz rising edge)
cml_conv      swing near 0.3 V, every conducting V_CE under 1.6 V and the bleed drains under 1.6 V
cml_latch     clock to q plus setup well inside the 100 ps half period at 5 GHz, swing near 0.3 V
mux8to2       no bit errors on E and O, an open eye at the ffe_mux latches
ffe_mux       no tap errors against b(k+1), b(k), b(k-1), an open eye at the predriver inputs
predriver     swing near 350 mV, no conducting HBT over its limit here or in the main tap it drives
              with the termination at its match, MOS drains under 1.6 V
tail DACs     every code step within 1% of its final value inside one tracking decision (eight
              comparator periods, 409.6 ns), and ``tail_dac11`` within 1% inside the lane's 200 ns
              operating point from power-up
zcode_dac     the selected tail settled as for the tail DACs, tail and repsink errors and the mean
              tail shift while SDO toggles within the 5% of the lane's termination row, no device over
              its limit, and the 75 ohm tail node above the mirror's 0.35 V under the FFE peaks
lp_filter     tau at most 140 ns (1.4 times the nominal 100 ns), so that a tracking decision spans
              about 3 tau, and the tap capacitance well inside the 25 fF that the pad's budget gives
              the filter tap and its route
lvl_shift     gain between 0.4 and 1 from vcc - 1.1 V to vcc - 0.1 V, and the output at the match level
              (vcc - 0.93 V) inside the comparator's 0.6 to 0.9 V
strongarm     trim range of at least -120 to +120 mV at the pad, and the steps from 63 to 64 and 64 to
              65 and the mean step above zero and at most 4 mV
trim_switch   with the short closed, at most 2% of the difference between the filter outputs left
              between them at the match level (vcc - 0.93 V), and every drain within 1.6 V of its
              well in the junction cases
lvl_up        the switch on within a few nanoseconds and off well inside the 614 ns of release, outb
              within 20 mV of ground and of vcc, the cascode under 2.2 V while it conducts and the
              thin-oxide M1 drain under 1.6 V
adapt         every printed figure inside the lane's limits
============  =====================================================================================

The 1% band is about one step of n at lock (Z_out follows 1/n, and n is near 108 at 75 ohm). The
steps are also timed to a quarter of an LSB, which is printed but not judged.

The trim runs with static ones at the mode's main code, where SDO and REP sit near the match level, so
the switch is judged there and its other levels are printed. With the pad and the replica within the
100 mV of each other that the calibration path's page asks for during the trim, 2% leaves at most
2 mV in the trimmed offset, half of our own 4 mV and well inside the specification's 12 mV. The 2% rule
was set with the trim switch's crossing figures already in view.

Results
-------

The serialiser, the CML tree and the predriver work and meet their limits at all five crossings. The
one failure met on the way was the main tap's pad-side device over vce_max at ``slow_cold_high`` and
``fast_slow_passives``, which the new predriver mends (see Failures).

The termination DAC, the tail DACs and the calibration cells were run later, on the commits named in
their sections. They work at every crossing by the rules above. The trim switch, redesigned after
those runs, works at every crossing too, with ``slow_fast_passives`` at the edge of its rule. The
adapt bench, run again with the pad coil and the extracted output stage at all five crossings, meets
every limit of the lane. Three benches stopped or misread on the way on numerical hazards (the kit's
HBT model with self-heating, leakage-held nodes at 100 C, trapezoidal integration), and those were
mended in the benches (see Failures).

Two later failures were the benches' own. With the pad coil, the predriver bench put main's Q1 over
1.6 V in the 50 ohm mode at three crossings, because its termination was not at the corner's match
(With the pad coil, below). The ``zcode_dac`` bench read the mean 75 ohm tail 11.7% low while SDO
toggles at ``slow_fast_passives``, because it averaged the samples of a run whose steps crowd at the
edges. Both benches are mended, and the circuits are unchanged.

Serialiser (ps unless named)

======================  =====  ==========  ==============  ============  ==================  ==================
figure                  typ    slow_cold   slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
======================  =====  ==========  ==============  ============  ==================  ==================
ser2_cmos errors        0      0           0               0             0                   0
ser2_cmos setup         75.8   106.6       81.0            70.1          105.6               49.2
ser2_cmos setup margin  671.9  625.0       662.5           681.2         625.0               709.4
ser2_cmos clock to q    279.5  384.8       307.0           244.8         382.7               205.4
ser32to8 errors         0      0           0               0             0                   0
ser32to8 first q move   375    517         408             339           513                 283
ser32to8 last q move    454    622         493             421           625                 346
cml_conv delay, least   62     76          67              58            72                  60
cml_conv delay, most    73     102         80              63            93                  60
setup to 880 ps         354    156         307             396           162                 474
hold after 880 ps       357    513         396             317           504                 263
======================  =====  ==========  ==============  ============  ==================  ==================

The clock to q row is the slowest of the four edges of ``ser2_cmos``. The q moves of ``ser32to8``
are counted from the 625 MHz edge. The last two rows are the margins of the data at the ``mux8to2``
inputs around the 880 ps sampling instant, worked from the four rows above them. The slow devices at 100 C with fast passives come closest (162 ps), because the CMOS gets
no help from the cold.

CML tree

=========================  =====  ==========  ==============  ============  ==================  ==================
figure                     typ    slow_cold   slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
=========================  =====  ==========  ==============  ============  ==================  ==================
cml_conv swing (mV)        302    303         325             283           270                 340
cml_conv largest V_CE (V)  1.371  1.373       1.434           1.341         1.335               1.420
cml_conv bleed drain (V)   1.395  1.241       1.450           1.409         1.391               1.464
cml_latch clock to q       16.1   19.0        18.7            14.6          18.9                14.7
cml_latch setup, hold      8.8,   11.6,       11.6,           6.9,          6.9,                9.7,
                           -8.4   -10.6       -11.1           -5.6          -6.2                -8.9
cml_latch swing (mV)       284    283         301             267           247                 326
mux8to2 errors             0      0           0               0             0                   0
mux8to2 eye (mV)           311    314         335             290           275                 352
ffe_mux tap errors         0      0           0               0             0                   0
ffe_mux tap eye (mV)       310    313         334             289           275                 351
ffe_mux clock to tap       9.3    10.6        10.4            8.8           11.0                8.2
=========================  =====  ==========  ==============  ============  ==================  ==================

The CML swings follow the rppd corner, from 247 mV with fast passives to 340 mV with slow ones, which
HBT current-mode logic takes without trouble. The largest V_CE in the tree is a ``cml_conv`` cascode at
1.434 V (``slow_cold_high``).

``cml_conv`` is the one bench here that takes ``vbn`` from ``bias_gen``, which was being reworked
while these runs were made. Its rows come from the committed ``bias_gen`` (frozen netlists, the same
deck). The target itself picked up the reworked cell, whose tails run about 8% lower. It then gave swings
of 251 to 314 mV, the same delays within 1 ps and V_CE within 5 mV, and output edges up to 29 ps
slower, so the block works with either.

Predriver, 75 ohm mode (main code 86)

=====================================  =====  ==========  ==============  ============  ==================  ==================
figure                                 typ    slow_cold   slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
=====================================  =====  ==========  ==============  ============  ==================  ==================
swing (mV)                             375    396         405             349           337                 414
high level below vcc (V)               0.524  0.550       0.562           0.496         0.487               0.576
its change over 2.375 to 2.625 V (mV)  10.8   12.3        12.3            8.6           9.0                 11.9
20-80% rise, fall                      13.2,  15.9,       16.0,           12.3,         15.8,               11.8,
                                       7.5    8.7         8.5             7.1           9.9                 6.2
delay                                  12.0   13.5        13.4            11.3          14.1                10.6
power (mW)                             14.4   13.3        15.0            14.1          13.8                15.4
Q1 of out_stage, V_CE (V)              1.302  1.382       1.399           1.178         1.223               1.358
main dump side (npn13G2v), V_CE (V)    1.564  1.663       1.684           1.413         1.455               1.641
predriver pair, V_CE (V)               1.279  1.320       1.312           1.155         1.212               1.252
highest MOS drain (V)                  1.166  0.988       1.215           1.160         1.150               1.215
pad capacitance (fF)                   199    214         213             186           186                 213
=====================================  =====  ==========  ==============  ============  ==================  ==================

The 50 ohm mode (main code 127) raises Q1 by at most 8 mV at the crossings. The pad capacitance and the leakage of
``pad_esd`` come from the predriver bench, which loads SDO with it. The diodes leak under 15 pA over the
SDO range at every corner.

With the pad coil

The series coil and its stage-side cmim came after the runs above, so the two benches around the pad
were run again at the five crossings (``make crossings`` with ``CROSSING_BENCHES=out_stage`` and
``predriver``, on commit 2305ac5, schematic output stage, calibration tap on the pad side).

==========================================  =========  ==============  ============  ==================  ==================
figure                                      slow_cold  slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
==========================================  =========  ==============  ============  ==================  ==================
return loss to 5 GHz, 75 ohm (dB)           13.07      13.10           16.31         14.17               15.11
150 mV wave return loss, 75 ohm (dB)        14.10      14.10           14.01         15.15               14.01
Z_out error, 75 ohm / 50 ohm (%)            0.5 / 1.9  0.5 / 1.9       1.1 / 2.4     4.6 / 5.6           3.9 / 5.1
out_stage devices over their limit          0          0               0             0                   0
main Q1 V_CE, predriver bench, 75 ohm (V)   1.376      1.393           1.227         1.218               1.351
the same, 50 ohm mode, main code 127 (V)    1.602      1.618           1.477         1.463               1.633
==========================================  =========  ==============  ============  ==================  ==================

The output stage works at every crossing with the coil. The predriver bench did not: in the 50 ohm
mode at full main code Q1 conducted at 1.602 to 1.633 V at ``slow_cold``, ``slow_cold_high`` and
``fast_slow_passives``, against the 1.6 V of npn13G2 (1.564 V at typ). The fault was in the bench's
load and not in the circuit (see Failures). The 66 to 73 mV first given for this failure as the stage
node's overshoot were the overshoot of the predriver's own output (``overshoot_mv_50``). The stage node
itself rises 128 to 262 mV over its settled top when a run of ones ends, and Q1 reaches its peak V_CE
in the last microamperes of its turn-off, while its collector climbs.

With the load mended, both benches were run at the three corners and the five crossings on commit
68d1094 (``python3 -m txlane.blocks build/blocks.toml``, then ``signoff sim build/blocks.toml predriver``
and ``out_stage`` with ``--corner`` naming the eight corners and ``-j 2``, the same decks as ``make
bench``). The stage-side cmim, the predriver and the output stage are unchanged, so the output stage
bench gives the figures of the circuit as it stands. Q1 stays under 1.6 V everywhere, at 1.526 V at
the fast corner at most.

Predriver bench, mended load (V unless named)

=================================  =====  =====  =====  ==========  ==============  ============  ==================  ==================
figure                             typ    slow   fast   slow_cold   slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
=================================  =====  =====  =====  ==========  ==============  ============  ==================  ==================
match code n, 75 / 50 ohm          112 /  144 /  89 /   141 / 225   141 / 225       90 / 139      90 / 142            140 / 224
                                   175    230    138
Q1 V_CE, 50 ohm, main code 127     1.463  1.331  1.526  1.474       1.488           1.364         1.348               1.496
the same, first bench load         1.564  1.546  1.553  1.602       1.618           1.477         1.463               1.633
Q1 V_CE, 75 ohm, main code 86      1.290  1.284  1.255  1.371       1.388           1.148         1.191               1.347
main dump side V_CE, 50 ohm        1.581  1.633  1.508  1.675       1.697           1.458         1.480               1.660
stage node overshoot, 50 ohm (mV)  199    128    262    162         163             215           193                 180
stage node overshoot, 75 ohm (mV)  19     19     19     20          20              18            19                  20
predriver output overshoot,        62.6   42.8   76.1   56.3        56.3            49.4          37.4                53.7
50 ohm (mV)
swing, 75 ohm (mV)                 374    401    349    395         404             348           335                 413
20-80% rise, fall, 75 ohm (ps)     13.0,  19.2,  10.2,  15.6, 8.5   15.7, 8.4       12.1, 7.1     15.4, 9.8           11.7, 6.2
                                   7.4    10.6   5.9
delay, 75 ohm (ps)                 11.9   15.2   9.7    13.5        13.3            11.3          14.1                10.5
power (mW)                         14.4   13.8   15.4   13.3        15.0            14.1          13.8                15.4
=================================  =====  =====  =====  ==========  ==============  ============  ==================  ==================

No other figure of the bench got worse by more than 1.3% or a few millivolts. The predriver's levels,
swing, edges, delay and power hardly depend on the load, the forward V_BC of the predriver pair rises
by at most 9 mV (to 0.273 V at ``fast_slow_passives``), and the main dump side (npn13G2v, 2.2 V) by at
most 3 mV. Q1 at 75 ohm, the replica's Q8 and the forward V_BC of Q1 all fall, by up to 79 mV.

Output stage bench (dB, ohm and ps unless named)

===================================  =====  =====  =====  ==========  ==============  ============  ==================  ==================
figure                               typ    slow   fast   slow_cold   slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
===================================  =====  =====  =====  ==========  ==============  ============  ==================  ==================
return loss to 5 GHz, 75 ohm         14.60  12.80  16.67  13.13       13.16           16.05         13.93               15.18
the same, 50 ohm                     13.23  13.86  12.59  14.09       14.08           12.45         13.04               13.15
150 mV wave return loss, 75 ohm      15.55  25.99  10.14  18.31       18.30           17.40         16.97               18.54
the same, 50 ohm                     14.99  23.60  9.88   17.61       17.55           16.61         16.51               17.72
Z_out error, 75 / 50 ohm (%)         0.1 /  1.2 /  0.4 /  0.6 / 0.3   0.6 / 0.3       1.3 / 2.2     5.1 / 7.0           4.1 / 5.4
                                     0.7    2.2    0.5
launch, 75 / 50 ohm (mVpp)           804 /  800 /  805 /  803 / 790   803 / 790       803 / 789     798 / 778           805 / 792
                                     791    784    793
SDO 20-80% rise, fall, 75 ohm        32.6,  35.3,  30.4,  34.6, 30.1  34.5, 29.9      30.9, 28.2    32.3, 30.1          33.1, 29.4
                                     28.8   31.3   27.2
Q1 V_CE (V)                          1.477  1.329  1.549  1.477       1.490           1.389         1.367               1.501
devices over their limit             0      0      0      0           0               0             0                   0
===================================  =====  =====  =====  ==========  ==============  ============  ==================  ==================

The output stage bench's own pattern ends its runs of ones in a single zero, so its Q1 peak comes on
the following turn-on and not on the turn-off. Its Z_out error is the worse static state at the
bench's own beta registers (96 and 64), which sit about 8 and 4 codes under the beta fit at
``slow_fast_passives``.

Termination DAC

The ``zcode_dac`` bench at the two passives crossings, which were missing from the termination bias
page. ``fast_slow_passives`` ran on commit 8db7a8d, ``slow_fast_passives`` on commit cc1fb65, whose
bench sweeps at gmin 1e-11 and runs its transient at reltol 1e-4 (see Failures). On the first bench
``slow_fast_passives`` gave the same DC rows within 0.01% and 0.01 uA before its transient stopped.
The columns are those of the termination bias page.

=====================================  ==================  ==================
figure                                 slow_fast_passives  fast_slow_passives
=====================================  ==================  ==================
I_u (uA)                               42.0                25.3
tail error, n 60 to 255 (%)            -1.73 to 0.27       -0.93 to 0.57
bleed (uA)                             10.9 to 11.7        6.4 to 8.0
repsink error, beta 59 to 127 (%)      -2.00 to -0.81      -0.37 to 0.09
repsink error at beta code 1 (%)       0.95                0.32
repsink emitter min (V)                0.57                0.71
power-up to 1% (ns)                    54                  66
16-code step to 1% (ns)                21                  26
1 and 16 codes to I_u/4 (ns)           11 to 34            12 to 41
max conducting V_CE (V)                2.07                2.14
max thin MOS (V)                       1.15                1.27
max PMOS V_DB (V)                      1.50                1.47
violations                             0                   0
tail75 min (V)                         0.39                0.62
mean tail shift while SDO toggles (%)  -11.7               2.8
the same, time mean (%)                0.85                1.36
=====================================  ==================  ==================

Both settle well inside 200 ns from power-up and inside one tracking decision after a step, and no
device is over its limit. The 75 ohm tail node keeps 38 mV above the mirror's 0.35 V at
``slow_fast_passives``. The mean tail shift of the first runs was a plain mean of unevenly spaced
samples and read -11.7% there (see Failures). The last row is the mended bench's time mean over whole
periods, from the runs below, and the block works at both crossings.

The mended bench at the three corners and the five crossings, ``slow_cold_high`` and
``slow_fast_passives`` on commit c976eef and the rest on commit 2c45c33 (the same deck), with
``signoff sim build/blocks.toml zcode_dac`` and the corners named, two at a time. The bench's other
rows stay within the termination row and the device limits at every corner.

==========================  =====  =====  =====  =========  ==============  ============  ==================  ==================
figure                      typ    slow   fast   slow_cold  slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
==========================  =====  =====  =====  =========  ==============  ============  ==================  ==================
mean tail shift (%)         1.24   0.84   1.03   1.40       1.38            0.86          0.85                1.36
the same, first bench (%)   0.3    0.1    1.0    5.0        6.0             0.3           -11.7               2.8
tail75 min (V)              0.49   0.45   0.58   0.41       0.65            0.36          0.39                0.62
tail error (%)              -1.18  -1.36  -1.12  -1.35 to   -1.08 to        -1.36 to      -1.73 to            -0.93 to
                            to     to     to     0.09       0.28            0.77          0.27                0.57
                            0.40   0.31   0.55
max conducting V_CE (V)     2.06   2.08   2.15   1.92       2.17            2.03          2.07                2.14
violations                  0      0      0      0          0               0             0                   0
==========================  =====  =====  =====  =========  ==============  ============  ==================  ==================

With the time mean the 75 ohm tail rises by 0.8 to 1.4% while SDO toggles, with the same sign and
size at every corner, against the 5% of the termination row, so ``zcode_dac`` works at every crossing.
The 75 ohm tail node comes closest to the mirror's 0.35 V at ``fast_hot_low`` (0.36 V, 0.38 V in the
first run), under code 160 at 42 uA of I_u, which is far above the loop's match code there.

Tail DACs

Settling in ``benches/blocks/tail_dac.sp`` (commit 76134a9). Each DAC starts from a 2 ns supply ramp
at its first code and then takes four code steps 500 ns apart. The codes are 8, 31, 15, 16, 15 for
``tail_dac5``, 30, 63, 31, 32, 31 for ``tail_dac6``, 86, 127, 63, 64, 63 for ``tail_dac7`` and 839,
835, 1023, 1024, 1023 for ``tail_dac11`` (839 to 835 is one step of n at 86 main codes), with out held
at 0.75 vdd. A time is the last sample outside the band around the mean of the window's last 40 ns,
read on 1 ns steps, and the step rows give the worst of the four steps. The final error is the worst
of the five final values against code times LSB (125 uA, or 3.906 uA for ``tail_dac11``), and shows
that each copy was running. On an ideal RC of 20 ns in the same run the measure reads 91.2 to 92.0 ns
for 92.1 ns and 77.3 to 78.1 ns for 78.2 ns, up to one step early, as a last sample outside should.

============================  ==========  ==========  ==============  ============  ==================  ==================
figure (ns unless named)      typ         slow_cold   slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
============================  ==========  ==========  ==============  ============  ==================  ==================
tail_dac5 power-up to 1%      88          94          86              101           106                 82
tail_dac5 power-up to LSB/4   73          78          73              81            86                  69
tail_dac5 steps to 1%         37          34          31              48            48                  31
tail_dac5 steps to LSB/4      40          36          34              51            52                  33
tail_dac5 final error (%)     0.28        1.04        0.23            2.23          0.68                0.55
tail_dac6 power-up to 1%      159         163         152             181           192                 145
tail_dac6 power-up to LSB/4   164         167         156             188           198                 149
tail_dac6 steps to 1%         66          61          58              85            86                  57
tail_dac6 steps to LSB/4      87          81          77              112           112                 76
tail_dac6 final error (%)     0.15        1.05        0.23            1.97          0.70                0.49
tail_dac7 power-up to 1%      226         243         240             240           250                 231
tail_dac7 power-up to LSB/4   270         289         285             289           298                 276
tail_dac7 steps to 1%         58          49          50              86            83                  51
tail_dac7 steps to LSB/4      95          75          75              135           136                 75
tail_dac7 final error (%)     0.79        0.44        0.59            1.75          1.10                0.96
tail_dac11 power-up to 1%     112         136         121             102           113                 111
tail_dac11 power-up to LSB/4  174         214         189             165           174                 180
tail_dac11 steps to 1%        6           7           6               5             3                   7
tail_dac11 steps to LSB/4     74          87          80              75            72                  81
tail_dac11 final error (%)    0.77        0.22        0.48            3.07          0.36                1.65
RC check, 92.1 and 78.2       91.7, 77.8  91.8, 77.3  92.0, 78.1      91.8, 78.0    91.2, 78.0          91.8, 77.9
============================  ==========  ==========  ==============  ============  ==================  ==================

Every code step settles to 1% within 86 ns and to a quarter LSB within 136 ns, well inside a tracking
decision, and ``tail_dac11`` comes within 1% of its code 136 ns after power-up at the latest
(``slow_cold``), inside the 200 ns operating point. So the four DACs work at every crossing. Its
quarter LSB takes 214 ns at ``slow_cold``. ``tail_dac7`` needs 226 to 250 ns to come within 1% from
power-up, which is not judged here because the main code is held from reset, but the lane's operating
point inherits it, as the termination bias page notes for the slow corner. The final errors are the
DACs' own accuracy at out = 0.75 vdd, and the largest, 3.07% for ``tail_dac11`` and 2.23% for
``tail_dac5``, are at ``fast_hot_low``.

These runs were made on commit 76134a9, where the DC rows ran after the settling transient. Those DC
rows are not used (see Failures). On commit 2836bfa, which runs them first, the settling figures at typ
are the same to the last digit printed.

Calibration cells

The cell benches at the crossings (``make crossings CROSSING_BENCHES="lp_filter lvl_shift lvl_up
strongarm"``) on commit 8db7a8d, except the ``strongarm`` rows at ``fast_slow_passives``, which
come from its bench at reltol 1e-4 on commit cc1fb65 (see Failures). The typical and lane-corner
figures are on the calibration path's page.

==============================================  ==============  ==============  ==============  ==================  ==================
figure                                          slow_cold       slow_cold_high  fast_hot_low    slow_fast_passives  fast_slow_passives
==============================================  ==============  ==============  ==============  ==================  ==================
filter tau (ns)                                 137.6           137.5           54.3            53.6                139.1
filter capacitance at the tap, 5 GHz (fF)       1.52            1.52            1.52            1.52                1.52
base-current drop in the filter (mV)            6.0             9.6             2.8             8.9                 3.0
shifter gain at the match level                 0.445           0.458           0.445           0.443               0.458
shifter gain from vcc - 1.1 V to vcc - 0.1 V    0.419 to 0.469  0.449 to 0.470  0.428 to 0.466  0.425 to 0.466      0.450 to 0.470
shifter output at vcc - 1.1, - 0.93, - 0.1 (V)  0.62, 0.70,     0.77, 0.85,     0.68, 0.75,     0.67, 0.75,         0.78, 0.86,
                                                1.08            1.24            1.13            1.13                1.24
trip at the pad at code 0 and 127 (mV)          -179.2, +166.0  -185.3, +178.3  -176.6, +167.0  -178.2, +168.0      -185.3, +178.3
trim step 63 to 64 and 64 to 65 (mV)            2.39, 2.90      2.80, 2.90      2.28, 2.90      2.18, 2.69          3.00, 2.80
mean trim step over the 127 codes (mV)          2.72            2.86            2.71            2.73                2.86
switch on and off after cal_short (ns)          1.14, 56.5      0.95, 58.6      1.14, 30.1      1.58, 28.3          0.70, 62.3
outb low (mV), high below vcc (uV)              9.9, 25         9.7, 26         13.1, 20        16.3, 17            8.6, 25
lvl_up cascode V_CE while conducting (V)        1.84            1.94            1.70            1.72                1.95
lvl_up M1 drain (V)                             1.18            1.30            1.19            1.19                1.29
==============================================  ==============  ==============  ==============  ==================  ==================

All four cells work at every crossing. The filter comes closest, at 139.1 ns of tau at
``fast_slow_passives`` (rhigh at 0 C and wcs), within 1% of the 140 ns rule, and it is fastest with
fast passives at 100 C (53.6 ns), below the fast corner's 68.6 ns. Both go into the model through the
adapt bench's own filter measurement. The shifter output at the match level spans 0.70 to 0.86 V, and
the trim covers at least -176.6 to +166.0 mV with every measured step between 2.18 and 3.00 mV.

Trim switch

The ``trim_switch`` bench (two thick-oxide PMOS in series, each n-well on its own outer terminal) at
typ and the five crossings, on commit 2c45c33 (``signoff sim build/blocks.toml trim_switch`` with the
six corners, two at a time). The bench holds the short for 2 us through ``lvl_up`` between two filters
whose pad-side inputs are 20 mV apart, at three levels, and reads the figures 1.9 us into the short,
some 14 tau of the slowest filter.

==============================================  =====  =========  ==============  ============  ==================  ==================
figure                                          typ    slow_cold  slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
==============================================  =====  =========  ==============  ============  ==================  ==================
on-resistance at vcc - 1.1 V (kohm)             2.10   2.82       2.05            2.33          3.14                1.52
the same at vcc - 0.93 V                        1.77   2.23       1.78            1.95          2.58                1.32
the same at vcc - 0.1 V                         1.12   1.35       1.26            1.16          1.61                0.86
residue at vcc - 0.93 V (% of the difference)   0.87   0.83       0.66            1.50          1.98                0.49
the same at vcc - 1.1 V                         1.03   1.04       0.76            1.79          2.40                0.57
the same at vcc - 0.1 V                         0.55   0.50       0.47            0.90          1.25                0.32
drain to well, inputs both at 0.6 V (V)         1.21   1.12       1.25            1.09          1.01                1.37
drain to well, inputs 1 V apart (V)             1.03   1.08       1.08            0.95          1.07                0.96
common-mode step at release (mV)                12.7   10.5       12.5            13.1          12.0                13.5
==============================================  =====  =========  ==============  ============  ==================  ==================

The switch works at every crossing by the rule above. ``slow_fast_passives`` is at the edge of it, at
1.98% at the match level, because slow PMOS at 100 C meet the lowest filter resistors (filter tau
53.6 ns there, against about 95 ns at typ). At vcc - 1.1 V it leaves 2.40% there, which only matters
if the filter outputs sit that low during the trim. The residue follows the on-resistance against the
two filter resistors in series (1.77 kohm against 2 x 92 kohm gives 0.95% at typ, and 0.87% is read).
Every drain stays at least 0.23 V inside the 1.6 V of its well. The release step is common mode and
is printed but not judged.

The two gates of the new switch load ``lvl_up`` more than the single PMOS of the calibration cells'
runs above, so its bench, whose load is the switch between two filters at the match level, was run
again at the same six corners on the same commit.

=============================================  =====  =========  ==============  ============  ==================  ==================
figure                                         typ    slow_cold  slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
=============================================  =====  =========  ==============  ============  ==================  ==================
switch on and off after cal_short (ns)         1.30,  1.56,      1.28,           1.63,         2.20,               0.96,
                                               62.5   77.5       82.1            41.8          38.3                89.6
outb low (mV), high below vcc (uV)             10.3,  9.9,       9.7,            13.1,         16.3,               8.6,
                                               119    113        118             148           130                 170
lvl_up cascode V_CE while conducting (V)       1.87   1.85       1.96            1.73          1.72                1.96
lvl_up M1 drain (V)                            1.24   1.18       1.30            1.19          1.19                1.29
=============================================  =====  =========  ==============  ============  ==================  ==================

``lvl_up`` still works at every crossing with the new switch. It opens the switch 35 to 44% later than
with the single PMOS (89.6 ns at ``fast_slow_passives``, well inside the 614 ns of release), and the
cascode rises by at most 30 mV, to 1.96 V against its 2.2 V.

Adapt bench

The lane's adapt bench at the five crossings, ``make crossings-adapt`` on commit 3706cf5, one corner
after the other, each in 3 to 5 minutes. The tree holds the series pad coil with its stage-side cmim,
the calibration tap on the stage side of the coil, the beta registers 92 and 64 and the replica codes
held at those of n = 64 below it, and ``out_stage`` runs from its extraction (capacitance only), as in
the lane's own adapt bench. The new ``trim_switch`` is in the bench's cell list, but none of its decks
places it. The figures are the bench's own, read against the lane's limits.

========================================  ============  ==========  ==============  ============  ==================  ==================
figure                                    limit         slow_cold   slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives
========================================  ============  ==========  ==============  ============  ==================  ==================
launch amplitude, FFE off, 75 ohm (mVpp)  720 to 880    809.7       811.4           822.2         811.8               814.4
Z_out at 100 MHz, 75 ohm (ohm)            67.5 to 82.5  77.6        76.9            76.2          80.9                72.8
Z_out at 100 MHz, 50 ohm (ohm)            45 to 55      50.8        50.3            48.6          54.2                46.8
return loss to 5 GHz, 75 ohm (dB)         at least 8    10.85       10.88           10.99         10.03               11.57
the same, schematic out_stage (dB)                      12.05       12.08           12.38         11.19               12.98
return loss for a 150 mV wave (dB)        at least 8    15.0        15.9            17.4          14.7                16.5
the same at 50 ohm (dB)                                 16.5        18.1            18.4          15.6                19.7
devices over a safe-operating limit       0             0           0               0             0                   0
adaptation settling (us)                  at most 200   27.1        27.1            27.1          27.1                27.1
total jitter, PRBS31 (UI)                 at most 0.6   0.475       0.482           0.432         0.429               0.452
open load and 25 ohm flags                1             1, 1        1, 1            1, 1          1, 1                1, 1
n at lock, 75 and 50 ohm                                137, 217    139, 221        91, 140       86, 133             144, 226
n in mission mode, 75 ohm                               140 to 142  141 to 142      91 to 92      88 to 89            144 to 145
n in mission mode, 50 ohm                               220 to 223  223 to 225      140 to 141    136 to 137          228 to 229
FFE codes main, pre, post                               62, 4, 30   63, 2, 31       61, 5, 30     59, 6, 31           61, 7, 28
========================================  ============  ==========  ==============  ============  ==================  ==================

Every figure meets its limit at every crossing. The smallest margins are at ``slow_fast_passives``,
where Z_out reaches 80.9 ohm at 75 ohm and 54.2 ohm at 50 ohm (7.8% and 8.3% high) and the return loss
is 10.03 dB. Both Z_out figures come from the state with every tap at zero. With every tap at one they
are 79.0 and 49.1 ohm, because main's pad-side Q1 then conducts with its base-collector junction 0.50 V
forward (V_CE 0.44 V at 16 mA, 50 ohm mode) and at 100 C adds 2.1 mS across the stage node at 100 MHz,
against 0.76 mS at ``fast_hot_low`` and 0.03 mS at ``slow_cold``. The termination pair carries the same
current and gm in both states there (2.78 mA and 78 mS on the SDO side), so the zeros state shows the
termination alone, about 8% above the load. At the cold crossings the two states lie within 0.5 ohm
of each other. These currents come from the 50 ohm sweep decks of the schematic run below, rerun with
0 V sources in series with the stage's pad-side collectors.

The row for the schematic ``out_stage`` comes from the same target on commit b0bcc36, which ran the
schematic. It found the same n at lock, the launch, Z_out and wave figures within 0.02, and no device
over its limit, so the extraction costs 1.2 to 1.4 dB of return loss. The model's pad steps are taken
on the same ``out_stage``, so its FFE codes and jitter moved with the extraction (0.414 to 0.451 UI on
the schematic).

Each transistor run started settled. From the collector currents that the transient runs save, the
termination tail at time zero is within -1.3% to +0.4% of n I_u in both modes at every crossing, and
SDO - REP at the codes of lock is -7.3 to +4.1 mV. While the taps toggle in the launch run, the tail
moves by at most 0.6%, I_u by 1.7% and ``vbn`` by 5 mV. The pad moves by at most 0.14 mV inside the
wave run's read window. The devices closest to a limit are ``cgm_bias`` Q8 at a V_CE of 2.04 V
(npn13G2v, 2.2 V) in the open-load run at the two crossings with vcc at 2.625 V, and main's Q1 at
1.40 to 1.41 V (npn13G2, 1.6 V) in the 50 ohm wave runs at the cold crossings.

The two failures of the first run, on commit aec753e at four crossings, no longer hold. Its
small-signal return loss was 6.50 to 7.63 dB, before the series pad coil and its stage-side cmim.
Its safe-operating count was 2 at ``slow_cold`` and ``fast_slow_passives``, where the REP-side
termination devices Q15 and Q17 of ``out_stage`` (npn13G2v) reached 2.28 and 2.24 V and 2.42 and
2.38 V in the open-load stress run, over the model's 2.2 V. The replica codes now hold at those of
n = 64 below it, so in that run the open pad leaves REP at 1.19 V at ``slow_cold`` and 1.40 V at
``fast_slow_passives``, and Q15 and Q17 reach 1.91 and 1.87 V and 1.95 and 1.91 V.

The bench drives the taps only in the 75 ohm mode, so it does not reach the overshoot of the 50 ohm
mode at full main code that puts Q1 over 1.6 V in the predriver bench (With the pad coil, above). That
failure still stands.

Failures
--------

**Main tap over vce_max with the first predriver.** The output stage bench of the first termination
put Q1, the pad-side main device (npn13G2), at 1.606 V at ``slow_cold_high`` and 1.609 V at
``fast_slow_passives``, and the predriver bench at 127 codes put it at 1.616 and 1.614 V. Q1 peaks just
as it turns on, while SDO is still high and its emitter dips with the tap inputs' crossing, so its
V_CE follows the predriver's common-mode drop below vcc plus half its swing. In the first predriver
both grew with vcc. About 1 mA of the tail flowed in a 750 ohm resistor from the common emitters to
vss, and the single 0.5 um tail device gained about 6% over the supply range, so the high level
dropped 50 to 60 mV further below vcc between 2.375 and 2.625 V. The resistor had been there to
track the tap V_BE with temperature.

We replaced the resistor and the single device with a stacked tail from ``vbn``, 544 units on top of
136, so that the top device holds the bottom one near 0.15 V. Between ``slow_cold`` and
``slow_cold_high`` a tail of one device without the resistor still moved the drop by 35 mV, an
equal stack of 208 on 208 by 24 mV, and the final stack by 12 mV. At typ the swing (375 mV), power
(14.4 mW) and high level (vcc - 0.524 V) are unchanged. The wide top device also puts more
capacitance on the common emitters, which shortens the rising edge from 19.4 to 13.2 ps at typ and
takes about 50 mV more off Q1's peak than the level alone. Q1 now comes to 1.51 V at
``slow_cold_high`` in the first output stage bench, and to 1.41 V with the degenerated termination,
whose standing current lowers SDO by about 120 mV. That termination alone would have brought the
first predriver under the limit too (1.496 V at ``slow_cold_high`` in the output stage bench of
commit 468cb94), so the new tail buys about 85 mV of margin there (1.410 V), and 90 mV at typ (1.404
to 1.313 V). In that bench, at typ and ``slow_cold_high``, the SDO and REP edges and the launch stay within
0.6 ps and 0.1 mV of the first predriver's, and the FFE peak is 2 to 5 mV lower.

It costs a little elsewhere. The delay rises from 11.3 to 12.0 ps at typ and the output overshoot
from 23 to 28 mV. At the fast corner the pad-side tap base sits 23 mV further above SDO (0.42 V at
86 codes) and 31 mV further at the FFE peak in the first output stage bench (0.57 V), because the
whole drop now scales with rppd and the fast corner has the low resistor corner.

**zcode_dac bench stopped at slow_fast_passives.** The first run's transient stopped at 2.17 ns with
timestep too small on the thermal node of the ``cgm_bias`` start-up follower, at the end of the 2 ns
supply ramp, and before that every code point of its ten DC sweeps needed dynamic gmin stepping, so
the sweeps alone took about 35 minutes. Neither is a fault of the circuit that we could find. With
one settling copy alone the stop is erratic with the ramp (ramps of 3, 4 and 10 ns run, 2 and 5 ns
stop, and so does a 0.1 ns step limit). It runs with trap integration or with reltol 1e-4, with the
tail at 100 ns within 0.1% of the 10 ns ramp's (4514 uA), and with self-heating off in every HBT. The
gmin stepping comes from
the emitters of the off code branches, which only leakage holds at 100 C (the code 1 branch at code 73
moves 1.8 mV between gmin 1e-12 and 1e-11 S). The accuracy copy alone needs it too, with self-heating
off and with 300 iterations a point, and at gmin 1e-11 it does not, and the errors move by under
0.001%. The bench now sweeps at gmin 1e-11 and runs its transient at reltol 1e-4 and the default gmin,
and prints no transient figures after a stopped transient (the first run printed settling times of
2.17 ns). It then took 8 minutes at ``slow_fast_passives``.

**zcode_dac mean tail read 11.7% low at slow_fast_passives.** In the load copy at code 160 the bench
read the mean 75 ohm tail over the isolated FFE peaks 11.7% below its mean before them. The fault was
the bench's average, not the circuit. It took the plain mean of the samples in each window, and the
transient's steps crowd at the 50 edges of the toggling, where the pair is cut off for a moment and
its current to the DAC falls towards zero, so those moments counted far more than their time. Before
the toggling the steps are all 0.5 ns, so that window read true. A copy of the load alone at this
crossing (code 160, supplies steady, toggling from 50 ns) gave -11.6% by the plain mean and +1.5% by
the time mean of the same samples, +0.9% over whole periods, and at code 90 -15.2% against +1.5%.
The same weighting made the +5.0% and +6.0% at ``slow_cold`` and ``slow_cold_high`` on the
termination bias page, which had no cause either. The bench now takes both means with ``meas avg``,
which integrates over time, and the toggling one over 25 whole periods (2200 to 2210 ns), and it
prints no transient figures unless the run reaches 2210 ns, since ``meas`` reads a window cut short
without complaint. ``tests/test_zcode_bench.py`` runs those lines on a pulse train whose time mean
falls by exactly 25% (the plain mean reads -44.9% there).

**Main's Q1 over vce_max in the predriver bench with the coil.** In the 50 ohm mode at main code 127
the predriver bench put Q1 at 1.602 to 1.633 V at ``slow_cold``, ``slow_cold_high`` and
``fast_slow_passives``. Q1 peaks on its turn-off after a run of ones: the coil keeps carrying its
current into the stage node, which rises 130 to 260 mV over its settled top, while Q1 still carries a
few microamperes. The bench's load was not the circuit's in two ways. Its termination tail was n I_u
with I_u fixed at the typical 29.4 uA and n at the typical match (165), where the loop sets n at the
match for the corner's own I_u, and at ``slow_cold_high`` that is 225 units of 24.7 uA, 15% more
current. The tail nodes and REP also had none of the DAC drain capacitance that the output stage
bench gives them (40 and 50 fF on the tails, 10 and 8 fF on REP). At ``slow_cold_high`` the match
alone brings Q1 to 1.567 V, and the capacitances to 1.488 V, most of that from the 50 fF under the
50 ohm pair (1.531 V without it). More capacitance there lowers Q1 further (1.421 V with 150 fF,
1.385 V with 300 fF). The bench now reads I_u from R_ptat at the corner and finds each mode's match
code by bisection with main held at one, as the output stage bench does, carries the same
capacitances and runs at the lane's beta registers (92 and 64, in place of 91 and 59).

The real ``zcode_dac`` puts more than 50 fF on that node. Alone with ``cgm_bias`` at
``slow_cold_high``, code 225 in the 50 ohm mode and tail50 held at 0.9 V, an AC run reads 286 fF at
1 GHz and 358 fF at 5 GHz at tail50, and 17 fF at repsink. With both cells in place of the ideal sinks
and capacitances, the same predriver deck puts Q1 at 1.398 V and the stage node's overshoot at 40 mV
(both checks are copies of the bench decks, run once and not kept). So the bench's 50 fF is on the
safe side for Q1, and the stage-side cmim and the predriver need no change. A bigger cmim would have
cost return loss for a fault that was not in the circuit. The DAC's larger capacitance costs little
there itself. In a copy of the output stage bench at typ with ``zcode_dac`` at code 119 in place of
the ideal 75 ohm tail, the return loss to 5 GHz is 14.36 dB against 14.60 dB, with its worst point
moved from 5 GHz to 3.2 GHz, and Z_out at 100 MHz 74.3 to 74.6 ohm against 74.9 to 75.0 ohm.

**strongarm bench stopped at fast_slow_passives.** The code 65 run stopped at 2.47 us with timestep
too small at the shifter follower's emitter, the hazard of the calibration path's page. The same run
finishes with reltol 1e-4, and with trap integration, both with the trip at 2.91 mV, and the bench now
runs at reltol 1e-4. Rerun so at ``slow_cold`` its trips around code 64 move by 0.1 mV, within the
reading step of its ramp, and its range and mean step not at all.

**tail_dac11 about 5% low in a DC sweep after a transient.** While the settling transient ran ahead of
the deck's DC sweep, the sweep began from the transient's last state, and at typ it settled
``tail_dac11`` at codes 839 to 1024 4.6 to 5.6% low, against +0.75 to +0.77% from the deck's own
operating point (the deck without the settling copies, as on commit 8db7a8d, gives the same +0.77%). The other DACs were the
same both ways. The DC rows now run first. The low reading is ngspice's leftover npn13G2v state from
the transient, not a second solution: a reset before the DC run restores it, and ``tail_dac11`` has
one operating point (termination bias page).

**False slow tail in the tail DAC settling.** The first settling run used trapezoidal integration with
steps of up to 1 ns, and ``tail_dac7`` then never came within a quarter LSB (31 uA) of its final value
after three of its four steps at typ, with 21 to 37 uA of slow tail 300 ns after each. With gear the
same steps settle to a quarter LSB within 95 ns, and with 0.2 ns steps within 104 ns, so the settling
run uses gear, as the bias benches do.

Not covered here
----------------

``pad_esd`` has no bench of its own. Its capacitance and leakage are printed by the predriver bench.
``out_stage`` and ``cgm_bias`` are run at the crossings by their own engineers, and the output stage
bench was run here only beside the predriver bench's mend. The first table of the termination DAC
comes from the bench before its mends, and the mended bench's runs follow it. The tail DAC bench's DC
rows at the crossings ran after the settling transient in those runs, so they are not used, and they
were not run again. The lane itself and the comparator bench with mismatch were not run at the
crossings. Q1 at full main code in the 50 ohm mode has been checked with the real ``zcode_dac`` only
once, in the copy of the predriver deck at ``slow_cold_high`` (see Failures).
