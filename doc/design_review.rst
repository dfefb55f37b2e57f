.. ============================================================================
.. design_review.rst     review findings of the full-bridge stage
.. ============================================================================

=============
Design review
=============

1 Review
========

The first design review covered the architecture of the gainbridge stage
before any design work began. Three reviewers who had no part in the
architecture read only the requirements and the architecture document, and
each looked for one kind of failure across the whole design. One looked at
ordinary operation, one at limits, errors and mode changes, and one at the
budgets. Every finding was checked against the sign-off manual,
the PDK or a short probe before the architecture was changed. Each serious
finding must be closed by the test or run named for it below.

The two power switch cells, switch_n and
switch_p, are drawn by gainbridge.layout and are clean in DRC, LVS and
extraction under ``signoff run signoff/bridge.toml``. Their sizes and figures
are given in the datasheet section of the power switch cells. The stand-in
timing has fixed the finger width and the route of the benches (merged-finger
netlists), and its figures are in the stand-in timing report. The transducer
load models, the class-DE operating-point solver, the switch sizing tool with
its ngspice proof, the layout primitives' test cells and the geometry check are
built and have their own reports. The 1.8-to-5 V interface (input stages,
level shifters and the VLOGIC-absent detector) is drawn in xschem and meets
its rows on the schematic at every corner, temperature and mismatch sample,
and at five crossings with their samples (interface datasheet). The control
path (gating, interlocks and drivers), the bridge schematic and its benches
meet their rows on the schematic (stage datasheet). Every control cell and
the stage's top cell are laid out and clean in DRC and LVS, and every row runs
on the stage's merged netlist (stage layout datasheet). The second phase is
not built yet.

2 Findings of the first review
==============================

