PDK_ROOT ?= $(error PDK_ROOT is not set)
PYTHON ?= python3
YOSYS ?= yosys
export TMPDIR := /tmp

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all test check clean crossings

all: build/kayak_ctrl.spice

# CONTROLLER
build/kayak_ctrl.json: rtl/kayak_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	$(YOSYS) -q -l build/kayak_ctrl.yosys.log -c scripts/synth_ctrl.tcl -- build

# The kit's wire-load model for 635 to 3175 um2 fits the controller's 1,800 um2 of cells.
build/kayak_ctrl.spice: build/kayak_ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< --kit $(STDCELL)/spice/sg13g2_stdcell.spice --top kayak_ctrl \
	  --liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --wire-load 0_5k -o $@

test: build/kayak_ctrl.spice
	$(PYTHON) -m pytest -q tests

# Whole check as CI runs it: unit tests, then every sign-off configuration.
check: test
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run "$$config" || status=$$?; \
	done; exit $$status

# Off-corner crossings, once and outside CI; writes doc/crossings.rst.
crossings: all
	$(PYTHON) scripts/crossings.py --jobs 4

clean:
	rm -rf build/kayak_ctrl.*
