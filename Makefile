# babyscan_tgc_vga: make targets.
#   make setup    makes the project's virtual environment (.venv) with the distribution's
#                 Python and installs into it the packages the project imports; every
#                 other target runs in it (its bin/ leads PATH, so signoff's post scripts
#                 and the model's command bench run in it too)
#   make tt       the main job at the typical corner: make layout, every bench of
#                 signoff/vga.toml and the model (drawn halves extracted), then the plots
#   make review   the design-review benches that probe inside the halves (shares, paths),
#                 on the schematic at the five corners (benches/review.toml), outside CI
#   make test     the tests of the project's own measurement code
#   make layout   runs every layout/vga_half_*.tcl with Magic (batch) into build/layout/
#   make layout-png  pictures of the drawn cells, docs/layout_CELL.png (after make layout)
#   make signoff  make layout, then signoff run on each configuration in signoff/ (all corners)
#   make step-check  the step bench at tt as it is and with its tolerance and time step
#                 tightened once more (reltol 1e-6, 0.25 ns), both settle figures printed
#                 (design review R22), outside CI
#   make crossings  every bench at the specification's crossings (benches/crossings.toml),
#                 outside CI; writes docs/crossings.md (a few minutes)
#   make echo     the model bench at the five corners (drawn halves extracted), then an
#                 echo train that fades 20 dB through the model under a gain ramp:
#                 docs/echo.md and docs/echo.png (about two minutes)
#   make table    the TGC pre-distortion table: the gain against the DAC code at tt (drawn
#                 halves extracted, benches/tgc_sweep.sp), inverted by model/tgc_table.py
#                 into rtl/vga_tgc_table.hex and benches/tgc_codes.spice (both generated;
#                 rerun after any change that moves the law)
#   make dac-netlist  writes ip/vga_gaindac.spice from its generator ip/vga_gaindac.py
#                 (the netlist is generated; make test fails when the two differ)
#   make dac-sweep  every code of the gain DAC at the five corners (benches/dac_sweep.sp),
#                 outside CI; writes docs/dac_sweep.md
#   make datasheet  signoff run signoff/vga.toml and the psrr bench at the five corners,
#                 the echo train on that run's model parameters, and docs/datasheet.md
#                 from the runs (about ten minutes)
# The distribution's Python refuses a system-wide pip install (PEP 668): the
# packages go into a virtual environment made from it (design review R29).
SYSTEM_PYTHON ?= python3
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
export VIRTUAL_ENV := $(VENV)
# the Python with the klayout module (layout pictures)
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/vga_half_*.tcl)
DRAWN := $(notdir $(LAYOUTS:.tcl=))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise hd2 loops step startup supply tgc sweep psrr overload tgc_law dac tgc_step noise_tgc supply_tgc
REVIEW := shares paths
CORNERS := tt,ss_cold,ff_hot,sf,fs
JOBS ?= 2
CROSSINGS := x_ss_hot_lv x_ff_cold_hv x_ff_hot_lv x_ss_cold_rlo x_ff_hot_rhi x_fs_hot_hv x_sf_cold_lv x_fs_hot_lv
# the commit a generated record names ('+changes' when the sources differ from it)
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- ip benches signoff model layout || echo '+changes')

.PHONY: setup venv-check step-check tt test signoff plots crossings layout layout-png review echo datasheet table dac-sweep dac-netlist
setup:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt

# every target that runs the project's Python needs the environment first
venv-check:
	@test -x $(PYTHON) || { echo "make: no virtual environment at $(VENV): run 'make setup' first"; exit 1; }

tt: layout venv-check
	@mkdir -p build/tt
	@set -e; for b in $(BENCHES) model; do \
	  echo "== $$b (tt)"; signoff sim signoff/vga.toml $$b --corner tt | tee build/tt/$$b.log; done
	$(MAKE) plots

review: venv-check
	@mkdir -p build/review
	signoff sim benches/review.toml $(REVIEW) --schematic --corner $(CORNERS) --samples 0 -j $(JOBS) \
	  --out build/review | tee build/review.log

plots: venv-check
	$(PYTHON) docs/make_plots.py

test: venv-check
	$(PYTHON) -m pytest -q tests

# Each script draws its half from the kit's generators and writes CELL.mag (and the
# generated device cells) into build/layout/; layout/batch.tcl turns a Tcl error into
# Magic's exit status, and a script that writes no CELL.mag fails too.
layout:
	@command -v magic >/dev/null || { echo "make layout: magic is not on PATH"; exit 1; }
	@mkdir -p build/layout
	@set -e; for s in $(LAYOUTS); do c=$$(basename $$s .tcl); echo "== magic $$s"; rm -f build/layout/$$c.mag; \
	  LAYOUT_SCRIPT=$$s magic -dnull -noconsole -rcfile $(MAGICRC) layout/batch.tcl </dev/null >build/layout/$$c.log 2>&1 \
	    || { tail -n 20 build/layout/$$c.log; echo "make layout: $$s failed (log: build/layout/$$c.log)"; exit 1; }; \
	  test -s build/layout/$$c.mag || { echo "make layout: $$s wrote no build/layout/$$c.mag"; exit 1; }; done

