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
     - Built: ``adapt.zout75_ohm`` and ``adapt.zout50_ohm`` at every corner, at the codes of lock and at
       the codes mission tracking reaches. Delta has since given way to the beta register.
   * - 3
     - A switched rppd array at REP needs about 300 fF of switch, so REP lags SDO by about 200 ps
       and the ideal eye falls to 92-102 mV.
     - serious
     - REP is one fixed rppd and the replica is tuned by current, through 11-bit DACs with codes
       round(8 c n0 / n).
     - Built. The lane bench prints the 20-80% edge times of SDO and REP (``lane.sdo_rise_ps``,
       ``lane.rep_rise_ps`` and the falls), and the adapt bench prints REP's edges beside SDO's.
   * - 4
     - A PMOS returning the standing half tail has about 25 mV across it with SDO at vcc, so the
       top level droops and the loop walks Z_out by 6-8%.
     - serious
     - No PMOS at the pad. The standing half tail flows in the load, and REP carries a fixed
       standing copy.
     - Built (``out_stage`` has no PMOS). The adapt bench measures Z_out and the return loss in both
       output states and reports the worse.
   * - 5
     - An open load drives n to its bottom code and the lock rule fires before the rail rule, so
       OPEN and LOW never rise.
     - blocking
     - The rail rule is checked first, and lock needs n off both rails with an up and a down vote
       among the last 32 decisions.
     - Built: the logic bench's open and 25 ohm cases, rows ``open_load_flag`` and
       ``low_load_flag``.
   * - 6
     - With main held at 10.75 mA the FFE cannot reach the planned eye (best ideal PRBS7 eye about
       95 mV).
     - serious
     - Per-cable FFE codes lower main to hold the peak. Post is 6 bits. Training runs with FFE off.
     - Built in part: the lane runs at typical with the FFE codes of a documented search on our own
       simulations. Built since: the FFE75 register's one set, 59/6/31, which the lane runs at every
       corner (rows ``register_eye_height`` and ``register_eye_width``).
   * - 7
     - The termination's tail node sits at vcc - V_BE, above the MOS drain-to-bulk limit.
     - serious
     - npn13G2v mirror tail under the termination and a rule that no device exceeds its model's
       safe-operating limits.
     - Built. The lane bench counts every device's violations and prints ``lane.soa_violations``,
       bounded at 0 by a goal through the stretch row ``soa_violations``. The clean-clone CI run of
       commit 52ecdb9 counted 0 at typ, slow and fast. The adapt bench counts its own runs
       (``adapt.soa_violations``, a row of our own).
   * - 8
     - 44 emitters a side put about 106 fF at SDO, so return loss misses 8 dB.
     - serious
     - About 4 emitters of 5 um a side with the Delta compensation, and SDO's capacitance itemised
       and held to 350 fF.
     - Itemised in the output stage's notes. Built: ``adapt.return_loss_db`` (unmet, in the open
       items).
   * - 9
     - A 12 mV offset moves Z_out by 3%. A 6-bit trim cannot give both range and step. The filter's
       time constant is up to 1.4 times nominal.
     - minor
     - Budget uses 2 V_os / (I R_L). 7-bit trim. Settling is budgeted at the slow time constant.
     - Built: the comparator bench with 20 mismatch samples (``comparator.offset_mv``) and the model's
       settling with the logic at every corner (``adapt.settling_us``).
   * - 10
     - About 105 mW is 10.5 pJ/bit against the 8 pJ/bit stretch row.
     - minor
     - Stated in the plan, with the CML tree as the place to save power.
     - Built. ``lane.energy_pj_per_bit`` is printed at typical.
   * - 11
     - A fault aimed at an every-corner lane row reruns about 30 CPU-minutes.
     - minor
     - Faults aim at short benches, except one lane fault on the typical-corner row.
     - Built. The lane's fault (the odd stage's clock crossed) now aims at the short retiming bench, the
       model-row fault (the replica resistor) at the adapt bench, and the logic's at the logic bench.
       CI's wall time is recorded with the results.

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
       with the FFE codes of mission mode at every corner is in the adapt bench.
   * - 13
     - The REP-side termination device conducts at D_SDO + V_BE, above npn13G2's vce_max on every
       FFE peak. The tap pairs' dump-side collectors also conduct near 1.75 V.
     - serious
     - Termination and constant-gm core are npn13G2v. Each dump-side choice is listed in the
       output stage's notes.
     - Built. Safe-operating counts in the lane and adapt benches, ``adapt.return_loss_db``.
   * - 14
     - The impedance budget missed the tracking dither, the standing drops that Delta unbalances
       and the cable's DC resistance.
     - serious
     - Track with one step per majority of 8 decisions. Set Delta from the simulated Z_out at
       typical. Size the trim for 4 mV.
     - Built: the Z_out rows after tracking (adapt bench) and the logic bench's ``limit_cycle`` case.
   * - 15
     - Taken from the termination DAC, the REP standing sink would follow the code, and the 50 ohm
       loop would settle at 44.9 ohm.
     - minor
     - A fixed 16 I_u from ``cgm_bias`` through an npn13G2v, joined to REP in ``tx_driver``.
     - Built, with the standing current now (n0 + beta n) I_u / (2N). ``adapt.zout50_ohm``.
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
     - Built: one degenerated pair for each mode (cases 23 to 38). ``adapt.return_loss_wave_db``, a
       binding row of our own at every corner, with the 50 ohm figure beside it.
   * - 18
     - 50 ohm, slow corner, FFE off, 4 mV offset. Mission tracking settles on the averaged pad
       drop, which halves at 50% ones, so the offset term and the standing drop unbalanced by
       Delta double. At 25% ones Z_out moves by about 12.9%.
     - serious
     - Delta is gone: beta sets both the replica codes and REP's standing part, so nothing is left
       unbalanced. Updates are weighted by the ones density and skipped below 25% ones.
     - Built: the logic bench's mission cases at 25% and 50% ones with the slow corner's parameters at
       50 ohm (Z_out within 2.5% at the codes reached), and the adapt bench's Z_out at the codes
       that mission tracking reaches.
   * - 19
     - The only sign-off configuration is of kind models, which requires no DRC or LVS, so a drawn
       output stage with a spacing error or a wrong replica device would pass.
     - serious
     - Built. ``signoff/out_stage.toml`` is of kind analog, with DRC, LVS and the extraction of the
       output stage drawn by ``layout/out_stage.tcl``, and its ``stage`` bench on the extracted
       netlist. The lane's benches simulate the same extraction.
     - ``signoff run signoff/out_stage.toml`` (DRC, LVS, ``stage.return_loss_db``); the layout fault
       ``rep_collector_via_missing`` (the REP-side collector of the 75 ohm pair off the vcc trunk),
       caught by LVS.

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
     - Built: the adapt bench sweeps on a 10 MHz grid that ends at 5 GHz, and a grid that stops short
       fails.

