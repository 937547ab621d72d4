Design review
=============

The design plan of ARKOS, which the Oscillator chapter gives in the project's own words, was reviewed before
design work by reviewers who had only the requirements and the design plan, and again after later changes (the
sections after Findings). Each finding below was shown with a concrete failing case. The fix was taken into the
design plan, and the finding is covered only when the named test or run exists and passes. Until then its status
is open, with the stage that adds the test or run (Oscillator, section Build stages). The failing cases of R1 to
R13, of the third review's findings, of S1 to S8 and of M1 to M11 quote those reviews' own probes and hand
estimates. Every measured figure of this project below (the offsets of case 1 and S1, and the figures in the Fix,
Test and Status columns) comes from ``signoff run signoff/arkos.toml`` at commit 2e3f230 on 2026-12-24 on the
extracted netlists, or from the crossings run on such netlists, both given in Transconductors, sections Measured
figures and Crossings. The offsets were first measured at commit 98f4210 and that run gave the same values.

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
     - A linear-range row of OTA B, R and G at all five corners, and the crossings run of the
       OTA benches (Transconductors, sections Measured figures and Crossings).
     - rows covered: worst ranges 236, 237 and 168 mV; four crossing cases below their rows are listed
   * - R3. The gyrator OTAs as first planned give a Q near 4.
     - With D = 5 and about 5.6 uA a side, the simple output stage has an intrinsic gain of 10.8, which gives
       Q = 4.4 at 100.8 kHz. Longer devices reached a gain of 67 but moved the mirror poles down to 1.3 MHz to
       1.9 MHz.
     - serious
     - Cascoded folded output with an intrinsic gain of at least 100 for every OTA on a state node.
     - The OTA gain rows, and the locked ``inductor_q`` row.
     - gain rows covered (worst 323, 119, 116, 167); ``inductor_q`` open, stage 3
   * - R4. Excess phase can make the inductor active.
     - With 1/Q = 1/Q0 - phi, a behavioural probe with Q0 = 40 gave Q = 67 with the mirror pole at 100 times the
       resonance, -8,800 at 40 times and -40 at 20 times.
     - serious
     - The loss is set by a defined conductance at v3 (Q0 of 25 to 30). The loop lag stays below 0.035 rad and
       the lead below 0.01 rad at every corner.
     - ``gyrator.loop_phase_mrad`` as a row at every corner, and a Q row over 30 mismatch samples at ``tt``.
     - open, stage 3
   * - R5. DC offsets were left out of the double-scroll budget.
     - Every offset reduces to s = dG - (1 + b) dA + b dB - dR1 in units of E (signs as in Oscillator, section
       Offset cancellation). The classic set left the double
       scroll for s of 0.1 to 0.15, while the planned offset targets gave s = 0.53 at 3 sigma. Alpha times 1.10
       with beta times 0.90 failed at s = 0.
     - serious
     - The study includes s and the joint directions, and the OTA offset targets are derived from the tolerance
       it finds.
     - The study's report, and a row that needs ``orbit.double_scroll`` = 1 in each of 30 mismatch samples at
       ``tt``.
     - The study scans s and the joint directions (``make study`` at 4783cbc, Study, section Design centre).
       The offsets are split into a window part and a current part, and the range rows of OTA B, R and G hold
       each mismatch sample's range against the swing (Study, sections Offsets and Targets). Open for the
       orbit row, stage 4.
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
     - A current row of each OTA at every corner, and the locked ``supply_current`` row.
     - OTA rows covered (worst 0.65, 8.99, 12.88, 10.83 uA); ``supply_current`` open, stage 4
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
     - covered: both faults fail their checks in sign-off
   * - R10. The study and sign-off used different double-scroll rules.
     - Counting ten side changes accepted the classic set from (0.1, 0, 0), which has exactly four turns in
       every visit, and the outer cycle. The sign-off classifier rejects both.
     - serious
     - The study calls the sign-off classifier itself, from the reset release point.
     - The classifier tests and the study's report.
     - covered: ``model/study.py`` judges every run with ``model/classify.py`` from the release point, and
       the classic set is periodic there. One classifier case fails and is listed (Study, section Orbit
       classifier).
   * - R11. The MIM allocation was too small.
     - 103 pF in 0.5 pF units with a dummy ring measures about 89,000 um2 (74,000 um2 with a shared bottom
       plate) against the 60,000 um2 planned, and the vgnd bypass had no allocation.
     - minor
     - An area budget of 150,000 um2 for the oscillator, with 30,000 um2 as a hard cap for OTAs, bias and
       rings in a row above the capacitor array.
     - The locked ``area`` row.
     - open, stage 4
   * - R12. E of 60 mV is the weak-inversion limit of OTA A.
     - The half-slope point of an undegenerated native pair was 58 mV at 0.27 uA, 69 mV at 2 uA and 86 mV at
       10 uA, and grows to about 77 mV at 125 C. Degeneration can only raise it.
     - minor
     - OTA A stays undegenerated, and the other linear ranges are sized for E at 125 C.
     - The OTA linear-range rows; E of OTA A is printed at every corner. Because E measured 83.3 mV at the hot
       corners, above the estimate, B and R have range rows of 250 mV (3 E) and G one of 167 mV (2 E) there.
     - covered: E of A is 49 mV cold, 63.5 mV at ``tt``, 83.3 mV hot; hot ranges at least 256 mV (B, R) and
       168 mV (G)
   * - R13. The legacy model library rejects the planned native size.
     - The older ``libs.tech/ngspice`` library holds the native device at nine sizes only and rejected W 20
       L 0.9. The combined library that sign-off uses accepts it, and the two differ strongly in the native
       threshold at 125 C.
     - minor
     - One model library, the combined one, in every deck, and native units of the characterised sizes only.
     - ``tests/test_models.py``: every deck, template and fallback loads the combined library and no other.
     - covered

