# ------------------------------------------------------------------------------
# Makefile : Rathmo sense channel
# ------------------------------------------------------------------------------

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/rathmo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/gds/bpf_section.gds
BENCH   ?= ac
CORNER  ?= tt
JOBS    ?= 2

# signoff runs the command benches with python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test pytest signoff sim gds png demo gmid blocks crossings trimproof detection clean

all: test

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest gdstk
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any failure fails the target
signoff: venv gds
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: $(GDS)

$(GDS): layout/bpf_section.py cells/bpf_section.spice cells/bpf_core.spice \
        cells/ota_in.spice cells/ota_int.spice cells/ota_fb.spice cells/cmfb.spice | venv
	$(PYTHON) layout/bpf_section.py

png: $(GDS)
	klayout -zz -rd gds=$(GDS) -rd png=doc/layout_bpf_section.png -r layout/render.py

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

demo: venv
	$(PYTHON) benches/demo.py

gmid: venv
	$(PYTHON) -m rathmo.gmid

blocks: venv gds
	$(PYTHON) benches/blocks/comparator_trip.py
	$(PYTHON) benches/blocks/bias_codes.py
	$(PYTHON) benches/blocks/trim_law.py --jobs $(JOBS)

crossings: venv
	$(PYTHON) benches/crossings.py

trimproof: venv gds
	$(PYTHON) benches/trimproof.py --jobs $(JOBS)

detection: venv
	$(PYTHON) benches/detection.py

clean:
	rm -rf build spec
