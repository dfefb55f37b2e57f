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
(Power switch cells), so the bridge schematic places them by symbol only. The
top layout comes with unit 3, so every figure below is from the schematic
netlist.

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
     - high enables switching; low holds both outputs at VSS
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
     - phase inverters and the four output inverters
     - pfet W = 2, nfet W = 1
   * - gating
     - 3-input NANDs of the high-side requests
     - pfets W = 2, series nfets W = 3
   * - gating
     - AND-OR-inverts of the low-side requests
     - pfets W = 4, nfet of ENB_H W = 1, series nfets W = 2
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

The control path holds 136 devices (gating 36, each interlock 18 and its
two delay cells 18, each driver_p 6, each driver_n 8), and the interface 71.

3 Operation
===========

3.1 Enable gating
-----------------

The gating decodes the shifted inputs into four requests, so the high and
low request of a leg are never high together.

.. list-table::
   :header-rows: 1

   * - Request
     - Logic
   * - REQ_HA
     - EN_H and PHA_H and not PHB_H
   * - REQ_LA
     - ENB_H or (PHB_H and not PHA_H)
   * - REQ_HB
     - EN_H and PHB_H and not PHA_H
   * - REQ_LB
     - ENB_H or (PHA_H and not PHB_H)

With EN low both low sides are requested and both high sides are not, so the
outputs sit at VSS. The state draws only the leakage of the off devices. With
both phases high, no switch is requested.

3.2 Interlock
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

3.3 Drivers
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
       gate_edge_pct of both edges of the four gates and of PHA_H, PHB_H and
       EN_H, turn_on_vds_v of each switch, gate_delay_ns
   * - drive_b
     - the same with transducer B at its own point (1007.09 kHz,
       D = 0.3055)
     - the same
   * - overlap
     - outputs unloaded, EN high, five command cases of 400 ns from the
       all-off state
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
     - transducer A preloaded and driven, EN falls at 3.25 periods, where
       the tank current peaks
     - excursion_v beyond VDD or below VSS of OUTA, OUTB and the four gates,
       tank_current_ma at EN's fall, both_on_ns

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

5 Figures
=========

Every figure of this section is from ``signoff run signoff/bridge.toml``
(``make``) on the schematic netlist at commit 0ad0fc2, whose schematics and
benches are the ones described here. The ``.ci/run`` of commit 108c9e2 on a
clean clone wrote the same row table. The limits are the specification's and the
project rows of section 4.

5.1 Drive
---------

The drive bench's figures at the three corners are given below. The gate
edge is the slowest of the four switch gates, and the shifter edge the
slowest of PHA_H, PHB_H and EN_H.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - efficiency_pct, transducer A
     - at least 95 (guaranteed), 80
     - 97.57
     - 96.76
     - 98.04
   * - load_power_mw, transducer A
     - at least 150
     - 318.2
     - 255.1
     - 387.2
   * - supply power (mW)
     -
     - 326.7
     - 263.1
     - 396.6
   * - settle_pct
     - at most 0.5
     - 0.05
     - 0.03
     - 0.10
   * - gate edge, % of on-time (ns)
     - at most 2
     - 0.68 (2.46)
     - 0.88 (3.19)
     - 0.61 (2.18)
   * - shifter edge, % of on-time (ns)
     - at most 2
     - 0.19 (0.69)
     - 0.28 (1.00)
     - 0.14 (0.51)
   * - turn_on_vds_v, high sides
     - 
     - 0.19
     - 0.16
     - 0.06
   * - turn_on_vds_v, low sides
     - at most 1.0 at tt
     - 0.42
     - 0.48
     - 0.39
   * - PHA to GPA turn-off delay (ns), the preload's shift
     -
     - 4.2
     - 5.9
     - 3.2
   * - PHA to GPA turn-on delay (ns)
     -
     - 16.7
     - 25.9
     - 11.6
   * - efficiency_pct, transducer B (stretch)
     - at least 80
     - 97.40
     - 96.54
     - 97.89
   * - load_power_mw, transducer B
     -
     - 273.2
     - 218.0
     - 333.4

