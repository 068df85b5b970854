Design notes
============

Each entry is a failure met while building the lane, with its cause and the fix. Figures come from
the block benches in ``benches/blocks`` or the lane bench at the typical corner, as named.

Lane bench
----------

**Node {vdd} left floating.** With the whole lane in one deck, the tail DACs' reference switches sat
at 0 V and the operating point settled with the DAC references at 6 to 8 V and 114 mA drawn from vcc.
The lane's x line carries about 150 nodes, and ngspice replaced the late node tokens that match a
parameter name (``vdd``, set by the corner) with the unconnected node ``{vdd}``. A short x line, or a
deck without the kit's capacitor and diode libraries, hides it. The bench now names its supply nodes
``vdd_supply`` and ``vcc_supply``.

**No operating point for the whole lane.** ngspice's Newton iteration, gmin stepping and source
stepping each failed on the whole transistor lane, after 10 to 20 minutes together, although every
block converges alone. The C2MOS latches of ``ser2_cmos`` leave floating nodes while their clock is
still, and the CML latches start balanced. Nodesets on every latch output did not help, nor did an
``rshunt`` of 1 Gohm, nor node-by-node guesses from each block's own operating point. A run from
zero with ``uic`` starts, but the bias and the termination's start-up would need microseconds, and
``.ic`` values for those nodes alone stopped the first time step. The bench now takes the operating
point from ngspice's transient fallback (``optran``): 200 ns of settling at the bench's time-zero
levels in 100 ps steps, with every latch output given a starting state.

**Termination DAC slow from power-up.** From power-up, ``zcode_dac`` overshoots: its gate line of
about 60 pF (255 units of 32u/1u PMOS) charges to near vdd at once, all branches turn off, and only
I_u (13 uA) through the cgm sink can pull it back, so the termination tail takes 2 to 4 us to reach its
current (2.38 mA at code 183 after 4 us). The 200 ns of ``optran`` leave it far from settled, so in
the lane runs the termination tail is still rising while the bits are compared. Two ways round it
failed. A start-up pull from the gate line to ground, gated by ``iunit``, did nothing, because
``iunit`` follows the gate line up through R_b. Letting the lane settle for 4 us with its clocks still
did settle the tail, but 0.7 ns after the clocks started ngspice stopped ("timestep too small", 1e-21
s) in a device of ``zcode_dac`` or ``cgm_bias``, with the step limit at 1 ns or 100 ps, with gear
integration, and with self-heating off in the tail mirror. ``optran`` in 1 ns steps over 4 us stopped
at its first step, in a cascode of ``cml_conv``. A probe of a typical-corner lane deck showed the
termination pair carrying under 1 uA at the start of the transient. The run with a settled tail stays
an open item.

**Figures not read by signoff.** The first whole sign-off run read no figure of the lane bench: the
bench printed ``lane.bits = 260``, while signoff reads bare names and adds the bench's name itself.
The rows then failed for want of a value, not on the circuit. The bench prints ``bits = 260`` now.

**Goals without a figure.** The second sign-off run failed its two goals (tap errors and safe-operating
violations) with "no figure", although the bench printed both counts. A goal sees only the figures of
the specification rows, and no row carried these counts. They are now recorded by two stretch rows,
``tap_errors`` and ``soa_violations``, and the goals bound ``spec.tap_errors`` and
``spec.soa_violations`` at zero.

**Eye width read short.** The first transistor runs gave an eye width of 0.39 UI at typ and slow and
0.78 UI at fast, while the plotted eye was open over most of the UI at every corner. The rows were
centred on the phase with the widest gap around the mid level over the whole run, which can put a
row's edge inside the eye, and the width does not wrap round a row's edge. The bench now centres
the rows again on the best opening of the compared bits. The same waveforms then give 0.78, 0.79 and
0.78 UI.

**Slow behavioural lane.** The first behavioural run took 5 minutes for 420 bits. The 32 kit buffers
that drive the bus cost about 12 us of PSP evaluation per device and iteration, and ``tran 1p``
also set the largest step to 1 ps. With a 5 ps step limit, which the truncation-error control
shortens at every edge, the behavioural lane takes 2.7 minutes.

