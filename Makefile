# coewake build

# kit and tools, named before anything runs, since xschem fails silently without them
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds sky130A, for example export PDK_ROOT=/opt/pdk)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc),)
$(error $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc is missing; PDK_ROOT must hold the sky130A kit)
endif
$(foreach tool,xschem magic ngspice iverilog signoff,$(if $(shell command -v $(tool)),,$(error $(tool) is not on the PATH)))

CELLS := det_pair ota fbnet slicer reference
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)

.PHONY: all netlists

all: netlists layout extract frames rtl

# xschem needs its folder in HOME, and an in-memory undo buffer in batch runs
build/netlist/%.spice: schematic/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@

netlists: $(NETLISTS)

# drawn core: det_pair and ota from one Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/det_pair.gds build/layout/ota.gds
.PHONY: layout
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done

# drawn core extracted with merged devices, the netlist that the benches simulate
EXTRACTED := build/merged/det_pair.spice build/merged/ota.spice
.PHONY: extract
extract: $(EXTRACTED)

$(EXTRACTED) &: layout/extract.tcl scripts/merged_netlist.py $(LAYOUTS) build/netlist/det_pair.spice build/netlist/ota.spice
	@mkdir -p build/merged/magic
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > build/merged/magic/magic.log 2>&1 || (tail -20 build/merged/magic/magic.log; exit 1)
	for cell in det_pair ota; do $(PYTHON) scripts/merged_netlist.py $$cell build/merged/magic/$$cell.spice build/netlist/$$cell.spice build/merged/$$cell.spice || exit 1; done

# pictures of the drawn schematics and of the core for the design notes
PYTHON_EXE ?= $(PYTHON)
.PHONY: schematic-png layout-png
schematic-png:
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do $(PYTHON) scripts/schematic_png.py schematic/$$cell.sch doc/$${cell}_schematic.png $(XSCHEMRC) || exit 1; done

layout-png: $(LAYOUTS)
	$(PYTHON_EXE) scripts/layout_png.py doc/core_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $(LAYOUTS)

# frames and the node address for the whole-channel benches
FRAMES := wake near back_to_back false_wake twin_94
ADDRESSES := node_address false_wake_address twin_94_address
.PHONY: frames
frames: $(foreach frame,$(FRAMES),build/frames/$(frame).inc) $(foreach address,$(ADDRESSES),build/frames/$(address).inc)

build/frames/%.inc: tests/cases/frames/%.txt scripts/frame_pwl.py
	@mkdir -p build/frames
	$(PYTHON) scripts/frame_pwl.py frame $< $@ --name frame_$*

$(foreach address,$(ADDRESSES),build/frames/$(address).inc): build/frames/%.inc: tests/cases/%.txt scripts/frame_pwl.py
	@mkdir -p build/frames
	$(PYTHON) scripts/frame_pwl.py address $< $@

# correlator for d_cosim
.PHONY: rtl
rtl:
	$(MAKE) -C rtl

# gm/ID tables for the OTA's sizing, single-threaded ngspice runs
.PHONY: gmid
gmid:
	$(PYTHON) gmid/sweep.py -j 2

# main job: the whole channel on a matching frame at tt
.PHONY: wake
wake: all
	@echo "wake: the whole channel on transistors (det_pair and the OTA extracted) and the correlator's RTL,"
	@echo "wake: one matching frame at 60 mV peak at tt, about 7 CPU minutes with nothing printed until it ends"
	signoff sim signoff/coewake.toml wake --corner tt

# tests: measurement scripts and the model, then the whole sign-off of the drawn core and of the channel
.PHONY: test
test: all
	$(PYTHON) -m pytest -q tests/scripts tests/model
	status=0; for config in signoff/core.toml signoff/coewake.toml; do signoff run -v $$config || status=1; done; exit $$status

# carrier time steps: the wake step at about 17 points a cycle against about 40, at tt
.PHONY: ppc-check
ppc-check: all
	signoff sim signoff/coewake.toml wake --corner tt --out build/ppc/coarse
	rm -rf build/ppc/fine && cp -r build/ppc/coarse/spec/wake/tt build/ppc/fine
	cp build/ppc/coarse/spice/.spiceinit build/ppc/fine/
	sed -i 's/^\.option trtol=1$$/.option trtol=0.1/' build/ppc/fine/run.sp
	cd build/ppc/fine && ROOT=$(CURDIR) ngspice -b run.sp > run.log 2>&1
	$(PYTHON) scripts/ppc_check.py build/ppc/coarse/spec/wake/tt/run.log build/ppc/fine/run.log

# time-step settings: the cut benches against the earlier settings at tt and ss_cold, from copies
# of the same runs (wake, wake50, overload and 30 offset samples), recorded in doc/sweeps/step-check.txt
STEP_CHECK_JOBS ?= 4
.PHONY: step-check
step-check: all
	$(PYTHON) scripts/step_check.py -j $(STEP_CHECK_JOBS)

# sweeps that close the corners, outside CI; each records its figures in doc/sweeps/
SWEEP_JOBS ?= 2
SWEEP_NETLIST ?= extracted
PHASE_LEVELS ?= 60,50
# (offset-seeds: the offset bench on 800 mismatch runs outside CI's draw, SWEEP_JOBS cores for each set)
.PHONY: input-range phases back-to-back margins crossings fbnet-current offset-seeds limiter-sweep overload-levels
input-range phases back-to-back margins crossings fbnet-current offset-seeds limiter-sweep overload-levels: all
	$(PYTHON) scripts/sweep.py $@ -j $(SWEEP_JOBS) --netlist $(SWEEP_NETLIST) $(if $(filter phases,$@),--phase-levels $(PHASE_LEVELS))

# datasheet: curves from fresh runs (make datasheet), and the table from the last sign-off in
# build/signoff (make datasheet-table RUN="what made it")
DATASHEET_JOBS ?= 2
.PHONY: datasheet datasheet-table
datasheet: all layout-png
	$(PYTHON) scripts/datasheet.py curves -j $(DATASHEET_JOBS)
	$(PYTHON) scripts/datasheet.py model -j $(DATASHEET_JOBS)

datasheet-table:
	$(PYTHON) scripts/datasheet.py table --run "$(RUN)"

# correlator through the stock OpenROAD flow into build/flow, as the flow bench runs it
.PHONY: flow
flow:
	bash flow/run.sh

# behavioural model: the offset shares at tt, the datasheet's curve points
# and the replica ratio check against the offset bench, each through signoff sim
.PHONY: offset-shares model-curves offset-ratio-check
offset-shares model-curves: all
	signoff sim signoff/coewake.toml model --corner tt --out build/model/tt
	$(PYTHON) -m model.tables $(if $(filter offset-shares,$@),shares,curves) build/model/tt/spec/model/tt/command.log

# MODEL_LOG: a model run at tt to read rather than run again, such as the sign-off's own
offset-ratio-check: all
	$(PYTHON) -m model.ratio_check build/ratio-check $(MODEL_LOG)
