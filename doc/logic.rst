Logic
=====

The lane's logic is synthesisable SystemVerilog in ``rtl/``, with ``tx_logic`` as its top. It feeds
the serialiser with 32-bit half-words, holds the registers, clocks the comparator and runs the
training sequencer that sets the termination code n, the comparator trim and the replica codes.
Everything runs on the 156.25 MHz word clock ``clk`` except the gearbox's output side, which runs on
the 312.5 MHz bus clock ``clk_bus``.

==================  ==========================================================================
module              what it does
==================  ==========================================================================
``tx_logic``        top: reset synchronisers, data source, comparator clock and synchroniser,
                    ones window, tap codes
``gearbox``         64:32, low half-word first
``prbs_gen``        64-bit parallel PRBS7 and PRBS31
``lane_regs``       registers
``train_seq``       training and tracking of n, flags
``trim_sar``        comparator offset trim by SAR
``replica_code``    one replica tail code, by restoring division
==================  ==========================================================================

Data path
---------

The data source is the ``word`` input, PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), chosen in
the control register. While training, the source is replaced by all ones. Bit i of a word leaves the
pad in UI i: ``d[j]`` carries bit j in the first bus cycle after the word is taken and bit 32 + j in
the second (``doc/blocks.rst`` has the serialiser's side). Both PRBS registers start from all ones and
follow ``txlane/prbs.py`` bit for bit, so word bit 0 of the first PRBS7 word is the first bit that
``prbs(7, ...)`` returns.

The two clocks must rise together. The gearbox passes a toggle from the word domain to tell the bus
side which half is due, so the path from ``word_q`` to ``d`` is a half-word-period path (3.2 ns),
launched on ``clk`` and caught on the next ``clk_bus`` edge. ``rst_n`` is asserted asynchronously and
released through two flops in each domain.

Training
--------

Training starts after reset, after any write that changes the cable or the FFE-off bit, and after a
1 is written to the retrain bit. It runs with static ones and FFE off at the mode's main code (86 for
75 ohm, 127 for 50 ohm), and goes through these steps:

1. Comparator trim. ``trim_sar`` raises ``cal_short``, waits 128 clocks for the shorted filters, and
   then sets the trim bits from the MSB, starting at 64. Each trial waits 24 clocks and keeps its bit
   when ``cmp`` is still 1, because a higher code subtracts from the comparator's input.
2. Release. ``cal_short`` falls and the sequencer waits ``settle`` comparator periods.
3. Search. n is found by SAR over its 8 bits from 128. Each trial waits ``settle`` periods and then
   takes 16 decisions, and the bit is kept when more than 8 of them are 1 (SDO above REP, so n must
   rise).
4. Tracking. Every majority of 8 decisions is one tracking decision: up on 5 or more ones, down on 3
   or fewer, none on a tie. n steps by one code on each up or down.

A comparator period is 8 clocks (51.2 ns). ``cmp_clk`` is bit 2 of a free-running divider, so the
comparator decides on its rising edge, and ``cmp`` passes two flops before use. The sequencer reads the
synchronised decision once a period, four clocks after the edge that made it.

Every tracking decision checks the rail rule first. n is at the open rail when it is below the mode's
replica floor (64 at 75 ohm, 96 at 50 ohm, see Replica codes) and at the low rail at 255. When n has
been at a rail for 16 decisions in a row, OPEN (open rail) or LOW (at 255) is raised and lock falls.
Otherwise the lock rule is checked: lock rises when n is off both rails, that is at or above the floor
and below 255, and the last 32 decisions hold at least one up and one down. Decisions taken at a rail
clear this history, because with an open load the history fills with downs, and when the cable is put
back the first ups over the floor would otherwise satisfy the rule at once. OPEN and LOW fall when n
leaves the rail, and lock stays until a rail flag or a retrain. TIMEOUT rises when lock has not
risen 150 us after training started, and stays until the next training.

With the default ``settle`` of 12 periods, training takes about 27 us from reset to lock: 1.8 us of
trim, 0.7 us of release, 11.5 us of search (8 trials of 28 periods) and 13.1 us of tracking (the 32
decisions that the lock rule needs).

Mission mode
------------

At the first lock the lane leaves training. The tap codes change to the cable's FFE registers (or
stay at the FFE-off codes when FFE is off), the chosen data goes out, and tracking waits ``settle``
periods before it counts decisions again.