The findings of the first review, with their fixes and the runs that cover
them, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - Under a layout fault, sign-off reaches an inner net only through a
       label in the top cell. The drive and overlap decks read the four
       switch gates, so without labels the three layout faults void their
       runs, and a void run is no catch.
     - serious
     - The four switch gates and the level-shifter outputs are labelled on
       metal in the top cell, named as in the schematic.
     - ``signoff run --only faults`` must report each layout fault as a
       failed row on a printed figure.
     - Covered. The top cell labels the four gates, the shifter outputs
       (PHA_H, PHB_H and xif/en_s), the six latch nodes, VLOGIC_OK, RUN and
       ARM on metal (stage layout datasheet, section 1), and the benches
       read them on the merged stage. The stage faults run on the merged
       stage of their patched copies under ``signoff run``.
   * - R2
     - A level-shifter pull-down cut from 10 µm to 1.5 µm or 1 µm (ss,
       125 °C, VDD 4.5 V, VLOGIC 1.62 V) leaves the switch-gate edges at
       3.6 ns to 6.1 ns, inside the 7.2 ns limit, because the driver taper
       regenerates them. Only the
       delay grows (108 ns at 1 µm), and at 0.6 µm the shifter no longer
       flips.
     - serious
     - The gate_edge items cover every level-shifter output as well, because
       the 2% rule applies there too (Optimum Switch Sizing for Class DE
       Amplifier, Section 4.4). The fault patch states
       its cut, which must leave a shifter that still flips. A fault that is
       not caught stays a listed miss.
     - The fault run at the three corners before the fault entry goes in,
       recorded in the fault's report.
     - Run, fault missed. The drive bench prints gate_edge_pct for both
       edges of PHA_H, PHB_H and EN_H as well as of the four switch gates.
       The patch cuts both pull-downs from 10 µm to 1 µm, the shifter still
       flips, and its slowest output edge is 0.95 ns (0.26% of the on-time)
       at ss_hot, because the shifter's outputs are buffered and the cut
       pull-downs still beat the cross-coupled pfets by far (stage
       datasheet, section 6). The fault is listed as
       bridge:faults:level_shifter_pull_down_shrunk. Since commit 1cf22e8
       the figure also reads both latch nodes of each shifter, where the
       shrunk fault's slowest edge is 1.90 ns (0.53%), still missed, and a
       second fault with the pull-downs starved to 0.42/0.7 um is caught at
       3.04% (case B4).
   * - R3
     - Extraction with "c" leaves out the power-path metal. A layout whose
       straps add 1 Ω costs 5.4 mW at ss_hot and falls to about 94.5%,
       below the guaranteed 95%, yet signs off near 96.9%. The corner
       resistance settings only swap the PDK's resistor models.
     - serious
     - Extraction uses parasitics = "rc". A project row holds the added
       path resistance of the layout to 0.15 Ω. The margin of the efficiency
       rows covers the roughly 30% rise of metal resistance at 125 °C that
       extraction does not model.
     - A DC deck on the extracted netlist against the schematic, and the
       ss_hot efficiency compared between "c" and "rc".
     - Partly run. The DC deck (benches/path_resistance.sp) finds that the
       re-sized switch cells (114 and 206 fingers, two contact columns) add
       0.071 ohm and 0.107 ohm at their one-point labels, and 0.054 ohm and
       0.076 ohm with their buses taken along their length (sizing report,
       section 9). On the stand-in "c" reads 97.36% against 96.77% with "rc"
       at ss_hot, so the metal costs 0.59 points. The stage's path row runs
       the deck on the merged stage, which carries the full rc stage's path
       resistance, against the schematic at every corner. It is missed at
       0.263 ohm, with the cells giving 0.178 ohm at their one-point labels
       (stage layout datasheet, section 5), and listed.
   * - R4
     - At 20 µm fingers the four switches hold 1,400 fingers, not 700. A bare
       1,400-finger bridge runs at 22.6 CPU-s per simulated µs plus 37 s of
       set-up, so the drive and overlap runs alone need more than
       70 CPU-minutes.
     - serious
     - Fingers of 40 µm to 50 µm (560 to 700 devices), an 8-period drive
       deck, a 2 µs overlap deck and a simulation allowance of
       2 × (60 − serial − 10) CPU-minutes. The fallback is an own
       merged-finger extracted netlist.
     - The stand-in timing (device count, node count with "rc", extraction
       time and simulated µs per CPU-s at three corners and a few mismatch
       samples), then the whole CI time on a clean clone.
     - Run. With KLU the full rc bridge costs 104 to 186 CPU-minutes for the
       CI run list at 50 µm to 20 µm, over the 94 CPU-minutes allowed, so the
       merged-finger netlists (4.6 CPU-minutes) are the route, and the width
       stays at 40 µm. Whole CI on a clean clone of commit 756a629 took
       4 min 44 s on two cores. The stage's own timing comes with the stage.
   * - R5
     - A detector that releases above 1.62 V holds the stage off at ss_hot.
       A plain 5 V inverter trips at 1.75 V to over 2.0 V and draws 28 µA to
       85 µA. A ratioed one trips at 0.69 V to 1.04 V but draws 5.7 µA at ff,
       5.5 V and 27 °C, over the 5 µA standby row.
     - serious
     - Release between 1.0 V and 1.4 V at every corner and mismatch sample,
       with hysteresis. Bias is at most 0.5 µA at ff and 5.5 V and is counted
       in the standby budget. The level shifters must switch at the release
       voltage.
     - The VLOGIC ramp bench at every corner and crossing, and the standby
       deck at ff at 27 °C and 125 °C.
     - Partly run. The ramp bench on the interface schematic gives releases
       of 1.086 V to 1.316 V at the three corners at −40 °C, 27 °C and
       125 °C, 1.218 V to 1.222 V over 40 samples at tt and 1.069 V to
       1.074 V over 40 samples at ff, 4.5 V and 125 °C, with at least 301 mV
       above every shifter's overwrite voltage and a bias of at most
       0.355 uA (``signoff run signoff/bridge.toml`` at commit af5e9c5).
       ``make crossings`` gives 1.021 V to 1.380 V at five crossings and
       their samples (commit 925feb7, interface datasheet). The standby deck
       and the layout come later.
   * - R6
     - From all-off, PHA rising and PHB rising 3 ns later (or together, or a
       PHB glitch) each see the other gate off while it is still in its
       delay, so both switches of a leg turn on. Up to 5.4 A flows through
       0.93 Ω, about 40 times the 126 mA the straps carry.
     - serious
     - The two requests of a leg are made exclusive before the delay (by
       decoding or a mutual-exclusion latch), then wait for the opposite
       gate to be sensed off, then pass a turn-on delay that swallows short
       glitches.
     - The simultaneous, 3 ns and glitch cases of the overlap deck at every
       corner and over 40 mismatch samples, with the peak VDD current
       printed.
     - Covered on the schematic. The gating decodes the requests so that a
       leg's two are never high together, and each grant waits for the
       opposite gate to be sensed off and passes a delay cell (stage
       datasheet, section 3). In the overlap bench the simultaneous and 3 ns
       cases move no gate and the glitch case turns on one gate alone, at
       every corner and over 40 samples at tt, with a peak VDD current of at
       most 141 mA (stage datasheet, section 5). The run on the extracted
       stage comes with unit 4.
   * - R7
     - The drive and overlap decks need the operating point, the switch size
       and the drivers, so the runtime that fixes the finger width arrived
       only after the width was built into the sizing fit and the MOS
       primitive. The stage was also too large for one unit of work.
     - serious
     - The first build times a stand-in (the switch arrays driven by ideal
       gate sources) and fixes the finger width before sizing. The stage is
       built in four units.
     - The stand-in timing report, which must exist before the sizing tool
       is written.
     - Run for the stand-in. The timing report fixed the width before the
       sizing tool was written, and the sizing tool now sets the finger
       counts (sizing report). The stage units do not exist.
   * - R8
     - At ff_cold the VDD bus carries 73 mA average and 92 mA RMS. A met4
       bus sized at the 14.9 mA/µm RMS limit (6.2 µm) carries 11.9 mA/µm
       average, 1.74 times the 6.8 mA/µm average limit. A via1 allows about
       0.29 mA average, which a check in mA per µm cannot see, and the PDK's
       limits hold at 90 °C, not 125 °C.
     - serious
     - Average and RMS limits per metal and an average limit per via are
       taken from the sky130 technology LEF, derated to 125 °C and checked
       against the currents of the drive deck.
     - A geometry-check case with a strap at exactly its RMS width that must
       fail on average current, and a hand calculation of one strap and its
       via count.
     - Built. cells/current_limits.toml holds the kit's LEF limits derated
       to 125 °C by 0.374 (primitives report, section 2). The geometry check
       runs in ``make`` and tests/test_geometry.py holds the strap at exactly
       its RMS width failing on average current. The switch straps are sized
       from the design currents of 36.1 mA average and 64.0 mA RMS per
       switch at ff_cold, and the check passes every piece. The top cell's
       met5 plates of VDD, VSS, OUTA and OUTB are held to the drive bench's
       currents on the merged stage at ff_cold (72.06 mA average, 90.33 mA
       and 95.68 mA RMS), and its via groups of VDD and VSS to 2 mA, by the
       check's strap items (stage layout datasheet, section 3).
   * - M1
     - A p+ ring does not collect the electrons injected when a low-side
       drain undershoots VSS.
     - minor
     - Every nfet array gets an n-well collector ring tied to VDD outside its
       p+ ring.
     - The ring cases of the geometry check and the guard-ring fault.
     - Built for the cells. The collector ring is drawn in switch_n and in
       the ring_collector test cell, the geometry check finds it closed, and
       the planted ring fault is caught in ``signoff run
       signoff/primitives.toml``. In the top cell the gap between each
       leg's switches is filled with n-well, so the nfet's collector ring
       shares the pfet's well and the n+ ties over its source side (stage
       layout datasheet, section 3).
   * - M2
     - EN high with both phases low leaves the outputs floating, and at the
       end of a burst the tank current runs through the body diodes for about
       3 µs.
     - minor
     - EN low is the idle state, and a project row covers the end of a
       burst.
     - The end-of-burst bench (every node within a diode drop of the
       rails), with EN falling at four phases since the repair after unit 2
       (case B2).
     - Covered with the phases running on after EN falls. The rows
       end_of_burst_excursion (at most 0.7 V beyond a rail) and
       end_of_burst_both_on hold at every corner and phase of EN's fall, on
       the schematic and on the merged stage (stage datasheet, section 5.5,
       and stage layout datasheet, section 6). The stop that cuts the phase
       under way together with EN stays open (case B2).
   * - M3
     - A fixed 5 V preload of the series capacitor is 11% off at 4.5 V, the
       switch-resistance factor k was undefined, and correcting only the
       numerator of the efficiency inflates it by up to 2 points.
     - minor
     - The preload follows {vdd} and the switch-resistance factor k of
       Optimum Switch Sizing for Class DE Amplifier (Section 3.2, equation
       3.19), and the efficiency is E_load / (E_supply − ΔE_stored).
     - The synthetic-deck tests of the measurements, and the drive deck
       compared with a start from rest.
     - Covered on the schematic. The preload follows {vdd} and k
       (benches/preload.inc), the synthetic tests of gainbridge.stage catch a
       doubled power and a swapped sign of the stored energy, and the drive
       bench agrees with a start from rest within 0.009 points (stage
       datasheet, section 8).
   * - M4
     - Thin-oxide input inverters fall outside the 5 V device set and the
       primitive library.
     - minor
     - The input inverters use the 5 V devices, supplied from VLOGIC.
     - The schematic-level corner runs of the input stage and its LVS.
     - Partly run. The input stage uses nfet_g5v0d10v5 and pfet_g5v0d10v5
       on VLOGIC and passes every interface row on the schematic. Its layout
       is clean in DRC and LVS under ``signoff run``, and the interface rows
       are met on the extracted interface (stage layout datasheet,
       section 6).
   * - M5
     - The operating point needs the extracted output capacitance, which a
       clean build does not have when the solver runs.
     - minor
     - ``signoff extract`` runs before the operating-point solver.
     - ``make`` on a clean clone.
     - Partly built. The solver (gainbridge.operating_point) takes C_SW and
       C_ext as arguments and is described in the operating-point report.
       The bridge extraction that supplies C_SW does not exist, so ``make``
       does not yet run the solver.
   * - M6
     - The standby budget left out the detector and the off nfets of the
       driver output stages at 125 °C.
     - minor
     - Both are counted in the standby budget.
     - The standby deck against standby_current and standby_current_hot.
     - Partly run. The detector's bias is held to 0.5 uA by the
       detector_bias row (at most 0.355 uA). The drivers and the standby deck
       do not exist yet.
   * - M7
     - Mismatch runs had not been timed with per-instance mismatch models.
     - minor
     - The stand-in timing includes a few mismatch samples.
     - The stand-in timing.
     - Run. Three tt_mm samples of the 2 µs toggle deck cost 6% more than
       the nominal run on the full rc netlist and 4.4 CPU-s each on the
       merged netlists.
   * - M8
     - The leakage per µm came from a single 10 µm finger, while arrays of
       20 µm fingers leak less (0.43 pA/µm at tt and 27 °C).
     - minor
     - No change is needed, because the standby budget built on the
       single-finger figure is conservative.
     - The standby deck against standby_current.
     - Covered on the schematic. The standby bench draws at most 0.32 uA at
       27 °C and 0.74 uA at 125 °C (stage datasheet, section 5).

