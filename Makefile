PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := lna_stage ptat_bias bias_mirror
MIXER_LEAVES := mixer_cb mixer_quad mixer_bias
NETLISTS := $(LEAVES:%=build/cells/%.spice)
PYTHON_BASE ?= python3.11

.PHONY: all netlist params model setup sim check test clean kit-rules layout layout-png crossings cubic \
	iip3 datasheet-runs plots extract ground-sweep

all: netlist layout params model

# leaf netlists from the xschem sources
# xschem comments out its top cell's .subckt and .ends lines, so they are restored here.
netlist: $(NETLISTS) build/cells/lna_core.spice $(MIXER_LEAVES:%=build/cells/%.spice)

# the drawn core's schematic: the three leaves under lna_core without the estimated wire
# loads, which the extraction replaces, flattened with the extraction's net names (x1/n
# becomes x1_n) so that a deck probes one node name on the schematic and on the drawn core
build/cells/lna_core.hier.spice: spice/lna_core.sp $(NETLISTS)
	cat $^ | grep -v '^Cwire_' >$@

build/cells/lna_core.spice: build/cells/lna_core.hier.spice amrova/netlist.py
	python3 -m amrova.netlist flatten $< lna_core $@

build/cells/%.spice: cells/%.sch Makefile
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $< >$(@D)/$*.xschem.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice >$@
	rm -f $(@D)/$*.raw.spice
	grep -q '^\.subckt $* ' $@
	! grep -n 'IS MISSING' $@

# the behavioural model, compiled for ngspice
model: build/model/amrova_lna.osdi

build/model/amrova_lna.osdi: model/amrova_lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model's cubic term, from the schematic's compression sweep at typical; the file is
# committed, so this runs only when the stage changes
cubic: setup all
	signoff sim signoff/amrova.toml p1db --corner tt --schematic --samples 0
	signoff sim signoff/amrova.toml sp --corner tt --schematic --samples 0
	.venv/bin/python model/fit_cubic.py build/signoff/amrova.sim.p1db/spec/p1db/tt \
		build/signoff/amrova.sim.sp/spec/sp/tt/sp_band.raw model/amrova_lna_cubic.toml

# two tones on the model at typical, outside CI; the record is written even when a check fails
MODEL_PARAMS := build/signoff/amrova.sim.model/spec/model/tt/model_params.toml

iip3: setup all
	signoff sim signoff/amrova.toml model --corner tt --samples 0
	.venv/bin/python scripts/iip3.py $(MODEL_PARAMS) doc/iip3.md

# the drawn core: kit PCells placed and wired by one script, written by Magic
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.py layout/pcell.py spice/lna_core.sp $(NETLISTS) build/cells/lna_core.spice
	python3 layout/lna_core.py

# the committed picture of the layout
layout-png: build/layout/lna_core.gds
	klayout -zz -r layout/render.py -rd gds=$< -rd png=doc/lna_core_layout.png

clean:
	rm -rf build

# project venv, outside HOME
.venv/.done: pyproject.toml
	$(PYTHON_BASE) -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

setup: .venv/.done

# the drawn core; the strap is measured from its shapes. Left empty, the generator keeps the
# planned strap bar of design/amrova.toml.
LAYOUT := build/layout/lna_core.gds
STRAP := $(if $(LAYOUT),build/layout/strap.toml)

params: spice/amrova_params.sp

spice/amrova_params.sp: design/amrova.toml scripts/gen_params.py $(STRAP)
	python3 scripts/gen_params.py design/amrova.toml $@ $(if $(STRAP),--strap $(STRAP))

build/layout/strap.toml: $(LAYOUT) scripts/strap_inductance.py scripts/gds_file.py scripts/gen_params.py design/amrova.toml .venv/.done
	.venv/bin/python scripts/strap_inductance.py $< $@

# the project's own LU.b and wide-metal spacing measurement; fails on a missing GDS
kit-rules: .venv/.done $(LAYOUT)
	.venv/bin/python scripts/kit_rules.py build/layout/lna_core.gds

# the drawn core as Magic extracts it, for the tests that read the extracted netlist
extract: build/extracted/lna_core.spice

build/extracted/lna_core.spice: $(LAYOUT) build/cells/lna_core.spice signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core

test: setup all extract
	.venv/bin/python -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# what CI runs: tests, then every configuration whole; the pending list is printed first
check: test kit-rules
	@echo "pending (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the four crossings, outside CI
crossings: setup all
	signoff run signoff/crossings/all.toml --only spec

BENCHES := tran sp noise spread p1db startup loop margins model

# the typical benches and the results table
sim: setup all
	@for bench in $(BENCHES); do signoff sim signoff/amrova.toml $$bench --corner tt --samples 0 || exit 1; done
	@for bench in $(BENCHES); do tail -n +3 build/signoff/amrova.sim.$$bench/spec/table.md; done

# the datasheet's curves, outside CI: each run in its own folder under build/datasheet,
# named BENCH-CORNER; the command bench and the plots import this tree's amrova
DATASHEET := signoff/datasheet/sweeps.toml
DATASHEET_RUNS := build/datasheet
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

datasheet-runs: setup all
	@for corner in $(CORNERS); do for bench in sp nf_sweep; do \
	  PYTHONPATH=. signoff sim $(DATASHEET) $$bench --corner $$corner --out $(DATASHEET_RUNS)/$$bench-$$corner || exit 1; \
	done; done
	PYTHONPATH=. signoff sim $(DATASHEET) le_error --corner tt --out $(DATASHEET_RUNS)/le_error-tt
	PYTHONPATH=. signoff sim $(DATASHEET) coil_q --corner tt --out $(DATASHEET_RUNS)/coil_q-tt
	PYTHONPATH=. signoff sim $(DATASHEET) p1db --corner tt --schematic --out $(DATASHEET_RUNS)/p1db-tt-schematic
	PYTHONPATH=. signoff sim $(DATASHEET) p1db --corner tt --out $(DATASHEET_RUNS)/p1db-tt

plots:
	PYTHONPATH=. .venv/bin/python scripts/plots.py $(DATASHEET_RUNS) doc

# the package benches from 0 to 500 pH of ground at the five corners, outside CI; the runs go
# to build/ground_sweep and the record to doc/ground_inductance.md
ground-sweep: setup all
	OMP_NUM_THREADS=1 .venv/bin/python scripts/ground_sweep.py doc/ground_inductance.md
