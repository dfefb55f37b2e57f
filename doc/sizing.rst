.. ============================================================================
.. sizing.rst     finger count of the power switches
.. ============================================================================

=============
Switch sizing
=============

1 Result
========

Each low-side switch holds 114 nfet fingers and each high-side switch 206
pfet fingers, all of W_f = 40 um and L = 0.5 um (4.56 mm and 8.24 mm per
switch), with two columns of diffusion contacts in every source and drain
stripe. cells/switches/params.toml holds this size. It is the smallest that
lies within 1.5 points of the highest efficiency predicted at ss_hot, predicts
at least 95.5% there and meets the 0.15 ohm path-resistance row, with the
layout's resistance in the model and 0.020 ohm of the row set aside for the
top-level routing (section 9). The path row sets the size. The knee alone
would allow 109 fingers and the 95.5% floor 85.

The model predicts 97.27% at tt and 96.45% at ss_hot for the stage with this
layout and the driver chain, against 97.83% at the ss_hot optimum of 356
fingers, and 93.75% at ss_hot with half the fingers. The drawn cells add
0.0538 ohm (switch_n) and 0.0760 ohm (switch_p) to the path with their buses
taken along their length (``make breakdown`` on Magic's full rc extraction),
so a conducting pair and the routing budget come to 0.1498 ohm. With one label
at the middle of each bus, as ``make`` measures them, they add 0.071 ohm and
0.107 ohm.

The earlier block of 101 and 182 fingers with one contact column was sized
without the layout. Its cells and the routing budget come to 0.250 ohm in
the same measurement, and the model with the layout predicts 96.85% for it at
tt and 95.93% at ss_hot (``--fingers 101 --columns 1``). Section 9 gives the
old and new figures side by side and every attempt.

Unless another command is named, every figure below is printed by
``python -m gainbridge.sizing --load NAME`` on cells/switches/unit_finger.toml
and cells/switches/sizing.toml as committed with this report.

2 Loss model
============

The model follows Optimum Switch Sizing for Class DE Amplifier (Sections 4.6.2
and 4.6.3). For n nfet fingers per low side and p pfet fingers per high side,
the conducting path of the full bridge is one switch of each type in series.

* R_path = R_un/n + R_up/p + R_layout, from the unit-finger resistances of
  section 3 and the resistance R_layout that the cells and the top-level
  routing add at the corner (section 9).
* C_SW = (n·C_DN + p·C_DP)/2, the charge-equivalent capacitance of one leg
  over the 0 V to V_DD swing, halved because the two legs are in series across
  the load. C_D is that of the stripes' contact columns.
* f, D and φ are solved again at every n with Cp = C0 + C_SW (operating-point
  report).
* k = 2·R_path·ω·Cp·(1 + cos φ)/((1 − cos φ)(π − φ)), the thesis's equation
  3.19 with δ = 0, which is its equation 4.25 when R_path = 2R_u/n.
* P_L = ½·R_S·I_P², with I_P = 2ωCpV_DD/((1 + k)(1 − cos φ)) (equation 4.26).
* P_cond = (R_path/R_S)·P_L·(1 − φ/π + sin 2φ/(2π)).
* P_gate = 2·f·(n·C_GN + p·C_GP)·V_DD², because each of the four gates is
  charged and discharged once a period.
* P_chain = 0.11·P_gate for the drivers' energy beyond the switch gates'
  own (section 2.1), and P_fixed = 0.1 mW for the level shifters, interlock
  and logic.
* η = P_L/(P_L + P_cond + P_gate + P_chain + P_fixed).

The gates swing to the corner's V_DD, and R_u is taken at V_G = V_DD.
Switching loss is left out because the bridge runs at its ideal class-DE point,
as in the thesis. The factor 0.11 of P_chain is the largest driver share
measured on the stage, rounded up (section 2.1). At the block's size at ss_hot
the chain takes 0.085 mW and the switch gates 0.78 mW, against 8.40 mW of
conduction and 254.5 mW into the load.

The conduction loss is derived here for the full bridge, because the thesis's
equations 3.22 and 4.31 differ by a factor of 2. The series current is
I_P·sin(θ − φ) with θ = ωt. In each half period the path R_path carries it from
θ = φ to π, so the energy of one period is 2·R_path·I_P²·∫ sin²u du over
0 < u < π − φ, divided by ω. The mean over a period 2π/ω is therefore
R_path·I_P²·(1 − φ/π + sin 2φ/(2π))/2, and with I_P² = 2P_L/R_S this is the
P_cond above. At D = 0.25 (φ = π/2) and R_path = 2R_u/n it gives
(R_u/(n·R_S))·P_L, which is equation 4.31. Equation 3.22 is twice as large
when its R_SW is read as the whole path, and agrees only when R_SW is one
switch's resistance. tests/test_sizing_model.py compares the expression with a
numerical integral at three duty ratios and with equation 4.31 at D = 0.25,
and section 6 compares it with ngspice.

2.1 Driver share on the stage
-----------------------------

The drivers now exist (Full-bridge class-DE stage, section 2), and their
energy was measured on the stage's drive bench with the supply split into
groups (benches/stage/drive_parts.sp, ``make stage-parts``). Each group has
its own source at VDD: the four switches, the four drivers, the gating with
both interlocks, and the interface. The driver energy per period holds the
switch gates' charge and the drivers' inner stages, so its excess over the
model's P_gate/f is the measured counterpart of the chain factor. The figures
are given below, from ``python -m gainbridge.stage_parts --corner tt ss_hot
ff_cold`` on the stage schematic of commit 0ad0fc2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver energy per period
     - Model P_gate/f
     - Measured share
     - Gating, interlock and interface power
   * - tt
     - 1.058 nJ
     - 0.961 nJ
     - 0.102
     - 0.080 mW
   * - ss_hot
     - 0.831 nJ
     - 0.765 nJ
     - 0.087
     - 0.063 mW
   * - ff_cold
     - 1.324 nJ
     - 1.187 nJ
     - 0.115
     - 0.084 mW

The measured share lies between 0.087 and 0.115, and the logic draws less
than the model's 0.1 mW at every corner. A rerun of ``make stage-parts`` on
the gating of the repair after unit 2 (commit 89bc653, with its burst state
and output sense) gave shares of 0.103 (tt), 0.085 (ss_hot) and 0.109
(ff_cold), and logic of 0.142 mW, 0.098 mW and 0.190 mW. The logic now
exceeds the model's 0.1 mW at tt and ff_cold by at most 0.09 mW, about 0.02
points of efficiency, and the model was not changed. The share also holds any difference
between the model's C_G and the kit's gate charge, so it is not the taper
alone. The same run sums the groups' energies into the efficiency, which
agrees with the drive bench's within 0.002 points at every corner (second
simulation of the stage's efficiency).

The model is run at tt and ss_hot, so it takes the larger share of those
two corners rounded up, 0.11, in cells/switches/sizing.toml, in place of the
plan's budget of 0.3, and keeps P_fixed at 0.1 mW. At ff_cold the drivers
take 0.115, which the model does not use. ``python -m
gainbridge.sizing --load A`` keeps the block at 114 and 206 fingers, because
the path row chose it, and its predicted efficiency rises from 97.219% to
97.274% at tt and from 96.400% to 96.453% at ss_hot, with the chain at ss_hot
down from 0.233 mW to 0.085 mW. The unconstrained optimum moves from 280 to
303 fingers at tt and from 328 to 356 at ss_hot, the knee from 105 to 109 and
the floor from 86 to 85. Large-F's own block follows its knee from 122 to 127
fingers. The model's figures in sections 1, 5, 7 and 9 are those of 0.11
unless an earlier run is named, and the proof passes with it (section 7.2).

3 Unit finger
=============

The unit finger is one finger of the cells' device, W_f = 40 um and L = 0.5 um,
with the drain and source areas and perimeters of an interior finger of the
layout. ``python -m gainbridge.sizing.extract`` runs it at each corner of the
specification (benches/sizing/unit_nfet.sp and unit_pfet.sp) and writes
cells/switches/unit_finger.toml. The pfet's voltages are magnitudes from its
source. The method is that of Appendix B and Appendix C of the thesis.

* V_t is the gate voltage at which g_m/I_D falls to 53% of its peak, with
  V_DS = kT/2q. The current is read at the source, so drain leakage to the body
  does not distort the weak-inversion peak at 125 °C.
* K′, θ1 and θ2 of equation 7.1 are fitted by least squares on the relative
  error of I_D, from V_t + 0.5 V to V_DD at V_DS = 50 mV, which is about the
  switch's conduction drop.
* C_G,τ = τ/R from a step through 100 kohm into the gate, with τ at 63.2% of
  the step. C_G,Q is the charge drawn over the whole step divided by V_DD, and
  the model uses it, because a driver spends Q_G·V_DD a cycle whatever the
  shape of C(V).
* C_D is the drain charge over a 0 V to V_DD swing with the finger off, divided
  by V_DD, once with the junctions of stripes of one contact column (0.34 um)
  and once with those of two spread columns (0.685 um, section 9).
* R_u = (1 + θ1·x + θ2·x²)/(K′·(W/L)·x) with x = V_DD − V_t.

Equation 4.22 of the thesis carries a factor 0.5 on K′, but its own Table 7.2
(310.2 ohm for a 50 um NMOS50H) is reproduced only without it, so the factor is
left out. tests/test_sizing_extract.py holds this hand check (310.17 ohm).

The extracted parameters are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner, device
     - V_t (V)
     - K′ (uA/V²)
     - θ1 (1/V)
     - θ2 (1/V²)
     - Fit error
     - C_G,τ, C_G,Q (fF)
     - C_D, one and two columns (fF)
     - R_u (ohm)
   * - tt, nfet
     - 0.921
     - 198.8
     - 0.439
     - 0.0056
     - 1.14%
     - 65.1, 65.5
     - 16.1, 20.1
     - 44.49
   * - tt, pfet
     - 1.003
     - 52.7
     - 0.276
     - 0.0018
     - 0.21%
     - 55.8, 57.0
     - 15.4, 18.6
     - 126.24
   * - ss_hot, nfet
     - 0.877
     - 130.1
     - 0.407
     - −0.0073
     - 1.63%
     - 63.7, 64.1
     - 16.6, 21.3
     - 63.07
   * - ss_hot, pfet
     - 0.903
     - 40.2
     - 0.337
     - −0.0158
     - 1.21%
     - 54.9, 56.2
     - 15.8, 19.4
     - 173.82
   * - ff_cold, nfet
     - 0.935
     - 293.9
     - 0.545
     - 0.0127
     - 0.73%
     - 66.6, 66.9
     - 15.7, 18.9
     - 34.93
   * - ff_cold, pfet
     - 1.054
     - 69.5
     - 0.261
     - 0.0107
     - 1.15%
     - 57.1, 58.2
     - 15.0, 17.8
     - 96.12

The fit error is the largest relative error of I_D over the fit range. θ2 is
negative at ss_hot for both devices. Equation 7.1 is an empirical form, and
R_u stays positive over the range. The thesis's point-picking (equations 7.2,
7.4 and 7.5 read at V_t + 0.5 V, the middle of the range and V_DD) is written
beside the fit in the table file. At tt it gives K′ = 164.7 uA/V², θ1 = 0.299
and θ2 = 0.0108 for the nfet, with a largest error of 13.1%, so the fit is
used.

