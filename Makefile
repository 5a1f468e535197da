PDK_ROOT ?= $(error PDK_ROOT is not set)
PYTHON ?= python3
YOSYS ?= yosys
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
export TMPDIR := /tmp

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all layout extracted layout-png antenna test check clean crossings output-stage trim-search

CONTROLLER := build/kayak_ctrl.spice build/kayak_ctrl_edge.spice build/kayak_ctrl_cosim.spice build/kayak_ctrl_core_cosim.so

all: $(CONTROLLER) layout extracted

# CONTROLLER
build/kayak_ctrl.json: rtl/kayak_ctrl.sv rtl/kayak_ctrl_core.sv rtl/kayak_ctrl_rail.v scripts/synth_ctrl.tcl
	mkdir -p build
	$(YOSYS) -q -l build/kayak_ctrl.yosys.log -c scripts/synth_ctrl.tcl -- build

# The kit's wire-load model for 635 to 3175 um2 fits the controller's 1,800 um2 of cells.
# The core sits on the switched rail VDDC behind the hand-drawn header cell kayak_ctrl_rail.
CTRL_SPICE := $(PYTHON) scripts/ctrl_spice.py build/kayak_ctrl.json --kit $(STDCELL)/spice/sg13g2_stdcell.spice \
  --top kayak_ctrl --liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --wire-load 0_5k \
  --domain kayak_ctrl_core=VDDC --hand kayak_ctrl_rail=VDDC,VDDD,VSS

build/kayak_ctrl.spice: build/kayak_ctrl.json scripts/ctrl_spice.py
	$(CTRL_SPICE) -o $@

build/kayak_ctrl_edge.spice: build/kayak_ctrl.json scripts/ctrl_spice.py
	$(CTRL_SPICE) --omit kayak_ctrl_core -o $@

build/kayak_ctrl_cosim.spice build/kayak_ctrl_core_cosim.v &: build/kayak_ctrl.json scripts/ctrl_spice.py
	$(CTRL_SPICE) --cosim kayak_ctrl_core --wrapper build/kayak_ctrl_core_cosim.v -o build/kayak_ctrl_cosim.spice

# VERILATOR MODEL
# vlnggen names the library after its first Verilog file. ngspice takes every argument
# starting with a dash as its own, so Verilator gets no options here.
build/kayak_ctrl_core_cosim.so: build/kayak_ctrl_core_cosim.v rtl/kayak_ctrl_core.sv
	rm -rf build/kayak_ctrl_core_cosim_obj_dir
	cd build && ngspice -b vlnggen kayak_ctrl_core_cosim.v ../rtl/kayak_ctrl_core.sv > kayak_ctrl_cosim.vlnggen.log 2>&1
	test -f $@ || { cat build/kayak_ctrl_cosim.vlnggen.log; exit 1; }

# ZONE CORE LAYOUT
ZONE_SCHEMATIC := circuits/kh_zone.spice circuits/kh_ctat.spice circuits/kh_detector.spice

# Budgets of the wiring in fF: VCTAT carries the wake-up, VDET the rail (design review, finding 26).
WIRING_NETS := --net vctat=150 --net xdet_vdet=50 --net IBIAS --net xdet_rx --net xdet_loout --net xdet_looutb

layout: build/extracted/kh_zone.spice
	$(PYTHON) layout/kh_zone_wiring.py $< $(WIRING_NETS) --total 1000

build/kh_zone_table.tcl: $(ZONE_SCHEMATIC) layout/kh_zone_table.py
	mkdir -p build
	$(PYTHON) layout/kh_zone_table.py $(ZONE_SCHEMATIC) -o $@

# Magic carries on after a script error, so the GDS is checked for instead of the exit code.
build/layout/kh_zone.gds: build/kh_zone_table.tcl layout/kh_zone.tcl
	rm -f $@
	KH_TABLE=$(abspath build/kh_zone_table.tcl) KH_OUT=$(abspath build/layout) \
	  $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/kh_zone.tcl < /dev/null > build/kh_zone.magic.log 2>&1
	@grep '^kh_zone: ' build/kh_zone.magic.log && test -s $@ || { tail -20 build/kh_zone.magic.log; exit 1; }

# EXTRACTED ZONE CORE
# Magic's extraction drops the npn13G2 instance parameter selft=0, so the core would simulate with
# self-heating. Both configurations sign off this copy, with selft=0 put back. signoff extract
# refuses a configuration whose extracted netlist does not exist yet, hence the empty zone_netlist.
extracted: build/kh_zone_extracted.spice

build/extracted/kh_zone.spice: build/layout/kh_zone.gds $(ZONE_SCHEMATIC)
	signoff extract -D zone_netlist= --out build/extract-kh_zone signoff/kh_zone.toml kh_zone

build/kh_zone_extracted.spice: build/extracted/kh_zone.spice scripts/npn_selft.py
	$(PYTHON) scripts/npn_selft.py $< -o $@

# Committed picture of the layout; needs KLayout's Python module.
layout-png: build/layout/kh_zone.gds layout/kh_zone_png.py
	$(KLAYOUT_PYTHON) layout/kh_zone_png.py $< doc/kh_zone_layout.png

# The kit's antenna deck, which signoff does not run; one thread.
ANTENNA_RUN := build/antenna

antenna: build/layout/kh_zone.gds layout/antenna_report.py
	rm -rf $(ANTENNA_RUN)
	mkdir -p $(ANTENNA_RUN)
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$< --topcell=kh_zone \
	  --antenna_only --run_dir=$(ANTENNA_RUN) > $(ANTENNA_RUN)/run.log 2>&1; \
	  $(PYTHON) layout/antenna_report.py $(ANTENNA_RUN) --status $$?

test: $(CONTROLLER)
	$(PYTHON) -m pytest -q tests

# Whole check as CI runs it: unit tests, then every sign-off configuration.
# At most four simulations run at once. The macro testbenches have a 10-minute time-out each:
# with eight at once on eight cores (CI of 2026-12-23) the macro at typical and fast ran past it,
# while alone beside four other simulations it took 7.7 minutes at typical (signoff sim).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

check: test layout extracted antenna
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; signoff run -j $(SIGNOFF_JOBS) "$$config" || status=$$?; \
	done; exit $$status

# Off-corner crossings, once and outside CI; writes doc/crossings.rst.
CROSSINGS_RUNS ?= build/crossings

crossings: all
	$(PYTHON) scripts/crossings.py --jobs 2 --folder $(CROSSINGS_RUNS)

# Trips with the criteria's first output stage at half and double width, once and outside CI;
# writes doc/output_stage.rst.
OUTPUT_STAGE_RUNS ?= build/output_stage

output-stage:
	$(PYTHON) scripts/output_stage.py --jobs 2 --folder $(OUTPUT_STAGE_RUNS)

# The one-point trim search as made on the chip, code by code in a transient at 27 C and 1.2 V,
# both criteria at the typical, slow and fast processes, once and outside CI; the figures are
# typed into doc/zone_core.rst.
TRIM_SEARCH_RUNS ?= build/trim_search

trim-search: extracted
	signoff sim benches/trim_search.toml trim_search --corner typical,slow,fast --at temp=27 \
	  --at vdd=1.2 --at crit=1,2 -j 2 --out $(TRIM_SEARCH_RUNS)

clean:
	rm -rf build/kayak_ctrl* build/kh_zone_table.tcl build/kh_zone.magic.log build/layout build/antenna build/extracted build/kh_zone_extracted.spice
