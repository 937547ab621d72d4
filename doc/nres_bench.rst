Testbench
---------

The ``nres`` testbench holds ``arkos_nres`` and measures its driving-point
characteristic on v1: the inner and outer slopes, the breakpoints E+ and E-
with their asymmetry, and the capacitance on v1. It is generated like the OTA
testbenches. ``scripts/nres_bench.tcl`` reads the sizes and bias of OTA A and
OTA B from their ``sizes.tcl`` and the pins of the cell's symbol, and writes
``benches/nres.sch``. It uses the procedures of ``scripts/bench.tcl`` and
fails with the symbol's path when the symbol is missing or its pins differ
from the list below, in order. ``make`` regenerates the schematic when either
sizes file, the symbol or a generator script changes.

.. table:: Pins of ``arkos_nres`` as the testbench connects them

   ==========================  ===================================================
   Pins                        Net in the testbench
   ==========================  ===================================================
   v1                          driven node
   vgnd                        the replica
   vbn_a, vbp_a, vcp_a, vcn_a  bias of OTA A, from ``cells/arkos_ota_a/sizes.tcl``
   vbn_b, vbp_b, vcp_b, vcn_b  bias of OTA B, from ``cells/arkos_ota_b/sizes.tcl``
   vdd                         supply through a 0 V source that reads its current
   vss                         ground
   ==========================  ===================================================

Each set of bias pins is fed as the OTA testbench of that cell feeds it
(Transconductors, section Bias in the testbenches). The two sets share one
sense resistor and one vgnd replica.

v1 is driven by a behavioural voltage source from ground at v(vgnd) plus a
ramp, in series with a 0 V source Vi that reads the current of the cell. The
current of the cell then returns to ground. A source between v1 and vgnd would
pass it through the replica, whose 108.6 um resistor alone is about 0.8 Mohm,
and vgnd would move with the current of the cell.

The ramp is read from 1 ms to 4.5 ms in steps of 10 us, which covers v1 - vgnd
from -0.35 V to 0.35 V in steps of 2 mV with a sample at 0 V. The span is
fixed at every corner and covers 4 E at the hot corners, where E of OTA A is
83.3 mV (Transconductors, section Measured figures). The ramp starts 10
samples before the window, at -0.37 V, because the capacitive current steps
at its corner and spoils the slope of the first samples. As in the OTA
testbenches, the sweep is a slow ramp in a transient analysis and not a dc
sweep.

Figures
~~~~~~~

G is the incremental conductance of the current that flows from v1 into the
cell, over v1 - vgnd. It is taken from the current through Vi and carries the
sign of a conductance, so both slopes of the Chua diode are negative.

.. table:: Figures of the ``nres`` testbench

   ===================  ======  ===========================================================
   Figure               Unit    Measurement
   ===================  ======  ===========================================================
   ``slope_inner``      uA/V    G at vgnd
   ``slope_outer``      uA/V    mean of G at plus and minus 2.5 E
   ``e_pos_mv``         mV      E+, the smallest positive v1 - vgnd where G crosses the
                                mean of the inner and outer slopes
   ``e_neg_mv``         mV      E-, the largest negative such voltage
   ``asym_mv``          mV      E+ + E-
   ``c_v1_ff``          fF      imaginary part of the admittance of v1 over 2 pi f at
                                100 kHz, v1 at vgnd
   ``idd_ua``           uA      supply current of the cell (OTA A and B)
   ``vgnd_v``           V       vgnd from the replica
   ``estimate_pos_mv``  mV      E+ of the first pass (``estimate_neg_mv`` E-)
   ``passes``                   passes of the outer slope until E settled
   ===================  ======  ===========================================================

The outer slope is read at 2.5 E, so E is needed first. The first pass takes
the mean of the inner slope and G at half the ramp (175 mV) on each side, and
finds where G crosses it on that side. Each further pass reads G at plus and
minus 2.5 times the last E, where E is half the distance from E- to E+, takes
the outer slope as their mean, and finds E+ and E- where G crosses the mean of
the inner and outer slopes. The passes repeat until E moves by less than
0.05 mV. The ends of the ramp are not used for the first pass. At the cold
corners G turns more negative again towards -0.35 V, where the cell leaves its
range, and in mismatch samples OTA B can compress before 0.35 V. A single
second pass would leave E dependent on the first estimate, so the passes are
repeated. For a tanh breakpoint on a linear outer segment the settled E is
0.841 times the scale of the tanh, against 0.881 at its half-slope point,
because the outer slope at 2.5 E still holds 5.8 % of the tanh's slope.