Third look: a termination for large waves
-----------------------------------------

The output stage bench confirmed case 17, so the termination became one degenerated npn13G2v pair for
each mode, with replica codes round(8 c (n0 / n + beta)) and a standing current at REP with a part in
proportion to n. A first version with eight binary-weighted degenerated slices was broken by a fresh
reviewer (cases 23 to 27), and the pair version was read by another (cases 28 to 32).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - 20 um of emitter over 255 binary units is 0.08 um a unit, below the model's 1 um. Units large
       enough for the wanted r_E put about 930 fF at SDO (2 to 3 dB of return loss), and minimum-size
       small slices leave Z_out about 9% high.
     - blocking
     - No slices. One degenerated pair per mode, sized so that 2 r_E stays under about 6% of Z_out.
     - SDO's capacitance itemised in the output stage's notes; ``adapt.return_loss_db``,
       ``adapt.zout75_ohm`` and ``adapt.zout50_ohm`` at every corner.
   * - 24
     - A tail with no current (an idle pair) charges up towards SDO, and at the next code step its
       mirror conducts at 2.35 to 2.4 V against 2.2 V (fast corner, tracking between 95 and 96).
     - serious
     - Both tails carry a bleed of at most 20 uA at all times.
     - The safe-operating counts of the adapt and lane benches at every corner; a code step after a run
       at code 0 in the ``zcode_dac`` bench at the fast corner.
   * - 25
     - The degeneration resistors of 255 narrow units put about 26 fF more at SDO, and floating
       emitters of off slices 10 to 15 fF, so SDO reaches about 370 fF and the return loss 7.9 dB.
     - serious
     - Four short and wide resistors of tens of ohms, itemised with the tail mirrors in SDO's budget.
     - ``adapt.return_loss_db`` at every corner in both output states.
   * - 26
     - r_E does not track rppd (about x1.27 and x0.73 at the process corners against x1.10 and x0.90),
       so Z_out / R_L moves by +2.0% at slow and 0 C and by -1.5 to -2.4% at fast.
     - serious
     - 2 r_E under about 6% of Z_out, r_E's spread listed in the impedance budget, trim sized for 4 mV.
     - ``adapt.zout75_ohm`` and ``adapt.zout50_ohm`` at every corner and at the crossed corners.
   * - 27
     - The termination and REP's standing sink take 6.8 mW at 75 ohm and 9.7 mW at 50 ohm, more than the
       6 mW budgeted.
     - minor
     - The power budget carries 5 mW at 75 ohm and 9 mW at 50 ohm for the pair version.
     - ``lane.energy_pj_per_bit`` with the breakdown in the datasheet.
   * - 28
     - With n0 = 128 carried over, the pair version matches 75 ohm at n = 267 and 50 ohm at n = 395,
       beyond the 8-bit code, so LOW rises on a good cable.
     - serious
     - n0 = 56 with I_u near 30 uA, so the match falls between codes 89 and 160 at 75 ohm and 132 and
       235 at 50 ohm over the spreads.
     - The logic bench's 75 ohm and 50 ohm lock cases at slow and fast parameters;
       ``adapt.open_load_flag`` and ``adapt.low_load_flag`` with lock on good loads at every corner.
   * - 29
     - Slow corner, 0 C, 2.375 V, 75 ohm, FFE peak 12.5 mA: the loop sets the tail to 3.9 mA and a 150 mV
       wave steers it all to the REP side, which leaves 0.341 V for the mirror against 0.35 V. The
       50 ohm pair with 12 um misses by 45 mV and runs above 0.5 mA per um.
     - serious
     - The stack rule is worked with the corner's tail and the wave, the FFE peak held near 12.0 mA at
       75 ohm, and the 50 ohm pair has about 22 um.
     - The output stage bench's 150 mV wave at the slow corner at 0 C with its safe-operating count; the
       stack rule in the output stage's notes; ``adapt.return_loss_wave_db`` at every corner.
   * - 30
     - 12 um devices give 2 r_E of 5.1 to 5.5 ohm, 10 to 11% of 50 ohm, moving +/-3.3% over the corners.
       Sized for 6%, both pairs put about 44 fF on REP, which reaches about 83 fF (21 to 25 ps).
     - serious
     - Pairs sized for the impedance budget, REP's capacitance and the pad's rise re-itemised.
     - The lane bench's SDO and REP edge times and eye rows at every corner; ``adapt.zout50_ohm``.
   * - 31
     - A beta n standing part with a fixed ratio while the codes use the beta register moves Z_out by
       0.6 ohm between training and mission mode at 25% ones for a difference of 0.04 in beta, and a
       50 uA idle bleed adds 0.6% with nothing to match it at REP.
     - minor
     - The beta register sets the ratio of the zcode DAC's second output, and the bleeds are at most
       20 uA, both in the impedance budget.
     - The logic bench's mission-tracking case and ``adapt.zout50_ohm`` at the codes reached in mission
       mode.
   * - 32
     - After an open load n sits at 0, the selected pair has neither DAC current nor bleed, its tail
       floats to about SDO - 0.27 V, and the first code step after a cable is attached puts 2.36 V on
       the mirror (fast corner, 100 C).
     - minor
     - Both tails carry the bleed.
     - The logic bench's open load followed by a good one, and the safe-operating count of the adapt
       bench's runs.

