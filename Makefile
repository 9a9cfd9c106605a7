PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := lna_stage ptat_bias bias_mirror
NETLISTS := $(LEAVES:%=build/cells/%.spice)
PYTHON_BASE ?= python3.11

.PHONY: all netlist flat params setup sim check test clean

all: netlist params

# leaf netlists from the xschem sources
# xschem comments out its top cell's .subckt and .ends lines, so they are restored here.
netlist: $(NETLISTS) build/cells/lna_core.spice

# the drawn core's schematic: the three leaves under lna_core, without the estimated wire
# loads, which the extraction replaces
build/cells/lna_core.spice: spice/lna_core.sp $(NETLISTS)
	cat $^ | grep -v '^Cwire_' >$@

# the core flattened and renumbered as an extraction gives it, a stand-in for the command
# benches until the drawn core is extracted
flat: build/cells/lna_core.flat.spice

build/cells/lna_core.flat.spice: build/cells/lna_core.spice amrova/netlist.py
	.venv/bin/python -m amrova.netlist flatten $< lna_core $@

build/cells/%.spice: cells/%.sch Makefile
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $*.raw.spice $< >$(@D)/$*.xschem.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice >$@
	rm -f $(@D)/$*.raw.spice
	grep -q '^\.subckt $* ' $@
	! grep -n 'IS MISSING' $@

clean:
	rm -rf build

# project venv, outside HOME
.venv/.done: pyproject.toml
	$(PYTHON_BASE) -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

setup: .venv/.done

params: spice/amrova_params.sp

spice/amrova_params.sp: design/amrova.toml scripts/gen_params.py
	python3 scripts/gen_params.py design/amrova.toml $@

test: setup all
	.venv/bin/python -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# what CI runs: tests, then every configuration whole; the pending list is printed first
check: test
	@echo "pending (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

BENCHES := tran sp noise spread p1db startup loop margins

# the typical benches and the results table
sim: setup all
	@for bench in $(BENCHES); do signoff sim signoff/amrova.toml $$bench --corner tt --samples 0 || exit 1; done
	@for bench in $(BENCHES); do tail -n +3 build/signoff/amrova.sim.$$bench/spec/table.md; done
