.. ============================================================================
.. primitives.rst     layout primitives, current limits and geometry check
.. ============================================================================

=================
Layout primitives
=================

1 Library
=========

Every device of the stage is drawn by the project's own library
(``gainbridge.layout``) on klayout.db. The multi-finger 5 V MOS array
(MosArray) shares source and drain stripes between wide gate fingers and
groups them in blocks between contacted tap columns. The ring primitives draw
a closed contacted p+ tap ring (substrate tie), a closed n+ tap ring inside
an n-well (well tie) and an n-well collector ring with its n+ tap outside a
p+ ring. The analog primitives of the second phase are a matched pair and a
current mirror on either 5 V device, interleaved or in common centroid with
dummies and a ring (sections 6 and 7), and an array of cap_mim_m3_1 units for
one capacitor or two in common centroid (section 8). Each cell's layout and
SPICE schematic come from one parameter set.

2 Current-density limits
========================

The project's limits are in cells/current_limits.toml, written by
``make current-limits`` (tools/current_limits.py) from the kit's technology
LEF for sky130_fd_sc_hd (sky130_fd_sc_hd__nom.tlef). The LEF states its
average and RMS limits at a junction temperature of 90 °C. They are derated to
125 °C with Black's equation at equal lifetime (J. R. Black, "Electromigration
— A Brief Survey and Some Recent Results", IEEE Transactions on Electron
Devices, 1969), J(T2) = J(T1)·exp((Ea/(n·k))·(1/T2 − 1/T1)), with Ea = 0.7 eV
and n = 2. These constants are the project's choice, in the range usually
quoted for Al-Cu lines, and give a factor of 0.374. The same factor is applied
to the RMS limits, which is conservative because those bound self-heating
rather than electromigration.

The limits are given in the table below.

.. list-table::
   :header-rows: 1

   * - Layer
     - LEF average at 90 °C
     - LEF RMS at 90 °C
     - Project average at 125 °C
     - Project RMS at 125 °C
   * - met1, met2
     - 2.8 mA/um
     - 6.1 mA/um
     - 1.048 mA/um
     - 2.282 mA/um
   * - met3, met4
     - 6.8 mA/um
     - 14.9 mA/um
     - 2.544 mA/um
     - 5.574 mA/um
   * - met5
     - 10.17 mA/um
     - 22.34 mA/um
     - 3.805 mA/um
     - 8.358 mA/um
   * - mcon
     - 0.36 mA per cut
     - not stated
     - 0.135 mA per cut
     - not checked
   * - via1
     - 0.29 mA per cut
     - not stated
     - 0.109 mA per cut
     - not checked
   * - via2, via3
     - 0.48 mA per cut
     - not stated
     - 0.180 mA per cut
     - not checked
   * - via4
     - 2.49 mA per cut
     - not stated
     - 0.932 mA per cut
     - not checked

The LEF states nothing for li or licon, so the project has no limit for them
and the geometry check does not check them. It prints a line saying so for
every cell. In the MOS array, li runs under a met1 stripe that is contacted
along its whole length, so met1 carries the stripe's current.

3 Geometry check
================

``python -m gainbridge.checks.geometry cells/geometry.toml`` reads each built
GDS with klayout.db and measures what it checks from the shapes. It never
reads what a generator says it drew. ``--cell NAME --gds PATH`` checks one
cell from another GDS. ``make`` runs it on every cell of cells/geometry.toml
before sign-off, and a failure stops the build.

Rings are checked for closure. A ring closes when no shape of the layers it
guards can reach the space outside it without crossing it, so a gap of any
size opens it.

Currents are checked per net. The check traces each listed net from its label
through li, mcon, met1 to met5 and the vias between them, and applies the
following model, which it also prints.

* On each metal layer the net's current divides evenly among the net's pieces
  (merged polygons) on that layer.
* A piece's width is the short side of its equivalent rectangle,
  w = P/4 − √((P/4)² − A), from its area A and perimeter P.
