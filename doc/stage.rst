.. ============================================================================
.. stage.rst     datasheet of the full-bridge class-DE stage
.. ============================================================================

==============================
Full-bridge class-DE stage
==============================

1 Design
========

The stage drives one transducer element between OUTA and OUTB from a single
5 V supply. Each leg holds a high-side pfet switch (switch_p, 206 fingers of
40 um) and a low-side nfet switch (switch_n, 114 fingers of 40 um). PHA turns
on the high side of leg A and the low side of leg B, PHB the other pair, and
EN low holds both outputs at VSS. Between the logic inputs and the switch
gates, the commands pass through the 1.8-to-5 V interface (1.8-to-5 V
interface), the enable gating, one break-before-make interlock for each leg
and a tapered driver for each switch. Every device is a kit 5 V device
(nfet_g5v0d10v5 or pfet_g5v0d10v5).

The schematic is cells/bridge/bridge.sch, netlisted by ``make`` into
build/spice/bridge.spice, and signoff/bridge.toml names it as the bridge's
schematic. The switch cells' own netlists come from their layout generator
(Power switch cells), so the bridge schematic places them by symbol only.
Every figure below is from the schematic netlist unless it says otherwise. The
layout, the merged stage that the benches simulate after extraction, and the
rows' figures on it are given in the stage layout datasheet.

The ports of the stage are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Direction
     - Function
   * - EN
     - VLOGIC
     - input
     - high enables switching, from the next phase's rise; low holds both
       outputs at VSS once a running pulse ends
   * - PHA, PHB
     - VLOGIC
     - input
     - PHA high turns on high side A and low side B, PHB high turns on high
       side B and low side A
   * - OUTA, OUTB
     - VDD
     - inout
     - transducer terminals
   * - VDD, VLOGIC, VSS
     - supply
     - inout
     - 4.5 V to 5.5 V supply, 1.62 V to 1.98 V logic supply, ground

The benches probe the nets below inside the stage, by these names.

.. list-table::
   :header-rows: 1

   * - Net
     - Function
   * - GPA, GNA, GPB, GNB
     - switch gates
   * - EN_H, PHA_H, PHB_H
     - level-shifter outputs (interface)
   * - REQ_HA, REQ_LA, REQ_HB, REQ_LB
     - switch requests from the gating
   * - ON_HA, ON_LA, ON_HB, ON_LB
     - granted commands into the drivers
   * - RUN, ARM
     - burst state of the gating, set by a bench's ``.ic`` line when it
       starts the stage mid-burst
   * - VLOGIC_OK
     - the VLOGIC detector's output (interface)

2 Cells and sizes
=================

The device sizes of the control path are given in the table below, with W
and L in um. Every device has L = 0.5 um unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
   * - gating
     - inverters (phases, OK, busy, the second sense inverters and the four
       requests)
     - pfet W = 2, nfet W = 1
   * - gating
     - 2-input NORs (idle, arm set, run set, the ARM and LAST latches and
       run_b)
     - series pfets W = 4, nfets W = 1
   * - gating
     - 3-input NORs (stop, and RUN from stop_d, OK low and run_b)
     - series pfets W = 6, nfets W = 1
   * - gating
     - output sense, nfets from OUTA and OUTB with their gates at VDD
     - W = 1
   * - gating
     - first inverters of the output sense, long so that the outputs' slow
       swing draws little through current
     - pfet and nfet W = 0.42, L = 2
   * - gating
     - keepers that restore a high sense node to VDD
     - pfet W = 0.42, L = 1
   * - gating
     - 3-input NANDs of the requests and their terms
     - pfets W = 2, series nfets W = 3
   * - gating
     - 2-input NANDs of the low-side requests and of late
     - pfets W = 2, series nfets W = 2
   * - gating
     - MOS capacitors of the ARM and RUN latches, nfet from the low node to
       VSS and pfet from the high node to VDD
     - W = 2, L = 2
   * - gating
     - stop deglitch
     - one delay_cell
   * - interlock
     - GN sense inverter
     - nfet W = 4, pfet W = 0.42, L = 2
   * - interlock
     - GP sense inverter
     - pfet W = 8, nfet W = 0.42, L = 2, then an inverter pfet W = 2,
       nfet W = 1
   * - interlock
     - grant NANDs and inverters
     - NAND pfets and series nfets W = 2, inverter pfet W = 2, nfet W = 1
   * - delay_cell
     - input inverter, IN to inb
     - pfet W = 2, nfet W = 1
   * - delay_cell
     - charging pfet, gate at inb
     - W = 0.42, L = 6
   * - delay_cell
     - discharging nfet, gate at inb
     - W = 1
   * - delay_cell
     - nfet MOS capacitor from the delay node to VSS
     - W = 4, L = 6
   * - delay_cell
     - two output inverters
     - pfet W = 2, nfet W = 1
   * - driver_p
     - three inverters, ON to GP
     - nfet and pfet W = 2 and 5, 8 and 20, 40 and 240
   * - driver_n
     - four inverters, ON to GN
     - nfet and pfet W = 1 and 2.5, 3 and 7.5, 10 and 25, 80 and 60

