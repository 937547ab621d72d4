Study
=====

The design centre of the oscillator is chosen on a numpy model of the
normalised Chua equations in which every OTA has the transconductance,
clipping, output conductance and capacitances measured on the built cells. The
model also holds the six OTA offsets, the reset phases and the offset servo. The
same orbit classifier that the ``orbit`` testbench will use decides whether a
run is a double scroll. The centre, its margins, the Monte Carlo of the offsets
and the targets of the later blocks below come from one run of ``make study``
at commit 6863494 on 2026-12-24, which took 522 s. The results are in
``doc/study/results.json``, and the three plots beside it are made by the same
run. Figures quoted from other runs name their own.

Normalisation
-------------

With x = v1/E, y = v2/E, z = R iL/E and time in units of R C2, equations (1)
and (2) of An IC Chip of Chua's Circuit take the normalised form with
alpha = C2/C1, beta = R^2 C2/L, a = R times the inner slope and b = R times the
outer slope (Oscillator, section Normalised parameters). ``model/normalise.py``
derives them from Table I and maps a centre back to circuit values.

.. table:: Table I, normalised (``python3 model/normalise.py``)

   =========  ========  =================
   Parameter  Value     Hand calculation
   =========  ========  =================
   alpha      13.33     2000 / 150
   beta       18.56     1750^2 x 2 nF / 0.33 mH
   a          -1.365    1750 ohm x -0.78 mA/V
   b          -0.7175   1750 ohm x -0.41 mA/V
   =========  ========  =================

The inverse takes alpha, beta, a, b, E, C2, C3 and either the tank resonance
or gR, and returns C1, C2, C3, L, R, gA, gB, gR, gc = gd and the resonance.
``tests/test_normalise.py`` holds the four values to the hand calculation and
the round trip to 1e-12. The paper's Table IV transconductances come out
exactly from Table I (gA = 0.37 mA/V, gB = 0.41 mA/V).

Orbit classifier
----------------

``model/classify.py`` applies the rule of the Oscillator chapter to a sampled
trace of v1 - vgnd. After the first quarter of the run the side changes with
hysteresis at plus and minus E/2. At least 20 side changes are needed, at least
one of them in the last tenth of the run, and the turn counts of the last 20
complete visits must not repeat with any period from 1 to 8. A turn is a
maximum of the distance from vgnd on the side of the visit, counted once the
distance has fallen E/20 below it. With exactly 20 side changes there are 19
complete visits, and the sequence is judged on those 19.

.. table:: Command line, ``python3 model/classify.py TRACE.csv --breakpoint E``

   ======  ==========================================================
   Status  Meaning
   ======  ==========================================================
   0       verdict printed (``double_scroll = 1`` or ``0``) with counts
   2       wrong arguments
   3       file missing or unreadable
   4       no samples after the header line
   5       a row without exactly two columns
   6       a value that is not a number
   7       a value that is not finite
   8       time not strictly increasing
   9       fewer than 200 samples
   10      breakpoint not a positive number
   ======  ==========================================================

``tests/test_classify.py`` takes its cases from the model: equilibrium, single
scroll, a periodic symmetric orbit (the classic set from (0.1, 0, 0), four
turns in every visit), the large outer cycle, a double scroll, 19 and 20 side
changes, turn sequences of period 8 and 9 spliced from model visits, an orbit
that leaves the double scroll for the outer cycle midway, and a periodic orbit
whose last visit is cut off. It also places a case just inside and just past
each limit. One case fails and is listed in ``signoff/pending``: the classic
set at alpha 14.63 stays on one scroll but dips just below -E/2, and the rule
counts each dip as a visit, so it is judged a double scroll. In this model the
classic set from (0.1, 0.01, 0.01) is periodic as well, where the design
plan's probe found it chaotic.

Model
-----

The circuit model integrates v1, v2 and v3 in units of E, and the servo's
correction q in units of s, with capacitances in units of the nominal C2 and
conductances in units of the nominal gR.

