# davit-delay: build, test and demo.
#   make all    builds every generated file (the logic's Icarus image, its d_cosim and
#               standard-cell SPICE netlists, the delay line's GDS from layout/dcdl.py,
#               its extraction and simulation view) and checks the generated benches
#   make layout-png  redraws doc/dcdl_layout.png from the GDS
#   make test   pytest, then `signoff run` on every configuration in signoff/
#   make demo   the whole loop at tt from preset: code after each update, locked code,
#               and build/demo/loop_tt.png
#   make outside-ci  runs kept out of CI, recorded in doc/: the replica loop's .op at
#               the corners and at ff, bcs, -40 C (bias_op), each block's supply current
#               (block_idd)
#   make crossings  each block's shortest bench once at the four crossings of
#               crossings/davit_cross.toml (outside CI; doc/budgets.md records the runs)
#   make ripple-phase  the supply square's phase against the decision edge, swept once
#               outside CI: bench ripple with the square's step rph = 1, 3, 6, 12 and 25 ns
#               before each decision, at tt, ss_cold and ff_hot (15 runs of 5-6 min, at most
#               RIPPLE_JOBS = 3 at once) into build/ripple_phase/; benches/ripple.sp runs the
#               row at the worst phase found
#   make datasheet-runs  the datasheet's runs outside CI (rx_sweep at tt, ss_cold, ff_hot)
#               into build/datasheet/
#   make datasheet-plots RUN=<signoff output of a CI run> LABEL="<that run's name>"
#               doc/datasheet_*.png through scripts/datasheet_plots.py
#   make flow   the logic through the kit's OpenROAD flow (flow/run.sh) into build/flow/,
#               and its three figures (signoff runs it as bench flow)
PYTHON ?= python3
# KLayout's Python (klayout.db and the kit's PCells) for the layout scripts
KPYTHON ?= $(PYTHON_EXE)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test pytest signoff demo outside-ci crossings check-generated clean layout-png flow \
	datasheet-runs datasheet-plots ripple-phase

all: logic check-generated build/gds/dcdl.gds build/pex/dcdl_sim.spice

include rtl/logic.mk

# The drawn delay line (signoff/dcdl.toml) and its picture for the datasheet.
build/gds/dcdl.gds: layout/dcdl.py
	$(KPYTHON) layout/dcdl.py

# Magic's extraction of the drawn line (signoff extract), then its simulation view: the
# fingers of each transistor merged, the layout's dummies left out, each isolated well's junction
# added from the GDS (layout/merge_extracted.py).
# Both configurations simulate this netlist (their dcdl cell's `extracted` key).
build/pex/dcdl_sim.spice: build/gds/dcdl.gds layout/merge_extracted.py $(wildcard spice/dcdl*.spice) signoff/dcdl.toml
	signoff extract signoff/dcdl.toml dcdl -D dcdl_sim=""
	mkdir -p build/pex
	$(KPYTHON) layout/merge_extracted.py build/extracted/dcdl.spice $@ build/gds/dcdl.gds

layout-png: build/gds/dcdl.gds
	$(KPYTHON) layout/dcdl_png.py

check-generated:
	$(PYTHON) benches/make_dnl_deck.py | cmp -s - benches/dcdl_dnl.sp || \
	  { echo "benches/dcdl_dnl.sp differs from benches/make_dnl_deck.py's output"; exit 1; }

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# pytest (about 2 CPU min, mostly ngspice on the logic views) runs beside the signoff run
# rather than before it: CI's wall time is the signoff run's.
test: all
	$(MAKE) -j2 pytest signoff

demo: all
	$(PYTHON) scripts/demo.py

outside-ci: all
	for c in tt ss_cold ff_hot; do signoff sim signoff/davit.toml bias_op --corner $$c || exit 1; done
	signoff sim signoff/davit.toml bias_op --corner ff_hot --at temp=-40
	signoff sim signoff/davit.toml block_idd --corner tt

CROSSINGS := ss_hot_lowv ff_hot_lowv ss_cold_bcs ff_hot_wcs
crossings: all
	for c in $(CROSSINGS); do \
	  for b in bias_op replica booster rx_ampm pd_offset dcdl; do \
	    signoff sim crossings/davit_cross.toml $$b --corner $$c --samples 0 || exit 1; \
	  done; \
	done

flow:
	bash flow/run.sh

RIPPLE_PHASES := 1,3,6,12,25
RIPPLE_JOBS ?= 3
ripple-phase: all
	signoff sim signoff/davit.toml ripple --corner tt,ss_cold,ff_hot --at rph=$(RIPPLE_PHASES) \
	  -j $(RIPPLE_JOBS) --out build/ripple_phase

datasheet-runs: all
	mkdir -p build/datasheet/rx_sweep
	for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/davit.toml rx_sweep --corner $$c || exit 1; \
	  rm -rf build/datasheet/rx_sweep/$$c; \
	  cp -r build/signoff/davit.sim.rx_sweep/spec/rx_sweep/$$c build/datasheet/rx_sweep/$$c; \
	done

datasheet-plots:
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "make datasheet-plots RUN=... LABEL=..."; exit 2; }
	$(PYTHON) scripts/datasheet_plots.py $(RUN) "$(LABEL)" build/datasheet/rx_sweep

clean:
	rm -rf build