3 Cases from a later reading
============================

A later reading of the architecture and the specification found the two cases
in the table below. They come from reading alone, and nothing was simulated
for them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 25 18 20

   * - No.
     - Failing case
     - Rule adopted
     - Test or run
     - Status
   * - 1
     - Stale level-shifter state when VLOGIC returns. If VLOGIC collapses
       during a burst with EN and PHA high, both pull-downs of each shifter
       turn off and the cross-coupled pfets keep the stale EN = PHA = 1,
       while the detector forces the low sides on. The controller then sets
       EN and PHA low and VLOGIC rises slowly. The detector can release near
       1.0 V, where the 5 V pull-downs are close to threshold and must
       overcome pfets with about 5 V of gate drive. At slow-n and cold they
       may not flip, and the stale command turns on the high side of leg A
       with EN low.
     - The detector holds the EN-low state until a shifter can overwrite
       either stored state.
     - The VLOGIC ramp bench first latches EN and a phase high, drops
       VLOGIC, sets the inputs low and then ramps VLOGIC slowly. Pending key
       gainbridge:case:vlogic_return_stale_shifter.
     - built on the interface: the ramp bench latches EN and PHA high,
       drops VLOGIC, sets the inputs low and ramps slowly, and EN_H stays
       within 1.6 mV of the EN-low state (row forced_state) while every
       shifter overwrites 301 mV or more below the release at the corners
       and 288 mV or more at the crossings (row overwrite_below_release). Both outputs at VSS on the stage come with
       the sequencing row; listed in signoff/pending
   * - 2
     - The merged-finger fallback netlist drops the metal resistance. In an
       "rc" netlist every finger reaches its own node of the metal mesh.
       Merging parallel fingers shorts those nodes and removes the
       resistance between them, while the acceptance test checks only the
       schematic match and half of the capacitance. If the layout adds 1 Ω,
       the metal loss at ss_hot is 0.889/42.1 of the load power, so the
       stage falls from about 96.9% to near 94.8%, below the guaranteed 95%.
       The merged netlist still prints about 96.9%, and a path-resistance
       deck on the same merged netlist reads low as well.
     - The path-resistance DC deck always runs on the full "rc" netlist, and
       the resistance it measures is placed in series with each merged
       switch.
     - The path-resistance DC deck on the full "rc" netlist, and one ss_hot
       drive run compared with the unmerged netlist. Pending key
       gainbridge:case:merged_fingers_drop_metal.
     - fixed for the switch cells: ``make`` measures the path and gate
       resistance on the full rc netlist, puts them in series in the merged
       netlist and requires them back within 1%, and the stand-in's merged
       and unmerged runs agree within 0.01 points at every corner. The
       stage's own merged netlist is not built; listed in signoff/pending

