# gainbridge

gainbridge is a full-bridge class-DE output stage for one element of an
MRI-compatible phased-array ultrasound driver, built on SKY130 (sky130A) from
the kit's 5 V devices and driving the transducer with no inductor. The
repository holds the stage, the Python layout library it is drawn with
(`gainbridge.layout`), and the tools behind it.

## 1 Use

Two commands are used on a fresh machine, from the repository's root.

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and view from source and signs them off with `signoff run signoff/bridge.toml`, then the primitive test cells with `signoff run signoff/primitives.toml` |
| `make test` | runs the unit tests (pytest) |

Both build a virtual environment in build/venv from pyproject.toml first, so
they work with an empty HOME. `.ci/run` installs what it uses, runs both, and
prints the list of open items, signoff/pending.

Before sign-off, `make` extracts the switch cells and the whole stage with
Magic's full rc parasitics (signoff/full_rc.toml), measures the path and gate
resistance that the layout adds, and writes the merged-finger netlists in
build/merged that signoff/bridge.toml names as the extracted netlists of the
switch cells and of the stage. The reason is given in the stand-in timing
report (doc/runtime.rst), and the stage's merge in the stage layout datasheet
(doc/layout.rst). The control cells' layouts are drawn from their xschem
netlists and the top cell from the cells' layouts (`make logic-layouts
bridge-layout`).

`make` also writes the transducer models in models/ from the load tables in
tests/fixtures, regenerates the unit-finger parameters of the switch sizing
(cells/switches/unit_finger.toml), and runs the geometry check
(`python -m gainbridge.checks.geometry cells/geometry.toml`) on every built
cell before sign-off.

The tools behind the design are run by hand and are listed below with their
reports.

| Command | What it prints or writes | Report |
|---|---|---|
| `python -m gainbridge.operating_point --load A` | class-DE frequency, duty ratio, peak current and load power | doc/operating_point.rst |
| `python -m gainbridge.ideal_bridge --load A` | switch voltage at turn-on in an ideal-switch transient | doc/operating_point.rst |
| `python -m gainbridge.sizing --load A` | finger-count optimum, the block's size and contact columns with the layout's path resistance | doc/sizing.rst |
| `signoff sim signoff/bridge.toml drive --schematic` | one stage bench at every corner (drive, drive_b, overlap, standby, sequencing, end_of_burst, brownout); `python -m gainbridge.stage BENCH --folder RUN` reprints a run's figures | doc/stage.rst |
| `make stage-parts` | the drive bench with the stage's supply split into groups: efficiency from their sum and the drivers' share against the sizing model, at the three corners | doc/sizing.rst, doc/stage.rst |
| `make crossings` | the interface benches at the process-temperature crossings, and the ramp bench over 40 mismatch samples at each, judged by the interface rows (about 3 minutes on 8 cores) | doc/interface.rst |
| `make crossings-stage` | the stage's drive and overlap benches at the same crossings, judged by the bridge rows (about 4 CPU-minutes) | build/crossings/bridge/report.txt |
| `make from-rest` | efficiency, load power and first-period peak VDD current of the drive bench started from rest, periods 53 to 60, against the preloaded window at tt, ss_hot and ff_cold (about 19 CPU-minutes) | build/from_rest/report.txt |
| `make burst-phases` | the end-of-burst bench with EN's first phase moved to 1/16, 1/2 and 9/16 of a period, so that with the CI bench EN falls at every sixteenth, at the three corners (about 5 CPU-minutes) | build/burst_phases, doc/stage.rst |
| `python -m gainbridge.interface report` | the interface figures of the last sign-off run, as datasheet tables | doc/interface.rst |
| `make proof` | the sizing proof, an ngspice sweep of finger count on three loads, in build/proof (about a minute on 8 cores) | doc/sizing.rst |
| `make breakdown` | each layer's share of the switch cells' path resistance, and the cells' figure with their buses taken along their length | doc/primitives.rst |
| `make standin` | the stand-in timing at three finger widths (about 50 minutes on 8 cores) | doc/runtime.rst |
| `python -m gainbridge.stage_merge measure NETLIST ...` | the four path resistances of a stage netlist at DC; `route` the gate routes, `compare` two figure tables | doc/layout.rst |
| `python tools/drive_currents.py RUN` | VDD's average and RMS current and the load's RMS current of one drive run, which size the power plates | doc/layout.rst |

The following targets regenerate committed files from sources outside the
build, and CI never runs them: `make reference-tables` (the load tables, from
the reference texts, which are not in the repository), `make current-limits`
(the current-density limits, from the kit's LEF), `make sizing-figure`,
`make primitive-pictures` and `make stage-pictures` (the documents' pictures). CI runs a three-point
form of the sizing proof in `make test`.

## 2 Sign-off

Sign-off is the machine's `signoff` command, which is required. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure
is on signoff/pending, which also lists every part of the plan that is not
built yet.

## 3 Tools

The following tools must be on PATH.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction and the specification rows |
| Magic, Netgen, KLayout | run by signoff for DRC, LVS and extraction |
| xschem 3.4 | netlists the cells and benches drawn in cells/ and benches/ (xschemrc) |
| ngspice | benches, the resistance decks and the measurement tests |
| Python 3.11 (`python3.11`) and GNU make | the package and the flow |
| rsync | `make lock-refresh` only |

The Python packages (numpy, scipy, matplotlib, pytest, klayout) come from PyPI
under their own names. The process kit is sky130A under $PDK_ROOT.