Review of the termination as built
----------------------------------

The built output stage departs from the plan in a few sizes (both pairs 15 um a side, 2 R_E of 38 ohm
and 22.6 ohm, main's dump side npn13G2v, a predriver level that does not follow vcc, REP at about
120 fF). A fresh reviewer read the specification and the plan with these changes, worked the cases below
by hand and with small numerical models (not with ngspice), and found the beta codes, R_ptat, the r_E
shares, both capacitance sums, the pad pole, the voltage limits of the npn13G2v devices and the match
condition sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - 50 ohm, rppd -10% and r_E +27%: the beta part of the replica is all rppd while 2 r_E (6.3 ohm)
       is not, so Z_out comes to 52.8 ohm against 50.4 ohm (+4.8%) on top of the other terms, about
       12.4% in all. The idle pair's 20 uA bleed puts about 4.7 kohm across the pad (-1.6% at 75 ohm),
       which the loop cannot see.
     - serious
     - Not changed yet. The output stage bench shows 3.8% (75 ohm) and 5.0% (50 ohm) at the crossings
       of passives against transistors and under 1% at typ, slow, fast and slow at 0 C. Longer,
       narrower R_E (heads a smaller share) and a smaller bleed are the remedies if a row fails.
     - ``adapt.zout75_ohm`` and ``adapt.zout50_ohm`` at every corner; the output stage bench at the
       crossings (``doc/crossings.rst``).
   * - 34
     - 2.625 V, 0 C, rppd -10%: SDO idles at 2.528 V, and with a fixed predriver level the pad-side
       npn13G2 of main could turn on at V_CE 1.65 to 1.78 V after a run of zeros.
     - serious
     - Checked by simulation: with the predriver's level held by a tail that does not follow vcc, the
       largest conducting npn13G2 V_CE in the output stage bench is 1.410 V at the slow corner, 0 C and
       2.625 V, and no device exceeds its limit at any of the eight corners and crossings.
     - The output stage bench's safe-operating count at every corner and crossing; the lane's
       ``soa_violations``.
   * - 35
     - The wave rule 2 R_E / Z_out >= 0.53 is not met on paper (0.507 at 75 ohm, 0.452 at 50 ohm). With
       r_E counted and rppd -10%, r_E -27% at 0 C the reviewer's model gives 9.4 dB at 75 ohm.
     - moderate
     - The rule is taken on (2 R_E + 2 r_E) / Z_out. The output stage bench gives 9.65 dB at the fast
       corner (the low-rppd, cold case), the worst of its corners.
     - ``adapt.return_loss_wave_db`` (our own row, at least 8 dB) at every corner.
   * - 36
     - REP's 250 ohm x 120 fF is 30 ps, so the 20-80% edges come to about 40 ps at SDO and 44 ps at REP
       at typ on the reviewer's two-node model, and about 6% of eye is lost against a 20 ps REP.
     - moderate
     - Carried in the eye budget. N = 3 (R_rep about 188 ohm) is the remedy if an eye row fails.
     - The lane bench's eye rows and SDO and REP edges at every corner.
   * - 37
     - The match code depends only on R_rep / R_L. With R_rep 15% high the 50 ohm match sits near 235,
       and a 49 ohm load would push n to 255 and raise LOW on a good cable.
     - moderate
     - Not changed yet. The output stage bench puts the 50 ohm match at 217 at the slow corner. A
       smaller n0 (48, with R_ptat of 6.24 units) would centre both ranges and is the remedy if a lock
       case fails.
     - The logic bench's lock cases at the slow and fast parameters; ``adapt.low_load_flag`` and the
       adapt bench's lock on good loads at every corner.
   * - 38
     - Main's 32 um dump side runs at 0.50 mA per um at 15.875 mA, and the 50 ohm pair at 7.5 mA at code
       235 and 100 C. The constant-gm core cannot have both the pairs' geometry and density. Main's
       40 mV switching offset distorts its pulse width by about 0.04 UI, which the jitter budget does not
       carry. The termination and REP's sink take about 9.6 mW at 75 ohm and 13 mW at 50 ohm.
     - minor
     - The densities are at the model's rating and are listed in the output stage's notes. The duty term
       and the power are carried in the model and the datasheet.
     - The model's jitter run (``adapt.tj_ui``); ``lane.energy_pj_per_bit``.

