CONFIG := signoff/houla.toml

.PHONY: convert test

# typical burst conversion at the trim points, prints the mean codes
convert: logic layout
	signoff sim $(CONFIG) convert --corner tt --at vin_frac=-0.8,0.8

test: logic layout
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/crossings.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# block benches at the crossings of the specification's ranges, three cores at most
.PHONY: crossings

crossings:
	signoff run -j 3 signoff/crossings.toml

# RTL for d_cosim and the netlist on kit cells, both in build/logic
.PHONY: logic

PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC := build/logic

logic: $(LOGIC)/ctrl.vvp $(LOGIC)/ctrl_gates.spice

$(LOGIC)/ctrl.vvp: rtl/ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ rtl/ctrl.sv

$(LOGIC)/ctrl_gates.spice: rtl/ctrl.sv logic/synth.ys logic/cell_netlist.py top/ctrl_gates_wrap.spice $(CONFIG)
	mkdir -p $(LOGIC)
	ln -sf $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(LOGIC)/cells_tt.lib
	python3 logic/cell_netlist.py stubs $(CELLS)/spice/sky130_fd_sc_hd.spice $(LOGIC)/cells_tt.lib $(LOGIC)/cell_stubs.v
	yosys -q -l $(LOGIC)/synth.log -s logic/synth.ys
	python3 logic/cell_netlist.py finish $(LOGIC)/ctrl_raw.spice $(CELLS)/spice/sky130_fd_sc_hd.spice \
	  $(LOGIC)/cells_tt.lib top/ctrl_gates_wrap.spice $@ --config $(CONFIG)

# OTA core, comparator and reference string drawn from the kit's device generators
.PHONY: layout

layout: build/gds/ota.gds build/gds/comparator.gds build/gds/string_dac.gds build/own/string_dac.spice

build/gds/ota.gds: layout/ota.tcl layout/common.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl > build/gds/ota.log 2>&1 || (tail -20 build/gds/ota.log; exit 1)
	test -s $@

build/gds/comparator.gds: layout/comparator.tcl layout/common.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl > build/gds/comparator.log 2>&1 || (tail -20 build/gds/comparator.log; exit 1)
	test -s $@

# the placement file beside it feeds tests/test_string_placement.py
build/gds/string_dac.gds: layout/string_dac.tcl layout/common.tcl cells/string_dac.spice
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/string_dac.tcl > build/gds/string_dac.log 2>&1 || (tail -20 build/gds/string_dac.log; exit 1)
	test -s $@

# The macro simulates the string from signoff's extraction with its couplings under 1 fF grounded,
# because the full set made the string's matrix dense (Design notes, N37).
build/own/string_dac.spice: build/gds/string_dac.gds layout/own_netlist.py cells/string_dac.spice
	rm -rf build/own
	mkdir -p build/own
	signoff extract --out build/own/logs --to build/own/raw signoff/string_dac.toml string_dac
	python3 layout/own_netlist.py build/own/raw/string_dac.spice cells/string_dac.spice $@

# datasheet plots from typical-corner runs and from CI's values, so after make test
.PHONY: plots

PYTHON_EXE ?= python3

plots: logic layout
	python3 doc/plots/make.py
	$(PYTHON_EXE) layout/plot.py build/gds/ota.gds doc/ota_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/string_dac.gds doc/string_dac_layout.png 1000