**First transient step.** With ``tran 1p`` the lane stopped at the first time point ("timestep too
small", in a device of ``cgm_bias``). The operating point was sound, and the same deck runs with a
2 ps output step, so the bench writes ``tran 2p`` with a 5 ps step limit.

**False ringing from interpolated output.** With ``.options interp`` and a step limit above the
output step, the written far-end voltage fell to -1.5 V before any bit had been sent, in the channel
alone too. Without ``interp`` the same run is flat at 2.5 V until the first bit arrives. The bench
writes the simulator's own time points, and the measurements interpolate between them.

**Slow safe-operating checks in the adapt bench.** The adapt bench's transistor runs checked safe
operation with about 1,670 ``let`` lines over ``.save all``, and each one searched every saved vector,
which took a fifth to a half of each run. The runs now save only the device nodes, collector currents and
the vectors they read, and check the raw file in Python with the lane's functions. The violations found
are the same.

**Operating points paid twice.** Every tx_driver operating point in the adapt and block decks failed
plain Newton before dynamic gmin stepping converged, and ``ac`` after ``op`` paid for both. The decks now
set ``.option noopiter``. The points agree within 0.05 uV, and only the balance figures move, in their
sixth digit.

**A step limit that reversed time in d_cosim.** A 5 ns step limit in the comparator bench stopped d_cosim
with "time reversal in Icarus Shim VPI", because ngspice rejected a long step after Icarus had advanced,
and a trap retry then stopped on its timestep. The limit stays at 2 ns.

**The lane ran its compared bits off balance.** ngspice's ``optran`` does not advance the history of a
lossless line, so the channel's 2 ns bulk delay looked like 75 ohm to ground at both ends while the
lane's operating point was found. The transient began with SDO at 0.70 V and the far end at 1.25 V
instead of about 1.77 V and 1.79 V, and the cable ladder's slow sections kept SDO's mean drop 55 to
110 mV above REP's through the compared bits. That alone read as a replica error of -5.3% at typ. The
bulk delay is now 200 LC sections (cut-off near 32 GHz), and the channel check still passes. With 400
sections in a test channel the lane's replica error at typ was -1.29%.

**The model's eye above the settled lane's.** Once the lane started from the right state (channel delay
as LC sections), the stage tap and the extraction in, the transistor eye at typ was 106.6 mV and the
model's at the same codes about 134 mV, a model error of 25.5% (25.0% at fast, 18.3% at slow; lane
bench at commit dc31728). With the lane off balance the two had agreed within 3 to 9%. The stage
node's standing offset from REP (26 mV at typ) was not the cause, since it moved by 0.5 mV across the
compared bits. The driver is: in a PRBS7 run into R_L, its pad leaves the sum of its measured steps by
31 mV rms, mostly in a term that follows every transition whatever its direction, which no sum of
steps can give. The transistor driver with the channel gave 115.1 mV at the lane's codes and the
driver's own PRBS7 drop through the model's channel 116.6 mV. For a while the lane's model eye
came from that PRBS run at the lane's codes, which put the model 7.5 to 9.4% high on the CI files of
commit 032cf90, but that judged a transistor run, not the model (see the next note).

