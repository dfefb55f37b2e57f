.. ============================================================================
.. operating_point.rst     class-DE frequency and duty ratio of each load
.. ============================================================================

==========================
Class-DE operating point
==========================

1 Solver
========

The bridge runs each load at the frequency f and duty ratio D at which the
load's series branch meets the class-DE conditions, so every switch turns on at
zero voltage with zero slope. With φ = π(1 − 2D) and ω = 2πf, the conditions
are equations (5) and (6) of An Integrated Full-Bridge Class-DE Ultrasound
Transducer Driver for HIFU Applications (Section II.B), which are equations
3.13 and 3.14 of Optimum Switch Sizing for Class DE Amplifier (Section 3.2)
with δ = 0.

* ω·Cp·R_S = (1 − cos 2φ)/(2π)
* ω·Cp·X_S = (2φ − sin 2φ)/(2π), with X_S = ωL_S − 1/(ωC_S)

Cp = C0 + C_SW + C_ext is the whole capacitance across the load. C_SW is the
charge-equivalent capacitance of one leg over the 0 V to 5 V swing, halved
because the two legs appear in series across the load. The first condition
gives ω as a function of φ, and the second then becomes one equation in φ,
which ``gainbridge.operating_point`` scans on 20,001 points over 0 < φ < π and
refines at every sign change. Every root with 0 < D < 0.5 is returned, and the
root nearest the series resonance f_S is used, because it delivers the most
power.

At the chosen root the full bridge on a supply V gives the peak series current
and the load power below (thesis, equations 3.10 and 3.11 with δ = 0). The
differential output swings from −V to +V, which is why the factor 2 appears.

* I_P = 2ωCpV/(1 − cos φ)
* P_L = ½·R_S·I_P²

The command line takes the four BVD values or a tabled load and prints one
figure per line.

.. code-block:: none

   python -m gainbridge.operating_point --c0 664e-12 --cs 154e-12 --ls 164.3e-6 --rs 42.1
   python -m gainbridge.operating_point --load A --csw 20e-12 --vdd 4.5 --roots

A load with no root makes the command print ``no solution`` with the reason,
followed by the best suboptimal point of section 4, and exit with 1. A
missing, zero, negative or unreadable value exits with 2 and names the
argument.

2 Results
=========

The operating points of the paper's transducers and of the large array
(thesis, Table 3.6) with C_SW = C_ext = 0 and V = 5 V are given in the table
below. Every figure is printed by ``python -m gainbridge.operating_point
--load NAME --roots`` on the committed fixtures. The load models are described
in the load-model report.

.. list-table::
   :header-rows: 1

   * - Load
     - f_S (kHz)
     - First root f (kHz), D
     - Second root f (kHz), D
     - I_P (mA)
     - P_L (mW)
   * - A
     - 1000.6
     - 1013.33, 0.3656
     - 1097.05, 0.1419
     - 125.8
     - 333.2
   * - B
     - 973.6
     - 1006.95, 0.3060
     - 1051.16, 0.2044
     - 134.2
     - 287.1
   * - large-A
     - 999.6
     - 1008.19, 0.3840
     - 1101.09, 0.1225
     - 139.0
     - 386.1
   * - large-B
     - 999.1
     - 1007.57, 0.3839
     - 1098.86, 0.1226
     - 135.5
     - 376.4
   * - large-C
     - 1001.2
     - 1014.66, 0.3634
     - 1098.15, 0.1443
     - 122.4
     - 322.2
   * - large-D
     - 999.1
     - 1012.96, 0.3619
     - 1095.38, 0.1458
     - 111.5
     - 292.3
   * - large-E
     - 1003.4
     - 1014.57, 0.3733
     - 1104.55, 0.1339
     - 131.9
     - 356.9
   * - large-F
     - 1003.2
     - 1010.58, 0.3902
     - 1105.86, 0.1160
     - 144.6
     - 407.5

The load power scales with V². For transducer A it is 269.9 mW at 4.5 V and
403.1 mW at 5.5 V (the same command with ``--vdd 4.5`` and ``--vdd 5.5``).

3 Comparison with the references
================================

Our figures for transducers A and B are compared with the paper in the table
below. They are recomputed from the paper's Table II and only compared, never
adjusted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Paper
     - Where in the paper
     - Ours
     - Difference
   * - A, chosen f
     - 1013 kHz
     - Table III
     - 1013.33 kHz
     - +0.03%
   * - A, chosen D
     - 0.365
     - Table III
     - 0.3656
     - +0.0006
   * - A, first root f
     - 1022 kHz
     - Section II.B, text
     - 1013.33 kHz
     - −0.85%
   * - A, first root D
     - 0.365
     - Section II.B, text
     - 0.3656
     - +0.0006
   * - A, second root f
     - 1087 kHz
     - Section II.B, text
     - 1097.05 kHz
     - +0.92%
   * - A, second root D
     - 0.175
     - Section II.B, text
     - 0.1419
     - −0.033
   * - B, chosen f
     - 1010 kHz
     - Table III
     - 1006.95 kHz
     - −0.30%
   * - B, chosen D
     - 0.295
     - Table III
     - 0.3060
     - +0.011

The paper's own text and Table III disagree for transducer A (1022 kHz against
1013 kHz at the same duty ratio). Our root agrees with Table III. The paper
does not say which C_SW or C_ext its figures include, and its second root
(D = 0.175) does not satisfy equations (5) and (6) on the values of its
Table II, whose second root lies at D = 0.142.