Every crossing and every value of G at 2.5 E is interpolated between the two
samples either side. The inner slope is the sample at 0 V.

Each judged figure that cannot be measured prints
``error: NAME not measured, REASON``, and ngspice exits with status 1.

.. table:: Figures that fail the run

   ===============  ==============================================================
   Figure           Reason
   ===============  ==============================================================
   ``slope_inner``  the ramp does not pass 0 V, or G at vgnd is not finite
   ``e_pos_mv``     G at 175 mV (or at 2.5 E) differs from the inner slope by less
                    than 10 % of it, G never crosses the mean up to the end of the
                    ramp, or E has not settled after 12 passes
   ``e_neg_mv``     as ``e_pos_mv`` below vgnd
   ``slope_outer``  2.5 E lies beyond the ramp, so E may be at most 140 mV, or G
                    there is not finite
   ``c_v1_ff``      the imaginary part of the admittance is not positive and finite
   ===============  ==============================================================

``c_v1_ff`` is taken from the admittance, so it holds the phase lag of the two
transconductances as well as the input and output capacitances of the OTAs on
v1. The lag of a transconductance gm with a delay t acts as a capacitance
gm t on v1, and the oscillator sees it as part of C1.

``tests/test_nres_figures.py`` runs the testbench with a behavioural Chua
diode in place of the cell. The diode drives gB v + gA s tanh((v - offset)/s)
into v1, with gA 2.89 uA/V, gB 2.46 uA/V and a scale s on each side of the
offset, and has 300 fF on v1. The test holds every figure to the same
procedure worked out on the analytic slope, within 0.5 % for the slopes and
0.2 mV (a tenth of a step) for the breakpoints, and requires the same number
of passes.

.. table:: Cases of the behavioural diode

   ==============================  ==========================================================
   Case                            Expected
   ==============================  ==========================================================
   symmetric, E 60.12 mV           asymmetry within 0.05 mV, ``c_v1_ff`` within 2 %
   tanh offset 4 mV and -6 mV      asymmetry 8 mV and -12 mV, twice the offset
   scales of 80 mV and 64 mV E     asymmetry 15.2 mV and -15.2 mV, with the sides
   at the half-slope point, both   swapped
   orders
   linear resistor                 ``error: e_pos_mv not measured``
   no breakpoint below vgnd        ``error: e_neg_mv not measured``
   2.5 E settled at 346 mV         measured, E 138.4 mV
   2.5 E settled at 354 mV         ``error: slope_outer not measured``
   G steeper at -0.35 V than at    measured as the symmetric case
   vgnd
   no capacitor                    ``error: c_v1_ff not measured``
   ==============================  ==========================================================

The same file checks the generator: the committed schematic against the
sizes and the symbol, a missing symbol, pins swapped, missing, added or
renamed, and a garbled sizes file.

Rows
~~~~

The slopes are those of OTA A and B alone, with the output conductances of
both on v1. The conductances of ``arkos_res`` on v1 are not part of them.
The slope rows are the design centre's a = -1.35 and b = -0.62 at
gR = 3.96 uA/V, within the distances to the edge that the study found
(chapter Study, section Design centre).

.. table:: Rows of ``arkos_nres``, at every corner

   ========================  ===================  ========================  ================
   Row                       Figure               Limit                     Samples
   ========================  ===================  ========================  ================
   ``nres_slope_inner``      ``slope_inner``      -6.15 to -4.92 uA/V       nominal
   ``nres_slope_outer``      ``slope_outer``      -2.82 to -2.16 uA/V       nominal
   ``nres_breakpoint_pos``   ``e_pos_mv``         45 mV to 84 mV            nominal
   ``nres_breakpoint_neg``   ``e_neg_mv``         -84 mV to -45 mV          nominal
   ``breakpoint_asymmetry``  ``asym_mv``          mean plus and minus       30
                                                  3 sigma within -20 mV
                                                  to 20 mV
   ========================  ===================  ========================  ================