The control path holds 249 devices (gating 140 and its delay cell 9, each
interlock 18 and its two delay cells 18, each driver_p 6, each driver_n 8),
and the interface 71.

3 Operation
===========

3.1 Enable gating and the burst state
-------------------------------------

The gating decodes the shifted inputs into four requests, so the high and
low request of a leg are never high together. Two latches hold the burst
state. ARM is set by EN_H while both phases are low and cleared by ENB_H.
RUN is set by the first phase that rises once ARM is set. It is cleared once
EN_H and both phases have been low for the delay of a delay cell, and at once
when the VLOGIC detector's output OK falls. The requests follow from RUN as
given below.

.. list-table::
   :header-rows: 1

   * - Request
     - Logic
   * - REQ_HA
     - RUN and PHA_H and not PHB_H
   * - REQ_LA
     - not REQ_HA, and (not RUN, or PHB_H and not PHA_H, or ENB_H and
       REQ_LA)
   * - REQ_HB
     - RUN and PHB_H and not PHA_H
   * - REQ_LB
     - not REQ_HB, and (not RUN, or PHA_H and not PHB_H, or ENB_H and
       REQ_LB)

While RUN is low both low sides are requested and both high sides are not,
so the outputs sit at VSS. The state draws only the leakage of the off
devices. With RUN high the requests follow the phases, and with both phases
high no switch is requested.

Both latches start low while VDD rises, because a MOS capacitor ties each
latch's low node to VSS and its high node to VDD. A bench that starts the
stage mid-burst sets RUN and ARM high for its operating point with an
``.ic`` line, because with EN and a phase high a latch has no single DC
solution. RUN and ARM are nets of the bridge for that reason.

3.2 Entering and leaving a burst
--------------------------------

A burst is entered only at the rising edge of a phase. After EN_H rises, from
EN or from the detector's release, both low sides stay on until a phase
rises after a moment with both phases low. A tank that still rings therefore
meets a normal commutation, in which one low side turns off and the high side
of its leg turns on after the interlock's dead time, and the all-off state
never lasts longer than that dead time while tank current flows.

When EN falls during an on-time, the pulse runs to its end. The low side that
is on stays on through the phase's fall, held by the term ENB_H and REQ_L, so
only the output of the pulsed leg swings, towards VSS, with the tank current.
Its low side is requested once RUN clears, a delay cell's delay after the
phase falls, and turns on after the interlock's dead time, by which time the
output has swung most of the way down. When EN falls while both phases are
low, RUN clears after the same delay, unless a phase rises first, in which
case that pulse runs to its end. The delay also decides the race between EN
falling and a phase rising together in favour of the pulse.

Late in the dead interval the leg whose low side turned off at the last
phase's fall has swung most of the way to VDD, and its low side would turn on
against it and discharge C0 hard. A latch LAST remembers which phase rose
last, and the outputs are sensed through nfets whose gates sit at VDD, so
the sensing inverters never see more than VDD less a threshold. While that
leg's output is above half of VDD (the signal late), the stop waits, so the
next pulse runs and the burst ends at its fall. A trip of the
VLOGIC detector clears RUN at once, because the shifters' states cannot be
trusted once VLOGIC is low.

3.3 Interlock
-------------

A granted request waits until the opposite gate of its leg is sensed off. GN
is sensed by an inverter whose wide nfet against a long pfet switches only
once GN is near VSS, and GP by an inverter whose wide pfet against a long
nfet switches only once GP is near VDD. Each grant then passes a delay cell,
which delays its rising edge by the charge of a MOS capacitor through a long
pfet and passes its falling edge within three gate delays. A request shorter
than the delay never reaches the driver, so a glitch is swallowed. The sense
path and the delay together give the dead time of section 5.

The delay node rests at VSS, held there by its capacitor to VSS, so both
grants start low while VDD rises from 0 V. A first design discharged the
node from VDD through a long nfet instead. Its node started at VSS, so both
delay cells of a leg put out a high command as VDD passed 1 V, and at
ff_cold both gates of each leg left their off bands for 114 ns in a 10 us
VDD ramp (section 5.4).

3.4 Drivers
-----------

The drivers taper by about four per stage. The last stage of each driver
holds the switch off with its wider device (the pfet of driver_p, the nfet of
driver_n), because the outputs slew by about 5 V in a few ns and the switch's
gate-drain capacitance would otherwise lift the off gate out of its band.
A trial netlist with weaker hold-off devices (the nfet of driver_n at 24 um),
which is not in the repository, showed the off gate leaving its band for up
to 0.8 ns in the overlap bench while the other switch turned on.

4 Benches and rows
==================