* On the layer where the current enters (the port's metal) a piece carries its
  whole share. Below it, a piece fed through m separate via clusters from the
  layer above carries at most its share divided by m in any segment.
* On each via layer the net's current divides evenly among its clusters, and
  each cluster's share among its cuts. The worst cluster is compared with the
  per-cut average limit.

The check prints one line per ring, per net and metal layer (the worst piece,
its figure, its limit and its place) and per net and via layer (the worst
cluster), and a last line with the count of failures. It exits with 0 when
nothing fails, with 1 on a failure, and with 2 when it cannot read its
configuration, its limits, a GDS, a cell, a layer or a label.

4 Test cells
============

The primitives have test cells of their own in cells/primitives/params.toml,
drawn by ``python -m gainbridge.layout.primitives`` and signed off by
``signoff run signoff/primitives.toml``, which ``make`` runs after the
bridge. Each is given in the table below, with its size from the GDS (the
thick-oxide marker included).

.. list-table::
   :header-rows: 1

   * - Cell
     - Device, fingers
     - Rings
     - Ports
     - Size
   * - ring_p
     - nfet_g5v0d10v5, 4 of 5 um
     - p+
     - D G S VSS
     - 6.95 um x 9.25 um
   * - ring_n
     - pfet_g5v0d10v5, 4 of 5 um
     - n+ in an n-well
     - D G S VDD
     - 7.50 um x 9.80 um
   * - ring_collector
     - nfet_g5v0d10v5, 4 of 5 um
     - p+, then the n-well collector
     - D G S VSS VDD
     - 10.50 um x 12.80 um
   * - mos_n
     - nfet_g5v0d10v5, 6 of 10 um in blocks of 3
     - p+
     - D G S VSS
     - 10.37 um x 14.25 um
   * - mos_p
     - pfet_g5v0d10v5, 6 of 10 um in blocks of 3
     - n+ in an n-well
     - D G S VDD
     - 10.92 um x 14.80 um

All lengths are 0.5 um. The MOS array cells carry a design current of 2.0 mA
average and 3.5 mA RMS, which sizes their straps, columns and buses (section
5.1), and cells/geometry.toml holds their D and S nets to it. The ring cells
are drawn without a current and with the narrowest pieces. Every cell passed
drc (the kit's KLayout deck and
Magic's full rules) and lvs in ``signoff run signoff/primitives.toml``, and
its rings are closed in the geometry check. The run ends SIGNOFF OPEN,
because an analog configuration's spec check needs a binding row measured by a
bench, and the primitives have none (primitives:spec in signoff/pending).

The planted fault guard_ring_segment_deleted (tests/faults/) deletes one side
of the p+ tap ring in the ring generator. Its [[fault]] entry rebuilds ring_p
from the patched copy and runs the geometry check on it, which prints that the
p+ ring is open and exits with 1, so signoff reports the fault as caught.
Both commands run as modules from the copy's root, because a script under
layout/ would import the library through the virtual environment's editable
install, which points at the original tree and would miss the patch.

The pictures below are rendered from the built cells by
``make primitive-pictures`` (tools/render_layout.py), in the order of the
table. The kit's layer colours are used, and the thick-oxide marker and the
implants are left out.

.. image:: figures/ring_p.png

.. image:: figures/ring_n.png

.. image:: figures/ring_collector.png

.. image:: figures/mos_n.png

.. image:: figures/mos_p.png

5 MOS array sizing and path resistance
======================================

5.1 Current sizing
------------------

MosArray takes an optional design current, the average and RMS drain current
in mA (average_ma, rms_ma). With it the generator sizes the met2 straps, the
met3 columns, the met4 and met5 buses and the cuts of every via crossing, so
that each piece carries its share within cells/current_limits.toml. It uses
the current model of the geometry check (section 3), and tests/test_mos.py
holds its figures to the check's figures on a drawn array.

The share of the worst piece on each layer is given below, for a net current
I. N_stripe, N_strap and N_column count the stripes, straps and columns of the
net, and k is the number of cuts in one crossing.

.. list-table::
   :header-rows: 1

   * - Layer
     - Current in the worst segment
     - Width that carries it
   * - met1 stripe
     - I / N_stripe / N_strap
     - 0.40 um, fixed by the stripe
   * - met2 strap
     - I / N_strap / N_column
     - strap height
   * - met3 column
     - I / N_column
     - column width
   * - met4 bus below met5
     - I / (via4 clusters)
     - bus height
   * - met4 or met5 bus with the port
     - I
     - bus height
   * - mcon, via1 to via4
     - I / clusters / k per cut
     - the crossing's overlap

A via layer drawn spread (spread option) has its cuts one grid step above the
least spacing. Each of its cuts is then a cluster of its own, for the check
and for Magic alike, and the piece below is fed by every cut.

Without a design current the array is drawn with the narrowest pieces the
rules allow, which are straps 0.37 um tall, columns 0.38 um wide and buses
0.38 um tall (1.60 um with met5). With fill the pieces take all the room the
finger leaves and a design current is only checked. The switch cells use
fill, because their path resistance counts. An array drawn without a design
current says so in MosArray.note(), which the layout command of the switch
cells prints and writes into the schematic as a comment.

When a piece is too narrow, the generator widens it up to its room, adds
straps when the stripes or via1 fall short, and merges columns when they are
too narrow. When nothing is left to widen it raises LayoutError with the width
or cut count needed and the room there is. An example is the met4 bus, whose
height is set by the finger width. In an array of 60 fingers of 5 um the bus
can be 2.25 um tall, which carries 5.72 mA at 2.544 mA/um, and 5.73 mA is
refused.

5.2 Path resistance of the switch arrays
----------------------------------------

The added path resistance is the DC on-resistance of benches/path_resistance.sp
on the full rc netlist less that on the schematic, with the gate fully on, at
tt and 27 °C, measured between the D and S port labels. The plan's budget for
the whole power path (one switch_n, one switch_p and the top-level routing)
is 0.15 ohm. The switch cells hold 114 and 206 fingers with two contact
columns per stripe, the size chosen with this resistance in Switch sizing,
section 9.

The figures of the layouts are given below. All are from ``make``
(build/merged/rc_on.toml against build/merged/schematic_on.toml), the first on
commit 2b1aff6, the second on commit 436d516 and the third on the cells of
Power switch cells, section 2.

.. list-table::
   :header-rows: 1

   * - Layout
     - switch_n
     - switch_p
     - Pair
   * - 101 and 182 fingers, one contact column, met4 buses, vias at the least
       spacing
     - 0.128 ohm
     - 0.186 ohm
     - 0.314 ohm
   * - as above with met4 and met5 buses over the rings, spread via3 and via4
     - 0.106 ohm
     - 0.156 ohm
     - 0.262 ohm
   * - 114 and 206 fingers, two spread contact columns (the cells)
     - 0.071 ohm
     - 0.107 ohm
     - 0.178 ohm

The share of each layer is given below in mohm, from ``make breakdown``
(``python -m gainbridge.breakdown``) on the cells of commit 436d516 and on the
cells, and for the met4 layout from the same command on the cells of commit
2b1aff6. The tool raises one layer's resistance in a copy of the kit's Magic
technology by 10 %, extracts both cells again from signoff's flat GDS with
signoff's commands, and takes the change of the figure over the change of the
resistance. The shares add up to 90 % to 98 % of the tool's own added
figure, which is within 0.3 mohm of the figure of ``make``. The row
added_met5_ideal is the added figure with met5 at 1 mohm per square.

.. list-table::
   :header-rows: 1

   * - Layer
     - switch_n, met4
     - switch_n, met5
     - switch_n, two columns
     - switch_p, met4
     - switch_p, met5
     - switch_p, two columns
   * - diffusion
     - 9.5
     - 9.5
     - 8.5
     - 8.9
     - 8.9
     - 8.0
   * - licon
     - 60.9
     - 60.5
     - 27.4
     - 106.9
     - 106.7
     - 48.0
   * - li
     - 0.9
     - 0.9
     - 0.4
     - 0.5
     - 0.5
     - 0.2
   * - mcon
     - 3.3
     - 3.2
     - 1.5
     - 1.8
     - 1.8
     - 0.8
   * - met1
     - 1.9
     - 1.4
     - 0.8
     - 0.9
     - 0.6
     - 0.6
   * - via1
     - 3.3
     - 3.2
     - 1.5
     - 1.9
     - 1.8
     - 0.8
   * - met2
     - 2.9
     - 1.0
     - 1.7
     - 7.5
     - 2.3
     - 3.7
   * - via2
     - 2.7
     - 2.3
     - 1.5
     - 1.7
     - 1.4
     - 0.9
   * - met3
     - 12.0
     - 4.2
     - 2.4
     - 8.0
     - 2.6
     - 1.6
   * - via3
     - 2.2
     - 2.7
     - 1.7
     - 1.5
     - 1.7
     - 1.1
   * - met4
     - 26.4
     - 2.0
     - 3.5
     - 42.1
     - 4.1
     - 7.2
   * - via4
     - 0
     - 1.8
     - 1.5
     - 0
     - 1.6
     - 1.4
   * - met5
     - 0
     - 9.0
     - 12.6
     - 0
     - 15.0
     - 21.6
   * - sum of the shares
     - 125.9
     - 101.6
     - 64.8
     - 181.6
     - 149.0
     - 95.9
   * - added, the tool's run
     - 128.4
     - 105.7
     - 70.8
     - 186.4
     - 156.4
     - 106.7
   * - added_met5_ideal
     - not run
     - 94.0
     - 53.8
     - not run
     - 135.8
     - 76.0

The diffusion contacts take most of it. Magic's technology gives 185 ohm for
an n+ licon and 585 ohm for a p+ licon. With one column of 117 per stripe,
and 55 source and 51 drain stripes in the switch_n of 101 fingers, this gives
60 mohm, and with 96 and 94 stripes in the switch_p of 182 fingers 105 mohm.
Together with the diffusion they took 186 mohm of that pair, more than the
budget. The cells now hold two columns of 115 contacts in 0.685 um stripes at
a finger pitch of 1.185 um, which halves the contact resistance per stripe.
At 114 and 206 fingers the licon share is 27 mohm and 48 mohm, within 1% of
the count, and the diffusion's share per stripe is within 2% of one column's.
The two columns, their mcon and their via1 stand a grid step above the least
spacing. At the least spacing Magic merges each two-column array into one
contact joined at one point, and a trial at 113 and 204 fingers read 12.6 mohm
and 7.1 mohm of met1 and 16.9 mohm and 15.8 mohm of diffusion, against 0.8,
0.6, 8.6 and 8.1 mohm with the cuts spread (Switch sizing, section 9.5).

The vias follow their cut counts and the LEF's resistances (mcon 9.3 ohm,
via1 4.5 ohm, via2 and via3 3.41 ohm, via4 0.38 ohm). In the switch_n of 101
fingers the via1 and via2 estimates are 3.0 mohm and 2.2 mohm.

The buses take most of the rest. The current runs along each bus to the label
in its middle, so a bus of sheet resistance R_s, height h and length L adds
about R_s L / (12 h). The arrays of 101 and 182 fingers are 92.2 um and
165.5 um long, and the cells 146.3 um and 263.6 um. For the met4 layout
(0.047 ohm per square, h = 19.75 um) the two buses give 37 and 66 mohm,
against 26 and 42 mohm extracted. With met5 (0.0285 ohm per square) over met4,
the buses reaching 3.4 um and 1.9 um over the rings, the estimate is 12 and
23 mohm, against 13 and 21 mohm extracted for met4, via4 and met5. In the
longer arrays of the cells met4, via4 and met5 take 18 and 30 mohm.

The steps between the first two layouts are given below in ohm. Each variant
was drawn from the switch arrays with other MosArray options, extracted with
``signoff extract signoff/full_rc.toml`` on its own GDS folder, and measured
with ``python -m gainbridge.resistance measure``.

.. list-table::
   :header-rows: 1

   * - Variant
     - switch_n
     - switch_p
   * - met4 buses (commit 2b1aff6)
     - 0.128
     - 0.186
   * - met5 over met4, buses over the rings, vias at the least spacing
     - 0.126
     - 0.184
   * - as above, via4 spread
     - 0.112
     - 0.159
   * - as above, via3 spread too (commit 436d516)
     - 0.106
     - 0.156

Magic reads a via array at the least spacing as one contact and joins it to
each metal at one point. A met5 bus over a dense via4 array therefore gains
almost nothing in the extraction, although the sheet estimate above says the
silicon gains. With the via4 cuts spread, Magic joins every cut, and the
figures drop by 14 and 26 mohm. Spreading the via3 arrays under the buses
takes another 7 and 3 mohm off, from the same model of the via3 arrays. The
extracted figure therefore depends on how the vias are drawn, by up to 20
mohm here, and the spread layout is the one that agrees with the sheet
estimate.

The label is a point on the bus, so the deck's current enters there. Taking
the top metal as ideal (1 mohm per square in the tool) removes 30 and 51 mohm
from the met4 layout, 12 and 21 mohm from the met5 layout and 17 and 31 mohm
from the cells. This is the cost of collecting the current at one point of
the bus, and it is mostly the run along the bus. Within 5 um of the two labels
Magic's network dissipates 7.7 and 6.8 mohm in the met4 layout, 2.0 and 0.5
mohm in the met5 layout and 0.15 and 0.12 mohm in the cells, so the measuring
point does not dominate. The extraction has no radial spreading into a sheet
from a point, so a top-level route must take each bus along its length, not
at one point. A pin box over the whole bus or several labels of one name do
not change this in Magic (Switch sizing, section 9.2), so the cells' share of
the path row is taken with met5 ideal, 0.054 ohm and 0.076 ohm.

6 Matched pair
==============

6.1 Arrangement
---------------

The matched pair (MatchedPair in ``gainbridge.layout.analog``) holds two
devices A and B of equal size on nfet_g5v0d10v5 or pfet_g5v0d10v5. Each device
is built of slots. A slot is two fingers around a drain stripe of its own,
with a source stripe on either side. Neighbouring slots share their source
stripe, so every slot has the same drain junction and every row ends in a
source stripe. A dummy finger is placed at both ends of every row, with its
gate and both stripes on the common source S.

In the interleaved arrangement the slots are placed in one row in the order
ABBA, repeated. In the common-centroid arrangement two rows are placed, ABBA
over BAAB, repeated. The second row is the first turned by 180 degrees with A
and B exchanged, so the whole cell maps onto itself under that turn with the
devices exchanged, and every wire of A has a twin of B.

Each row carries three met2 tracks over the diffusion (DA, S and DB), and each
stripe reaches the track of its net through via1. The met2 gate tracks GA and
GB lie above the gate bars, and in the two-row cell the gate tracks of both
rows meet in the middle. The two fingers of a slot are joined by a poly bar
with one contact, and a met1 riser from the contact crosses both gate tracks
and reaches its own through one via1. A met3 spine for each port runs over
every row, takes the tracks of its net through via2 and carries the port's
label. Every slot is wired in the same way and every spine is equally long, so
A and B have the same metal lengths and cut counts. A p+ tap ring (nfet) or an
n+ tap ring in an n-well (pfet) from the ring primitive surrounds the devices,
and the thick-oxide marker covers the cell.

The ports are given in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - DA, DB
     - met3
     - drains of A and B
   * - GA, GB
     - met3
     - gates of A and B
   * - S
     - met3
     - common source and the dummies
   * - VSS (nfet) or VDD (pfet)
     - met1 on the ring
     - body

The wiring is meant for bias currents. A port's net reaches its spine through
one via2 cut in each row, which carries 0.180 mA at the project's limit
(section 2), and S carries the current of both devices.

6.2 Parameters
--------------

Each cell has a table in cells/primitives/analog.toml, from which both the
layout and the schematic are drawn. The schematic lists one kit device per
finger, dummies included, with the junction areas and perimeters of the drawn
stripes. The parameters are given below.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Accepted
   * - device
     - kit device
     - nfet_g5v0d10v5, pfet_g5v0d10v5
   * - finger_width
     - W of one finger
     - at least 1.81 um, the room for three tracks with via2
   * - length
     - L
     - at least 0.5 um (the kit's minimum)
   * - fingers
     - fingers per device
     - a multiple of 4 interleaved, of 8 in common centroid
   * - arrangement
     - interleaved or centroid
     - as the cell's name says

Every diffusion must also lie within 14 um of the ring's contacts (LU.2,
LU.3). Refused input raises LayoutError with the reason, and the command
writes neither a GDS nor a schematic.

6.3 Test cells
--------------

The test cells are written by ``python layout/analog.py CELL --gds GDS
--spice SPICE``, which ``make primitives`` runs for each. They are given in the
table below with their size from the GDS, thick-oxide marker included. Every
finger is 5 um wide and 1 um long.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers per device
     - Rows from the bottom
     - Size
   * - pair_n_interleaved
     - nfet_g5v0d10v5
     - 4
     - ABBA
     - 16.99 um x 10.42 um
   * - pair_n_centroid
     - nfet_g5v0d10v5
     - 8
     - ABBA, BAAB
     - 16.99 um x 17.89 um
   * - pair_p_interleaved
     - pfet_g5v0d10v5
     - 4
     - ABBA
     - 17.54 um x 10.97 um
   * - pair_p_centroid
     - pfet_g5v0d10v5
     - 8
     - ABBA, BAAB
     - 17.54 um x 18.44 um

Every cell passed drc (the kit's KLayout deck and Magic's full rules) and lvs
in ``signoff run signoff/primitives.toml``. Lvs matched 10 devices in a
one-row cell and 20 in a two-row cell, the dummies included. In
``python -m gainbridge.checks.geometry cells/geometry.toml`` every ring is
closed and the gates of A and B share their centroid, with an offset of
0.0000 um against the limit of 0.005 um. tests/test_analog.py counts the gates
of each device in the GDS by their drain net, compares the metal lengths and
cut counts of DA with DB and of GA with GB, and checks that the turned
two-row cell maps the wiring of A onto that of B.

The wiring capacitance of the nfet cells is given below in fF, from the
netlists of ``signoff run signoff/primitives.toml``
(build/signoff/primitives/netlists). The pfet cells give the same figures
between these nets.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - pair_n_interleaved
     - pair_n_centroid
   * - DA, total
     - 7.43
     - 14.90
   * - DB, total
     - 7.49
     - 14.90
   * - GA, total
     - 8.58
     - 17.64
   * - GB, total
     - 8.91
     - 17.64
   * - DA to GA
     - 1.99
     - 4.12
   * - DB to GB
     - 2.10
     - 4.12
   * - DA to GB
     - 0.41
     - 1.23
   * - DB to GA
     - 0.81
     - 1.23

The common-centroid cell is balanced exactly. One row cannot be turned onto
itself with A and B exchanged, because ABBA is its own mirror image. In the
interleaved cell the DB track lies next to the GA track and the DA track next
to the ring, so the cross coupling differs by 0.41 fF and the drain-to-gate
coupling by 0.11 fF. Where this matters the common-centroid arrangement should
be used.

The pictures below are rendered from the built cells by
``make primitive-pictures`` (tools/render_layout.py).

.. image:: figures/pair_n_interleaved.png

.. image:: figures/pair_n_centroid.png

7 Current mirror
================

7.1 Arrangement
---------------

The current mirror (CurrentMirror in ``gainbridge.layout.analog``) holds a
reference device R of one unit and an output device O of N units, for a ratio
of 1:N with N whole. It is built of the slots, dummies, tracks, spines and ring
of the matched pair (section 6.1). The diffusion tracks are D_REF, S and
D_OUT, and one gate track G runs along each row. The D_REF spine also takes
the gate tracks through via2, which joins the gate to the reference drain in
the cell.

In the interleaved arrangement one row holds the slots of both devices,
mirror-symmetric about its middle, with the slots of R spread evenly (ORO for
1:2 with one slot per unit). In the common-centroid arrangement each of two
rows holds half the slots of each device, and the second row is the first
turned by 180 degrees, so each device maps onto itself under the turn.

The ports are given in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - D_REF
     - met3
     - reference drain and the gates
   * - D_OUT
     - met3
     - output drain
   * - S
     - met3
     - common source and the dummies
   * - VSS (nfet) or VDD (pfet)
     - met1 on the ring
     - body

7.2 Parameters
--------------

The mirror takes the keys of the matched pair (section 6.2), with fingers
counted per unit, and a ratio. The two keys that differ are given below.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Accepted
   * - fingers
     - fingers per unit
     - even, and a multiple of 4 in common centroid
   * - ratio
     - N of 1:N
     - a whole number of at least 1

A mirror-symmetric row has at most one device with an odd number of slots.
The interleaved arrangement therefore refuses an odd N with an odd number of
slots per unit (2 fingers for 1:1 or 1:3, for example). In common centroid
each device needs an even number of slots to share between the rows, hence 4
fingers per unit.

7.3 Test cells
--------------

The test cells are written by ``python layout/analog.py CELL --gds GDS
--spice SPICE`` (``make primitives``) and are given in the table below with
their size from the GDS, thick-oxide marker included. Every finger is 5 um
wide and 1 um long, and every cell has a ratio of 1:2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Fingers per unit
     - Rows from the bottom
     - Size
   * - mirror_n_interleaved
     - nfet_g5v0d10v5
     - 2
     - ORO
     - 14.31 um x 9.72 um
   * - mirror_n_centroid
     - nfet_g5v0d10v5
     - 4
     - ORO, ORO
     - 14.31 um x 16.49 um
   * - mirror_p_interleaved
     - pfet_g5v0d10v5
     - 2
     - ORO
     - 14.86 um x 10.27 um
   * - mirror_p_centroid
     - pfet_g5v0d10v5
     - 4
     - ORO, ORO
     - 14.86 um x 17.04 um

Every cell passed drc and lvs in ``signoff run signoff/primitives.toml``, with
8 devices matched in a one-row cell and 16 in a two-row cell. In
``python -m gainbridge.checks.geometry cells/geometry.toml`` every ring is
closed and the gates of R and O share their centroid, with an offset of
0.0000 um. tests/test_analog.py counts the gates of R and O in the GDS by
their drain net and checks the schematic's device count against the GDS.

The pictures below are rendered by ``make primitive-pictures``
(tools/render_layout.py).

.. image:: figures/mirror_n_interleaved.png

.. image:: figures/mirror_n_centroid.png

8 MIM capacitor array
=====================

8.1 Arrangement
---------------

The MIM array (MimArray in ``gainbridge.layout.mim``) is built of
sky130_fd_pr__cap_mim_m3_1 units for one capacitor or for two capacitors A and
B in common centroid. Each unit is a capm plate of w x l over a met3 bottom
plate of its own. The bottom plate extends 0.14 um past the capm on the left
and right (capm.3) and 0.70 um above and below, where a via2 row is placed.
The top plate is contacted by a via3 array kept 0.14 um inside the capm
(capm.4) into a met4 pad 0.05 um inside it. The units are placed on a pitch
of w + 1.48 um across and l + 2.60 um up, so neighbouring bottom plates are
1.20 um apart (capm.2b) and every capm is at least 1.34 um from any other
met3, which is Magic's value of capm.11.

In the common-centroid arrangement every unit of A has a unit of A at the
position mirrored through the middle of the array, and the same holds for B,
so the two centroids coincide. The mirrored pairs are taken in row order and
each is given to the capacitor furthest behind its share, with a checkerboard
deciding between equal shares. An odd count can only take the middle of an odd
array, so at most one of the two counts may be odd. With 4 + 4 units on 2 x 4
the rows are ABAB and BABA.

An optional ring of dummy units surrounds the array on the same pitch. The
dummies share one met3 plate, and each dummy's met4 pad reaches past its outer
capm edge, where a via3 row 0.25 um from the capm (capm.5) ties the top plate
down to that plate. Both plates of every dummy are therefore on one net, which
is either a bottom plate or a port of its own. Dummies on a bottom plate are
tied to it through via2 where the met2 tracks of that plate pass under the
ring.

The wiring runs in the channels between rows. A unit of the first capacitor
(T, or A) takes its top plate up to a met4 track in the channel above and its
bottom plate down to a met2 track in the channel below, and a unit of B does
the opposite. A channel then holds at most one met4 and one met2 track for the
row below and the same for the row above, and no stub crosses a track. The
met4 tracks end on met3 spines to the left of the array, one for each top
plate, and the met2 tracks on met3 spines to the right, one for each bottom
plate. Each spine carries its port's label.

The ports are given in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - T, B
     - met3 spine
     - top and bottom plate of a single capacitor
   * - TA, BA, TB, BB
     - met3 spine
     - top and bottom plates of A and B
   * - dummy_net (DUM in the test cell)
     - met3 ring plate
     - both plates of every dummy, when they are on no bottom plate

8.2 Parameters
--------------

Each cell has a table in cells/primitives/mim.toml, from which both the layout
and the schematic are drawn. The schematic lists one
sky130_fd_pr__cap_mim_m3_1 per unit with its w and l, top plate first, and the
dummies with both plates on their net. The parameters are given below.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Accepted
   * - device
     - kit device
     - cap_mim_m3_1
   * - width, length
     - capm of one unit, um
     - at least 1.0 um (capm.1), on the 0.005 um grid
   * - rows, columns
     - active units, dummies not counted
     - at least 1
   * - units
     - units of each capacitor
     - one or two counts of at least 1 that fill rows x columns, with at most
       one odd count of two, and then only on an odd array
   * - dummy_ring
     - ring of dummy units
     - true or false, false if left out
   * - dummy_net
     - net of both plates of every dummy
     - a bottom plate (B, BA, BB) or a new port name, needed with a ring

The kit's KLayout deck and Magic's rules give no minimum capm area, so the
smallest unit is 1 um x 1 um from capm.1. Refused input raises LayoutError with
the reason, and the command writes neither a GDS nor a schematic. An unknown
device, a unit under 1 um, a count that does not fill the array and two odd
counts are refused.

8.3 Test cells
--------------

The test cells are written by ``python layout/mim.py CELL --gds GDS --spice
SPICE`` (``make primitives``). They are given in the table below with their
size from the GDS. Every unit is 10 um x 10 um, on a pitch of 11.48 um across
and 12.60 um up.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Rows from the bottom
     - Dummies
     - Ports
     - Size
   * - mim_single
     - 4 on 2 x 2
     - one capacitor
     - 12, on B
     - T B
     - 50.04 um x 49.20 um
   * - mim_centroid
     - 4 + 4 on 2 x 4
     - ABAB, BABA
     - 16, on DUM
     - TA BA TB BB DUM
     - 75.80 um x 49.20 um

Both cells passed drc (the kit's KLayout deck and Magic's full rules), lvs
and pex in ``signoff run signoff/primitives.toml``. Lvs matched 16 devices and
2 ports in mim_single and 24 devices and 5 ports in mim_centroid, the
dummies included, which both netlists hold as shorted devices. Pex gave
99.98 fF of wiring for mim_single and 221 fF for mim_centroid. In
``python -m gainbridge.checks.geometry cells/geometry.toml`` the top plates of
TA and TB in mim_centroid share their centroid (section 9), as printed below.

::

    mim_centroid  centroid A and B  capacitors TA 4 of 400 um2 at (33.7000, 23.9000),
    TB 4 of 400 um2 at (33.7000, 23.9000): largest offset 0.0000 um, TA to TB (limit 0.005 um)  pass

The wiring capacitance of mim_centroid is given below in fF, from its pex
netlist (build/signoff/primitives/netlists/mim_centroid.spice).

.. list-table::
   :header-rows: 1

   * - Between
     - A
     - B
   * - top and own bottom plate (TA to BA, TB to BB)
     - 39.03
     - 39.03
   * - top and other bottom plate (TA to BB, TB to BA)
     - 3.06
     - 3.06
   * - top and DUM
     - 9.38
     - 8.99
   * - top and substrate
     - 2.28
     - 2.61
   * - bottom and DUM
     - 7.27
     - 6.90
   * - bottom and substrate
     - 14.53
     - 14.90

TA and TB are coupled by 12.93 fF and BA and BB by 13.65 fF. With the
824.18 fF of four units in the project's model (section 8.4), each top plate
sees 890.8 fF with every other port grounded, A and B within 0.06 fF. The
bottom plates differ by 0.37 fF to the substrate and 0.37 fF to DUM, because
the BA spine is nearer the ring than the BB spine.

8.4 Capacitance by hand
-----------------------

The kit's ngspice model (libs.tech/ngspice/capacitors/
sky130_fd_pr__model__cap_mim.model.spice, which includes
libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice) gives one
unit as

    C = camimc · wc · lc + cpmimc · 2 · (wc + lc),  wc = w + m3_dw + tol_m3,  lc = l + m3_dw + tol_m3

