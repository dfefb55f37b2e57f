# ============================================================================
# Makefile     gainbridge build, sign-off and tests
# ============================================================================

PYTHON  ?= python3.11
SIGNOFF ?= signoff
VENV    := build/venv
PY      := $(VENV)/bin/python

CELLS   := switch_n switch_p
PARAMS  := cells/switches/params.toml
UNIT_FINGER := cells/switches/unit_finger.toml
LIBRARY := $(wildcard gainbridge/layout/*.py)
CELL_LIBRARY := $(filter-out gainbridge/layout/logic.py gainbridge/layout/bridge.py,$(LIBRARY))
GDS     := $(CELLS:%=build/gds/%.gds)
SPICE   := $(CELLS:%=build/spice/%.spice)

LOADS   := transducer_a transducer_b transducer_c small_1 small_2 small_3 small_4 small_5 small_6 \
           large_a large_b large_c large_d large_e large_f
TABLES  := $(addprefix tests/fixtures/,paper_tables_1_2.csv thesis_table_3_1.csv thesis_table_3_6.csv)

.PHONY: all layout logic-layouts bridge-layout schematics models signoff test standin standin-netlists standin-extraction-times lock-refresh \
        reference-tables sizing-extract sizing-figure proof clean

all: models $(UNIT_FINGER) signoff

# ---------------------------------------------------------------- python

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------- layouts and schematics

layout: $(GDS) $(SPICE)

build/gds/%.gds build/spice/%.spice &: layout/%.py $(PARAMS) $(CELL_LIBRARY) cells/current_limits.toml | $(VENV)/ready
	$(PY) layout/$*.py --params $(PARAMS) --gds build/gds/$*.gds --spice build/spice/$*.spice

# ---------------------------------------------------------------- xschem cells and benches

XSCHEM    ?= xschem
INTERFACE := input_stage level_shifter vlogic_detector interface
CONTROL   := gating delay_cell interlock driver_p driver_n bridge
DRAWN     := $(wildcard cells/*/*.sch cells/*/*.sym) xschemrc
BENCHES   := interface_ramp interface_shifter
STAGE_BENCHES := drive drive_b overlap standby sequencing end_of_burst brownout drive_from_rest
POINTS        := build/benches/point_a.inc build/benches/point_b.inc
NETLISTED := $(INTERFACE:%=build/spice/%.spice) $(CONTROL:%=build/spice/%.spice) $(BENCHES:%=build/benches/%.spice) \
             $(STAGE_BENCHES:%=build/benches/stage_%.spice)

# xschem exits 0 without a netlist when it cannot read a file, so the netlist
# is checked. It fails on a fresh HOME that has no .xschem folder.
define xschem_netlist
	mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory$(2)' -o $(@D) -N $(@F) $(1) > $@.out 2>&1 \
	    || { cat $@.out; exit 1; }
	grep -q '$(3)' $@ || { cat $@.out; echo "xschem wrote no netlist of $(1)"; rm -f $@; exit 1; }
endef

schematics: $(NETLISTED)

$(INTERFACE:%=build/spice/%.spice) $(CONTROL:%=build/spice/%.spice): build/spice/%.spice: $(DRAWN)
	$(call xschem_netlist,cells/$*/$*.sch,; set top_is_subckt 1,^\.subckt $* )

build/benches/interface_%.spice: benches/interface/%.sch $(DRAWN)
	$(call xschem_netlist,$<,,^xdut )

# The stage's benches include the class-DE point of the block's size, solved
# again whenever the finger counts or the loss model's inputs change.

build/benches/stage_%.spice: benches/stage/%.sch $(DRAWN) $(POINTS)
	$(call xschem_netlist,$<,,^xdut )

build/benches/point_%.inc: gainbridge/sizing/point.py $(PARAMS) $(UNIT_FINGER) cells/switches/sizing.toml | $(VENV)/ready
	$(PY) -m gainbridge.sizing.point --load $(shell echo $* | tr a-z A-Z) --out $@

# ---------------------------------------------------------------- control cell layouts

# Each control cell's layout is drawn from its xschem netlist, in the device
# order of cells/NAME/layout.toml where there is one, so a changed schematic
# redraws it.
LOGIC      := $(INTERFACE) $(filter-out bridge,$(CONTROL))
LOGIC_GDS  := $(LOGIC:%=build/gds/%.gds)
PLACEMENTS := $(wildcard cells/*/layout.toml)

logic-layouts: $(LOGIC_GDS)

$(LOGIC_GDS): build/gds/%.gds: build/spice/%.spice $(LIBRARY) $(PLACEMENTS) | $(VENV)/ready
	$(PY) -m gainbridge.layout.logic $* --netlist $< $(if $(wildcard cells/$*/layout.toml),--placement cells/$*/layout.toml) --gds $@