In mission mode each tracking decision is weighted by the running disparity of the words in the
filter's window. The window is a first-order average of each word's disparity (2 x ones - 64) over
about 16 words, close to the filter's 100 ns. Its ones fraction sets a weight of 0 to 16, and a
decision adds or takes its weight from an accumulator. n steps when the accumulator reaches 16, and
keeps the remainder. In training the weight is always 16, so every decision steps. At 50% ones two
decisions in the same direction make a step, and a plain up-down dither no longer moves n. Below 25%
ones the comparator sees mostly its own offset, so those decisions are dropped before the vote.

Replica codes
-------------

Each replica tail gets round(8 c (n0 / m + beta)) for its tap code c, with n0 = 56, beta = code / 128
of the mode's beta register and m = max(n, floor). The floor is 64 in the 75 ohm mode and 96 in the
50 ohm mode. That is floor((c (7168 + beta m) + 8 m) / 16 / m), so halves round up, and a code
of c = 0 gives 0. Both products are made by shift and add and the quotient by long division, one bit a
clock, to keep every adder within 17 bits at the word clock. A pass takes
28 clocks and starts again at once, and a change of m, beta or the tap code restarts it, so the codes
follow within 30 clocks (192 ns). Note that Python's ``round`` rounds halves to even, and that
``floor(x + 0.5)`` in floating point misses exact halves such as 26.5, so a comparison with the RTL
should use the integer form above (``txlane.deck.replica_code``).

The floor is there for an open pad. Training then walks n to 0, and without the floor the codes would
rise to 2047 and pull REP down far enough to put the REP-side termination devices (Q15, Q17) over the
2.2 V V_CE of npn13G2v. With the floor REP stays near its level at the floor. The 50 ohm mode needs the
higher floor because its main code of 127 gives it the larger replica current. At 64 its main replica
code of 1357 put Q17 at 2.22 V at ``fast_slow_passives``, and at 96 the code is 1061 and Q17 stays at
1.91 V (Output stage, Replica). The lowest match codes at the lane's three corners are 87 at 75 ohm
(adapt bench) and 132 at 50 ohm (output stage bench), both at fast, so no matched load sees either
floor, and the largest code is 1897, within 11 bits.

Below the floor REP no longer follows n, and the loop finds at most a false balance there. A load too
large to match at the floor, above R_rep (56 / floor + beta) / 4 - R_c with the coil's R_c of about
1.3 ohm, is not terminated. That limit is 98 ohm at typ and about 88 ohm with rppd at its fast corner
in the 75 ohm mode, and 66 ohm and 60 ohm in the 50 ohm mode, so both floors leave the same headroom over the cable and a 75 ohm cable in the
50 ohm mode is beyond it. A band a few ohm wide above the limit settles at a low n, where REP's standing
7 I_u outweighs the pad's share of the tail, and larger loads run n to 0. Since n below the floor counts
as the open rail, every such load raises OPEN and TIMEOUT and never locks. On the model at typ, 100 ohm
in the 75 ohm mode ends at n = 40 and 67 ohm in the 50 ohm mode at n = 75, both flagged. An open pad
keeps SDO well below REP (0.77 V against 1.41 V at typ), so n still runs to 0.

The search is not held to the floor, and its second trial is 64. In the model, a load with its match
at or above the floor keeps SDO above REP at every n below the match, so a trial below the floor keeps
its bit as one above it would, and the search ends at the match. Only a load beyond the reach ends the
search below the floor. The rail rule runs in tracking only.

For example, at 75 ohm with n = 108, beta 92 and main 86 in training: 8 x 86 x (56/108 + 92/128) =
851.3, so ``rep_main`` is 851. On an open pad, at n = 0, it is 8 x 86 x (56/64 + 92/128) = 1096.5,
so 1097, and in the 50 ohm mode (main 127, beta 64) 8 x 127 x (56/96 + 64/128) = 1100.7, so 1101.

Registers
---------

Registers are 32 bits wide, written with ``reg_write`` and read on ``reg_read_data`` one clock after
``reg_address`` is set.

=======  ========  ======================================================================  ====================
address  name      fields                                                                  reset
=======  ========  ======================================================================  ====================
0        CONTROL   [0] cable (1 = 50 ohm), [1] FFE off, [3:2] source (0 word, 1 PRBS7,     0
                   2 PRBS31), [8] retrain (write 1, reads 0)
1        FFE75     [6:0] main, [12:8] pre, [21:16] post                                     59, 6, 31
2        FFE50     [6:0] main, [12:8] pre, [21:16] post                                     98, 0, 46
3        BETA      [6:0] beta at 75 ohm, [14:8] beta at 50 ohm                              92, 64
4        LOOP      [5:0] settle (comparator periods), [8] mission tracking on              12, on
5        STATUS    [0] OPEN, [1] LOW, [2] LOCK, [3] TIMEOUT, [4] training, [15:8] n,        read only
                   [22:16] trim
