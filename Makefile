# melsense: build, the main job, tests and sign-off.
#   make convert   one conversion run of the whole macro at the typical corner
#   make test      build, unit tests, RTL bench and `signoff run` on both
#                  configurations (CI calls this)
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR := /tmp
HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG    := signoff/melsense.toml

.PHONY: all build convert test pytest rtl-test signoff tables clean layout-png crossings

all: build

build: build/spice/cdac_array.spice build/gds/cdac_array.gds build/spice/sar_logic.spice

# a run-time copy of the kit's typical Liberty, for synthesis
build/lib/hd_tt.lib: $(HD_LIB)
	mkdir -p $(@D) && cp $< $@

build/synth/sar_logic.json: rtl/sar_logic.sv tools/synth_sar.ys build/lib/hd_tt.lib
	mkdir -p $(@D) && yosys -q -l build/synth/yosys.log -s tools/synth_sar.ys

build/spice/sar_logic.spice: build/synth/sar_logic.json tools/sar_netlist.py
	$(PYTHON) tools/sar_netlist.py --json $< --out $@

build/spice/cdac_array.spice: tools/gen_cdac_array.py
	$(PYTHON) tools/gen_cdac_array.py --out $@

# the drawn capacitor array (gdstk), with its count of bit-line crossings under TP
build/gds/cdac_array.gds: tools/draw_cdac_array.py tools/gen_cdac_array.py
	$(PYTHON) tools/draw_cdac_array.py --out $@ --crossings build/gds/cdac_array.crossings.txt

# the committed picture of the drawn array
layout-png: build/gds/cdac_array.gds tools/plot_cdac_array.py
	$(PYTHON) tools/plot_cdac_array.py --gds build/gds/cdac_array.gds --out doc/cdac_array.png

# the main job: one whole-circuit run at tt (two conversions: temperature, then
# process) on the extracted array, then its summary
convert: build
	signoff sim $(CONFIG) temperature --corner tt --samples 0 --out build/convert/temperature > build/temperature_tt.log
	signoff sim $(CONFIG) conversion --corner tt --at temp=27 --samples 0 --out build/convert/conversion | tee build/conversion_tt.log
	$(PYTHON) tools/convert_summary.py build/convert/conversion build/convert/temperature

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sar_logic_tb tb/sar_logic_tb.sv rtl/sar_logic.sv
	vvp -n build/rtl/sar_logic_tb | tee build/rtl/sar_logic_tb.log
	grep -q "^[0-9]* passed, 0 failed$$" build/rtl/sar_logic_tb.log

# both configurations, whole: the drawn array alone (kind analog), then the
# macro (kind models, every bench on the extracted array)
signoff: build
	@echo "--- signoff/pending (open items):"; cat signoff/pending
	signoff run signoff/cdac_array.toml
	signoff run $(CONFIG)

test: build pytest rtl-test signoff

# the crossing corners, once, outside CI (tools/crossings.toml): each block's
# shortest bench and the whole-circuit conversion; writes doc/crossings.md
crossings: build/spice/cdac_array.spice build/spice/sar_logic.spice
	$(PYTHON) tools/crossings.py

# sizing tables from ngspice sweeps (gm/ID and inverter delay), into build/tables
tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay_table.py

clean:
	rm -rf build
