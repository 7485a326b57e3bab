# cistern-edge

CORNER ?= tt
CONFIG := signoff/mdll.toml
PYTHON ?= python3
JOBS ?= 3
BASELINE ?= build/signoff/mdll/spec/values.csv
BASELINE_LABEL ?= the last full sign-off run in build/signoff

.PHONY: all setup ci build test signoff pending ring ripple divider pump detector loop kappa model injection model-executable model-params logic bringup kappa-sweep loop-whole plots phase-noise crossings wireload clean flow ring-noise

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
ring ripple divider pump detector loop kappa model injection:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/sim_$@_$(CORNER)

# Every band of the kappa bench, and every ratio of the loop as the whole transistor loop, outside CI
kappa-sweep:
	KAPPA_BANDS=all signoff sim $(CONFIG) kappa --corner $(CORNER) --out build/sim_kappa_sweep_$(CORNER)

loop-whole:
	LOOP_WHOLE=all signoff sim $(CONFIG) loop --corner $(CORNER) --out build/sim_loop_whole_$(CORNER)

# Loop model executable, for runs by hand
model-executable:
	mkdir -p build/model
	verilator --binary -O2 -Wno-fatal -j 2 --top-module mdll_model -Mdir build/model -o Vmdll_model \
		$(sort $(wildcard model/*.sv)) $(sort $(wildcard rtl/*.sv))

# Loop model parameter files from the model bench's block runs at each corner
model-params:
	$(PYTHON) scripts/model_params.py tt ss ff

# Logic bench outside signoff
logic:
	$(PYTHON) benches/logic.py

# Bring-up bench outside signoff: the C driver through Verilator DPI
bringup:
	$(PYTHON) benches/bringup.py

plots:
	$(PYTHON) scripts/plots.py

# Phase noise by source at the worst corner, from the noise tables of make model at tt, ss and ff
NOISE_TABLES ?= $(foreach c,tt ss ff,build/sim_model_$(c)/spec/model/$(c)/noise_budget.csv)
phase-noise:
	$(PYTHON) scripts/phase_noise_plot.py $(NOISE_TABLES)

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) scripts/sweeps.py crossings --jobs $(JOBS)

# Every bench at tt, ss and ff with each net's wire load doubled, against the last full sign-off run
wireload:
	$(PYTHON) scripts/sweeps.py wireload --jobs $(JOBS) --baseline $(BASELINE) --baseline-label "$(BASELINE_LABEL)"

clean:
	rm -rf build

# Seeded noisy transient of the free ring at tt against the noise budget's white figure, outside CI
ring-noise:
	$(PYTHON) benches/ring_noise.py --out build/ring_noise_tt

# Flow bench outside signoff, in build/flow/run
flow:
	$(PYTHON) benches/flow.py