**The model row judged a transistor run.** The model_agreement row took its model eye from the
driver's PRBS7 transistor run at the lane's pattern and codes, while the model that trains, searches
the FFE codes and estimates the jitter still summed linear steps and read 18 to 26% above the lane. The
row now reads ``run.link_eye``, that model, and the driver's PRBS eye is printed beside it only to read
the gap by. The cause was mended in the model: three terms of the driver, a correction of each bit's
response, one for every transition and one for every lone bit, ride on the main current and are
fitted to a pattern run of their own (see the model page, Driver terms). Two ways that did not carry
the term were tried first on scratch runs at typ. The even part of a rising and a falling main step
(a single transition's own term) left 30 mV of the 34 mV rms, because a transition among others is not
a lone step. A fit on random bits driven on each tap independently left 30 to 43 mV, because the tap
devices then reach pad levels that the FFE never gives them, where a response per ampere no longer
holds across codes. Fitting on the lane's PRBS7 itself was ruled out: its transitions are its bits
shifted by six UIs, so a transition term and a linear response cannot be told apart there.

**One FFE set for every corner.** The lane bench took its FFE codes from the model's search at its own
corner (62/4/30 at typ, 59/6/31 at slow, 61/7/28 at fast), though a chip does not know its corner and
its FFE75 register holds one set. At slow the lane gave 70.0 mV at the register's old reset of 66/0/30
(lane bench of commit 01fee65 at slow, termination error -0.46%), under the specification's 100 mV. A
run of the lane's driver end reported with the fault gave 97.8 mV at slow at the typical corner's
62/4/30; we did not run that case in the lane. The lane now
takes the codes that the logic loads from the register at lock, and FFE75 resets to 59/6/31, which
gave 106.3, 102.8 and 103.9 mV at typ, slow and fast (lane bench of commit bbdbd93). The margin at
slow is 2.8 mV, against an ideal driver's 133.2 mV at the same codes through the same channel.

**Crossings adapt bench on the schematic output stage.** ``txlane.blocks --adapt`` copied the lane's
library but not its ``[[cell]]`` tables, so ``make crossings-adapt`` simulated the schematic
``out_stage`` while the lane's adapt bench uses the extraction, and the crossings' return loss read 1.2
to 1.4 dB high. The configuration now carries the lane's drawn cells, and the target builds the layout
first.

**A margin scan flat in n.** A scan of the model's eye over n was flat, because once the block runs
hold measured pad steps and Z_out(f) the link reads n nowhere else, and both are taken at the match
alone. The margin bench (``txlane.model.margin``) takes the three pad steps and the static-ones Z_out(f)
again at each scanned n, with the replica codes of that n, about 30 s a code. Below the match the
re-measured pad shows the termination pair off balance (Z_out at 100 MHz 131 ohm at n = 79 at typ),
which the pad at the match never saw.

**The comparator bench held the lane back in CI.** Its 20 samples took 120 to 390 s of CPU each, and
signoff started the lane's runs only after them. ngspice cuts trtol to 1 in a deck with XSPICE devices,
which nearly doubled the steps at each comparator clock, and half the run was the untrimmed ramp pair.
The bench now sets xtrtol=7 and runs ramps of 2.5168 us, which keeps the clock phase of the search and
the trimmed ramps. A sample takes 80 to 95 s, the worst trimmed offset is unchanged at 2.32 mV, and two
samples ended one trim code higher on a near tie.

**Operating points solved twice.** The adapt bench's sweeps and the model's termination runs solved
each operating point by ``op`` and again inside ``ac``. With ``keepopinfo`` the AC run leaves its
operating point as a plot, and the DC figures are read there. Every figure is unchanged and the adapt
bench takes 13% less CPU.

**Zero-volt meters stopped optran.** With a zero-volt source in every supply pin of tx_lane's calls,
optran failed at its first step for all three step sizes, though the same sources in tx_driver's calls
and at the top level ran. We did not find the cause. The power run meters with 1 mohm resistors
instead, which drop a few microvolts and settle as the lane bench does.

**A larger step limit stops the lane.** To cut CI time, the lane's transient was tried at a 7 ps and a
10 ps step limit. Every run, after each of the three optran steps, stopped with "timestep too small" in
zcode_dac's xqrs (npn13G2v) at 0.34 or 2.1 ns, after the HBT model reported a NaN from its temperature
limiting. So the 5 ps limit is held by the transient's first nanoseconds, not by accuracy, and it
stays until that device's start is understood.

**A sign-off that ran nothing.** When ``make test`` first ran the two sign-off configurations beside the
unit tests, they were phony targets of one pattern rule (``signoff-%``). make applies no pattern rule to
a phony target, so it printed "Nothing to be done" for both and the test target passed on the unit
tests alone (a clean-clone run of commit c8052d7, stopped after 3 minutes). The two rules are now
written out.

**The flow stopped under make test.** Run by hand, ``flow/run.py`` routed the logic, but under
``make test`` the flow's own Makefile inherited the jobs and output-sync flags of the make above it and
stopped at its floorplan with "No rule to make target 2_1_floorplan.sdc" (CI run of commit 41ab6bb).
The script now starts the flow's make without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES, and the
CI run of commit 032cf90 routed it.

Blocks
------

**vbn settled in 500 ns.** The first ``bias_gen`` put 10 kohm between its diode and the 10 pF that
holds vbn, a time constant of 100 ns, so the lane's CML tails needed about 500 ns to reach their
current from power-up. 1 kohm brings it to about 20 ns, and the 10 pF still holds vbn against the
tails' kickback, since at 5 GHz its impedance is a few ohms.

**cml_conv input device over vce_max.** In the first behavioural-plus-transistor run the input pair of
``cml_conv`` reached V_CE = 1.75 V while conducting. While a and ab cross near 0.6 V neither input
conducts, the tail falls to about 0.1 V, and the device that turns on next briefly has its collector at
the cascode's off level. The cascode base divider was lowered from 0.78 vcc to 0.70 vcc.

**cml_conv cascodes over vce_max at the fast corner.** With the cascode bases at 0.70 vcc, a cascode
that turns on while its collector is still at vcc sees vcc - vcas + V_BE, 1.61 to 1.63 V at the fast
corner in the lane. The divider now sits near 0.775 vcc, which gives 1.42 V in the block bench. Raising
vcas alone would have put the input pair back over its limit, because an off cascode carries no
current and its emitter floated to about vcas - 0.35 V. A 2 uA NMOS bleed on each emitter holds it
near vcas - 0.7 V, and about 5 fF of cmim on each emitter node takes 0.1 V off the kick that the rising
input base couples into the off collector while a and ab are both low. The bench is now driven like
``ser2_cmos``, with ab one inverter behind a. The worst conducting V_CE at typ, slow and fast is 1.34,
1.32 and 1.41 V on the input pair and 1.37, 1.28 and 1.42 V on the cascodes. The 20-80% rise is about
4 ps longer (``benches/blocks/cml_conv.sp``).

**cgm_bias start-up stalled the lane.** The first start-up circuit pulled the mirror on through an npn
whose base sat on a clamp node, and released it with a second npn held in deep saturation (V_CE of
14 mV) once the core ran. In the lane the time step fell to 6e-24 s at 8 ns in that saturated device,
with or without its self-heating, and the run stopped. An NMOS release device was tried next: a
1u/1u one let go before the core had started (I_u stayed at 0.6 nA at typ), a 0.5u/4u one held on at
the fast corner (I_u 9.1 uA). The start-up is now an npn13G2v follower from a two-diode clamp into
the base line. It lifts the base line from zero and is cut off (V_BE about 0.5 V) once the core runs,
so no device is left saturated. I_u is 13.02, 14.91 and 13.14 uA at typ, slow and fast, as before.

**Standing sink starved in the lane.** In the lane, 200 ns of ``optran`` left the 16 I_u standing sink
of ``cgm_bias`` at 25 to 42 uA against 208 uA, with its emitter near 0.07 V, so with REP at 2.51 V it
conducted at V_CE 2.40 V, over the 2.2 V of npn13G2v. The core's PMOS mirror (40u/4u) had a gate line
of about 2 pF that only about 5 uA discharged at start-up, and the core took 375 ns to settle. A mirror
of 28u/1.4u has a quarter of the gate area and settles in 85 to 97 ns from zero state at every corner.
R8 is 4% longer, so Q8's emitter sits at 0.535 V at the fast corner and V_CE is 2.09 V with its collector
at vcc, and R9 is retrimmed to keep 16 I_u (ratio 1.001, 0.998 and 1.000 at typ, slow and fast, from
``benches/blocks/cgm_bias.sp``). I_u is now 13.05, 14.94 and 13.18 uA. ngspice stopped in Q1 during a
fast supply edge at the slow corner, in the old cell too, so the bench ramps the supplies in 2 ns.

**ser2_cmos polarity.** The C2MOS master, slave and latch each invert, so the first input reached the
selector through three inversions and the second through four. An inverter at the second input
fixed it. A pass-gate latch after the slave was rejected before simulation, since the slave's output
is not driven while ck is low and would share charge with the held node.

**ser2_cmos output edges and skew.** With a 1u/2u output inverter, q had 120 ps edges. At 1.5u/3u the
edges are 111 ps, but the small inverter that makes qb then drove a larger gate and the q-qb skew grew
from 31 to 50 ps. A 1u/2u inverter there brings it to 29 ps at typ.

**Pad capacitance.** The first ``pad_esd`` measured 264 fF (an 80 fF pad estimate, a 9.5 um cmim and
47 fF of ESD diodes). A 50 fF pad estimate and an 8.2 um cmim give 198 to 203 fF.

**R_rep short by its heads.** At l = 3.4 um the rppd heads made R_rep 238 ohm, so SDO sat 23 mV
below REP at the match and the launch was 785 mV. At l = 3.58 um it is 250 ohm, with -2 mV and 802 mV.

**Every edge over vce_max.** The lane counted 12 devices over vce_max at typ: the predriver pairs at
1.83 V and the main, post and replica tap devices at 1.67 to 1.81 V. A tap device starts and stops
conducting while its collector is still high, so its V_CE then is about vcc - V_high + 1.0 V for the
main dump side Q2 (40 ohm to vcc), more than the V_BE first assumed. The predriver now drives the tap
bases from its collectors (70 ohm loads, 5 mA tail) with a 102 ohm common-mode resistor that puts the
high level at about vcc - 0.53 V, and 0.6 pF on the common node keeps the tap base currents from
slowing the fall. About 1 mA of the tail flows in a 750 ohm resistor, whose current follows
vcc - 2 V_BE, so the level tracks the tap V_BE with temperature. The largest conducting npn13G2 V_CE
in the output stage bench is 1.536, 1.521, 1.536 and 1.550 V at typ, slow, fast and slow at 0 C, and a
predriver takes 12.5 to 16.5 mW instead of 21.6 mW. The pad-side base now sits 0.52 to 0.55 V above
SDO at the FFE peak (case 21 of the design review).

**Predriver level following vcc.** At the slow corner, 0 C and 2.625 V the pad-side main device Q1
conducted at 1.606 to 1.621 V. Q1 peaks as it turns on, so its V_CE follows the predriver's drop below
vcc plus half its swing, and that drop grew by 50 to 60 mV from 2.375 to 2.625 V: the 750 ohm resistor
to vss carried a current that rises with vcc, and the single 0.5 um tail device gained about 6% with
its drain voltage. The resistor is gone and the tail is two stacked devices from vbn (544 units over
136), so the drop moves by 8.6 to 12.3 mV over the supply range and Q1 stays at or below 1.41 V at every
corner and crossing (``benches/blocks/predriver.sp`` and the output stage bench). The pad-side base now
sits 23 to 31 mV higher above SDO at the fast corner.

**Predriver input pair forward biased.** With the predriver's input pair on the data level, its
base-collector junctions reached +0.45 to +0.52 V and its tail MOS drain sat near 1.8 V at the fast
corner. Input emitter followers, each with an rppd above its NMOS sink, put the pair at -0.33 V and
the highest MOS drain at 1.27 V.

**Undersized npn13G2v dump devices.** The dump-side npn13G2v devices were below the model's rating of
0.5 mA per um of emitter. At the fast corner the main replica's dump device lost its gain and pushed
2.3 mA out of its base, holding ``mainn``, and SDO's 20-80% fall grew to 71 ps. Sized to that rating,
the fall is 22 ps.

**Tail DAC accuracy.** The first 7-bit DAC had its mirror V_DS at 0.18 V, on the edge of triode, and
the current rose 4% from 0.45 to 1.0 V at the output. A larger resistor between the cascode gate and
the mirror gate puts the mirror near 0.3 V and the error within -0.5% to +0.9%. The first 11-bit
elements (0.3u/1u) ran in weak inversion and left the reference cascode without headroom (+2.2% at
0.9 V). Elements of 0.15u/2u at the same current density fixed it.

**Tail DAC under a switching tail node.** A 200 mVpp, 5 GHz swing at ``out`` bounced the cascode gate
by 78 mV through C_gd and raised the average full-scale current by 3.3%. A cmim on the cascode gate,
scaled to each DAC, brings this to 1.2% at 200 mVpp and 0.0% at 50 mVpp. Cascodes of 1.5u/0.3u in
place of 2u/0.5u cut the output capacitance of ``tail_dac7`` from 2.4 pF to 1.5 pF.

**Replica DAC floating at code 0.** With the pre tap at code 0, the pre replica's tail node floated up
towards the replica pair's emitter level, and the switches of ``tail_dac11`` saw 2.17 V from drain to
bulk at the fast corner. Two npn13G2v cascodes with their bases on vdd now sit between ``out`` and the
MOS DAC, so no MOS node rises above vdd at any code. A bare npn on the mirrors gave errors of 1.3% to
7.7%, because the 2 um mirror elements move about 20% per volt near 0.3 V, so each bit keeps its MOS
cascode below the npn, with wider cascodes and mirrors to fit the headroom. The reference has 127
elements in place of 128, which matches the step of ``tail_dac7`` at its working point (+0.8%), so the
replica ratio holds within 0.4% between 0.7 and 1.1 V (``benches/blocks/tail_dac.sp``). The cascode
needs its output at 0.6 V or more (0.7 V at slow), and the output capacitance falls from 566 fF to
95 fF.

**R_ptat from one long resistor.** A single rppd for R_ptat came out at 3.6 kohm, not 4.16 kohm,
because of its poly heads. R_ptat is now built from the same 4u x 3.58u unit as R_rep, so their
ratio holds over the resistor corners.

**Termination mirror and self-heating.** The npn13G2v tail mirror's output rose 2%/V with its
collector voltage, from self-heating (about 775 K/W) rather than Early effect. Two devices a side
bring it to 0.8% between 0.6 and 1.5 V.

**zcode_dac accuracy and settling.** The PMOS DAC was 1.5% to 3% low because its branches ran at a
V_SD of 0.3 to 0.4 V against the diode's 0.55 V. A self-biased cascode leaves less than 0.5% from the
PMOS side. Switching the large mirror gates dumped charge onto ``iunit`` and the gate line carried
about 65 pF, so a code step took 1.4 to 2.6 us to settle. Only small cascode gates are switched now,
and a step settles in 88 ns.

**Termination mirror over vce_max at start.** At the fast corner the termination mirror's output
devices conducted at V_CE 2.21 V in the lane. The DAC's gate line started near vdd, so the mirror
carried under 1 uA, V_BE of Q13 and Q14 fell towards 0.4 V and ``tterm`` rose to within that of REP.
Degeneration drops nothing at that current. A 340 kohm rhigh from vcc to the mirror's reference node
now holds about 5 uA in the mirror from power-up, and the worst conducting V_CE at fast is 1.97 V
(``benches/blocks/zcode_dac.sp``). It adds 0.3 to 0.5 code to the tail, which Delta absorbs.

**Standing sink at the slow corner.** The 16 I_u standing sink was 1.5% low at 2.375 V because the
PMOS feeding its reference ran out of headroom. A larger helper emitter lowers that node by 70 mV,
and the ratio is now 1.002 at every corner.

**Main dump side over vce_max at 2.625 V and 0 C.** With the termination rebuilt, the output stage
bench at the slow corner, 0 C and 2.625 V put Q2 (npn13G2, main dump side) at 1.642 V into 75 ohm. The
device turns off with its collector at vcc while its emitter is held by the rising Q1, so a collector
resistor cannot help. The dump side is now 32 um of npn13G2v with the collector on vcc (1.692 V against
2.2 V there). It switches about 40 mV off centre, which moves the SDO edges by 2 to 3 ps at typ.

**A large 50 ohm termination pair costs return loss while idle.** A 50 ohm pair of 20 um put about 48 fF
on SDO in the 75 ohm mode, and the return loss at the slow corner fell to 8.34 dB (8.62 dB with 15 um).
Both pairs are now 15 um a side. The price is a larger r_E share of Z_out (12.6% at 50 ohm), which shows
as 3.8% and 5.0% Z_out errors at the crossings of passives against transistors.

**Too small a 75 ohm pair leaves no stack.** With 10 um a side the pair needed beta 96 and n 169 at the
slow corner, and the stack margin fell to 28 mV. It was rejected for 15 um.

**The 13.25 mA FFE peak does not fit the degenerated pair.** At the slow corner at 0 C the tail node fell
to 0.332 V under the old peak, 18 mV short of the mirror's 0.35 V. About 13.0 mA is the largest peak that
fits, and the FFE codes hold it near 12.0 mA (74 mV of margin with a 150 mV wave).

**Bench parameters in B-source braces.** ``alterparam`` did not update parameters inside B-source
expressions, so the output stage bench's sweeps ran at their first value. The bench drives those nodes
from DC sources that ``alter`` reaches.

**Termination DAC rebuilt for a 200 ns start.** The PMOS DAC's gate line of about 60 pF charged to vdd
at power-up and the tail needed 2 to 4 us. The code DAC is now npn with emitter switches, so no large
gate line is switched, and a thick-oxide PMOS stage turns its current round into the 1:8 npn13G2v tail
mirrors. The selected tail settles from power-up in 49 to 79 ns and a 16-code step in 18 to 24 ns at
every corner and crossing run (``benches/blocks/zcode_dac.sp``). Three failures on the way: at n = 0 the
PMOS gate line was dragged to vcc by the supply ramp and drain-to-bulk reached 2.56 V (a keep-alive of
about 0.1 LSB, two clamps and a gate capacitor fix it); the tail's swing pumped the tail base line
through the output devices' C_cb, so the mean tail fell 7% at typ (a 4 kohm bleed and about 10 pF on the
base line fix it); the PMOS ratio was 2.6% low at the slow transistors with fast passives (the PMOS is
now m = 48 at 2 um length). A rise of 5 to 6% of the mean tail while SDO toggles at the two cold slow
crossings was the bench's sample mean (see below).

