Oscillator
==========

ARKOS follows the integrated Chua circuit of Cruz and Chua (An IC Chip of
Chua's Circuit, Section III), and its loop is built from transconductors and
MIM capacitors only. The Chua diode is a piecewise-linear negative resistor of OTA A and
OTA B on node v1, which carries C1. Two OTA R, connected back to back, form a
floating resistor between v1 and v2. Node v2 carries C2 and a gyrator-C
inductor, in which OTA C and OTA D are connected back to back with C3 on their
inner node v3. Every normalised parameter of the circuit is then a ratio of
like devices, so it holds over process, supply and temperature.

The bias cell feeds every tail source and cascode from a constant-gm reference
and makes the reference voltage vgnd as a replica of the OTA input stage, so
that vgnd follows the native gate-source voltage down at the hot corners. A
power-on reset in the same cell holds v1, v2 and v3 at vgnd until the bias has
settled. The MIM bottom plates are on vss, so without the reset the state
would start near -7.5 E on all three axes and run onto the large outer cycle
instead of the double scroll (Design review, finding R1). The DC offsets of
the six OTAs are cancelled as one current into v1 by ``arkos_servo``
(section Offset cancellation).

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 16 36 28 20

   * - Cell
     - Contents
     - Role
     - State
   * - ``arkos_ota_a``
     - undegenerated native pair, folded cascoded output
     - inner segment and breakpoint of the Chua diode
     - built (stage 1)
   * - ``arkos_ota_b``
     - degenerated native pair, folded cascoded output
     - outer segment of the Chua diode
     - built (stage 1)
   * - ``arkos_ota_r``
     - as ``arkos_ota_b``, own sizes
     - one half of the floating resistor
     - built (stage 1)
   * - ``arkos_ota_g``
     - as ``arkos_ota_b``, own sizes
     - OTA C and OTA D of the gyrator
     - built (stage 1), fails the ratio row as a pair, resized in stage 3
   * - ``arkos_nres``
     - OTA A and OTA B, inputs on v1 and vgnd, outputs on v1
     - Chua diode
     - built (stage 2), slope rows open
   * - ``arkos_res``
     - two ``arkos_ota_r`` back to back with the same sign
     - floating resistor between v1 and v2
     - not yet built (stage 3)
   * - ``arkos_gyrator``
     - OTA C, OTA D and C3
     - inductor seen at v2
     - not yet built (stage 3)
   * - ``arkos_servo``
     - sense OTA, integrating capacitor Cs, correction transconductor into v1,
       mode switches
     - offset cancellation
     - not yet built (stage 3)
   * - ``arkos_bias``
     - constant-gm reference with start-up, tail and cascode biases, replica
       vgnd, power-on reset and its phases
     - bias, reference and reset
     - not yet built (stage 4)
   * - ``arkos_chua``
     - all of the above with C1 and C2
     - the oscillator, laid out whole
     - not yet built (stage 4)

The oscillator holds six OTAs (A, B, two R, C and D) besides the servo's. Each
OTA variant is its own cell with concrete sizes, and instances are repeated,
never multiplied by m. The OTA circuit, sizes and measured figures are given in
Transconductors.

C1, C2 and C3 are whole numbers of one ``cap_mim_m3_1`` unit cell in one array
with dummies on every edge, so that alpha and the ratio C2/C3 are ratios of
like devices. The top plate goes to the signal node and the bottom plate to
vss, so the bottom-plate parasitic loads no state node. The OTA inputs and
outputs, the lag of the negative resistor's transconductance, the wiring and
the external load add to every state node, and C1 is drawn smaller by their
total. These capacitances do not follow the MIM corner, so they move alpha over
the corners. Their sum on each node and the unit counts are given in Study,
section Capacitances.

.. table:: Ports of ``arkos_chua``

   ======  ==============  ============================================
   Port    Type            Description
   ======  ==============  ============================================
   vdd     supply          1.2 V nominal, 1.14 V to 1.26 V
   vss     ground          substrate and MIM bottom plates
   v1      analog output   voltage on C1
   v2      analog output   voltage on C2
   v3      analog output   gyrator inner node, -iL / gd about vgnd
   vgnd    analog output   reference for v1, v2 and v3
   ======  ==============  ============================================

Every state output must drive 0.2 pF of external load (the input of a coupling
OTA and its route). Every testbench that instantiates ``arkos_chua`` places
0.2 pF on v1, v2 and v3.

Mapping to the state equations
------------------------------

The paper's equations (1) and (2) describe the oscillator with these elements.
The state voltages are taken about vgnd.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Paper
     - ARKOS
   * - vC1, vC2
     - v1, v2
   * - iL
     - -gd v3
   * - C1, C2
     - C1, C2 with every capacitance on their nodes, including the 0.2 pF load
   * - R
     - 1 / (-Y12) of ``arkos_res`` as a two-port
   * - inner slope (Table I m2, Section 3.2 m0)
     - -(gA + gB) + Y11 + Y12 of ``arkos_res`` + output conductances on v1
   * - outer slope (Table I m1)
     - -gB + Y11 + Y12 of ``arkos_res`` + output conductances on v1
   * - E1
     - E (section Breakpoint)
   * - L
     - C3 / (gc gd), with its loss from the ``gyrator`` testbench
   * - no term
     - loss on v2: Y22 + Y21 of ``arkos_res`` + output conductance of OTA D

Note that Table I names the inner slope m2 while Section 3.2 calls it m0.
Equation (2) settles the meaning, since inside the breakpoints the slope is m2.
The project says inner and outer and never uses a bare index. The output
conductance of an OTA on a state node shifts a and b by R times that
conductance, which is why every OTA on a state node has a gain row of at least
100.

Breakpoint
----------

E is the breakpoint of the Chua diode. It is the input voltage about vgnd at
which the incremental transconductance of OTA A has fallen to half of its value
at the origin (the half-slope point). OTA B is still linear there, so it is also
the voltage at which the incremental conductance of the Chua diode crosses the
mean of its inner and outer slopes. The ``nres`` testbench reads it so from the
driving-point characteristic, with the inner slope taken at vgnd and the outer
slope at plus and minus 2.5 E. E+ is the positive breakpoint (the
smallest positive such voltage) and E- the negative one (the largest negative
such voltage). The breakpoint asymmetry is E+ + E-, which is zero for a
symmetric diode. A threshold offset of OTA A's input pair moves both
breakpoints the same way and adds about twice that offset to the asymmetry.
The offsets of its current sources and mirror add a constant current to v1
instead, which moves the offset of OTA A but not its slope curve, so they do
not move the breakpoints (Negative resistor, section Cross-check).

OTA A is not degenerated, so E is the half-slope point of a native pair in weak
inversion and grows in proportion to absolute temperature. The design value is
58 mV at 27 C, which gives an estimate of 77 mV at 125 C. Every linear range is
sized for E at 125 C, and a row written as a multiple of E uses that estimate
(2 E is 154 mV, 3 E is 231 mV and 4 E is 308 mV). The measured E of OTA A is
given in Transconductors, section Measured figures. It reached 83.3 mV at the
hot corners in the sign-off run at 2e3f230 (82.6 mV at e10b9d9, after OTA A
was resized), above the estimate, so the ranges of OTA B and R also have rows
of 250 mV (3 E) and the range of OTA G a row of 167 mV (2 E) at ``ff_hot`` and
``sf_hot``.

Normalised parameters
---------------------

With x = v1/E, y = v2/E, z = R iL/E and time in units of R C2, equations (1)
and (2) take the normalised form with four parameters.

.. table:: Normalised parameters

   =========  ==========================  ========  ==========
   Parameter  Definition                  Table I   Classic
   =========  ==========================  ========  ==========
   alpha      C2 / C1                     13.33     15.6
   beta       R^2 C2 / L                  18.56     28.58
   a          R times the inner slope     -1.365    -8/7
   b          R times the outer slope     -0.718    -5/7
   =========  ==========================  ========  ==========

The Table I column is a hand calculation from the paper's Table I (C1 150 pF,
C2 2000 pF, L 0.33 mH, R 1750 ohm, inner slope -0.78 mA/V, outer slope
-0.41 mA/V). ``python3 model/normalise.py`` derives these values from Table I
and prints them, and ``tests/test_normalise.py`` holds them to this
calculation. From L and C2 the same script gives the paper's tank resonance as
195.9 kHz, where the paper quotes about 160 kHz. In an ideal three-segment
integration made for the design plan, Table I as printed diverged from the
inner region, while R from 1875 ohm to 2075 ohm kept the orbit changing sides
(a looser rule than the classifier's). The figures below for Table I are taken
with R scaled by 1.12.

The design centre is chosen by the design-centre study (chapter Study), which
uses the orbit classifier of the sign-off testbenches, starts from the reset
release point and models the clipping and output conductances of the OTAs.
The starting values below were the design plan's before the study and agree
with the classic set. The study's centre and targets replace them.

.. table:: Starting values

   =======================  =========================
   Quantity                 Value
   =======================  =========================
   C1, C2, C3               5 pF, 78 pF, 20 pF
   tank resonance with C2   100 kHz
   L                        32.5 mH
   gc = gd                  24.8 uA/V
   gR                       9.2 uA/V (R = 109 kohm)
   gA, gB                   3.9 uA/V, 6.5 uA/V
   E                        58 mV at 27 C
   =======================  =========================

The gyrator OTA is built at 12.4 uA/V with C3 at 5 pF, which keeps
L = C3 / (gc gd) at 32.5 mH (Transconductors, section Variants). The swing of
v3 is the inductor current over gd, so it doubles with the smaller gd.

Offset cancellation
-------------------

Every constant offset of the loop reduces to one term s, in units of E, added
to the first normalised equation:

   s = dG - (1 + b) dA + b dB - dR1

where dG is the input offset of gyrator OTA C, dA that of OTA A, dB that of
OTA B and dR1 that of the resistor OTA that drives v1. Each offset is taken as
the testbenches measure it, the differential input at zero output current. The
resistor OTA that drives v1 has its non-inverting input on v2, so its offset
enters with a minus sign. The offsets of OTA D and of the resistor OTA on v2
only shift z and drop out. ``tests/test_model.py`` checks this formula against
a direct simulation with each of the six offsets applied alone.

An offset has two parts. The part from the input pair and the degeneration
resistors shifts the OTA's linear window along its input. The part from the
current sources, cascodes and mirror is a current at the output, which the
servo cancels, but it also moves the edges of the linear window. Both parts
enter s alike. In the cells of stage 1 the second part is nearly the whole
offset. The offsets of B, R and G are of the
order of E at one sigma and come mostly from the DC current sources, which
have only about 0.11 V across them at 1.14 V and -40 C, so sizing cannot bring
s near the tolerance of the double scroll, and the offsets are cancelled in the
loop instead. The measured offsets, their split and the sigma of s at every
corner are given in Study, section Offsets.

An integration of the three-segment equations made for the design plan (not a
run of this project) showed how narrow the tolerance is.

.. table:: Tolerance of s in the design plan's integration (30 samples of s at a sigma of 0.36)

   ============================  ============================================  ==================
   Set                           Window of s that keeps the double scroll      Double scroll
   ============================  ============================================  ==================
   Table I, R scaled by 1.12     unbroken to 0.075, gaps to 0.235, escape      19 of 30 samples
   classic                       at most 0.105 with gaps, periodic at s = 0    3 of 30 samples
   ============================  ============================================  ==================

A sample that escapes runs onto the large outer cycle, because the OTAs are
bounded. That cycle coexists with the double scroll, and a servo that cancelled
s after the orbit had reached it did not bring the orbit back. The offset must
therefore be cancelled before v1 is released.

``arkos_servo`` senses v1 against vgnd with a small OTA that integrates on Cs,
and a correction transconductor turns the voltage on Cs into a current into
v1. The reset and the servo run in three phases.

.. list-table::
   :header-rows: 1
   :widths: 16 28 20 36

   * - Phase
     - v1
     - v2, v3
     - Servo
   * - bias settling
     - held at vgnd by a switch
     - held at vgnd
     - idle, or auto-zero of the sense OTA
   * - auto-zero
     - held at vgnd by the servo
     - free
     - fast mode, at least 25 periods of the resonance
   * - run
     - free
     - free
     - slow mode, scroll balance

In the auto-zero the correction current settles to minus the sum of all offset
currents on v1, including the current that the offset of OTA C drives through
R (the inductor is a short at DC). v1 sees the net negative conductance
gR - (gA + gB), and an integrator alone leaves a right-half-plane pole at
every gain. The fast mode is therefore proportional-integral, with a
proportional conductance above gA + gB taken from the same sense path (a
resistor in series with Cs). A separate proportional transconductor is avoided
because its own offset would appear as a step at the hand-over.

In the run phase the integrator drives the mean of an odd function of
v1 - vgnd to zero, which balances the time spent in the two scrolls. The
attractor is symmetric at s = 0, so the mean moves strongly with s, and the
servo also follows the drift of the offsets with temperature. Its time
constant is at most 60 scroll periods, so that the 400-period ``orbit``
testbench sees it settle. Longer time constants are studied only in the model
and the ``servo`` testbench. The slow mode needs a sense transconductance of a
few nA/V, so leakage on Cs at 125 C is a hazard, and the ``servo`` testbench
has a leakage row at ``ff_hot``.

The residual after the auto-zero is limited by the offset of the sense stage.
It is that offset in units of E times the magnitude of 1 + a, so the sense
stage is either small in offset or auto-zeroed itself in the first phase. In
the run phase the residual is that offset divided by the detector gain.

The servo's figures (transconductances, time constants, correction range, the
largest sense offset and the largest leakage on Cs that keep the double scroll)
come from the design-centre study and are given once, in Study, section Offset
cancellation and section Targets. The ``servo`` testbench (stage 3) will
measure the cell against them.

