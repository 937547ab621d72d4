Study
=====

The design centre of the oscillator is chosen on a numpy model of the
normalised Chua equations in which every cell has the transconductance,
clipping, output conductance, capacitance and offset measured on the built
cells. The model also holds the reset phases and the offset servo, and the same
orbit classifier that the ``orbit`` testbench will use decides whether a run is
a double scroll.

The study reads three tables written from the sign-off run at commit 6fdeaee,
``model/ota_figures.csv`` (the OTAs at every corner and over 30 mismatch
samples), ``model/nres_figures.csv`` (``arkos_nres`` after extraction,
including the capacitance on v1) and ``model/cell_figures.csv`` (cell areas),
and a fourth, ``model/offset_split.csv`` (the two parts of every OTA offset),
which ``benches/offset_split.py`` wrote on the netlists of the sign-off run at
commit 5681007. The cells are the same in both runs. The study also reads the
MIM capacitor parameters of the kit's ``nom``, ``high`` and ``low`` sections
and the capacitor corner of each corner from the specification. Every figure
of this chapter comes from one run of ``make study`` at commit 4783cbc on
2026-12-25, which took 920 s of wall time on a machine with 8 cores, of which
the model uses one. The results are in ``doc/study/results.json``, and the
tables below are written from it by ``model/study_tables.py`` into
``doc/study/tables``. Figures quoted from other runs name their own.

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
   capacitances     the total on each state node at the corner, drawn capacitor
                    and parasitics (section Capacitances)
   inductor loss    a transconductor of the G type at v3, which follows OTA G's
                    gm over the corners, with the gyrator's own loss or gain
                    from its measured phase (section Design centre)
   offsets          each OTA's window part shifts its input, and its current
                    part is a current at its output (section Offsets)
   servo            proportional-integral in the auto-zero, integrating a tanh
                    of v1 - vgnd with a range of 2 E after the release, with
                    its sense offset, correction range and the leakage on Cs
   ===============  ==============================================================

At a corner each OTA keeps the gm ratio (corner against ``tt``), gain and
ranges of its cell. OTA A follows gR over the corners (the bias target of
section Corners). Voltages are normalised by E at that corner.

Integration is fixed-step RK4 with 100 steps per period of the tank resonance
and 400 periods a run, vectorised over samples. ``tests/test_study.py``
compares it with scipy's DOP853, and ``tests/test_model.py`` shows that the
circuit of ideal OTAs follows the normalised equations to 1e-9. The same file
applies each of the six offsets alone, in either part, and checks the formula
for s (Oscillator, section Offset cancellation) against the direct simulation.

Capacitances
------------

C1, C2 and C3 are whole numbers of one ``cap_mim_m3_1`` unit of 6 um by 6 um,
so that alpha and C2/C3 are ratios of like devices. Every state node also
carries the ports of the cells on it, the lag of their transconductances, a
route and an external load, which do not follow the MIM corner. On v1 the
``nres`` testbench measures the capacitance of ``arkos_nres`` after extraction
at every corner, and the study adds the change of its lag from the built gm of
OTA A and B to the centre's. The cells not built yet stand in as follows:

* ``arkos_res`` as the input and output capacitances of OTA R, two inputs and
  one output on v1 and on v2, less the lag of gR, which is a positive
  conductance there;
* ``arkos_servo`` as one OTA R input and output on v1;
* the loss as one OTA G input and output on v3, less its lag;
* the reset switch as an off ``nfet_01v8_lvt`` of W 1 um and L 1 um, 0.71 fF
  in an ngspice AC run of ``model/switch_capacitance.spice`` at ``tt``;
* the route as 300 um of 0.5 um met2 over field and 300 um of 1 um met4 over
  the array's bottom plate at the kit's Magic extraction rules;
* 0.2 pF of external load on each node.

The lag of a transconductance gm with a phase phi at the bench frequency f
looks like a capacitance gm sin(-phi) / (2 pi f). Each capacitor is drawn as the
total that the centre asks for less the parasitics at ``tt``, rounded to whole
units. ``tests/test_capacitance.py`` checks the sum on v1 at ``ss_cold`` and
the route against hand calculations, and ``tests/test_design.py`` checks
alpha at ``ff_hot`` from the node totals by hand.

.. include:: study/tables/capacitances.rst

At ``ss_cold`` the MIM capacitance is at its ``high`` section (2.23 fF/um2)
and at ``ff_hot`` at ``low`` (1.78 fF/um2), while the parasitics on v1, about
three tenths of its total, keep their own values. Alpha therefore moves with the
capacitor corner.

