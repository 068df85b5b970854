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

==========================  ==================================================
condition                   range
==========================  ==================================================
vcc                         2.375 to 2.625 V
vdd                         1.14 to 1.26 V
junction temperature        0 to 100 C
load                        75 ohm or 50 ohm to vcc through its cable, DC-coupled
reference currents          100 uA each
==========================  ==================================================

The three corners of every run are typ (tt, 1.2 V, 2.5 V, 25 C), slow (ss, 1.14 V, 2.375 V, 100 C,
worst-case resistors, capacitors and HBTs) and fast (ff, 1.26 V, 2.625 V, 0 C, best case). The blocks
are also run at five crossings of these ranges (``doc/crossings.rst``).

Performance
-----------

Every figure in this table was printed by the clean-clone CI run of commit 032cf90 (``.ci/run``
with an empty HOME, 8 cores), by the bench named in the last column. The lane compares 256 bits of
PRBS7 after 30 bits of warm-up, 404 bits simulated in all, at the codes that the logic found on the
model at the same corner. Figures marked schematic come from the cells' schematics with the output stage's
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
eye height, far end, 75 ohm cable (mV)         at least 100        106.6      103.0      109.4      schematic
eye width (UI)                                 at least 0.55       0.84       0.84       0.82       schematic
bits compared, bit errors                      256, 0              256, 0     256, 0     256, 0     schematic
adaptation settling from reset (us)            at most 200         27.1       27.1       27.1       logic with model
total jitter at 1e-12, PRBS31 (UI)             at most 0.6         0.43       0.45       0.46       model estimate
open load, 25 ohm load flagged                 1, 1                1, 1       1, 1       1, 1       logic with model
model's eye against the transistors' (%)       at most 20          25.5       18.3       25.0       model vs schematic
energy per bit (pJ/bit)                        8 (stretch)         18.6       17.8       20.1       schematic
routed logic, setup / hold slack (ns)          at least 0                     0.544 /    0.817 /    flow, 5% derate
                                                                              0.229      0.033
routing violations                             0                   0                                flow
=============================================  ==================  =========  =========  =========  ==================


The output stage alone, drawn and extracted, with its pad coil, pad and ESD and adapted at each
corner's match code, gives 12.85, 11.41 and 14.36 dB of return loss (typ, slow, fast; ``stage`` bench of
``signoff/out_stage.toml``, same run), with zero DRC errors and an LVS match. Its area is 9,703 um2.

The error rate is not measured. The model's PRBS31 run of 2^20 bits with 0.5 ps rms white clock jitter,
the simulated 5 GHz duty and the driver noise of a .noise run gives the total jitter above, an
estimate extrapolated from about 2e-6 to 1e-12 by a dual-Dirac fit.

Power
-----

The lane takes 18.6 pJ/bit at typ (the lane bench's supply currents over the compared bits, vcc and
vdd together), against the 8 pJ/bit stretch goal. The power by block and by supply has not been
measured yet. The review's list (predrivers at their budget, the 1.25 GHz mux stage at its rate, the
1.25 and 2.5 GHz clock buffers resized, three-latch 2:1 stages) is where the energy can come down.

Plots
-----

.. image:: plots/channel_loss.png
.. image:: plots/eye_typ.png
.. image:: plots/bathtub.png
.. image:: plots/training_trace.png
.. image:: plots/out_stage_layout.png

The eye was drawn from the waves of a lane run at typ on commit dc31728, the same circuit and codes as
the CI run (eye height 106.58 mV in both). The training trace and the bathtub come from the model at
typ, and the channel loss from an AC run of the channel netlist.

Not met
-------

The open items are kept in ``signoff/pending``, and CI prints them.

- The model's eye agrees with the transistors' within 18.3% at slow but misses the 20% at typ and
  fast (25.5% and 25.0%). The lane's start still leaves the cable ladder's slow sections unsettled.
- Energy per bit is about 18 to 20 pJ/bit against the 8 pJ/bit stretch goal.
- The power by block and by supply, and the release lists of ``signoff run --release``, are not in
  this datasheet yet.
- Crossed corners still open: the adapt bench with the coil at the crossings, zcode_dac's mean tail at
  ``slow_fast_passives``, and main's Q1 in the predriver bench's 50 ohm mode at three crossings
  (``doc/crossings.rst``).
