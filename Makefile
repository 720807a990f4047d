#------------------------------------------------------------------------------
# Makefile
# Seltrim benches, plots and tests
#------------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS    := build/signoff/seltrim.sim

.PHONY: lock behav osc array counter plots unit test clean

# main job: the transistor loop locking at the typical corner
lock:
	signoff sim signoff/seltrim.toml loop --corner $(CORNER)
	$(PYTHON) benches/loop_post.py --dir $(RUNS).loop/spec/loop/$(CORNER) --plot build/lock_transient.png
	@echo "lock transient drawn in build/lock_transient.png"

# behavioural loop, every block a stand-in
behav:
	$(PYTHON) benches/loop_mix.py --behav core,array,counter,refin,pfd,cp,v2i,outbuf --dir build/mix/behav
	$(PYTHON) benches/loop_post.py --dir build/mix/behav --vdd 1.8

osc array counter:
	signoff sim signoff/seltrim.toml $@ --corner $(CORNER)

# committed plots, from runs of this tree
plots:
	$(PYTHON) benches/loop_post.py --dir $(RUNS).loop/spec/loop/tt --plot doc/lock_transient.png
	$(PYTHON) benches/osc_plot.py --out doc/tuning_curves.png $(wildcard $(RUNS).osc/spec/osc/*/osc_points.txt)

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
