Adapt bench
===========

The adapt bench judges the output stage after adaptation, at the codes that training would really
find at a corner. It measures the block parameters of the model at its own corner, runs the logic
around the model to train both modes and the two bad loads, and then simulates ``tx_driver`` on
transistors at the codes found, with the pad, the channel and the far-end receiver. signoff runs it
once a corner as ``python3 -m txlane.adapt``. It reads the corner header and the cells from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, works in ``$SIGNOFF_DIR``, and exits non-zero when any
simulation fails or leaves a garbled table.

Steps
-----

1. ``Corner.from_blocks`` simulates the blocks that feed the model (tail DACs, termination against n,
   pad step and impedance, clock duty, driver noise) and returns the corner's parameters.
2. ``txlane.model.loop.train`` runs the RTL in Icarus around the loop plant four times: 75 ohm and
   50 ohm on their own cables, each followed by 20 us of mission mode at 25% ones, then an open cable
   and 25 ohm in the 75 ohm mode. Each run lasts at most 300 us from reset.
3. The model's ``evaluate`` gives the PRBS31 total jitter at the n that mission mode ends with on the
   75 ohm cable and at the FFE codes that the logic loaded from the FFE75 register (printed as
   ``ffe75_main_code`` and so on).
4. The transistor runs below use the codes found. Training's codes are those at the moment lock rose,
   with FFE off at the mode's main code (86 or 127). Mission's codes are the FFE codes the logic loads
   after lock, at the lowest and at the highest n that tracking visits at 25% ones. Z_out falls as n
   rises, so these two hold the worst. When a mode never locks, its transistor runs use training's
   last n, and the rows show what the failed match does to the pad.

Transistor runs
---------------

Every run is a plain ngspice deck of ``tx_driver`` with static or driven tap inputs behind the 300 ohm
of a selector's load, as the lane drives them.

==============  ===========================================  ==================================================
run             load                                         what is read
==============  ===========================================  ==================================================
sweep           channel and receiver, training codes         Z_out from 10 MHz to 5 GHz, SDO - REP at DC
point           channel and receiver, mission codes          Z_out at 100 MHz
wave            ideal line of the cable's impedance          settled pad level before and after each wave
launch          75 ohm channel and receiver, FFE off         pad levels of long runs, SDO and REP edges
stress          open pad, or 25 ohm to vcc, bad-load codes   safe-operating count, SDO level
==============  ===========================================  ==================================================

Each sweep and point is run in both static states (all taps at one, all at zero). The stress runs
take the codes that training leaves on each bad load. An open cable drives n to 0, which the codes of
``txlane/deck.py`` do not allow, so n = 1 (one I_u of tail more) stands in.

Z_out is taken from one AC run. A 1 A AC current goes into SDO, and a second copy of the channel and
receiver sits beside the driver on its own nodes with its own AC current. The two networks only meet
at vcc, which is an AC ground, so one run gives the impedance at the pad (Z_pad) and the load's own
(Z_load), and Z_out = 1 / (1/Z_pad - 1/Z_load). Z_out includes the pad and ESD capacitance. The grid
is ``ac lin 500 10meg 5g``, so 10 MHz, 100 MHz and 5 GHz are grid points. The return-loss measure
refuses a sweep that does not reach both ends of the band.

For the wave, the pad drives an ideal 75 ohm (or 50 ohm) line of 0.5 ns whose far end sits on a
source through a matched resistor. The source steps by twice the wave (300 mV for 150 mV), so the
wave arriving at the pad is exactly 150 mV and its reflection is absorbed at the far end. The steps
are up, back to rest, down and back to rest, 2.5 ns apart. The pad level is averaged from 1.0 to 1.5 ns
after each wave arrives and over the 0.35 ns before, and the reflection is

    Gamma = (V_after - V_before) / V_wave - 1

so a matched pad moves by the wave and gives 0. For example, a pad that moves by 100 mV for a 150 mV
wave has Gamma = -1/3 and a return loss of 9.5 dB. We read the settled level and not the edge, which
the small-signal return loss already covers. The bench prints how far the pad still moves between
the two halves of that window (``wave_drift_mv``), so a reading taken on a level that has not settled
is seen. We use the ideal line rather than the channel, because the channel's skin-effect tail keeps
the wave rising at the pad for nanoseconds, and the incident wave could not be told from the
reflection.