The benches are xschem schematics in benches/stage, netlisted by ``make``
into build/benches/stage_NAME.spice. Each writes its waveforms with wrdata,
and ``python -m gainbridge.stage BENCH`` reads them and prints the figures.
The drive benches include build/benches/point_a.inc or point_b.inc, which
``python -m gainbridge.sizing.point`` writes with the class-DE point of the
block's size (f, D, the preload's path resistance and C_P, and the load's
elements). For transducer A it gives 1013.38 kHz, D = 0.3651, a path
resistance of 1.153 ohm and C_P = 667.1 pF.

The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - drive
     - a first 300 ns run with the load off measures the delay from PHA
       falling to GPA rising at the corner, then transducer A is preloaded at
       PHA's rise plus that delay and driven for periods 1 to 8
     - efficiency_pct, load_power_mw and settle_pct over periods 5 to 8,
       gate_edge_pct of both edges of the four gates, of PHA_H, PHB_H and
       EN_H, and of the latch nodes n and nb of the three level shifters,
       turn_on_vds_v of each switch, gate_delay_ns
   * - drive_b
     - the same with transducer B at its own point (1007.09 kHz,
       D = 0.3055)
     - the same
   * - overlap
     - outputs unloaded, EN high, five command cases of 400 ns from the
       all-off state of a running burst
     - dead_time_ns of each leg and case, peak_vdd_current_ma
   * - standby
     - EN, PHA and PHB low for 10.2 us
     - supply_current_ua, the sum of the VDD and VLOGIC currents at the end
   * - sequencing
     - VLOGIC falls in 10 us under EN and PHA high, the inputs go low and
       VLOGIC ramps back in 100 us; VDD ramps from 0 V with VLOGIC present in
       1 ms and in 10 us with EN low, and in 10 us with the phases running
     - both_on_ns and peak_vdd_current_ma of each run, output_v of the VLOGIC
       run once EN is low, ramp_output_v of the EN-low VDD ramps
   * - end_of_burst
     - transducer A preloaded and driven, four runs in which EN falls at 0,
       1/8, 1/4 and 3/8 of a period after PHA rises in the second period,
       each run 0.6 of a period past EN's fall (first_phase moves the four
       phases)
     - excursion_v beyond VDD or below VSS of OUTA, OUTB and the four gates
       once EN falls, tank_current_ma at EN's fall, both_on_ns, each once a
       run
   * - brownout
     - a pre-run ramps VLOGIC from the corner's value to 0.8 V and back in
       400 us each with the stage idle and reads the detector's return and
       release; then transducer A is preloaded and driven while VLOGIC dips,
       from a quarter period after PHA's rise in the first period, in 200 ns
       to 50 mV above the return, to 30 mV below it and to 0.9 V, holds for
       2 us and returns in 200 ns; a fourth run holds EN low for 2 us from
       PHB's rise in the first period; each run ends a period after VLOGIC
       or EN returns
     - return_v and release_v, then for each run both_on_ns, excursion_v and
       peak_vdd_current_ma over the whole run, and the detector's
       trip_delay_ns and release_delay_ns where it trips

The overlap cases are: 1, exact complements (PHA falls as PHB rises); 2, PHB
rises 10 ns before PHA falls; 3, PHA and PHB rise together; 4, PHB rises 3 ns
after PHA; 5, a 5 ns PHB glitch 2 ns after PHA rises. A gate is in its off
band within 10% of VDD of its off rail. The dead time of a leg is the least
time from one gate entering its off band to the other leaving its own, and
negative for a time in which both are out of their bands. A case in which
neither gate of a leg leaves its band prints no dead time for the leg and
says so. In the sequencing runs a leg's bands are only judged while VDD is at
least 1 V.

The preload starts the series branch with no current and C_S charged, which
is the tank's state where its current crosses zero. In the stage that
instant follows PHA by the gates' turn-off delay, not by their turn-on
delay, because the interlock adds its dead time to every turn-on while the
current's phase is set by the turn-offs. With the turn-on delay (15.2 ns at
tt) the current at the preload instant was 9 mA, the tank settled with its
7.8 us time constant, and periods 5 to 8 read the load power 2.7% to 5.5%
below a start from rest while the settle test passed (``make from-rest`` at
commit e1eb066). The drive
bench reads gate edges and turn-on instants over one period that starts a
quarter period before the window's last, because the gates switch near
whole periods.

Beyond the specification's rows, signoff/bridge.toml holds the project rows
below, each at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - overlap_current, and over 40 samples
     - overlap.peak_vdd_current_ma
     - at most 500 mA
   * - sequencing_both_on
     - sequencing.both_on_ns
     - at most 0 ns
   * - sequencing_current
     - sequencing.peak_vdd_current_ma
     - at most 500 mA
   * - sequencing_output
     - sequencing.output_v
     - at most 0.5 V
   * - end_of_burst_excursion
     - end_of_burst.excursion_v
     - at most 0.7 V, the forward drop of a silicon junction
   * - end_of_burst_both_on
     - end_of_burst.both_on_ns
     - at most 0 ns
   * - brownout_excursion
     - brownout.excursion_v
     - at most 0.7 V
   * - brownout_both_on
     - brownout.both_on_ns
     - at most 0 ns

