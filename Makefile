SHELL := /bin/bash
SIGNOFF ?= signoff
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test layout model crossings sweeps clean

# the filter at tt, figures printed and the response plotted
sim: | $(VENV)/bin/python
	$(SIGNOFF) sim signoff/kawlpf.toml ac --corner tt
	@mkdir -p build/plots
	$(PYTHON) scripts/response.py build/signoff/kawlpf.sim.ac/spec/ac/tt/response.raw \
		--plot build/plots/response_tt.png

# what continuous integration runs: signoff on every configuration, then pytest
test: | $(VENV)/bin/python
	@mkdir -p build
	@status=0; \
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

# fdcfoa_core drawn from the netlists (about a second), its lvs schematic, the corestb guesses and its picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	$(KLAYOUT_PYTHON) layout/fdcfoa_core.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py

model crossings sweeps:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
