PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all deps coil coil-update layout layout-update layout-checks rc picture rtl gates test signoff check typical crossings plots clean

all: deps coil layout rtl gates

# python packages the model and tests import
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest

# coil model
coil: $(BUILD)/coil/coil.sp

$(BUILD)/coil/coil.sp: $(wildcard himmel/coil/*.py) | deps
	$(PYTHON) -m himmel.coil search --out $(BUILD)/coil

coil-update: coil
	cp $(BUILD)/coil/coil.sp design/coil.sp
	cp $(BUILD)/coil/coil_geometry.toml design/coil_geometry.toml

# drawn core, its trunk resistors and the divider
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/vco_core.gds $(BUILD)/layout/vco_div2.gds

$(BUILD)/layout/vco_core.gds $(BUILD)/layout/vco_trunks.sp &: layout/vco_core.py layout/shapes.py
	$(PYTHON_EXE) layout/vco_core.py $(BUILD)/layout/vco_core.gds

$(BUILD)/layout/vco_div2.gds: layout/vco_div2.py layout/shapes.py
	$(PYTHON_EXE) layout/vco_div2.py $@

layout-update: layout
	cp $(BUILD)/layout/vco_trunks.sp design/vco_trunks.sp

picture: doc/vco_core.png

doc/vco_core.png: $(BUILD)/layout/vco_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# wake-up counter
rtl: $(BUILD)/rtl/wakeup_counter.vvp

$(BUILD)/rtl/wakeup_counter.vvp: rtl/wakeup_counter.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# wake-up counter as kit cells, for the power-down bench
gates: $(BUILD)/gates/wakeup_counter.sp

$(BUILD)/gates/wakeup_counter.sp: rtl/wakeup_counter.sv flow/gates.py
	$(PYTHON) flow/gates.py --out $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

# whole oscillator at typical: tank and divided clock, clk_ok time, supply current
typical: all
	signoff sim signoff/himmel_tank.toml system --corner tt --samples 0 --at temp=27
	signoff sim signoff/himmel_tank.toml steady --corner tt --samples 0

# short benches at the crossings beyond the locked corners, outside CI
# signoff run would rerun every locked row at every corner as well, so each group is simulated on its own
CROSSINGS := bench/crossings.toml
CROSSINGS_OUT ?= $(BUILD)/crossings
JOBS ?= 4

crossings: all
	signoff sim $(CROSSINGS) margin --corner ss,ff_lowvdd,ss_lowrc,ff_highrc --at temp=-40,85 --samples 5 -j $(JOBS) --out $(CROSSINGS_OUT)/margin
	signoff sim $(CROSSINGS) bufloop bufquiet bufstart divider counter --corner ss,ff_lowvdd,ss_lowrc,ff_highrc --at temp=-40,85 -j $(JOBS) --out $(CROSSINGS_OUT)/blocks
	signoff sim $(CROSSINGS) tuning --corner ss_lowrc,ff_highrc --at temp=-40,85 -j $(JOBS) --out $(CROSSINGS_OUT)/tuning

# once on the drawn core, outside CI: Magic's antenna ratios and the kit's density deck
layout-checks: layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	  $(CURDIR)/layout/antenna.tcl > antenna.log 2>&1
	klayout -b -r $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/met_min_ca_density.lydrc -rd input=$(CURDIR)/$(BUILD)/layout/vco_core.gds \
	  -rd top_cell=vco_core -rd report=$(CURDIR)/$(BUILD)/layout/density.xml > $(BUILD)/layout/density.log 2>&1
	grep -i -A3 'antenna' $(BUILD)/layout/antenna.log | tail -20
	grep -c '<item>' $(BUILD)/layout/density.xml || true

# once outside CI: the core on Magic's RC extraction, ss at code 31 and tt at code 16, against the CI netlist
RC_OUT ?= $(BUILD)/rc
rc: all
	signoff sim bench/core_rc.toml core --corner ss -j $(JOBS) --out $(RC_OUT)/rc_ss
	signoff sim bench/core_rc.toml core --corner tt --at code=16 -j $(JOBS) --out $(RC_OUT)/rc_tt
	signoff sim signoff/vco_core.toml core --corner ss -j $(JOBS) --out $(RC_OUT)/c_ss
	signoff sim signoff/vco_core.toml core --corner tt --at code=16 -j $(JOBS) --out $(RC_OUT)/c_tt

# datasheet plots and characteristics table from a sign-off run folder
RUN ?= $(BUILD)/signoff/himmel_tank

plots:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy matplotlib
	$(PYTHON) doc/plots.py $(RUN)
	$(PYTHON) doc/characteristics.py doc/characteristics.rst $(RUN) $(BUILD)/signoff/vco_core

clean:
	rm -rf $(BUILD)