4 Loads with no ideal point
===========================

Transducer C has no root. Its ω·Cp·R_S is 1.69 at the series resonance, while
the first condition allows at most 1/π = 0.318 at any duty ratio, so no
frequency above f_S can satisfy it. The solver then raises an error whose
message says there is no ideal class-DE solution and gives the best
suboptimal point. That point keeps zero-slope switching and lets the turn-on
voltage be δ·V (thesis, Section 3.2, equations 3.13, 3.14 and 3.28). The
frequency is swept upward from f_S in 2,000 steps while the reactance condition
can be met, φ follows from equation 3.14, δ from equation 3.28, and the point
with the least switching loss f·Cp·(δV)² relative to the load power
(equation 3.29) is chosen.

The suboptimal points at 5 V are given in the table below, from
``python -m gainbridge.operating_point --load NAME``.

.. list-table::
   :header-rows: 1

   * - Load
     - ω_s·Cp·R_S
     - f (kHz)
     - D
     - δ
     - P_L (mW)
   * - C
     - 1.69
     - 513.5
     - 0.256
     - 1.388
     - 13.2
   * - small-1
     - 0.387
     - 1065.1
     - 0.255
     - 0.212
     - 10.6
   * - small-3
     - 0.409
     - 1069.2
     - 0.253
     - 0.268
     - 9.3
   * - small-4
     - 0.325
     - 1068.7
     - 0.249
     - 0.034
     - 7.0
   * - small-5
     - 0.436
     - 1071.8
     - 0.248
     - 0.324
     - 12.0

For transducer C the paper found by simulation that efficiency peaks at a duty
ratio of 25% at the series resonance (Section IV). Our suboptimal point lies
at D = 0.256, 0.7% above f_S.

Elements 2 and 6 of the small array do have ideal roots with Cp = C0
(1062.42 kHz at D = 0.3033, and 1060.28 kHz at D = 0.3101). With the 26 pF of
output capacitance measured in Section 3.3.4 of the thesis added as C_SW, both
lose them (``--load 2 --csw 26e-12`` and ``--load 6 --csw 26e-12``), which
agrees with the thesis's statement that this array does not support ideal
class-DE operation.

For transducer A's C0, C_S and L_S, the ideal point exists up to
R_S = 72.26 ohm. This limit was found by bisection on the solver, as in the
solvability test of tests/test_operating_point.py.

5 Ideal-switch transient
========================

The solver's point is checked by a second simulation. An ngspice transient of
a full bridge of bench-only switches (benches/operating_point/ideal_bridge.sp)
drives the load's model netlist at the solved f and D from rest for 60 µs,
which is about 7.7 time constants 2L_S/R_S of transducer A. Each switch is a
conductance that rises linearly with its gate over a 3 ns edge to 0.1 ohm, and
each gate edge starts at the switch's turn-on instant. The switch voltage is
read at the start of every turn-on edge in the last whole period
(benches/measure/turn_on.ctl), and the largest magnitude must be under
0.2 V. The same run at 1.03·f, with D unchanged, must give a larger figure,
so the check can fail.

The results are given in the table below, from ``python -m
gainbridge.ideal_bridge --load NAME [--scale 1.03]``. Each run took about
1 s of CPU time.

.. list-table::
   :header-rows: 1

   * - Load
     - f (kHz)
     - High side A (mV)
     - Low side B (mV)
     - High side B (mV)
     - Low side A (mV)
     - Result
   * - A
     - 1013.33
     - −2.2
     - −2.2
     - −2.2
     - −2.2
     - pass
   * - A at 1.03·f
     - 1043.73
     - −242.0
     - −242.0
     - −242.9
     - −242.9
     - miss, as it must be
   * - B
     - 1006.95
     - 5.0
     - 5.0
     - 5.0
     - 5.0
     - pass
   * - large-D
     - 1012.96
     - −3.8
     - −3.8
     - −3.9
     - −3.9
     - pass

A negative figure means the output node has swung past the rail by the
turn-on instant. The bench has no body diodes, so at 1.03·f the node overshoots
by 0.24 V where a transistor's diode would conduct. tests/test_ideal_bridge.py
runs transducer A at both frequencies in CI and requires the first to pass and
the second to be larger and to fail.

The turn-on measurement itself is tested on a synthetic deck
(tests/cases/turn_on/synthetic.sp) whose outputs hold known values at every
turn-on instant and different values at the other edges, with one value just
under and just over 0.2 V.

6 Use in the flow
=================

The operating point of the stage must be solved again with the extracted
output capacitance of the bridge as C_SW, and the benches must take their f
and D from it. The bridge and its extraction are not built yet, so ``make``
does not run the solver. The stand-in benches were written before the solver
with 1013.26 kHz and D = 0.3656, which is 0.007% below the solver's frequency
for transducer A with C_SW = C_ext = 0. The transistor-level turn-on row
is open in signoff/pending (gainbridge:proof:operating_point).

Until then the point follows the block's size through the junctions of its
cells. The switches of 114 and 206 fingers with two contact columns give
C_SW = 3.06 pF at tt (``python -m gainbridge.sizing --load A``), and ``python
-m gainbridge.operating_point --load A --csw 3.06e-12`` gives 1013.38 kHz,
D = 0.3652, a peak current of 125.7 mA and 332.4 mW into the load with ideal
switches. The cells' wiring capacitance (2.6 pF and 5.8 pF over all their
nets, Power switch cells, section 3) is not in this C_SW.