4 Findings of the stage review
==============================

The amended plan (the merged-finger netlist as the main route, the block's
size chosen again with the layout's resistance, and the stage in four units)
was reviewed once more by one reviewer who read the requirements, the
architecture, the sign-off manual and the measured reports, and who ran short
probes. The findings and their status are given in the table below. A finding
is marked covered only where its test or run has been done in full.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - Once the bridge's layout is named, every row runs on Magic's rc
       extraction of the whole stage. At the stand-in's cost the run list
       needs about 76 CPU-minutes for the switches alone and about 100 with
       the fault reruns, against about 70.
     - serious
     - The stage's merged netlist is built in the same unit as the top
       layout.
     - The whole .ci/run on a clean clone on two cores, timed, in that unit.
     - Partly covered. The merged stage (stage layout datasheet, section 4)
       runs every row, and the whole .ci/run is timed on two cores there
       (section 8). The control path's wiring resistance is dropped and its
       fingers joined, which moved the drive bench's efficiency by 0.008
       points and the gate edge by 0.003 points at ss_hot.
   * - S2
     - The diffusion and its contacts give 186 mΩ of the pair's 262 mΩ and
       scale with 1/n, so with one contact column they alone exceed 0.15 Ω
       below about 125 nfet fingers.
     - serious
     - The re-size takes the path row as a constraint and chooses the finger
       count, the contact columns and the bus strapping together.
     - The path-resistance deck on the full rc netlist of the re-sized cells
       and of the stage.
     - Partly covered. The sizing tool now takes the cells' contact and
       metal resistance and a 0.020 Ω routing budget, and chose 114 and 206
       fingers with two contact columns (sizing report, section 9). On the
       full rc netlist the cells add 0.071 Ω and 0.107 Ω at their one-point
       labels (``make``) and 0.054 Ω and 0.076 Ω with their buses taken along
       their length (``make breakdown``), which with the routing budget gives
       0.1498 Ω. The row holds only if the top layout joins every bus along
       its length within 0.020 Ω. On the stage the deck finds 0.263 ohm for
       a conducting loop, 0.178 ohm of it in the cells at their one-point
       labels, after three recorded attempts (stage layout datasheet,
       section 5). The row is listed as missed.
   * - S3
     - In the simultaneous, 3 ns and glitch cases the leg starts all-off, so
       no gate turns off, and both gates rising together would print a large
       positive dead time while about 3.5 A flows through the leg.
     - serious
     - dead_time_ns is negative for the time both gates are out of their off
       bands, the overlap deck runs unloaded, and a project row holds its
       peak VDD current to 500 mA.
     - Measurement tests on synthetic waveforms with both gates rising
       together, and the overlap deck's cases at every corner and sample.
     - Covered on the schematic. The synthetic tests of gainbridge.stage read
       both gates rising together as a negative dead time, and the overlap
       bench runs unloaded with the five cases at every corner and over 40
       samples at tt. The overlap_current rows hold its peak VDD current to
       500 mA (stage datasheet, section 5).
   * - S4
     - The shifter, interlock, switches and decks land in the first two
       units, but their faults were planned for the last.
     - serious
     - The halved-finger, bypassed-delay and shrunk pull-down faults enter
       with the schematic benches, the gate-strap via fault with the layout,
       and all four are rerun on the merged netlist at closure.
     - signoff's faults check in each of those units, each patched copy run
       at the three corners first.
     - Partly covered. Every fault is a [[fault]] entry of
       signoff/bridge.toml and runs on the merged stage of its patched copy
       at the three corners. The halved fingers fail efficiency_guaranteed
       (93.53% at ss_hot), the bypassed delay fails dead_time (0.76 ns at
       ff_cold), the starved pull-down of case B4 fails gate_edge (7.51% at
       ss_hot), and the removed gate-strap via fails lvs on level_shifter;
       the shrunk pull-down is not caught (1.14%, R2). The figures are from
       ``signoff run signoff/bridge.toml`` on commit 65638df (stage layout
       datasheet, section 6). The closure after extraction reruns them.
   * - S5
     - Gate delays of 10 ns to 20 ns gave load power 2% to 4% high and
       efficiency 0.04 to 0.11 points low while the settle test passed,
       because the preload was timed to PHA.
     - minor
     - The drive deck shifts the preload by the measured PHA-to-gate delay,
       and the run from rest is compared once at every corner.
     - The from-rest comparison at the three corners.
     - Covered on the schematic. The drive bench shifts the preload by the
       gates' turn-off delay measured at its corner (3.2 ns to 5.9 ns). With
       the turn-on delay (9.9 ns to 26 ns), which carries the interlock's
       dead time, the preloaded window read the load power 2.7% to 5.5% low
       against a start from rest while its settle test passed (``make
       from-rest`` at commit e1eb066). With the turn-off delay ``make
       from-rest`` at commit 0ad0fc2 gives the efficiency within 0.009
       points and the load power within 0.9% of periods 53 to 60 from rest
       at the three corners (stage datasheet, section 8).
   * - S6
     - At the gate label the driver's output stage sits in parallel with the
       switch, so an impedance reading gives about 149 Ω with or without the
       gate resistance.
     - minor
     - The switch's gate resistance comes from the cell's own deck, and the
       driver-to-gate route is measured apart as a DC resistance.
     - The merged stage netlist's gate and route resistances compared with
       those decks within 1%.
     - Covered. The merged stage holds each switch's gate resistor as the
       cell's own gate-deck figure (10.03 ohm and 12.64 ohm) plus the DC route
       from the driver's drains to the fingers on the full rc stage (18.43
       ohm and 20.53 ohm), and gives the full rc figures back within 0.01%
       (stage layout datasheet, section 4).
   * - S7
     - A shifter sized to reproduce R2 did not overwrite a stale state at
       1.0 V at ss and −40 °C, and CI's corners never reach ss at −40 °C.
     - minor
     - The release must lie above every shifter's overwrite voltage in the
       same run, held as a row at each corner at −40 °C and 125 °C as well.
     - The interface bench's overwrite-against-release row at those
       temperatures.
     - Covered on the schematic. The row overwrite_below_release holds at
       the three corners at −40 °C, 27 °C and 125 °C and over 40 samples,
       with at least 301 mV (ss_hot at −40 °C, ``signoff run
       signoff/bridge.toml`` at commit af5e9c5), and at the five crossings
       and their samples with at least 288 mV (``make crossings`` at commit
       925feb7). It is rerun on the extracted interface in unit 4.

