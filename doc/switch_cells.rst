Power switch cells
==================

1 Cells
-------

switch_n and switch_p are the low-side and high-side switches of one bridge
leg. Each is a single array of wide gate fingers of the kit's thick-oxide
devices with shared source and drain stripes, drawn by ``gainbridge.layout``
from cells/switches/params.toml. The same file feeds the SPICE schematic
writer, so one edit of the finger width or count moves the layout and the
schematic together.

switch_n sits in a closed p+ ring tied to VSS, with an n-well collector ring
tied to VDD outside it. The collector takes the electrons injected when the
drain swings below VSS before the switch turns on. switch_p sits in one n-well
with a closed n+ ring tied to VDD.

The ports of the two cells are given below. Every port is labelled on metal in
the cell's top level.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - switch_n
     - switch_p
   * - D
     - met5, upper half
     - drain (OUTA or OUTB)
     - drain (OUTA or OUTB)
   * - G
     - met2
     - gate
     - gate
   * - S
     - met5, lower half
     - source (VSS in the bridge)
     - source (VDD in the bridge)
   * - VSS
     - met1
     - p+ ring, the body
     - not present
   * - VDD
     - met1
     - n-well collector ring
     - n+ ring, the body and the n-well

The finger counts and the two contact columns per stripe are the block's size
from the sizing tool, chosen with the cells' path resistance (Switch sizing,
sections 1 and 9). The areas are the figures switch_n.area_um2 and
switch_p.area_um2 printed by ``signoff run signoff/bridge.toml`` in ``make``
on the layout described here. The design currents are one switch's drain
current at the worst corner, the larger of the two legs, printed by ``python
-m gainbridge.sizing.conduction --corner ff_cold --fingers 114`` (the
kit-device bridge at the block's size on transducer A, started from rest and
run for 60 us). The high side is switch_p.

.. list-table::
   :header-rows: 1

   * - Quantity
     - switch_n
     - switch_p
   * - Device
     - nfet_g5v0d10v5
     - pfet_g5v0d10v5
   * - Finger width W_f, length L
     - 40 um, 0.5 um
     - 40 um, 0.5 um
   * - Fingers, total width
     - 114, 4560 um
     - 206, 8240 um
   * - Contact columns per stripe
     - 2
     - 2
   * - Blocks between tap columns
     - 6 (19 fingers)
     - 10 (21 or 20 fingers)
   * - Cell size
     - 153.00 um x 47.80 um
     - 267.36 um x 44.80 um
   * - Area
     - 7313.4 um²
     - 11977.7 um²
   * - Design current, average and RMS
     - 36.19 mA, 64.12 mA
     - 36.19 mA, 64.11 mA

2 Layout
--------

Fingers run vertically at a pitch of 1.185 um, with 0.685 um source and drain
stripes. Each stripe holds two columns of diffusion contacts (115 in each),
which halves the contact resistance that dominates the path, and two columns
of mcon and of via1. The cuts of these columns stand one grid step above
their least spacing, because Magic's GDS reader merges a two-column array at
the least spacing into one contact that its resistance extraction joins at
one point. A 40 um finger is longer than the 15 um that the kit's latch-up
rules (LU.2, LU.3) allow between a diffusion and a contacted tap, so the
fingers are grouped in blocks of at most 21, each between two contacted tap
columns that join the ring at both ends. The gate is a poly bar across both
finger ends, contacted at every finger and strapped in li and met1.

The interconnect stack is given below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - li, met1
     - along every source and drain stripe (0.635 um and 0.745 um wide),
       contacted along its length
   * - met2
     - 8 straps across the fingers, alternating source and drain; gate bus
       above and below the array, joined by spines over the ring's sides
   * - met3
     - columns 1.5 um wide over the array, alternating source and drain
   * - met4, met5
     - source bus over the lower half, drain bus over the upper half, each
       out to the edge of the wells over the rings; one via4 array joins
       the two metals of a bus

The straps, columns and buses fill the room the finger leaves, because the
path resistance counts. Given the design currents of
cells/switches/params.toml, the generator checks every piece against the
project's current limits with the geometry check's current model, and refuses
a current the array cannot carry (Layout primitives, section 5). The
via3 and via4 arrays are drawn at 0.205 um and 0.805 um spacing, one grid step
above the least. Magic's GDS reader merges an array at the least spacing
into one contact, which its resistance extraction joins to the metals at
a single point, and that overstates the resistance of a bus-wide array.