4 Width ratio
=============

Two pfet-to-nfet width ratios are reported. Equation 4.24 of the thesis gives
the pfet the nfet's unit resistance, W_P/W_N = R_up/R_un. The ratio that
minimises conduction plus gate loss for a given resistance budget is
√(R_up·C_GN/(R_un·C_GP)). The ratios are given in the table below, from
``python -m gainbridge.sizing.extract``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Equal resistance (4.24)
     - Least loss
   * - tt
     - 2.838
     - 1.805
   * - ss_hot
     - 2.756
     - 1.774
   * - ff_cold
     - 2.752
     - 1.779

The tool uses the least-loss ratio at tt (1.8046), so p = round(1.8046·n). At
equal area the least-loss split gives less loss than equal resistance, and a
single ratio keeps one pfet count per nfet count at every corner.

5 Optimum and block size
========================

For each count of contact columns (one or two) the efficiency is evaluated
with that count's layout resistance and C_D, on a geometric grid of 121 finger
counts from 1 to 4,000 and then at every count between the best point's
neighbours. An optimum on the grid's edge is refused. Three counts are then
found by bisection at ss_hot. The knee is the smallest n within 1.5 points of
the highest ss_hot efficiency of either column count, the floor is the
smallest n that predicts at least 95.5%, and the path count is the smallest n
whose path resistance at 27 °C meets the 0.15 ohm row. The largest of the
three is the column count's candidate, and it is kept when it still meets all
three rows. The candidate whose two arrays take the least area inside their
rings becomes the block, and a tie goes to one column. The pfet count follows
the nfet count at the least-loss ratio of section 4.