5 Cases from the review of unit 1
=================================

Unit 1 (the re-size and the interface) was read against the architecture, and
its figures were checked with the planning probes. Three cases were not
covered by any row or run. None is a shown failure, and each is assigned to
the unit that builds its part, as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - No.
     - Case
     - Fix
     - Unit and run
     - Status
   * - T1
     - Only the VLOGIC ramp with VDD present was simulated. With VLOGIC
       first, the shifters, the gating and the drivers pass through 1 V to
       2 V of VDD in undefined states, and a leg of 114 and 206 fingers
       conducts once both gates leave their off bands.
     - The sequencing row also ramps VDD from 0 V with VLOGIC present, in
       1 ms with EN low and in 10 us with EN low and with EN high and the
       phases running. No leg may have both gates out of their off bands,
       and the VDD current stays under 500 mA.
     - Unit 2 (the sequencing bench on the stage schematic) and unit 4 (on
       the merged netlist).
     - Covered on the schematic. The sequencing bench ramps VDD from 0 V
       with VLOGIC present in 1 ms and 10 us with EN low and in 10 us with
       the phases running, and no leg has both gates out of their off bands
       at any corner, with at most 136 mA from VDD (stage datasheet, section
       5.4). The first delay cell started high as VDD passed 1 V, which put
       both gates of each leg out of their bands for 114 ns at ff_cold; the
       delay cell was redrawn to start low. The run on the merged netlist
       comes with unit 4.
   * - T2
     - The release came within 5 mV of 1.0 V at ff, 4.5 V and 125 °C and
       within 13 mV of 1.4 V at fs, 5.5 V and −40 °C, while 40 samples at tt
       spread it over 15 mV, so a part at a crossing could leave the window.
     - Where a crossing comes within a tenth of a window of its limit, its
       40 samples are run there too.
     - The repair after unit 1 (``make crossings``), rerun on the extracted
       interface in unit 4.
     - Covered on the schematic. ``make crossings`` runs the ramp bench over
       40 samples at every crossing. Before the repair one sample at ff,
       4.5 V and 125 °C released at 0.9995 V. The detector's sense nfets
       were then enlarged, and every sample of the five crossings now lies
       between 1.021 V and 1.380 V (interface datasheet, section 6). The
       samples at ff, 4.5 V and 125 °C are also the row
       vlogic_release_crossing_mismatch of ``signoff run
       signoff/bridge.toml``. The rerun on the extracted interface is listed
       under gainbridge:study:crossings.
   * - T3
     - The loss model counts the driver chain as 30% over the switches' gate
       charge, and the chosen size was picked by the path row, not by that
       term.
     - The drive bench's driver and shifter energy per period is compared
       with the model's term at each corner, and the model takes the
       measured share.
     - Unit 2 (the drive bench), with the comparison in the sizing report.
     - Covered on the schematic. The drivers take 0.102 (tt), 0.087
       (ss_hot) and 0.115 (ff_cold) over the model's gate energy, and the
       logic 0.06 mW to 0.08 mW against the model's 0.1 mW (sizing report,
       section 2.1). The model, run at tt and ss_hot, now takes a chain
       factor of 0.11 in place of 0.3. The block
       stays at 114 and 206 fingers, and the sizing proof passes on A, D and
       F with the new optima (sizing report, section 7).