.. table:: Elements of the circuit model

   ===============  ==============================================================
   Element          Model
   ===============  ==============================================================
   OTA A            gm times a tanh with its half-slope point at E, the
                    weak-inversion pair
   OTA B, R, C, D   gm u / (1 + abs(u/U)^8)^(1/8), U set per side so that the
                    slope has fallen 5 % at the measured linear range; a side
                    beyond the ramp of the OTA testbench is taken at 400 mV
   output           gm / gain on the output node
   capacitances     measured input and output capacitance of each OTA on its
                    nodes, plus 0.2 pF of external load on v1, v2 and v3
   inductor loss    a conductance at v3 that sets Q0 = 27.5, following OTA G's
                    gm over the corners
   offsets          each OTA's input offset subtracted from its input
   servo            proportional-integral in the auto-zero, integrating a tanh
                    of v1 - vgnd with a range of 2 E after the release
   ===============  ==============================================================

At a corner each OTA keeps the gm ratio (corner against ``tt``), gain, ranges
and capacitances of its cell from ``model/ota_figures.csv``, which
``model/ota_figures.py`` wrote from the sign-off run at commit e10b9d9 on
2026-12-24, with OTA A and B at the gm that this study asks for. Voltages are normalised by E at that corner. C1, C2 and C3 are
drawn smaller by the parasitics at ``tt``, so the centre holds there.

Integration is fixed-step RK4 with 100 steps per period of the tank resonance
and 400 periods a run, vectorised over samples. ``tests/test_study.py``
compares it with scipy's DOP853 at a tolerance of 1e-12 (7.4e-6 apart over
5 time units), and ``tests/test_model.py`` shows that the circuit of ideal
OTAs follows the normalised equations to 1e-9. The same file applies each of
the six offsets alone and checks the formula for s (Oscillator, section Offset
cancellation) against the direct simulation.

Design centre
-------------

The region is scanned along ten directions, each as a factor (1 + d) on
alpha, beta, a, b, R (beta with the square, a and b with the factor), alpha
with and against beta, a with and against b, and the Q of the inductor, for d
from 1 % to 15 % in 1 % steps on both sides. The constant offset s is scanned
from 0.005 to 0.1 in steps of 0.005. The distance to the edge along a
direction is the last step before the first run that the classifier rejects.
Every run starts from the release point (x = 0.03, y = z = 0) with the loss of
Q0 = 27.5 in the inductor.

A candidate must keep its swings within the linear ranges of the built OTAs at
125 C, in units of E at 125 C (B 3.30 on x, R 3.12 on x - y, G 2.04 on y), and
the swing of z then sets gd/gR, with 15 % margin. Of a grid of 256 centres
(alpha 9 to 15.6, beta 14 to 28.58, a -1.15 to -1.35, b -0.55 to -0.78), 55
met the swings and were double scroll at the centre. The six best on a short
scan got the full scan, then a grid of 81 centres within 4 % of the best was
screened (38 kept) and its six best scanned as well.

.. table:: Design centre

   ================  ============  =======================================
   Parameter         Value         Distance to the edge, minus / plus
   ================  ============  =======================================
   alpha             15.6          3 % / 5 %
   beta              23            6 % / 12 %
   a                 -1.35         8 % / at least 15 %
   b                 -0.62         12 % / at least 15 %
   Q0 of inductor    27.5          at least 15 % / at least 15 %
   ================  ============  =======================================

Along the joint directions the distances are 4 % / 11 % for R, at least 15 %
both ways for alpha with beta, 14 % / 3 % for alpha against beta, 5 % / at
least 15 % for a with b and 12 % / at least 15 % for a against b. The window
of s is plus and minus 0.065. The smallest distance is 3 % (alpha, minus
side). Three other centres reached 3 % (alpha 16.22, beta 23.92, a -1.35,
b -0.595, then alpha 11, beta 18, a -1.35, b -0.62, and alpha 14.98,
beta 23.92, a -1.296, b -0.645) and lost on the sum of their distances. Every edge found is a periodic window, and the double scroll
resumes beyond most of them.

.. figure:: study/region.png

   Double scroll (white) over a and b at the centre's alpha and beta, within
   15 % of the centre (cross). The dark band is a periodic window.

.. table:: Peak swings at the centre and the limits at 125 C, in units of E

   =====  =====  ===================================
   Node   Swing  Limit
   =====  =====  ===================================
   x      3.23   3.30 (OTA B)
   x - y  2.81   3.12 (OTA R)
   y      0.69   2.04 (OTA C)
   z      5.42   sets gd/gR = 3.05 (OTA D at 2.04 E)
   =====  =====  ===================================

