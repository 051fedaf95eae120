# tavsense

IVERILOG := iverilog -g2012 -Wall
RTL := rtl/tav_ctrl.sv
SMOKE := build/smoke
VENV := build/venv
PYTHON := $(VENV)/bin/python

# ngspice lowers the case of sim_args, so the smoke copies reach the project by relative paths
SMOKE_PATHS := -e 's|\$$ROOT/benches/tb/|./|g' -e 's|\$$ROOT/|../../|g'

.PHONY: all rtl-check smoke

all: build/tav_ctrl.vvp

build/tav_ctrl.vvp: $(RTL) benches/tb/tav_ctrl_cosim.sv
	@mkdir -p build
	$(IVERILOG) -s tav_ctrl_cosim -o $@ $^

build/tav_ctrl_reset_tb.vvp: $(RTL) benches/tb/tav_ctrl_cosim.sv benches/tb/tav_ctrl_reset_tb.sv
	@mkdir -p build
	$(IVERILOG) -s tav_ctrl_reset_tb -o $@ $^

rtl-check: build/tav_ctrl_reset_tb.vvp
	vvp -n $<

smoke: build/tav_ctrl.vvp benches/tb/ctrl_smoke.sp benches/tb/tav_logic.spice
	@test -n "$(PDK_ROOT)" || { echo "smoke: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(SMOKE)
	sed $(SMOKE_PATHS) benches/tb/tav_logic.spice > $(SMOKE)/tav_logic.spice
	sed $(SMOKE_PATHS) benches/tb/ctrl_smoke.sp > $(SMOKE)/ctrl_smoke.sp
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  $(foreach model,psp103 psp103_nqs r3_cmc mosvar,"osdi '$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$(model).osdi'") \
	  > $(SMOKE)/.spiceinit
	@echo "smoke: running ngspice in $(SMOKE)"
	cd $(SMOKE) && ngspice -b ctrl_smoke.sp > ctrl_smoke.log 2>&1
	@grep -E '^[a-z_0-9]+ = ' $(SMOKE)/ctrl_smoke.log
	@! grep -iE '^(error|.*fatal)' $(SMOKE)/ctrl_smoke.log || { echo "smoke: ngspice reported errors"; exit 1; }
	@grep -q '^smoke_failures = 0$$' $(SMOKE)/ctrl_smoke.log || { echo "smoke: FAIL"; exit 1; }
	@echo "smoke: pass"

# set up the Python packages that the tests, the layout and the posts import
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q numpy pytest gdstk
	touch $@

.PHONY: test tables sim venv
venv: $(VENV)/.installed

test: build/tav_ctrl.vvp $(VENV)/.installed
	$(PYTHON) -m pytest -v tests
	$(MAKE) rtl-check

tables: $(VENV)/.installed
	$(PYTHON) scripts/tables.py

# Run the main job, a conversion sweep of the whole circuit at the typical corner
SWEEP_RUN := build/signoff/tavsense.sim.sweep/spec/sweep/tt

sim: all layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/tavsense.toml sweep --corner tt; status=$$?; \
	grep -h ': input ' $(SWEEP_RUN)/post.log | sed 's/^tavcodes: //'; exit $$status

# Run each block's shortest bench at the crossing corners, outside CI
.PHONY: crossings
crossings:
	sh scripts/crossings.sh

# Race the chains with the lv and hv devices at opposite corners, outside CI
.PHONY: skew
skew:
	sh scripts/skew.sh

# Draw the core's cells into build/gds
.PHONY: layout
layout: $(VENV)/.installed
	$(PYTHON) layout/draw.py

# Run the sweep with 20 more readings at 2.5 V on both sources, outside CI (about four CPU-hours)
SWEEP_LONG_RUN := build/signoff/tavsense.sim.sweep_long/spec/sweep_long/tt

.PHONY: sweep-long
sweep-long: all
	signoff sim signoff/tavsense.toml sweep_long --corner tt; status=$$?; \
	grep -hE ': input |selector: |VMAX short' $(SWEEP_LONG_RUN)/post.log | sed 's/^tavcodes: //'; exit $$status

# Run the recalibration drift bench at every corner, outside CI (about 40 CPU-minutes a corner)
.PHONY: drift
drift: all
	for corner in tt slow fast; do signoff sim signoff/tavsense.toml drift --corner $$corner || exit 1; done
