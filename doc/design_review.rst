Design review
=============

The lane's plan was read by reviewers who had no part in it and had only the specification and the
plan. Each case below was worked through step by step before the plan was changed. The table keeps
the failing case, how serious it is, the fix now in the design, and the test or run that covers it.
Where that test comes with a later part of the work, the entry says so and the part stands in the
open-items list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A single one at bit 2: the pre-cursor mux as first planned sent b(k-3) in odd UIs, so the
       pre-cursor landed four UIs late and the ideal eye fell from about 160 mV to 126-148 mV.
     - serious
     - Pre takes E and O as they come, main takes O delayed one 5 GHz period and E, post takes E
       and O both delayed (``ffe_mux``).
     - Built. The lane bench compares the three tap streams at the output stage's inputs with
       b(k+1), b(k), b(k-1) and prints ``lane.tap_errors``, bounded at 0 by a goal.
   * - 2
     - The loop balances on the replica, not on gm, so Z_out = R_L + 2 r_E. With small emitters at
       the slow corner the 50 ohm row fails on this term alone.
     - blocking
     - Termination and constant-gm core of one npn13G2v geometry, and a per-mode code offset
       Delta that cancels 2 r_E at typical. Every open-loop term is budgeted.
     - Not built yet: ``adapt.zout75_ohm`` and ``adapt.zout50_ohm`` at every corner come with the
       adapt bench.
   * - 3
     - A switched rppd array at REP needs about 300 fF of switch, so REP lags SDO by about 200 ps
       and the ideal eye falls to 92-102 mV.
     - serious
     - REP is one fixed rppd and the replica is tuned by current, through 11-bit DACs with codes
       round(8 c n0 / n).
     - Built. The lane bench prints the 20-80% edge times of SDO and REP (``lane.sdo_rise_ps``,
       ``lane.rep_rise_ps`` and the falls). The adapt bench's copy comes later.
   * - 4
     - A PMOS returning the standing half tail has about 25 mV across it with SDO at vcc, so the
       top level droops and the loop walks Z_out by 6-8%.
     - serious
     - No PMOS at the pad. The standing half tail flows in the load, and REP carries a fixed
       standing copy.
     - Built (``out_stage`` has no PMOS). The impedance and return-loss rows in both output states
       come with the adapt bench.
   * - 5
     - An open load drives n to its bottom code and the lock rule fires before the rail rule, so
       OPEN and LOW never rise.
     - blocking
     - The rail rule is checked first, and lock needs n off both rails with an up and a down vote
       among the last 32 decisions.
     - Not built yet: the logic bench's open and 25 ohm cases, rows ``open_load_flag`` and
       ``low_load_flag``.
   * - 6
     - With main held at 10.75 mA the FFE cannot reach the planned eye (best ideal PRBS7 eye about
       95 mV).
     - serious
     - Per-cable FFE codes lower main to hold the peak. Post is 6 bits. Training runs with FFE off.
     - Built in part: the lane runs at typical with the FFE codes of a documented search on our own
       simulations. The model's code search comes later.
   * - 7
     - The termination's tail node sits at vcc - V_BE, above the MOS drain-to-bulk limit.
     - serious
     - npn13G2v mirror tail under the termination and a rule that no device exceeds its model's
       safe-operating limits.
     - Built. The lane bench counts every device's violations and prints ``lane.soa_violations``,
       bounded at 0 by a goal through the stretch row ``soa_violations``. The clean-clone CI run of
       commit 52ecdb9 counted 0 at typ, slow and fast. The adapt bench's count comes later.
   * - 8
     - 44 emitters a side put about 106 fF at SDO, so return loss misses 8 dB.
     - serious
     - About 4 emitters of 5 um a side with the Delta compensation, and SDO's capacitance itemised
       and held to 350 fF.
     - Itemised in the output stage's notes. ``adapt.return_loss_db`` comes with the adapt bench.
   * - 9
     - A 12 mV offset moves Z_out by 3%. A 6-bit trim cannot give both range and step. The filter's
       time constant is up to 1.4 times nominal.
     - minor
     - Budget uses 2 V_os / (I R_L). 7-bit trim. Settling is budgeted at the slow time constant.
     - Not built yet: the comparator mismatch bench and the model's settling at the slow corner.
   * - 10
     - About 105 mW is 10.5 pJ/bit against the 8 pJ/bit stretch row.
     - minor
     - Stated in the plan, with the CML tree as the place to save power.
     - Built. ``lane.energy_pj_per_bit`` is printed at typical.
   * - 11
     - A fault aimed at an every-corner lane row reruns about 30 CPU-minutes.
     - minor
     - Faults aim at short benches, except one lane fault on the typical-corner row.
     - Built. The one fault so far aims at ``prbs_typical``. CI's wall time is recorded with the
       results.

