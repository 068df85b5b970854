# 10 Gb/s transmit lane with an adaptive active termination

This is the transmit lane of a broadcast serialiser and 75 ohm cable driver on IHP SG13G2. It takes a
64-bit word at 156.25 MHz and drives a 10 Gb/s NRZ stream into 75 ohm or 50 ohm coax from one pad,
SDO. The fast path is npn13G2 current-mode logic on a 2.5 V supply (vcc), and the serialiser, bias and
control are 1.2 V CMOS (vdd).

In place of a poly back-termination resistor, the pad is terminated by a second transconductor. A 1/4
replica of the output stage, driven by the same data, makes a node REP across a fixed resistor. The
termination pair adds gm (V_REP - V_SDO) to SDO, so the output impedance is 1/gm, and a slow loop
trims gm until the low-passed pad equals the low-passed replica. The impedance then follows the DC
load (75 ohm or 50 ohm) and no signal current is lost in a back termination. The idea follows
Nauta and Dijkstra, "Analog Line Driver with Adaptive Impedance Matching", sections II and III.

The lane is designed at transistor level in ngspice: xschem leaf cells in `cells/`, hand-written SPICE
levels in `spice/`, and plain ngspice or Python benches. The logic, the bit-by-bit model, the
calibration path and the layout of the output stage are not built yet (see Open items).

## Block diagram

```
 word[63:0] @156.25M -> [gearbox 64:32, RTL] -> d[31:0] @312.5M
   -> [ser32to8: 16 x ser2_cmos @312.5M, 8 x ser2_cmos @625M] -> 8 x 1.25 Gb/s CMOS
   -> [cml_conv x 8] -> [mux8to2: 4 x 2:1 @1.25G, 2 x 2:1 @2.5G] -> E, O @5 Gb/s
   -> [ffe_mux: retiming + 3 x 2:1 @5G] -> pre, main, post @10 Gb/s
   -> [predriver x 3] -> [out_stage: 3 tap pairs, replica, termination] -> SDO -> [pad_esd] -> channel
        tail_dac5/6/7 (taps), tail_dac11 x 3 (replica), zcode_dac + cgm_bias (termination), bias_gen (vbn)
 SDO, REP -> [lp_filter x 2] -> [lvl_shift x 2] -> [strongarm + trim] -> CMP_OUT -> logic   (not built yet)
```

A one leaves the pad as the main tap current flowing into SDO, so SDO is active low. Bit i of a word
leaves in UI i. The conventions, port orders and the tree's bit order are in `doc/blocks.rst`, the
output stage in `doc/out_stage.rst`, the design review in `doc/design_review.rst` and the failures met
on the way in `doc/design_notes.rst`.

## Results

Every figure below comes from transistors (schematic, with the kit's junction areas and estimated
wire loads): the lane bench at each of the three corners, over 260 compared bits of PRBS7 after 100
bits of warm-up, as printed by `.ci/run` on a clean clone of commit 9f4af63. No figure here comes from
the model, which is not built yet, and no layout has been extracted. A transient run proves no low
error rate: ngspice's devices are silent in transient.

| figure | limit | typ | slow | fast |
|---|---|---|---|---|
| bits compared at the far end | at least 256 | 260 | 260 | 260 |
| bit errors | 0 | 0 | 0 | 0 |
| eye height at the far-end receiver node | at least 100 mV | 169.0 mV | 160.9 mV | 171.5 mV |
| eye width at that node | at least 0.55 UI (stretch 0.65) | 0.81 UI | 0.81 UI | 0.80 UI |
| tap stream mismatches against b(k+1), b(k), b(k-1) | 0 | 0 | 0 | 0 |
| devices over a safe-operating limit while conducting | 0 | 0 | 0 | 0 |
| energy per bit, all supplies and the far-end termination | 8 pJ/bit stretch, typ | 18.1 pJ/bit | 16.0 pJ/bit | 20.3 pJ/bit |
| SDO 20-80% rise and fall, median | | 65.7, 63.9 ps | 66.7, 64.0 ps | 64.5, 63.0 ps |
| REP 20-80% rise and fall, median | | 66.2, 59.8 ps | 69.9, 62.2 ps | 63.2, 57.8 ps |
| termination code n found as training would | | 105 | 116 | 95 |