Specification
-------------

Every row other than the area is measured on the extracted netlists and holds
at every corner. A stretch row is measured and printed and gates nothing. Each
binding row stands in ``signoff/pending`` until its cell and testbench exist. The OTA cells have their own rows, given in Transconductors, section
Variants.

.. list-table::
   :header-rows: 1
   :widths: 24 22 24 20 10

   * - Row
     - Figure
     - Limit
     - Samples
     - Stage
   * - ``supply_current``
     - ``orbit.idd_ua``
     - at most 200 uA
     - nominal
     - 4
   * - ``inductor_q``
     - ``gyrator.q``
     - at least 20
     - nominal
     - 3
   * - ``gyrator_ratio_mismatch``
     - ``gyrator.gm_ratio``
     - sigma over mean at most 0.01
     - 30 at every corner
     - 3
   * - ``breakpoint_asymmetry``
     - ``nres.asym_mv``
     - mean plus and minus 3 sigma within -20 mV to 20 mV
     - 30 at every corner
     - 2
   * - ``double_scroll``
     - ``orbit.double_scroll``
     - 1 (double scroll)
     - nominal
     - 4
   * - ``area``
     - ``arkos_chua.area_um2``
     - at most 150,000 um2
     - layout, no corner
     - 4
   * - ``resonance_spread`` (stretch)
     - ``gyrator.f0_error_pct``
     - -10 % to 10 %
     - nominal
     - 3