6 Cases from probes of the stage schematic
==========================================

Unit 2 (commit 3a03454) was probed on its schematic netlist with decks that
no bench of the project held. No leg had both gates out of their off bands in
any probe, but four cases missed a row of the architecture or showed a
behaviour that no row covered. B1 to B3 belong to the repair after unit 2 and
B4 to its second part, as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - No.
     - Case
     - Fix
     - Unit and run
     - Status
   * - B1
     - VLOGIC dips below the detector's return during a burst and comes
       back. The detector forced the EN-low state, and its release raised
       EN_H while PHA_H and PHB_H were low, so all four switches were off
       with 30 mA to 46 mA of tank current, and OUTB rose 1.02 V above VDD
       at tt (1.18 V, 0.98 V and 1.27 V at the three corners). With the dip
       to 0.9 V a high side turned on against 3.3 V after the release.
     - After EN_H rises, both low sides stay on until the first phase
       command. The gating holds the burst state in two latches, ARM and
       RUN, and a burst is entered only at a phase's rising edge.
     - The repair after unit 2: the brownout bench at every corner, rows
       brownout_both_on and brownout_excursion.
     - Partly covered on the schematic. After the release the stage waits
       for a phase's rise, and no leg is left all-off with tank current.
       brownout_both_on is met at every corner. brownout_excursion is met
       at tt and ss_hot and missed at ff_cold (0.79 V), where the trip of
       the dip to 0.9 V comes early in a pulse and the detector stops the
       burst at once. It is listed in signoff/pending with the designs of
       the trip that were tried (stage datasheet, sections 5.6 and 5.7).
       The run on the merged netlist comes with unit 4.
   * - B2
     - EN falls at a phase edge instead of at the tank current's peak. With
       EN falling as a phase rises, the low side of the leg at VDD turned on
       against VDD while its high side's body diode carried the tank
       current: 0.70 V (tt), 0.65 V (ss_hot) and 0.80 V (ff_cold).
     - A pulse that is running when EN falls runs to its end, the low side
       that is on stays on, and the stop waits while the output that swings
       up is past half of VDD.
     - The repair after unit 2: the end-of-burst bench at 0, 1/8, 1/4 and
       3/8 of a period in CI, and ``make burst-phases`` at every sixteenth
       outside CI.
     - Covered on the schematic with the phases running on after EN falls.
       The rows end_of_burst_excursion and end_of_burst_both_on are met at
       every corner and phase of EN's fall, and at every sixteenth of the
       period (stage datasheet, section 5.5). The design changes tried are
       recorded there. A stop that cuts the phase under way together with
       EN reaches the excursion's limit at tt, and it is listed in
       signoff/pending. On the merged stage both rows are met (stage layout
       datasheet, section 6).
   * - B3
     - EN falls for 0.5 us to 5 us during a burst and rises again with the
       tank ringing. No both-on time, but the first commutation was a hard
       turn-on of C0 with 1.1 A (ss_hot) to 2.2 A (ff_cold) of VDD current.
     - A restart run in the brownout bench. Its peak VDD current is given
       beside the first commutation of a burst from rest, and no row holds
       it.
     - The repair after unit 2: the brownout bench's restart run and
       ``make from-rest``.
     - Covered on the schematic (stage datasheet, section 5.6).
   * - B4
     - A level shifter's pull-downs starved to 0.42/0.7 um still flip, with
       latch-node edges of 10.9 ns at ss_hot and 125 °C, while the buffered
       output stays near 2 ns.
     - The shifters' edge figures print both latch nodes, labelled in the
       top cell, and a second fault (the starved pull-down) must fail
       gate_edge.
     - The second part of the repair after unit 2: the gate_edge and
       shifter_edge figures read both latch nodes of each shifter, and the
       fault level_shifter_pull_down_starved runs on every CI.
     - Covered on the schematic. The healthy latch nodes are met at every
       corner, temperature, sample and crossing, at 0.70% or less of the
       on-time (2.51 ns at ss_hot), and the starved fault fails gate_edge
       at ss_hot with 3.04% (stage datasheet, section 6; interface
       datasheet, section 5). The shrunk fault stays listed. The top cell
       labels all six latch nodes (stage layout datasheet, section 1).

