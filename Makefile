# cam16x16 build and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist levels benches generated test signoff pending check

all: netlist levels benches layout

# sequencer netlist from the RTL, on the kit's standard cells
netlist:
	$(PYTHON) rtl/synth_ctrl.py

levels:
	$(PYTHON) spice/gen_levels.py

benches:
	$(PYTHON) benches/gen_benches.py
	$(PYTHON) benches/gen_row_benches.py
	$(PYTHON) benches/gen_array_bench.py
	$(PYTHON) benches/gen_hold_snm.py

# the committed generated files must equal a fresh build
generated: all
	git diff --exit-code -- spice benches

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, so the short ones finish beside the whole-macro runs. Each one's report is
# printed when it ends.
signoff:
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  $(SIGNOFF) run $$config > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat $${entry#*:}; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: generated test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

# drawn word row and array
KLAYOUT ?= klayout
KLAYOUT_TECH = KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout:
	$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/cam_row.py
	$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/cam_array.py

layout-png: layout
	$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot_layouts.py

# crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss ff_low ff_wcs ss_bcs
CROSSING_BENCHES := row_search strobe flag_glitch hold_snm read_snm macro

.PHONY: crossings

# One run at a time on one thread. Each run has its own --out folder, because the default folder is emptied by
# every run of the bench.
crossings: layout
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
	    cat build/crossings/$$bench.$$corner.txt; \
	  done; \
	done; \
	exit $$status

# pd raised across an idle cycle, a write and a read at tt and ss, outside CI: 36 whole-macro runs of about
# 100 ns each. The moments are the rows' pd_at in crossings/pd_sweep.toml: 0.2, 1 and 5 ns into the high phase of
# the cycle under test, 0.2, 5 and 9 ns into its low phase. PD_SWEEP_JOBS runs that are each one ngspice thread,
# in one --out folder per corner.
PD_SWEEP_CORNERS := tt ss
PD_SWEEP_JOBS ?= 1

.PHONY: pd-sweep

pd-sweep: layout
	@mkdir -p build/pd_sweep; status=0; \
	for corner in $(PD_SWEEP_CORNERS); do \
	  $(SIGNOFF) sim crossings/pd_sweep.toml pd_sweep --corner $$corner -j $(PD_SWEEP_JOBS) \
	    --out build/pd_sweep/$$corner > build/pd_sweep/$$corner.txt 2>&1 || status=1; \
	  cat build/pd_sweep/$$corner.txt; \
	done; \
	exit $$status

# datasheet plots from transistor runs, outside CI
PLOT_PYTHON ?= $(PYTHON)
PLOT_RUNS := build/plots
PLOT_SIM = $(SIGNOFF) sim signoff/cam16x16.toml
MODEL_CORNERS := tt ss ff sf fs

.PHONY: plots

# One run at a time on one thread. The wake run holds the whole macro and took about 10 minutes at sf here.
# PLOT_PYTHON must have matplotlib (requirements.txt).
plots: layout
	@mkdir -p $(PLOT_RUNS)
	$(PLOT_SIM) flag_glitch --corner tt -j 1 --out $(PLOT_RUNS)/flag_glitch.tt
	$(PLOT_SIM) hold_snm --corner sf --at temp=85 --samples 40 -j 1 --out $(PLOT_RUNS)/hold_snm.sf85
	$(PLOT_SIM) read_snm --corner ff --at vdd=1.08 --samples 40 -j 1 --out $(PLOT_RUNS)/read_snm.ff
	$(PLOT_SIM) hold_snm --corner tt,ss,ff,sf,fs --at temp=-20,85 --samples 0 -j 1 --out $(PLOT_RUNS)/hold_snm.corners
	$(PLOT_SIM) wake --corner sf -j 1 --out $(PLOT_RUNS)/wake.sf
	for corner in $(MODEL_CORNERS); do \
	  $(PLOT_SIM) model --corner $$corner -j 1 --out $(PLOT_RUNS)/model.$$corner || exit 1; \
	done
	$(PLOT_PYTHON) plots/search_waves.py $(PLOT_RUNS)/flag_glitch.tt
	$(PLOT_PYTHON) plots/butterflies.py $(PLOT_RUNS)/hold_snm.sf85 $(PLOT_RUNS)/read_snm.ff
	$(PLOT_PYTHON) plots/retention.py $(PLOT_RUNS)/hold_snm.corners
	$(PLOT_PYTHON) plots/wake_nodes.py $(PLOT_RUNS)/wake.sf
	$(PLOT_PYTHON) plots/model_delay.py $(foreach corner,$(MODEL_CORNERS),$(PLOT_RUNS)/model.$(corner))
