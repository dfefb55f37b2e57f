.. ============================================================================
.. interface.rst     datasheet of the 1.8-to-5 V interface
.. ============================================================================

======================
1.8-to-5 V interface
======================

1 Design
========

The interface takes the three logic inputs of the stage (EN, PHA and PHB) from
the 1.8 V domain to the 5 V domain and holds the stage in its EN-low state when
VLOGIC falls with VDD up. Each input passes through an input stage of two
inverters on VLOGIC, which gives the level shifter its true and complement
inputs, and then through a cross-coupled level shifter on VDD. A VLOGIC-absent
detector on VDD gates the shifted EN, so that EN_H stays low and ENB_H high
until VLOGIC has risen far enough for every shifter to follow its input. Every
device is a kit 5 V device (nfet_g5v0d10v5 or pfet_g5v0d10v5), including the
input inverters on VLOGIC.

The cells are xschem schematics (cells/NAME/NAME.sch) netlisted by ``make``
into build/spice, and their layouts are drawn from those netlists (stage
layout datasheet, section 2). Every figure below is from the schematic
netlist. The rows' figures on the extracted interface are given in the stage
layout datasheet, section 6.

The ports of the interface cell are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Direction
     - Function
   * - EN, PHA, PHB
     - VLOGIC
     - input
     - logic inputs of the stage
   * - EN_H
     - VDD
     - output
     - EN shifted and gated by the detector, low while VLOGIC is absent once
       VDD is up
   * - ENB_H
     - VDD
     - output
     - complement of EN_H, for the low-side commands
   * - PHA_H, PHB_H
     - VDD
     - output
     - PHA and PHB shifted
   * - VLOGIC_OK
     - VDD
     - output
     - detector output, high when VLOGIC is present
   * - VDD, VLOGIC, VSS
     - supply
     - inout
     - 5 V supply, logic supply and ground

2 Cells and sizes
=================

The device sizes are given in the table below, with W and L in um. Every
device has L = 0.5 um unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
   * - input_stage
     - two inverters on VLOGIC, IN to OUTB and OUTB to OUT
     - pfet W = 2, nfet W = 1
   * - level_shifter
     - nfet pull-downs, gates at IN and INB
     - W = 10 in two fingers
   * - level_shifter
     - cross-coupled pfets
     - W = 0.42, L = 2
   * - level_shifter
     - output inverters, OUT from the IN side and OUTB from the INB side
     - pfet W = 2, nfet W = 1
   * - vlogic_detector
     - pull-up, 20 pfets in series with their gates at VSS
     - W = 0.42, L = 20 each
   * - vlogic_detector
     - bypass pfet across the top 6 pull-up devices, gate at the first
       inverter's output
     - W = 0.42
   * - vlogic_detector
     - two sense nfets in series, gates at VLOGIC
     - W = 1.6, L = 20 each
   * - vlogic_detector
     - first inverter
     - pfet and nfet W = 0.42, L = 1
   * - vlogic_detector
     - two output inverters
     - pfet W = 2, nfet W = 1
   * - interface
     - NAND of the shifted EN and VLOGIC_OK, and the EN_H inverter
     - NAND W = 2, inverter pfet W = 2 and nfet W = 1

The interface holds 71 devices.

3 Operation
===========

3.1 Level shifter
-----------------

The pull-downs see only VLOGIC on their gates, so they are wide, and the
cross-coupled pfets, which see all of VDD, are narrow and long. Once VLOGIC has
set the latch since VDD rose, the shifter draws no static current. Its outputs
are buffered by an inverter on each side, so the output edges do not depend on
the slow rise of the latch node. A weak pull-down slows the latch nodes long
before it slows the outputs, so the edge rows read the latch nodes n and nb as
well (section 5).

3.2 VLOGIC-absent detector
--------------------------

The sense nfets pull their drain against the long pfet pull-up. With VLOGIC
absent and VDD up the drain sits at VDD, VLOGIC_OK is low and EN_H is held
low. The detector releases when the sense nfets sink the pull-up current, and
while it is forced the bypass pfet shorts 6 of the 20 pull-up devices, so the
release needs about 20/14 of the current that the return needs. This gives the
hysteresis. With VLOGIC present the pull-up current flows through the sense
nfets all the time, and it is the interface's only static current.

