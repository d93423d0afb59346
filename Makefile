VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup cases run test pytest signoff time-chain clean

# SET-UP
$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib
	touch $@

setup: $(VENV)/done

# GENERATED INPUTS
cases: setup
	$(PYTHON) -m sendal.streams
	$(PYTHON) benches/make_taps.py
	$(PYTHON) circuits/make_array.py
	$(PYTHON) circuits/make_feedback.py

# MAIN JOB
# The whole chain at typical, range A: gain error, bit errors and the 1010 against 1100 difference
run: setup
	signoff sim signoff/sendal_taps.toml transfer --corner tt

# CPU time of one 2 us whole-chain transient, recorded in the README
time-chain: setup
	$(PYTHON) benches/time_chain.py

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q

signoff: setup
	signoff run signoff/sendal_taps.toml

test: pytest signoff

clean:
	rm -rf build