**cgm_bias start-up at 30 uA.** With I_u raised to 30 uA the core took 109 ns to start at the slow
corner at 0 C. A 200 kohm start-up resistor (was 830 kohm) and a smaller PMOS unit bring it to 27 to
46 ns over every corner and crossing.

**False drift in the bias benches.** Thick-oxide PMOS currents drifted by 2.5% over a microsecond in
the transient benches. It was trapezoidal integration with 1 ns steps, not the circuit. The bias
benches use Gear integration, and a supply ramp eased at both ends so the hot fast corners start.

**tail_dac5 floating at code 0.** With the pre code at 0 its output floated to 1.55 V at the fast corner.
An npn13G2v output cascode with its base on vdd holds every MOS node at or below vdd, and the mirror
and cascode were made four times wider, since they ran in triode under the new cascode node (-5% at
the slow corner at 0 C).

**bias_gen reference at the wrong V_DS.** The reference diode sat at 0.56 V while the tails run at
0.72 to 1.09 V, so the tails ran 4 to 14% high. A source follower from its drain to its gate puts the
reference near 0.9 V, the middle of the tails' range, and the error is -2.5 to +2.6% there.

**Replica DACs half-settled in the lane.** In the lane REP swung 0.46 to 0.52 V against SDO's 0.80 V, and
its slope against SDO's rose over the run, as in the first lane. The mirror gate node of ``tail_dac11``
carried 10,362 elements of 0.6u/2u, about 12,400 um2 of gate, which the 100 uA reference alone had to
charge, so after the 200 ns operating point each replica DAC sat near half its code (-51% at typ, -58%
at slow). The first lane's rising slope had the same cause, not the termination. Mirror elements of
0.25u/0.4u and cascode elements of 0.15u/0.3u, with R1 at 10 um so the mirror keeps 0.19 V, bring every
replica current within 0.13% of its operating point from the start at typ, slow and fast, and REP's
slope against SDO's within 1.5% of one (``benches/blocks/replica.sp``). The smaller elements carry about
3.5 times the random error each, which no run here has simulated.

