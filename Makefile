#------------------------------------------------------------------------------
# Makefile
# Seltrim benches, plots and tests
#------------------------------------------------------------------------------
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := build/signoff/seltrim.sim

# own venv, the one .ci/run uses; signoff's post scripts and command benches
# call python3, so the venv goes first on PATH
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
PACKAGES := numpy matplotlib pytest cocotb klayout
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/mplconfig

# the array's layout, which every bench simulates as extracted; it is built
# here and never committed
GDS := build/layout/seltrim_array.gds

.PHONY: lock osc array counter model logic sim crossings layout plots unit test venv clean

#------------------------------------------------------------------------------
# Main job: the transistor loop with the logic at the typical corner
#------------------------------------------------------------------------------
# signoff sim exits 1 while any row of the bench misses, so the figures are
# printed either way and the transient is copied from the run folder
LOOP_RUN := $(RUNS).loop/spec/loop/$(CORNER)

lock: $(PYTHON) $(GDS)
	@echo "make: model steps, then the whole loop with the logic at $(CORNER), N = 8, about 30 minutes on one core"
	rm -f $(LOOP_RUN)/loop/lock_transient.png
	@signoff sim -j 1 signoff/seltrim.toml loop --corner $(CORNER) > build/lock.log 2>&1 & pid=$$!; \
	start=$$(date +%s); \
	while kill -0 $$pid 2>/dev/null; do \
	    sleep 60; \
	    kill -0 $$pid 2>/dev/null && echo "make: loop still running, $$(( ($$(date +%s) - start) / 60 )) min"; \
	done; \
	wait $$pid || echo "make: rows of the loop bench are missed or not measured yet"; \
	cat build/lock.log
	cp $(LOOP_RUN)/loop/lock_transient.png build/lock_transient.png
	@echo "make: lock transient drawn in build/lock_transient.png"

#------------------------------------------------------------------------------
# One bench at one corner
#------------------------------------------------------------------------------
osc counter model logic: $(PYTHON) $(GDS)
	signoff sim signoff/seltrim.toml $@ --corner $(CORNER)

# any other bench of the configuration: make sim BENCH=cp CORNER=ss
sim: $(PYTHON) $(GDS)
	@test -n "$(BENCH)" || { echo "make: name the bench, BENCH=..."; exit 1; }
	signoff sim signoff/seltrim.toml $(BENCH) --corner $(CORNER)

# one run without mismatch; the skew row itself runs ten samples
array: $(PYTHON) $(GDS)
	signoff sim signoff/seltrim.toml array --corner $(CORNER) --samples 0

#------------------------------------------------------------------------------
# Block benches at the crossings, outside CI (about 40 minutes on one core)
#------------------------------------------------------------------------------
CROSS      := benches/crossings.toml
CROSSINGS  := $(shell awk '/^\[\[corner\]\]/ {c = 1} /^\[\[bench\]\]/ {c = 0} c && /^name/ {print $$3}' $(CROSS) | tr -d '"')
CROSS_BENCHES := $(shell awk '/^\[\[bench\]\]/ {b = 1} /^\[\[corner\]\]/ {b = 0} b && /^name/ {print $$3}' $(CROSS) | tr -d '"')

crossings: $(PYTHON) $(GDS)
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSSINGS); do \
	    log=build/crossings/$$bench.$$corner.log; \
	    echo "== $$bench at $$corner"; \
	    signoff sim $(CROSS) $$bench --corner $$corner --out build/crossings/$$bench.$$corner > $$log 2>&1 \
	        || echo "make: $$bench at $$corner failed or printed an error, see $$log"; \
	    grep -E "^$$bench $$corner:" $$log || echo "make: no figures from $$bench at $$corner"; \
	done; done

# the array's layout, written to build/layout/seltrim_array.gds only, and its
# picture (doc/layout.png is a copy of it)
layout: $(GDS)
	$(PYTHON) layout/layout_plot.py

$(GDS): layout/seltrim_array.py | $(PYTHON)
	$(PYTHON) layout/seltrim_array.py

# committed plots, from runs of this tree
plots: $(PYTHON)
	cp $(RUNS).loop/spec/loop/tt/loop/lock_transient.png doc/lock_transient.png
	$(PYTHON) benches/plots/tuning_curves.py doc/tuning_curves.png $(wildcard $(RUNS).osc/spec/osc/*/osc_points.txt)

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------
unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: unit $(GDS)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

clean:
	rm -rf build