The trip delay runs from VLOGIC falling through the return to VLOGIC_OK
falling through half of VDD, and the release delay from VLOGIC rising through
the release to VLOGIC_OK rising through half of VDD.

5 Figures
=========

Every figure of this section is from ``signoff run signoff/bridge.toml`` on
the schematic netlist of commit 17cc4f0, whose schematics are the ones
described here. The brownout bench was moved after that run (commit
89bc653), and its table in section 5.6 is from ``signoff sim
signoff/bridge.toml brownout --schematic`` on that commit, on the same
schematics. The limits are the specification's and the project rows of
section 4.

5.1 Drive
---------

The drive bench's figures at the three corners are given below. The gate
edge is the slowest of the four switch gates, the shifter edge the slowest
of PHA_H, PHB_H and EN_H, and the latch-node edge the slowest of the nodes n
and nb of the three level shifters. The gate_edge row holds all three. The
latch nodes were added to the bench at commit 1cf22e8, and their edges are
from ``signoff run signoff/bridge.toml`` on that commit, which gives the
other figures of transducer A as in the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - efficiency_pct, transducer A
     - at least 95 (guaranteed), 80
     - 97.56
     - 96.75
     - 98.02
   * - load_power_mw, transducer A
     - at least 150
     - 318.4
     - 255.4
     - 387.5
   * - supply power (mW)
     -
     - 327.0
     - 263.4
     - 397.0
   * - settle_pct
     - at most 0.5
     - 0.05
     - 0.03
     - 0.10
   * - gate edge, % of on-time (ns)
     - at most 2
     - 0.69 (2.49)
     - 0.90 (3.24)
     - 0.61 (2.18)
   * - shifter edge, % of on-time (ns)
     - at most 2
     - 0.22 (0.80)
     - 0.33 (1.20)
     - 0.17 (0.60)
   * - latch-node edge, % of on-time (ns)
     - at most 2
     - 0.46 (1.64)
     - 0.70 (2.51)
     - 0.31 (1.13)
   * - turn_on_vds_v, high sides
     -
     - 0.21
     - 0.05
     - 0.28
   * - turn_on_vds_v, low sides
     - at most 1.0 at tt
     - 0.43
     - 0.26
     - 0.17
   * - PHA to GPA turn-off delay (ns), the preload's shift
     -
     - 4.4
     - 6.1
     - 3.4
   * - PHA to GPA turn-on delay at a burst's entry (ns)
     -
     - 20.0
     - 30.5
     - 14.2
   * - efficiency_pct, transducer B (stretch)
     - at least 80
     - 97.38
     - 96.52
     - 97.87
   * - load_power_mw, transducer B
     -
     - 273.4
     - 218.3
     - 333.6

The turn-on edges are the slow ones (GPA falling, GNA rising, 1.9 ns to
3.2 ns), because each driver's last stage is skewed towards holding its
switch off. The turn-on delay is read in the bench's first run, where PHA's
pulse enters a burst, so it holds the setting of RUN as well as the
interlock's dead time. The burst state and the output sense load PHA_H and
PHB_H, which adds 0.1 ns to the turn-off delay. Against the gating of unit 2
(commit 0ad0fc2) the efficiency is 0.01 to 0.02 points lower.

The slowest latch-node edge is the rise of a node pulled up by its 0.42/2
cross-coupled pfet, 1.1 ns to 2.5 ns, while the pull-downs bring the other
node low in 0.22 ns to 0.50 ns. The output inverters regenerate the slow
rise, which is why the buffered edges stay near 1 ns.

5.2 Dead time and overlap current
---------------------------------

The dead time of each leg in cases 1 and 2 is given below. In cases 3 and 4
no gate leaves its off band, because the gating requests nothing while both
phases are high and the 3 ns of PHA alone dies in the delay cell. In case 5
PHA's switches turn on and PHB's glitch never reaches its drivers, so each
leg has only one gate moving and prints no dead time.

.. list-table::
   :header-rows: 1

   * - Case and leg
     - tt
     - ss_hot
     - ff_cold
   * - 1, complements, leg A
     - 14.0 ns
     - 22.5 ns
     - 9.4 ns
   * - 1, complements, leg B
     - 14.4 ns
     - 23.1 ns
     - 9.7 ns
   * - 2, PHB 10 ns early, leg A
     - 22.9 ns
     - 31.1 ns
     - 18.4 ns
   * - 2, PHB 10 ns early, leg B
     - 22.9 ns
     - 31.1 ns
     - 18.4 ns

Over the 40 mismatch samples at tt the least dead time is 13.84 ns (sample
12) and the greatest 23.16 ns. The complement case lies inside the intended
8 ns to 15 ns at tt and ff_cold and reaches 23 ns at ss_hot.

