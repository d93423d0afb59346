VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup cases layout extract run test pytest signoff crossings time-chain range-toggle sensitivity sndr-sweep datasheet clean

# SET-UP
$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib klayout docutils
	touch $@

setup: $(VENV)/done

# GENERATED INPUTS
cases: setup
	$(PYTHON) -m sendal.streams
	$(PYTHON) benches/make_taps.py
	$(PYTHON) circuits/make_array.py
	$(PYTHON) circuits/make_feedback.py
	$(PYTHON) flow/make_ctrl.py --play tests/cases/ctrl_play.inc

# LAYOUT
# The element array's GDS under build/layout and its picture in doc/
layout: setup
	$(PYTHON) layout/sendal_taps_array.py

# The array's extraction for the core and whole-chain benches, coupling split to ground
extract: layout
	signoff extract signoff/sendal_taps_array.toml
	$(PYTHON) layout/ground_coupling.py

# MAIN JOB
# The whole chain at typical, range A: gain error, bit errors and the edge run's skew
run: setup extract
	signoff sim signoff/sendal_taps.toml transfer --corner tt

# CPU time of one 2 us whole-chain transient, recorded in the README
time-chain: setup
	$(PYTHON) benches/time_chain.py

# Crossings of process, supply, temperature and passives, once outside sign-off
CROSSINGS := ss_cold_hv,ff_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot,ff_passive_high,ss_passive_low

crossings: setup extract
	signoff sim benches/crossings.toml loop levels startup noise edge --corner $(CROSSINGS)

# The whole chain with RANGE raised at a -3 dBFS peak, about 170 clocks at tt
range-toggle: setup extract
	signoff sim benches/outside.toml range_toggle --corner tt

# The edge run's skew against the threshold of every transistor in the tap's flop and
# drivers, each moved by its own mismatch sigma, at ss_cold
sensitivity: setup extract
	signoff sim benches/outside.toml sensitivity --corner ss_cold

# The model's SNDR from -80 to 0 dBFS, with the parameters of the model bench at the
# corner given (default ss_cold), from CI's run folders
SWEEP_CORNER ?= ss_cold
sndr-sweep: setup
	$(PYTHON) benches/sndr_sweep.py build/signoff/sendal_taps/spec/model/$(SWEEP_CORNER)

# The datasheet's plots, from CI's run folders
datasheet: setup
	$(PYTHON) doc/plots.py build/signoff/sendal_taps

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q

# Every configuration in signoff/, whole, after the layout is drawn
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup extract
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