Second review cases
-------------------

A second review read the design plan and the specification and ran no simulation.
Each case was run here at the shortest level that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The PMOS sources of the degenerated OTAs refer their threshold mismatch to the input by their
       transconductance over the OTA's, 10 to 16 times. Over 30 samples at ``tt`` the offset sigma is
       18.4 mV for B, 15.3 mV for R and 9.0 mV for G, where the double scroll tolerates a few mV in s.
     - serious
     - None yet. One correction current into v1 (trim or offset cancellation) is needed, because every
       offset reduces to s. The per-device offset budget comes with the study.
     - The stretch rows ``ota_b_offset``, ``ota_r_offset`` and ``ota_g_offset``.
     - still open, listed as ``design:miss:offset_degenerated``
   * - 2
     - The L 0.5 um native pair left no vgnd with room for both the input and the output at the hot
       corners, and a range bench that held the output at vgnd could not see it.
     - serious
     - The pair is built from ``nfet_05v0_nvt`` units at W 10 L 2, whose gate-source voltage stays
       within about 0.05 V to 0.35 V over the corners. vgnd is a native replica, and the range is
       measured with the output following the input.
     - The range rows of B, R and G at all five corners; the crossings.
     - fixed; the crossings at 1.14 V and 125 C are listed as ``design:miss:ota_crossings``
   * - 3
     - A classifier that counts side changes over the whole window accepts an orbit that falls onto
       the outer cycle midway, and a cut-off last visit can make a periodic orbit look aperiodic.
     - serious
     - The classifier counts complete visits only, needs the last 20 visits aperiodic and side changes
       to the end of the run, and has a test that changes from double scroll to the outer cycle midway.
     - The classifier tests (stage 2).
     - covered: ``tests/test_classify.py`` has both cases and passes them
   * - 4
     - The nres and gyrator rows are closed with ideal bias and a chosen vgnd, while the chip has the
       bias cell's currents (0.61 to 1.64 times typical) and the replica's vgnd.
     - serious
     - Every block bench is rerun from an ``arkos_bias`` instance at the same corner and sample once it
       exists. The OTA benches already take their margins as the bias cell will (Transconductors,
       section Bias in the testbenches).
     - The nres and gyrator rows rerun with ``arkos_bias`` (stage 4).
     - not built yet, listed as ``design:unbuilt:real_bias_benches``
   * - 5
     - A reset that starts its delay once its devices conduct releases at about half supply on a 1 ms
       ramp, and the state starts far from the origin.
     - serious
     - A start-up bench with 10 us and 1 ms ramps at every corner and a repeated power-up, and a row
       that needs vdd, vgnd and v1 to v3 settled at release.
     - The start-up bench (stage 4).
     - not built yet, listed as ``design:unbuilt:startup_ramps``