The peak VDD current of each case, outputs unloaded, is given below. The
rows overlap_current allow 500 mA, while a double grant of a leg draws about
3.5 A.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
     - tt, 40 samples
   * - 1
     - 97.3 mA
     - 66.1 mA
     - 132 mA
     - 79.7 mA to 114 mA
   * - 2
     - 114 mA
     - 84.1 mA
     - 140 mA
     - 112 mA to 115 mA
   * - 3
     - 3.8 mA
     - 2.4 mA
     - 5.8 mA
     - 3.8 mA to 4.0 mA
   * - 4
     - 2.5 mA
     - 1.5 mA
     - 3.7 mA
     - 2.2 mA to 2.8 mA
   * - 5
     - 114 mA
     - 83.8 mA
     - 141 mA
     - 110 mA to 114 mA

5.3 Standby
-----------

The supply current with EN, PHA and PHB low is given below. The row allows
5 uA at 27 °C, and the stretch row 1 uA at 125 °C. The figures hold once
VLOGIC has been present with VDD up. With VLOGIC absent since VDD rose, the
shifters' latches are not set and the 27 °C row is failed (interface
datasheet, section 3.2).

.. list-table::
   :header-rows: 1

   * - Temperature
     - tt
     - ss_hot
     - ff_cold
   * - 27 °C
     - 0.211 uA
     - 0.145 uA
     - 0.322 uA
   * - 125 °C
     - 0.342 uA
     - 0.180 uA
     - 0.776 uA

The standby bench sets RUN and ARM low for its operating point, the state
that the latches' capacitors give while VDD rises. A run of the present
netlist without that line read the same currents. An earlier netlist of this
unit, whose LAST latch was not cleared while RUN is low, read 296 uA to
561 uA at its operating point, which is why LAST is cleared by RUN.

5.4 Sequencing
--------------

The sequencing runs are summarized below, with the longest time a leg has
both gates out of their bands while VDD is at least 1 V, and the peak VDD
current.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - VLOGIC falls and returns
     - 0 ns, 55.0 mA
     - 0 ns, 32.0 mA
     - 0 ns, 41.5 mA
   * - VDD ramp of 1 ms, EN low
     - 0 ns, 0.018 mA
     - 0 ns, 0.004 mA
     - 0 ns, 0.034 mA
   * - VDD ramp of 10 us, EN low
     - 0 ns, 2.1 mA
     - 0 ns, 1.6 mA
     - 0 ns, 2.6 mA
   * - VDD ramp of 10 us, phases running
     - 0 ns, 112 mA
     - 0 ns, 83.8 mA
     - 0 ns, 139 mA

Once EN reads low in the VLOGIC run, both outputs stay below 10 nV while the
shifters hold EN and PHA high from before the drop (row sequencing_output).
In the fast EN-low ramps the outputs follow VDD up to 0.95 V (tt), 0.77 V
(ss_hot) and 1.02 V (ff_cold) while VDD is 1.16 V to 1.33 V, below the gate
drive the low-side switches need, and return to VSS as VDD rises further. In
the ramp with the phases running, RUN stays low until VDD reaches about
1.6 V and a phase rises, so both low sides are requested until then.

With the first delay cell (section 3.3) the row missed at ff_cold: both
delay cells of a leg put out a high command as VDD passed 1 V, and both
gates of each leg sat 0.2 V to 0.8 V from their off rails for 114 ns in the
EN-low ramp and 55 ns with the phases running, while VDD delivered at most
0.36 mA (``signoff run`` in ``make`` and the ``.ci/run`` of commit e1eb066).
The present cell starts low, and every ramp reads 0 ns.

5.5 End of burst
----------------

The largest excursion of OUTA, OUTB and the four gates beyond a rail once EN
falls is given below for each of the bench's four phases. No leg had both
gates out of their bands in any run.