6        REPLICA   [10:0] main replica code, [26:16] pre replica code                      read only
7        REPPOST   [10:0] post replica code                                                read only
=======  ========  ======================================================================  ====================

FFE75 resets to main 59, pre 6, post 31, which is also the value to write for the 75 ohm cable. A chip
does not know its corner, so this one set must hold the far-end eye at every corner, and the lane bench
runs it at typ, slow and fast: 106.3, 102.8 and 103.9 mV of eye height and 0.83, 0.84 and 0.83 UI of
width (CI run of commit 8cb581c, schematic with the extracted output stage). Both resets fill the stack's peak, 12.0 mA at 75 ohm and 18.0 mA at 50 ohm. FFE50's reset has
not been judged by a lane run, because the specification's eye rows name the 75 ohm cable.

Ports
-----

=============================================================  ===  ===============================================
port                                                           dir  meaning
=============================================================  ===  ===============================================
``clk``                                                        in   156.25 MHz word clock
``clk_bus``                                                    in   312.5 MHz bus clock, rising with ``clk``
``rst_n``                                                      in   asynchronous reset, active low
``word[63:0]``                                                 in   data word, bit 0 first
``reg_write``, ``reg_address[2:0]``, ``reg_write_data[31:0]``  in   register write and address
``reg_read_data[31:0]``                                        out  register read data
``cmp``                                                        in   comparator output, asynchronous
``d[31:0]``                                                    out  bus to ``ser32to8``, on ``clk_bus``
``cmp_clk``                                                    out  comparator clock, 156.25/8 MHz
``cal_short``, ``trim[6:0]``                                   out  to ``cal_path``
``n[7:0]``, ``mode``, ``beta[6:0]``                            out  to ``zcode_dac`` (``mode`` high selects 50 ohm)
``tap_main[6:0]``, ``tap_pre[4:0]``, ``tap_post[5:0]``         out  tap DAC codes
``rep_main[10:0]``, ``rep_pre[10:0]``, ``rep_post[10:0]``      out  replica DAC codes
``open_load``, ``low_load``, ``lock``, ``timeout``             out  status flags
``training``                                                   out  high from reset to the first lock
=============================================================  ===  ===============================================

Timing
------

Two clocks are defined: ``clk`` at 6.4 ns and ``clk_bus`` at 3.2 ns, from one source and rising
together. ``cmp`` and ``rst_n`` are asynchronous and each enters through its own two flops, so timing
paths from these two ports have no hold check and a 1 ns bound to the first flop. Every other path is a single cycle of its clock, and the one
crossing (``word_q`` to ``d``) is timed from ``clk`` to the next ``clk_bus`` edge. No adder in the
word-clock logic is wider than 17 bits, and the slow steps (products, division, the tracking
decision) are spread over several clocks.

The routed figures are in Place and route.

Place and route
---------------

The logic is placed and routed by the kit's stock OpenROAD-flow-scripts (platform ``ihp-sg13g2``)
with ``python3 flow/run.py`` from the project's root. The script copies ``flow/`` and ``rtl/`` into
``build/flow/design``, runs the flow's Makefile with its work folder in ``build/flow/work``, and then
times the routed design in an openroad session of its own at each corner. It prints the figures below
as ``name = number`` and exits non-zero when a step fails or a figure cannot be read. ``NUM_CORES``
sets the flow's threads (2 by default). The flow's ``make lvs`` fails as installed, so the script does
not run it.

====================  =====================================================================
file                  contents
====================  =====================================================================
``config.mk``         flow settings: corners, floorplan, clock tree, routing and fill
``tx_logic.sdc``      clocks, derate and port budgets, read at every step of the flow
``post_cts.tcl``      timing repair once the tree is built
``make_tracks.tcl``   routing tracks on the cells' grid (0.48 um in x, 0.42 um in y)
``fastroute.tcl``     global routing layers, with 30% of each layer's tracks held back
``read_timing.tcl``   extraction and the final slacks at one corner
``run.py``            the script, with its tests in ``test_run.py``
====================  =====================================================================

The SDC defines ``clk`` (6.4 ns) and ``clk_bus`` (3.2 ns) on their ports, and ``cmp_clk`` as a clock
generated from ``clk`` divided by 8 on the ``cmp_clk`` port. ``cmp_clk`` clocks nothing inside the
logic, so its port is no data endpoint and has no output delay. Once the tree is built, every port
budget counts from the mean clock arrival at the registers of its clock. The flow skips its own
repair after the tree, and ``post_cts.tcl`` reads the SDC again with the tree built and then repairs
timing.

