# cistern-edge

CORNER ?= tt
CONFIG := signoff/mdll.toml
PYTHON ?= python3

.PHONY: all setup ci build test signoff pending ring ripple divider pump detector loop kappa plots clean

all: build test

# Python packages that the tests, the loop bench and the plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest scipy matplotlib

# Full check, as CI runs it
ci: build test signoff pending

# Check that every circuit and the configuration load
build:
	@echo "== build: configuration and netlists"
	signoff validate $(CONFIG)
	$(PYTHON) scripts/check_netlists.py

test:
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff run $(CONFIG)"
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# One bench at one corner while designing
ring ripple divider pump detector loop kappa:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/sim_$@_$(CORNER)

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