**The lane would not start with the termination DAC's hold capacitors.** With about 10 pF of cmim on the
PMOS gate line (Cg) and on the tail base line (Ctd) of ``zcode_dac``, the lane's operating point stopped
in the DAC's npn devices at every optran setting tried (steps of 1 ns to 100 ps, gmin stepping, ``.ic``,
an RC on the supplies). ngspice's optran starts from the last iterate of the failed Newton run, where
vcc carried about -239 A, and a 20 ps supply step drove the PMOS drains to -1.5 V through the gate line,
after which the HBT self-heating returned NaN. Each capacitor now sits behind a 250 ohm rppd, and the lane
starts. The price is 2.4% of mean tail current lost while SDO toggles at typ (Ctd holds the base line
less firmly at the data rate). The model's termination runs met the same trouble at some codes, and such
a run is now tried again after optran's dynamic gmin stepping.

**The lane's eye at the slow corner.** With the degenerated termination on and settled, the lane gave
108.3 mV at typ and 83.3 mV at slow at FFE codes 66/0/30 (commit e6c6f17), against 169 and 161 mV from
the first lane, which ran with its termination nearly off. SDO's edges are 53 to 69 ps between the FFE
peaks, and the FFE peak is held near 12 mA for the termination's stack. The lane then took the FFE codes
of the model's search at its own corner (62 to 63 main, 33 to 34 post), and now takes the FFE75
register's one set (see One FFE set for every corner, above).

