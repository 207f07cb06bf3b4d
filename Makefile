# ------------------------------------------------------------------------------
# Makefile : Rathmo sense channel
# ------------------------------------------------------------------------------

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/rathmo.toml
BENCH   ?= ac
CORNER  ?= tt

# signoff runs the command benches with python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test pytest signoff sim demo gmid blocks crossings clean

all: test

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

demo: venv
	$(PYTHON) benches/demo.py

gmid: venv
	$(PYTHON) -m rathmo.gmid

blocks: venv
	$(PYTHON) benches/blocks/comparator_trip.py
	$(PYTHON) benches/blocks/bias_codes.py

crossings: venv
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build spec