Second look at the changed parts
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - At 2.375 V, 0 C and the FFE peak, a cascode under the termination has 0.18 V and its
       base-collector junction forward biased.
     - serious
     - The tail is an npn13G2v mirror output with about 50 mV of degeneration, its reference side
       on a low node.
     - Stack rule worked in the output stage's notes. The safe-operating count is built. Z_out
       with FFE on at the slow corner comes with the adapt bench.
   * - 13
     - The REP-side termination device conducts at D_SDO + V_BE, above npn13G2's vce_max on every
       FFE peak. The tap pairs' dump-side collectors also conduct near 1.75 V.
     - serious
     - Termination and constant-gm core are npn13G2v. Each dump-side choice is listed in the
       output stage's notes.
     - Built. Safe-operating count in the lane bench. Return loss comes with the adapt bench.
   * - 14
     - The impedance budget missed the tracking dither, the standing drops that Delta unbalances
       and the cable's DC resistance.
     - serious
     - Track with one step per majority of 8 decisions. Set Delta from the simulated Z_out at
       typical. Size the trim for 4 mV.
     - Not built yet: Z_out rows after tracking, and the logic bench's tracking case.
   * - 15
     - Taken from the termination DAC, the REP standing sink would follow the code, and the 50 ohm
       loop would settle at 44.9 ohm.
     - minor
     - A fixed 16 I_u from ``cgm_bias`` through an npn13G2v, joined to REP in ``tx_driver``.
     - Built. The Z_out row at 50 ohm comes with the adapt bench.
   * - 16
     - With R_rep C_REP equal to SDO's time constant, the pad's rise grows from 26 ps to 37 ps.
     - minor
     - REP's capacitance is kept as small as the replica's power allows, and its lag is in the eye
       budget.
     - Built. SDO and REP edge times in the lane bench, and the eye rows.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Slow corner, 75 ohm. An undegenerated termination pair with gm = 1/75 S has a tail of about
       1.4 to 1.7 mA, so it can change the pad current by less than 1 mA. On an 806 mV edge, or a
       150 mV reflection, it saturates, so the pad moves with R_L C_SDO and the return loss for
       large waves is worse than the small-signal row shows.
     - serious
     - Confirmed, not fixed yet. The output stage bench at the slow corner gives a reflection of
       0.06 for a 10 mV wave (24 dB, as the AC run), 0.13 to 0.16 for 50 mV, and 0.56 to 0.59 for
       150 mV (4.6 to 5.0 dB), and a 41 ps 10-90% pad edge for an 806 mV launch. A degenerated pair
       with a larger tail no longer follows 1/gm = 4 R_ptat / (n ln 8), so the replica law and the
       logic change with it, and that change is reviewed first.
     - Open: a return-loss case with a 150 mV wave joins the adapt bench, as the project's own row.
   * - 18
     - 50 ohm, slow corner, FFE off, 4 mV offset. Mission tracking settles on the averaged pad
       drop, which halves at 50% ones, so the offset term and the standing drop unbalanced by
       Delta double. At 25% ones Z_out moves by about 12.9%.
     - serious
     - Not built yet. The rule for the logic and the model: cancel Delta's standing drop at REP,
       raise the density threshold until the budget closes, and check Z_out at codes reached in
       mission mode.
     - Not built yet: the Z_out rows at mission-mode codes, with the logic and the model.
   * - 19
     - The only sign-off configuration is of kind models, which requires no DRC or LVS, so a drawn
       output stage with a spacing error or a wrong replica device would pass.
     - serious
     - Not built yet. The drawn ``out_stage`` gets a configuration of kind analog with its DRC, LVS
       and extracted-netlist benches and the layout fault, and the lane simulates the netlist
       extracted from that layout.
     - Not built yet: the layout and its configuration.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - A tap or predriver device starts and stops conducting while its collector is still at its
       high level, so every edge counts against vce_max. With the predriver's output followers
       (high level vcc - 0.88 V), the lane showed 1.67 to 1.83 V on the predriver pairs and on
       the tap and replica devices of ``out_stage`` at typ.
     - serious
     - The predriver drives the tap bases from its collectors, with the high level at about
       vcc - 0.53 V set by a common-mode resistor. The largest conducting V_CE in the output stage
       bench is 1.55 V at the slow corner at 0 C.
     - The lane bench's safe-operating count at every corner (0 at typ, slow and fast in the CI run
       of commit 52ecdb9), and the output stage bench.
   * - 21
     - With the raised predriver level, the conducting pad-side device sits 0.52 to 0.55 V forward
       from base to collector at the FFE peak. V_CE at turn-off and this forward bias add up to
       about 2.07 V at typ for any predriver level, so this output stage cannot hold both below
       1.55 V and 0.4 V.
     - moderate
     - Accepted. The FFE peak loses 3 mV at the slow corner, and about 7 fF more at SDO costs 0.3
       to 0.45 dB of return loss. A lower swing at the tap emitters or a cascode would need a new
       stack and goes through review first.
     - The output stage bench (forward V_BC, FFE peak swing and return loss at four corners); the
       lane's eye rows.
   * - 22
     - The output stage bench reads the worst return loss "to 5 GHz" on a grid of 20 points a
       decade, which ends at 4.47 GHz. At 5 GHz the return loss is about 1.2 dB lower (10.56 dB
       at typ).
     - moderate
     - Not fixed in the block bench. The adapt bench, which carries the return-loss row, must
       sweep up to and including 5 GHz.
     - Open: the adapt bench's return-loss row.