The results for transducer A and for elements D and F of the large array
(thesis, Table 3.6) are given in the table below. The optima and the half size
are those of the chosen column count, which is two for all three loads. Each
line takes about 2.5 s.

.. list-table::
   :header-rows: 1

   * - Load
     - Optimum at tt: n, p, η
     - Optimum at ss_hot: n, p, η
     - Knee, floor and path count (two columns)
     - Block at ss_hot: n, p, η
     - Half of the block at ss_hot: n, η
   * - A
     - 303, 547, 98.13%
     - 356, 642, 97.83%
     - 109, 85, 114
     - 114, 206, 96.45%
     - 57, 93.75%
   * - large-D
     - 268, 484, 98.13%
     - 315, 568, 97.83%
     - 97, 75, 114
     - 114, 206, 96.75%
     - 57, 94.37%
   * - large-F
     - 358, 646, 98.19%
     - 421, 760, 97.88%
     - 127, 96, 114
     - 127, 229, 96.40%
     - 63, 93.60%

The predicted efficiency against n is plotted below, from ``python
tools/plot_sizing.py`` (``make sizing-figure``), with the layout of the chosen
column count. Circles mark the optima and squares the block at ss_hot.

.. image:: figures/sizing_efficiency.png

The curve is flat near the optimum, so the block saves about two thirds of
the area and of C_SW for 1.37 points at ss_hot. The thesis makes a similar
trade in its Case II (233 fingers at 96% against 480 at 97%). For the block
of transducer A the path row sets the size, and for large-F the knee does.
The block is sized for transducer A. With its 114 fingers and two columns the
model predicts the figures in the table below (``python -m gainbridge.sizing
--load NAME --fingers 114``).

