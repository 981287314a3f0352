# babyscan_tgc_vga: make targets.
#   make setup    installs the Python packages the project imports
#   make tt       the main job at the typical corner: every bench, then the plots
#   make test     the tests of the project's own measurement code
#   make signoff  signoff run on each configuration in signoff/ (all corners)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise hd2 loops step startup supply tgc sweep

.PHONY: setup tt test signoff plots crossings
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tt:
	@mkdir -p build/tt
	@set -e; for b in $(BENCHES); do \
	  echo "== $$b (tt)"; signoff sim signoff/vga.toml $$b --corner tt | tee build/tt/$$b.log; done
	$(MAKE) plots

plots:
	$(PYTHON) docs/make_plots.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do signoff run $$c; done
