.. ============================================================================
.. runtime.rst     stand-in timing and the finger width
.. ============================================================================

======================
Stand-in bridge timing
======================

1 Result
========

The switch finger width stays at 40 um (cells/switches/params.toml). The
stage's benches will simulate merged-finger netlists of the switch cells, in
which the fingers of each switch are one kit device and the path and gate
resistance of Magic's full rc extraction are put back as series resistors.
signoff/bridge.toml names these netlists as the cells' extracted netlists, and
signoff accepts them: in the ``.ci/run`` of section 6 they matched the
schematic and held all of Magic's capacitance.

The full rc netlist does not fit the CI allowance at any finger width that was
tried. The four switches alone would need 104 to 186 CPU-minutes for the CI run
list, against 94 CPU-minutes with the serial time measured today and 70 with
the plan's 15 minutes. The merged netlists need 4.6 CPU-minutes and give the
efficiency of the full rc netlist within 0.01 points at every corner. Once the
simulation cost no longer depends on the finger count, the width is chosen on
the layout's own figures, and 40 um is within 0.06 points of 50 um with less
gate resistance.

Unless another command is named, every figure below is from ``make standin``
on the tree of commit 8124727 on the 8-core machine. The runs are listed in
build/standin/results.csv, the netlist sizes in build/standin/netlists.csv and
the resistances in build/standin/resistance/. Each ngspice run had its own
folder and one thread, and the runs shared the 8 cores through a process pool.

2 Stand-in
==========

The stand-in is a full bridge of two switch_n and two switch_p cells on
transducer A (Butterworth-Van Dyke, C0 = 664 pF, CS = 154 pF, LS = 164.3 uH,
RS = 42.1 ohm). Ideal gate sources with 3 ns edges switch it at the solved
operating point (1013.26 kHz, D = 0.3656). The decks are in benches/standin/
and are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Deck
     - Run
     - Prints
   * - drive.sp
     - 8 periods, load preloaded
     - efficiency_pct and load_power_mw over periods 5 to 8, settle_pct
   * - from_rest.sp
     - 60 us from rest
     - the same over periods 51 to 58
   * - toggle.sp
     - 2 us, load preloaded
     - peak_supply_current_ma (stands in for the overlap deck)
   * - standby.sp
     - 10 us, high sides off and low sides on
     - supply_current_ua (stands in for the standby deck)

The load starts at its predicted steady state. Two bench-only switches hold
the series branch open and CS charged during the operating point and close in
1 ns at t = 0, so no ``uic`` is needed. The inductor current is zero and CS is
charged to I_P/((1 + k)·ω·CS), with I_P = 2ωC0·vdd/(1 − cos φ) taken from the
corner's supply and k from Optimum Switch Sizing for Class DE Amplifier
(Section 3.2, equation 3.19) with δ = 0 and a path resistance of 1.22 ohm,
the extracted on-resistance of one switch_n and one switch_p at tt.

The measurement (benches/measure/drive.ctl) takes the efficiency as
E_load/(E_supply − ΔE_stored). E_load is the energy in RS, E_supply the energy
from VDD (the gates are excluded), and ΔE_stored the change of energy in LS,
CS and C0 between the window's ends. When the load energy of the last two
periods differs by more than 0.5%, both figures are withheld and a note gives
the difference. tests/test_drive_measure.py holds the measurement to hand
values on a synthetic deck (88.89% within 1%), catches a doubled supply power
and the sign of the stored energy, and withholds at 0.55% but not at 0.45%.

Three netlist sets of the switch cells were timed, drawn from
benches/standin/params_w20.toml, params_w40.toml and params_w50.toml with the
same total widths (5000 um of nfet and 9000 um of pfet per switch). A fourth
set is the merged-finger netlist of the 40 um cells.

3 Netlists
==========

The netlists of each set are given in the table below, counted for the whole
bridge (two of each cell). Devices and resistors are counted from the netlist
lines, the equation count is ngspice's Circuit Equations for the drive deck,
and the extraction time is that of both cells under ``make
standin-extraction-times``, which ran ``signoff extract`` alone on the machine.

.. list-table::
   :header-rows: 1

   * - Set
     - Fingers per switch (n, p)
     - Devices
     - Resistors
     - Equations
     - Extraction, wall (CPU)
   * - 20 um, rc
     - 250, 450
     - 1400
     - 84710
     - 15841
     - 40.1 s (59.9 s)
   * - 40 um, rc
     - 125, 225
     - 700
     - 52994
     - 8211
     - 39.1 s (58.3 s)
   * - 50 um, rc
     - 100, 180
     - 560
     - 51284
     - 6773
     - 39.8 s (59.8 s)
   * - 40 um, c
     - 125, 225
     - 700
     - 4
     - 3523
     - not timed
   * - 40 um, merged
     - 1, 1
     - 4
     - 16
     - 55
     - from the 40 um rc set