The turn-on edges are the slow ones (GPA falling, GNA rising, 2.2 ns to
3.2 ns), because each driver's last stage is skewed towards holding its
switch off. The turn-on delay exceeds the turn-off delay by the interlock's
dead time. At tt the high sides turn on with OUTA 0.19 V above VDD and the
low sides with OUTA 0.42 V above VSS.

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
     - 22.4 ns
     - 9.4 ns
   * - 1, complements, leg B
     - 14.4 ns
     - 23.1 ns
     - 9.7 ns
   * - 2, PHB 10 ns early, leg A
     - 22.6 ns
     - 30.8 ns
     - 18.2 ns
   * - 2, PHB 10 ns early, leg B
     - 23.0 ns
     - 31.3 ns
     - 18.4 ns

Over the 40 mismatch samples at tt the least dead time is 13.81 ns (sample
2) and the greatest 23.17 ns. The complement case lies inside the intended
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
     - 108 mA
     - 79.3 mA
     - 138 mA
     - 81.9 mA to 114 mA
   * - 2
     - 111 mA
     - 83.3 mA
     - 140 mA
     - 110 mA to 115 mA
   * - 3
     - 3.2 mA
     - 1.8 mA
     - 4.8 mA
     - 2.9 mA to 3.2 mA
   * - 4
     - 1.8 mA
     - 1.1 mA
     - 2.4 mA
     - 1.7 mA to 2.1 mA
   * - 5
     - 109 mA
     - 81.2 mA
     - 141 mA
     - 100 mA to 114 mA

5.3 Standby
-----------

The supply current with EN, PHA and PHB low is given below. The row allows
5 uA at 27 °C, and the stretch row 1 uA at 125 °C.

.. list-table::
   :header-rows: 1

   * - Temperature
     - tt
     - ss_hot
     - ff_cold
   * - 27 °C
     - 0.211 uA
     - 0.145 uA
     - 0.321 uA
   * - 125 °C
     - 0.330 uA
     - 0.175 uA
     - 0.743 uA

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
     - 0 ns, 60.7 mA
     - 0 ns, 31.2 mA
     - 0 ns, 31.8 mA
   * - VDD ramp of 1 ms, EN low
     - 0 ns, 0.018 mA
     - 0 ns, 0.005 mA
     - 0 ns, 0.034 mA
   * - VDD ramp of 10 us, EN low
     - 0 ns, 2.1 mA
     - 0 ns, 1.6 mA
     - 0 ns, 2.7 mA
   * - VDD ramp of 10 us, phases running
     - 0 ns, 108 mA
     - 0 ns, 83.5 mA
     - 0 ns, 136 mA

Once EN reads low in the VLOGIC run, both outputs stay below 10 nV while the
shifters hold EN and PHA high from before the drop (row sequencing_output).
In the fast EN-low ramps the outputs follow VDD up to 0.95 V (tt), 0.77 V
(ss_hot) and 1.03 V (ff_cold) while VDD is 1.16 V to 1.34 V, below the gate
drive the low-side switches need, and return to VSS as VDD rises further.

With the first delay cell (section 3.2) the row missed at ff_cold: both
delay cells of a leg put out a high command as VDD passed 1 V, and both
gates of each leg sat 0.2 V to 0.8 V from their off rails for 114 ns in the
EN-low ramp and 55 ns with the phases running, while VDD delivered at most
0.36 mA (``signoff run`` in ``make`` and the ``.ci/run`` of commit e1eb066).
The present cell starts low, and every ramp reads 0 ns.

5.5 End of burst
----------------

EN falls 3.25 periods into a preloaded drive, at 122 mA (tt), 110 mA
(ss_hot) and 135 mA (ff_cold) of tank current. Both low sides turn on after
the interlock's dead time, and the current decays through them. OUTA, OUTB
and the four gates pass a rail by at most 0.41 V (tt), 0.10 V (ss_hot) and
0.58 V (ff_cold), each the forward drop of a switch's body diode during the
dead time, against the row's 0.7 V. No leg has both gates out of their bands.

6 Faults
========

The three faults of the stage's schematic are patches in tests/faults,
applied to a copy by signoff's faults check, which runs the row named below
on the schematic item at the three corners. The results are from the run of
section 5.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row
     - Result
   * - switch_fingers_halved
     - 57 and 103 fingers in cells/switches/params.toml
     - efficiency_guaranteed
     - caught, 94.10% at ss_hot (95.68% tt, 96.61% ff_cold)
   * - dead_time_bypassed
     - both delay cells of the interlock bypassed
     - dead_time
     - caught, 0.68 ns at ff_cold (0.90 ns tt, 1.31 ns ss_hot)
   * - level_shifter_pull_down_shrunk
     - both shifter pull-downs cut from 10 um to 1 um
     - gate_edge
     - missed, the slowest shifter edge is 0.95 ns (0.26%) at ss_hot

