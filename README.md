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
`doc/adapt.rst`, the crossed corners in `doc/crossings.rst`, the datasheet in `doc/datasheet.rst`, the design review in
`doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Results

Every figure below comes from the clean-clone CI run of commit 8cb581c (`.ci/run` with an empty HOME,
8 cores, 20.8 minutes), as its benches printed them. Transistor figures simulate the schematic with the
output stage's extraction (capacitance only) in its place, and the pad coil as our lumped model. The
lane compared 256 bits of PRBS7 after 30 bits of warm-up, 404 bits simulated in all, at the n that the
logic found on the model at each corner and the FFE75 register's set, 59/6/31. Every lane figure was
taken with the termination and the bias settled (termination error within 0.44% of n I_u). The stage
node keeps a standing offset from REP of 25.9, 12.7 and 27.4 mV at typ, slow and fast, which moved by
at most 1.4 mV across the compared bits.

| figure | limit | typ | slow | fast | source |
|---|---|---|---|---|---|
| launch amplitude, FFE off, 75 ohm | 720 to 880 mVpp | 814.9 | 810.3 | 813.5 | schematic, extracted out_stage |
| Z_out at 100 MHz, 75 ohm, worse state and mission codes | 67.5 to 82.5 ohm | 77.0 | 77.9 | 75.9 | schematic, extracted out_stage |
| Z_out at 100 MHz, 50 ohm | 45 to 55 ohm | 50.3 | 51.5 | 49.5 | schematic, extracted out_stage |
| return loss to 5 GHz, 75 ohm, worse state (adapt bench) | at least 8 dB | 11.55 | 10.64 | 12.31 | schematic, extracted out_stage |
| the same, output stage alone with its coil and pad (stage bench, ideal tail sinks) | at least 8 dB | 12.85 | 11.41 | 14.36 | extracted layout, ideal tail sinks |
| return loss for a 150 mV wave, 75 ohm (our own row) | at least 8 dB | 14.08 | 22.51 | 9.38 | schematic, extracted out_stage |
| the same at 50 ohm | | 15.59 | 23.12 | 10.62 | schematic, extracted out_stage |
| comparator offset after trim, 20 samples at typ | at most 12 mV | 2.32 worst (36.3 untrimmed) | | | schematic with mismatch |
| adaptation settling from reset | at most 200 us | 27.1 | 27.1 | 27.1 | logic with the model |
| total jitter at 1e-12, PRBS31 | at most 0.6 UI | 0.44 | 0.45 | 0.43 | model estimate |
| open load and 25 ohm flags | 1 | 1, 1 | 1, 1 | 1, 1 | logic with the model |
| n at lock, 75 ohm and 50 ohm | | 110, 173 | 139, 218 | 91, 139 | logic with the model |
| bits compared, bit errors | at least 256, 0 | 256, 0 | 256, 0 | 256, 0 | schematic, extracted out_stage |
| eye height at the far-end receiver, FFE75 register's set | at least 100 mV | 106.3 | 102.8 | 103.9 | schematic, extracted out_stage |
| eye width, the same | at least 0.55 UI (stretch 0.65) | 0.83 | 0.84 | 0.83 | schematic, extracted out_stage |
| ideal driver's eye at the same codes, the bound | | 133.2 | 133.2 | 133.2 | model of an ideal driver |
| model's eye against the transistors' | at most 20% | 13.00 (120.1 mV) | 10.39 (113.5 mV) | 15.24 (119.8 mV) | model against schematic with extracted out_stage |
| tap stream mismatches | 0 | 0 | 0 | 0 | schematic, extracted out_stage |
| termination error (our own row) | within 5% | -0.02 | -0.43 | 0.44 | schematic, extracted out_stage |
| replica error (our own row) | within 5% | -0.80 | 3.27 | -1.23 | schematic, extracted out_stage |
| devices over a safe-operating limit, lane and adapt bench | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, extracted out_stage |
| energy per bit | 8 pJ/bit stretch | 18.6 | 17.8 | 20.1 | schematic, extracted out_stage |
| retiming tap errors, margin | 0 | 0, 197 ps | 0, 195 ps | 0, 194 ps | schematic, extracted out_stage |
| logic bench cases, failures, unknowns after reset | at least 6, 0, 0 | 19, 0, 0 | | | logic |
| routed logic: setup and hold slack at slow, at fast | at least 0 ns, 5% derate | 0.555, 0.219; 0.821, 0.058 | | | flow |
| routing violations | 0 | 0 | | | flow |

The output stage passes the kit's DRC with no error and matches its schematic in LVS (9,703 um2), and
its layout fault (the REP-side collector of the 75 ohm pair left off the vcc trunk) is caught by LVS.
The three faults of the lane's configuration were caught in the same run. The lane ran at n 113, 141
and 90 with beta 92 and the FFE75 register's set, main 59, pre 6, post 31, at every corner.

A transient run proves no low error rate, and ngspice's devices are silent in transient. The total
jitter is the model's estimate at 1e-12, assuming 0.5 ps rms white clock jitter, the simulated 5 GHz
duty and the driver noise of a .noise run, and nothing else. The model's PRBS31 run of 2^20 bits reaches
about 2e-6, so the 1e-12 point is an extrapolation of the dual-Dirac fit.

![Channel loss](doc/plots/channel_loss.png)

![Far-end eye at typ](doc/plots/eye_typ.png)

![Far-end eye at slow](doc/plots/eye_slow.png)

![Far-end eye at fast](doc/plots/eye_fast.png)

![Margin scan of the trained point](doc/plots/margin_scan.png)

![Training trace at typ](doc/plots/training_trace.png)

![Bathtub at typ](doc/plots/bathtub.png)

![Output stage layout](doc/plots/out_stage_layout.png)

The eyes were drawn by `python3 -m txlane.plots` from the lane waves of the lane bench at commit
3de6d36 (`signoff sim` at each corner), whose lane circuit and codes the later commits keep. The margin
scan is the model's, at the FFE75 register's set (`make margin-scan`, `doc/model.rst`), and the bathtub
is the model's PRBS31 run at typ at the same codes (`python3 -m txlane.model.plots`).

## Codes

The lane runs at the n that the logic finds on the model at the corner it runs, and at the FFE codes
that the cable's register holds. The lane bench measures the model's blocks at its own corner, runs the
RTL in Icarus (through cocotb) around the model's loop plant from reset to lock and into mission mode at
half ones, and takes n and the FFE codes that the logic loaded at lock from there. A chip does not know
its corner, so the FFE75 register holds one set for the 75 ohm cable, and the lane runs that set at typ,
slow and fast. The replica codes follow the logic's rule. The adapt bench does the same for both modes
and the two bad loads.

| register | 75 ohm | 50 ohm | from |
|---|---|---|---|
| beta (code / 128) | 92 | 64 | the output stage bench's fit of Z_out at typ with the pad coil (96.05 and 64.65; the 75 ohm register stays 4 codes under its fit, as it did before the coil) |
| main, FFE off | 86 (10.75 mA) | 127 (15.875 mA) | the specification's launch |
| FFE75 and FFE50 (main, pre, post), the reset and the value to write | 59, 6, 31 | 98, 0, 46 | 75 ohm: the lane's eye, 106.3 / 102.8 / 103.9 mV and 0.83 / 0.84 / 0.83 UI at typ / slow / fast (CI run of commit 8cb581c); 50 ohm: fills the peak of 18.0 mA, and no lane run has judged it |
| n at lock | 110 at typ | 173 at typ | the logic on the model |

The 75 ohm set meets the specification's 100 mV with 2.8 mV to spare at slow. An ideal driver at the same
codes (tap currents of exactly 125 uA a code with 20 ps edges, a termination of exactly 75 ohm that takes
no signal current, and the specification's 200 fF at the pad) gives 133.2 mV through the same channel, so
the lane keeps 77 to 80% of that bound, short of the 90% that the plan set for it. The driver's own
edges and settling take most of the rest (its own PRBS7 run through the same channel gives 111 to
116 mV, with its tap inputs from sources of 20 ps edges through 300 ohm in place of ffe_mux), and the data path ahead of it takes 9 to 12 mV (same run, `doc/model.rst`, The lane's
comparison).

## Using it

The project needs ngspice, xschem, Icarus Verilog, Yosys, Magic, KLayout's Python module, the kit's stock
OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with the packages of `requirements.txt`, and `signoff`, the sign-off command of this workplace. `.ci/run`
installs the packages in a virtual environment, `build/venv`, and puts its `bin` first on `PATH`, so the
benches' `python3` is that environment's. To work by hand, do the same:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
export PATH="$PWD/build/venv/bin:$PATH"
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is on the open-items list, and is no sign-off.

| command | what it does |
|---|---|
| `make test` | the netlists, the channel check and the layout, then the unit tests beside `signoff run signoff/lane.toml` and `signoff run signoff/out_stage.toml` |
| `make layout` | the output stage's GDS in `build/layout/` from `layout/out_stage.tcl` |
| `python3 flow/run.py` | the logic through the kit's stock OpenROAD flow, with its slacks at slow and fast |
| `make lane` | netlists the cells and runs the lane bench at the typical corner |
| `make bench BENCH=out_stage CORNER=slow_cold` | one block bench of `benches/blocks/` at one corner of `benches/corners.toml` (the three corners and five crossings) |
| `make crossings` | every block bench at the five crossings, outside CI, into `build/crossings/` |
| `make crossings-adapt` | the adapt bench at the five crossings, outside CI, into `build/crossings/` |
| `make margin-scan` | the model's margin scan of the trained point at typ, slow and fast, outside CI, into `build/margin/`, and `doc/plots/margin_scan.png` |
| `make review` | the review's benches outside CI (the stage-side top-up against REP's speed, return loss at the coil model's bounds, tail_dac11's operating point), into `build/review/` |
| `make power` | the supply power of every block of the lane at one corner (`CORNER=typ`), outside CI, about 20 minutes |
| `make plots` | the channel-loss plot and the training trace in `doc/plots/` (the eyes need lane runs' waves: `python3 -m txlane.plots --eye typ=WAVES --eye slow=WAVES --eye fast=WAVES`) |
| `python3 benches/logic/run.py` | the logic bench and the Icarus reset test |

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. On a clean clone of commit 8cb581c with an empty HOME it took 20.8 minutes on 8 cores, within the 30 minutes aimed for. signoff's rows took 15.3 minutes, with each lane's transient at 540 to 590 CPU-seconds after its block simulations and training, and the three faults then took 5.2 minutes. It ended with `SIGNOFF PASS` for `signoff/out_stage.toml` and `SIGNOFF PASS` for `signoff/lane.toml`, with every row met at typ, slow and fast and the energy stretch row printed as missed. The open-items list still holds items of our own (review items and the energy stretch).

## Open items

`signoff/pending` is the one list of figures not met yet and of parts not built yet. CI prints it.
