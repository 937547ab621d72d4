Design review
=============

The plan in the ARKOS architecture was reviewed once before design work, by reviewers who had only the
requirements and the plan. Each finding below was shown with a concrete failing case. The fix was taken into the
plan, and the finding is covered only when the named test or run exists and passes. Until then its status is
open, with the stage of the ARKOS architecture (section Stages) that adds the test or run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 24 21 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1. Power-up lands on the large outer cycle.
     - The state nodes start at 0 V while vgnd rises to about 0.45 V, which places the state near -7.5 E on all
       three axes. With bounded OTAs the classic set then runs on the rail-bounded cycle instead of the double
       scroll. An offset of one E on v2 or v3 alone was enough.
     - serious
     - A power-on reset in ``arkos_bias`` holds v1, v2 and v3 at vgnd until the reference has settled. The study
       starts from the release point with bounded OTAs.
     - The ``orbit`` bench through the reset at every corner from 10 us and 1 ms supply ramps, and the study's
       basin run.
     - open, stages 2 and 4
   * - R2. The OTA input window is too narrow at the cold and hot corners.
     - A degenerated native pair with PMOS diode loads kept gm within 5 % over only -70 mV to +30 mV at
       ``ss_cold`` with vgnd at 0.35 V, and over almost nothing at 0.45 V, against about 180 mV needed by OTAs B
       and R.
     - serious
     - PMOS current sources carry DC only at the pair's drains, the signal folds into a cascoded NMOS mirror,
       and vgnd is a replica of the input stage.
     - A linear-range row of each OTA at all five corners, and the crossings run.
     - open, stage 1 (rows) and stage 6 (crossings)
   * - R3. The gyrator OTAs as first planned give a Q near 4.
     - With D = 5 and about 5.6 uA a side, the simple output stage has an intrinsic gain of 10.8, which gives
       Q = 4.4 at 100.8 kHz. Longer devices reached a gain of 67 but moved the mirror poles down to 1.3 MHz to
       1.9 MHz.
     - serious
     - Cascoded folded output with an intrinsic gain of at least 100 for every OTA on a state node.
     - The OTA gain rows, and the locked ``inductor_q`` row.
     - open, stage 1 (gain rows) and stage 3 (``inductor_q``)
   * - R4. Excess phase can make the inductor active.
     - With 1/Q = 1/Q0 - phi, a behavioural probe with Q0 = 40 gave Q = 67 with the mirror pole at 100 times the
       resonance, -8,800 at 40 times and -40 at 20 times.
     - serious
     - The loss is set by a defined conductance at v3 (Q0 of 25 to 30). The loop lag stays below 0.035 rad and
       the lead below 0.01 rad at every corner.
     - ``gyrator.loop_phase_mrad`` as a row at every corner, and a Q row over 30 mismatch samples at ``tt``.
     - open, stage 3
   * - R5. DC offsets were left out of the double-scroll budget.
     - Every offset reduces to s = dG - (1 + b) dA + b dB + dR1 in units of E. The classic set left the double
       scroll for s of 0.1 to 0.15, while the planned offset targets gave s = 0.53 at 3 sigma. Alpha times 1.10
       with beta times 0.90 failed at s = 0.
     - serious
     - The study includes s and the joint directions, and the OTA offset targets are derived from the tolerance
       it finds.
     - The study's report, and a row that needs ``orbit.double_scroll`` = 1 in each of 30 mismatch samples at
       ``tt``.
     - open, stages 2 and 4
   * - R6. The floating resistor's output conductances were left out of the mapping.
     - Each resistor OTA loads v1 or v2 with its output conductance, which shifts a and b by h = R go. With
       h = 0.04 the classic set fell to a single scroll.
     - serious
     - ``arkos_res`` is characterised as a two-port, -Y12 maps to 1/R, and the self-conductances enter the
       slopes and the loss on v2 in the study and the numpy model.
     - The ``res`` bench and its rows, and the model agreement study.
     - open, stages 3 and 5
   * - R7. The supply budget was set at typical currents and miscounted the OTAs.
     - The reference current moved from 0.61 times typical at ``ss_cold`` to 1.64 times at ``ff_hot``, so eight
       OTAs at 20 uA plus 20 uA of bias draw about 229 uA at ``ff_hot``, over the 200 uA of the specification.
       The oscillator holds six OTAs.
     - serious
     - At most 160 uA at ``ff_hot`` (about 98 uA at ``tt``), and current-dependent quantities sized at
       ``ss_cold``.
     - A current row of each OTA, and the locked ``supply_current`` row at every corner.
     - open, stage 1 (OTA current rows) and stage 4 (``supply_current``)
   * - R8. The 30-sample rows had no statistical margin.
     - A 30-sample estimate of sigma spreads from 0.75 to 1.26 times the true value, so a design at exactly 1 %
       fails the ratio row about half of the time, and reassigned seeds can flip a met row.
     - serious
     - Design targets of 0.78 % for the ratio (0.55 % for each OTA) and 15 mV at 3 sigma for the asymmetry.
     - The locked ``breakpoint_asymmetry`` and ``gyrator_ratio_mismatch`` rows, with their margins reported at
       each landing.
     - open, stage 2 (asymmetry) and stage 3 (ratio)
   * - R9. A removed substrate guard ring is caught by no sign-off check.
     - The substrate is one net in LVS, and the latch-up rule only flags n-diffusion more than 15 um from a
       p-tap, so an OTA without the p+ ring of its input pair passes DRC and LVS.
     - serious
     - Two faults: a removed n-well ring that LVS must catch, and a removed p+ ring that the project's own
       guard-ring deck must catch.
     - The two ``[[fault]]`` entries, and the deck's own pytest cases.
     - open, stage 1
   * - R10. The study and sign-off used different double-scroll rules.
     - Counting ten side changes accepted the classic set from (0.1, 0, 0), which has exactly four turns in
       every visit, and the outer cycle. The sign-off classifier rejects both.
     - serious
     - The study calls the sign-off classifier itself, from the reset release point.
     - The classifier tests and the study's report.
     - open, stage 2
   * - R11. The MIM allocation was too small.
     - 103 pF in 0.5 pF units with a dummy ring measures about 89,000 um2 (74,000 um2 with a shared bottom
       plate) against the 60,000 um2 planned, and the vgnd bypass had no allocation.
     - minor
     - The area budget of the architecture, with 30,000 um2 as a hard cap for OTAs, bias and rings.
     - The locked ``area`` row.
     - open, stage 4
   * - R12. E of 60 mV is the weak-inversion limit of OTA A.
     - The half-slope point of an undegenerated native pair was 58 mV at 0.27 uA, 69 mV at 2 uA and 86 mV at
       10 uA, and grows to about 77 mV at 125 C. Degeneration can only raise it.
     - minor
     - OTA A stays undegenerated, and the other linear ranges are sized for E at 125 C.
     - The OTA linear-range rows.
     - open, stage 1
   * - R13. The legacy model library rejects the plan's native size.
     - The older ``libs.tech/ngspice`` library holds the native device at nine sizes only and rejected W 20
       L 0.9. The combined library that sign-off uses accepts it, and the two differ strongly in the native
       threshold at 125 C.
     - minor
     - One model library, the combined one, in every deck, and native units of the characterised sizes only.
     - ``tests/test_models.py``: every deck, template and fallback loads the combined library and no other.
     - open, stage 1

Second review cases
-------------------

The cases below come from a second review. Their analysis is to be filled in.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 24 21 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Offsets of the degenerated OTAs against their area.
     -
     -
     -
     - to be filled
   * - 2
     - No vgnd gives the native OTAs both input and output headroom at the hot corners.
     -
     -
     -
     - to be filled
   * - 3
     - The classifier accepts an orbit that has left the double scroll.
     -
     -
     -
     - to be filled
   * - 4
     - The Q, ratio and asymmetry rows are measured without the real bias and vgnd.
     -
     -
     -
     - to be filled
   * - 5
     - The reset is never tested on a 1 ms supply ramp.
     -
     -
     -
     - to be filled
