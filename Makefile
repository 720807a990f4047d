#------------------------------------------------------------------------------
# Makefile
# Seltrim benches, plots and tests
#------------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := build/signoff/seltrim.sim
VDD_tt  := 1.8
VDD_ss  := 1.71
VDD_ff  := 1.89
# first reference edge after cp_en in benches/loop.sp, as in signoff/seltrim.toml
START   := 62.6e-9
POST    := $(PYTHON) benches/loop_post.py --start $(START)

.PHONY: lock behav osc array counter plots unit test clean

# main job: the transistor loop locking at the typical corner
# signoff sim exits 1 while any row of the bench misses, so the post script
# judges the run itself from a fresh loop.txt
lock:
	rm -f $(RUNS).loop/spec/loop/$(CORNER)/loop.txt
	signoff sim signoff/seltrim.toml loop --corner $(CORNER) || echo "make: rows of the loop bench are missed or not measured yet"
	$(POST) --vdd $(VDD_$(CORNER)) --dir $(RUNS).loop/spec/loop/$(CORNER) --plot build/lock_transient.png
	@echo "lock transient drawn in build/lock_transient.png"

# behavioural loop, every block a stand-in, band 0 at its planned gain
behav:
	$(PYTHON) benches/loop_mix.py --behav core,array,counter,refin,pfd,cp,v2i,outbuf --dir build/mix/behav --set bb0=0 --set tap_v=0.907
	$(POST) --vdd 1.8 --dir build/mix/behav

osc counter:
	signoff sim signoff/seltrim.toml $@ --corner $(CORNER)

# one run without mismatch; the skew row itself runs ten samples
array:
	signoff sim signoff/seltrim.toml array --corner $(CORNER) --samples 0

# committed plots, from runs of this tree
plots:
	$(POST) --vdd 1.8 --dir $(RUNS).loop/spec/loop/tt --plot doc/lock_transient.png
	$(PYTHON) benches/osc_plot.py doc/tuning_curves.png $(wildcard $(RUNS).osc/spec/osc/*/osc_points.txt)

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