**The trim switch over its drain-to-bulk limit in the lane.** The lane counted the thick-oxide PMOS of
``trim_switch`` at 1.687 V (typ) and 1.703 V (slow) from drain to bulk, against 1.6 V, because its bulk
sat on vcc while a filter output was still more than 1.6 V below vcc after the operating point. The
switch is now two PMOS in series, each with its n-well on its own outer terminal, so a junction sees only
about the difference between the two filter outputs. The lane at typ counts no device over a limit
(``signoff sim`` at commit d05f835), and the worst on-resistance fell from 6.18 to 3.14 kohm (slow,
vcc - 1.1 V).

**The replica error read from window means.** The replica error was a slope between the means of 5 ns
windows, in which SDO's reflections and drift made up most of the spread, so it read -35% although the
two swings agreed. It now comes from each node's least-squares response to the sent bits, with a constant
and a drift, summed over the taps, which is what the low-passed nodes compare. This gives +0.1% in the
replica bench with a 75 ohm load and -5.09% in the lane at typ (commit d05f835), where REP's response
to the post tap is about 13% larger than SDO's. That part is not explained yet.

**The lane stopped at the fast corner on its first step.** In the clean-clone CI run of commit df38f77 the
lane's operating point at the fast corner came through optran's 500 ps steps, and then the transient
stopped at 20 fs in the main tap's pad-side device (timestep 6e-24 s). A smaller first step or Gear
integration stopped the same way, while the operating point from 200 ps steps ran through the whole
run. The bench now goes on to the next optran step when the transient stops like that, as it already
did when the operating point itself failed.