=====================================================  =============  ============  ============
ports                                                  clock          max (ns)      min (ns)
=====================================================  =============  ============  ============
``word``, ``reg_write``, ``reg_address``,              ``clk``        input 1.92    input 0.1
``reg_write_data``
tap and replica codes, ``n``, ``mode``, ``beta``,      ``clk``        output 1.92   output 0.0
``trim``, ``cal_short``, flags, ``reg_read_data``
``d``                                                  ``clk_bus``    output 0.8    output -0.1
``cmp``, ``rst_n``                                     none           1.0 to the    no hold check
                                                                      first flop
=====================================================  =============  ============  ============

The host's side of the word and register buses gets 30% of the word period. The serialiser's first
CMOS stages get 0.8 ns for setup and wiring, and 0.1 ns of hold. ``cmp`` and ``rst_n`` each enter
through two flops of their own, and a bound of 1 ns keeps the wire to the first one short. The clock
uncertainty is 0.1 ns at setup and 0.05 ns at hold, and inputs are driven by ``sg13g2_buf_4`` and
outputs loaded with 10 fF.

The SDC sets a derate of 0.95 early and 1.05 late on cells and nets. The flow reads the SDC at each
step and writes it out with the derate, so the derate binds in every repair and in the flow's final
report. The script checks that the flow's final SDC still sets it, and reads it back in each of its
own timing sessions, where the latest and earliest arrivals at the worst register-to-register
endpoints must move by the full 5% when the derate is taken away.

The flow repairs both corners at once (``CORNERS = slow fast``) with 0.05 ns of setup and hold
margin. The final timing loads one corner at a time, with the flow's own OpenRCX extraction scaled
10% up in R and C at the slow corner (1.08 V, 125 C) and 10% down at the fast corner (1.32 V,
-40 C). The platform's extraction rules hold one model, so the 10% is our own allowance.

Results of ``python3 flow/run.py`` at commit 1250800, run through ``signoff sim`` as a command bench on
2 cores in 20.4 minutes, of which detailed routing took 14.4. An earlier run of the same flow gave the
same figures.

=============================================  ===============================================
figure                                         value
=============================================  ===============================================
setup slack, slow                              0.428 ns (``phase_word`` to ``d[30]``, the
                                               half-word crossing)
hold slack, slow                               0.246 ns
setup slack, fast                              0.814 ns
hold slack, fast                               0.037 ns (``d[4]`` against its 0.1 ns of hold)
derate, early and late                         5%
violations after detailed routing              0
cells after synthesis                          5,885, of which 888 flops (91,000 um^2)
cells after repair and the clock tree          6,261 (101,800 um^2), with 232 clock buffers
die, core                                      511.9 x 511.9 um, 476.6 x 472.5 um
utilisation of the core                        40% after synthesis, 45% routed
=============================================  ===============================================

The flow's own final report, with both corners loaded and the extraction unscaled, gives 0.484 ns
of setup and 0.041 ns of hold slack. On 4 cores the run should take about 13 minutes, because
detailed routing uses about 1.5 of its 2 threads, but that has not been run.

Trim search for the comparator bench
------------------------------------

``trim_sar`` is also simulated alone inside the calibration path through ngspice's ``d_cosim`` with
Icarus. It needs ``iverilog -g2012``. Its parameters ``SETTLE`` (24) and ``SHORT_WAIT`` (128) count
clocks of whatever drives ``clk``. With ``clk`` at 156.25 MHz and the comparator at 156.25/8 MHz, 24
clocks leave room for a fresh decision made after the trim moved, and two flops of synchronisation.
``start`` is taken on its rising edge, so a held start runs one search. The search leaves a residual
offset between 0 and one trim step, in the direction that keeps q at 1.

Note that ``d_cosim`` with Icarus hands a vector port over MSB first, so the first of the seven trim
nodes on the instance line is ``trim[6]``. ``tests/cases/trim_sar_cosim.cir`` runs ``trim_sar`` alone
in ngspice this way, against an ideal comparator with 20 mV of offset and 3 mV steps, and ends at code
70 with ``cal_short`` low and ``done`` high.

Verification
------------

The logic bench (``benches/logic/run.py``) drives the RTL in Icarus through cocotb around the loop
plant of ``txlane/model/loop.py``. The plant takes the codes the RTL drives, works out the averaged SDO
and REP drops from the ones density of the bits that left on the bus, filters them with tau, and
makes the comparator's decision with its offset, trim step and seeded noise at each rising edge of
``cmp_clk``. The trim sees an untrimmed offset of 30 mV at the pad. A residual offset (4 mV by
default) is added only outside the short, so the trim cannot remove it. The bench also runs the
Icarus reset test (``benches/logic/reset_tb.sv``), which counts the unknown bits of every output in
the 16 clocks after reset.

