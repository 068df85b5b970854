Blocks and interfaces
=====================

This page holds the electrical conventions that every block of the lane keeps, the port order of each
block, and the wiring of the serialiser tree. The netlists follow it exactly.

Supplies and levels
-------------------

=========  ===============================  ==========================================
net        value                            used by
=========  ===============================  ==========================================
vcc        2.5 V (2.375 to 2.625 V)         HBT current-mode logic, output stage
vdd        1.2 V (1.14 to 1.26 V)           CMOS serialiser, DACs, bias, control
vss        0 V                              substrate and ground of both domains
=========  ===============================  ==========================================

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

Leaf cells are xschem schematics in ``cells/``, netlisted into ``build/netlists/``. The levels above
them are hand-written SPICE in ``spice/``. Buses are written out bit by bit, least significant first.

============  ==========================================================================================
block         ports, in order
============  ==========================================================================================
ser2_cmos     d0 d1 ck q qb vdd vss
cml_conv      a ab op on vcc vdd vss vbn
cml_latch     d dn ck ckn q qn vcc vss vbn (transparent while ck is above ckn)
cml_mux2      a an b bn s sn q qn vcc vss vbn (q follows a while s is above sn, else b)
cml_clkbuf    ip in op on vcc vss vbn
predriver     dp dn op on vcc vss vbn
out_stage     prep pren mainp mainn postp postn tpre tmain tpost rpre rmain rpost tterm sdo rep vcc vss
tail_dac5     b0 .. b4 iref out vdd vss (125 uA a code step, pre tap)
tail_dac6     b0 .. b5 iref out vdd vss (125 uA a code step, post tap)
tail_dac7     b0 .. b6 iref out vdd vss (125 uA a code step, main tap)
tail_dac11    b0 .. b10 iref out vdd vss (125/32 uA a code step, replica taps)
zcode_dac     n0 .. n7 iunit out vcc vdd vss
cgm_bias      iunit istand vcc vss
bias_gen      iref vbn vcc vdd vss
pad_esd       sdo vcc vss
ser32to8      d0 .. d31 ck312 ck625 q0 qb0 .. q7 qb7 vdd vss
mux8to2       i0p i0n .. i7p i7n ck1p ck1n ck2p ck2n ep en op on vcc vss vbn
ffe_mux       ep en op on ckp ckn prep pren mainp mainn postp postn vcc vss vbn
tx_driver     see ``spice/tx_driver.spice``
tx_lane       see ``spice/tx_lane.spice``
============  ==========================================================================================

Reference currents (``iref``) flow into the block from the bench. A DAC's ``out`` and the output
stage's tail ports sink current. ``cgm_bias`` sinks the unit current I_u at ``iunit`` and the standing
current 16 I_u at ``istand``, which is joined to ``rep`` in ``tx_driver``.
