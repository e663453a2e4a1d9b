PYTHON := .venv/bin/python
CONFIG ?= config/asap7.toml
# every process corner that `make` builds; the reports take CONFIG
CONFIGS ?= config/asap7.toml config/asap7_ff.toml config/asap7_ss.toml
VENV := .venv/installed

.PHONY: all build lib adder sample report kit-report kit-bias-report cells-report heldout-report adder-report screens-report test signoff bench-runner clean
all: lib adder

# the project's venv, from the pinned pyproject.toml
$(VENV): pyproject.toml
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# the process corners build at once, each on every core: a build's Python steps run on one
build: $(VENV)
	@pids=""; for config in $(CONFIGS); do \
	  ( start=$$(date +%s); $(PYTHON) -m fathom_leak.cli build --config $$config && \
	    echo "build $$config: $$(( $$(date +%s) - start )) s" ) & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

lib: build
	for config in $(CONFIGS); do $(PYTHON) -m fathom_leak.cli lib --config $$config || exit 1; done

# the adder mapped by Yosys onto each flavour's libraries, under build/adder/
adder: lib
	$(PYTHON) -m fathom_leak.cli adder --config $(CONFIG)

sample: lib
	for config in $(CONFIGS); do $(PYTHON) -m fathom_leak.cli sample --config $$config || exit 1; done

report: $(VENV)
	$(PYTHON) -m fathom_leak.cli report --config $(CONFIG)

cells-report: lib
	$(PYTHON) -m fathom_leak.cli cells-report --config $(CONFIG)

heldout-report: lib
	$(PYTHON) -m fathom_leak.cli heldout-report --config $(CONFIG)

adder-report: adder
	$(PYTHON) -m fathom_leak.cli adder-report --config $(CONFIG)

# the screen budget: every screen point of tt and ff, with the adder's direct runs there
screens-report: adder
	$(PYTHON) -m fathom_leak.cli screens-report

kit-report: $(VENV)
	$(PYTHON) -m fathom_leak.cli kit-report --config $(CONFIG)

# the libraries of all three corners against the kit's tables, and the runs that test each candidate cause
kit-bias-report: lib
	$(PYTHON) -m fathom_leak.cli kit-bias-report --config $(CONFIG)

test: $(VENV)
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

signoff: lib adder
	signoff run signoff/fathom-leak.toml

bench-runner: $(VENV)
	$(PYTHON) -m fathom_leak.cli bench-runner --config $(CONFIG)

clean:
	rm -rf build
