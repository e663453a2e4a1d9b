# fathom-leak: thin steps; the work is in fathom_leak/ and decks/.
#   make            build the libraries of config/asap7.toml (stacks, fits, capacitances, Liberty)
#   make test       the tests
#   make report     reports/devices.md and its plots (device sweeps, extraction, predictor, regression)
#   make cells-report reports/cells.md: extreme states per cell and corner, stack shares, IDDQ
#   make kit-report reports/kit.md: the built tt 25 C 0.7 V libraries against the kit's NLDM tables
#   make signoff    signoff run signoff/fathom-leak.toml
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIG ?= config/asap7.toml

.PHONY: all build lib sample report kit-report cells-report test signoff clean
all: lib

build:
	$(PYTHON) -m fathom_leak.cli build --config $(CONFIG)

lib: build
	$(PYTHON) -m fathom_leak.cli lib --config $(CONFIG)

sample: lib
	$(PYTHON) -m fathom_leak.cli sample --config $(CONFIG)

report:
	$(PYTHON) -m fathom_leak.cli report --config $(CONFIG)

cells-report: lib
	$(PYTHON) -m fathom_leak.cli cells-report --config $(CONFIG)

kit-report:
	$(PYTHON) -m fathom_leak.cli kit-report --config $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

signoff: lib
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run signoff/fathom-leak.toml

clean:
	rm -rf build
