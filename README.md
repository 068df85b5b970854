# 10 Gb/s transmit lane with an adaptive active termination

This is the transmit lane of a broadcast serialiser and 75 ohm cable driver on IHP SG13G2. It takes a
64-bit word at 156.25 MHz and drives a 10 Gb/s NRZ stream into 75 ohm or 50 ohm coax from one pad,
SDO. The fast path is npn13G2 current-mode logic on a 2.5 V supply (vcc), and the serialiser, bias and
control are 1.2 V CMOS (vdd).

In place of a poly back-termination resistor, the pad is terminated by a second transconductor. A 1/4
replica of the output stage, driven by the same data, makes a node REP across a fixed 250 ohm resistor.
A degenerated npn13G2v pair (one for each mode) adds gm (V_REP - V_SDO) to SDO, so the output impedance
is Z_out(n) = 4 R_ptat / (n ln 8) + 2 R_E + 2 r_E, and a slow loop steps the pair's tail (n units of a
constant-gm current I_u) until the low-passed stage node equals the low-passed replica. The replica
codes are round(8 c (n0/m + beta)) for tap code c, with m = n held at the mode's floor (64 or 96) or
above, n0 = 56 and beta a register of each mode, so the match lands at R_L = R_rep (n0/n + beta) / 4
and Z_out then equals the DC load. The degeneration lets the termination absorb waves of 150 mV from
the cable, not only small signals. A series coil (`pad_coil`, 1.77 nH) between the output stage and
the pad keeps the stage's capacitance and the termination's roll-off off the pad, and the beta
registers carry its resistance. The idea follows Nauta and
Dijkstra, "Analog Line Driver with Adaptive Impedance Matching", sections II and III.

The lane is designed at transistor level in ngspice: xschem leaf cells in `cells/`, hand-written SPICE
levels in `spice/`, plain ngspice or Python benches, SystemVerilog logic in `rtl/`, and a bit-by-bit
Python model in `txlane/model/`. The output stage is drawn in Magic Tcl and simulated from its extraction
(`doc/out_stage.rst`), and the logic is routed by the kit's stock OpenROAD flow (`doc/logic.rst`).

## Block diagram

```
 word[63:0] @156.25M -> [gearbox 64:32, RTL] -> d[31:0] @312.5M
   -> [ser32to8: 16 x ser2_cmos @312.5M, 8 x ser2_cmos @625M] -> 8 x 1.25 Gb/s CMOS
   -> [cml_conv x 8] -> [mux8to2: 4 x 2:1 @1.25G, 2 x 2:1 @2.5G] -> E, O @5 Gb/s
   -> [ffe_mux: retiming + 3 x 2:1 @5G] -> pre, main, post @10 Gb/s
   -> [predriver x 3] -> [out_stage: 3 tap pairs, replica, 75 and 50 ohm termination pairs] -> [pad_coil] -> SDO [pad_esd]
        tail_dac5/6/7 (taps), tail_dac11 x 3 (replica), zcode_dac + cgm_bias (termination), bias_gen (vbn)
 stage side of the coil, REP -> [cal_path: lp_filter x 2, trim_switch, lvl_shift x 2, strongarm with 7-bit trim] -> q -> logic
 logic: trim SAR, n SAR, tracking, rail and lock rules, replica codes, PRBS7/31, registers (rtl/)
```