.. table:: Corners

   ===========  =======  ======  ===========  ======================
   Corner       Process  vdd     Temperature  Resistors, capacitors
   ===========  =======  ======  ===========  ======================
   ``tt``       tt       1.20 V  27 C         typical
   ``ss_cold``  ss       1.14 V  -40 C        high
   ``ff_hot``   ff       1.26 V  125 C        low
   ``fs_cold``  fs       1.14 V  -40 C        typical
   ``sf_hot``   sf       1.26 V  125 C        typical
   ===========  =======  ======  ===========  ======================

Build stages
------------

1. Built. The OTA generator with the primitives it uses (differential pair,
   mirror, resistor, guard ring), the four OTA variants at their starting
   sizes, the guard-ring deck with its two faults, CI, and sign-off of these
   cells.
2. Built in part. The normalisation from Table I in code, the orbit
   classifier, and the design-centre study in numpy with bounded OTAs, the
   measured offsets, the reset phases and the servo (chapter Study). Then
   ``arkos_nres`` with its testbench, the asymmetry row at 30 samples and the
   fault with one input unit of OTA A removed (chapter Negative resistor).
   OTA A and B are resized to the design centre. The study is then repaired
   against the measured cells (capacitances at every corner, Monte Carlo at
   every corner, offsets split into their window and current parts).
3. The design centre held against a transistor-level orbit of the built
   cells with stand-ins, then OTA G sized for matching and the loss
   transconductor ``arkos_loss``, the ``arkos::mimarray`` primitive,
   ``arkos_res`` as a two-port, ``arkos_gyrator`` with its testbench, the Q
   and ratio rows, and ``arkos_servo`` with its testbench.
4. ``arkos_bias`` with the replica vgnd and the power-on reset with its
   phases, ``arkos_chua`` laid out whole, the ``orbit`` testbench with its 30
   mismatch samples, and the area row.
5. The agreement of a numpy integration of equations (1) and (2) with ngspice
   on the breakpoints and the scroll switching, with parameters from the
   extracted netlists.
6. The CACE datasheet and the crossings run, then the first release.
7. Coupled pairs for synchronisation, then a 3.3 V variant, each with its own
   specification.