.. list-table::
   :header-rows: 1

   * - EN falls after PHA rises
     - tt
     - ss_hot
     - ff_cold
   * - 0 (tank current 3.6 mA at tt)
     - 0.32 V
     - 0.07 V
     - 0.53 V
   * - 1/8
     - 0.33 V
     - 0.07 V
     - 0.54 V
   * - 1/4 (the tank current's peak, 122 mA at tt)
     - 0.33 V
     - 0.06 V
     - 0.54 V
   * - 3/8 (9 ns after PHA falls)
     - 0.17 V
     - 0.36 V
     - 0.52 V

In the first three phases the pulse runs to its end, and the excursion is
the drag of C0 below VSS while the pulsed leg's low side discharges what is
left of its output's swing. At 3/8 both low sides turn on early in the dead
interval. ``make burst-phases`` runs the same bench with EN at every other
sixteenth of the period. The mirror half (1/2 to 7/8) reads within 0.03 V of
the first half at each corner, and over all sixteen phases the largest
excursion is 0.33 V (tt), 0.36 V (ss_hot) and 0.57 V (ff_cold, at 1/2), with
no both-on time. The run of that target is on the schematics of commit
17cc4f0. In every run the phases keep running after EN falls, and with the
phases running on EN may fall at any phase of a burst.

When the phase under way is cut together with EN, the pulsed leg's high side
turns off while the tank current is still large. That leg's low side is
requested once RUN clears, a delay cell after the phase's fall, and turns on
after the interlock's dead time. Until then the output is held below VSS by
the low side's body diode, which takes the excursion to the row's limit at
tt. No bench runs this stop.

A rerun of the four phases with the bench's time step halved to 0.25 ns, and
one with it doubled to 1 ns, on an earlier netlist of this unit, moved the
largest excursion of a corner by at most 0.015 V and a single phase's by up
to 0.08 V. The excursion is a peak of under a nanosecond, so single phases
are read to about 0.05 V.

5.6 Brown-out and restart
-------------------------

The brownout bench's figures are given below, from its run on commit
89bc653. The pre-run reads the detector's return and release with VLOGIC
ramping at about 2.5 mV/us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - return and release
     - 1.138 V, 1.217 V
     - 1.002 V, 1.083 V
     - 1.237 V, 1.315 V
   * - dip 50 mV above the return: excursion, peak VDD current
     - 0.41 V, 276 mA
     - 0.23 V, 327 mA
     - 0.60 V, 199 mA
   * - dip 30 mV below the return: excursion, peak VDD current
     - 0.45 V, 1.55 A
     - 0.38 V, 1.06 A
     - 0.66 V, 2.08 A
   * - dip to 0.9 V: excursion, peak VDD current
     - 0.46 V, 1.53 A
     - 0.43 V, 1.04 A
     - 0.79 V, 2.07 A
   * - EN low for 2 us: excursion, peak VDD current
     - 0.56 V, 1.51 A
     - 0.38 V, 1.03 A
     - 0.66 V, 2.06 A
   * - trip delay, dip below and to 0.9 V
     - 717 ns, 261 ns
     - 1348 ns, 647 ns
     - 468 ns, 151 ns
   * - release delay, dip below and to 0.9 V
     - 120 ns, 152 ns
     - 108 ns, 152 ns
     - 110 ns, 129 ns

No leg had both gates out of their bands in any run, and the dip above the
return never tripped the detector. In that dip the stage keeps running with
VLOGIC below its rated range (1.29 V at ff_cold), where the shifters are
slower. High side B then turns on late, and OUTB passes VDD by 0.60 V through
its body diode first. The peak VDD currents above 1 A are the
first commutation after the detector's release or after EN's return, where
the ringing tank meets the first phase edge with C0 at 0 V. They compare with
the first commutation of a burst started from rest in section 8 (case B3),
and no row holds them.

The detector's trip clears RUN at once, at whatever phase it comes, because
the shifters' states cannot be trusted once VLOGIC is low, and the stop must
not wait on the load to swing an output back. Its excursion therefore
depends on the phase of the trip, as an EN stop did before this unit's
repair (section 5.7). In the dip to 0.9 V at ff_cold the trip comes 42 ns
after PHB rises, while the tank current still flows into VDD through high
side B. The stop turns low side B on against VDD, and C0 drags OUTA 0.79 V
below VSS, so the row brownout_excursion is missed at ff_cold and listed in
signoff/pending. The same design read at most 0.66 V with the dips starting
as PHB rises, a quarter period later. The dips were moved to their present
start to keep both benches within their CPU budget, and the miss is kept.

The brownout bench takes 67 CPU-s to 70 CPU-s and the end-of-burst bench
29 CPU-s at each corner, 4.9 CPU-minutes in all at the three corners
(``ngspice -b`` under /usr/bin/time on the run decks of signoff, three at a
time on separate cores). With the dips starting as PHB rises and a quarter
period more after them, the brownout bench took 70 CPU-s to 72 CPU-s.

5.7 Design attempts
-------------------

The figures below are of the designs tried for the burst's entry and exit,
on the end-of-burst and brownout decks. Those in the first two rows are of
commit 3a03454. The others are from scratch netlists of the gating, written
as SPICE subcircuits in place of the gating of that commit or of this unit,
which are not in the repository. Each figure is the largest excursion of its
runs.

.. list-table::
   :header-rows: 1

   * - Design
     - EN at 0, 1/8, 1/4, 3/8 (tt, ss_hot, ff_cold)
     - EN late in a dead interval (7/16)
     - restart after 2 us with EN low
   * - unit 2: EN low requests both low sides at once
     - 0.73 V, 0.68 V, 0.80 V
     - 0.76 V
     - not run
   * - RUN set by EN_H and a phase that is high, pulse run to its end
     - 0.54 V, 0.33 V, 0.66 V
     - 0.76 V to 0.78 V
     - 0.88 V to 0.90 V
   * - RUN set only by a phase's rise after ARM
     - 0.54 V, 0.33 V, 0.66 V
     - 0.76 V to 0.78 V, run on the design above, whose stop is the same
     - 0.37 V to 0.65 V
   * - and the stopping leg's low side requested after RUN clears, the
       other held
     - 0.33 V, 0.36 V, 0.54 V
     - 0.80 V to 1.79 V, and a run at ff_cold that ngspice could not finish
     - 0.31 V to 0.54 V
   * - and the stop waits while late (this design)
     - 0.33 V, 0.36 V, 0.54 V
     - 0.32 V, 0.10 V, 0.56 V
     - 0.38 V to 0.66 V

The designs of the detector's trip are given in the next table, with the
brownout bench's largest excursion for the dips starting as PHB rises in the
first period (the bench of commit 17cc4f0) and a quarter period earlier (the
present bench). The second and third rows are scratch netlists built on an
earlier gating of this unit, before LAST was cleared by RUN and the output
sense got its keepers.

.. list-table::
   :header-rows: 1

   * - Trip
     - Dips as PHB rises
     - Dips a quarter period earlier
   * - clears RUN at once (this design)
     - 0.66 V (ff_cold)
     - 0.79 V (ff_cold, dip to 0.9 V)
   * - waits while late, as a stop on EN does
     - 0.69 V (tt)
     - 0.63 V (ff_cold)
   * - lets a running pulse end as a stop on EN does, with a backstop of
       about 0.5 us to 1.6 us for shifters left stale by a collapsed VLOGIC
     - 0.64 V (tt), and a run at ff_cold that ngspice could not finish
     - 0.72 V (tt), and a run at ff_cold that ngspice could not finish

The second design meets the row at both timings, but its trip waits on the
outputs. With no transducer fitted an output left high in a dead interval is
pulled back by nothing, so the forced state would not come, and the trip is
the stage's safety state. A trip that waits while late still fires against
a leg that has swung up once a phase's rise flips LAST, which gave its
0.69 V. The first design is kept, and the row is listed with its figure.

6 Faults
========

The four faults of the stage's schematic are patches in tests/faults,
applied to a copy by signoff's faults check, which runs the row named below
on the schematic item at the three corners. The first two results are from
the run of section 5, and the two shifter faults from the faults check of
``signoff run signoff/bridge.toml`` at commit 1cf22e8.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row
     - Result
   * - switch_fingers_halved
     - 57 and 103 fingers in cells/switches/params.toml
     - efficiency_guaranteed
     - caught, 94.08% at ss_hot (95.67% tt, 96.59% ff_cold)
   * - dead_time_bypassed
     - both delay cells of the interlock bypassed
     - dead_time
     - caught, 0.68 ns at ff_cold (0.89 ns tt, 1.31 ns ss_hot)
   * - level_shifter_pull_down_shrunk
     - both shifter pull-downs cut from 10 um to 1 um
     - gate_edge
     - missed, the slowest shifter edge is 1.90 ns (0.53%) at a latch node
       at ss_hot, and the row's figure stays the gates' 0.90%
   * - level_shifter_pull_down_starved
     - both shifter pull-downs single 0.42/0.7 um devices
     - gate_edge
     - caught, 3.04% (11.0 ns, the fall of the EN shifter's node n) at
       ss_hot (1.47% tt, 0.84% ff_cold)

The shrunk pull-down is not caught. Its nfets still beat the 0.42/2
cross-coupled pfets by far, and the smaller drains load the latch nodes
less, so its slowest latch edge (1.90 ns) is faster than the design's
(2.51 ns) and its output edges stay near 1 ns. The fault stays listed as
bridge:faults:level_shifter_pull_down_shrunk, and the design is not changed
to catch it.

The starved pull-down is caught on a latch node only. Each 0.42/0.7 nfet
barely overpowers its pfet, so the node it pulls down falls in 10.7 ns to
11.0 ns at ss_hot, while PHA_H and PHB_H, behind their inverters, stay at
2.3 ns. The interface's shifter bench shows the same fault at ss_hot's
supplies and −40 °C, where the latch-node edges that finish take up to
354 ns and the EN and PHB shifters do not follow their inputs' falls before
the next input edge (doc/interface.rst, section 5).

7 Second simulations
====================

The efficiency was computed a second time from the stage with its supply
split into four groups (switches, drivers, gating with interlocks, and the
interface) and VLOGIC, in ``make stage-parts`` at commit 0ad0fc2, on the
gating of unit 2. The groups' energies summed to the drive bench's
efficiency within 0.002 points at each corner, and the switches lost 6.8 mW
(tt), 7.6 mW (ss_hot) and 6.3 mW (ff_cold). The same run gives the drivers'
share against the sizing model (sizing report, section 2.1). Its rerun on
the schematics of commit 89bc653 summed the groups to the drive bench's
efficiency within 0.0005 points at each corner, with the switches losing
6.8 mW, 7.6 mW and 6.3 mW as before.

The dead time of case 1, leg A at tt was read from the listed samples of the
overlap table of the first delay cell's run (commit 55e345a) by linear
interpolation. GPA reaches 4.5 V at 204.102 ns and
GNA reaches 0.5 V at 216.545 ns, 12.443 ns apart, which is the bench's
12.4434 ns (tests/test_dead_time_reading.py).

The detector's trip delay in the dip below the return at tt was read the
same way from a cut of the brownout run of commit 17cc4f0, with the dips
starting as PHB rises (tests/cases/stage_measure).
VLOGIC falls through the return, 1.13804 V, at 680.726 ns, and VLOGIC_OK
through 2.5 V at 1397.442 ns, 716.716 ns apart, which is the bench's
716.7157 ns (tests/test_trip_delay_reading.py).

The synthetic tables of tests/test_stage_measure.py hold every figure of
gainbridge.stage against hand values.

8 Crossings and the start from rest
===================================

``make crossings-stage`` runs the drive and overlap benches at the crossings
that no corner reaches, with VLOGIC at 1.62 V, and judges every bridge row
of those benches. The stage's schematic holds no kit resistor or capacitor,
so the crossings of passives against transistors do not move it and are not
run. The figures are given below, from a run on the schematics and benches
of commit 17cc4f0, and the gate edge from a rerun at commit 1cf22e8 that
reads the shifters' latch nodes as well.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Efficiency
     - Load power
     - Gate edge
     - Dead time
     - Overlap current
   * - ss, 4.5 V, −40 °C
     - 97.81%
     - 258.6 mW
     - 0.65%
     - 13.4 ns
     - 107.3 mA
   * - ff, 4.5 V, 125 °C
     - 96.93%
     - 256.1 mW
     - 0.86%
     - 18.3 ns
     - 86.3 mA
   * - sf, 5.5 V, −40 °C
     - 97.98%
     - 387.2 mW
     - 0.60%
     - 10.2 ns
     - 140.2 mA
   * - fs, 5.5 V, −40 °C
     - 97.99%
     - 387.3 mW
     - 0.63%
     - 10.3 ns
     - 140.2 mA
   * - sf, 4.5 V, 125 °C
     - 96.82%
     - 255.7 mW
     - 0.86%
     - 19.9 ns
     - 84.9 mA

All 30 row checks are met, and the least dead time is 10.2 ns (sf, 5.5 V,
−40 °C). The gate edge of every crossing is a switch gate's. The slowest
latch-node edge is 2.25 ns (0.62%) at sf, 4.5 V and 125 °C, and 1.29 ns to
2.04 ns at the other four. Mismatch samples are run at a crossing only where a figure comes
within a tenth of a two-sided window of its limit, and no row of these
benches has a two-sided window, so none are run. The end-of-burst and
brownout benches are not run at the crossings.

``make from-rest`` runs the drive bench without its preload for 60 us and
measures periods 53 to 60 (benches/stage/drive_from_rest.sch), against the
preloaded window of periods 5 to 8. The comparison is given below, from a
run on commit 17cc4f0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Efficiency from rest
     - Preloaded
     - Load power from rest
     - Preloaded
   * - tt
     - 97.558%
     - 97.556%
     - 319.90 mW
     - 318.43 mW (−0.46%)
   * - ss_hot
     - 96.742%
     - 96.748%
     - 254.72 mW
     - 255.39 mW (+0.26%)
   * - ff_cold
     - 98.028%
     - 98.022%
     - 390.76 mW
     - 387.52 mW (−0.83%)

The efficiency agrees within 0.006 points and the load power within 0.9%.
Each run from rest costs about 310 CPU-s against 61 CPU-s preloaded, on a
machine shared with other runs.

The same target prints the peak VDD current of each run's first period. The
run from rest starts with EN and PHA high and C0 at VDD, so its first
commutation, where PHB rises, swings C0 from VDD to −VDD with the tank at
rest. It is given below beside the first commutation after a restart, from
the brownout bench (section 5.6), for case B3 of the design review. No row
holds either.

.. list-table::
   :header-rows: 1

   * - Corner
     - First commutation from rest
     - First commutation after 2 us with EN low
     - First period of the preloaded drive
   * - tt
     - 2.22 A
     - 1.51 A
     - 123 mA
   * - ss_hot
     - 1.54 A
     - 1.03 A
     - 110 mA
   * - ff_cold
     - 2.98 A
     - 2.06 A
     - 136 mA

9 Not covered yet
=================

The following are open and listed in signoff/pending.

* On the merged stage the rows sequencing_both_on and brownout_both_on and
  brownout_excursion are not met, and the path_resistance row is missed
  (stage layout datasheet, sections 5 and 6).
* The shrunk pull-down fault is not caught (section 6).
* The crossings and the start from rest are run on the schematic; their
  reruns on the extracted stage come with unit 4.

* The row brownout_excursion is missed at ff_cold, where the trip of the dip
  to 0.9 V comes early in a pulse (sections 5.6 and 5.7).

A stop on EN that falls late in a dead interval waits for the output that
swung up to come back below half of VDD. A running generator's next pulse
brings it back, and so does the tank current, but with no transducer fitted
and the phases stopped at that instant, nothing does, and the outputs are
left floating. No bench holds the case of an open load, and it is listed in
signoff/pending.

The generator ends a burst with EN and the phase under way falling together
inside a pulse, where the stop never waits. The pulsed output is then held
below VSS by its low side's body diode and reaches the end-of-burst
excursion's limit at tt (section 5.5). No bench runs this stop, and it is
listed in signoff/pending.