# ---------------------------------------------------------------- top layout and the merged stage

bridge-layout: build/gds/bridge.gds

build/gds/bridge.gds: $(LOGIC_GDS) $(GDS) $(LOGIC:%=build/spice/%.spice) cells/bridge/floorplan.toml $(LIBRARY) $(PLACEMENTS) \
                      | $(VENV)/ready
	$(PY) -m gainbridge.layout.bridge --gds $@

# The merged stage: each switch's fingers are one device, and every other
# device and wiring capacitor comes from Magic's extraction of the stage with
# every control net's mesh shorted. The path deck runs on the schematic and on
# Magic's full rc stage, and the difference goes back in series with the
# merged switches, as does the DC gate route from each driver. The merged
# stage must give every path and gate figure of the full rc stage back
# within 1%.
STAGE          := build/stage_merge
STAGE_MERGE    := $(PY) -m gainbridge.stage_merge
STAGE_SWITCHES := --schematic build/spice/bridge.spice --switch build/spice/switch_n.spice build/spice/switch_p.spice
STAGE_TOOLS    := gainbridge/stage_merge.py gainbridge/merge.py gainbridge/spice.py benches/stage_path_resistance.sp
STAGE_FIGURES  := --schematic-paths $(STAGE)/schematic_paths.toml --rc-paths $(STAGE)/rc_paths.toml \
                  --gates $(STAGE)/rc_gates.toml

build/extracted/bridge.spice: build/gds/bridge.gds build/spice/bridge.spice $(SPICE) signoff/full_rc.toml
	$(SIGNOFF) extract signoff/full_rc.toml bridge --to build/extracted --out build/signoff/full_rc_bridge

$(STAGE)/figures.ready: build/extracted/bridge.spice build/merged/ready $(STAGE_TOOLS) | $(VENV)/ready
	rm -rf $(STAGE) && mkdir -p $(STAGE)
	$(STAGE_MERGE) measure build/spice/bridge.spice build/spice/switch_n.spice build/spice/switch_p.spice \
	    --folder $(STAGE)/schematic --out $(STAGE)/schematic_paths.toml
	$(STAGE_MERGE) measure build/extracted/bridge.spice --folder $(STAGE)/rc --out $(STAGE)/rc_paths.toml
	$(STAGE_MERGE) route build/extracted/bridge.spice $(STAGE_SWITCHES) \
	    --cell-rc build/extracted/switch_n.spice build/extracted/switch_p.spice --cell-gate build/merged/rc_gate.toml \
	    --folder $(STAGE)/route --out $(STAGE)/rc_gates.toml
	touch $@

build/merged/bridge.spice: $(STAGE)/figures.ready | $(VENV)/ready
	$(STAGE_MERGE) merge --extracted build/extracted/bridge.spice $(STAGE_SWITCHES) --short-control $(STAGE_FIGURES) \
	    --out $(STAGE)/bridge.spice
	$(STAGE_MERGE) measure $(STAGE)/bridge.spice --folder $(STAGE)/merged --out $(STAGE)/merged_paths.toml
	$(STAGE_MERGE) route $(STAGE)/bridge.spice $(STAGE_SWITCHES) --folder $(STAGE)/merged_route --out $(STAGE)/merged_gates.toml
	$(STAGE_MERGE) compare $(STAGE)/rc_paths.toml $(STAGE)/merged_paths.toml --kind path
	$(STAGE_MERGE) compare $(STAGE)/rc_gates.toml $(STAGE)/merged_gates.toml --kind gate
	cp $(STAGE)/bridge.spice $@

# The faults remake the merged stage from Magic's capacitance-only extraction
# of the patched layout (signoff/stage_c.toml, the same devices and wiring
# capacitance as the full rc one) and the unpatched path and gate figures, which
# spares them the full rc extraction. A patch of the control path leaves those
# figures as they are. The halved switches add more resistance than the
# figures put back, so their efficiency reads high, and the fault is caught
# all the same.
.PHONY: stage-control

