Blocks and interfaces
=====================

The lane is built from xschem leaf cells in ``cells/`` and hand-written SPICE levels in ``spice/``.
Every block keeps the electrical conventions and port orders below, and the netlists follow them.

Supplies and levels
-------------------

=========  ===============================  ===================================================================
net        value                            used by
=========  ===============================  ===================================================================
vcc        2.5 V (2.375 to 2.625 V)         HBT current-mode logic, output stage, termination bias, level shifters
                                            and short of the calibration path
vdd        1.2 V (1.14 to 1.26 V)           CMOS serialiser, DACs, bias, comparator, control
vss        0 V                              substrate and ground of both domains
=========  ===============================  ===================================================================

Current-mode logic uses two levels. A data pair sits at the top of a gate: its high level is vcc and
its low level vcc - 0.3 V, as it comes from rppd loads. A clock pair drives the lower level of a latch
or a selector, so it is shifted down by one emitter follower: high near vcc - 0.9 V, low near
vcc - 1.2 V. Every clock pair inside the lane comes from a ``cml_clkbuf``, which makes that level.

A logic one is the positive leg high (``q`` above ``qn``). At the pad a one steers the main tap current
into SDO, so SDO is active low.

``vbn`` is the gate voltage of the NMOS tails. It is made by ``bias_gen`` from a 100 uA reference, so
that one unit tail, ``sg13_lv_nmos w=2u l=0.5u``, sinks 50 uA with at least 0.3 V across it. A tail of
k units is written ``m=k``.

The MOS models allow 1.6 V on every terminal pair of a thin-oxide device, and 3.0 V from drain to
source but 1.6 V to the bulk of a thick-oxide one. No MOS drain may therefore sit on a node that swings
near vcc. A conducting npn13G2 must keep V_CE at or below 1.6 V, an npn13G2v at or below 2.2 V.

2:1 stages
----------

Every 2:1 stage, CMOS or CML, samples both inputs on the rising edge of its clock ``ck`` and sends
the first input while ``ck`` is low and the second while ``ck`` is high. The first input goes through a
flip-flop, and the second through a flip-flop and a latch that is transparent while ``ck`` is low, so
each input is stable while it is selected::

    first  --[FF ck rise]------------------+--> selected while ck low
    second --[FF ck rise]--[latch ck low]--+--> selected while ck high

The output therefore changes shortly after both edges of ``ck``, and the first input leaves first. The
next stage, clocked twice as fast, samples in the middle of these half periods. The bench lines up the
clocks of all stages so that this holds.

Tree wiring
-----------

Bit i of a 64-bit word leaves the pad in UI i. The 32-bit bus carries the low half-word and then the
high half-word, so bus line ``d[j]`` carries serial bit 32c + j in bus cycle c. Each stage takes the
stream of bit index r as its first input and that of r + N/2 as its second, so the order of the tree
is bit reversed at every stage. This table is the one place that states it.

===============  =========  =========================================  ===============================
stage            clock      stage output (bits 2N i + r)               first input, second input
===============  =========  =========================================  ===============================
ser32to8, 1st    312.5 MHz  s16[r], r = 0..15, bits 16 i + r           d[r], d[r + 16]
ser32to8, 2nd    625 MHz    s8[r], r = 0..7, bits 8 i + r              s16[r], s16[r + 8]
mux8to2, 1st     1.25 GHz   s4[r], r = 0..3, bits 4 i + r              s8[r], s8[r + 4]
mux8to2, 2nd     2.5 GHz    E = s2[0] (bits 2 i), O = s2[1] (2 i + 1)  s4[r], s4[r + 2]
===============  =========  =========================================  ===============================

ffe_mux retimes E and O on the 5 GHz clock (E1, O1) and delays each by one more period (E2, O2). Its
three tap selectors are 2:1 stages without their own flip-flops:

======  ===========  ============  =================
tap     first input  second input  bit sent in UI k
======  ===========  ============  =================
pre     E1           O1            b(k + 1)
main    O2           E1            b(k)
post    E2           O2            b(k - 1)
======  ===========  ============  =================

The pre and post pairs of the output stage are driven inverted, so their currents subtract from the
main current.

Ports
-----

Leaf cells are xschem schematics in ``cells/``, netlisted into ``build/netlists/``. Buses are written
out bit by bit, least significant first (``b0 .. b4`` stands for ``b0 b1 b2 b3 b4``). Reference
currents (``iref``) flow into a block from outside, 100 uA each in the benches, and the tail ports of
the DACs and of ``out_stage`` sink current.

