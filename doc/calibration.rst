Calibration path
================

The calibration path tells the logic whether the averaged pad is above the averaged replica. SDO and REP
each pass through an RC low-pass filter, then through matched level shifters into a clocked StrongARM
comparator, whose decision a latch holds until the next clock. While the logic trims the comparator's
offset, a switch shorts the two filter outputs, so the mismatch of the shifters is trimmed together with
the comparator's own.

The comparator output q is 1 when the filtered SDO is above the filtered REP, which asks the loop for a
larger n. The comparator is clocked at 156.25/8 MHz (51.2 ns) and its output goes to the logic's
two-flop synchroniser.

Cells and ports
---------------

===========  ================================================================================
cell         ports, in netlist order
===========  ================================================================================
cal_path     sdo rep clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal_short q vcc vdd vss
lp_filter    in out vss
lvl_shift    in out vcc vdd vss
trim_switch  a b enb
lvl_up       in outb vcc vdd vss
strongarm    inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss
===========  ================================================================================

``cal_path`` is the SPICE level in ``spice/cal_path.spice``. Its clock, trim bits and ``cal_short`` are
vdd-level logic inputs, and q is a vdd-level output. ``lvl_up`` is inverting: its output ``outb`` sits
at vcc while ``in`` is low and drops to near 0 V while ``in`` is high, which turns the switch on.

Filter
------

Each filter is one rhigh resistor of about 92 kohm and a 1.03 pF cmim capacitor, so tau is about 95 ns
at typ. The tap at the pad is the head of the resistor and costs SDO about 1.5 fF, plus the 1 fF route
that ``cal_path`` adds. rhigh has a large negative temperature coefficient, so the longest tau is at the
slow corner at 0 C (slow_cold), where it stays under 140 ns.

The shifter's follower draws its base current through the filter resistor, which drops 2 to 12 mV over
the corners, equally on both sides. Only the difference between the two sides shows up as offset, and
the trim does not see it, because the short sits after the resistors. We estimate it at 0.1 to 0.3 mV
from a few percent of mismatch in beta and in rhigh. No run separates it.

Level shifter
-------------

The filtered voltage (vcc - 1.1 V to vcc - 0.1 V) drives the base of an npn13G2v follower, and three
rppd resistors from the emitter, from vdd and to ground set the output:

    out = 0.48 V_E + 0.29 vdd + 0.064 V_ladder

where V_ladder is the comparator's trim ladder voltage (vdd/2 at no trim). The comparator thus sees
about 6 kohm. For example, at typ with SDO at vcc - 0.93 V = 1.57 V, the emitter sits near 0.77 V and
the output at 0.79 V. The small-signal gain is about 0.45, and the output stays inside 0.6 to 0.9 V at
the match level at every corner. Over the whole input range it spans 0.68 to 1.24 V. Note that the
comparator benches run only near the match level.

The three divider resistors are 2 um wide to hold the gain ratio between the two shifters to about
0.15%. What is left of their mismatch, and the follower's V_BE mismatch, is trimmed at the level present
during the search. The ratio error scales with the level, so a trim done at one level and used at
another leaves that error times the level change.

Comparator and trim
-------------------

The StrongARM is the usual one: an 8/0.5 um input pair on a clocked tail, cross-coupled NMOS and PMOS,
and four precharge devices. Clock high evaluates and clock low precharges. Each input carries a 0.66 pF
cmim capacitor, because without it the inputs dip by about 280 mV when the tail opens and the decision
follows that kickback. Two inverters on each of op and on give both the same load whatever the NAND
latch holds, and the latch keeps q between clocks.

The trim is two R-2R ladders of 20 kohm units, each driven by inverters from the trim bits and coupled
into one comparator input through 73 kohm, so that each ladder takes a 0.064 share of its input node.
The inp ladder gets the inverted bits and ends in vdd, the inn ladder gets the bits and ends in ground.
With code c the ladders then stand at (128 - c) vdd/128 and c vdd/128, so the trim is offset binary,
code 64 trims nothing, and a higher code subtracts from the input:

    q = 1 when V(sdo) - V(rep) + V_os - k (c - 64) > 0

where k is about 2.8 mV at the pad. The end legs have dummy drivers, and the series resistors are longer
by half a driver's resistance, so the ladder holds its ratios with the drivers in the legs. Pull-up and
pull-down resistance of the drivers are matched by their 2/6 um sizes. Before that, the step from code
63 to 64 was 1.7 mV against 2.7 mV for the others.

Short during trim
-----------------

The short is two thick-oxide PMOS in series, joined at their drains. Each has its own n-well, tied to
its outer terminal (a for M1, b for M2), so no junction sees more than about the difference between the
two filter outputs while the short is open, and almost nothing while it is closed. A single PMOS with
its well on vcc had its drain junction at vcc minus the filter level, which in the lane reached 1.7 V
after the operating point, above the model's 1.6 V. An NMOS half would see up to 2.5 V from drain to
bulk and would hardly conduct at these levels anyway.