The pull-up current is a fraction of a microampere, so while VDD rises with
VLOGIC absent the sense node lags far behind VDD for microseconds. VLOGIC_OK
then reads VLOGIC as present, and EN_H follows the EN shifter's power-up
state, which comes up high, so this power-up order fails the forced_state row.
It also leaves one latch node of each shifter between the rails, because
neither pull-down conducts while VLOGIC is absent. The shifters' output
inverters and the logic that they drive then draw static current from VDD,
and the standby_current row is failed until VLOGIC rises. VLOGIC must be
present before VDD rises, which is the order that the stage's sequencing
bench runs.

The sense device is two 1.6/20 nfets in series, which has about the W/L of
the single 0.42/10 device of the first design and 15 times its gate area. The
release follows the sense device's threshold, and a narrow, short device's
threshold moves further with process and mismatch. The larger pair cuts the
release's difference between sf and fs at 5.5 V and −40 °C from 164 mV to
110 mV, and its spread over the 40 samples at tt from 15 mV to 4 mV (sections
5 and 6). The width sets the release's level and was chosen so that the
lowest release of the crossings (sf, 4.5 V, 125 °C) and the highest (fs,
5.5 V, −40 °C) lie equally far inside the window.

The release voltage is set by an nfet pulling against a pfet with its full
gate drive, which is also what sets the voltage at which a shifter overwrites
a stale state. The detector's nfets work at a current density several times
the shifter's, so over process, supply and temperature the release stays
above every shifter's overwrite voltage by 288 mV or more (sections 5 and 6).

3.3 Stale states
----------------

When VLOGIC collapses, the input stages lose their supply, both pull-downs of
every shifter turn off, and the shifters keep their last states. If EN and PHA
were high, the shifters still hold them high when VLOGIC returns. EN_H stays
low until the detector releases, and by then every shifter has followed its
input, because the release lies above the overwrite voltage.

4 Benches and rows
==================

Two benches, drawn in xschem (benches/interface/ramp.sch and shifter.sch) and
netlisted by ``make`` into build/benches, run on the interface cell under
``signoff run signoff/bridge.toml``. Their tables are read by
``python -m gainbridge.interface ramp`` and ``shifter``, which print the
figures.

The ramp bench latches EN and PHA high and PHB low at the corner's VLOGIC,
lets VLOGIC fall to 0 V in 500 us, sets EN and PHA low and PHB high, and ramps
VLOGIC back to the corner's value in 500 us. It then drops VLOGIC quickly,
sets the inputs back, and ramps once more, so every shifter overwrites both
stored states. It prints the release voltage of each rising ramp, the return
voltage of the fall, the hysteresis, the VLOGIC at which each shifter leaves
its stale state (overwrite_v) and the release less that voltage
(overwrite_margin_mv), the largest departure of EN_H and ENB_H from the EN-low
state, and the VDD and VLOGIC current with VLOGIC present and the inputs
static. The departure is read while EN is low, from 1 us after each return of
the detector until EN is asked low, and from 1 us after the fast drop until
1 us before the next release, while EN is asked high.

A threshold that a ramp never crosses is printed as the end of that ramp, with
a note, so that its row fails on the run instead of passing on the other
values. A shifter that holds no stale state at the start of a ramp leaves
nothing to measure, and the run fails.

The shifter bench holds VLOGIC at the corner's value, toggles EN, PHA and PHB
with 0.5 ns edges, and loads each output with 20 fF. It prints the delay from
each input edge to the output edge, both at half their supply, and the 10% to
90% edge of each output (edge_ns) and of both latch nodes of each shifter
(latch_edge_ns). Node n moves with the shifter's input and nb against it.
edge_pct gives every one of these edges as a share of the on-time of
transducer A (D/f = 360.8 ns at the ideal operating point).

The project rows of the interface are given in the table below. Each runs at
the three corners of the specification, at −40 °C, 27 °C and 125 °C at each
corner, and over 40 fixed-seed mismatch samples at tt. The release is also
held over 40 samples at ff, 4.5 V, VLOGIC 1.62 V and 125 °C (row
vlogic_release_crossing_mismatch), which is the ff_cold corner with its
supply and temperature moved. The other crossings of section 6 have no
corner of their process in the specification and are judged by ``make
crossings``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - vlogic_release
     - ramp.release_v
     - 1.0 V to 1.4 V
   * - vlogic_hysteresis
     - ramp.hysteresis_mv
     - at least 40 mV
   * - overwrite_below_release
     - ramp.overwrite_margin_mv
     - at least 50 mV
   * - forced_state
     - ramp.departure_v
     - at most 0.5 V
   * - detector_bias
     - ramp.bias_ua
     - at most 0.5 uA
   * - shifter_edge
     - shifter.edge_pct
     - at most 2% of the on-time