Review of the OTA notes
-----------------------

A third review read only the requirements, the design plan and the OTA notes (Transconductors), after the
change to the ``nfet_05v0_nvt`` pair and the smaller gyrator transconductance. It ran no simulation.
Its findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - With C3 at 5 pF the gyrator's own Q is about A / 4.2 instead of A / 2.5, so a gain of 100 gives
       24, below the planned 25 to 30 before any loss is added.
     - serious
     - The gain row of OTA G is 130, so that its own Q stays above 30.
     - ``ota_g_gain`` (worst 167 at ``ss_cold``).
     - fixed
   * - T2
     - v3 swings as the inductor current over gd, so halving gd doubles it, to about 3 E for the classic
       orbit. The range row of OTA G was set for gd at 24.8 uA/V.
     - serious
     - None within 14 uA: about 7.8 uA a side would hold 4 E. The swing is rechecked with the
       normalisation in stage 2.
     - The stretch row ``ota_g_range_v3`` (4 E at 125 C, 308 mV), measured 168 mV.
     - still open, listed as ``design:miss:ota_g_v3_swing``
   * - T3
     - Offsets are set by the DC current sources over G.
     - serious
     - As case 1.
     - As case 1.
     - still open, listed
   * - T4
     - At 1.14 V and -40 C the window for 3 E is thin.
     - moderate
     - The replica current follows absolute temperature to the power 0.8.
     - The rows at ``ss_cold`` and ``fs_cold`` (236 mV and above) and the crossings.
     - fixed at the corners; one crossing listed
   * - T5
     - One replica current density serves pairs whose current a side spans 30 times.
     - moderate
     - The replica is measured in every row with each pair's own density.
     - The range rows.
     - measured in the range rows, which pass; the bias cell keeps the same replica
   * - T6
     - OTA A's fold current was below its tail, so its folded branch was cut off beyond about 1.1 E.
     - moderate
     - Fold current 0.20 uA against a tail of 0.135 uA a side.
     - ``benches/branches.py``: each source carries at least the whole tail at every corner.
     - fixed
   * - T7
     - A 5 pF C3 is four times as sensitive to fixed parasitics (0.2 pF of load is 4 %), and its mismatch
       between copies doubles.
     - moderate
     - None yet; C3 and its parasitics are measured with the gyrator.
     - The gyrator bench and ``resonance_spread`` (stage 3).
     - open, stage 3
   * - T8
     - The notes did not say in numbers what the bias cell must reproduce.
     - minor
     - The margins, their temperature laws and vgnd are given in the OTA notes.
     - Rerun with ``arkos_bias`` (stage 4).
     - fixed in the notes; the rerun is listed as ``design:unbuilt:real_bias_benches``

Review of the built cells and the offset cancellation
-----------------------------------------------------

