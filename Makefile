PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := opamp v2i vcmref bias csc swdrv otrim tia
LEAF_NETLISTS := $(LEAVES:%=build/xschem/komtrim_%.spice)

# xschem writes no parameter defaults on a top-level .subckt line
PARAMS_komtrim_csc := units=1
PARAMS_komtrim_opamp := scale=1

.PHONY: all setup schematics schematic-sources logic array model demo test signoff clean datasheet-plots

all: schematic-sources schematics logic array layout model

# v2i and otrim are typed by a script, and the committed files must be what it writes
schematic-sources:
	$(PYTHON) xschem/gen/regular.py --check

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

schematics: $(LEAF_NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	test -s $@ || { cat build/xschem/$*.log; exit 1; }
	$(if $(PARAMS_$*),sed -i 's/^\(\.subckt $* .*\)$$/\1 $(PARAMS_$*)/' $@)

clean:
	rm -rf build

SC_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic: build/logic/komtrim_logic.spice

build/logic/komtrim_logic.json: rtl/komtrim_logic.sv rtl/synth.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/logic/synth.log > /dev/null

build/logic/komtrim_logic.spice: build/logic/komtrim_logic.json tools/logic_spice.py
	$(PYTHON) tools/logic_spice.py $< $(SC_SPICE) $@ CLK RST_N D T B

.PHONY: logic-bench
logic-bench: logic
	$(PYTHON) -m komtrim.logicbench

# the logic through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	flow/run.sh build/flow

# the committed array netlist must be what its script writes
array: spice/gen_array.py spice/komtrim_array.spice
	@mkdir -p build/array
	cp spice/gen_array.py build/array/
	$(PYTHON) build/array/gen_array.py
	cmp build/array/komtrim_array.spice spice/komtrim_array.spice

model: build/model/komtrim.osdi

build/model/komtrim.osdi: model/komtrim.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

demo: setup all
	$(PYTHON) -m komtrim.demo

# doc/datasheet_*.png from the typical runs of dcsweep, step, loop and noise in a sign-off folder
DATASHEET_RUNS ?= build/signoff/komtrim/spec

datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUNS) doc

RUN_SIGNOFF = status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: all
	@$(RUN_SIGNOFF)

# the sign-off runs in this recipe, not through a second make, so the source checks run once
test: setup all
	$(PYTHON) -m pytest -q tests
	@$(RUN_SIGNOFF)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/komtrim_tia.gds

build/layout/komtrim_tia.gds: layout/komtrim_tia.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/komtrim_tia.tcl > komtrim_tia.log 2>&1
	test -s $@ || { tail -20 build/layout/komtrim_tia.log; exit 1; }

# crossings of the specification's ranges, run once outside CI
CROSSINGS := signoff/crossings/komtrim_crossings.toml
CROSSING_CORNERS := ss_cold_rhigh,ff_hot,ff_cold_rhigh,ss_cold_hivdd
CROSSING_SWEEPS ?=
CROSSING_RUN := --samples 0 -j 2

.PHONY: crossings
crossings: all
	signoff sim $(CROSSINGS) idd highstart trim --corner $(CROSSING_CORNERS) $(CROSSING_RUN) --out build/crossings/operating
	signoff sim $(CROSSINGS) loop vi_loop --corner $(CROSSING_CORNERS) $(CROSSING_RUN) --at gtrim=16 --at otrim=0 --out build/crossings/loops
	signoff sim $(CROSSINGS) startup --corner $(CROSSING_CORNERS) $(CROSSING_RUN) --at ramp_us=1 --out build/crossings/startup
	$(if $(CROSSING_SWEEPS),signoff sim $(CROSSINGS) dcsweep --corner $(CROSSING_SWEEPS) $(CROSSING_RUN) --at gtrim=16 --at otrim=0 --out build/crossings/dcsweep)

# long sweeps on the model, too long for CI; their results are committed under doc/
MODEL_FIT := build/model/fit
MODEL_PARAMETERS := $(MODEL_FIT)/spec/model_fit/tt/model_parameters.spice
SWEEP_JOBS ?= 2

.PHONY: model-sweeps
model-sweeps: all
	rm -rf $(MODEL_FIT)
	signoff sim signoff/komtrim.toml model_fit --corner tt --out $(MODEL_FIT)
	$(PYTHON) -m komtrim.modelsweep trim $(MODEL_PARAMETERS) doc/model_trim.md --jobs $(SWEEP_JOBS)
	$(PYTHON) -m komtrim.modelsweep linearity $(MODEL_PARAMETERS) doc/model_linearity.md --jobs $(SWEEP_JOBS)

# the trim bench's mismatch samples of a sign-off run, as a table
RUN ?= build/signoff/komtrim
RUN_NAME ?= the sign-off run in $(RUN)

.PHONY: trim-record
trim-record:
	$(PYTHON) tools/trim_record.py $(RUN) doc/trim_transistors.md "$(RUN_NAME)"

# the results tables of the README and the datasheet, from the sign-off folders of a run
SIGNOFF_BUILD ?= build/signoff

.PHONY: results-tables
results-tables:
	$(PYTHON) tools/results_table.py $(SIGNOFF_BUILD) README.md "## Results"
	$(PYTHON) tools/results_table.py $(SIGNOFF_BUILD) doc/datasheet.md "## Electrical characteristics"
