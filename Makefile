# saascan build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists lane lane_short test unit signoff crossings threshold-mismatch clock-mismatch kickback-all plots plots-signoff datasheet clean model-sim rtl-lint logic \
  logic-build layout flow flow-plot flow-synth

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Real-number lane model around the logic, one Verilator binary
MODEL_SOURCES := $(addprefix model/,model_parameters.sv random.sv transmitter.sv ctle.sv channel.sv \
  slicer.sv interpolator.sv deserialiser.sv saascan_lane_model.sv saascan_model_top.sv)
LOGIC_SOURCES ?= $(wildcard rtl/*.sv)

model-sim: build/model/saascan_model

# The model mixes longint cycle counts with int codes, so widths are not linted here
build/model/saascan_model: $(MODEL_SOURCES) model/cpu_time.cpp $(LOGIC_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing --assert -O3 -j 2 -MAKEFLAGS OPT_FAST=-O2 -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC \
	  --top-module saascan_model_top \
	  --Mdir build/model/obj -o ../saascan_model $(MODEL_SOURCES) $(LOGIC_SOURCES) model/cpu_time.cpp

# Logic: lint, benches around the stand-in lane and the model, Icarus reset test
RTL := $(wildcard rtl/*.sv)
LANE_MODEL := $(filter-out model/saascan_model_top.sv,$(MODEL_SOURCES))
BENCH_FLAGS := --binary --timing --timescale 1ps/1ps -Itb --build-jobs 2

rtl-lint:
	verilator --lint-only -Wall --top-module saascan_logic $(RTL)

build/logic/logic_tb: $(RTL) tb/bench_common.svh tb/lane_standin.sv tb/logic_tb.sv
	verilator $(BENCH_FLAGS) --top-module logic_tb -Mdir build/logic/standin -o ../logic_tb \
	  $(RTL) tb/lane_standin.sv tb/logic_tb.sv

build/logic/logic_model_tb: $(RTL) $(LANE_MODEL) tb/bench_common.svh tb/logic_model_tb.sv
	verilator $(BENCH_FLAGS) --assert -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC --top-module logic_model_tb \
	  -Mdir build/logic/model -o ../logic_model_tb $(LANE_MODEL) $(RTL) tb/logic_model_tb.sv

build/logic/reset_tb.vvp: $(RTL) tb/reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s reset_tb -o $@ $(RTL) tb/reset_tb.sv

# ee offset past the trim range, the calibration case that can't succeed
build/logic/params_stuck.txt: tests/cases/model_params_simple.txt
	@mkdir -p $(@D)
	sed 's/^slicer_ee_offset_mv .*/slicer_ee_offset_mv 80/' $< > $@
	@grep -q '^slicer_ee_offset_mv 80$$' $@ || { echo "no ee offset in $<"; rm -f $@; exit 1; }

logic-build: rtl-lint build/logic/logic_tb build/logic/logic_model_tb build/logic/reset_tb.vvp \
  build/logic/params_stuck.txt

logic:
	$(PYTHON) scripts/logic.py

# Logic through the kit's OpenROAD flow into build/flow, then slack at each corner
flow:
	$(PYTHON) scripts/flow.py

FLOW_GDS := build/flow/results/sky130hd/saascan_logic/base/6_final.gds

$(FLOW_GDS):
	$(PYTHON) scripts/flow.py

doc/plots/logic_routed.png: $(FLOW_GDS) scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py --width 640 $< $@

flow-plot: doc/plots/logic_routed.png

# Synthesis alone and each block's setup slack at the slow corner, for design work
# (SHOW="block ..." prints their worst paths); the flow bench gives the routed figures
FLOW_SYNTH := build/flow-synth/results/sky130hd/saascan_logic/base/1_2_yosys.v

$(FLOW_SYNTH): $(RTL) flow/config.mk flow/constraint.sdc
	@mkdir -p build/flow-synth
	cd build/flow-synth && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/build/flow-synth NUM_CORES=1 clean_synth synth > synth.log

flow-synth: $(FLOW_SYNTH)
	SYNTH_NETLIST=$< SAASCAN_SDC=$(CURDIR)/flow/constraint.sdc \
	  openroad -no_init -no_splash -exit flow/synth_slack.tcl | grep -v '^\[\(INFO\|WARNING\)'

lane: netlists
	signoff sim signoff/saascan.toml lane --corner tt

lane_short: netlists
	signoff sim signoff/saascan.toml lane_short --corner tt

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# CTLE layout from its Magic script
build/gds/ctle.gds: layout/ctle.tcl
	@mkdir -p $(@D) build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/ctle.log 2>&1 || { tail -20 build/layout/ctle.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/ctle.log; echo "magic wrote no $@"; exit 1; }

doc/plots/ctle_layout.png: build/gds/ctle.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

layout: build/gds/ctle.gds doc/plots/ctle_layout.png

signoff: netlists build/gds/ctle.gds
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# The unit tests run beside the sign-off, whose benches take nearly all of the time, with the model
# runner built first so that neither rebuilds it under the other; the target
# fails when either fails, and prints the tests' output after the sign-off's
test: netlists build/gds/ctle.gds model-sim
	@mkdir -p build
	@$(MAKE) --no-print-directory unit > build/unit.log 2>&1 & unit=$$!; \
	  $(MAKE) --no-print-directory signoff; signoff=$$?; \
	  wait $$unit; tests=$$?; echo "== unit tests"; cat build/unit.log; \
	  [ $$tests -eq 0 ] || echo "the unit tests failed (exit $$tests)"; \
	  [ $$signoff -eq 0 ] || echo "the sign-off failed (exit $$signoff)"; \
	  [ $$tests -eq 0 ] && [ $$signoff -eq 0 ]

# Short benches at crossed corners, outside CI; results in doc/notes/crossed-corners.md
crossings: netlists
	signoff run crossings/saascan_crossings.toml

# The grid's threshold half under ten fixed-seed mismatch samples at each corner, outside CI,
# on two cores (about four hours); every sample's figures follow the verdict, and the results
# are in doc/notes/threshold-mismatch.md
MISMATCH_OUT := build/signoff/saascan_threshold_mismatch

threshold-mismatch: netlists build/gds/ctle.gds
	@signoff run mismatch/saascan_threshold_mismatch.toml -j 2; status=$$?; \
	  grep -v '^row,' $(MISMATCH_OUT)/spec/values.csv | sort -t, -k2,2V -k1,1 | column -s, -t; exit $$status

# The clock path under ten fixed-seed mismatch samples at each corner, outside CI (30 runs of
# about 7 CPU minutes); every sample's figures follow the verdict, and its unmet rows stand in
# signoff/pending under clock_mismatch_ keys
CLOCK_MISMATCH_OUT := build/signoff/saascan_clock_mismatch

clock-mismatch: netlists
	@signoff run mismatch/saascan_clock_mismatch.toml; status=$$?; \
	  grep -v '^row,' $(CLOCK_MISMATCH_OUT)/spec/values.csv | sort -t, -k2,2V -k1,1 | column -s, -t; exit $$status

# The kickback bench on all four slicers at each corner, outside CI (CI runs it on de); each
# slicer's worst shift, roam and code are in build/signoff/saascan_kickback/spec/kickback/*/command.log
kickback-all: netlists build/gds/ctle.gds
	signoff run sweeps/saascan_kickback.toml

# Reads the tt runs of the model and lane benches (scripts/plots.py --help)
plots: netlists model-sim
	$(PYTHON) scripts/plots.py

# The eye at every corner and the model plots, from the whole sign-off run in build/signoff/saascan
plots-signoff: netlists model-sim
	$(PYTHON) scripts/plots.py --signoff build/signoff/saascan

# doc/datasheet.md and the README's results table, from the whole sign-off run in build/signoff
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff

clean:
	rm -rf build