5 Figures
=========

The figures of the ramp bench are given in the table below. Each is from
``signoff run signoff/bridge.toml`` (the spec check of ``make``) at commit
af5e9c5 and was tabulated by ``python -m gainbridge.interface report``. The
corner's name gives its process and supplies (tt at 5.0 V and 1.8 V, ss_hot
at 4.5 V and 1.62 V, ff_cold at 5.5 V and 1.98 V), and the temperature
follows it. A range covers the two rising ramps, or the 40 samples. Every row
of section 4 is met on the schematic at every corner, temperature and sample.

.. list-table::
   :header-rows: 1

   * - Run
     - Release (V)
     - Return (V)
     - Hysteresis (mV)
     - Highest overwrite (V)
     - Least margin (mV)
     - Bias (uA)
   * - tt, −40 °C
     - 1.281 to 1.282
     - 1.208
     - 74
     - 0.892
     - 389
     - 0.262
   * - tt, 27 °C
     - 1.219 to 1.220
     - 1.137
     - 82
     - 0.789
     - 430
     - 0.203
   * - tt, 125 °C
     - 1.130
     - 1.037
     - 93
     - 0.626
     - 503
     - 0.173
   * - ss_hot, −40 °C
     - 1.247
     - 1.179
     - 68
     - 0.946
     - 301
     - 0.185
   * - ss_hot, 27 °C
     - 1.181 to 1.182
     - 1.106
     - 76
     - 0.844
     - 338
     - 0.144
   * - ss_hot, 125 °C
     - 1.086
     - 0.999
     - 86
     - 0.683
     - 402
     - 0.118
   * - ff_cold, −40 °C
     - 1.315 to 1.316
     - 1.233
     - 82
     - 0.835
     - 481
     - 0.355
   * - ff_cold, 27 °C
     - 1.257 to 1.258
     - 1.168
     - 90
     - 0.729
     - 527
     - 0.275
   * - ff_cold, 125 °C
     - 1.172 to 1.173
     - 1.073
     - 100
     - 0.565
     - 608
     - 0.253
   * - tt, 40 samples
     - 1.218 to 1.222
     - 1.136 to 1.139
     - 81 to 84
     - 0.801
     - 419
     - 0.202 to 0.203
   * - ff_cold at 4.5 V, VLOGIC 1.62 V and 125 °C, 40 samples
     - 1.069 to 1.074
     - 0.983 to 0.986
     - 85 to 88
     - 0.583
     - 489
     - 0.165 to 0.168

The largest departure from the EN-low state is 1.6 mV, at tt and 27 °C, and
1.3 mV over the samples. The bias is at most 0.355 uA, at ff_cold and
−40 °C, and 0.275 uA and 0.253 uA at ff and 5.5 V at 27 °C and 125 °C.

The figures of the shifter bench are given in the next table, from
``signoff sim signoff/bridge.toml shifter --schematic`` at commit 1cf22e8,
which added the latch nodes. Each range covers the rising and falling edges
of EN_H, PHA_H and PHB_H, or of the six latch nodes. The EN path has the
longest delay, because it passes the NAND and the EN_H inverter after its
shifter. The slowest edge of every run is a latch node's rise through its
0.42/2 pfet.

.. list-table::
   :header-rows: 1

   * - Run
     - Delay (ns)
     - Output edge (ns)
     - Latch-node edge (ns)
     - Slowest edge (% of on-time)
   * - tt, −40 °C
     - 1.08 to 2.19
     - 0.22 to 0.46
     - 0.29 to 1.31
     - 0.363
   * - tt, 27 °C
     - 1.12 to 2.41
     - 0.25 to 0.56
     - 0.29 to 1.61
     - 0.446
   * - tt, 125 °C
     - 1.15 to 2.70
     - 0.30 to 0.74
     - 0.32 to 2.01
     - 0.556
   * - ss_hot, −40 °C
     - 1.71 to 3.13
     - 0.24 to 0.50
     - 0.50 to 1.62
     - 0.450
   * - ss_hot, 27 °C
     - 1.65 to 3.27
     - 0.27 to 0.64
     - 0.45 to 1.98
     - 0.550
   * - ss_hot, 125 °C
     - 1.60 to 3.52
     - 0.34 to 0.83
     - 0.42 to 2.47
     - 0.683
   * - ff_cold, −40 °C
     - 0.81 to 1.71
     - 0.19 to 0.42
     - 0.22 to 1.11
     - 0.307
   * - ff_cold, 27 °C
     - 0.84 to 1.92
     - 0.23 to 0.51
     - 0.24 to 1.35
     - 0.374
   * - ff_cold, 125 °C
     - 0.90 to 2.20
     - 0.26 to 0.65
     - 0.26 to 1.68
     - 0.465
   * - tt, 40 samples
     - 1.08 to 2.46
     - 0.25 to 0.58
     - 0.29 to 1.63
     - 0.452