.. list-table::
   :header-rows: 1

   * - Load
     - η at tt
     - η at ss_hot
     - Below the highest ss_hot figure of the load
   * - A
     - 97.27%
     - 96.45%
     - 1.37 points
   * - large-D
     - 97.49%
     - 96.75%
     - 1.07 points
   * - large-F
     - 97.02%
     - 96.10%
     - 1.79 points

6 Second sources
================

Two ngspice comparisons check the model without the layout's resistance.
``python -m gainbridge.sizing.second_source --fingers 25 114`` prints both, and
tests/test_sizing_extract.py and tests/test_sizing_tool.py run the tt and
ss_hot on-resistance and the tt conduction loss at 25 fingers in CI.

The on-resistance of 25 repeated unit fingers (1,000 um) at V_GS = V_DD and
V_DS = 50 mV (benches/sizing/ron_array.sp) is compared with R_u/25 in the
table below. The limit is 5%. The comparison is weak as a second source,
because the fit was made on the same model at the same bias, so it mainly
checks the fit at its top point and the instancing.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet, simulated and model (ohm)
     - pfet, simulated and model (ohm)
   * - tt
     - 1.7852, 1.7794 (−0.33%)
     - 5.0528, 5.0496 (−0.06%)
   * - ss_hot
     - 2.5352, 2.5226 (−0.50%)
     - 6.9855, 6.9529 (−0.47%)
   * - ff_cold
     - 1.4003, 1.3973 (−0.22%)
     - 3.8331, 3.8448 (+0.30%)

The conduction loss is compared with a full bridge of kit devices
(benches/sizing/conduction.sp), each switch one grouped instance with the
junctions of the cells' two contact columns, driven by bench gate sources with 3 ns edges at the
model's f and D on transducer A, from rest for 60 us. The simulated loss is
the sum over the four switches of I_rms² times the model's on-resistance, with
I_rms over the last whole period. The limit is 10%, which catches a factor of
2. The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - n, p
     - Simulated (mW)
     - Model (mW)
     - Model error
   * - tt
     - 25, 45
     - 27.07
     - 27.46
     - +1.42%
   * - ss_hot
     - 25, 45
     - 28.54
     - 29.18
     - +2.24%
   * - ff_cold
     - 25, 45
     - 26.27
     - 26.54
     - +1.00%
   * - tt
     - 114, 206
     - 6.756
     - 6.784
     - +0.42%
   * - ss_hot
     - 114, 206
     - 7.507
     - 7.545
     - +0.51%
   * - ff_cold
     - 114, 206
     - 6.355
     - 6.380
     - +0.39%

The efficiency itself is compared with an ngspice sweep of finger count in
the proof of section 7.

7 Proof
=======

7.1 Sweep
---------