The shrunk pull-down is not caught. Its nfets still beat the 0.42/2
cross-coupled pfets by far, and the smaller drains load the shifter's
internal nodes less, so its output edges stay below 1 ns and the PHA-to-GPA
turn-off delay shortens by 0.4 ns to 0.8 ns. The fault stays listed as
bridge:faults:level_shifter_pull_down_shrunk, and the design is not changed
to catch it.

7 Second simulations
====================

The efficiency was computed a second time from the stage with its supply
split into four groups (switches, drivers, gating with interlocks, and the
interface) and VLOGIC, in ``make stage-parts`` at commit 0ad0fc2. The
groups' energies sum to
the drive bench's efficiency within 0.002 points at each corner, and the
switches lose 6.8 mW (tt), 7.6 mW (ss_hot) and 6.3 mW (ff_cold). The same run
gives the drivers' share against the sizing model (sizing report, section
2.1).

The dead time of case 1, leg A at tt was read from the listed samples of the
overlap table of the first delay cell's run (commit 55e345a) by linear
interpolation. GPA reaches 4.5 V at 204.102 ns and
GNA reaches 0.5 V at 216.545 ns, 12.443 ns apart, which is the bench's
12.4434 ns (tests/test_dead_time_reading.py).

The synthetic tables of tests/test_stage_measure.py hold every figure of
gainbridge.stage against hand values.

8 Crossings and the start from rest
===================================

``make crossings-stage`` runs the drive and overlap benches at the crossings
that no corner reaches, with VLOGIC at 1.62 V, and judges every bridge row
of those benches. The stage's schematic holds no kit resistor or capacitor,
so the crossings of passives against transistors do not move it and are not
run. The figures are given below, from a run on the schematics and benches
of commit 0ad0fc2.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Efficiency
     - Load power
     - Gate edge
     - Dead time
     - Overlap current
   * - ss, 4.5 V, −40 °C
     - 97.82%
     - 258.3 mW
     - 0.66%
     - 13.4 ns
     - 106.6 mA
   * - ff, 4.5 V, 125 °C
     - 96.95%
     - 255.8 mW
     - 0.86%
     - 18.3 ns
     - 84.7 mA
   * - sf, 5.5 V, −40 °C
     - 97.99%
     - 387.0 mW
     - 0.59%
     - 10.2 ns
     - 138.2 mA
   * - fs, 5.5 V, −40 °C
     - 98.01%
     - 386.9 mW
     - 0.63%
     - 10.3 ns
     - 139.8 mA
   * - sf, 4.5 V, 125 °C
     - 96.84%
     - 255.5 mW
     - 0.86%
     - 20.0 ns
     - 83.4 mA

All 30 row checks are met, and the least dead time is 10.2 ns (sf, 5.5 V,
−40 °C). Mismatch samples are run at a crossing only where a figure comes
within a tenth of a two-sided window of its limit, and no row of these
benches has a two-sided window, so none are run.

``make from-rest`` runs the drive bench without its preload for 60 us and
measures periods 53 to 60 (benches/stage/drive_from_rest.sch), against the
preloaded window of periods 5 to 8. The comparison is given below, from a
run on commit 0ad0fc2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Efficiency from rest
     - Preloaded
     - Load power from rest
     - Preloaded
   * - tt
     - 97.573%
     - 97.572%
     - 319.89 mW
     - 318.19 mW (−0.53%)
   * - ss_hot
     - 96.750%
     - 96.759%
     - 254.69 mW
     - 255.06 mW (+0.15%)
   * - ff_cold
     - 98.044%
     - 98.039%
     - 390.76 mW
     - 387.24 mW (−0.90%)

The efficiency agrees within 0.009 points and the load power within 0.9%.
Each run from rest costs about 190 CPU-s against 39 CPU-s preloaded, on a
machine shared with other runs.

9 Not covered yet
=================

The following are open and listed in signoff/pending.

* The layouts of the gating, interlock, delay cell, drivers and the top
  cell come with unit 3, so every row holds on the schematic only.
* The shrunk pull-down fault is not caught (section 6).
* The crossings and the start from rest are run on the schematic; their
  reruns on the extracted stage come with unit 4.