The array and the rings are also drawn alone in the primitive test cells of
signoff/primitives.toml (mos_n, mos_p, ring_p, ring_n and ring_collector),
which pass drc and lvs.

3 Schematic and netlists
------------------------

The schematic netlist (build/spice) holds each switch as one kit device of nf
fingers, w the width of all fingers together, with the drain and source areas
and perimeters that the layout draws summed over the fingers. A stripe between
two fingers gives each half its area, and a stripe at a block's end belongs to
its one finger, as Magic's extraction counts them. tests/test_switch.py holds
the summed areas to the diffusion that no gate covers in the GDS. The stage's
benches simulate this netlist, and one device of nf fingers runs about five
times faster there than one device per finger (the overlap bench at tt took
50 s of CPU with one device per finger and 9 s to 11 s with one device, in
trial runs on a scratch copy). signoff's lvs matched both cells to the
one-device schematic in a trial run of ``signoff run signoff/bridge.toml
--only lvs`` on the same copy.

``make`` extracts both cells with Magic's full rc parasitics through
signoff/full_rc.toml (build/extracted) and from them writes the merged-finger
netlists (build/merged) that signoff/bridge.toml names as the cells' extracted
netlists. Each merged netlist holds one kit device per switch, the capacitors
of Magic's extraction summed per pair of nets, and series resistors at the
drain, source and gate that put back the resistance of the full rc netlist.
The reasons and the accuracy are given in the stand-in timing report.

The netlists of the cells are compared in the table below. All figures are
from one ``make`` on the layout of section 2. The counts are of the lines
of the netlists in build/extracted, the capacitance is signoff's
CELL.wiring_fF, and the resistances are those of benches/path_resistance.sp
and benches/gate_resistance.sp at tt, written to the TOML files in
build/merged. The added path resistance is the full rc figure less the
schematic's, as the merge recipe of the Makefile takes it. Where it sits is
given in Layout primitives, section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - switch_n
     - switch_p
   * - Devices, full rc
     - 114
     - 206
   * - Resistors, full rc
     - 9445
     - 18094
   * - Wiring capacitance (CELL.wiring_fF)
     - 2582 fF
     - 5822 fF
   * - On-resistance, schematic
     - 0.397 ohm
     - 0.619 ohm
   * - On-resistance, full rc and merged
     - 0.468 ohm and 0.467 ohm
     - 0.726 ohm and 0.725 ohm
   * - Added path resistance, full rc
     - 0.071 ohm
     - 0.107 ohm
   * - Gate resistance, full rc and merged
     - 12.64 ohm and 12.65 ohm
     - 10.03 ohm and 10.05 ohm

The added path resistance above is taken at one label in the middle of each
bus. With the buses taken along their length, as the top layout must join
them, ``make breakdown`` gives 0.054 ohm and 0.076 ohm (Switch sizing,
section 9.2). The cells of 101 and 182 fingers with one contact column had
1884 fF and 4089 fF of wiring capacitance and added 0.106 ohm and 0.156 ohm
(Switch sizing, section 9.6).

4 Sign-off
----------

The results below are from ``signoff run signoff/bridge.toml`` in a whole
``.ci/run`` on a clean clone of commit 756a629 with an empty HOME, pinned to
two cores by ``taskset -c 6,7``, on the cells of 101 and 182 fingers with one
contact column. The run ended SIGNOFF OPEN, because the specification rows
of the stage (``bridge:spec:*``) have no stage or benches yet and are pending.
DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction passed
for both cells, and the merged netlists matched the schematics and held all of
Magic's capacitance.

On the cells of section 2, ``signoff run signoff/bridge.toml`` in ``make``
ended the same way, with DRC, LVS and extraction passed for both cells and
the geometry check passed on every net. That run had four of the machine's
cores, shared with other work, and took 86 s for DRC, 36 s for LVS and 34 s
for the extraction checks. The whole ``.ci/run`` on two cores was not
repeated for these cells.

The times of that run are given in the table below. The whole run also signs
off the primitive test cells.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time on 2 cores
   * - pytest in ``make test``
     - 125 s
   * - DRC in ``signoff run``
     - 30 s
   * - LVS in ``signoff run``
     - 11 s
   * - extraction checks in ``signoff run``
     - 10 s
   * - whole ``.ci/run``
     - 4 min 44 s

The machine had 8 cores, of which the run was given two.