A one leaves the pad as the main tap current flowing into SDO, so SDO is active low. Bit i of a word
leaves in UI i. The conventions and ports are in `doc/blocks.rst`, the output stage in
`doc/out_stage.rst`, the termination bias in `doc/termination_bias.rst`, the calibration path in
`doc/calibration.rst`, the logic in `doc/logic.rst`, the model in `doc/model.rst`, the adapt bench in
`doc/adapt.rst`, the crossed corners in `doc/crossings.rst`, the design review in
`doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Results

Every figure below comes from the clean-clone CI run of commit df38f77 (`.ci/run` with an empty HOME),
as its benches printed them. Transistor figures are schematic (kit junction areas and estimated wire
loads, no extraction). The lane compared 256 bits of PRBS7 after 30 bits of warm-up, 404 bits
simulated in all. In that run the lane stopped at the fast corner on its first transient step, so its
fast column is empty. The lane now retries from a finer operating point in that case (commit 8be0250),
which a separate run of that corner's deck got past.

| figure | limit | typ | slow | fast | source |
|---|---|---|---|---|---|
| launch amplitude, FFE off, 75 ohm | 720 to 880 mVpp | 811.6 | 810.3 | 816.2 | schematic |
| Z_out at 100 MHz, 75 ohm, worse state and mission codes | 67.5 to 82.5 ohm | 76.4 | 77.4 | 76.1 | schematic |
| Z_out at 100 MHz, 50 ohm | 45 to 55 ohm | 49.6 | 50.8 | 49.3 | schematic |
| return loss to 5 GHz, 75 ohm, worse state | at least 8 dB | 7.56 (unmet) | 6.63 (unmet) | 8.16 | schematic |
| return loss for a 150 mV wave, 75 ohm (our own row) | at least 8 dB | 13.2 | 21.9 | 9.12 | schematic |
| the same at 50 ohm | | 14.2 | 22.2 | 9.81 | schematic |
| comparator offset after trim, 20 samples at typ | at most 12 mV | 2.53 worst | | | schematic with mismatch |
| adaptation settling from reset | at most 200 us | 27.1 | 27.1 | 27.1 | logic with the model |
| total jitter at 1e-12, PRBS31 | at most 0.6 UI | 0.48 | 0.45 | 0.48 | model estimate |
| open load and 25 ohm flags | 1 | 1, 1 | 1, 1 | 1, 1 | logic with the model |
| n at lock, 75 ohm and 50 ohm | | 108, 164 | 134, 206 | 87, 133 | logic with the model |
| bits compared, bit errors | at least 256, 0 | 256, 0 | 256, 0 | | schematic |
| eye height at the far-end receiver | at least 100 mV | 125.8 | 114.2 | | schematic |
| eye width | at least 0.55 UI (stretch 0.65) | 0.84 | 0.85 | | schematic |
| model's eye against the transistors' | at most 20% | 3.0 | 6.8 | | model and schematic |
| tap stream mismatches | 0 | 0 | 0 | | schematic |
| termination error (our own row) | within 5% | 0.11 | -0.33 | | schematic |
| replica error (our own row) | within 5% | -35.4 (unmet) | -30.9 (unmet) | | schematic |
| devices over a safe-operating limit, lane | 0 | 1 (unmet) | 1 (unmet) | | schematic |
| devices over a safe-operating limit, adapt bench | 0 | 1 (unmet) | 0 | 1 (unmet) | schematic |
| energy per bit | 8 pJ/bit stretch | 18.7 | 17.9 | | schematic |
| logic bench cases, failures, unknowns after reset | at least 6, 0, 0 | 18, 0, 0 | | | logic |
| retiming tap errors, margin | 0 | 0, 197 ps | 0, 195 ps | 0, 194 ps | schematic |

The lane ran at the codes that the logic found on the model at each corner: n 109 at typ and 135 at
slow, beta 87, and the FFE codes of the model's search. The model's own eye at those codes is within 7%
of the transistors'.

A transient run proves no low error rate, and ngspice's devices are silent in transient. The total
jitter is the model's estimate at 1e-12, assuming 0.5 ps rms white clock jitter, the simulated 5 GHz
duty and the driver noise of a .noise run, and nothing else. The model's PRBS31 run of 2^20 bits reaches
about 2e-6, so the 1e-12 point is an extrapolation of the dual-Dirac fit.

![Channel loss](doc/plots/channel_loss.png)

![Training trace at typ](doc/plots/training_trace.png)

![Bathtub at typ](doc/plots/bathtub.png)

## Codes

The lane runs at the codes that the logic finds on the model at the corner it runs. The lane bench
measures the model's blocks at its own corner, runs the RTL in Icarus (through cocotb) around the model's
loop plant from reset to lock and into mission mode at half ones, takes n from there, and takes the FFE
codes from the model's search at that n within the stack's peak (about 12.0 mA at 75 ohm). The replica
codes follow the logic's rule. The adapt bench does the same for both modes and the two bad loads.

| register | 75 ohm | 50 ohm | from |
|---|---|---|---|
| beta (code / 128) | 87 | 59 | the output stage bench's fit of Z_out at typ (91 and 59 fit best on the cells as committed; see Open items) |
| main, FFE off | 86 (10.75 mA) | 127 (15.875 mA) | the specification's launch |
| main, pre, post, FFE on | 62 to 63, 0, 33 to 34 | 95, 1, 48 | the model's search at each corner |
| n at lock | 108 at typ | 164 at typ | the logic on the model |

## Using it

The project needs ngspice, xschem, Icarus Verilog, Yosys, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with numpy, scipy, matplotlib, pytest and cocotb, and `signoff`, the sign-off command of this workplace.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is on the open-items list, and is no sign-off.

| command | what it does |
|---|---|
| `make test` | the unit tests, the channel check, the behavioural lane, and `signoff run signoff/lane.toml` |
| `make lane` | netlists the cells and runs the lane bench at the typical corner |
| `make bench BENCH=out_stage CORNER=slow_cold` | one block bench of `benches/blocks/` at one corner of `benches/corners.toml` (the three corners and five crossings) |
| `make crossings` | every block bench at the five crossings, outside CI, into `build/crossings/` |
| `make plots` | the channel-loss plot and the training trace in `doc/plots/` (the eye needs a lane run's waves: `python3 -m txlane.plots WAVES`) |
| `python3 benches/logic/run.py` | the logic bench and the Icarus reset test |

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. On a clean clone of commit df38f77 with an empty HOME it took 47 minutes on 8 cores, above the 30 minutes aimed for: the three lane runs take about 1,000 CPU-seconds each after their block simulations and training, the comparator's 20 samples about 4,200, and the faults rerun the adapt and retiming benches at every corner. It ended with SIGNOFF FAIL: the lane stopped at the fast corner on its first transient step (mended in commit 8be0250), and the lane's fault was not caught at the fast corner, where the faulted retiming bench stopped in its lag search instead of counting errors (mended in commits b949976 and c4bce2f). Neither mend has been through the whole CI yet. Every other failing item was on the open-items list, and the logic's fault and the model-row fault were caught.

## Open items

`signoff/pending` is the one list of figures not met yet and of parts not built yet. CI prints it.