**The lane's fault went uncaught at the fast corner.** With the odd stage clocked on the crossed pair,
the retiming bench at the fast corner stopped in its lag search (too few bits overlapped at the lag it
tried, and then a lag that took the rows outside the bits sent) instead of counting tap errors, so the
row errored rather than failed and the fault counted as not caught. The lag search now passes over lags
that leave too few bits, and rows outside the bits sent count as wrong on all three taps.

**Open pad over the REP-side device's limit.** With the pad open, training walks n to 0, so the replica
codes round(8 c (n0/n + beta)) rose to 2047 and pulled REP to about 1 V. Q15, the REP-side device of the
75 ohm pair, then carried the whole tail at V_CE = D_REP + V_BE, 2.21 to 2.29 V against the 2.2 V of
npn13G2v (adapt bench, CI run of commit df38f77). The replica codes are now formed with n held at 64 or
above, below the lowest match code of 87, in ``rtl/replica_code.sv`` and ``txlane.deck.replica_code``.
Q15 then sees 1.78 V at typ and 1.72 V at fast, and OPEN still rises (``signoff sim`` of the adapt bench
at commit 2b0277a).

**Stage node overshoot after the pad coil.** With only the stage's own capacitance on its side of the
series coil, the coil held its current through each tap edge and the stage node overshot. Q1 and Q6
reached 1.61 V at typ and 1.70 V at fast in the out_stage bench (commit d754571). A 152 fF cmim on the
stage side brought Q1 to 1.45 V at typ and 1.52 V at fast (commit 360c591), at a cost of about 1 dB of
return loss at typ.

**The calibration tap and the coil's resistance.** With the calibration path on the pad side of the
coil, the termination pair settles I_L R_c away from balance, and the 150 mV wave return loss at the
fast corner dropped to 7.97 dB in the out_stage bench (8.08 dB in the adapt bench). A stage-side tap with
both beta registers raised by 2 R_c keeps the pair balanced at the same match code, 10.14 dB at fast
with Z_out within 0.5% in a scratch out_stage deck.

**The zcode_dac bench at slow_fast_passives.** Every DC point needed gmin stepping, because the off
code branches' emitters are held only by leakage at 100 C, and the transient stopped at the end of the
2 ns supply ramp on the HBTs' self-heating nodes. The bench now sweeps at gmin 1e-11 and runs its
transient at reltol 1e-4, and finishes in 8 minutes with the DC figures unchanged within 0.001%.

**The strongarm bench at fast_slow_passives.** The code 65 run stopped with "timestep too small" in the
shifter's follower. The bench now runs at reltol 1e-4 and its trips move by at most 0.1 mV.

**The tail DACs' settling measure.** Trapezoidal integration at 1 ns steps gave ``tail_dac7`` a false
slow tail of 20 to 37 uA, so the settling transient uses gear. A DC sweep run after that transient
settled ``tail_dac11`` about 5% low. A DC run after a transient in the same ngspice session starts from
the npn13G2v devices' leftover state, so the DC rows run first, and a reset clears the state.
``tail_dac11`` has one operating point. Four nodesets, a supply cycle and a reference cycle agree within
0.002%, and the lane's optran start comes within 0.21% at the replica's codes (termination bias page).