With no body effect the devices conduct better at the low end of the range than the single PMOS did.
At 12/0.45 um each, the pair has 1.77 kohm at the match level at typ, 2.58 kohm at the slow corner and
3.14 kohm at vcc - 1.1 V there. The two sides carry the
same devices, so the filters see the same load. When the short opens, the gates' charge moves both
filter outputs by 11 to 18 mV in common mode.

Below about 0.7 V the pair does not conduct, and the gate swing then couples into the floating drains.
With both inputs at 0.6 V the drains reach 1.21 V from their wells at typ and 1.36 V at the fast
corner as the short closes and opens. Filter outputs stay above vcc - 1.1 V in normal operation, so
this only arises from a short toggled far outside the range.

The gate must swing over the full 2.5 V, which no MOS of the kit can take from drain to bulk, so
``lvl_up`` uses HBTs and resistors. A thin-oxide NMOS pulls down through an npn13G2v cascode whose base
sits at 0.55 vcc and whose emitter is held near vdd while the NMOS is off, so the cascode never conducts
above 2.2 V and outb falls below 1 V in a few nanoseconds. A second npn13G2v, whose base follows ``in``
through 100 ns of RC, then takes outb to about 10 mV. A 1 Mohm rhigh pulls outb back to vcc when ``in``
falls. The switch closes within 2.2 ns and opens within 70 ns of ``cal_short``.

Note that the short only equalises the shifter inputs when SDO and REP are near each other. With a
difference dV between them, a current dV / (2 x 92 kohm) flows through the switch and leaves about 1% of
dV between the shifter inputs at typ (about 1.4% at the slow corner). The search therefore wants the pad
and the replica near balance, within about 100 mV for a 1 mV error.

Trim search
-----------

The logic's ``trim_sar`` asserts ``cal_short``, waits 128 word clocks (819 ns) for the short to settle,
and then decides one bit a trial from the MSB, 25 word clocks a trial. It keeps a bit while q stays 1.
The search thus ends on the largest code whose trip point is still below zero, and the residual offset
lies between zero and one step on the side where q reads 0, up to about 2.8 mV at the pad rather than
half a step.

Comparator bench
----------------

``python3 -m txlane.comparator`` runs ``cal_path`` from one DC level near the match (vcc - 0.93 V on
both sdo and rep) with the logic in Icarus through ngspice's d_cosim. The Verilog in
``benches/comparator/comparator_bench.sv`` makes the word clock, divides it by 8 for the comparator
clock, synchronises q in two flops as ``tx_logic`` does, and runs ``rtl/trim_sar.sv``. The run has three
parts:

#. With trim 64 from reset, x = V(sdo) - V(rep) ramps from -100 mV to +100 mV over 2.5168 us and back.
#. The logic runs the search with sdo and rep at the same level.
#. After the short opens and a 0.6 us lead, x ramps from -13.45 mV to +13.45 mV over 3.36 us and back,
   16 comparator clocks short of +/-20 mV at each end, so the clock samples the same values of x as a
   +/-20 mV ramp would.

On each ramp pair the trip is the mean of the x at which q rises on the way up and falls on the way
down, so the filter lag cancels. x moves by 4.1 mV a comparator clock on the first pair and by 0.41 mV on
the second, so the untrimmed trip is read to about 2 mV and the trimmed one to about 0.2 mV. The first
ramp is 97 comparator clocks shorter than 5 us, so the search and the second pair keep their clock
phase. The transient sets xtrtol=7, because ngspice otherwise cuts trtol to 1 in a deck with XSPICE
devices. The bench
prints ``offset_mv`` and ``offset_untrimmed_mv`` as magnitudes, and ``trim_code``. A run fails when the
search does not finish, when ``cal_short`` is still high during the second ramp pair, or when q does not
change on a ramp. Under signoff the bench takes its corner header and cell netlist from
``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST``, and by hand from ``--header`` and ``--netlist``. When
ngspice stops with "timestep too small" (see below), the bench runs the same sample again with trap
integration, then with gear and reltol 1e-4, then with gear, abstol 1e-11 and chgtol 1e-13, and says so
on stderr. The circuit and its mismatch stay the same.

Results
-------

All figures are from schematic simulations (transistors with the kit's junction areas and our wire
loads). The block benches are in ``benches/blocks`` and are run with ``make bench BENCH=NAME CORNER=C``.

Block benches at the three corners:

