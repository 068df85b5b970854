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
predriver     swing near 350 mV, no conducting HBT over its limit here or in the main tap it drives,
              MOS drains under 1.6 V
============  =====================================================================================

Results
-------

Every block works and meets its limits at all five crossings. The one failure met on the way was the
main tap's pad-side device over vce_max at ``slow_cold_high`` and ``fast_slow_passives``, which the
new predriver mends (see Failures).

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

Not covered here
----------------

``pad_esd`` has no bench of its own. Its capacitance and leakage are printed by the predriver bench.
The tail DAC bench was being changed while these runs were made, so it was not run, and
``out_stage``, ``zcode_dac``, ``cgm_bias`` and the calibration path are run at the crossings by their
own engineers.
