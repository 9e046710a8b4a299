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

.PHONY: all views cotile venv test test-rust test-python signoff pending clean

all: views

cotile:
	$(CARGO) build --release --locked
	mkdir -p build/bin
	cp $(CARGO_TARGET_DIR)/release/cotile $(COTILE)

views: cotile
	$(COTILE) $(PRIMITIVES) --out build

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(VPY)

venv: $(VPY)

test: views venv test-rust test-python signoff pending

test-rust:
	$(CARGO) test --release --locked

test-python: $(VPY)
	$(VPY) -m pytest -q

# SIGNOFF OPEN exits 0 and SIGNOFF FAIL exits 1; only a last line of SIGNOFF PASS is signed off
signoff: views
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/quench_osc.toml

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