The two sets of the design plan fail here. The classic set is periodic at its
centre from this release point, and Table I with R scaled by 1.12 is a double
scroll but swings to 7.1 E on x, twice what OTA B holds.

.. figure:: study/attractor.png

   The attractor at the centre with the bounded OTAs at ``tt`` (x against z).

Corners
-------

At each corner the model is run from the auto-zero with a sense offset of one
sigma (2.2 mV) and no other offset. With the testbenches' bias stand-in, whose
tail currents are constant, the gm of OTA A falls as 1/T (0.812 of ``tt`` at
``ff_hot`` and 1.174 at ``ss_cold``) while the degenerated OTAs follow their
poly resistors (0.829 to 1.179), so a moves from -1.34 at ``tt`` to -1.67 at
``ss_cold`` and -1.10 at ``ff_hot``. A bias that makes OTA A's tail current
proportional to UT over the same poly resistor keeps gA/gR fixed, and a then
stays within 1.7 % over the corners. The study calls this the bias target and
runs both.

.. table:: Double scroll at the corners (side changes in 400 periods)

   ===========  ===============  ===========
   Corner       Stand-in bias    Bias target
   ===========  ===============  ===========
   ``tt``       83               83
   ``ss_cold``  71               68
   ``ff_hot``   75               109
   ``fs_cold``  73               69
   ``sf_hot``   63               80
   ===========  ===============  ===========

Every run is a double scroll, although a with the stand-in bias moves well past
the first periodic window at 8 %.

Offset cancellation
-------------------

The linearised auto-zero loop (x, y, v3 and the correction) has a pole with a
real part of +5.96 per resonance period when the servo is an integrator alone,
a growth time of 3.4 us at 50 kHz, and -0.33 per period with the proportional
conductance of 3 gR and an integral time constant of 3 periods
(``tests/test_model.py`` checks the pole against the simulated growth). Over
the 25 periods of the auto-zero phase, v1 runs to 33 E and into the OTAs'
clipping with the integrator alone, and stays within 0.042 E with the
proportional-integral mode (design review, finding S6). The correction that
the auto-zero leaves is (1 + a - r/(R + r)) times the sense offset, with r the
inductor's series loss, which ``tests/test_model.py`` checks by hand.

The Monte Carlo draws the six OTA offsets from the sigmas measured at ``tt``
(A 1.80 mV, B 23.7 mV, R 15.3 mV, G 9.0 mV) and a sense offset with a sigma of
2.2 mV (6.6 mV at 3 sigma, design review, finding S7), 30 samples with seed
1993. In units of E at ``tt`` (62.6 mV) s then has a sigma of 0.31 over the
samples. The slow servo has a time constant of 50 resonance periods, set from
the detector gain of 11.5 that the model measures at the centre.

.. table:: Monte Carlo of 30 samples at ``tt``

   ====================  =============  ================  ===============  ==========
   Case                  Double scroll  Residual s, rms   Residual s,      Ripple
                                                          worst
   ====================  =============  ================  ===============  ==========
   no cancellation       2 of 30        0.31              0.53             none
   slow servo alone      6 of 30        0.28              0.51             0.41 mV
   auto-zero and servo   30 of 30       0.015             0.035            0.67 mV
   ====================  =============  ================  ===============  ==========

The ripple is the median over the samples of the correction's spread over the
last quarter, in mV of v1. The slow servo alone cannot bring back a sample
that has already left for the outer cycle. Of the 6 that it kept, the
correction settled within 10 % of its step (or three times its spread) after
91 periods at the median and 250 at the worst. After the auto-zero the mean
correction over the last quarter moved by at most 0.058 E from its auto-zero
value (``servo_residual`` of the ``orbit`` testbench).

.. figure:: study/montecarlo.png

   Residual s of each sample in the three cases, a cross where the orbit is
   not a double scroll.

The slow servo alone, started at s from -0.09 to 0.08 in steps of 0.01 with
no other offset, kept the double scroll in every run and left s within
0.019. The settle time of those runs spread from 0 to 274 periods, because the
detector output of a chaotic orbit is noisy.