==============================================================  ================  ================  ================  ===========
figure                                                          typ               slow              fast              bench
==============================================================  ================  ================  ================  ===========
filter tau (ns)                                                 95.3              108.1             68.6              lp_filter
filter capacitance at the tap, 5 GHz (fF)                       1.52              1.52              1.52              lp_filter
shifter gain at the match level (vcc - 0.93 V)                  0.452             0.444             0.458             lvl_shift
shifter gain from vcc - 1.1 V to vcc - 0.1 V                    0.439 to 0.469    0.427 to 0.466    0.449 to 0.470    lvl_shift
shifter output at vcc - 1.1, vcc - 0.93, vcc - 0.1 V (V)        0.71, 0.79, 1.17  0.68, 0.75, 1.13  0.78, 0.86, 1.24  lvl_shift
trip at the pad at trim code 0 and 127 (mV)                     -181.2, +172.1    -177.1, +167.0    -185.3, +178.3    strongarm
trim step 63 to 64 and 64 to 65 (mV)                            2.69, 2.80        2.28, 3.00        2.90, 2.69        strongarm
mean trim step over the 127 codes (mV)                          2.78              2.71              2.86              strongarm
switch resistance at vcc - 1.1, vcc - 0.93, vcc - 0.1 V (kohm)  2.10, 1.77, 1.12  3.14, 2.58, 1.62  1.53, 1.32, 0.86  trim_switch
switch drain to well, inputs at 0.6 V and 1 V apart (V)         1.21, 1.03        1.01, 1.08        1.36, 0.96        trim_switch
switch on and off after cal_short (ns)                          1.30, 63          2.13, 69          0.97, 50          lvl_up
highest V_CE of the lvl_up cascode while conducting (V)         1.87              1.72              1.97              lvl_up
==============================================================  ================  ================  ================  ===========

Filter tau is 137.6 ns at slow_cold, where the switch has 2.82, 2.23 and 1.35 kohm at the three levels.
At slow_cold_high the lvl_up cascode reaches 1.94 V (with the single PMOS switch as its load), and its
thin-oxide NMOS sees at most 1.30 V at any of the four corners run. The strongarm bench drives the
shifter inputs directly, which is the same as the pad at DC, and its trips are the means of an up and a
down ramp.

Comparator bench at typ with mismatch (one sample a seed):

====  ==============  ===============  =========  ===========
seed  untrimmed (mV)  after trim (mV)  trim code  integration
====  ==============  ===============  =========  ===========
1     3.74            2.12             62         gear
2     24.93           2.53             72         trap
3     16.03           0.48             58         gear, abstol
4     25.25           0.07             55         gear
5     8.54            0.68             67         gear
6     10.91           0.68             60         trap
7     13.98           2.32             58         gear
8     2.72            0.28             63         gear
9     16.03           1.09             58         gear
10    2.40            2.32             64         gear
11    15.71           1.71             69         gear
12    6.50            0.69             66         gear
13    31.07           0.28             75         gear
14    2.40            0.13             65         gear
15    12.64           1.91             68         gear
16    3.74            2.32             62         gear
17    7.84            2.32             60         gear
18    56.99           2.32             43         gear
19    10.59           1.91             67         gear
20    9.57            1.30             67         gear
====  ==============  ===============  =========  ===========

The 20 samples give at most 2.53 mV after trim (mean 1.37 mV) against the specification's 12 mV and our
own 4 mV, from up to 57.0 mV untrimmed. All trimmed trips but one lie below zero, as the search
predicts, and that one (seed 14, +0.13 mV) is within the 0.2 mV reading. Seed 3 stopped with timestep
too small with gear, trap and a tighter reltol (twice in the lvl_up cascode, once with no device named)
and ran with gear and abstol 1e-11. The samples come from our own copy of signoff's corner header with
the kit's mismatch libraries and seeds 1 to 20. signoff draws its own seeds.

The table was made with the single PMOS switch. With the series pair, two samples of signoff's own
draw at typ went from 4.45 and 15.01 mV untrimmed to 1.71 mV after trim, at codes 58 and 65.

Simulation hazards
------------------

ngspice stopped with "timestep too small" in the kit's npn13G2v, with a step of 2.5e-21 s, in 6 of the
first 14 comparator mismatch runs. Each stop in that bench fell at an edge of the comparator clock as it
reaches the analog side, and the device named was one that has nothing to do with that edge: the
shifter's follower, or an HBT of ``lvl_up`` that was off. Moving the run a little (trap in place of gear
integration, a tighter reltol, slower bridge edges) let the samples we tried through, which is no fix.
Three changes went into the cells:

- the follower and the two HBTs of ``lvl_up`` run with the model's self-heating off (``selft=0``
  after the model name), since they dissipate 0.1 mW or less;
- the bottom switch of ``lvl_up`` is a thin-oxide NMOS in place of an HBT, which had stopped the
  lvl_up bench at the slow corner;
- the emitter of the ``lvl_up`` cascode is held near vdd through 200 kohm while the switch is off, in
  place of floating on leakage.

After these changes 3 of the 20 samples still stopped with gear integration, again at clock edges. Seeds
2 and 6 then ran with trap, and seed 3 only with the fourth setting (gear with abstol 1e-11 and chgtol
1e-13). So the hazard is smaller but not gone, and a sample that stops in all four settings fails. Every
bench of these cells runs with gear integration first. Device noise is silent in a transient run, so no
figure here includes the comparator's noise.