It prints ``cases``, ``failures`` and ``reset_unknowns``, and exits non-zero when it cannot run. Run
it with ``python3 benches/logic/run.py`` (about 2 minutes), or name cases to run only those.

======================  =====================================================================
case                    what must hold
======================  =====================================================================
lock75, lock50          lock within 200 us, no flag, n within 2 codes of the plant's settled
                        code, trim within one code of the ideal search, FFE, mode, beta and
                        replica codes as the registers and the rule give
lock_corners            as lock75 and lock50, at the slow and the fast corners' estimated parameters
ffe_off                 as lock75, with main 86, pre and post 0 in mission mode
open_load               OPEN raised, n at 0, no lock, TIMEOUT at 150 us
low_load                25 ohm: LOW raised, n at 255, no lock, TIMEOUT at 150 us
open_then_good          OPEN on an open cable, then lock near the match once 75 ohm is attached
cable_removed           the cable pulled in mission mode: OPEN raised with n below the floor but
                        above 0, lock falls. The cable put back at once: lock rises again only
                        within 2 codes of the plant's settled code
beyond_reach            100 and 110 ohm in the 75 ohm mode, 67 and 75 ohm in the 50 ohm mode:
                        OPEN and TIMEOUT raised, n below the floor, no lock
stuck_comparator        cmp held at 0 and then at 1: OPEN or LOW with TIMEOUT, trim and n at
                        their rails, no lock
reset_mid_training      outputs at their reset values in reset, then a clean lock
mode_change             75 ohm lock, then 50 ohm: lock falls, trim runs again, lock at 50 ohm
mission_slow50_ones25   50 ohm, slow parameters, residual offset raising Z_out, 100 us of
mission_slow50_ones50   mission tracking at 25% and 50% ones: Z_out within 10% at every code
                        reached and n within 4 codes of the plant's settled code
limit_cycle             no comparator noise: n spans at most 3 codes in training and in mission
sparse_data             10% ones after lock: n does not move
registers               reset values, read back of every writable bit, STATUS and replica codes
                        after lock, and the retrain bit
prbs_gearbox            static ones in training, then PRBS7 and PRBS31 on the bus in bit order
replica_codes           the divider against the rule over 417 sets of c, n, beta and mode
======================  =====================================================================

Results of ``python3 benches/logic/run.py`` on the RTL as committed (model and RTL, typical
parameters of ``txlane.model.params.Corner`` except where named):

===================================================  ==============
figure                                               value
===================================================  ==============
cases, failures                                      19, 0
reset_unknowns                                       0
settling from reset to lock, 75 ohm and 50 ohm       27.07 us
n at the end of lock75 and lock50                    108, 166
n at slow and fast parameters, 75 ohm                138, 86
n at slow and fast parameters, 50 ohm                211, 132
Z_out error at those codes, slow                     0.60%, 0.50%
Z_out error at those codes, fast                     1.35%, 2.46%
OPEN and LOW raised after reset                      20.5 us
relock after attaching 75 ohm to an open lane        45.5 us
OPEN after the cable is pulled in mission mode       45.6 us, at n = 56
relock after the cable is put back                   47.5 us
loads beyond the reach at typ, n at the end          24 (100 ohm) and 0 (110 ohm) at 75 ohm,
                                                     38 (67 ohm) and 0 (75 ohm) at 50 ohm,
                                                     OPEN 20.5 us after reset in each
mission, slow parameters, 50 ohm, 25% ones           n 195 to 197, Z_out error 2.47%
mission, slow parameters, 50 ohm, 50% ones           n 196 to 198, Z_out error 2.27%
===================================================  ==============

The slow and fast parameters are the plan-based estimates of ``txlane.model.params.estimate()``, not
block simulations, and Z_out there is the model's a/n + b. The impedance rows of the specification
are judged on transistors by the adapt bench.

``txlane.model.loop.train()`` runs the same training for another bench at any ``Corner`` and load,
and returns n, trim, the tap and replica codes, the settling time from reset in us, the flags, the
time each flag first rose, and n and trim against time.

A slip the bench must catch is kept as a patch in ``tests/faults/rail_votes_kept.patch``:
with the rail votes left in the lock history, ``cable_removed`` locks again at n = 64 when the cable
is put back, against a settled code of 108.6, and fails.
