# cam16x16 build and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist levels benches generated test signoff pending check

all: netlist levels benches

# sequencer netlist from the RTL, on the kit's standard cells
netlist:
	$(PYTHON) rtl/synth_ctrl.py

levels:
	$(PYTHON) spice/gen_levels.py

benches:
	$(PYTHON) benches/gen_benches.py
	$(PYTHON) benches/gen_row_benches.py
	$(PYTHON) benches/gen_hold_snm.py

# the committed generated files must equal a fresh build
generated: all
	git diff --exit-code -- spice benches

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: generated test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status