stage-control: build/gds/bridge.gds | $(VENV)/ready
	test -f $(STAGE)/figures.ready || { echo "stage-control: no path and gate figures in $(STAGE); make build/merged/bridge.spice first"; exit 1; }
	$(SIGNOFF) extract signoff/stage_c.toml bridge --to build/extracted_c --out build/signoff/stage_c
	$(STAGE_MERGE) merge --extracted build/extracted_c/bridge.spice $(STAGE_SWITCHES) --short-control $(STAGE_FIGURES) \
	    --out build/merged/bridge.spice

# ---------------------------------------------------------------- merged-finger netlists

# Fingers merged into one device per switch, in $(3), from the full rc netlists
# in $(1) and the schematics in $(2). The added path and gate resistances are
# measured on the full rc netlist, because merging shorts the metal mesh, and
# the merged netlist must give both back within 1%.
MERGE_TOOLS := gainbridge/merge.py gainbridge/resistance.py gainbridge/spice.py \
               benches/path_resistance.sp benches/gate_resistance.sp

define merge
	for kind in on gate; do \
	    $(PY) -m gainbridge.resistance measure --kind $$kind --corner tt --folder $(3)/runs/schematic_$$kind \
	        --out $(3)/schematic_$$kind.toml $(CELLS:%=$(2)/%.spice) || exit 1; \
	    $(PY) -m gainbridge.resistance measure --kind $$kind --corner tt --folder $(3)/runs/rc_$$kind \
	        --out $(3)/rc_$$kind.toml $(CELLS:%=$(1)/%.spice) || exit 1; \
	done
	for cell in $(CELLS); do \
	    half=$$($(PY) -m gainbridge.resistance added $$cell $(3)/schematic_on.toml $(3)/rc_on.toml --share 0.5) || exit 1; \
	    gate=$$($(PY) -m gainbridge.resistance added $$cell $(3)/schematic_gate.toml $(3)/rc_gate.toml --kind gate) || exit 1; \
	    $(PY) -m gainbridge.merge --cell $$cell --extracted $(1)/$$cell.spice --schematic $(2)/$$cell.spice \
	        --drain-ohm $$half --source-ohm $$half --gate-ohm $$gate --out $(3)/$$cell.spice || exit 1; \
	done
	for kind in on gate; do \
	    $(PY) -m gainbridge.resistance measure --kind $$kind --corner tt --folder $(3)/runs/merged_$$kind \
	        --out $(3)/merged_$$kind.toml $(CELLS:%=$(3)/%.spice) || exit 1; \
	    $(PY) -m gainbridge.resistance compare --kind $$kind $(3)/rc_$$kind.toml $(3)/merged_$$kind.toml --within 1 || exit 1; \
	done
endef

build/extracted/ready: $(GDS) $(SPICE) signoff/full_rc.toml
	$(SIGNOFF) extract signoff/full_rc.toml $(CELLS) --to $(@D) --out build/signoff/full_rc
	touch $@

build/merged/ready: build/extracted/ready $(MERGE_TOOLS) | $(VENV)/ready
	$(call merge,build/extracted,build/spice,build/merged)
	touch $@

# Share of each layer and of the port labels in the added path resistance,
# from Magic runs with one layer's resistance raised; not run by CI.
.PHONY: breakdown

breakdown: build/merged/ready | $(VENV)/ready
	$(PY) -m gainbridge.breakdown --folder build/breakdown --out build/breakdown/path.toml

# ---------------------------------------------------------------- load models

models: $(LOADS:%=models/%.spice)

$(LOADS:%=models/%.spice) &: $(TABLES) gainbridge/loads.py | $(VENV)/ready
	$(PY) -m gainbridge.loads models --fixtures tests/fixtures --out models

# ---------------------------------------------------------------- switch sizing

EXTRACTION  := gainbridge/sizing/extract.py gainbridge/spice.py gainbridge/layout/mos.py \
               benches/sizing/unit_nfet.sp benches/sizing/unit_pfet.sp benches/sizing/unit_finger.ctl

sizing-extract: $(UNIT_FINGER)

$(UNIT_FINGER): $(EXTRACTION) $(PARAMS) signoff/bridge.limits.toml | $(VENV)/ready
	$(PY) -m gainbridge.sizing.extract --limits signoff/bridge.limits.toml --params $(PARAMS) \
	    --folder build/sizing/extract --out $@

# The committed figure of doc/sizing.rst; CI does not redraw it.
sizing-figure: $(UNIT_FINGER) cells/switches/sizing.toml | $(VENV)/ready
	$(PY) tools/plot_sizing.py --out doc/figures/sizing_efficiency.png

# ---------------------------------------------------------------- sizing proof (not run by CI)

