# cotile: `make` builds every view from source, `make test` runs every test and both sign-off runs.

CARGO ?= cargo
PYTHON ?= python3
SIGNOFF ?= signoff
VENV := .venv
VPY := $(VENV)/bin/python

# cargo's target folder stays outside the checkout, so a fault's copy of the project
# recompiles only the patched crate; each checkout keeps its own copy of the binary
export CARGO_TARGET_DIR ?= $(HOME)/.cache/cotile/target

COTILE := build/bin/cotile
PRIMITIVES := design/primitives.toml
DESIGN := design/quench_osc.toml

XSCHEM ?= xschem
PDK_ROOT ?= /opt/pdk
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_NETLIST := build/xschem/quench_osc.spice
XSCHEM_BLOCKS := qo_trim qo_cs qo_comp qo_reset qo_enable qo_gm
XSCHEM_PORTS := VDD VSS IREF VREF EN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] IBIAS VS
# xschem will not start without $HOME/.xschem, and CI may leave HOME unset
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/xschem/home)

.PHONY: all views primitives blocks cotile venv test test-rust test-python layout-check signoff crosscheck pending clean

all: views

# Fault copies of the project build into this same target folder, sometimes at once, and cargo's
# mtime check can take another copy's patched crate for this one's. So the crate is touched and
# built, and the binary copied out, under one lock on the folder.
cotile:
	mkdir -p $(CARGO_TARGET_DIR) build/bin
	flock $(CARGO_TARGET_DIR)/.cotile.lock sh -c 'touch src/lib.rs && $(CARGO) build --release --locked && cp $(CARGO_TARGET_DIR)/release/cotile $(COTILE)'

views: primitives blocks $(XSCHEM_NETLIST)

# the primitives' cells, which their own sign-off checks
primitives: cotile
	$(COTILE) $(PRIMITIVES) --out build

# the oscillator's block cells, drawn to the sizes of the design file
blocks: cotile
	$(COTILE) --blocks $(DESIGN) --out build

# xschem has been seen to exit with 10 after writing a good netlist, so the run is judged by
# the netlist it leaves: the top's ports, every block and a .ends for every .subckt
$(XSCHEM_NETLIST): $(wildcard xschem/*.sch xschem/*.sym)
	mkdir -p build/xschem "$(XSCHEM_HOME)/.xschem"
	rm -f $@
	HOME="$(XSCHEM_HOME)" PDK_ROOT="$(PDK_ROOT)" $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
		--tcl 'set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(CURDIR)/build/xschem -N quench_osc.spice xschem/quench_osc.sch \
		|| echo "xschem exited with $$?, checking its netlist"
	@test -s $@ || { echo "$@: xschem wrote no netlist"; exit 1; }
	@grep -qxF '.subckt quench_osc $(XSCHEM_PORTS)' $@ || \
		{ echo "$@: no line '.subckt quench_osc $(XSCHEM_PORTS)'"; rm -f $@; exit 1; }
	@for block in $(XSCHEM_BLOCKS); do \
		grep -q "^\.subckt $$block " $@ || { echo "$@: no subcircuit $$block, the netlist is truncated"; rm -f $@; exit 1; }; \
	done
	@test "$$(grep -c '^\.subckt ' $@)" = "$$(grep -c '^\.ends' $@)" && test "$$(grep -v '^ *$$' $@ | tail -n 1)" = ".ends" || \
		{ echo "$@: a .subckt without its .ends, the netlist is truncated"; rm -f $@; exit 1; }

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VPY)

venv: $(VPY)

test: views venv test-rust test-python layout-check signoff crosscheck pending

# a fault copy may have built its patched crate into the same target folder since, so the
# crate is touched first, as for the binary
test-rust:
	mkdir -p $(CARGO_TARGET_DIR)
	flock $(CARGO_TARGET_DIR)/.cotile.lock sh -c 'touch src/lib.rs && $(CARGO) test --release --locked'

test-python: $(VPY)
	$(VPY) -m pytest -q

# the layout check needs klayout, which only the EDA Python in PYTHON_EXE has
layout-check: views
	@test -n "$(PYTHON_EXE)" || { echo "layout-check: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) checks/layout_features.py --list $(PRIMITIVES) --gds build/gds
	$(PYTHON_EXE) checks/layout_features.py --cells checks/blocks.toml --gds build/gds

# SIGNOFF OPEN exits 0 and SIGNOFF FAIL exits 1; only a last line of SIGNOFF PASS is signed off
signoff: views
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/quench_osc.toml

# sign-off empties its run folders at each run, so what compares its figures runs after it
crosscheck: $(VPY)
	$(VPY) -m quench.crosscheck

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