=============  ===================================================  ===============================================
cell           ports, in order                                      notes
=============  ===================================================  ===============================================
ser2_cmos      d0 d1 ck q qb vdd vss
cml_conv       a ab op on vcc vdd vss vbn                           CMOS in, CML out
cml_latch      d dn ck ckn q qn vcc vss vbn                         transparent while ck is above ckn
cml_mux2       a an b bn s sn q qn vcc vss vbn                      q follows a while s is above sn, else b
cml_clkbuf     ip in op on vcc vss vbn                              data level in, clock level out
predriver      dp dn op on vcc vss vbn
bias_gen       iref vbn vcc vdd vss                                 vbn for 50 uA a unit tail
out_stage      prep pren mainp mainn postp postn tpre tmain tpost   see below
               rpre rmain rpost tail75 tail50 sdo rep vcc vss
tail_dac5      b0 .. b4 iref out vdd vss                            125 uA a step, pre tap
tail_dac6      b0 .. b5 iref out vdd vss                            125 uA a step, post tap
tail_dac7      b0 .. b6 iref out vdd vss                            125 uA a step, main tap
tail_dac11     b0 .. b10 iref out vdd vss                           125/32 uA a step, replica taps
zcode_dac      n0 .. n7 mode beta0 .. beta6 iunit tail75 tail50     see below
               repsink vcc vdd vss
cgm_bias       iunit istand vcc vss                                 see below
pad_esd        sdo vcc vss
lp_filter      in out vss                                           see the calibration path
lvl_shift      in out vcc vdd vss
trim_switch    a b enb
lvl_up         in outb vcc vdd vss
strongarm      inp inn clk trim0 .. trim6 q vdd vss
=============  ===================================================  ===============================================

The levels above the leaves are hand-written SPICE in ``spice/``:

=============  ===============================================================================================
block          ports, in order
=============  ===============================================================================================
ser32to8       d0 .. d31 ck312 ck625 q0 qb0 .. q7 qb7 vdd vss
mux8to2        i0p i0n .. i7p i7n ck1p ck1n ck2p ck2n ep en op on vcc vss vbn
ffe_mux        ep en op on ckp ckn prep pren mainp mainn postp postn vcc vss vbn
cal_path       sdo rep clk trim0 .. trim6 cal_short q vcc vdd vss
tx_driver      see below
tx_lane        see below
=============  ===============================================================================================

Output stage
------------

``out_stage`` holds the three tap pairs, their 1/4 replica with R_rep (one rppd of 250 ohm from
``rep`` to vcc) and one termination pair for each load. ``doc/out_stage.rst`` describes it in full.

===============================================  ============================================================================
port                                             meaning
===============================================  ============================================================================
``prep pren``, ``mainp mainn``, ``postp postn``  tap inputs from the predrivers. p above n steers the tap's current into SDO,
                                                 and the replica's into REP.
``tpre tmain tpost``                             common emitters of the tap pairs, into ``tail_dac5``, ``tail_dac7`` and
                                                 ``tail_dac6``
``rpre rmain rpost``                             common emitters of the replica pairs, into the three ``tail_dac11``
``tail75``, ``tail50``                           far ends of R_E of the 75 ohm and the 50 ohm termination pair, into
                                                 ``zcode_dac``
``sdo``                                          pad
``rep``                                          replica node
===============================================  ============================================================================

Termination bias
----------------

``cgm_bias`` makes the unit current I_u = V_T ln 8 / R_ptat, near 30 uA, with R_ptat built from R_rep
units, and ``zcode_dac`` turns the code n into n I_u for the tail of the selected termination pair.
Both also sink the standing current at REP, (n0 + beta n) I_u / (2N) with n0 = 56 and N = 4, which is
split between them as in the table. ``doc/termination_bias.rst`` has the circuits and their results.

=============================  =======  =======================================================================
port                           cell     meaning
=============================  =======  =======================================================================
``iunit``                      both     I_u, sourced by ``cgm_bias`` into ``zcode_dac``
``istand``                     cgm      sinks 7 I_u from REP, the fixed part of the standing current
``n0 .. n7``                   zcode    termination code n, vdd-level CMOS
``mode``                       zcode    vdd-level CMOS, high selects the 50 ohm pair (``tail50``)
``beta0 .. beta6``             zcode    beta code of the selected mode, beta = code / 128, vdd-level CMOS
``tail75``, ``tail50``         zcode    sink n I_u into the selected pair. Both carry a bleed of I_u/4, so the
                                        idle pair and a pair at n = 0 never float.
``repsink``                    zcode    sinks beta n I_u / 8 from REP
=============================  =======  =======================================================================

Replica codes
-------------

Training settles at the n where the averaged SDO equals the averaged REP, which is where

    R_L = R_rep (n0 / n + beta) / N

Since R_rep n0 / N = 4 R_ptat / ln 8, the first term is the gm part of Z_out(n), and R_rep beta / N
stands for the fixed part 2 R_E + 2 r_E, so Z_out matches the load at that n. For the replica to carry
(n0 / n + beta) / N of every tap current, a tap code c (125 uA a step) needs a replica tail of
125 c (n0 / n + beta) / N uA. In steps of ``tail_dac11`` (125/32 uA) that gives the rule the logic
applies to each of the three taps:

    replica code = round(8 c (n0 / n + beta))