Review of the pad coil
----------------------

The extracted output stage left the return loss at 7.3 dB at the slow corner, so a series coil
(``pad_coil``, 1.77 nH, 1.3 ohm at 25 C) now joins the stage to the pad, with a 152 fF cmim on the
stage side. A fresh reviewer read the specification and the changed plan, and worked the cases below by
hand and with small frequency-domain sketches of ideal elements (no ngspice, no transistors). The
return loss at the cap corner, the 150 mV wave, the stability of the termination with the coil, the eye
and the stack rule held in that working.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - 2.625 V: with the tap emitters following vcc, a pad-side npn13G2 switching on from a run of
       zeros would conduct near 1.64 V at the top of the stage node before any ringing, and the top-up
       cannot lower that.
     - serious
     - Checked by simulation. The predriver's level does not follow vcc, so the static top is lower.
       With the coil and the top-up the output stage bench puts the main tap's Q1 at 1.45 V (typ),
       1.30 V (slow) and 1.52 V (fast), and no device over its limit at the five crossings.
     - The output stage bench's safe-operating count at every corner and crossing; the lane's and the
       adapt bench's ``soa_violations``.
   * - 40
     - The plan let beta absorb the coil's resistance while the loop senses the pad, which already
       absorbs it. Z_out would then sit at R_L - R_c, 2.3 to 3.3% low at 50 ohm on top of the budget.
     - serious
     - The calibration path senses the stage side of the coil, which keeps the pair balanced at the
       match, and so both beta registers carry 2 R_c (92 and 64, from the output stage bench's fit
       at typ: +4.97 and +5.27 codes). With a pad-side tap beta would have stayed at the pair's own.
     - ``adapt.zout75_ohm`` and ``adapt.zout50_ohm`` at every corner.
   * - 41
     - The model's loop plant treated the pad and the stage node as one, so the codes the logic finds
       on the model are off by 5 to 7 codes at 75 ohm and 11 to 15 at 50 ohm, and Z_out by up to 3.3%.
     - moderate
     - The model reads R_c(T) from ``pad_coil`` (1.29, 1.67 and 1.16 ohm at typ, slow and fast) and
       takes its match and the pad's drop through it. At the model's codes the stage node sits 3.4 mV
       (typ), 1.7 mV (slow) and 9.8 mV (fast) from REP in the ones state, about 1, 1 and 3 codes; the
       one-code bound at fast is not met.
     - The adapt bench's Z_out at the codes the logic found; ``lane.model_error_pct``.
   * - 42
     - The top-up lowers the stage node's overshoot only when REP is slow or the termination is off;
       with a 10 ps REP it raises the pad's overshoot.
     - moderate
     - Checked by simulation. The cmim stays as drawn.
     - Built: ``benches/stage/topup.sp`` (``make review-topup``, schematic, fast, FFE off). It sweeps
       the top-up from none to 228 fF against REP's time constant from 10 to 45 ps and at termination
       code 0. The top-up lowers the stage node's overshoot in every case and the pad's up to its
       drawn size (85 to 53 mV with a 10 ps REP), so the failing case does not occur. A faster REP
       raises the pad's overshoot at the drawn top-up from 27 to 53 mV. Not run with FFE on or on the
       extraction.
   * - 43
     - The launch amplitude falls by about R_c / R_L to 788 to 792 mV, and the eye by about 2%.
     - minor
     - Measured: 800 to 810 mVpp in the adapt bench with the coil, inside 720 to 880 mVpp.
     - ``adapt.launch_mvpp``; the lane's eye rows.
   * - 44
     - With the real end capacitances the pi section is about 52 to 55 ohm, not matched to 75 ohm,
       and the figure rests on a lumped model of a coil that is neither drawn nor solved.
     - minor
     - Measured on the extraction at the bounds (L -10%, C +30%, termination +10%): 9.61, 8.81 and
       10.42 dB at typ, slow and fast against the sketch's 10 to 12 dB. The 150 mV wave falls to
       7.73 dB (typ) and 5.32 dB (fast) when the termination is also 10% high, under our own 8 dB,
       and stays listed.
     - Built: ``benches/stage/coil_bounds.sp`` (``make review-coil-bounds``). It is the stage bench
       with the wave added and the coil's elements scaled by ``alter``, since ``pad_coil`` takes no
       parameters.