The device count of the 40 um set is 2 × (125 + 225) = 700, as drawn.

The resistance that the layout adds to each switch was measured by
benches/path_resistance.sp (on-resistance at a V_DS of 0.1 V between the port
labels, gate fully on, tt) on the full rc and the schematic netlists. The gate
resistance was measured by benches/gate_resistance.sp as the real part of the
gate impedance at 10 MHz with the switch on. The results are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Set
     - switch_n on-resistance, added
     - switch_p on-resistance, added
     - Path added (both)
     - Gate resistance (n, p)
   * - 20 um
     - 0.571 ohm, 0.208 ohm
     - 0.908 ohm, 0.341 ohm
     - 0.549 ohm
     - 5.7 ohm, 6.0 ohm
   * - 40 um
     - 0.479 ohm, 0.117 ohm
     - 0.740 ohm, 0.173 ohm
     - 0.290 ohm
     - 11.2 ohm, 8.9 ohm
   * - 50 um
     - 0.469 ohm, 0.107 ohm
     - 0.720 ohm, 0.153 ohm
     - 0.259 ohm
     - 15.6 ohm, 11.0 ohm

The schematic on-resistance is 0.362 ohm (switch_n) and 0.567 ohm (switch_p)
at every width. The 40 um figures agree with the planning probe of the same
cells (0.117 ohm and 0.173 ohm added). With the gate capacitance that the same
deck prints (9.2 pF and 15.5 pF at 40 um, in
build/standin/resistance/runs/w40-gate/run.log), the gate time constant is 0.10 ns and
0.14 ns, far under the 7.2 ns edge limit. The 0.29 ohm that the 40 um cells
add is nearly twice the plan's 0.15 ohm for the whole power path; the strap
sizing of the MOS primitive is open in signoff/pending.

4 Simulation cost
=================

The CPU time of each run is given in the table below. It is the CPU time of
the ngspice process (user and system). The rate is ngspice's transient
analysis time per simulated microsecond, and the set-up is the rest (model
loading, parsing and the operating point). Every run used the KLU solver.

.. list-table::
   :header-rows: 1

   * - Set
     - Drive tt, ss_hot, ff_cold
     - Rate
     - Set-up
     - Toggle (2 us)
     - Mismatch sample (2 us)
     - Standby (10 us)
   * - 20 um, rc
     - 430 s, 410 s, 426 s
     - 51 to 53 CPU-s/us
     - 10 s to 14 s
     - 134 s
     - 117 s
     - 97 s
   * - 40 um, rc
     - 259 s, 268 s, 280 s
     - 32 to 34 CPU-s/us
     - 7 s to 10 s
     - 69 s
     - 73 s
     - 51 s
   * - 50 um, rc
     - 222 s, 228 s, 241 s
     - 27 to 30 CPU-s/us
     - 5 s to 9 s
     - 63 s
     - 71 s
     - 46 s
   * - 40 um, merged
     - 4.3 s, 4.3 s, 4.2 s
     - 0.02 CPU-s/us
     - 4 s
     - 4.2 s
     - 4.4 s
     - 4.2 s

The mismatch samples are the toggle deck on the kit's tt_mm models with seeds
1, 2 and 3, and the table gives their mean. They cost 6% more than the nominal
run at 40 um. Their peak supply current (122.4 mA) moved by less than 0.1 mA,
because the switches are large.

ngspice uses the Sparse solver unless told otherwise. The 40 um drive deck at
tt took 1665 CPU-s with Sparse (209 CPU-s/us) and 259 CPU-s with KLU
(``.option klu``), 6.4 times less, and the two runs gave the same efficiency
within 0.001 points. On the merged netlists the two solvers gave 97.5134% and
97.5135%. The planning probe of the same bridge, which saved every node, had
taken 2514 CPU-s with Sparse.

5 Accuracy
==========

The efficiency of the stand-in (switch losses only) is given in the table
below for every set and corner. Each value is from a settled window, with the
load energy of the last two periods within 0.1%.