.. include:: study/tables/ratios.rst

One unit of C1 moves alpha by less than the 2 % that the design allows, and
the count of C2 units trims alpha in finer steps (the steps are in the title of
the table above). Over the corners alpha spreads by much more than one unit,
and that spread counts in the error budget.

Design centre
-------------

The region is scanned along nine directions, each as a factor (1 + d) on
alpha, beta, a, b, k (beta with the square, a and b with the factor), alpha
with and against beta, and a with and against b, for d from 1 % to 15 % in
1 % steps on both sides. The constant offset s is scanned from 0.005 to 0.1 in
steps of 0.005. The distance to the edge along a direction is the last step
before the first run that the classifier rejects. Every run starts from the
release point (x = 0.03, y = z = 0).

A candidate must keep its swings within the linear ranges of the built OTAs at
125 C, in units of E at 125 C, and the swing of z then sets gd/gR with 15 %
margin.

.. include:: study/tables/limits.rst

A grid of 256 centres (alpha 9 to 15.6, beta 14 to 28.58, a -1.15 to -1.35,
b -0.55 to -0.78) is screened at a Q of 24 with a short scan. The six best
are built as circuits and get the full scan, and a grid of 81 centres within
4 % of the best is screened and its six best are built as well. Building a
centre draws its capacitors (section Capacitances) and sets the loss at v3 so
that the most lossy corner has a Q of 22, above the specification's 20. The
Q at ``tt`` then follows. Each finalist is then ranked by the distance left
after the drift of the corners (section Error budget).

Q is a coordinate of the search. The gyrator's own loss or gain comes from the
phase of OTA G at each corner. It is lossy at the cold corners and active at
``tt`` and the hot ones, and the loss transconductor adds a 1/Q that follows G, so the Q
of the tank spreads over the corners. For every finalist the window of Q over
which the double scroll holds is found at s = 0, on the grid 12, 14, 16, 18,
20, 22, 24, 27, 30, 34, 38, 43, 50, 60, 75, 100, 150, 250 and infinity. A
window holds when it reaches down to 20 and up to 1.2 times the largest Q over
the corners (design review, finding M8).

The first six finalists by distance left are then run through the auto-zero
Monte Carlo at every corner (section Offset cancellation). The centre is the
finalist whose window of Q holds and that keeps the most samples, with the
distance left breaking a tie.

.. include:: study/tables/finalists.rst

The two finalists that kept more samples than the centre have windows of Q
that end at 30 and 34, below 1.2 times their largest corner Q, so they were not
chosen. The centre is also the finalist with the most distance left after the
corners. Its nearest edge lies in s, at 0.025 on either side, and along the
parameters at 3 % (alpha against beta, and a with b).

.. include:: study/tables/centre.rst

.. include:: study/tables/quality.rst

The window of 1/Q in the title of the Q table is what the gyrator with its
loss must hold over the corners and samples.

.. figure:: study/region.png

   Double scroll (white) over a and b at the centre's alpha and beta, within
   15 % of the centre (cross).

.. include:: study/tables/swings.rst

The two sets of the design plan fail here. The classic set is not a double
scroll at its centre from this release point, and Table I with R scaled by 1.12 is a double
scroll but swings to about twice what OTA B holds.

.. figure:: study/attractor.png

   The attractor at the centre with the bounded OTAs at ``tt`` (x against z).

Released from the origin the centre runs a double scroll. Started near -7.5 E
on all three nodes, as without the reset, the bounded model runs the outer
cycle (one turn in every visit), in a model that has no supply rails.

Corners
-------

With the testbenches' bias stand-in, whose tail currents are constant, the gm
of OTA A falls as 1/T while the degenerated OTAs follow their poly resistors,
so a moves with the corner. A bias that makes OTA A's tail current
proportional to UT over the same poly resistor keeps gA/gR fixed. The study
calls this the bias target, builds the design with it, and runs both. The
drift of the normalised parameters with the bias target is given in section
Error budget.

.. include:: study/tables/corners.rst

