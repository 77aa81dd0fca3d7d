SHELL := /bin/bash
SIGNOFF ?= signoff
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test layout rules plots model supply crossings states sweeps clean

# the filter at tt, figures printed and the response plotted
sim: layout | $(VENV)/bin/python
	$(SIGNOFF) sim signoff/kawlpf.toml ac --corner tt
	@mkdir -p build/plots
	$(PYTHON) scripts/response.py build/signoff/kawlpf.sim.ac/spec/ac/tt/response.raw \
		--plot build/plots/response_tt.png

# what continuous integration runs: the drawn core, our own rule checks on it, signoff on every
# configuration, then pytest
test: layout | $(VENV)/bin/python
	@mkdir -p build
	@status=0; \
	$(PYTHON) layout/rules.py build/gds/fdcfoa_core.gds || status=1; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; \
	for config in $(CONFIGS); do \
		echo "$$config: $$(tail -n 1 build/$$(basename $$config .toml).signoff.log)"; \
	done; \
	exit $$status

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt

# fixed-supply transients from the bias cell's start to 3.6 v at each corner, as built and with
# the supply threshold taken out, logs in build/supply
SUPPLIES := 1.5,1.6,1.7,1.8,1.9,2.0,2.1,2.2,2.3,2.4,2.5,2.6,2.7,2.8,2.9,3.0,3.1,3.2,3.3,3.4,3.5,3.6
CORNERS := tt slow_hot slow_cold fast_cold
supply: | $(VENV)/bin/python
	@mkdir -p build/supply
	@set -o pipefail; for corner in $(CORNERS); do \
		$(SIGNOFF) sim benches/supply.toml supply --corner $$corner --at vdd=$(SUPPLIES) \
			2>&1 | tee build/supply/$$corner.log || exit 1; \
		cp build/signoff/supply.sim.supply/spec/values.csv build/supply/$$corner.csv; \
		$(SIGNOFF) sim benches/band.toml supply_band --corner $$corner --at vdd=$(SUPPLIES) \
			2>&1 | tee build/supply/band_$$corner.log || exit 1; \
		cp build/signoff/band.sim.supply_band/spec/values.csv build/supply/band_$$corner.csv; \
	done

# each block's shortest benches once at the crossings outside the four corners, logs in
# build/crossings; every run is made, and the target fails if any row misses or gives no figure
CROSSINGS := ss_cold_3v6 ff_hot_2v7 ss_bcs ff_wcs
CROSSING_BENCHES := ac fdbcm fdbstep stb iq noise
crossings: layout | $(VENV)/bin/python
	@mkdir -p build/crossings
	@set -o pipefail; status=0; for bench in $(CROSSING_BENCHES); do \
		for corner in $(CROSSINGS); do \
			$(SIGNOFF) sim benches/sweeps.toml $$bench --corner $$corner \
				2>&1 | tee build/crossings/$$bench.$$corner.log || status=1; \
		done; \
	done; \
	grep -h "^row" build/crossings/*.log; exit $$status

# the short testbenches from forced states at each corner, outside continuous integration, logs
# and ngspice's own logs in build/states; every run is made, and the target fails if a command does
STATES := zsweep deadstart windup
states: layout
	@mkdir -p build/states
	@set -o pipefail; status=0; for bench in $(STATES); do \
		for corner in $(CORNERS); do \
			$(SIGNOFF) sim benches/states.toml $$bench --corner $$corner \
				2>&1 | tee build/states/$$bench.$$corner.log || status=1; \
			cp build/signoff/states.sim.$$bench/spec/$$bench/$$corner/run.log \
				build/states/$$bench.$$corner.run.log || status=1; \
		done; \
	done; exit $$status

# fdcfoa_core drawn from the netlists, with its lvs schematic and the corestb guesses
layout: | $(VENV)/bin/python
	$(PYTHON) layout/fdcfoa_core.py

# our own measure of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/fdcfoa_core.gds

# the picture of the layout in doc/plots
plots: layout
	$(PYTHON) layout/plot_layout.py

model sweeps:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
