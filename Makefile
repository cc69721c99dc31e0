# =============================================================================
# Makefile -- build, test and sign-off targets of lenmodo
# =============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1

CONFIG  := signoff/lenmodo.toml

.PHONY: all setup channel replica layout test lane lane-quadrature model logic driver flow fext-sweep check signoff-check clean

all: check

# Python environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# channel ladders, rebuilt beside the committed copies
channel: setup
	$(PYTHON) -m lenmodo.channel --out build/channel

# forwarded-clock launch, rebuilt beside the committed copy
replica: setup
	$(PYTHON) -m lenmodo.replica --out build/replica

# tx_driver drawn in Magic, with its strap resistance for the decks, and its
# extraction with parallel fingers merged, which the lane benches simulate
layout: setup
	$(PYTHON) -m lenmodo.layout --out build/layout
	signoff extract signoff/tx_driver.toml tx_driver
	$(PYTHON) -m lenmodo.extraction build/extracted/tx_driver.spice build/layout/tx_driver_merged.spice

# unit tests of the product code
test: setup
	$(PYTHON) -m pytest -q tests

# lane30 at the typical corner
lane: layout
	signoff sim $(CONFIG) lane30 --corner tt

# lane30 at tt with one wire on its quadrature clock at CROSSING's code and its
# partner toggling, timing the quadrature instant against the partner's crossing
# (outside CI, about 15 CPU minutes). signoff exits non-zero on this run, which
# prints no row's figure, so the results file is what it must leave.
lane-quadrature: layout
	rm -f build/lane-quadrature/spec/lane30/tt/quadrature_offset.txt
	-LENMODO_LANE_QUADRATURE=1 signoff sim $(CONFIG) lane30 --corner tt --out build/lane-quadrature
	cat build/lane-quadrature/spec/lane30/tt/quadrature_offset.txt

# model bench at the typical corner (block characterisation and model, no lane)
model: layout
	signoff sim $(CONFIG) model --corner tt

# the drawn driver: design rules, layout against schematic, extraction, its own row
driver: layout
	signoff run signoff/tx_driver.toml

# closed-loop logic bench, reset test and synthesis of both sequencer halves
logic: setup
	signoff sim $(CONFIG) logic --corner tt
	signoff sim $(CONFIG) reset --corner tt
	signoff sim $(CONFIG) synth --corner tt

# OpenROAD flow of both sequencer halves (outside CI, several CPU hours)
flow: setup
	$(PYTHON) -m lenmodo.flowbench --out build/flow

# fext bench over all 32 codes at tt, ss and ff, held against the model's FEXT
# against code, and the plot of both (outside CI, about two CPU hours).
# signoff exits non-zero on a sweep, which prints no row's figure, so the results
# file that the bench writes once every code has run is what each corner must leave.
fext-sweep: layout
	for corner in tt ss ff; do \
	    LENMODO_FEXT_SWEEP=fext_sweep.csv signoff sim $(CONFIG) fext --corner $$corner \
	        --out build/fext-sweep/$$corner; \
	    test -f build/fext-sweep/$$corner/spec/fext/$$corner/fext_sweep.csv || exit 1; \
	done
	$(PYTHON) -m lenmodo.fext --compare $(foreach c,tt ss ff,build/fext-sweep/$(c)/spec/fext/$(c)/fext_sweep.csv)
	$(PYTHON) -m lenmodo.fext --plot $(foreach c,tt ss ff,build/fext-sweep/$(c)/spec/fext/$(c)/fext_sweep.csv) \
	    --output doc/fext_vs_code.png

# everything CI runs, with the CPU minutes of all of it
check:
	@python3 -m lenmodo.cputime --label "make check" $(MAKE) --no-print-directory signoff-check

signoff-check: channel replica layout test
	@echo "=== signoff/pending: figures and parts not met yet ==="
	@cat signoff/pending
	signoff run signoff/tx_driver.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

include benches/blocks/blocks.mk