The sense offset of one sigma of the stand-in (OTA R's measured offset) leaves
s of about (1 + a) times that offset after the auto-zero, which at ``ss_cold``
takes the orbit out of the double scroll with either bias, and at ``ff_hot``
with the stand-in bias. Opened from the release point with no offset, the
circuit with the bias target runs a double scroll at every corner.

Offsets
-------

Every OTA offset is split into two parts by ``benches/offset_split.py``. It
reruns each OTA testbench on the extracted netlists over the same 30 seeds
with the kit's mismatch switches turned off by group: the input pair and the
degeneration resistors (the window part) or every other device, the current
sources, cascodes and mirror (the current part). Both runs of a seed are taken
against the run without mismatch. Two checks stand on a second simulation. The
whole offset of each seed, from a run with every switch on, must equal the sum
of its two parts within a tenth of its sigma (the column sum error below), and
the whole sigma repeats the sign-off run's offset rows. With
every switch off the samples repeat the run without mismatch exactly.

.. include:: study/tables/offsets.rst

The window part is below 1 mV in every cell, so the offsets of B, R and G come
almost entirely from the current part, which the servo cancels. The current
part also moves the linear window, though, by tens of mV in some samples.
The likely cause is that the edges of the range lie where one half of the
degenerated pair runs out of the current that its sources give it, so a
mismatch of the sources moves them. This differs from the design review's
assumption that a DC output current leaves the window in place. The study carries this as a window shift with the root
mean square of the measured move, drawn independently of the current part, so
the model's total offset is slightly larger than the measured one. The range
rows of the sign-off (``ota_b_range_samples``, ``ota_r_range_samples`` and
``ota_g_range_samples``) hold each sample's own range, mismatch included,
against the swing.

In units of E the offsets give s, the constant offset on v1, a sigma at every
corner. It is largest at the cold corners, where E is smallest.

Offset cancellation
-------------------

The linearised auto-zero loop (x, y, v3 and the correction) has a pole in the
right half plane when the servo is an integrator alone. With the proportional
conductance of 3 gR and an integral time constant of 3 periods it is stable,
and v1 stays near vgnd during the 25 periods of the auto-zero
(``tests/test_model.py`` checks the pole against the simulated growth). The
correction that the auto-zero leaves is (1 + a - r/(R + r)) times the sense
offset, with r the inductor's series loss, which ``tests/test_model.py``
checks by hand.

.. include:: study/tables/autozero.rst

The Monte Carlo draws the window and current parts of the six OTA offsets from
the split at each corner, and a sense offset from OTA R's measured offset at
that corner, which stands in for the sense stage until ``arkos_servo`` is
built. The plan does not auto-zero the sense stage, so the model does not
either. There are 30 samples with seed 1993, and the same draws serve every
corner, as one die keeps its mismatch over the corners. The correction range
is plus and minus 4 sigma of the offset current on v1 at the corner where it is
largest, and the slow servo has a time constant of 50 resonance periods, set
from the detector gain that the model measures at the centre.

.. include:: study/tables/montecarlo.rst

.. figure:: study/montecarlo.png

   Samples that keep the double scroll at each corner in the three cases.

Without cancellation few samples survive at any corner, and the slow servo
alone cannot bring back a sample that has already left for the outer cycle.
With the auto-zero and the servo most samples survive at every corner but
``ss_cold``, which keeps a third of them. The residual s is taken over the samples
that kept the double scroll, because the correction of a sample that left has
no meaning.

A sweep of the sense offset shows that the sense stage alone does not set the
losses at the cold corner. ``ss_cold`` loses samples at every sense offset
from 1 mV to 8 mV, most of them at 1 mV, while ``tt`` and ``fs_cold`` keep
nearly all of them. A sweep of the leakage on Cs at ``ff_hot``, charging and
discharging, keeps every sample at 34 pA and 50 pA, fewer without leakage,
and none at 200 pA, about what a minimum ``nfet_01v8_lvt`` switch leaks at
that corner (Design review, section Review of matching, parasitics and the
changes after the probes). The switches on Cs must therefore leak well under
200 pA. Why a small leakage keeps more samples than none was not looked into.

.. include:: study/tables/sweeps.rst

A longer slow time constant lowers the ripple but keeps no more samples at
``tt``.

.. include:: study/tables/time_constants.rst

Error budget
------------

The design plan divides the distance to the edge into one third for the
corners, one third for mismatch after the cancellation, one sixth for
parasitics and output conductances after compensation, and one sixth of
margin. The share of a corner is its drift from ``tt`` along each parameter
over the distance to the edge on that side. The mismatch share is 3 sigma of
the residual s after the auto-zero, at the worst corner, over the window of s.

.. include:: study/tables/budget.rst

The largest drift is that of alpha, because the MIM capacitors follow the
capacitor corner and the parasitics on v1 do not (section Capacitances). The
nearest edge is in s, so the mismatch after the cancellation takes many times
the distance, the budget does not close, and the row
``design:miss:study_budget`` stays in ``signoff/pending``. Three attempts are
recorded by this run:

1. The finalist with the greatest distance left after the corners. In this
   run it is the centre above.
2. The choice among the finalists by the auto-zero Monte Carlo, with the
   window of Q required to hold. It gives the same centre, which keeps most
   samples at ``fs_cold``, ``tt``, ``sf_hot`` and ``ff_hot`` and a third at
   ``ss_cold``.
3. Longer slow time constants at this centre, from 25 to 200 periods (section
   Offset cancellation). They lower the ripple but keep no more samples.

The finalists that kept more samples over the corners fail the window of Q,
which would bring back the problem of finding M8. A closer look at the
``ss_cold`` samples, a detector that is less sensitive to long dwells on one
scroll, and a centre with a wider window of s are left for the
transistor-level orbit of the next stage, which the design review requires
before a centre counts (finding M6).

Effects outside equations (1) and (2)
-------------------------------------

Table I as printed (R = 1750 ohm) diverges in the ideal equations, while the
chip shows a double scroll. The model, run with one effect at a time from the
release point, points at the inductor's loss and the capacitance on v1.

.. include:: study/tables/outside.rst

The paper's footnote gives a series resistance of 13 ohm for a Q of 25, and
v1 is brought out on a pin of the package (Table II), where pin, socket and
probe capacitance can add to the 150 pF of C1. Either is enough alone, and a Q of 78.5 together with
5 % more C1 is enough as well. The bounded outer segment turns the divergence
into the large outer cycle, not into a double scroll.

Targets
-------

The resonance is set to 50 kHz and gc = gd to the built OTA G, so the swing of
z sets gR. The paper's 160 kHz is a comparison only.

.. include:: study/tables/circuit.rst

OTA R as built has about twice the gR that the centre asks for
(Transconductors, section Measured figures), so the floating resistor
``arkos_res`` needs its own sizing. The swing of v3 at OTA D's input is the
peak inductor current z E gR over gd (design review, finding M1), and it sets
the range that OTA G must hold. The loss transconductor is about 0.28 uA/V, a
quarter of OTA G's tail on the same bias with a longer resistor, so that it
follows G over the corners.

.. include:: study/tables/otas.rst

The swing of each OTA is its peak input at the hot corners, where E is
largest, and the smallest range over the 30 samples at those corners must
exceed it. This is what the three range rows of the sign-off hold. The window
move is 3 sigma of the window shift that the model draws (section Offsets),
already inside each sample's range. The gain target is the gain at which the
output conductances on v1, left uncompensated, would shift a by one sixth of
the smallest distance. Compensated at ``tt``, only their change over the
corners counts.

.. include:: study/tables/servo.rst

The correction range is 4 sigma of the offset current, taken at the corner
where it is largest. The sense offset row is empty because no sense offset
from 1 mV up keeps every sample at ``ss_cold`` (section Offset cancellation).
The swept leakage is the largest at which 30 of 30 samples survive at
``ff_hot`` with every smaller leakage of the sweep, and the row is empty
because without leakage fewer survive. The estimates beside the swept values are one third of the window
of s over the magnitude of 1 + a in units of E at -40 C (sense offset), and
one third of that window times E, the slow sense transconductance and the
detector gain (leakage).

.. include:: study/tables/supply.rst

The allocations add to at most 98 uA at ``tt`` (design review, finding M3).
Every OTA keeps its own supply rows, OTA G its 14 uA. The estimate at
``ff_hot`` scales the total by the rise of the bias currents at 125 C.

.. include:: study/tables/area.rst

The area budget counts the capacitor array (C1, C2, C3, Cs and a vgnd bypass
of 5 pF in one array of 6 um units with 0.84 um spacing and one ring of
dummies), the measured cell areas, and a fifth of the total for routing. No
circuit lies under the MIM array (design review, finding M2). The estimate
lies just above the specification's limit, so the budget does not close.

Running the study
-----------------

``make study`` runs ``model/study.py``, which reads the four tables and the
kit, and writes ``doc/study/results.json`` and the three plots, then
``model/study_tables.py``, which writes the tables of this chapter. It is not
run in CI. Its inputs are given on the command line (``--figures``,
``--nres``, ``--cells``, ``--split``), so the study can be rerun on the tables
of another sign-off run, and a missing or garbled input stops it with status
2. ``python3 model/study.py --benchmark`` times the Monte Carlo at ``tt``
alone, at the centre and detector gain of ``doc/study/results.json``.

The model has no supply rails and no OTA poles beyond their measured phase,
and its OTA ranges come from the OTA testbenches. Its figures stand until the
transistor-level orbit testbench of the next stage and the ``res``,
``gyrator`` and ``orbit`` testbenches measure the circuit (design review,
finding M6).