The starved pull-down fault of the stage (both pull-downs of every shifter
as single 0.42/0.7 um devices, doc/stage.rst section 6) was run on the same
bench from a patched copy of commit 1cf22e8. Its figures are given below.
At ss_hot's supplies and −40 °C the latch-node edges that finish take up
to 354 ns, and the nodes of the EN and PHB shifters, with EN_H and PHB_H,
do not follow their inputs' falls before the next input edge, so those
edges are printed as their windows. The row shifter_edge fails at the three temperatures of
ss_hot, and shifter_edge_mismatch is met at 1.93%.

.. list-table::
   :header-rows: 1

   * - Run
     - Output edge (ns)
     - Latch-node edge (ns)
     - Slowest edge (% of on-time)
   * - tt, 27 °C
     - 0.25 to 1.48
     - 2.61 to 5.33
     - 1.48
   * - ss_hot, −40 °C
     - 0.27 to 240
     - 10.5 to 354
     - 98.1
   * - ss_hot, 27 °C
     - 0.27 to 1.40
     - 5.75 to 22.2
     - 6.14
   * - ss_hot, 125 °C
     - 0.34 to 1.99
     - 4.91 to 11.0
     - 3.04
   * - ff_cold, −40 °C
     - 0.20 to 0.77
     - 1.62 to 2.96
     - 0.819
   * - tt, 40 samples
     - 0.25 to 1.57
     - 2.36 to 6.97
     - 1.93

The shrunk pull-down fault (1/0.5 um) is not slower than the design at the
latch nodes (doc/stage.rst, section 6).

6 Crossings
===========

The crossings that no corner reaches are run by ``make crossings``
(``python -m gainbridge.crossings``). Each crossing takes VLOGIC at 1.62 V.
Both benches run once at each crossing, and the ramp bench runs again over
40 fixed-seed mismatch samples (seeds 1 to 40, each in its own run folder),
because its release row has a window. The plain runs are judged by every
interface row without samples, and the samples by the sampled rows of the
ramp bench. A sample outside a row fails the target. The shifter bench is not
sampled there, because its only row is a ceiling of 2%, and the crossings
meet it at 0.614% or less.

The crossings are those of the architecture (ss at 4.5 V and −40 °C, ff at
4.5 V and 125 °C, and sf and fs at 5.5 V and −40 °C) and sf at 4.5 V and
125 °C. The last combines the low supply, the hot end and the fast nfet,
each of which lowers the release, and it gives the lowest release of the
five. The interface holds no resistor or capacitor of the kit, so the
crossings of passives against transistors give the same figures as the
transistor crossings and are not run apart.

The plain runs at commit 925feb7 are given in the table below, each the
figure nearest its limit, and the edge from the rerun at commit 1cf22e8,
which reads the latch nodes as well and repeats the other figures. Every
crossing meets every row, and each slowest edge is a latch node's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Release (V)
     - Hysteresis (mV)
     - Least margin (mV)
     - Bias (uA)
     - Edge (% of on-time)
   * - ss, 4.5 V, −40 °C
     - 1.247
     - 68
     - 300
     - 0.185
     - 0.450
   * - ff, 4.5 V, 125 °C
     - 1.071
     - 87
     - 500
     - 0.167
     - 0.554
   * - sf, 5.5 V, −40 °C
     - 1.267
     - 79
     - 355
     - 0.308
     - 0.349
   * - fs, 5.5 V, −40 °C
     - 1.377
     - 79
     - 382
     - 0.334
     - 0.349
   * - sf, 4.5 V, 125 °C
     - 1.022
     - 86
     - 482
     - 0.176
     - 0.614