The edge times are taken between the lowest and highest levels of the run, which with FFE on are the
FFE peaks, so only full swings between peaks count and the figures are not comparable with the 21 to
26 ps that the output stage bench gives with FFE off. The lane runs with the termination tail nearly
off: `zcode_dac` takes about 3 us to settle from power-up, and the run starts from a 200 ns settling
of the operating point, at whose end the termination pair carries under 1 uA. At the match the
termination carries only its standing current, so the pad swing is expected to be about the same.
What these runs lack is the absorption at the pad of reflections from the far end. The impedance,
return loss and launch rows wait for the adapt bench. The channel itself is checked by
`python3 -m txlane.channel --check`: 14.00 dB at 5 GHz and 0.400 ohm DC for both coax models, and the
transient pulse within 0.43% of the FFT of S21 at its peak.

![Channel loss](doc/plots/channel_loss.png)

![Eye at the typical corner](doc/plots/eye_typ.png)

## Codes at the typical corner

The logic and the model will find the mode codes. Until they exist, the lane runs with codes found
by `python3 -m txlane.search`, a search on our own transistor simulations of `tx_driver` with its
channel at the typical corner:

- n: bisection over the 8-bit code with FFE off (main 86 codes for 75 ohm) and static ones, until SDO
  equals REP, as training does. The lane bench repeats this search at the corner it runs, so each
  corner's lane runs with the n that training would find there.
- Delta: the offset added to n at the termination DAC whose Z_out at 100 MHz, worse of both static
  states, lies nearest the load.
- FFE: the far-end response to one main-tap bit is simulated once, scaled and shifted to the other
  taps, and summed over PRBS7 for every main, pre and post code that keeps the peak current at or
  below 13.3 mA. The codes of the highest eye are taken and then checked in the lane.

| code | 75 ohm, typical corner | from |
|---|---|---|
| n (termination, FFE off) | 105 at typ, 117 at slow, 96 at fast | `find_n`, repeated by the lane bench at each corner |
| Delta | 10 (Z_out 75.5 ohm; 9 gives 76.1, 11 gives 74.4) | `python3 -m txlane.search` at typ |
| main, pre, post | 72, 0, 34 (9.0, 0 and 4.25 mA, peak 13.25 mA) | pulse-response search at typ, estimated eye 189 mV |
| replica | round(8 c 128 / n) for each tap code c | the rule the logic will apply |

The pre tap came out at zero: with this channel the first post-cursor dominates, and every code put
into pre was worth more in main. Delta is about twice the 5 codes first planned, because Z_out at the
match code is 81 to 82 ohm at typ (see the output stage's notes).

## Using it

The project needs ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, scipy,
matplotlib and pytest, and `signoff`, the sign-off command of this workplace. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on
the open-items list, and is no sign-off.

| command | what it does |
|---|---|
| `make lane` | netlists the cells and runs the lane bench at the typical corner (about 40 minutes on one core) |
| `make test` | the unit tests, the channel check, the behavioural lane, and `signoff run signoff/lane.toml` |
| `make plots` | the channel-loss plot and the typical-corner eye in `doc/plots/` |
| `python3 -m txlane.search --header H --netlist N` | the code search above, with a corner header and the cell netlist |

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. On a clean
clone of commit 52ecdb9 it passed in about 81 minutes on 8 cores, with `SIGNOFF OPEN` (every failing
item is on the open-items list). That is well above the 30 minutes we aim for: the lane bench takes
about 40 minutes a corner on one ngspice thread, and the circuit fault reruns it at typ after the
three corners.

## Open items

`signoff/pending` is the one list of figures not met yet and of parts not built yet. CI prints it.