# A miss (exit 1) is reported and the target goes on; a run that cannot be
# judged (exit 2) stops it.
# The per-finger run takes the block's nfet count from the parameter file.
PROOF := build/proof
BLOCK_FINGERS = $(shell $(PY) -m gainbridge.sizing.inputs switch_n --params $(PARAMS))

proof: $(UNIT_FINGER) models | $(VENV)/ready
	test -n "$(BLOCK_FINGERS)" || { echo "proof: no finger count could be read from $(PARAMS)"; exit 1; }
	rm -rf $(PROOF) && mkdir -p $(PROOF)
	/usr/bin/time -o $(PROOF)/time.txt -f "%e s wall, %U s user, %S s system" sh -c '\
	    for load in A D F; do \
	        case $$load in A) more="--turn-on --per-finger $(BLOCK_FINGERS)";; *) more="";; esac; \
	        $(PY) -m gainbridge.sizing.proof --load $$load --block $$more --folder $(PROOF)/runs/$$load \
	            --csv $(PROOF)/$$load.csv > $(PROOF)/$$load.txt; status=$$?; \
	        [ $$status -le 1 ] || exit $$status; \
	    done'
	$(PY) tools/plot_proof.py $(PROOF)/A.csv $(PROOF)/D.csv $(PROOF)/F.csv --out doc/figures/proof_efficiency.png
	for load in A D F; do echo "== $$load"; cat $(PROOF)/$$load.txt; done > $(PROOF)/report.txt
	cat $(PROOF)/time.txt >> $(PROOF)/report.txt
	cat $(PROOF)/report.txt

# ---------------------------------------------------------------- geometry check

.PHONY: geometry current-limits

TECH_LEF := $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

signoff: geometry

geometry: layout build/gds/bridge.gds cells/geometry.toml cells/current_limits.toml | $(VENV)/ready
	$(PY) -m gainbridge.checks.geometry cells/geometry.toml

# Regenerates the committed limits from the kit's LEF; not part of all.
current-limits: | $(VENV)/ready
	$(PY) tools/current_limits.py --lef $(TECH_LEF) --out cells/current_limits.toml

# ---------------------------------------------------------------- sign-off

signoff: layout logic-layouts build/gds/bridge.gds build/merged/ready build/merged/bridge.spice models schematics | $(VENV)/ready
	$(SIGNOFF) run signoff/bridge.toml

# ---------------------------------------------------------------- primitive test cells

PRIMITIVES       := ring_p ring_n ring_collector mos_n mos_p
PRIMITIVE_PARAMS := cells/primitives/params.toml
PRIMITIVE_VIEWS  := $(PRIMITIVES:%=build/primitives/%.gds) $(PRIMITIVES:%=build/primitives/%.spice)

.PHONY: primitives primitives-signoff

all: primitives-signoff

# The geometry check reads the ring cells too, from cells/geometry.toml.
geometry: $(PRIMITIVE_VIEWS)

primitives: $(PRIMITIVE_VIEWS)

build/primitives/%.gds build/primitives/%.spice &: layout/primitives.py $(PRIMITIVE_PARAMS) $(LIBRARY) cells/current_limits.toml \
                                                 | $(VENV)/ready
	$(PY) layout/primitives.py $* --params $(PRIMITIVE_PARAMS) --gds build/primitives/$*.gds --spice build/primitives/$*.spice

primitives-signoff: $(PRIMITIVE_VIEWS)
	$(SIGNOFF) run signoff/primitives.toml

# Matched pairs and current mirrors. The narrower patterns win over the one
# above, because make takes the rule with the shortest stem.
ANALOG        := pair_n_interleaved pair_n_centroid pair_p_interleaved pair_p_centroid \
                 mirror_n_interleaved mirror_n_centroid mirror_p_interleaved mirror_p_centroid
ANALOG_PARAMS := cells/primitives/analog.toml
ANALOG_VIEWS  := $(ANALOG:%=build/primitives/%.gds) $(ANALOG:%=build/primitives/%.spice)

primitives geometry primitives-signoff: $(ANALOG_VIEWS)

build/primitives/pair_%.gds build/primitives/pair_%.spice &: layout/analog.py $(ANALOG_PARAMS) $(LIBRARY) | $(VENV)/ready
	$(PY) layout/analog.py pair_$* --params $(ANALOG_PARAMS) --gds build/primitives/pair_$*.gds --spice build/primitives/pair_$*.spice