7 Findings of the review of the second phase
============================================

The plan of the second phase (pulse generator, current-sense amplifier and
their co-simulation with the stage) was reviewed once by reading and hand
arithmetic. Each finding belongs to the unit that builds its part, and none
of those units has started, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - No.
     - Finding
     - Fix in the architecture
     - Unit
   * - P1
     - An amplifier that settles the chopped square wave through its
       feedback needs about 0.8 GHz of gain-bandwidth for 1% of gain.
     - C_fb is chopped too, and the output chopper sits inside the
       amplifier ahead of an integrating second stage.
     - Current-sense amplifier, unit 1 (gain_error at every corner and over
       40 samples).
   * - P2
     - chopper_stopped could not fail offset_mismatch, because the inner
       chopper still removes the offset.
     - The fault is held against gain_error at the three corners.
     - Current-sense amplifier, unit 1 (signoff's faults check).
   * - P3
     - The supply budget was set at tt, while a constant-gm current rises by
       1.33 from 27 °C to 125 °C.
     - res_high_po in the reference, at most 3.4 uA at tt.
     - Current-sense amplifier, unit 1 (supply_current at every corner and
       the amplifier's crossings).
   * - P4
     - Timing was held only at the hot slow corner, while the cells are 5%
       to 16% slower at −40 °C at 1.60 V.
     - Both slow corners are in the locked limits, and the flow repairs at
       both.
     - Pulse generator, unit 2 (signoff's timing check at the four
       corners).
   * - P5
     - The CI budget was already spent before the second phase's serial
       steps were counted.
     - Every serial step is counted, sign-offs run as separate jobs, and
       each block's first unit times its sign-off.
     - Every unit of the second phase (the .ci/run timed on two cores).
   * - P6
     - The register's copy was not a crossing that signoff accepts.
     - The copy is qualified by the register's idle level synchronised into
       clk, and shifting depends on sel_a and sel_b alone.
     - Pulse generator, unit 1 (signoff's crossings check).
   * - P7
     - A chopper clock free of the stage current's period beats its 2f
       ripple into the signal band.
     - CHOP is f/16 of the waveform, with its edges on whole periods.
     - Current-sense amplifier, unit 1 (stage_current_error at every
       corner).
