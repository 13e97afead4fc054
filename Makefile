SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export PDK := ihp-sg13g2
export TMPDIR := /tmp
export PYTHONPATH := $(CURDIR)/python

CONFIG := signoff/khutor_thermo.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists logic layout kit-rules convert test pytest signoff crossings record-dip clean

all: netlists logic layout

setup:
	bash scripts/setup.sh

# leaf schematics
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_netlist 1' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* (see $(@D)/$*.log)"; rm -f $@; exit 1; }

# conversion logic
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

logic: build/logic/sar_logic.spice build/logic/sar_logic_cosim.vvp

build/logic/sar_logic.spice: rtl/sar_logic.sv flow/synth_spice.tcl
	@mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -c flow/synth_spice.tcl

# iverilog reports every specify path of the kit models it skips, so its
# output goes to a log that is shown only on failure
build/logic/sar_logic_cosim.vvp: rtl/sar_logic_cosim.sv rtl/sar_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sar_logic_cosim -o $@ $^ \
	  -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v > $(@D)/iverilog.log 2>&1 \
	  || { cat $(@D)/iverilog.log; rm -f $@; exit 1; }

# array layout
# KLayout runs the script with its own Python, which holds the klayout module, so the build
# needs neither PYTHON_EXE nor a klayout package
layout: build/gds/sar_cdac.gds

build/gds/sar_cdac.gds: layout/sar_cdac.py
	@mkdir -p $(@D)
	klayout -b -r $< -rd output=$@ > $(@D)/sar_cdac.log 2>&1 || { cat $(@D)/sar_cdac.log; rm -f $@; exit 1; }

# own measurement of LU.b and the wide-line spacings; the kit's DRC deck stays the check
kit-rules: build/gds/sar_cdac.gds
	python3 layout/kit_rules.py $< --cell sar_cdac

# main job: one conversion at the typical corner
convert: setup all
	signoff sim $(CONFIG) convert --corner typical --at temp=27 --out build/convert | tee build/convert.log
	python3 -m khutor_trim.report build/convert.log

# tests
test: setup all pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/, whole
# At most 4 simulations at once: each conversion took 8% more CPU among 8 than alone, and CI
# is held to its CPU time, not its wall time.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup all
	@mkdir -p build
	signoff run benches/records/crossings.toml -v | tee build/crossings.log

# chained conversions across a supply dip, outside CI
record-dip: setup all
	@mkdir -p build
	signoff sim benches/records/logic.toml conversion_dip --corner typical --out build/record_dip | tee build/record_dip.log

clean:
	rm -rf build

# conversion logic through the stock OpenROAD flow, timed at the slow and fast corners
.PHONY: flow flow-plot

flow:
	tclsh flow/flow.tcl build/flow

flow-plot: flow
	klayout -b -r flow/layout_png.py -rd gds=build/flow/orfs/results/ihp-sg13g2/sar_logic/base/6_final.gds \
	  -rd output=doc/plots/sar_logic_layout.png -rd size=480 > build/flow/layout_png.log 2>&1 \
	  || { cat build/flow/layout_png.log; exit 1; }

# datasheet plots from the run folders of the last `signoff run` (or any given RUNS)
RUNS ?= build/signoff/khutor_thermo
.PHONY: plots
plots: layout
	python3 scripts/plots.py $(RUNS) doc/plots
	klayout -b -r flow/layout_png.py -rd gds=build/gds/sar_cdac.gds -rd output=doc/plots/array_layout.png \
	  -rd size=480 -rd layers=MIM,Vmim,Metal5,TopVia1,TopMetal1 > build/gds/array_png.log 2>&1 \
	  || { cat build/gds/array_png.log; exit 1; }

# model DNL over cap_cmim mismatch samples of the extracted array, outside CI
# A sample above the DNL row's limit makes signoff exit non-zero, so its status is ignored here
# and the record script fails instead on any sample that printed no figures.
ARRAY_MISMATCH_SAMPLES := 200
.PHONY: record-array-mismatch
record-array-mismatch: setup all
	-signoff sim $(CONFIG) linearity --corner typical --samples $(ARRAY_MISMATCH_SAMPLES) -j 2 \
	  --out build/array_mismatch > build/array_mismatch.log 2>&1
	tclsh benches/records/array_mismatch.tcl build/array_mismatch $(ARRAY_MISMATCH_SAMPLES) \
	  "make record-array-mismatch" > build/array-mismatch.md
	mv build/array-mismatch.md doc/records/array-mismatch.md