.. table:: Longer slow time constants, 10 samples each after the auto-zero

   =================  =============  ===========  ===============
   Time constant      Double scroll  Ripple       Residual s, rms
   =================  =============  ===========  ===============
   25 periods         10             1.47 mV      0.019
   50 periods         10             0.63 mV      0.009
   100 periods        10             0.39 mV      0.010
   200 periods        10             0.14 mV      0.004
   =================  =============  ===========  ===============

The design keeps 50 periods, which the 400-period ``orbit`` testbench can see
settle (design review, finding S8).

Released from the origin the centre runs a double scroll with a peak of 3.2 E.
Started near -7.5 E on all three nodes, as without the reset, the bounded
model runs the outer cycle (one turn in every visit, peak 44.0 E in the model,
which has no supply rails).

Error budget
------------

The design plan divides the distance to the edge into one third for the
corners, one third for mismatch after the cancellation, one sixth for
parasitics and output conductances after compensation, and one sixth of
margin. With the smallest distance at 3 % the budget does not close.

.. table:: Error budget at the centre

   ==================================  ==============================  ==========  =======
   Source                              Figure                          Share       Allowed
   ==================================  ==============================  ==========  =======
   corners, stand-in bias              a -18.0 % at ``ff_hot``         2.25        1/3
   corners, bias target                beta -2.3 % at ``ff_hot``       0.38        1/3
   mismatch after cancellation         3 sigma of s 0.046 (window      0.71        1/3
                                       0.065)
   output conductances at ``tt``       b 1.0 % less negative           0.08        1/6
   ==================================  ==============================  ==========  =======

The share of a corner is its drift from ``tt`` along each parameter over the
distance to the edge on that side. With the bias target the worst corner is
``ff_hot``, where OTA G's gm rises 1.1 % less than OTA R's and beta falls by
2.3 % against 6 %. The mismatch share has two parts of about the same size.
The auto-zero leaves (1 + a) times the sense offset, 0.012 at one sigma, and
the slow servo's correction wanders with the noise of the detector, which left
s within 0.019 even without any offset (the sweep above). The sense offset
target below keeps the first part within its third, and a slow time constant
of 200 periods cut the second to 0.004 rms in the model, but 50 periods are
kept for the ``orbit`` testbench. The input and output capacitances are compensated in C1, C2 and C3 at ``tt``,
and they move alpha by at most 0.19 % over the corners.

Effects outside equations (1) and (2)
-------------------------------------

Table I as printed (R = 1750 ohm) diverges in the ideal equations, while the
chip shows a double scroll. The model, run with one effect at a time from the
release point, points at the inductor's loss and the capacitance on v1.