Found in the lane's comparison
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 45
     - The model's eye rests on the superposition of measured pad steps, but at the FFE peaks the
       driver's pad follows each transition with a second-order term of about 70 mV at the stage
       node. The linear model read 18 to 26% above the settled lane, over the specification's 20%.
     - serious
     - The model carries transition, lone-bit and correction terms of the driver, fitted to a
       pattern run of random bits at the steps' codes. The row judges that model, the one that
       trains, searches and estimates the jitter.
     - ``lane.model_error_pct`` at every corner, with ``lane.driver_prbs_eye_mv`` beside it;
       ``txlane.model.check`` by hand for the driver with the channel on transistors.
   * - 47
     - A chip does not know its corner, but the lane ran the model's search at each corner. At slow the
       lane at the register's old reset of 66/0/30 gave 70.0 mV, under the specification's 100 mV.
     - serious
     - FFE75 resets to one set, 59/6/31, and the lane runs the register's set at every corner.
     - ``register_eye_height`` and ``register_eye_width`` rows of the lane bench at every corner.


Found in the datasheet
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 46
     - The reference currents were given without their pins' voltage. bias_gen's pin sits at 1.03 V
       at slow_cold, so a 100 uA source from vdd can fall short and the launch with it.
     - minor
     - The operating conditions give the pins' highest voltage and ask for compliance above it.
     - ``bias_gen`` bench at the eight corners (termination-bias page).