The proof runs a full bridge of kit devices at schematic level for each finger
count (benches/sizing/sweep.sp). Each switch is one instance with nf equal to
its finger count, W_f = 40 um, L = 0.5 um and the summed junctions that the
cells draw with two contact columns, behind a resistor at its drain that
holds the model's layout resistance of that switch at that count and corner
(contacts and diffusion, the cell's metal and half the routing budget, the
metal and routing raised by 30% at ss_hot). The tool's pfet count goes with
every nfet count. The load is
the tabled BVD circuit, written into the deck with the same four elements as
its model netlist because the preload needs a node inside the series branch.
Bench gate sources switch it at the model's f and D for that count (solved
again with its C_SW), with 10-90% edges of 2% of the on-time. The series
capacitor starts at its predicted steady state (benches/preload.inc, with the
model's R_path and Cp), and periods 5 to 8 are measured. A figure is withheld
when the load energy of the last two periods differs by more than 0.5%.

The simulated efficiency is E_load/(E_VDD + E_gate − ΔE_stored), the same
quantity as the model's except that the model also carries the driver chain
and the fixed 0.1 mW (0.19 mW at ss_hot at the block's size, about 0.07
points). An ideal ramp source gets
back the energy it puts into a gate, so E_gate is V_DD times the charge each
gate source delivers, which is what a driver draws from its supply
(benches/measure/gate_energy.ctl).

The sweep starts at nine counts a factor √2 apart, from a quarter to four
times the tool's optimum at tt. It is widened past an edge that holds the best
point and refined by geometric midpoints until both neighbours of the best lie
within 0.1 point of it. The proof passes when the simulated efficiency at the
tool's count lies within 1 point of the best simulated.

Unless another command is named, every figure of this section is from one
``make proof``, pinned to two of the 8-core machine's cores (``taskset -c 2,3
make proof``) and sharing the machine with other work, on the same tree as the
unit-finger table and the settings committed with this report. The target
runs ``python -m gainbridge.sizing.proof --load NAME --block`` for A, D and F,
with ``--turn-on --per-finger 114`` for A, and took 139.1 s of wall time and
227 s of CPU time. The runs are listed in
build/proof/NAME.csv.

7.2 Result
----------

The proof passes on all three loads, as given in the table below.

.. list-table::
   :header-rows: 1

   * - Load
     - Tool's optimum at tt
     - Simulated there
     - Best simulated
     - Gap
     - Runs
   * - A
     - 303
     - 98.009%
     - 303, 98.009%
     - 0.000 points
     - 10
   * - large-D
     - 268
     - 98.049%
     - 268, 98.049%
     - 0.000 points
     - 10
   * - large-F
     - 358
     - 98.055%
     - 358, 98.055%
     - 0.000 points
     - 10

The simulated and predicted efficiencies are plotted below (``python
tools/plot_proof.py``, run by ``make proof``). The model reads high in every
run. At tt it lies 0.02 to 0.09 points above ngspice up to 253 fingers, 0.08
to 0.21 points from 268 to 429 fingers around the optima, and 0.24 to 1.79
points from 506 fingers up. At ss_hot with half the fingers it reads 0.07 to
0.14 points high (section 7.3). The bench leaves out the chain and the fixed
loss, which lower the model's figure, so the conduction and gate terms alone
read higher still. With the factor 0.3 the larger chain hid part of this, and
the model lay within 0.06 points of ngspice below 460 fingers in the earlier
proof. Above about 500 fingers the layout's resistance is most of the path and
the larger C_SW lowers the duty ratio, and the resistors at the drains also
dissipate while the load current swings the output nodes in the dead time,
which the model leaves out. One run of the decks at 560 and 1,120 fingers
without the resistors, made with the factor 0.3 outside ``make proof`` and not
kept, brought the model back within 0.06 points.

.. image:: figures/proof_efficiency.png

The grouped instances were compared with one instance per finger at the
block's size on transducer A at tt. The grouped run gave 97.234% and the
per-finger run 97.242%, 0.007 points apart, within the 0.05 points allowed.

CI runs a short form (tests/test_sizing_proof.py) on transducer A at tt with
half, once and twice the tool's count, and fails when the tool's count is more
than 1 point below the best of the three.

7.3 Block size and the halved-fingers fault
-------------------------------------------

The block's size and half of it are compared in the table below. A and D
use the cells' 114 and 206 fingers, and F its own block of 127 and 229.

.. list-table::
   :header-rows: 1

   * - Load, n
     - tt, model and ngspice
     - ss_hot, model and ngspice
   * - A, 114
     - 97.274%, 97.234%
     - 96.453%, 96.421%
   * - A, 57
     - 95.280%, 95.239%
     - 93.752%, 93.646%
   * - large-D, 114
     - 97.487%, 97.455%
     - 96.754%, 96.724%
   * - large-D, 57
     - 95.743%, 95.722%
     - 94.370%, 94.299%
   * - large-F, 127
     - 97.244%, 97.210%
     - 96.403%, 96.353%
   * - large-F, 63
     - 95.168%, 95.091%
     - 93.600%, 93.461%