At the typical corner camimc is 2.00 fF/um² and cpmimc 0.19 fF/um
(r+c/res_typical__cap_typical__lin.spice), m3_dw is −0.025 um
(sky130_fd_pr__model__r+c.model.spice) and tol_m3 is 0
(r+c/res_typical__cap_typical.spice). A unit of 10 um x 10 um then has
wc = lc = 9.975 um, 199.00 fF of area and 7.58 fF of perimeter, 206.58 fF in
all, and the four units of mim_single give 826.33 fF.

The hand figure is compared below with ngspice AC runs at 1 MHz and tt
(benches/mim_capacitance.sp, T driven and B grounded), made by
``python -m pytest tests/test_mim.py -k capacitance``. The project's model
library (libs.tech/combined/sky130.lib.spice) writes the unit as
sw_cap_mim_ca · (w + sw_cap_mim_dw) · (l + sw_cap_mim_dw), with 2.00 fF/um²,
0.15 um and no perimeter term, which gives 206.05 fF.

.. list-table::
   :header-rows: 1

   * - Netlist of mim_single
     - Capacitance at T
     - Against the hand figure
   * - schematic
     - 824.18 fF
     - −0.26 %
   * - extracted (``signoff extract``)
     - 876.89 fF
     - +6.12 %

The schematic agrees within the 5 % required. The extracted netlist does not,
and its test is a listed miss. Magic adds 52.7 fF of wiring on T, 50.3 fF of it
to B. Of that, 32.9 fF is met4 over met3 under the capm (84.03 aF/um² on
98.0 um² in each unit), where the capm lies between the two in silicon and
shields met3, so Magic counts a coupling that is not there. Drawing the pads
2 um inside the capm lowered the extracted coupling by 20.5 fF, against
20.8 fF from that coefficient. Without the shielded part the extracted figure
would be 844.0 fF, 2.1 % over the hand figure.