build/primitives/mirror_%.gds build/primitives/mirror_%.spice &: layout/analog.py $(ANALOG_PARAMS) $(LIBRARY) | $(VENV)/ready
	$(PY) layout/analog.py mirror_$* --params $(ANALOG_PARAMS) --gds build/primitives/mirror_$*.gds --spice build/primitives/mirror_$*.spice

# MIM capacitor arrays
MIM        := mim_single mim_centroid
MIM_PARAMS := cells/primitives/mim.toml
MIM_VIEWS  := $(MIM:%=build/primitives/%.gds) $(MIM:%=build/primitives/%.spice)

primitives geometry primitives-signoff: $(MIM_VIEWS)

build/primitives/mim_%.gds build/primitives/mim_%.spice &: layout/mim.py $(MIM_PARAMS) $(LIBRARY) | $(VENV)/ready
	$(PY) layout/mim.py mim_$* --params $(MIM_PARAMS) --gds build/primitives/mim_$*.gds --spice build/primitives/mim_$*.spice

# Pictures of every primitive test cell for doc/primitives.rst; not part of all.
.PHONY: primitive-pictures

PICTURED := $(PRIMITIVES) $(ANALOG) $(MIM)

primitive-pictures: $(PICTURED:%=build/primitives/%.gds) tools/render_layout.py | $(VENV)/ready
	$(PY) tools/render_layout.py $(foreach cell,$(PICTURED),$(cell)=build/primitives/$(cell).gds) --out doc/figures

# Pictures of the top cell and two control cells for doc/layout.rst; not part of all.
.PHONY: stage-pictures

stage-pictures: build/gds/bridge.gds build/gds/level_shifter.gds build/gds/driver_p.gds tools/render_layout.py | $(VENV)/ready
	$(PY) tools/render_layout.py bridge=build/gds/bridge.gds level_shifter=build/gds/level_shifter.gds \
	    driver_p=build/gds/driver_p.gds --out doc/figures

# ---------------------------------------------------------------- tests

test: schematics layout logic-layouts | $(VENV)/ready
	$(PY) -m pytest -q

# ---------------------------------------------------------------- crossings (not run by CI)

# The interface benches at the process-temperature crossings that no corner
# reaches, and the ramp bench over its 40 samples at each, judged by the
# interface rows of signoff/bridge.toml. A sample outside a row fails it.
.PHONY: crossings

JOBS ?= $(shell nproc)

crossings: schematics | $(VENV)/ready
	$(PY) -m gainbridge.crossings --jobs $(JOBS) --folder build/crossings

# The stage's drive and overlap benches at the same crossings, plain, on the
# switch cells' schematic netlists and judged by the bridge rows.
.PHONY: crossings-stage

crossings-stage: schematics $(SPICE) | $(VENV)/ready
	$(PY) -m gainbridge.crossings --cell bridge --jobs $(JOBS) --folder build/crossings/bridge

# The drive bench started from rest and read over periods 53 to 60, against
# the preloaded window at tt, ss_hot and ff_cold. Its netlist is built with
# the other stage benches, but signoff holds no bench of it.
.PHONY: from-rest

from-rest: schematics $(SPICE) | $(VENV)/ready
	$(PY) -m gainbridge.from_rest --jobs $(JOBS) --folder build/from_rest

# The end-of-burst bench with EN's first phase moved, at the three corners:
# the mirror half of the period (0.5) and the sixteenths between the CI
# bench's eighths (0.0625, 0.5625). Each run's figures are kept by corner. A
# run that fails is kept with its log and the target goes on.
.PHONY: burst-phases

BURST_PHASES := build/burst_phases