With half the fingers, transducer A simulates 93.65% at ss_hot, 1.35 points
below the datasheet's 95% row, so the planted halved-fingers fault is
expected to fail that row. Half the fingers also add about twice the contact
resistance, 0.24 ohm of path against the 0.15 ohm row in the model, so the
path row will catch it as well. This bench has ideal gates and the layout's
resistance only as the model gives it, and the fault is only confirmed when
the stage's drive deck runs it.

7.4 Turn-on voltage
-------------------

At the block's size the deck reads each switch's V_DS at the 10% point of its
gate edge in period 8 (benches/measure/turn_on.ctl). The largest of the four
is given in the table below. The limit is 1.0 V at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest V_DS at turn-on
   * - tt
     - 0.284 V
   * - ss_hot
     - 0.219 V
   * - ff_cold
     - 0.286 V
   * - tt, f raised by 3%
     - 1.051 V

The raised frequency reads a larger figure, so the measurement can fail. That
run's efficiency is withheld because its preload no longer fits, which does
not affect the voltage read in period 8.

8 What the model leaves out
===========================

The model carries the layout's resistance (section 9), but each cell's metal
is one fixed value taken from the drawn cells at one size. The metal of an
array falls as fingers are added, because more columns and vias share the
current, so the model overstates it above the drawn size and understates it
below. At the drawn size the model gives the measured path within 0.1 mohm.
The layout's resistance counts only while a switch conducts, although the
output capacitance it serves is charged through it in the dead time (section
7.2). The contacts and the diffusion are not raised at ss_hot, and the
top-level routing is a budget, not a measurement. Imperfect zero-voltage turn-on,
body-diode conduction in the dead time, the real driver chain and the cells'
wiring capacitance (C_SW counts only the junctions) are not modelled either.
The sizing proof and the stage's drive benches give the simulated figures.

9 Layout resistance and contact columns
=======================================

9.1 Contacts and diffusion
--------------------------