.. table:: Table I at R = 1750 ohm

   ======================================  ==============================================
   Effect                                  Result
   ======================================  ==============================================
   none, equations (1) and (2)             diverges
   inductor Q of 78.5 (the paper's)        diverges
   inductor Q of 25 (13 ohm in series)     double scroll, 98 side changes, peak 4.2 E
   C1 10 % larger                          double scroll, 157 side changes, peak 4.1 E
   C1 5 % larger and Q of 78.5             double scroll, 145 side changes, peak 4.2 E
   outer segment clipped at 3 E            outer cycle, one turn a visit, peak 31.5 E
   soft breakpoint (tanh of OTA A)         diverges
   output conductance of 2 % of gR on v1   diverges
   ======================================  ==============================================

The paper's footnote gives a series resistance of 13 ohm for a Q of 25, and
v1 is brought out on a pin of the package (Table II), where pin, socket and
probe capacitance can add to the 150 pF of C1. Either is enough alone, and a Q of 78.5 together with
5 % more C1 is enough as well. The bounded outer segment turns the divergence
into the large outer cycle, not into a double scroll.

Targets
-------

The resonance is set to 50 kHz and gc = gd to the built OTA G, so the swing of
z sets gR. The paper's 160 kHz is a comparison only.

.. table:: Circuit values at the centre

   ===========  ==============================================
   Quantity     Value
   ===========  ==============================================
   C1           3.91 pF, drawn 3.05 pF (0.86 pF of OTA parasitics and load)
   C2           60.9 pF, drawn 60.3 pF
   C3           24.6 pF, drawn 24.2 pF
   L            166 mH (C3 / (gc gd))
   R            251 kohm (gR 3.99 uA/V)
   gA, gB       2.91 uA/V, 2.48 uA/V
   gc = gd      12.16 uA/V
   E            62.6 mV at ``tt``
   resonance    50 kHz
   ===========  ==============================================

C1 is drawn smaller by the input and output capacitances of the OTAs alone.
The ``nres`` testbench later measured 1021 fF on v1 from ``arkos_nres`` after
extraction, against the 227 fF that its two OTAs count here, because the
phase lag of the transconductances and the wiring of the cell add to it
(Negative resistor, section Measured figures, sign-off at e10b9d9). With that
figure in place of the OTA capacitances of A and B, C1 is drawn at about
2.25 pF. The model has not been rerun with it.

.. table:: OTA targets at the centre (ranges and offsets at 125 C, E 82.0 mV)

   =====  =========  ==================  ================  ==========
   OTA    gm         Linear range        Offset, 3 sigma   Gain
   =====  =========  ==================  ================  ==========
   A      2.91 uA/V  saturates at E      8 mV (own row)    348
   B      2.48 uA/V  265 mV              5.8 mV            348
   R      3.99 uA/V  230 mV              25.6 mV           348
   G      12.16      146 mV              21.9 mV           348
   =====  =========  ==================  ================  ==========

An offset of an OTA shifts its input within its linear range, so each offset
target is the room left between the swing and the range at 125 C. The offsets
measured at ``tt`` are 71 mV (B), 46 mV (R) and 27 mV (G) at 3 sigma, so the
swings of B, R and G need more room or smaller offsets (listed in
``signoff/pending``). OTA A and B were resized to these gm targets, within
1.0 % and 0.6 % of the centre's values (Transconductors, section Measured
figures), before this run. The gain target is the gain at which the output
conductances on v1, left uncompensated, shift a by one sixth of the smallest
distance. Compensated at ``tt``, only their change over the corners counts,
which the corner budget above holds. OTA A's gm must follow gR over the
corners (bias target), which the bias cell's tail current for OTA A provides
as a current proportional to UT over the degeneration's poly resistor.

.. table:: Servo targets

   =======================================  ============================
   Quantity                                 Value
   =======================================  ============================
   correction range                         plus and minus 0.40 uA
   correction transconductance              1.59 uA/V over 0.25 V on Cs
   proportional conductance, auto-zero      12.0 uA/V (3 gR)
   integral time constant, auto-zero        60 us (3 periods)
   auto-zero length                         500 us (25 periods)
   slow time constant                       1 ms (50 periods)
   sense transconductance, slow mode        2.2 nA/V on Cs = 10 pF
   sense offset, 3 sigma                    3.0 mV
   leakage on Cs                            at most 34 pA at ``ff_hot``
   =======================================  ============================

The correction range is 4 sigma of the offset in units of E, taken at the
smallest E of the corners (48.9 mV), times E at ``tt`` and gR, which is 5.1
sigma of the offset current at ``tt`` and covers the drift of the offsets over
the corners. The sense offset is one third of the window of s over the
magnitude of 1 + a, in units of E at -40 C. The leakage limit is one third of
that window times E, the slow sense transconductance and the detector gain.

The capacitors take 89 pF, about 77,000 um2 of array at 864 um2 per pF, the
pitch of a 103 pF array with its dummy ring in the design plan's estimate.
With 30,000 um2 for the OTAs, bias and rings and 20 % of the 150,000 um2 for
routing, about 12,700 um2 are left for Cs, which needs about 8,600 um2 at
10 pF.

Running the study
-----------------

``make study`` runs ``model/study.py``, which reads ``model/ota_figures.csv``
and writes ``doc/study/results.json`` and the three plots. It is not run in CI.
The 30-sample Monte Carlo with its three cases took 80.8 s of the 522 s at
commit 6863494 on a machine with 8 cores, of which the model uses one, while
other simulations ran beside it.
``python3 model/study.py --benchmark`` times that Monte Carlo alone, at the
centre and detector gain of ``doc/study/results.json``.

The model has no supply rails and no OTA poles, and its OTA ranges come from
the OTA testbenches, whose output follows the input. Its figures stand until
the ``nres``, ``res``, ``gyrator`` and ``orbit`` testbenches measure the
circuit, and the model agreement study (stage 5) compares the two.