The launch run sends runs of 40 UI (zeros, ones, zeros) through all three taps at once, FFE off. The
pad is averaged from 1.5 ns to 3.5 ns into each run. That window is settled and ends before the
echo of the edge from the far-end receiver comes back, about 4 ns after the edge. The SDO and REP
edges are 20-80% of those settled levels. The extremes would include the echo and the cable's slow
tail.

Safe-operating limits are checked in every transient run (wave, launch, stress) with the lane's
``txlane/soa.py``, over every kit device of ``tx_driver``. A device counts once however many runs it
fails in.

Figures
-------

=============================  ============================================================  ====================
figure                         meaning                                                       from
=============================  ============================================================  ====================
``launch_mvpp``                zeros level less ones level of the launch run, mV             transistors
``zout75_ohm``                 Z_out at 100 MHz furthest from 75 ohm, over both states,       transistors
                               training's codes and every mission code
``zout50_ohm``                 the same at 50 ohm                                            transistors
``return_loss_db``             least return loss against 75 ohm, 10 MHz to 5 GHz, both       transistors
                               states, training's codes
``return_loss_wave_db``        return loss of the largest of the four 150 mV reflections,    transistors
                               75 ohm mode
``return_loss_wave50_db``      the same in the 50 ohm mode on a 50 ohm line                  transistors
``settling_us``                the slower lock of the two modes from reset, trim included.   model and logic
                               A mode that never locks counts as 300 us
``tj_ui``                      dual-Dirac total jitter at 1e-12, PRBS31, 2^20 bits, 0.5 ps   model
                               rms clock jitter assumed
``open_load_flag``             1 when OPEN rose on an open cable and lock never did          model and logic
``low_load_flag``              1 when LOW rose on 25 ohm and lock never did                  model and logic
``soa_violations``             devices over a safe-operating limit in any transient run      transistors
=============================  ============================================================  ====================

The bench also prints what helps to read these: the codes found (``n75_code``, ``n50_code``), Z_out
in each state at training's codes (``zout75_training_ones_ohm``), the worst Z_out over mission mode
with the range of n it visited (``zout75_mission_ohm``, ``n75_mission_low_code``), SDO - REP on the
transistors at the codes of lock (``balance75_training_ones_mv``), the model's eye at the mission
codes, the SDO and REP edges, and SDO's level on the open and 25 ohm pads. SDO - REP shows how well
the model's match agrees with the transistors. The loop settles where SDO - REP cancels the
comparator's residual offset, so a few millivolts are expected, and 1 mV is worth about half a code.

While designing, ``--codes bisection`` replaces the model and the logic by a bisection on the
transistors (``txlane/search.py``), which prints no model or logic figures. The lane bench can take its
codes from the same training through ``--codes-from txlane.adapt:lane_codes``, which trains the
cable's mode and runs mission mode at half ones, as PRBS7 has, keeps the FFE codes that the logic
loaded from the cable's register, and leaves the trim at 64 because the model's comparator is not the
lane's.

Results
-------

The table holds the bench's figures at the lane's three corners, from ``signoff sim`` of a scratch
configuration with the cells of commit 2d2378f. Every figure marked as transistors comes from the
schematic with its estimated wire loads, since no layout is extracted yet. The slow column ran with
tx_driver's own 8 fF route loads still on both pair tails, which zcode_dac now carries itself and which
were taken out before the typ and fast runs. Taking them out moved the return loss at typ from 7.53 dB
to 7.58 dB and left every other transistor figure within 0.01.