burst-phases: schematics $(SPICE) | $(VENV)/ready
	rm -rf $(BURST_PHASES) && mkdir -p $(BURST_PHASES)
	for first in 0.5 0.0625 0.5625; do \
	    $(SIGNOFF) sim signoff/bridge.toml end_of_burst --schematic --at first_phase=$$first \
	        > $(BURST_PHASES)/first_$$first.txt 2>&1; \
	    echo "first_phase $$first: exit $$?" >> $(BURST_PHASES)/status.txt; \
	    for corner in tt ss_hot ff_cold; do \
	        mkdir -p $(BURST_PHASES)/$$first/$$corner; \
	        cp build/signoff/bridge.sim.end_of_burst/spec/end_of_burst/$${corner}_first_phase_$$first/*.log \
	            $(BURST_PHASES)/$$first/$$corner/ || true; \
	    done; \
	done
	cat $(BURST_PHASES)/status.txt

# ---------------------------------------------------------------- stage supply groups (not run by CI)

# The drive bench with the stage fed by supply group, at tt, ss_hot and
# ff_cold. The efficiency is summed from the groups, and the drivers and
# logic are set against the sizing model's chain and fixed terms.
.PHONY: stage-parts

stage-parts: schematics $(SPICE) | $(VENV)/ready
	$(PY) -m gainbridge.stage_parts --corner tt ss_hot ff_cold --folder build/stage_parts

# ---------------------------------------------------------------- stand-in timing (not run by CI)

STANDIN   := build/standin
WIDTHS    := w20 w40 w50
NETLISTS  := $(STANDIN)/netlists
STANDIN_RUNS := --variants w40 w20 w50 merged \
                --extra w40:drive:tt:sparse w40:from_rest:tt w40c:drive:ss_hot merged:from_rest:tt merged:drive:tt:sparse

$(STANDIN)/layout/%/ready: benches/standin/params_%.toml $(LIBRARY) | $(VENV)/ready
	for cell in $(CELLS); do \
	    $(PY) layout/$$cell.py --params $< --gds $(@D)/$$cell.gds --spice $(@D)/$$cell.spice || exit 1; \
	done
	touch $@

$(NETLISTS)/%/ready: $(STANDIN)/layout/%/ready signoff/full_rc.toml
	$(SIGNOFF) extract signoff/full_rc.toml $(CELLS) -D layouts=$(<D) -D schematics=$(<D) --to $(@D) --out $(STANDIN)/signoff/$*
	touch $@

$(NETLISTS)/w40c/ready: $(STANDIN)/layout/w40/ready benches/standin/switches_c.toml
	$(SIGNOFF) extract benches/standin/switches_c.toml $(CELLS) -D layouts=$(<D) --to $(@D) --out $(STANDIN)/signoff/w40c
	touch $@

.SECONDARY:

MERGED := $(NETLISTS)/merged

$(MERGED)/ready: $(NETLISTS)/w40/ready $(MERGE_TOOLS)
	$(call merge,$(NETLISTS)/w40,$(STANDIN)/layout/w40,$(MERGED))
	touch $@

standin-netlists: $(WIDTHS:%=$(NETLISTS)/%/ready) $(NETLISTS)/w40c/ready $(MERGED)/ready

standin: standin-netlists
	for width in $(WIDTHS); do \
	    for kind in on gate; do \
	        $(PY) -m gainbridge.resistance measure --kind $$kind --corner tt --folder $(STANDIN)/resistance/runs/$$width-$$kind \
	            --out $(STANDIN)/resistance/$$width-rc-$$kind.toml $(CELLS:%=$(NETLISTS)/$$width/%.spice) || exit 1; \
	        $(PY) -m gainbridge.resistance measure --kind $$kind --corner tt --folder $(STANDIN)/resistance/runs/$$width-schematic-$$kind \
	            --out $(STANDIN)/resistance/$$width-schematic-$$kind.toml $(CELLS:%=$(STANDIN)/layout/$$width/%.spice) || exit 1; \
	    done; \
	done
	$(PY) -m gainbridge.standin $(STANDIN_RUNS) --netlists $(NETLISTS) --out $(STANDIN)

# Run alone, so the wall time is not shared with other jobs.
standin-extraction-times: $(WIDTHS:%=$(STANDIN)/layout/%/ready)
	rm -f $(STANDIN)/extraction_times.txt
	for width in $(WIDTHS); do \
	    /usr/bin/time -a -o $(STANDIN)/extraction_times.txt -f "$$width %e s wall %U s user %S s system" \
	        $(SIGNOFF) extract signoff/full_rc.toml $(CELLS) -D layouts=$(STANDIN)/layout/$$width \
	        -D schematics=$(STANDIN)/layout/$$width --to $(STANDIN)/timed/$$width --out $(STANDIN)/timed/$$width/signoff || exit 1; \
	done
	cat $(STANDIN)/extraction_times.txt

# ---------------------------------------------------------------- upkeep

# Refreshes the locked specification from the shared lock; never run by CI.
lock-refresh:
	rsync -rl --exclude pending ../shared/lock/ .

# Regenerates the load fixtures from the reference texts; never run by CI.
REFERENCES ?= ../shared/references

reference-tables:
	$(PYTHON) tools/reference_tables.py --out tests/fixtures \
	    --paper $(REFERENCES)/integrated-full-bridge-class-de-ultrasound-driver.md \
	    --thesis $(REFERENCES)/optimum-switch-sizing-for-class-de-amplifier.md

clean:
	rm -rf build spec