Every source and drain stripe holds N_c diffusion contacts of R_licon each
(185 ohm for n+ and 585 ohm for p+ in the kit's Magic technology) and the
diffusion between them and the channel, R_diff per stripe. A stripe inside a
block carries the current of two fingers and a stripe at a block's end that
of one, so with every finger conducting alike a switch of n fingers adds
(R_licon/N_c + R_diff)·Σw/n², where w is 4 for an inner stripe and 1 for an
end stripe. The blocks and N_c come from the layout library
(``switch_array``), so the model counts the stripes that the cells draw.

One column of a 40 um finger holds 117 contacts in a 0.34 um stripe (finger
pitch 0.84 um, blocks of 24 fingers). Two columns hold 230 contacts in a
0.685 um stripe (pitch 1.185 um). The blocks then take at most 21 fingers,
because LU.2 and LU.3 hold the diffusion within reach of a tap, and the
junction area per finger doubles, which raises C_D by 24% at tt (section 3).
The two columns, their mcon and their via1 are drawn one grid step above the
least spacing, because Magic's GDS reader merges a two-column array at the
least spacing into one contact that its resistance extraction joins at one
point (attempt 2 of section 9.5).

R_diff is the diffusion's share in ``make breakdown`` over Σw/n²: 0.245 ohm
(n+) and 0.413 ohm (p+) with one column, 0.249 ohm and 0.421 ohm with two. The
licon share of the same runs lies within 1% of R_licon/N_c·Σw/n² for all four
cells.

9.2 Metal and the buses' strapping
----------------------------------

Each cell's metal is the rest of its added resistance, one value per cell and
column count, taken from the drawn cells: the added resistance with the buses
taken along their length (below) less the model's contacts and diffusion. It
is 23.5 mohm (switch_n) and 19.4 mohm (switch_p) for one column at 101 and 182
fingers, and 17.8 mohm and 19.8 mohm for two columns at 114 and 206 fingers.
The top-level routing is added to it (section 9.3). The path row holds the
sum at 27 °C, and the efficiency takes the metal and the routing 30% higher
at ss_hot, because the extraction has no temperature.

The cells keep one label at the middle of each met5 bus, and the figure that
``make`` measures and the merged netlists carry is what that label gives.
Magic joins a port at one point, so that figure includes the run along the
bus to the label, 17.0 mohm (switch_n) and 30.7 mohm (switch_p) in the new
cells, and it grows with the array's length. The labelling was tried in other
forms on the cells of 101 and 182 fingers, and none makes Magic join a port
along the bus. The figures are given in the table below, each from ``signoff
extract signoff/full_rc.toml`` and ``python -m gainbridge.resistance measure``
on the variant's own GDS, or from ``make breakdown`` where named.

.. list-table::
   :header-rows: 1

   * - Labels of the D and S buses
     - switch_n
     - switch_p
   * - one label at the middle (the cells, ``make``)
     - 0.106 ohm
     - 0.156 ohm
   * - a pin box over the whole bus
     - 0.106 ohm
     - 0.156 ohm
   * - eight labels of the same name along the bus
     - 0.138 ohm
     - 0.216 ohm
   * - eight labels of distinct names along the outer edge (Magic run alone
       with signoff's extraction commands)
     - no netlist
     - not run
   * - one label at the middle, met5 at 1 mohm per square (``make breakdown``)
     - 0.094 ohm
     - 0.136 ohm

Magic reads a pin box as a point, takes only the first of several labels of
one name (the source label at the left end, so the figure rises), and with
distinct names on one net it warns that the ports are shorted and stops in
its resistance extraction.

The stage's top layout must therefore take every bus along its length. It
runs a rail of met4 and met5 along the outer edge of each bus (VDD and OUTA on
switch_p, OUTB and VSS on switch_n), so the current leaves the bus over its
whole length. The cell's share of the path row is its added resistance with
met5 taken as ideal, which ``make breakdown`` prints as added_met5_ideal. This
removes the run to the label. It leaves out the current's way across the
bus's own height to the rail, about R_s·h/(3L) with R_s = 0.018 ohm per
square (met4 and met5 together), h = 22 um and L = 146 um or 264 um, which is
under 1 mohm for each cell. The merged netlists keep the larger one-point
figure until the stage is measured.

9.3 Routing budget
------------------

The top layout comes with a later unit, so 0.020 ohm of the 0.15 ohm row is
set aside for it, and the cells must stay within 0.130 ohm together. A
conducting path has four joins to the stage's pins, two on each cell. A rail
of length L and height W that collects its current along its length and ends
in a pin at its middle adds about R_s·L/(12·W). With rails of met4 and met5
60 um tall along the 146 um of switch_n and the 264 um of switch_p this gives
3.7 mohm and 6.6 mohm, and 20.6 mohm for the four joins. The budget therefore
asks for rails of about that height or for pins that span the rails, and the
stage's own path-resistance deck decides whether it holds.

9.4 Choice
----------

The tool's candidates for transducer A are given in the table below. Each
is the smallest count of its column count that meets the knee, the floor and
the path row, and the two columns win on area. The areas are those inside the
rings of both arrays.

.. list-table::
   :header-rows: 1

   * - Contact columns
     - Knee, floor, path count
     - n, p
     - Cells' path, with routing
     - η at tt and ss_hot
     - Area
   * - 1
     - 116, 89, 217
     - 217, 392
     - 0.0564 + 0.0734 ohm, 0.1498 ohm
     - 97.95%, 97.49%
     - 23,297 um²
   * - 2 (chosen)
     - 109, 85, 114
     - 114, 206
     - 0.0538 + 0.0760 ohm, 0.1498 ohm
     - 97.27%, 96.45%
     - 17,195 um²

The one-column candidate was not drawn. Its metal is the value measured at
101 and 182 fingers, which the model holds fixed although the metal of an
array falls as it grows, so its path is overstated and its count is an upper
bound.

9.5 Attempts
------------

Every size that was drawn and measured is given in the table below. Each
attempt was drawn from cells/switches/params.toml with the row's counts and
columns. The figure at the middle label is from ``signoff extract
signoff/full_rc.toml`` and ``python -m gainbridge.resistance measure`` on the
attempt's full rc and schematic netlists, as ``make`` measures the cells, and
the figure with the buses along their length is the row added_met5_ideal of
``python -m gainbridge.breakdown`` on the same extraction (``make breakdown``
for the first and last rows). The path adds both cells and the 0.020 ohm
routing budget to the second figure.

.. list-table::
   :header-rows: 1

   * - No.
     - n, p
     - Contact columns and cuts
     - Added at the middle label
     - Added along the buses
     - Path
     - Outcome
   * - 1
     - 101, 182
     - one, least spacing
     - 0.106, 0.156 ohm
     - 0.094, 0.136 ohm
     - 0.250 ohm
     - the earlier cells; misses by 0.100 ohm
   * - 2
     - 113, 204
     - two, least spacing
     - 0.093, 0.122 ohm
     - 0.076, 0.091 ohm
     - 0.187 ohm
     - misses; Magic joins each merged two-column array at one point, with
       12.6 and 7.1 mohm of met1 and 16.9 and 15.8 mohm of diffusion
   * - 3
     - 113, 204
     - two, spread
     - 0.071, 0.107 ohm
     - 0.054, 0.076 ohm
     - 0.151 ohm
     - misses by 0.8 mohm; its metal gave the tool 115 and 208
   * - 4
     - 115, 208
     - two, spread
     - 0.071, 0.106 ohm
     - 0.053, 0.075 ohm
     - 0.149 ohm
     - meets; its metal gave the tool 114 and 206
   * - 5
     - 114, 206
     - two, spread
     - 0.071, 0.107 ohm
     - 0.054, 0.076 ohm
     - 0.1498 ohm
     - meets by 0.25 mohm; with its metal the tool keeps 114 and 206, so
       these are the cells

The size of attempt 2 was estimated from attempt 1's breakdown, with the
contacts scaled by 1/n and the licon share halved, before the tool could
choose the columns. Attempt 3 drew it again with the cuts spread. Attempts 4
and 5 are the tool's choices with the metal of the attempt before. The
labelling trials of section 9.2 were made on the cells of attempt 1.

9.6 Old and new figures
-----------------------

The earlier block and the cells are compared in the table below. The old
figures are those of this report and of Power switch cells before the
re-size, except the figures with the buses along their length, which are from
``make breakdown`` on commit 436d516. The new figures are from the commands of
sections 1 to 9 on the cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old: 101 and 182 fingers, one column
     - New: 114 and 206 fingers, two columns
     - Command
   * - Total width per switch
     - 4.04 mm, 7.28 mm
     - 4.56 mm, 8.24 mm
     - cells/switches/params.toml
   * - Finger pitch, stripe width
     - 0.84 um, 0.34 um
     - 1.185 um, 0.685 um
     - layout library
   * - Cell area
     - 4729.3 um², 7580.2 um²
     - 7313.4 um², 11977.7 um²
     - ``make`` (signoff's area figures)
   * - Added path, middle label
     - 0.106 ohm, 0.156 ohm
     - 0.071 ohm, 0.107 ohm
     - ``make``
   * - Added path, buses along their length
     - 0.094 ohm, 0.136 ohm
     - 0.054 ohm, 0.076 ohm
     - ``make breakdown``
   * - Contacts (licon share)
     - 60.5 mohm, 106.7 mohm
     - 27.4 mohm, 48.0 mohm
     - ``make breakdown``
   * - Path with the routing budget
     - 0.250 ohm
     - 0.1498 ohm
     - as above, with 0.020 ohm
   * - C_SW at tt (junctions)
     - 2.22 pF
     - 3.06 pF
     - ``python -m gainbridge.sizing --load A --fingers N --columns C``
   * - Wiring capacitance
     - 1884 fF, 4089 fF
     - 2582 fF, 5822 fF
     - ``make`` (CELL.wiring_fF)
   * - Gate resistance, full rc
     - 12.85 ohm, 9.53 ohm
     - 12.64 ohm, 10.03 ohm
     - ``make``
   * - Design current, average and RMS
     - 36.13 and 64.02 mA, 36.14 and 64.01 mA
     - 36.19 and 64.12 mA, 36.19 and 64.11 mA
     - ``python -m gainbridge.sizing.conduction``
   * - η at tt and ss_hot, model without layout (old tool)
     - 97.30%, 96.41%
     - not computed
     - old ``python -m gainbridge.sizing``
   * - η at tt and ss_hot, model with layout
     - 96.85%, 95.93%
     - 97.27%, 96.45%
     - ``python -m gainbridge.sizing --load A --fingers N --columns C``
   * - η at tt and ss_hot, ngspice, ideal gates
     - 97.295%, 96.400% (no layout)
     - 97.234%, 96.421% (layout in series)
     - ``make proof``
   * - η at ss_hot with half the fingers, ngspice
     - 93.366%
     - 93.646%
     - ``make proof``
   * - Largest turn-on V_DS at tt
     - 0.262 V
     - 0.284 V
     - ``make proof``