layout-png: layout
	$(if $(DRAWN),$(PYTHON_EXE) layout/png.py $(DRAWN),@echo "make layout-png: no layout/vga_half_*.tcl yet")

signoff: layout venv-check
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

# The step bench's figure must not rest on its tolerance or its time step: a copy of the
# deck with both tightened once more (made here by sed, which must change both lines)
# runs beside it at tt, from a configuration that includes signoff/vga.toml.
step-check: layout venv-check
	@rm -rf build/step_check; mkdir -p build/step_check
	sed -e 's/^\.options reltol=1e-5$$/.options reltol=1e-6/' -e 's/^tran 0\.5n 30\.5u 0 5n$$/tran 0.25n 30.5u 0 0.25n/' \
	  -e 's#^\.include \.\./ip/#.include ../../ip/#' benches/step.sp > build/step_check/step_tight.sp
	@test $$(grep -c -e '^\.options reltol=1e-6$$' -e '^tran 0\.25n 30\.5u 0 0\.25n$$' -e '^\.include \.\./\.\./ip/' build/step_check/step_tight.sp) = 3 \
	  || { echo "make step-check: benches/step.sp no longer has the lines this target tightens"; exit 1; }
	printf 'include = "signoff/vga.toml"\n[[bench]]\nname = "step_tight"\ndeck = "build/step_check/step_tight.sp"\n' > build/step_check/check.toml
	signoff sim build/step_check/check.toml step step_tight --corner tt --samples 0 -j 2 --out build/step_check/runs | tee build/step_check/log
	@grep -h -o -E '^(step|step_tight) tt: |settle_ns=[^,]*' build/step_check/log | paste -d' ' - -

# Each crossing is one signoff sim run of every bench; a missed row does not stop
# the others (its status is in the table). The table quotes signoff's own tables.
crossings: layout venv-check
	@mkdir -p build/crossings
	@for c in $(CROSSINGS); do echo "== $$c"; \
	  signoff sim benches/crossings.toml $(BENCHES) --corner $$c --samples 0 -j $(JOBS) \
	    --out build/crossings/$$c > build/crossings/$$c.log 2>&1 || echo "   (rows missed or a run failed: see build/crossings/$$c.log)"; done
	$(PYTHON) docs/crossings_table.py build/crossings "$(COMMIT)" $(CROSSINGS) > docs/crossings.md

# The pre-distortion table is made at tt from the whole VGA (drawn halves extracted);
# benches/table.toml adds the sweep bench to signoff/vga.toml.
table: layout venv-check
	@rm -rf build/table
	signoff sim benches/table.toml tgc_sweep --corner tt --samples 0 --out build/table | tee build/table.log
	$(PYTHON) model/tgc_table.py build/table/spec/tgc_sweep/tt/tgc_sweep.txt "make table (benches/tgc_sweep.sp at tt, drawn halves extracted) at commit $(COMMIT)"

dac-netlist: venv-check
	$(PYTHON) ip/vga_gaindac.py

# Every code at the five corners (about N minutes a corner); the table quotes each run's figures.
dac-sweep: layout venv-check
	@rm -rf build/dac_sweep
	signoff sim benches/table.toml dac_sweep --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/dac_sweep | tee build/dac_sweep.log
	$(PYTHON) docs/dac_sweep_table.py build/dac_sweep.log "$(COMMIT)" > docs/dac_sweep.md

# The model's parameters at each corner come from the model bench's block runs; the
# echo train runs through the model (model/echo.py) and its misses are printed.
echo: layout venv-check
	@rm -rf build/echo
	signoff sim signoff/vga.toml model --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/echo | tee build/echo.log
	$(PYTHON) model/echo.py build/echo/spec/model "$(COMMIT)" docs/echo.md docs/echo.png

# The datasheet quotes the sign-off run of signoff/vga.toml (every row at its own
# corners, the mismatch rows, the faults) and a run of the psrr bench, which has no row
# and so is not in the sign-off run; the echo train runs on that sign-off run's model
# parameters. A row that is missed does not stop it (the verdict is quoted); a missing
# value stops make_datasheet.py.
datasheet: layout venv-check
	@rm -rf build/datasheet_psrr
	signoff run signoff/vga.toml > build/datasheet.log 2>&1 || echo "   (signoff run did not pass: see build/datasheet.log)"
	signoff sim signoff/vga.toml psrr --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/datasheet_psrr > build/datasheet_psrr.log 2>&1
	$(PYTHON) model/echo.py build/signoff/vga/spec/model "$(COMMIT)" docs/echo.md docs/echo.png
	$(PYTHON) docs/make_datasheet.py build/signoff/vga build/datasheet_psrr "$(COMMIT)" > build/datasheet.md
	mv build/datasheet.md docs/datasheet.md