8.5 Pictures
------------

The pictures below are rendered by ``make primitive-pictures``
(tools/render_layout.py). The spines of the top plates are on the left and
those of the bottom plates on the right.

.. image:: figures/mim_single.png

.. image:: figures/mim_centroid.png

9 Common-centroid check
=======================

The geometry check (section 3) takes a centroid item for a common-centroid
cell. It computes from the GDS the centroid of each listed device's area and
fails when any two centroids lie more than one grid step (0.005 um) apart.
Each item is a [[cell.centroid]] table of cells/geometry.toml with the keys
given below.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - name
     - the item's name in the output
   * - kind
     - gate or capacitor
   * - labels
     - two or more port labels, one for each device

For the gate kind the device area is the gate area (poly over diff). A gate
belongs to a label when the diffusion on either side of it is on the label's
net, traced through licon, li, mcon and the metals, so the labels name the
drains. A dummy finger with neither side on a listed net is left out. A
dummy that shares a drain stripe with a device would be counted with it. For
the capacitor kind the device area is the capm of every unit whose top plate
is on the label's net. Via3 over capm joins the top plate to met4, and via3
elsewhere joins met4 to met3, so a top plate can be traced to a port on a met3
spine. Labels may sit on any metal from li to met5.

The check prints one line for each item with the count, area and centroid of
every device and the largest offset between two of them, with the limit. It
exits with 2, and prints no result, when a label is missing, a label has no
device on its net, a device belongs to two labels, a needed layer is missing,
or the item is garbled. The items of the pairs, mirrors and mim_centroid pass
with an offset of 0.0000 um. tests/test_geometry.py moves one finger of a
synthetic pair and one unit of mim_centroid, by 0.016 um (pass) and 0.024 um
(fail), so that the centroid moves by 0.004 um and 0.006 um.
