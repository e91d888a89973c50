# moodsm build, demo and tests

CELLS      := bias int1 int2 dacsw ladder comparator clkgen
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
SCHEMATICS := $(wildcard cells/*.sch cells/*.sym)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3
SHELL      := /bin/bash

.PHONY: all netlist logic demo test unit signoff clean

all: netlist logic model layout demo

# NETLISTS
netlist: $(NETLISTS)

# xschem needs $HOME/.xschem, and exits 0 when a symbol is missing
build/netlist/%.spice: cells/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist build/xschem-home/.xschem
	cd cells && HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/netlist) $*.sch > $(abspath build/netlist/$*.log) 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: unresolved symbol"; rm -f $@; exit 1; }

# LOGIC
# vlnggen names its library after a .v argument, so the source is linked under that name
logic: build/vl/dwa.so

build/vl/dwa.so: rtl/dwa.sv rtl/dwa_core.sv
	@rm -rf build/vl && mkdir -p build/vl
	ln -s ../../rtl/dwa.sv build/vl/dwa.v
	cd build/vl && ngspice vlnggen -- -Wall --top-module dwa dwa.v ../../rtl/dwa_core.sv > vlnggen.log 2>&1
	@test -s $@ || { tail -20 build/vl/vlnggen.log; echo "vlnggen built no library"; exit 1; }

# MODEL
# The delays are set from fclk at run time and never zero, hence --no-sched-zero-delay
MODEL_SOURCES := model/moodsm_model_pkg.sv model/moodsm_model.sv model/moodsm_model_top.sv rtl/dwa_core.sv

.PHONY: model
model: build/model/moodsm_model

build/model/moodsm_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -Wall -O3 -j 2 --no-sched-zero-delay --timescale 1ns/1ps \
	  --top-module moodsm_model_top -Mdir build/model/obj -o ../moodsm_model $(MODEL_SOURCES) \
	  > build/model/verilator.log 2>&1 || { grep -A4 '%' build/model/verilator.log; exit 1; }

# FLOW
# The kit's stock OpenROAD flow on the DWA logic; signoff's flow bench runs it again
.PHONY: flow
flow:
	bash flow/run.sh

# Model sweeps over the coefficient scaling, RC, quantizer thresholds and DAC delay (R6)
.PHONY: model-sweep
model-sweep: model
	$(PYTHON) model/sweep.py > doc/model_sweep.md

# LAYOUT
# magic stops a script at a Tcl error and still exits 0, so a stale GDS is removed first and a
# missing one fails
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot
layout: build/gds/int1.gds

build/gds/int1.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl < /dev/null > build/gds/int1.log 2>&1
	@test -s $@ || { tail -20 build/gds/int1.log; echo "magic wrote no GDS for int1"; exit 1; }

layout-plot: doc/img/int1_layout.png

doc/img/int1_layout.png: build/gds/int1.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@

# SWEEPS
# longer than CI; results are recorded in doc/

# The harmonics bench at tt, ss and ff, two ngspice runs a corner (doc/harmonics.md). harmonics-case
# then writes each corner's model parameters, transistor codes and circuit digest into
# tests/cases/harmonics_CORNER.json, which tests/test_model_agreement.py holds the model to and
# which CI checks against the circuit it signs off (tools/harmonics_cases.py).
HARMONICS_DIR ?= build/harmonics-run

.PHONY: harmonics-corners harmonics-case
harmonics-corners: netlist logic model layout
	@mkdir -p $(dir $(HARMONICS_DIR))
	signoff sim sweeps/harmonics.toml harmonics --corner tt,ss,ff -j 3 --out $(HARMONICS_DIR) \
	  > $(HARMONICS_DIR).log 2>&1; status=$$?; \
	  $(PYTHON) tools/spectrum_table.py $(HARMONICS_DIR) --bench harmonics; exit $$status

harmonics-case:
	$(PYTHON) tools/record_harmonics_case.py $(HARMONICS_DIR)

# The harmonics bench at tt with the selects' rising edges 25 ps late, and with a tighter solver,
# each in a folder of its own beside the harmonics-corners run (doc/harmonics.md)
.PHONY: harmonics-skew harmonics-tight
harmonics-skew harmonics-tight: harmonics-%: netlist logic model layout
	@mkdir -p build
	signoff sim sweeps/harmonics.toml harmonics_$* --corner tt -j 1 --out build/harmonics-$* \
	  > build/harmonics-$*.log 2>&1; status=$$?; \
	  $(PYTHON) tools/spectrum_table.py build/harmonics-$* --bench harmonics_$*; exit $$status

# A DAC cell variant with a known imbalance (VARIANT=tests/cases/NAME.patch) is built and run at tt
# in a copy of the tree outside the repository, and recorded as tests/cases/harmonics_variant_tt.json
# with the name of its patch. The model must follow it, since the variant makes the harmonic that
# the DAC edge charge in the model stands for. The variant is built to miss the harmonics row, so
# signoff sim's status is printed and not obeyed; the recording refuses a run that did not finish.
VARIANT_DIR ?= /tmp/moodsm-harmonics-variant

.PHONY: harmonics-variant
harmonics-variant:
	@test -n "$(VARIANT)" || { echo "give the cell variant as VARIANT=tests/cases/NAME.patch"; exit 1; }
	$(PYTHON) tools/record_harmonics_case.py --copy $(VARIANT) $(VARIANT_DIR)
	$(MAKE) -C $(VARIANT_DIR) netlist logic model layout
	cd $(VARIANT_DIR) && signoff sim sweeps/harmonics.toml harmonics --corner tt --out build/harmonics-run \
	  > build/harmonics-run.log 2>&1; echo "signoff sim exited with $$?"; grep "^row " build/harmonics-run.log || true
	$(PYTHON) tools/spectrum_table.py $(VARIANT_DIR)/build/harmonics-run --bench harmonics
	$(PYTHON) tools/record_harmonics_case.py --variant $(VARIANT) $(VARIANT_DIR)/build/harmonics-run

# Long transistor spectra at tt, ss and ff beside the model (doc/harmonics.md). The sweep goes on
# past a failed corner, and the table shows it.
SPECTRUM_DIR ?= build/spectrum

.PHONY: spectrum
spectrum: netlist logic model layout
	@mkdir -p $(dir $(SPECTRUM_DIR))
	signoff sim sweeps/harmonics.toml spectrum --corner tt,ss,ff -j 3 --out $(SPECTRUM_DIR) \
	  > $(SPECTRUM_DIR).log 2>&1; status=$$?; \
	  $(PYTHON) tools/spectrum_table.py $(SPECTRUM_DIR); exit $$status

.PHONY: cpu-compare
cpu-compare:
	bash tools/cpu_compare.sh

# Crossed corners (doc/crossed_corners.md): each block's shortest bench once at each crossing of
# sweeps/crossed.toml. Every run keeps its log and its spec/ folder under $(CROSSED_DIR), and the
# sweep goes on past a failed run, so that every failure is recorded.
CROSSED_DIR     ?= build/crossed
CROSSED_JOBS    ?= 2
CROSSED_CORNERS := sf_cold sf_hot fs_cold fs_hot ss_hot ff_lowvdd \
                   ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot
CROSSED_BENCHES := comparator ladder clkgen dacsw dac_edge startup stab1 stab2 noise kick
CROSSED_RUNS    := $(foreach bench,$(CROSSED_BENCHES),$(CROSSED_CORNERS:%=$(CROSSED_DIR)/$(bench).%.log))

.PHONY: crossed
crossed: netlist layout
	@rm -rf $(CROSSED_DIR) && mkdir -p $(CROSSED_DIR)
	@$(MAKE) --no-print-directory -k -j$(CROSSED_JOBS) $(CROSSED_RUNS); status=$$?; \
	  grep -h "^row \|: ngspice\|failed, see" $(CROSSED_DIR)/*.log; exit $$status

$(CROSSED_DIR)/%.log:
	signoff sim sweeps/crossed.toml $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
	  --out $(CROSSED_DIR)/$* > $@ 2>&1 || { echo "$*: failed, see $@"; exit 1; }

# DEMO
demo: netlist logic layout
	signoff sim signoff/moodsm.toml sine --corner tt

# TESTS
test: unit signoff

unit: model
	$(PYTHON) -m pytest -q tests

signoff: netlist logic model layout
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@set -o pipefail; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
	done
	@echo "== harmonics: the recorded transistor runs of make harmonics-corners and harmonics-variant beside the model's"
	$(PYTHON) tools/harmonics_cases.py build/signoff/moodsm/spec

clean:
	rm -rf build
