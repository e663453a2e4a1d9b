PYTHON := .venv/bin/python
CONFIG ?= config/asap7.toml
# every process corner that `make` builds; the reports take CONFIG
CONFIGS ?= config/asap7.toml config/asap7_ff.toml config/asap7_ss.toml
# the cells built and judged: library (every cell of the configuration) or sample (CI's fixed sample)
CELLS ?= $(or $(FATHOM_CELLS),library)
export FATHOM_CELLS := $(CELLS)
# the flavours that build and lib write (R,L: a comma list), every one of the configuration's if empty
FLAVOURS ?=
# where decks run: this machine, or the workers of a dask.distributed scheduler (tcp://HOST:PORT)
SCHEDULER ?= $(FATHOM_SCHEDULER)
export FATHOM_SCHEDULER := $(SCHEDULER)
VENV := .venv/installed

.PHONY: all build lib adder sample report kit-report kit-bias-report cells-report heldout-report adder-report screens-report library-cells library-report test signoff library-signoff bench-runner clean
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
	  ( start=$$(date +%s); $(PYTHON) -m fathom_leak.cli build --config $$config --flavours "$(FLAVOURS)" && \
	    echo "build $$config: $$(( $$(date +%s) - start )) s" ) & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

lib: build
	for config in $(CONFIGS); do $(PYTHON) -m fathom_leak.cli lib --config $$config --flavours "$(FLAVOURS)" || exit 1; done

# the adder mapped by Yosys onto each flavour's libraries, under build/adder/
adder: lib
	$(PYTHON) -m fathom_leak.cli adder --config $(CONFIG)

# the committed Liberty samples come from the fixed sample's libraries
sample:
	$(MAKE) lib CELLS=sample
	for config in $(CONFIGS); do FATHOM_CELLS=sample $(PYTHON) -m fathom_leak.cli sample --config $$config || exit 1; done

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

# the fixed sample's sign-off, as CI runs it
signoff:
	$(MAKE) lib adder CELLS=sample
	signoff run signoff/fathom-leak.toml

# the whole library and its sign-off, not part of CI: each one's wall and CPU time goes to
# build/library/times.tsv for the library report
library-signoff: $(VENV)
	mkdir -p build/library
	$(PYTHON) -m fathom_leak.cputime run make build/library/times.tsv -- $(MAKE) lib adder CELLS=library
	$(PYTHON) -m fathom_leak.cputime run signoff build/library/times.tsv -- signoff run signoff/fathom-leak-library.toml

# the whole library's cell list for its sign-off, from the kit's netlists
library-cells: $(VENV)
	$(PYTHON) -m fathom_leak.cli library-cells

library-report: $(VENV)
	$(PYTHON) -m fathom_leak.cli library-report --config $(CONFIG)

bench-runner: $(VENV)
	$(PYTHON) -m fathom_leak.cli bench-runner --config $(CONFIG)

clean:
	rm -rf build
