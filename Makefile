PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all deps coil coil-update layout layout-update picture rtl test signoff check typical clean

all: deps coil layout rtl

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

# drawn core and its trunk resistors
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/vco_core.gds

$(BUILD)/layout/vco_core.gds $(BUILD)/layout/vco_trunks.sp &: layout/vco_core.py
	$(PYTHON_EXE) layout/vco_core.py $(BUILD)/layout/vco_core.gds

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

clean:
	rm -rf $(BUILD)