The inner slope row spans 8 % less negative to 15 % more negative than
-5.35 uA/V, and the outer slope row 12 % less negative to 15 % more negative
than -2.46 uA/V. The upper breakpoint limit is E at 125 C as measured on OTA A,
for which the ranges of OTA B, R and G are sized. The lower limit is the E at
-40 C on which the sense offset of the servo is budgeted (Oscillator, section
Offset cancellation). The asymmetry row is the specification's.

Cross-check
~~~~~~~~~~~

``python3 benches/crosscheck.py nres`` runs the ``nres``, ``ota_a`` and
``ota_b`` testbenches at ``tt`` on the schematic netlists and compares the
slopes and E+ with a hand calculation from the OTA figures. OTA A is taken as
a tanh with its half-slope point at its ``e_pos_mv`` and OTA B as linear,
and the output conductance of each (gm over gain) loads v1:

* inner slope -(gA + gB) + gA/gainA + gB/gainB,
* outer slope -(gB + 0.058 gA) + gA/gainA + gB/gainB,
* E+ 0.954 times ``e_pos_mv`` of OTA A (0.841 over 0.881).

Each must agree within 0.85 to 1.15. The sigma of ``asym_mv`` over 30
mismatch samples is compared with twice the Pelgrom estimate of the offset of
OTA A's input pair alone, within 0.67 to 1.5. A threshold offset of the pair
moves the whole slope curve of OTA A, so both breakpoints move with it. The
sources and the mirror add a constant current to v1 instead, which shifts the
offset of OTA A but not its slope curve. Twice the estimate of the whole
offset (1.755 mV) would be 3.51 mV, against the 2.04 mV measured.

Figures on a temporary schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell was not drawn when the testbench was written. The figures below were
run at commit b7bd494 on 2026-12-24 on a temporary schematic of the cell
(OTA A and OTA B with inp on v1, inn on vgnd and out on v1) with the OTA sizes
of that commit, on schematic netlists, with ``make sim BENCH=nres CORNER=...``.

.. table:: ``nres`` figures on the temporary schematic, schematic netlists

   ======================  ======  ===========  ==========  ===========  ==========
   Figure                  ``tt``  ``ss_cold``  ``ff_hot``  ``fs_cold``  ``sf_hot``
   ======================  ======  ===========  ==========  ===========  ==========
   ``slope_inner`` (uA/V)  -9.617  -9.133       -10.106     -9.648       -9.185
   ``slope_outer`` (uA/V)  -6.272  -5.258       -7.210      -5.845       -6.338
   ``e_pos_mv``            61.83   47.75        84.42       47.61        82.98
   ``e_neg_mv``            -60.65  -47.33       -82.17      -47.10       -80.91
   ``asym_mv``             1.17    0.42         2.25        0.51         2.07
   ``c_v1_ff``             696.4   704.7        713.7       704.6        706.0
   ``idd_ua``              8.89    8.20         9.64        8.47         9.26
   ``passes``              3       3            5           4            4
   ======================  ======  ===========  ==========  ===========  ==========

The slopes follow the present sizes of OTA A and B (3.45 and 6.20 uA/V at
``tt``), so they miss the slope rows. E+ at ``ff_hot`` is 84.42 mV, above the
84 mV limit.

``python3 benches/crosscheck.py all`` at the same commit and date printed for
``nres``: inner slope -9.617 uA/V against -9.617 by hand (ratio 1.000), outer
slope -6.272 against -6.363 (0.986), E+ 61.83 mV against 60.59 mV (1.020), and
an asymmetry sigma of 2.039 mV over 30 samples (mean 1.434 mV) against twice
the pair's 0.949 mV (1.075). The gm and offset checks gave the same figures
as in Transconductors, section Cross-checks.

``c_v1_ff`` is 696.4 fF at ``tt``, while the ``cin_ff`` and ``cout_ff`` of
OTA A and B in their own testbenches add up to 149.1 fF at ``tt`` (schematic
netlists, same commit). The difference is the phase lag of the
transconductances on v1 and is not yet broken down further.
