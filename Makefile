# krebb build and runs
SHELL := /bin/bash
BUILD := build
CTRL_LIB := $(BUILD)/ctrl/krebb_ctrl_cosim.so
RTL := rtl/krebb_ctrl.sv rtl/krebb_ctrl_cosim.v

VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python

.PHONY: all ctrl ctrl-flow loop test signoff early crossings plot plot-wells plot-balance schematic-run datasheet-table \
  use-limits lint venv clean layout layout-picture

all: ctrl

# Controller as a Verilator library for d_cosim
ctrl: $(CTRL_LIB)

$(CTRL_LIB): $(RTL)
	rm -rf $(BUILD)/ctrl && mkdir -p $(BUILD)/ctrl
	cd $(BUILD)/ctrl && ngspice vlnggen -- -Wall -Wno-fatal --top-module krebb_ctrl_cosim \
	  ../../rtl/krebb_ctrl_cosim.v ../../rtl/krebb_ctrl.sv > vlnggen.log 2>&1 \
	  || { tail -n 40 vlnggen.log; exit 1; }
	test -f $@ || { tail -n 40 $(BUILD)/ctrl/vlnggen.log; exit 1; }

lint:
	verilator --lint-only -Wall -sv --top-module krebb_ctrl_cosim $(RTL)

# Controller through the OpenROAD flow on sky130hd, with its timing and power
ctrl-flow:
	flow/ctrl_flow.sh $(BUILD)/ctrl_flow

# krebb_core drawn by Magic on the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout/krebb_core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/krebb_core.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/krebb_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
	  || { tail -n 40 $(BUILD)/layout/magic.log; exit 1; }
	test -f $@ || { tail -n 40 $(BUILD)/layout/magic.log; exit 1; }

# Floorplan picture for the documents
layout-picture: $(LAYOUT)
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT) -rd png=doc/krebb_core_layout.png

# The loop at typical
loop: ctrl layout
	signoff sim signoff/krebb.toml loop --corner tt

# Every configuration in signoff/
signoff: ctrl layout venv
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/corners.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Python 3.11 with the packages our measurement code imports
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Early block figures over the corners (outside CI), recorded in doc/early_figures.md
early: ctrl layout venv
	$(PYTHON) tools/early_figures.py early --output doc/early_figures.md

# Each block's shortest bench at the crossings of tools/crossings.toml (outside CI), recorded in
# doc/crossings.md; BENCHES="wdrv replica" runs some of them
BENCHES ?= replica monitor bias ref wdrv
crossings: ctrl layout venv
	$(PYTHON) tools/early_figures.py crossings --benches $(BENCHES) --output doc/crossings.md

# Loop plot from the last `make loop`, or from another run's cycles with LOOP_CYCLES=...
LOOP_CYCLES ?= $(BUILD)/signoff/krebb.sim.loop/spec/loop/tt/loop_cycles.txt
plot: venv
	$(VENV)/bin/pip install -q -r requirements-plot.txt
	$(PYTHON) tools/plot_loop.py $(LOOP_CYCLES) --output doc/loop_tt.png

# Datasheet curves from the last `make signoff` (or CI) run folders
SIGNOFF_RUN ?= $(BUILD)/signoff
plot-wells: venv
	$(VENV)/bin/pip install -q -r requirements-plot.txt
	$(PYTHON) tools/plot_datasheet.py wells --loop $(SIGNOFF_RUN)/krebb/spec/loop --output doc/locked_wells.png

plot-balance: venv
	$(VENV)/bin/pip install -q -r requirements-plot.txt
	$(PYTHON) tools/plot_datasheet.py balance --balance $(SIGNOFF_RUN)/krebb_core/spec/balance --output doc/balance_histogram.png

# The benches that hold krebb_core, on its schematic, for the datasheet's side-by-side table
schematic-run: ctrl venv
	signoff sim signoff/krebb.toml loop balance model --schematic -j 2 --out $(SIGNOFF_RUN)/schematic
	signoff sim signoff/krebb.toml monitor bias --schematic -j 2 --out $(SIGNOFF_RUN)/schematic_blocks

datasheet-table: venv
	$(PYTHON) tools/datasheet_table.py \
	  --drawn $(SIGNOFF_RUN)/krebb/spec/values.csv $(SIGNOFF_RUN)/krebb_core/spec/values.csv \
	  --schematic $(SIGNOFF_RUN)/schematic/spec/values.csv $(SIGNOFF_RUN)/schematic_blocks/spec/values.csv \
	  --model $(SIGNOFF_RUN)/krebb/spec/model --document doc/datasheet.md

# EN toggled, an unreachable capture edge and LAUNCH lost, at tt (outside CI), and its plot
use-limits: ctrl layout venv
	signoff sim tools/records.toml use_limits --corner tt -j 1 --out $(BUILD)/signoff/use_limits
	$(VENV)/bin/pip install -q -r requirements-plot.txt
	$(PYTHON) tools/plot_loop.py $(BUILD)/signoff/use_limits/spec/use_limits/tt/loop_cycles.txt \
	  --title "Limits of use at tt, extracted krebb_core" \
	  --output doc/use_limits_tt.png
# Loop model records (outside CI), each from model_curves runs of tools/records.toml in
# build/records/model; MODEL_REUSE=1 reads the curves of earlier runs there instead of simulating
MODEL_RUNS := $(BUILD)/records/model
MODEL_FLAGS = --runs $(MODEL_RUNS) $(if $(MODEL_REUSE),--reuse)
MODEL_NOTE = $(if $(MODEL_REUSE), MODEL_REUSE=1)
RAMP_CORNERS ?= tt
LOOP_RUN ?=

model-budget: layout venv
	$(PYTHON) tools/model_records.py $(MODEL_FLAGS) --command "make model-budget$(MODEL_NOTE)" budget

model-ramp: layout venv
	$(VENV)/bin/pip install -q -r requirements-plot.txt
	$(PYTHON) tools/model_records.py $(MODEL_FLAGS) --command "make model-ramp$(MODEL_NOTE) RAMP_CORNERS='$(RAMP_CORNERS)'" \
	  ramp --corners $(RAMP_CORNERS)

# Capture sweep, balance point against temperature, noise and datasheet curves at tt; LOOP_RUN names a
# sign-off run's loop folder (build/signoff/krebb/spec/loop) for the transistor points
model-records: layout venv
	$(VENV)/bin/pip install -q -r requirements-plot.txt
	$(PYTHON) tools/model_records.py $(MODEL_FLAGS) --command "make model-records$(MODEL_NOTE)$(if $(LOOP_RUN), LOOP_RUN=$(LOOP_RUN))" \
	  records $(if $(LOOP_RUN),--loop $(LOOP_RUN))

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