=============================  =========  =========  =========  =========  ====================
figure                         limit      typ        slow       fast       from
=============================  =========  =========  =========  =========  ====================
launch (mVpp)                  720-880    811.1      809.2      812.8      transistors
Z_out at 75 ohm (ohm)          67.5-82.5  76.41      77.35      75.91      transistors
Z_out at 50 ohm (ohm)          45-55      49.70      50.79      49.32      transistors
return loss to 5 GHz (dB)      8 min      7.58       6.13       8.73       transistors
150 mV wave, 75 ohm (dB)       8 min (a)  13.18      21.11      8.82       transistors
150 mV wave, 50 ohm (dB)                  13.85      21.01      9.62       transistors
settling from reset (us)       200 max    27.07      27.07      27.07      model and logic
total jitter (UI)              0.6 max    0.584      0.627      0.570      model
open load flag                 1          1          1          1          model and logic
25 ohm flag                    1          1          1          1          model and logic
safe-operating violations      0          2          1          13         transistors
n at lock, 75 / 50 ohm                    108 / 164  135 / 206  88 / 132   model and logic
n in mission mode, 75 ohm                 108        135-136    87-88      model and logic
n in mission mode, 50 ohm                 165-166    208-209    133-134    model and logic
SDO - REP at lock, ones (mV)              -6.7       -2.4       -9.7       transistors
wave drift (mV)                           2.5        0.5        4.2        transistors
CPU time (s)                              469        581        416
=============================  =========  =========  =========  =========  ====================

(a) the project's own row, not the specification's.

Return loss misses 8 dB at typ and slow. The worst point is 5 GHz with every tap at one, where SDO's
effective capacitance is 353 fF at typ (303 fF with every tap at zero). With current sources in place of
zcode_dac the same sweep gives 9.05 dB and 263 fF, so the tail mirrors' output capacitance costs about
90 fF at the pad through the termination pairs.

The safe-operating count at typ and slow comes from the open-pad run with every tap at one: SDO falls
to 0.69 V (typ) and the REP-side devices of both pairs, Q15 and Q17, conduct at V_CE 2.29 V and
2.25 V against 2.2 V. At fast the pre and post tail DACs add eleven MOS devices at 1.613 V from drain
to bulk against 1.6 V, with their codes at zero (FFE off).

The total jitter misses 0.6 UI at slow. It is the model's estimate with 0.5 ps rms clock jitter and
the driver noise of its own .noise run.

Three crossings of ``benches/corners.toml`` were run the same way, once and outside CI, with the tail
route loads already taken out.

=============================  =========  ==========  ==================  ==================
figure                         limit      slow_cold   slow_fast_passives  fast_slow_passives
=============================  =========  ==========  ==================  ==================
launch (mVpp)                  720-880    809.3       809.7               815.0
Z_out at 75 ohm (ohm)          67.5-82.5  77.68       79.15               73.57
Z_out at 50 ohm (ohm)          45-55      50.94       52.92               47.33
return loss to 5 GHz (dB)      8 min      6.72        6.55                7.92
150 mV wave, 75 ohm (dB)       8 min (a)  12.88       15.02               14.49
total jitter (UI)              0.6 max    0.595       0.627               0.570
safe-operating violations      0          2           0                   2
=============================  =========  ==========  ==================  ==================

The passives crossings move Z_out by +5.5% (75 ohm) and +5.8% (50 ohm) with rppd at its low corner
against slow transistors, and by -1.9% and -5.3% the other way, as the fresh review of the
termination expected (r_E does not follow rppd). The safe-operating count at the crossings is the
same open-pad case as at typ, with Q15 at up to 2.51 V (fast_slow_passives).

Fault
-----

``tests/faults/replica_resistor_length.patch`` draws R_rep in ``out_stage`` 5.38 um long in place of
3.58 um, two digits swapped. REP's resistor is then 1.5 times too large, and the match on a good
75 ohm cable would need n near 450. The model measures R_rep from the transistors, so training on the
model runs n into the top rail, raises LOW on the good cables and never locks. The row it aims at is
the settling row.

================================  ==========  ==========  ==========
figure                            limit       clean       with fault
================================  ==========  ==========  ==========
``settling_us``                   200 max     27.07       300 (no lock)
``open_load_flag``                1           1           0
``zout75_ohm``                    67.5-82.5   76.41       57.31
``zout50_ohm``                    45-55       49.70       42.84
``return_loss_db``                8 min       7.58        5.24
``tj_ui``                         0.6 max     0.584       not printed
================================  ==========  ==========  ==========

Both columns are at typ. The faulty column needs the model to keep its predicted codes inside the
8-bit range: as committed, ``Corner.from_blocks`` stops on a code of 316 and the bench exits with an
error, which fails the row as well but prints nothing. The column above was run with that clamp
added in a scratch copy.