After the sign-off run at commit 98f4210, one reviewer read the schematics, sizes and notes of the four OTA
cells and ran their testbenches on the extracted netlists, and an integration of the normalised equations made
for the design plan took in the measured offsets. Offset cancellation was then added to the design plan, and
another reviewer, who had only the requirements and the changed design plan, tried to break that change. S1 to
S5 come from the cells, S6 to S8 from the change.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 24 21 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1. The offsets of OTA B, R and G are about twenty times what the double scroll tolerates.
     - With 18.4, 15.3 and 9.0 mV at one sigma, s has a sigma of about 0.36. For Table I with R scaled by 1.12
       the double scroll held unbroken only to s = 0.075, and without cancellation 19 of 30 samples kept it (3
       of 30 for the classic set). For OTA B the tails give 12.1 mV and the PMOS sources 10.7 mV, and at 1.14 V
       and -40 C the sources have 0.11 V, so sizing cuts the offset by about a third at most.
     - serious
     - An auto-zero during the reset and a slow scroll-balance servo (``arkos_servo``). The OTA offset targets
       follow from the servo's range and the state swings.
     - The design-centre study's Monte Carlo with and without cancellation, the ``servo`` testbench, and the
       row that needs ``orbit.double_scroll`` = 1 in each of 30 mismatch samples at ``tt``.
     - covered in the model by ``make study`` at 4783cbc at all five corners, 30 samples each, without
       cancellation, with the slow servo alone and with the auto-zero and servo (Study, section Offset
       cancellation). The auto-zero does not keep every sample at any corner (listed under the study's
       budget). Open for the circuit, stages 3 and 4.
   * - S2. The gyrator OTAs set the inductor's loss themselves.
     - With 1/Q about 4.2/A - phi, the gains of OTA G (167 at ``ss_cold``, about 700 at the hot corners) and
       12 mrad to 18 mrad of loop lag make the port active at ``tt`` and at both hot corners without the loss
       at v3, and give Q = 18.9 at ``ss_cold`` with Q0 = 25.
     - serious
     - The loss at v3 is a transconductor of the G type, and the own loss of OTA G is made small against it (a
       gain of 600 or more at the cold corners, or the lag compensated).
     - The Q and loop-phase rows of the ``gyrator`` testbench at every corner and over 30 samples.
     - open, stage 3
   * - S3. The output stack of OTA C cannot follow v3.
     - At ``ff_hot`` its output conductance rose from 20 nS at vgnd to 359 nS at 308 mV above it (84 nS at
       231 mV), so the inductor's loss grows with the magnitude of z and differs with its sign.
     - serious
     - More room in the output stack of OTA C, and the ratio gR/gc chosen together with the swing of z.
     - The v3 swing row of the ``gyrator`` testbench, with the output conductance over the swing.
     - open, stage 3
   * - S4. The OTA inputs and outputs load C1 by about 10 %.
     - Extracted at 100 kHz, each OTA input adds 60 fF to 125 fF and each output about 37 fF. That is about
       0.5 pF on v1, and 0.7 pF with the external load, which lowers alpha by about 12 % against a window of
       about 6 %.
     - serious
     - C1 is drawn smaller by the measured total, and the ``nres`` testbench reports the total capacitance on
       v1.
     - That figure of the ``nres`` testbench, and the model agreement study.
     - The study draws C1 smaller by the capacitance that the ``nres`` testbench measures on v1 after
       extraction at each corner, with estimates of the other cells, the route and the load, and does the
       same for v2 and v3 (``make study`` at 4783cbc, Study, section Capacitances). Open for the agreement,
       stage 5.
   * - S5. The PMOS fold sets the output conductance at the cold corners.
     - The source margin that follows absolute temperature leaves the PMOS sources 0.11 V at ``ss_cold``, so
       the PMOS side gives about 23 Mohm against 213 Mohm for the NMOS side. The slope shift then changes over
       the corners by 0.8 % of a, more than the one sixth of the distance to the edge that the error budget
       gives parasitics and output conductances.
     - serious
     - A longer PMOS cascode, or a source margin that does not shrink at cold.
     - The slope rows of the ``nres`` testbench at every corner.
     - The rows exist and run at every corner. With OTA A and B resized (sign-off at e10b9d9) OTA B's gain is
       370 at ``ss_cold``, and the slopes miss only at ``sf_hot`` and ``ff_hot``, by the drift of gm with the
       stand-in bias and the resistor corner (listed).
   * - S6. The auto-zero cannot hold v1 with an integrator alone.
     - v1 sees gR - (gA + gB), about -1.2 uA/V, so the loop's characteristic polynomial
       C1 p^2 - (1.2 uA/V) p + K has right-half-plane roots for every integrator gain K. The growth time is
       7.6 us for the classic set and shorter for Table I scaled.
     - serious
     - A proportional-integral fast mode, with a proportional conductance above gA + gB from the same sense
       path, and an auto-zero phase of at least 25 tank periods.
     - The fast-mode settling row of the ``servo`` testbench, and the ``startup`` testbench.
     - shown in the model by ``make study`` at 4783cbc and ``tests/test_model.py``: a pole in the right half
       plane with the integrator alone and a stable one with the proportional-integral mode (Study, section
       Offset cancellation). Open for the circuit, stages 3 and 4.
   * - S7. The sense OTA's offset alone can push a sample past the escape edge.
     - The residual after the auto-zero is the sense offset times the magnitude of 1 + a, which is 0.53 for
       Table I scaled. At -40 C (E about 45 mV) a sense offset of 27 mV at 3 sigma gives s = 0.32, past the
       escape point at 0.235.
     - serious
     - At most 6.6 mV at 3 sigma for the sense OTA, or an auto-zero of it in the first reset phase. The sense
       offset enters the study's Monte Carlo.
     - An offset row of the ``servo`` testbench over 30 samples at every corner.
     - in the model's Monte Carlo with OTA R's measured offset as the sense offset at every corner, and in a
       sweep of the sense offset (``make study`` at 4783cbc, Study, section Offset cancellation). No sense
       offset from 1 mV up keeps every sample at ``ss_cold``, so the target is open (listed under the
       study's budget). Open for the ``servo`` row, stage 3.
   * - S8. A slow servo of 500 periods cannot be measured in a 400-period orbit testbench.
     - At 500 periods 45 % of the release error remains at the end of the run, and running five time
       constants makes the 35 orbit runs six times longer than the sign-off time allows on two cores.
     - serious
     - A slow time constant of at most 60 scroll periods in the design, longer ones only in the model and the
       ``servo`` testbench. ``servo_residual`` is the mean correction over the last quarter of the run
       against the auto-zero value, in units of E.
     - The ``orbit`` testbench and its ``servo_residual`` figure.
     - the study keeps 50 periods and shows 25 to 200 periods in the model (``make study`` at 4783cbc).
       Open for the ``orbit`` testbench, stage 4.

The review's own probes found three points sound. The auto-zero's correction equals minus the sum of the offset
currents on v1, including the current that the offset of OTA C drives through R. A servo of about 50 scroll
periods, started anywhere from s = -0.09 to 0.08, returned to within 0.017 and did not lock onto the periodic
gap near 0.08. The mis-sized fault (one of the three input units of one half of OTA A removed) moves the
asymmetry by about 27 mV at 27 C and 21 mV at -40 C while the offset stays below E, so it still fails its row.
An earlier run of the study (``make study`` at 6863494) ran the first two in the model at its centre of
then. The auto-zero's correction matched the offsets with the residual that the sense offset leaves, and the
slow servo started from s = -0.09 to 0.08 kept the double scroll and left s within 0.019. The
third was run on ``arkos_nres`` with one of the four inp units of OTA A removed. It failed the asymmetry row
with 35.1 mV at ``sf_hot`` in the sign-off run at e10b9d9, and the offset of OTA A was 10.3 mV at ``tt`` on a
patched copy (Negative resistor, section Fault).

Review of matching, parasitics and the changes after the probes
---------------------------------------------------------------

After the sign-off of the negative resistor at commit 4b0d6b0, probes with the kit's models measured the
gyrator's ratio, the tank's Q, the servo's leakage and the capacitance on v1, and the design plan took in what
followed from them. One reviewer, who had only the requirements and the changed design plan, then tried to break
those additions by hand calculation and by single-device ngspice runs at ``tt``, ``ss_cold`` and ``ff_hot`` (M1
to M5). Two probes came next. One simulated the fix of M1, and the other ran the centre at transistor level (M6).
The design plan's changes after the probes went to a further reviewer with the same documents, who worked them by
hand and with single-device and single-stage runs (M7 to M11).

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 24 21 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1. A mirror matched to its share of the gyrator ratio lags more than the Q allows.
     - At a fixed current the pole of a mirror falls with the square of its mismatch. An lvt mirror at 0.57 %
       current mismatch (the 0.4 % share) needs about W 33 um by L 16 um and lags 51 mrad at ``tt`` and 65 mrad
       at ``ss_cold`` at the 51 kHz resonance, where the present units lag 2.2 mrad and 3.1 mrad. In strong
       inversion at L 20 um the lag is still 21 mrad to 25 mrad. With Q = 22.4 at ``ss_cold`` only about 5 mrad
       of loop lag is left, and the 1.41 um resistor units still contribute 0.51 %, so the shares do not close
       either. The probe of the fix (schematic netlist, 30 samples, 2.85 um resistor units, 10.0 uA) gave a
       ratio sigma of 0.80 % at ``tt``, 1.04 % at ``ss_cold`` and 0.62 % at ``ff_hot`` with half the lag, but
       the 5 % range dropped from 164 mV to 194 mV down to 64 mV to 83 mV. At 19.8 uA, beyond the 14 uA of OTA
       G's current row, the range recovered only to 140 mV and the gain at ``ss_cold`` fell to 101, under the
       gain row of 130.
     - serious
     - OTA G takes its output from a single folded branch within its 14 uA. The NMOS devices become DC sinks
       outside the signal path, and their mismatch turns into an offset current that the servo cancels. The
       degeneration units are widened to a 0.3 % share. After the probe this is only the first candidate, and
       the cell must meet ratio, range, gain and current at once. The second candidate sets gm by local
       feedback.
     - The gm-sigma row and the row of phase at resonance of OTA G at every corner, and the Q and loop-phase
       rows of the ``gyrator`` testbench at ``ss_cold``. If neither candidate closes, the ratio row is listed
       with its best figure.
     - open, stage 3
   * - M2. Circuits under the MIM array break capm.10, which no sign-off deck checks.
     - The foundry rule capm.10 forbids a capm edge across nwell, diff, tap, poly, li1 or met1. The kit's full
       KLayout deck flags such an edge under a plate, but neither the deck that sign-off runs nor Magic's rules
       implement it. With 16 um plates on an 18 um pitch, the rings, native units, wells and met1 routes of a
       70 um OTA placed under the array would cross plate edges, and sign-off would still pass. Without that
       placement the area estimate of 168,000 um2 to 173,000 um2 remains above the 150,000 um2 budget.
     - serious
     - Only met2 and higher layers run under the array. The area is recovered by larger units for C2 and C3
       inside one shared dummy ring, by the OTAs in one guarded row with shared ring walls and, if that is not
       enough, by scaling every gm and capacitor down together. capm.10 is added to the project's own deck,
       with a ``tool:`` row in ``signoff/pending``.
     - The project's capm.10 deck on every layout with a MIM plate, and the ``area`` row.
     - open, stages 3 and 4
   * - M3. The supply allocations exceed their own total even before the loss transconductor.
     - Six OTAs at 14 uA with 14 uA for the bias and 10 uA for the servo draw 108 uA at ``tt``, above the
       98 uA that follows from 160 uA at ``ff_hot``, and 177 uA at ``ff_hot``. A seventh OTA of the G type as
       the loss raises ``ff_hot`` to 200 uA, the specification's limit, with no margin left.
     - moderate
     - Allocations that total 72 uA at ``tt``: 5 uA for OTA A and B, 6 uA for each R, 14 uA for each G as its
       existing current row holds, 3 uA for the loss transconductor at a quarter of G's tail, 14 uA for the
       bias and 10 uA for the servo. Each cell's testbench has a supply-current row against its allocation.
     - The supply-current row of every cell's testbench, and ``orbit.idd_ua`` at ``ff_hot``.
     - open, stages 3 and 4
   * - M4. C1 is drawn from the ``nres`` testbench, which sees only part of the load on v1.
     - v1 also carries the port of the floating resistor, the servo's sense input and correction output, the
       reset switch and the route to C1. These add about 0.25 pF to 0.45 pF on the schematic, or 0.37 pF to
       0.66 pF at the extraction ratio of 1.47 seen in the ``nres`` testbench (767 fF over 522 fF at ``tt``,
       commit 6fdeaee). On a C1 of about 4 pF that leaves alpha 8 % to 14 % low, and the model lost every
       hot-corner sample with alpha 17 % low. A drawn C1 of about 2.3 pF in 0.5 pF units also changes in steps
       of 12 %.
     - serious
     - C1 is drawn from the sum of the measured port capacitances of every cell on v1 and of the route. Alpha
       becomes a row, measured by an AC run of the extracted ``arkos_chua`` at every corner. The unit of C1
       moves alpha by at most 2 %, and the number of C2 units trims it.
     - The study's capacitance table, the alpha row of ``arkos_chua``, and the ``orbit`` testbench at
       ``ff_hot`` and ``sf_hot``.
     - the design-centre study draws C1 from the capacitance that the ``nres`` testbench measures at each
       corner plus estimates of the other cells on v1 (Study, section Capacitances); open for the alpha row of
       ``arkos_chua``, stage 4
   * - M5. Regular-threshold switches on Cs do not conduct at ``ss_cold``, and no requirement names them.
     - A transmission gate of ``nfet_01v8`` and ``pfet_01v8`` at W 1 um and L 1 um, at ``ss``, -40 C and
       1.14 V, measured 0.74 Mohm at 0.45 V, 219 Mohm at 0.6 V and 3.7 Gohm at 0.75 V. It is therefore open
       where Cs sits near vgnd. The fast mode then has hundreds of Mohm in series with its zero resistor, the
       auto-zero does not settle, and v1 is released with s uncancelled (sigma 0.36).
     - serious
     - Lvt switches of L 1 um or longer in a T arrangement, whose middle node is held by a follower at the
       voltage of Cs while the switch is open, sized for their on-resistance at ``ss_cold`` and 1.14 V. The
       alternative changes modes by steering currents and has no switch in series with Cs.
     - The fast-mode time-constant row of the ``servo`` testbench at ``ss_cold`` and 1.14 V with the correction
       at plus and minus 4 sigma, and its leakage row at ``ff_hot``.
     - open, stage 3
   * - M6. The design centre lies on the edge of the double scroll in the circuit.
     - The second probe ran the built cells at schematic level (``arkos_nres`` and two ``arkos_ota_g``) with
       ideal R, C1, C2, C3 and loss at the study's values. At ``tt`` the orbit was a double scroll for 15 to 95
       periods and then settled on the outer cycle (one turn a visit, peak 8.8 E) from every start tried. A C1
       larger by 0.8 %, a Q of 23.7 or an R larger by 2.5 % gave a double scroll, and the opposite moves did
       not, while the model placed the nearest edge 3 % away.
     - serious
     - The centre is taken from the edges measured on such a deck at every corner, with R tracking gR over the
       corners. The model is adjusted until its edges agree with the deck's.
     - The transistor-level orbit testbench with stand-ins and its table of edges against the model, then the
       ``orbit`` testbench at every corner and over 30 samples.
     - open, stage 3 (edges) and stage 4 (``orbit`` testbench)
   * - M7. The reset switches load vgnd with the offset current of every OTA.
     - While v1, v2 and v3 are held on vgnd, the offset currents of A, B, both R and both G flow into the
       replica, about 0.21 uA at one sigma with the measured offsets and the study's gm. Through its 1 Mohm
       they move vgnd by about 0.21 V, three to five times E, and by 0.64 V at 3 sigma. v1 is then released in
       the outer segment, where the negative resistor draws about 1.6 uA against a correction range of about
       0.54 uA.
     - serious
     - The states are held from a separate copy of vgnd of 10 kohm or less, which is disconnected at release.
       The release is timed on vgnd itself.
     - A ``startup`` row for the move of vgnd during the hold at every corner and over 30 samples, with
       ``release_ok`` judged on the unloaded vgnd.
     - open, stage 4
   * - M8. Q cannot be kept between 20 and the circuit's edge over the corners.
     - The bare gyrator is lossy at ``ss_cold`` (Q 120) and active at ``ff_hot`` (Q of magnitude 169), so its
       own 1/Q spreads by 0.0142. A loss that follows G adds the same amount at every corner. Between 20 and
       the edge found at ``tt`` (23.7 kept, 24.9 lost) the window is at most 0.0098 wide in 1/Q, and a loss set
       for Q = 20.0 at ``ss_cold`` places ``ff_hot`` at 28.0, beyond the edge.
     - serious
     - A centre whose double scroll holds from Q = 20 to well beyond the largest corner Q, and the bare
       gyrator's own 1/Q held within plus and minus 0.0016 at every corner and sample.
     - The q rows of the ``gyrator`` testbench (the specification's lower row and an upper row at the
       circuit's edge less a margin), and the transistor-level orbit testbench at every corner.
     - open. The study's search holds the double scroll from Q = 20 to 1.2 times the largest corner Q and
       gives the window in 1/Q that the gyrator must hold (``make study`` at 4783cbc, Study, section Design
       centre). The lower and upper q rows of the ``gyrator`` testbench and the transistor-level orbit
       testbench at every corner are to cover it (stage 3).
   * - M9. A flipped voltage follower puts a mirror back into the path of OTA G.
     - The follower's signal current flows in its shunt device, whose gate must stay at high impedance. The
       output is therefore a copy made by a second device, which is a mirror at full weight in gm. A single
       follower pair at 51 kHz (native W 10 L 2, 82.2 kohm) lagged 49 mrad at ``tt`` and 62 mrad at
       ``ss_cold`` with the copy at 0.57 % mismatch, and 14 mrad to 18 mrad at W 20 L 8 with 1.3 % mismatch.
       gm R was only 0.84 to 0.92, because the body of the native device is on vss.
     - serious
     - The follower candidate is dropped. A feedback design takes its output from the drain of the device that
       carries the resistor current, and its lag is simulated at ``ss_cold`` before it is chosen.
     - The phase and gm-sigma rows of OTA G at every corner, and the loop phase of the ``gyrator`` testbench.
     - open, stage 3
   * - M10. The one-branch OTA G cannot meet range, gain and 14 uA at once.
     - In the probe of M1 the range grew with current while the gain at ``ss_cold`` fell. At 14 uA the range
       is about 95 mV against 108 mV on v3, and a gain of 101 gives the tank a 1/Q of about 0.022 from the
       output conductances, more than twice the window of M8. Larger DC devices do not help, because the PMOS
       sources have 0.11 V at ``ss_cold`` and 1.14 V.
     - serious
     - An output resistance that does not follow the fold current (a regulated cascode, or a source margin that
       holds at cold) and a gain row of 600 at the cold corners. If the range needs more current, the gyrator's
       transconductor becomes a new cell with its own rows, fed from the 26 uA left in the allocations, and
       ``arkos_ota_g`` keeps its rows.
     - The range, gain and current rows of that cell at every corner, and the q row of the ``gyrator``
       testbench at ``ss_cold``.
     - open, stage 3
   * - M11. The sign-off time does not close with runs of orbit length.
     - The 35 orbit runs take 30 to 39 minutes of two cores at the reference step. The ``startup`` testbench
       adds about ten runs of 450 periods, another 8 to 11 minutes, and sign-off already uses 9.1 of its 40
       minutes. These times were taken on a schematic deck of four OTAs, not on the extracted oscillator.
     - moderate
     - ``orbit`` and ``startup`` share one budget of 20 minutes of two cores, timed on the extracted
       ``arkos_chua`` at the chosen step. The number of orbit samples in CI follows from that budget, and the
       30-sample run is part of the characterisation outside CI, with its run named.
     - The elapsed time of each CI stage, with the two testbenches timed together before either enters CI.
     - open, stage 4

The third round found several points sound. The switch leakage at ``ff_hot`` was 189 pA for a minimum
``nfet_01v8_lvt``, against 196 pA in the design plan, and 178 nA for a ``pfet_01v8_lvt`` at L 0.35 um. A tail
near 150 pA serves a sense transconductance of a few nA/V. The xhigh_po model gives the 0.35 um by 7 um unit a
share of 2.27 %. Splitting the offset holds, because a DC output current does not move the half-slope points,
and OTA B keeps 254 mV of range against the 231 mV of 3 E at 125 C. A loss transconductor of 0.28 uA/V, whose
resistor is 43 times longer, follows G's gm within about 3 % over the corners, and 1/Q of about
1.58 gl/g + 2.2/A - phi reproduces Q of 27.5 at ``tt`` and 22.4 at ``ss_cold``. The hand-over from the auto-zero
to the slow mode leaves s near 0.006 from the offset of the divider and about 2e-4 from 0.5 fC of charge
injection on 10 pF. The mis-sized fault of OTA A moves the asymmetry by about 29 mV at 27 C with the offset below
E.

The fourth round confirmed the allocations (72 uA at ``tt``, and 160 uA at ``ff_hot`` with the bias's factor)
and the tank at the centre (50.3 kHz, L 0.165 H and Q 27.9 with 0.28 uA/V of loss on 24.4 pF). It also found
the v3 swing of 107 mV, the matching shares with their sum of 0.47 % and the arithmetic of the orbit times sound.
The follower has headroom at ``ss_cold`` and 1.14 V, where the hot corners bind instead (+106 mV at ``ff_hot``
with vgnd at 0.35 V). Over a fourfold range of RK4 steps the classic set kept 83 to 87 side changes, which
supports the step rule. The state capacitors stay on vss, because a vgnd of 1 Mohm could not carry the current of
C2, about 2 uA at its peak.
