.. ============================================================================
.. layout.rst     datasheet of the stage's top layout and merged netlist
.. ============================================================================

====================
Stage layout
====================

1 Floorplan
===========

The top cell (bridge) places the four switch cells, the four drivers and the
control cells, and draws the power plates, the control channel and the body
ties between them. It is written by ``python -m gainbridge.layout.bridge``
from the cells' GDS files, their netlists and cells/bridge/floorplan.toml.
The picture below is ``make stage-pictures`` on the layout described here.

.. image:: figures/bridge.png

Leg A lies left of the middle and leg B is its mirror image. In each leg the
pfet switch sits over the nfet switch and is turned upside down, so both
drains face the output plate between them. Each driver sits at the outer end
of the gate frame that it drives, at the height of the frame's middle. The
control cells lie below at the input edge. The interface fills the lowest
row, and the gating sits between the two interlocks in the row above it. One
channel of met3 tracks runs between the control rows and the switches, one
track for each control net, and every pin reaches its track through a met4
riser. The control cells use no metal above met2, so the risers and the rail
straps pass over them freely.

The pins of the stage and the inner nets that the benches probe are labelled
on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1

   * - Label
     - Metal
     - Where
   * - VDD, VSS
     - met5
     - middle of the VDD rail above the pfets and of the VSS rail below the nfets
   * - OUTA, OUTB
     - met5
     - middle of each output plate
   * - EN, PHA, PHB
     - met2
     - the interface's input pins
   * - VLOGIC
     - met1
     - the interface's VLOGIC rail
   * - GPA, GNA, GPB, GNB
     - met3
     - each driver's route to its switch's gate frame
   * - EN_H, PHA_H, PHB_H, VLOGIC_OK
     - met2
     - the interface's output pins (the shifter outputs and the detector)
   * - RUN, ARM
     - met2
     - the gating's pins
   * - xif/en_s
     - met1
     - the EN shifter's output track in the interface
   * - xif/xls_en/n, xif/xls_en/nb, and the same for xls_pha and xls_phb
     - met1
     - each shifter's two latch tracks in the interface

2 Control cells
===============

Every control cell is drawn by ``python -m gainbridge.layout.logic`` from its
xschem netlist, flattened to kit devices, so a changed schematic redraws its
layout. The nfets sit in a lower row over a p+ tap strip on VSS, and the pfets
in an upper row in n-wells on their body nets with an n+ tap strip each. Each
device has vertical fingers with shared source and drain stripes and a poly
bar on the channel side, contacted once past the diffusion. No two devices
share an x range, so each stripe and gate drops a met2 stub into the channel
between the rows without meeting a stub of the other row, and nets whose
spans leave room share a met1 track. A stripe on its row's own supply runs in
met1 to the rail. The signal pins are met2 pads over their tracks at the
cell's left end, and the rails carry met1 and met2 over the whole strip.
cells/NAME/layout.toml may give the device order and the pin order. The
interface keeps each shifter's devices together, so its latch tracks stay
short, and the drivers put the gate output's pin next to the switch.

The sizes of the control cells are given below. The counts and sizes are
those that the generator prints in ``make``, and every cell is clean in DRC
and LVS under ``signoff run signoff/bridge.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Nets on tracks
     - Track rows
     - Size (um)
     - Area (um2)
   * - input_stage
     - 4
     - 3
     - 3
     - 14.46 x 8.64
     - 125
   * - level_shifter
     - 8
     - 6
     - 6
     - 29.40 x 14.14
     - 416
   * - vlogic_detector
     - 29
     - 26
     - 6
     - 502.54 x 10.74
     - 5,397
   * - interface
     - 71
     - 50
     - 14
     - 624.80 x 18.14
     - 11,334
   * - gating
     - 149
     - 80
     - 20
     - 384.13 x 24.14
     - 9,273
   * - delay_cell
     - 9
     - 5
     - 3
     - 36.03 x 11.64
     - 419
   * - interlock
     - 36
     - 21
     - 8
     - 116.54 x 20.14
     - 2,347
   * - driver_p
     - 6
     - 4
     - 3
     - 40.77 x 25.64
     - 1,045
   * - driver_n
     - 8
     - 5
     - 3
     - 33.64 x 28.14
     - 947

The detector's twenty series pfets have 20 um gates and set its width.
Matched devices are drawn side by side in the same orientation. The pair and
mirror primitives of the library need fingers of at least 1.81 um, so the
shifter's 0.42 um latch pfets and the detector's 1.6 um stack do not fit
them. The shifter's pull-downs (two fingers of 5 um) would, and they are not
drawn with the pair primitive yet (section 9).