**A calibration tap on the pad side leaves the termination pair off balance.** With the series coil
between the stage and the pad, balancing the pad against REP left the pair's SDO side I_L R_c (about
15 mV) below REP, and that range was lost to a wave pulling SDO down (7.97 dB of wave return loss at
fast in the out_stage bench). We moved the tap to the stage side of the coil and raised both beta
registers by 2 R_c / (R_rep / 4) x 128, 5 codes (to 92 and 64), so the pair settles balanced at the
same match code and Z_out at the pad, R_pair + R_c, stays on the load (10.14 dB at fast). The model now
takes R_c(T) from ``pad_coil`` at each corner.

**Main's pad-side device over its limit in the predriver bench.** The predriver bench put main's Q1 at
1.602 to 1.633 V in the 50 ohm mode at three crossings because its load was not the circuit's. The
termination ran on the typical I_u at the typical match code, with no DAC drain capacitance on the
tails or REP. The bench now reads I_u from R_ptat, finds each mode's match code by bisection and
carries the output stage bench's capacitances. Q1 comes to at most 1.526 V (fast), and the real
zcode_dac, with about 290 fF on its tail, takes it lower still (1.398 V at slow_cold_high).

**zcode_dac's tail low under toggling at slow_fast_passives.** The bench averaged the samples of the
toggling window, and the transient's steps crowd at the edges where the pair is briefly cut off, so
it read the mean tail 11.7% low at slow_fast_passives and 5 to 6% high at the cold slow crossings. It
now takes time means with meas avg over whole periods, and the shift is +0.8 to +1.4% at every corner.

Layout
------

**Via cuts at the edge of a painted via.** Magic packed via cuts up to 0.025 um from the edge of a
painted via, which broke the kit's end-cap rules (V1.c1, M2.c1 and the like) at corners. Every via of
``layout/out_stage.tcl`` is drawn as both metals on the full box, with the cuts on a box inset by 0.1 um
(0.5 um under TopMetal1).

**An npn13G2V PCell that fails its own end cap.** The kit's npn13G2V PCell with a 3 um emitter leaves
0.04 um of Metal1 past its last emitter via and fails V1.c1 inside the device. The script extends each
such emitter finger by 0.1 um of Metal1.

**Extracted capacitance well above the estimates.** The extraction put 61.9 fF on SDO and 48.3 fF on REP
against the schematic's wire loads of 15 fF and 5 fF. About 23 fF of each is metal inside the kit's
devices that the estimate never counted. The stage bench's return loss fell by 1.1 to 1.5 dB at every
corner, to 7.32 dB at slow before the pad coil.

Logic
-----

**Open pad in the 50 ohm mode, and loads beyond the replica's reach.** With one replica floor of 64,
the 50 ohm mode's main code of 127 left a replica code of 1357 on an open pad, which put Q17 at 2.216 V
at ``fast_slow_passives``. The floor now follows the mode (64 at 75 ohm, 96 at 50 ohm, against lowest
matches of 87 and 132), which gives 1.907 V there. The floor also left loads just above
R_rep (56 / floor + beta) / 4 with only a false balance below it, where 99 ohm locked at n = 40 with
Z_out 130 ohm and no flag. n below the floor now counts as the open rail, so such loads raise OPEN and
TIMEOUT and never lock (logic bench case ``beyond_reach``).

**Lock after an open load far below the match.** Votes taken while n was clamped at the bottom stayed in
the lock history, so when a good cable was attached the first up vote completed the up-and-down rule and
lock rose at n = 16 against a match near 110. Votes taken at a rail now clear the history. The slip is
kept as the logic bench's fault.

**Ones count miscounted in Icarus.** Icarus 13 returned wrong values for ``$countones`` of an indexed
part-select inside a loop, so the ones window was wrong and the sparse-data case moved n at 10% ones. The
count is written out as additions.

**Word-clock paths too long.** A first estimate of the logic at the slow corner gave -3.1 ns of setup
slack (-6.1 ns before the ones count was split). The ones count is pipelined from the held word, the
replica divider uses shift-and-add and long division with no adder wider than 17 bits, and a tracking
decision is spread over three clocks.

**Stale replica codes at lock.** Read at the moment of lock, the replica code was 821 against 818,
because it had not yet followed the FFE codes that load at lock. The training entry now stops 0.5 us
after lock.

Channel
-------

**Coax ladder mismatch.** With the bulk delay taken out, a ladder with a skin network in series and a
dielectric R-C network in shunt gave S11 of -5.4 to -7.8 dB between 0.3 and 1 GHz, so the pad would
see about 130 + 55j ohm at 300 MHz. The shunt network is now the dual of the series one
(Y = Z / Z0^2), each fitted to half of the skin and dielectric loss, and the cable's return loss is
about 38 dB. A 20 ps ladder delay with 12 sections was 0.51 dB off at 15 GHz; with no added delay
and 10 sections it is within 0.22 dB.