The code saturates at 2047, and c = 0 gives 0. With the beta reset codes of 87 (0.68) at 75 ohm and 59
(0.46) at 50 ohm, the match falls near n = 108 and n = 165. For example, at 75 ohm with n = 108 and
the FFE-off main code of 86, the main replica code is round(8 x 86 x (56/108 + 87/128)) = round(824.4)
= 824. ``rtl/replica_code.sv`` makes the codes, and ``doc/logic.rst`` gives its rounding.

Calibration path
----------------

``cal_path`` tells the logic whether the averaged pad is above the averaged replica. SDO and REP each
pass through an ``lp_filter`` and a ``lvl_shift`` into the ``strongarm``, whose latch holds q between
clocks. While ``cal_short`` is high, ``lvl_up`` pulls the gate of ``trim_switch`` down and the two
filter outputs are shorted, so the trim search sees the offset of the shifters and the comparator
together. ``doc/calibration.rst`` has the circuits and their results.

===================  ==========================================================================================
port of cal_path     meaning
===================  ==========================================================================================
``sdo``, ``rep``     pad and replica node, each tapped by its filter
``clk``              comparator clock at 156.25/8 MHz (51.2 ns), evaluates while high
``trim0 .. trim6``   trim code, offset binary, 64 trims nothing
``cal_short``        high shorts the filter outputs during the trim search
``q``                1 when the filtered SDO is above the filtered REP, which asks for a larger n
``vcc vdd vss``      supplies. ``clk``, ``trim``, ``cal_short`` and ``q`` are vdd-level CMOS.
===================  ==========================================================================================

A higher trim code subtracts from the comparator's input, so the SAR keeps a bit while q stays 1:

    q = 1 when V(inp) - V(inn) + V_os - k (trim - 64) > 0

where k is about 2.8 mV referred to the pad.

=============  ====================================================================================
cell           what it is
=============  ====================================================================================
lp_filter      rhigh of about 92 kohm and a 1.03 pF cmim, tau near 95 ns at typ
lvl_shift      npn13G2v follower into an rppd divider from vdd, gain about 0.45
trim_switch    two thick-oxide PMOS in series, each n-well on its own outer terminal, on while ``enb`` is low
lvl_up         inverting shifter from vdd to vcc level for ``enb``, HBTs and resistors only, since
               the gate swings the full 2.5 V
strongarm      clocked comparator with two R-2R trim ladders on its inputs and a NAND output latch
=============  ====================================================================================

tx_driver and tx_lane
---------------------

``tx_driver`` (``spice/tx_driver.spice``) is the analog end of the lane: three predrivers,
``out_stage``, the six tail DACs, ``cgm_bias``, ``zcode_dac``, ``pad_coil`` with its stage-side cmim, and
``pad_esd``. Inside it the pre and
post streams enter their predrivers crossed, so their currents subtract from main, and both
``istand`` and ``repsink`` are tied to ``rep``. ``tx_lane`` (``spice/tx_lane.spice``) adds
``bias_gen``, the serialiser tree and ``cal_path`` around it. Their ports, in order:

================================================================  =======  =========  ==================================================
ports                                                             tx_lane  tx_driver  meaning
================================================================  =======  =========  ==================================================
``d0 .. d31``                                                     yes                 bus from the logic's gearbox, on ``ck312``
``ck312 ck625``                                                   yes                 CMOS clocks of ``ser32to8``
``ck1p ck1n ck2p ck2n ck5p ck5n``                                 yes                 CML clocks at 1.25, 2.5 and 5 GHz, at data level
``prep pren mainp mainn postp postn``                                      yes        tap streams from ``ffe_mux``
``main0 .. main6 pre0 .. pre4 post0 .. post5``                    yes      yes        tap DAC codes
``rmain0 .. rmain10 rpre0 .. rpre10 rpost0 .. rpost10``           yes      yes        replica DAC codes
``n0 .. n7 mode beta0 .. beta6``                                  yes      yes        to ``zcode_dac``
``iref_bias``                                                     yes                 100 uA into ``bias_gen``
``iref_main iref_pre iref_post iref_rmain iref_rpre iref_rpost``  yes      yes        100 uA references of the tail DACs
``cmp_clk trim0 .. trim6 cal_short``                              yes                 from the logic to ``cal_path``
``cmp_out``                                                       yes                 ``q`` of ``cal_path``, to the logic's synchroniser
``sdo``                                                           yes      yes        the pad
``sdo_stage``                                                              yes        the output stage's side of the pad coil, which the calibration path reads
``rep vcc vdd vss``                                               yes      yes        replica node and supplies
``vbn``                                                                    yes        tail bias from ``bias_gen``
================================================================  =======  =========  ==================================================

The bus, the codes and the control lines of ``tx_lane`` are vdd-level CMOS, and each bus keeps the
logic's bit order, so ``trim[6]`` of ``tx_logic`` drives ``trim6`` and ``rep_main[0]`` drives ``rmain0``.
