Datasheet
=========

The transmit lane takes a 64-bit word at 156.25 MHz and sends it as a 10 Gb/s NRZ stream into 75 ohm
or 50 ohm coax from one pad, SDO. It is built on IHP SG13G2: npn13G2 current-mode logic on a 2.5 V
supply (vcc) for the fast path, and 1.2 V CMOS (vdd) for the serialiser, the bias, the comparator and
the logic. The pad is terminated by an active transconductor instead of a back-termination resistor. A
slow loop compares the low-passed stage side of the pad coil with a replica node and steps the termination's tail until the
output impedance equals the DC load, so no signal current is lost in a back termination. A three-tap
FFE driver, set per cable by registers, opens the eye after 14 dB of cable loss at 5 GHz.

Every figure below names the run that made it and says whether it comes from the transistors
(schematic, or the output stage's extracted layout), the model or the logic. A transient run proves no
low error rate, and ngspice's devices are silent in transient, so the error rate is the model's
estimate with the noise and jitter it assumes.

Block diagram
-------------

::

   word[63:0] @156.25M -> [gearbox 64:32] -> d[31:0] @312.5M
     -> [ser32to8, CMOS] -> 8 x 1.25 Gb/s -> [cml_conv x 8] -> [mux8to2, CML] -> E, O @5 Gb/s
     -> [ffe_mux: retiming + 3 x 2:1 @5G] -> pre, main, post @10 Gb/s
     -> [predriver x 3] -> [out_stage: taps, replica, termination] -> [pad_coil] -> SDO [pad_esd]
   SDO stage side, REP -> [cal_path: filters, shifters, StrongARM with 7-bit trim] -> logic
   logic: registers, PRBS7/31, trim SAR, training and tracking of n, replica codes

Pins
----

=====================================  =========  ==========================================================
pin                                    direction  function
=====================================  =========  ==========================================================
``word[63:0]``                         in         data word, taken on ``clk``; bit i leaves in UI i
``clk``                                in         word clock, 156.25 MHz
``clk_bus``                            in         bus clock, 312.5 MHz, rising with ``clk``
``rst_n``                              in         asynchronous reset, released through two flops
``reg_write``, ``reg_address[2:0]``,   in         register write port on ``clk``
``reg_write_data[31:0]``
``reg_read_data[31:0]``                out        register read, one clock after the address
``ck312``, ``ck625``                   in         312.5 MHz and 625 MHz CMOS clocks of the serialiser
``ck1p/n``, ``ck2p/n``, ``ck5p/n``     in         1.25, 2.5 and 5 GHz CML clocks at data level (5 GHz with
                                                  25 ps edges and 49% duty)
``iref_*``                             in         seven 100 uA reference currents (bias and tail DACs)
``SDO``                                out        the pad, DC-coupled to a load returned to vcc
``vcc``, ``vdd``, ``vss``              supply     2.5 V, 1.2 V, ground
=====================================  =========  ==========================================================

The ports between the logic and the analog lane (the 32-bit bus, the DAC codes, the comparator's
clock, trim and output) are listed in ``doc/blocks.rst``.

Registers
---------

The register map is in ``doc/logic.rst`` (Registers). In short: CONTROL selects the cable (75 ohm or
50 ohm), FFE off and the data source (word, PRBS7, PRBS31) and starts a retrain; FFE75 and FFE50 hold
the per-cable tap codes; BETA holds the replica's beta for each mode; LOOP sets the settling time and
mission tracking; STATUS reads OPEN, LOW, LOCK, TIMEOUT, training, n and the trim.

Operating conditions
--------------------

==========================  ===========================================================================
condition                   range
==========================  ===========================================================================
vcc                         2.375 to 2.625 V
vdd                         1.14 to 1.26 V
junction temperature        0 to 100 C
load                        75 ohm or 50 ohm to vcc through its cable, DC-coupled
reference currents          100 uA each, into pins that sit at up to 1.03 V (bias_gen's at slow_cold,
                            termination-bias page), so each source needs its compliance above that,
                            for example from vcc
==========================  ===========================================================================

The three corners of every run are typ (tt, 1.2 V, 2.5 V, 25 C), slow (ss, 1.14 V, 2.375 V, 100 C,
worst-case resistors, capacitors and HBTs) and fast (ff, 1.26 V, 2.625 V, 0 C, best case). The blocks
are also run at five crossings of these ranges (``doc/crossings.rst``).

Performance
-----------

Every figure in this table was printed by the clean-clone CI run of commit 8cb581c (``.ci/run``
with an empty HOME, 8 cores), by the bench named in the last column. The lane compares 256 bits of
PRBS7 after 30 bits of warm-up, 404 bits simulated in all, at the n that the logic found on the model
at the same corner and at the FFE75 register's set, 59/6/31. Figures marked schematic come from the cells' schematics with the output stage's
extraction (capacitance only) in place of its schematic, and the pad coil as our lumped model.

=============================================  ==================  =========  =========  =========  ==================
figure                                         limit               typ        slow       fast       source
=============================================  ==================  =========  =========  =========  ==================
launch amplitude, FFE off, 75 ohm (mVpp)       720 to 880          814.9      810.3      813.5      schematic
Z_out at 100 MHz, 75 ohm (ohm)                 67.5 to 82.5        77.0       77.9       75.9       schematic
Z_out at 100 MHz, 50 ohm (ohm)                 45 to 55            50.3       51.5       49.5       schematic
return loss to 5 GHz, 75 ohm (dB)              at least 8          11.55      10.64      12.31      schematic
150 mV wave return loss, 75 ohm (dB)           at least 8          14.08      22.51      9.38       schematic
comparator offset after trim (mV)              at most 12          2.32                             schematic, 20 samples
eye height, far end, 75 ohm cable (mV)         at least 100        106.3      102.8      103.9      schematic
eye width (UI)                                 at least 0.55       0.83       0.84       0.83       schematic
bits compared, bit errors                      256, 0              256, 0     256, 0     256, 0     schematic
adaptation settling from reset (us)            at most 200         27.1       27.1       27.1       logic with model
total jitter at 1e-12, PRBS31 (UI)             at most 0.6         0.44       0.45       0.43       model estimate
open load, 25 ohm load flagged                 1, 1                1, 1       1, 1       1, 1       logic with model
model's eye against the transistors' (%)       at most 20          13.00      10.39      15.24      model vs schematic
energy per bit (pJ/bit)                        8 (stretch)         18.6       17.8       20.1       schematic
routed logic, setup / hold slack (ns)          at least 0                     0.555 /    0.821 /    flow, 5% derate
                                                                              0.219      0.058
routing violations                             0                   0                                flow
=============================================  ==================  =========  =========  =========  ==================


The output stage alone, drawn and extracted, with its pad coil, pad and ESD and adapted at each
corner's match code, gives 12.85, 11.41 and 14.36 dB of return loss (typ, slow, fast; ``stage`` bench of
``signoff/out_stage.toml``, same run, its tails sunk by ideal current sources with the DACs' drain
capacitance), with zero DRC errors and an LVS match. Its area is 9,703 um2.

