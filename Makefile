# ------------------------------------------------------------------------------
# Makefile  build and test targets of gist-rfvga
# ------------------------------------------------------------------------------

PYTHON ?= python3
SHELL  := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYDEPS    := build/pydeps
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/agc_cosim.so
LOGIC     := rtl/agc_ctrl.sv rtl/agc_cosim.v

.PHONY: all cosim pydeps test agc_step logic_bench logic_reset signoff crossings thresholds_band plots clean

all: cosim

# ------------------------------------------------------------------------------
# Logic library for d_cosim
# ------------------------------------------------------------------------------
cosim: $(COSIM_LIB)

# vlnggen ends with status 0 even when Verilator or g++ fails, so the folder is
# cleared first and the library is checked afterwards.
$(COSIM_LIB): $(LOGIC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module agc_cosim $(addprefix $(CURDIR)/,$(LOGIC)) \
		> vlnggen.log 2>&1 < /dev/null || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no $@"; exit 1)

# ------------------------------------------------------------------------------
# Python packages of the tests and plots
# ------------------------------------------------------------------------------
# Installed into the build folder, so a fresh clone needs no packages in HOME.
pydeps: $(PYDEPS)/.installed

$(PYDEPS)/.installed: requirements.txt
	rm -rf $(PYDEPS)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir \
		--target $(PYDEPS) -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/vga_core.gds
CORE_RAW   := build/layout/vga_core_merged_raw.spice
CORE_SIM   := build/layout/vga_core_sim.spice

.PHONY: layout layout_png

layout: $(LAYOUT_GDS) $(CORE_SIM)

# Magic stays at its prompt after a script error, so stdin is closed and the
# GDS is removed first and checked afterwards.
$(LAYOUT_GDS): layout/vga_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga_core.tcl \
		> build/layout/magic.log 2>&1 < /dev/null || (tail -20 build/layout/magic.log; exit 1)
	@test -f $@ || (tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1)

# Simulation netlist of the drawn core: capacitance extracted, unit fingers
# merged, the schematic's port order (signoff matches it to the schematic).
$(CORE_SIM): $(LAYOUT_GDS) layout/vga_core_extract.tcl scripts/core_netlist.py cells/vga_core.spice
	rm -f $(CORE_RAW) $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga_core_extract.tcl \
		> build/layout/extract.log 2>&1 < /dev/null || (tail -20 build/layout/extract.log; exit 1)
	@test -f $(CORE_RAW) || (tail -20 build/layout/extract.log; echo "magic wrote no $(CORE_RAW)"; exit 1)
	$(PYTHON) scripts/core_netlist.py $(CORE_RAW) cells/vga_core.spice $@

# README picture of the drawn core, committed
layout_png: $(LAYOUT_GDS)
	klayout -zz -r layout/vga_core_png.py -rd gds=$(LAYOUT_GDS) -rd png=doc/layout_vga_core.png

# ------------------------------------------------------------------------------
# Logic through the stock flow
# ------------------------------------------------------------------------------
.PHONY: flow

flow:
	bash flow/logic_flow.sh

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: cosim pydeps
	PYTHONPATH=$(CURDIR)/$(PYDEPS) $(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Logic benches in Icarus, run folders under build/
# ------------------------------------------------------------------------------
logic_bench:
	bash scripts/logic_bench.sh

logic_reset:
	bash scripts/logic_reset.sh

# ------------------------------------------------------------------------------
# Closed-loop step at tt, and the whole sign-off
# ------------------------------------------------------------------------------
agc_step: cosim layout
	signoff sim signoff/rfvga.toml agc_step --corner tt

signoff: cosim layout
	signoff run signoff/vga_core.toml
	signoff run signoff/rfvga.toml

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
CROSS_CORNERS := ss_cold,ss_cold_rc_low,ff_hot_lv,ff_hot_lv_rc_high,ff_cold
CROSS_BENCHES := gain_sweep gain_band noise thresholds detector_swing \
                 logic_clock bias_startup bias_loop tail_loop tap_loop

# Device probes need the schematic, so headroom runs apart.
crossings: cosim layout
	mkdir -p build/crossings
	signoff sim crossings/crossings.toml headroom --schematic --samples 0 \
		--corner $(CROSS_CORNERS) --out build/crossings/headroom \
		| tee build/crossings/headroom.txt
	signoff sim crossings/crossings.toml $(CROSS_BENCHES) --samples 0 \
		--corner $(CROSS_CORNERS) --out build/crossings/benches \
		| tee build/crossings/benches.txt

# ------------------------------------------------------------------------------
# Detector thresholds at the band edges, outside CI
# ------------------------------------------------------------------------------
BAND_CORNERS := tt,ss_hot
BAND_JOBS    ?= 2
BAND_SIM     := signoff sim signoff/rfvga.toml thresholds --samples 0 \
                --corner $(BAND_CORNERS) -j $(BAND_JOBS)

# The nominal rows are judged at every frequency and may miss, so a miss must
# not stop the next run. The last step lists the figures side by side.
thresholds_band:
	mkdir -p build/thresholds_band
	-$(BAND_SIM) --out build/thresholds_band/600meg \
		| tee build/thresholds_band/600meg.txt
	-$(BAND_SIM) --at f_rf=470meg --out build/thresholds_band/470meg \
		| tee build/thresholds_band/470meg.txt
	-$(BAND_SIM) --at f_rf=862meg --out build/thresholds_band/862meg \
		| tee build/thresholds_band/862meg.txt
	@grep -h '^thresholds ' build/thresholds_band/*meg.txt \
		| sed -e 's/:.*high_err_db=/ high_err_db=/' -e 's/, window_db.*//'

# Datasheet plots from the last whole sign-off
plots: pydeps
	PYTHONPATH=$(CURDIR)/$(PYDEPS) $(PYTHON) scripts/plot_results.py build/signoff/rfvga doc

clean:
	rm -rf build/cosim build/tests build/flow build/logic_bench build/logic_reset