The first interface layout put each net on a track of its own, 51 tracks in
all, and its latch nodes carried 17.5 fF of wiring. The shifter edge rose from
0.68% to 1.90% of the on-time at ss_hot and 125 °C (``signoff sim
signoff/bridge.toml shifter`` on that layout). With shared tracks and the
device order above the extracted interface gives 1.36% (section 6).

3 Power routing
===============

met5 carries the switch current from the pins to the cells. The VDD rail lies
over the pfets' source buses and runs on for 30 um above them, the VSS rail
lies under the nfets' source buses with 30 um below them, and each output
plate covers both drain buses of its leg and the gap between them. Each
plate covers its bus along the bus's whole length, so the current enters every
bus along its length and no top-level via carries it. VDD and VSS spines of
met5 run down both outer edges and feed the control cells' rails through met3
straps, via3 and three via4 on each spine.

Each pfet switch's n-well gets an n+ strip over its source side, and each
nfet switch a p+ strip under its source side, both joined to their met5 rail.
The gap between the switches of a leg is filled with n-well, so the nfet's
collector ring shares the pfet's well and its ties.

The widths are sized from the drive bench on the merged stage at ff_cold,
printed by ``python tools/drive_currents.py`` on that run's folder (a
``signoff sim signoff/bridge.toml drive`` run on this stage with 8 um rails,
which carries the same currents). VDD carries
72.06 mA average and 90.33 mA RMS, and the supply power of the same run over
its 5.5 V gives 72.05 mA. The load carries 95.68 mA RMS. The geometry check
(``make geometry``, cells/geometry.toml) holds every top-level met5 piece of
VDD, VSS, OUTA and OUTB to the whole current of its net, and every top-level
via group of VDD and VSS to 2 mA, a bound on the control path's supply
current that the run's losses of 10.9 mW give. The met5 figures are given
below.

.. list-table::
   :header-rows: 1

   * - Net
     - Piece width
     - Average
     - RMS
     - Density, average and RMS
   * - VDD
     - 34.98 um
     - 72.06 mA
     - 90.33 mA
     - 2.06 and 2.58 mA/um
   * - VSS
     - 28.24 um
     - 72.06 mA
     - 90.33 mA
     - 2.55 and 3.20 mA/um
   * - OUTA, OUTB
     - 36.75 um
     - 72.06 mA
     - 95.68 mA
     - 1.96 and 2.60 mA/um

The limits are 3.80 mA/um average and 8.36 mA/um RMS for met5 at 125 °C. The
piece width is the short side of the rectangle with the piece's area and
perimeter. The worst top-level via group of VDD and VSS is three via4 at a
spine, at 0.67 mA a cut against 0.93 mA.

4 Merged stage
==============

The benches simulate the merged stage, build/merged/bridge.spice, made by
``make`` with ``python -m gainbridge.stage_merge``. It is Magic's full rc
extraction of the stage (signoff/full_rc.toml) with every net's resistor mesh
shorted, so its control devices keep every wiring capacitor, and the fingers
of each control device on the same four nets are joined into one device. Each
switch's fingers are one kit device with summed width, fingers and
junctions. The resistance that the layout adds to
each of the four conducting paths between the pins (VDD to OUTA, OUTA to VSS,
VDD to OUTB and OUTB to VSS) is measured by benches/stage_path_resistance.sp
on Magic's full rc stage (signoff/full_rc.toml) against the schematic, and is
put back in series, half at each end. Each switch's gate resistor holds the
switch cell's own gate-deck figure and the DC route from the driver's drains
to the cell's fingers, measured apart on the full rc stage. The merged stage
must give every path and gate figure of the full rc stage back within 1%.

The merged stage drops the control path's wiring resistance. The drive bench
on a merged stage that kept all of Magic's control wiring resistors (1209
resistors) ran 140 CPU-s a corner against 56 s to 78 s without them, and gave
96.068% against 96.076% efficiency and 1.381% against 1.378% gate edge at
ss_hot (``signoff sim signoff/bridge.toml drive``, both on the 8 um rails of
section 5). Joining the control fingers took the overlap bench at tt from
60 s to 32 s, against 26 s on the schematic (``signoff sim
signoff/bridge.toml overlap``).

The extraction and merge figures are given below, from ``make`` on this
layout.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Resistors
     - Capacitors
     - Extraction time
   * - full rc stage
     - 1,046
     - 86,439
     - 6,122
     - 7.4 minutes
   * - capacitance only
     - 1,046
     - 0
     - 1,765
     - 1.9 minutes
   * - merged stage
     - 324
     - 12
     - 1,765
     - none, made from the full rc stage