.. list-table::
   :header-rows: 1

   * - Set
     - tt, 5.0 V, 27 C
     - ss_hot, 4.5 V, 125 C
     - ff_cold, 5.5 V, −40 C
   * - 20 um, rc
     - 96.98%
     - 96.24%
     - 97.42%
   * - 40 um, rc
     - 97.50%
     - 96.77%
     - 97.94%
   * - 50 um, rc
     - 97.57%
     - 96.83%
     - 98.00%
   * - 40 um, merged
     - 97.51%
     - 96.78%
     - 97.94%
   * - 40 um, c
     - not run
     - 97.36%
     - not run

The load power of the 40 um set is 316.6 mW at tt, 254.2 mW at ss_hot and
385.1 mW at ff_cold. At tt, the ideal class-DE load power of 333 mW reduced by
(1 + k)² with k = 0.022 is 319.0 mW.

The comparisons below check the stand-in against second simulations.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Result
     - Bound
   * - Start from rest, periods 51 to 58, against the preloaded deck (40 um, rc, tt)
     - 97.500% against 97.504%, 0.004 points
     - 0.3 points
   * - The same with the merged netlists
     - 97.510% against 97.514%, 0.004 points
     - 0.3 points
   * - Merged against full rc (40 um) at tt, ss_hot, ff_cold
     - +0.010, +0.009, +0.008 points
     - none set
   * - "c" against "rc" extraction at ss_hot (40 um)
     - 97.36% against 96.77%, so the metal costs 0.59 points
     - none set

The start from rest gave 318.9 mW of load power against 316.6 mW from the
preloaded window, so the preloaded load power reads 0.7% low while its
efficiency agrees. The extraction does not scale metal resistance with
temperature, so the 0.59 points at ss_hot are those of metal at 27 C.

6 CI projection
===============

The CI run list of the stage is given in the table below, with the stand-in
deck that stands in for each run.

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - Stand-in
   * - drive and drive_b at three corners, and the fault reruns of drive (three corners twice)
     - 12
     - drive, the mean of its three corners
   * - overlap at three corners, and its fault reruns at three corners
     - 6
     - toggle
   * - overlap over 40 mismatch samples
     - 40
     - mismatch sample
   * - standby at 27 C and 125 C at three corners
     - 6
     - standby

The allowance is 2 × (60 − serial − 10) CPU-minutes. The serial time was
measured by a whole ``.ci/run`` on a clean clone of commit 8124727 with an empty
HOME, pinned to two cores by ``taskset -c 6,7``. It took 169 s: 21 s of
installs, 46 s of tests, 36 s of full rc extraction, 26 s of resistance decks
and merging, and 38 s of ``signoff run``. The plan expects about 15 minutes
once the whole stage is signed off.

The projected simulation cost of each set is given below
(``python -m gainbridge.standin --results build/standin/results.csv
--serial-minutes 2.8`` and ``--serial-minutes 15``).

.. list-table::
   :header-rows: 1

   * - Set
     - Projected cost
     - Against 94.4 (serial 2.8 min)
     - Against 70 (serial 15 min)
   * - 20 um, rc
     - 185.6 CPU-minutes
     - does not fit
     - does not fit
   * - 40 um, rc
     - 114.3 CPU-minutes
     - does not fit
     - does not fit
   * - 50 um, rc
     - 104.0 CPU-minutes
     - does not fit
     - does not fit
   * - 40 um, merged
     - 4.6 CPU-minutes
     - fits
     - fits

The projection holds the four switches only. The stage adds the drivers,
level shifters, interlock and detector, whose own devices stay unmerged.

7 Decision
==========

The merged-finger netlist is the route for the stage's benches, because no
full rc netlist fits and a 20 um to 50 um change moves the cost by less than a
factor of two. The path and gate resistance are always measured on the full
rc netlist (``make`` does this before every sign-off) and must come back from
the merged netlist within 1%, so the metal between the fingers is not lost.

With merged netlists the simulation cost no longer depends on the finger
count, and the width is set by the layout. The 20 um cells lose 0.53 points at
ss_hot and add 0.55 ohm to the path, so they are out. The 50 um cells gain
0.06 points over 40 um but have 24% to 40% more gate resistance. The 40 um cells are
already clean in DRC and LVS, so W_f stays at 40 um.

The following limits hold for the merged netlists. The gate and path
resistances are tt values and are used at every corner, as the full rc
netlist's metal is. The body mesh is shorted. The stage's own merged netlist
(the whole bridge with its switch fingers merged) and its ss_hot comparison
with the unmerged netlist are not built and stay in signoff/pending.