The samples of the same run are given in the next table. Every sample meets
every sampled row (0 of 50 row checks missed). The release of every sample
lies between 1.021 V and 1.380 V, at least 20 mV inside the window.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Release (V)
     - Return (V)
     - Hysteresis (mV)
     - Overwrite margin (mV)
   * - ss, 4.5 V, −40 °C
     - 1.245 to 1.249
     - 1.177 to 1.182
     - 66 to 68
     - 288 to 312
   * - ff, 4.5 V, 125 °C
     - 1.069 to 1.074
     - 0.983 to 0.986
     - 85 to 88
     - 488 to 509
   * - sf, 5.5 V, −40 °C
     - 1.264 to 1.268
     - 1.186 to 1.189
     - 77 to 80
     - 323 to 395
   * - fs, 5.5 V, −40 °C
     - 1.375 to 1.380
     - 1.296 to 1.300
     - 78 to 80
     - 372 to 392
   * - sf, 4.5 V, 125 °C
     - 1.021 to 1.025
     - 0.935 to 0.938
     - 85 to 88
     - 470 to 493

The first detector, with a single 0.42/10 sense nfet, missed the window at
the crossings. ``make crossings`` at commit f1b43d5 gave the figures in the
table below for the three crossings nearest a limit, and 3 of 50 row checks
missed. One sample at ff, 4.5 V and 125 °C released at 0.9995 V, and at sf,
4.5 V and 125 °C the plain run released at 0.956 V. The sense pair of
section 3.2 was drawn in its place, and every interface row was then run
again at the corners, temperatures, samples and crossings (sections 5 and 6).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Plain release (V)
     - Release over samples (V)
     - Return over samples (V)
     - Hysteresis over samples (mV)
     - Overwrite margin over samples (mV)
   * - ff, 4.5 V, 125 °C
     - 1.005
     - 0.9995 to 1.015
     - 0.9215 to 0.9361
     - 76.8 to 79.4
     - 423 to 450
   * - fs, 5.5 V, −40 °C
     - 1.387
     - 1.379 to 1.395
     - 1.302 to 1.316
     - 77.1 to 79.9
     - 382 to 406
   * - sf, 4.5 V, 125 °C
     - 0.956
     - 0.9497 to 0.9654
     - 0.8697 to 0.8843
     - 79.1 to 81.7
     - 403 to 430

7 Second simulations
====================

tests/test_interface_second.py, run by ``make test``, checks the figures of
both benches at tt against a second simulation or ngspice's own measures.

* The release and return voltages are compared with a DC sweep of VLOGIC on
  the detector alone, with its hysteresis loop opened and the bypass pfet held
  on (release) or off (return). The sweep gives 1.212 V and 1.143 V, against
  1.219 V and 1.137 V from the ramp. The test allows 10 mV, and the two
  thresholds lie about 70 mV apart, so a swapped threshold fails it.
* The bias is compared with the supply current of the detector alone at the
  operating point, within 5%.
* The overwrite voltage of a shifter asked to leave a stale low is compared
  with a DC sweep of one input stage and shifter started from that state. The
  sweep flips at 0.738 V and the ramp reads 0.789 V. Near the flip the input
  stage and the pull-down work in weak inversion and lag the 500 us ramp, so
  the test allows the ramp to read up to 60 mV above the sweep and 5 mV below
  it.
* The delays and edges of PHA_H are compared with ngspice's measures on the
  same run, within 2%. The rising and falling delays differ by more than a
  factor of 1.5, so a swapped edge fails.
* The edges of the PHA shifter's latch nodes after PHA's rise (n rising, nb
  falling) are compared with ngspice's measures on the same run, within 2%.
  The rise through the pfet takes more than twice the fall, so a swapped node
  or sense fails.

The measurement code itself is tested on synthetic PWL decks with known values
in tests/test_interface_measure.py, and the crossings' verdicts over samples in
tests/test_crossings.py.

8 Not covered yet
=================

The figures here include no wiring. The ramp bench judges EN_H and ENB_H and
not the stage's outputs, and the shifter bench loads each output with 20 fF in
place of the gating logic. The ramp bench ramps VLOGIC with VDD present, and
the stage's sequencing bench ramps VDD with VLOGIC present (case T1 of the
design review, and stage datasheet, section 5.4). A VDD ramp with VLOGIC absent
fails forced_state, and standby_current until VLOGIC rises (section 3.2). No
bench runs it, and it is listed in signoff/pending. The crossings and their
samples were run on the schematic only, and their rerun on the extracted
interface comes with the closure of the stage.