The merged stage joins the 406 control fingers into 320 devices, with the
four merged switches 324, and keeps all 20,386 fF of wiring capacitance. The
path and gate figures are given below (tt, ``make``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Full rc stage
     - Merged stage
   * - VDD to OUTA (PA on)
     - 0.6191 ohm
     - 0.7793 ohm
     - 0.7781 ohm (-0.15%)
   * - OUTA to VSS (NA on)
     - 0.3972 ohm
     - 0.5031 ohm
     - 0.5013 ohm (-0.37%)
   * - gate of a pfet switch, route and cell
     -
     - 18.43 + 10.03 ohm
     - 28.45 ohm (0.00%)
   * - gate of an nfet switch, route and cell
     -
     - 20.53 + 12.64 ohm
     - 33.17 ohm (0.00%)

Leg B gives the same figures within 0.03%. The route holds the driver's output
track, the met3 route and the met2 gate frame from its side to the fingers.

5 Path resistance
=================

The project row path_resistance holds the resistance that the layout adds to
a conducting loop (a high side and the other leg's low side) to 0.15 ohm. The
path bench of signoff/bridge.toml runs the path deck on the merged stage and
on the schematic at each corner. The loop's figure and its parts at tt are
given below. The cells' share is that of the switch cells' own full rc
netlists at their one-point labels (build/merged/rc_on.toml against
build/merged/schematic_on.toml).

.. list-table::
   :header-rows: 1

   * - Part
     - High side (PA)
     - Low side (NB)
     - Loop
   * - switch cells
     - 0.1068 ohm
     - 0.0709 ohm
     - 0.1777 ohm
   * - top routing
     - 0.0533 ohm
     - 0.0350 ohm
     - 0.0883 ohm
   * - added by the layout
     - 0.1601 ohm
     - 0.1059 ohm
     - 0.2660 ohm

The row is missed. The cells alone give 0.178 ohm at one-point labels, over
the limit, and the 0.130 ohm that the sizing took for them holds only if every
bus is fed along its whole length. One pin of each net cannot do that for two
legs side by side, because the middle of the VDD rail feeds each pfet bus from
its inner end. The attempts are recorded below. Each loop is ``python -m
gainbridge.stage_merge measure`` on the full rc stage of that floorplan at tt,
less the schematic's; the third was drawn in a scratch copy and not kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Loop, full rc stage
   * - 1: 8 um met5 rails over and under the switches
     - 0.3071 ohm
   * - 2: 30 um rails (this layout)
     - 0.2660 ohm
   * - 3: 30 um rails, output labels at the middle of the pfet drain bus
     - 0.2743 ohm

The efficiency rows are met on the merged stage with this resistance
(Full-bridge class-DE stage, section 5).

6 Figures after extraction
==========================

Once the layout is named, every row of signoff/bridge.toml runs on the
extracted netlists: the stage rows on the merged stage and the interface rows
on the interface's own extraction. The worst figure of each row is given
below, from ``signoff run signoff/bridge.toml`` on commit 65638df (the
specification check took 1,080 s on six cores).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
     - Verdict
   * - efficiency, efficiency_guaranteed
     - 96.16% at ss_hot
     - at least 80% and 95%
     - met
   * - load_power
     - 254.2 mW at ss_hot
     - at least 150 mW
     - met
   * - gate_edge
     - 1.379% at ss_hot
     - at most 2%
     - met
   * - turn_on_vds
     - 0.229 V at tt
     - at most 1 V
     - met
   * - standby_current
     - 0.322 uA at ff_cold
     - at most 5 uA
     - met
   * - dead_time
     - 10.94 ns at ff_cold
     - at least 5 ns
     - met
   * - dead_time_mismatch
     - 16.21 ns, sample 26
     - at least 5 ns
     - met
   * - overlap_current, its mismatch
     - 189.8 mA at ff_cold, 152.2 mA
     - at most 500 mA
     - met
   * - sequencing_both_on
     - 37.0 ns at ff_cold
     - at most 0 ns
     - missed
   * - sequencing_current, sequencing_output
     - 190.9 mA, 1.6 uV at ff_cold
     - 500 mA, 0.5 V
     - met
   * - end_of_burst_excursion, both_on
     - 0.627 V at ss_hot, 0 ns
     - 0.7 V, 0 ns
     - met with the phases running on
   * - brownout_both_on, brownout_excursion
     - no figure
     - 0 ns, 0.7 V
     - not met
   * - path_resistance
     - 0.263 ohm at ss_hot
     - at most 0.15 ohm
     - missed
   * - vlogic_release, its samples
     - 1.094 V to 1.322 V
     - 1.0 V to 1.4 V
     - met
   * - vlogic_release_crossing_mismatch
     - 1.076 V
     - 1.0 V to 1.4 V
     - met
   * - vlogic_hysteresis, its samples
     - 89.6 mV at ss_hot and -40 °C
     - at least 40 mV
     - met
   * - overwrite_below_release, its samples
     - 303.5 mV at ss_hot and -40 °C
     - at least 50 mV
     - met
   * - forced_state, its samples
     - 0.014 V
     - at most 0.5 V
     - met
   * - detector_bias
     - 0.358 uA at ff_cold and -40 °C
     - at most 0.5 uA
     - met
   * - shifter_edge, its samples
     - 1.364% at ss_hot and 125 °C
     - at most 2%
     - met

The rows met on the schematic are given in the stage and interface datasheets.
Extraction costs 0.6 points of efficiency at tt, slows the slowest gate edge
from 0.90% to 1.38% of the on-time at ss_hot, and the slowest shifter edge
from 0.68% to 1.36% at ss_hot and 125 °C. The three rows that are not met are
listed in signoff/pending. In the 10 us VDD ramps at ff_cold a leg holds both
gates out of their off bands for 37 ns with VDD near 1.4 V, and in the
brownout bench the extracted VLOGIC detector does not trip within the 2 us dip
to 30 mV under its return at tt and ss_hot, while at ff_cold the run stops on
a time step too small. They are mended in the closure after extraction.

The faults of the stage run on the merged stage of their patched copies. The
copies remake it from Magic's capacitance-only extraction of the patched
layout and the unpatched path and gate figures (``make stage-control``), which
spares them the full rc extraction. The halved switches add more resistance
than those figures put back, so their efficiency reads high. The faults'
figures from the same run are given below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
     - Figure
     - Verdict
   * - switch_fingers_halved
     - efficiency_guaranteed
     - 93.53% at ss_hot
     - caught
   * - dead_time_bypassed
     - dead_time
     - 0.76 ns at ff_cold
     - caught
   * - level_shifter_pull_down_starved
     - gate_edge
     - 7.51% at ss_hot
     - caught
   * - level_shifter_pull_down_shrunk
     - gate_edge
     - 1.14% at ss_hot
     - not caught
   * - gate_strap_via_removed
     - lvs
     - level_shifter fails LVS
     - caught

The removed via is the lone via1 of the gate strap of the level shifter's
output pfet (XM5), so its gate is cut off from nb in that cell's layout.

7 Area
======

The top cell measures 671.3 um by 228.9 um, 0.154 mm2 (bridge.area_um2 of
``signoff run signoff/bridge.toml``), against the stretch row's 0.3 mm2. The
plan expected about 0.06 mm2. The switch cells take 0.039 mm2 together
(switch_n 7,313 um2 and switch_p 11,978 um2, twice each), the control cells
0.028 mm2, and the rest is the rails, the channel and the space beside the
nfet switches, which are narrower than the pfet switches above them.

8 Extraction and CI time
========================

The build times of the merged stage are given below, from ``make -j3
build/merged/bridge.spice`` on the 8-core machine with other work running.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Magic's full rc extraction of the stage (signoff/full_rc.toml)
     - 7.4 minutes
   * - Magic's capacitance-only extraction (signoff/stage_c.toml, faults only)
     - 1.9 minutes
   * - path deck on the full rc stage, 100 ns of transient
     - 75 CPU-s
   * - merge, path deck and gate routes on the merged stage
     - under 30 CPU-s

``signoff run signoff/bridge.toml`` on commit 65638df took 24.6 minutes on six
cores (taskset -c 2-7) and 110 CPU-minutes: 125 s of extraction, 137 s of LVS,
426 s of DRC, of which Magic's full rules on the stage take about 7.7 minutes
in one process, 1,080 s of rows and 394 s of faults. At that cost the whole
.ci/run cannot end within 60 minutes on two cores, because the sign-off alone
needs 55 minutes of each core before the build, the tests and the extractions.
The stage's benches run 1.2 to 1.5 times as long on the merged stage as on the
schematic, and the slow VDD ramp of the sequencing bench takes 62,000 time
points at ff_cold where the schematic takes far fewer. The budget is listed in
signoff/pending as unmet.

9 Not covered yet
=================

The following are open and listed in signoff/pending.

* The path_resistance row is missed (section 5).
* The shifters' matched devices are not drawn with the pair primitive
  (section 2).
* The whole .ci/run does not end within 60 minutes on two cores (section 8).
* The path figure of one top-level bus is not compared with a hand
  calculation of its sheet resistance.
* The ss_hot drive run of the merged stage against the unmerged full rc
  stage, and the crossings and the start from rest on the extracted stage,
  come with the closure after extraction.