The eye rows hold with 6.3, 2.8 and 3.9 mV to spare. An ideal driver at the same codes (tap currents of
exactly 125 uA a code with 20 ps edges, a termination of exactly 75 ohm that takes no signal current,
200 fF at the pad) gives 133.2 mV through the same channel, so the lane keeps 77 to 80% of that bound
(same run, ``ideal_eye_height_mv``). The FFE75 register's reset is the set that the lane runs.

The model's eye in the agreement row (same run) is that of the model that trains, searches the codes
and estimates the jitter: 120.1, 113.5 and 119.8 mV at typ, slow and fast. Without the driver's terms
its steps alone give 126.4, 121.8 and 127.5 mV, and the driver's own PRBS7 run through the same channel
gives 114.9, 111.5 and 115.7 mV (tx_driver on transistors with its tap inputs from sources of 20 ps
edges through 300 ohm in place of ffe_mux) (``doc/model.rst``, The lane's comparison).

The error rate is not measured. The model's PRBS31 run of 2^20 bits with 0.5 ps rms white clock jitter,
the simulated 5 GHz duty and the driver noise of a .noise run gives the total jitter above, an
estimate extrapolated from about 2e-6 to 1e-12 by a dual-Dirac fit. The run carries the driver's
transition and lone-bit terms.

Power
-----

At typ the lane takes 186.5 mW, 184.3 mW from vcc and 2.1 mW from vdd, which is 18.65 pJ/bit against
the 8 pJ/bit stretch goal. The CML tree (cml_conv, mux8to2, ffe_mux and the three clock buffers) takes
48.5% of it, the predrivers 21.4%, and the output stage with the current it draws through the load
26.8%.

=============================================  ========  ========  =========
block                                          vcc mW    vdd mW    share (%)
=============================================  ========  ========  =========
mux8to2                                        43.00     0.00      23.1
predriver x 3                                  39.93     0.00      21.4
out_stage                                      30.44     0.00      16.3
cml_clkbuf x 3                                 25.89     0.00      13.9
far-end load (tap and termination current)     19.48     0.00      10.4
ffe_mux                                        17.65     0.00      9.5
cml_conv x 8                                   3.88      0.00      2.1
zcode_dac                                      3.25      0.00      1.7
ser32to8                                       0.00      1.09      0.6
reference currents (seven 100 uA inputs)       0.00      0.84      0.5
cgm_bias                                       0.58      0.00      0.3
cal_path                                       0.23      0.08      0.2
bus buffers (bench)                            0.00      0.07      0.0
bias_gen                                       0.00      0.03      0.0
tail DACs (tail_dac5, 6, 7 and 11 x 3)         0.00      0.01      0.0
pad_esd                                        0.00      0.00      0.0
total                                          184.33    2.13      100.0
=============================================  ========  ========  =========

The table was printed by ``make power`` at typ on commit 8df15e0 (schematic, extracted out_stage). It
runs the lane bench's deck at the lane's own codes (n 113, main 62, pre 4, post 30, beta 92) with a
1 mohm resistor in every supply pin of every block, and averages each pin's current over two PRBS7
periods (254 UI) after the warm-up. The termination was settled in that run (tail within 0.13% of
n I_u, vbn at 0.551 V). The meters add up to the supply sources' total within 1e-5%, and the total
matches the lane bench's 18.6 pJ/bit in the CI run of commit 032cf90. Zero-volt sources were tried
first, but in tx_lane's calls they stopped optran at its first step, so the meters are resistors that
drop a few microvolts.

A tail current is charged where it enters from a supply. The tap, replica and termination tails sink
through the DACs to ground, so they appear at the output stage's vcc pin and in the far-end load row,
while the DACs' own vdd current is a few microamperes. The far-end load row is the current that the
pad-side tap and termination devices draw through the cable from the receiver's 75 ohm to vcc. The
reference currents and the bus buffers, which stand in for the logic's flip-flops, belong to the bench
and are listed so that the rows add up. The logic itself is not in the lane bench or in this table.
The slow and fast corners were run later, by ``signoff sim build/power.toml power --corner slow`` (and
fast) on commit 461d310 (schematic, extracted out_stage), whose cells and power script are those of the
typ run. The termination was
settled in both (-0.43% and +0.22% of n I_u), and the meters add up to the supplies within 5e-5%.

=============================================  ===========  ===========  ===========
block, vcc mW (ser32to8 and references: vdd)   typ          slow         fast
=============================================  ===========  ===========  ===========
mux8to2                                        43.00        39.89        47.38
predriver x 3                                  39.93        38.11        42.89
out_stage                                      30.44        29.95        32.20
cml_clkbuf x 3                                 25.89        23.81        28.51
far-end load (tap and termination current)     19.48        19.76        19.84
ffe_mux                                        17.65        16.37        19.45
cml_conv x 8                                   3.88         3.58         4.38
zcode_dac                                      3.25         4.14         2.92
the rest, vcc                                  0.81         0.80         0.96
vdd, every block                               2.13         1.99         2.31
total (mW)                                     186.46       178.40       200.84
energy per bit (pJ/bit)                        18.65        17.84        20.08
=============================================  ===========  ===========  ===========

Energy attempts
~~~~~~~~~~~~~~~

Three changes to the largest consumers were simulated, each on its own branch from the tree of the
table. Every block figure below is from ``make bench BENCH=NAME CORNER=typ`` (schematic) against the
same bench on commit 42be9e7. The lane saving is the bench's saving per cell times the cells in the lane.

=====================  ========  =====================  ================================================
change                 commit    saved in the lane      cost in the block benches at typ
=====================  ========  =====================  ================================================
cml_latch at 0.3 mA    845ae07   10.6 mW, 1.06 pJ/bit   clock to q 16.1 to 21.4 ps, setup 8.8 to 12.5 ps
cml_clkbuf followers   e533c8b   6.4 mW, 0.64 pJ/bit    clock fall 20.9 to 30.0 ps, levels 20 mV higher
predriver at 4.0 mA    ae30752   9.5 mW, 0.95 pJ/bit    tap-base rise 13.0 to 13.8 ps, delay +1.0 ps
=====================  ========  =====================  ================================================

**cml_latch at 0.3 mA.** The tail goes from 8 to 6 units and the loads from 2.6 um to 3.7 um, so the
swing stays at 282 mV (284 mV before). Each latch saves 0.26 mW, and the lane holds 41 of them
(30 in mux8to2, 11 in ffe_mux). The tap eye of the ffe_mux bench stays at 310 mV and that of the
mux8to2 bench at 311 mV, with no errors. At the slow corner clock to q goes from 21.2 to 27.8 ps and
setup from 10.6 to 15.3 ps, and both eyes stay at 322 mV.

**cml_clkbuf followers at 0.8 mA.** The follower sinks go from 24 to 16 units each, and their drop
resistors from 1.2 um to 1.8 um, so the sink drains keep their level. Each buffer saves 2.1 mW. The
clock's fall slows from 20.9 to 30.0 ps and its delay from 8.9 to 10.1 ps, the smaller V_BE lifts both
clock levels by about 20 mV, and the ffe_mux tap delay goes from 9.3 to 10.0 ps. The tap eyes stay at
311 mV (ffe_mux) and 313 mV (mux8to2) with no errors.

**Predriver at 4.0 mA.** The tail stack goes from 544 over 136 units to 408 over 102, the loads from
70 to 93 ohm and the common-mode resistor from 102 to 135 ohm, so the swing (375 mV) and the high level
(0.520 V below vcc) stay where they were. Each predriver saves 3.15 mW. The main dump side's V_CE rises
from 1.563 to 1.599 V at 75 ohm and from 1.579 to 1.617 V at 50 ohm, under the npn13G2v's 2.2 V.

All three together (commit f432c77) were run in the lane bench at typ, slow and fast, in the retiming
bench at typ and slow, and in the adapt bench and ``make power`` at typ. The lane, adapt and power runs
took the n that their own training found and the FFE codes of the model's search at each corner, as
the benches did before the FFE75 register held one set for every corner.

================================================  ==============  ==============  ==============
figure                                            typ             slow            fast
================================================  ==============  ==============  ==============
energy per bit, lane bench (pJ/bit)               16.26 (18.6)    15.64 (17.8)    17.46 (20.1)
eye height (mV)                                   107.0 (106.6)   103.4 (103.0)   109.1 (109.4)
eye width (UI)                                    0.83 (0.84)     0.84 (0.84)     0.80 (0.82)
bits compared, bit errors                         256, 0          256, 0          256, 0
tap errors, devices over a safe-operating limit   0, 0            0, 0            0, 0
termination error, replica error (%)              -0.07, -0.59    -0.44, 3.57     0.33, -0.98
model's eye against the transistors' (%)          28.5 (25.5)     17.5 (18.3)     30.2 (25.0)
retiming margin (ps)                              195.0 (197)     195.0 (195)
launch amplitude, FFE off, 75 ohm (mVpp)          814.9 (814.9)
Z_out at 100 MHz, 75 ohm (ohm)                    77.0 (77.0)
Z_out at 100 MHz, 50 ohm (ohm)                    50.2 (50.3)
return loss to 5 GHz, 75 ohm (dB)                 11.30 (11.55)
150 mV wave return loss, 75 ohm (dB)              14.08 (14.08)
total jitter at 1e-12, model (UI)                 0.44 (0.43)
================================================  ==============  ==============  ==============

The figures in brackets are those of the CI run of commit 032cf90. The power run at typ (16.27 pJ/bit)
puts the savings in the lane at 9.2 mW for the latches, 5.9 mW for the clock buffers and 8.6 mW for the
predrivers, 23.7 mW in all. The model's agreement in this table is that of the model before it carried
the driver's terms (``doc/model.rst``, Driver terms). In the
predriver bench's 50 ohm mode as it then was, the predriver change raised main's Q1 by 2 to 4 mV (1.618
to 1.622 V at ``slow_cold_high``, 1.633 to 1.635 V at ``fast_slow_passives``), and it slows the tap-base
rise at ``slow_cold_high`` from 15.6 to 18.5 ps. That bench's load has since been mended, and Q1 now
comes to at most 1.526 V at every corner and crossing on the present predriver (``doc/crossings.rst``). The
return loss at typ drops by 0.25 dB, and which change costs it was not separated. The crossings of the
CML benches, the retiming bench at fast and the adapt bench at slow and fast were not run on these
changes.

The three changes could land once the crossings of the changed blocks, the retiming bench at fast and
the adapt bench at slow and fast hold on them, for about 24 mW (2.4 pJ/bit). They were not landed in
this work, so that the crossings already run stay those of the circuit.

Even with all three the lane stays near 16 pJ/bit. The output stage and its load take about 50 mW
for the launch amplitude and the termination, which the specification fixes, so 8 pJ/bit (80 mW) would
leave about 30 mW for the serialiser, the CML tree, the clocks and the predrivers, which take 130 mW
today. Reaching it needs a different tree (fewer latches per 2:1 stage, or CMOS up to 2.5 Gb/s) rather
than smaller currents in this one.

Release runs
------------

``signoff run --release`` was run once on each configuration, on the clean clone of commit 8cb581c
after its CI run. Both ended in ``SIGNOFF PASS`` with nothing open: ``signoff/lane.toml`` with 33 of
33 rows at typ, slow and fast, its goal and 3 of 3 faults (22.1 minutes), and
``signoff/out_stage.toml`` with DRC, LVS, extraction, its row at three corners and its fault. What the
two runs list beside the verdict is written here as printed:

- the energy stretch row missed on the schematic (18.6 pJ/bit at typ against 8), and the eye-width
  stretch row and the tap-errors row met
- every cell but ``out_stage`` simulated from its SPICE netlist with no layout extracted
- the adapt, comparator, lane, logic, flow and retime benches are the project's own commands, whose
  figures are taken as printed; the logic and flow benches run once, with no corner
- for ``out_stage``: wire resistance not extracted (capacitance only), kit devices in the stage bench's
  deck that are in no layout (28), mismatch not simulated,
  density rules not run on the cell, antenna rules not run

The open-items list (``signoff/pending``) holds only parts of our own, which signoff does not read, and
the datasheet lists them under Not met.

Plots
-----

.. image:: plots/channel_loss.png
.. image:: plots/eye_typ.png
.. image:: plots/eye_slow.png
.. image:: plots/eye_fast.png
.. image:: plots/bathtub.png
.. image:: plots/margin_scan.png
.. image:: plots/training_trace.png
.. image:: plots/out_stage_layout.png

The eyes were drawn from the waves of the lane bench at typ, slow and fast on commit 3de6d36, whose
lane circuit and codes the later commits keep. The training trace, the bathtub and the margin scan come
from the model at the FFE75 register's set, the margin scan from the margin bench on commit c21d454
(``doc/model.rst``, Margin scan), and the channel loss from an AC run of the channel netlist.

Not met
-------

The open items are kept in ``signoff/pending``, and CI prints them.

- Energy per bit is 17.8 to 20.1 pJ/bit against the 8 pJ/bit stretch goal. Three recorded attempts
  (above) reach 15.6 to 17.5 pJ/bit together and have not landed. With this CML tree the goal is out
  of reach.
- Review items still open: the top-up sweep with FFE on and on the extraction (case 42), the 150 mV
  wave return loss at the coil model's bounds with the termination 10% high (7.73 dB at typ and
  5.32 dB at fast against our own 8 dB, case 44), the model's match code within one code of the
  transistors' at fast (about 3 codes off, case 41), and the tail DAC bench's settling run, which stops
  at fast.
- The output stage's own bench sinks its tails with ideal current sources and the DACs' drain
  capacitance in place of the tail DACs and zcode_dac (14.36 dB at typ against 14.60 dB with the real
  DACs). The lane and adapt benches use the real blocks.
