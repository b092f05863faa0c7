# SAR logic and netlist

SAR_BUILD := build/sar
SAR_CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SAR_DICE := tests/cases/sar_dice.txt

.PHONY: sar logic sar_gates

# Synthesise onto the kit's cells and write the transistor-level netlist, and compile the RTL for ngspice
sar: $(SAR_BUILD)/sar.spice $(SAR_BUILD)/sar_cosim.so

$(SAR_BUILD)/sar.json $(SAR_BUILD)/sar_netlist.v &: rtl/sar.sv synth/sar.tcl
	mkdir -p $(SAR_BUILD)
	TMPDIR=/tmp SAR_BUILD=$(SAR_BUILD) yosys -q -l $(SAR_BUILD)/yosys.log -c synth/sar.tcl

$(SAR_BUILD)/sar.spice: $(SAR_BUILD)/sar.json synth/spice_netlist.py | $(VENV)/.installed
	$(PYTHON) synth/spice_netlist.py $(SAR_BUILD)/sar.json $@

# Compile the RTL into a library for ngspice's d_cosim with ngspice's own Verilator script
# vlnggen names its library after a .v source and finds none among .sv files, so it writes .so,
# which is renamed here. It also exits 0 when Verilator fails, so the rename is the check.
$(SAR_BUILD)/sar_cosim.so: rtl/sar_cosim.sv rtl/sar.sv
	rm -rf $(SAR_BUILD)/cosim $@
	mkdir -p $(SAR_BUILD)/cosim
	cd $(SAR_BUILD)/cosim && ngspice vlnggen -- --top-module sar_cosim -Wall \
		$(CURDIR)/rtl/sar_cosim.sv $(CURDIR)/rtl/sar.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	mv $(SAR_BUILD)/cosim/.so $@ || { tail -20 $(SAR_BUILD)/cosim/vlnggen.log; exit 1; }

# Run the self-checking testbench on the RTL
logic: rtl/sar.sv tb/sar_tb.sv $(SAR_DICE)
	mkdir -p $(SAR_BUILD)
	iverilog -g2012 -o $(SAR_BUILD)/sar_tb.vvp tb/sar_tb.sv rtl/sar.sv
	vvp -n $(SAR_BUILD)/sar_tb.vvp +dice=$(SAR_DICE)

# Run the same testbench on the synthesised netlist with the kit's cell models
sar_gates: $(SAR_BUILD)/sar_netlist.v tb/sar_tb.sv $(SAR_DICE)
	iverilog -g2012 -gno-specify -DGATE_LEVEL -DFUNCTIONAL -o $(SAR_BUILD)/sar_gates.vvp \
		tb/sar_tb.sv $(SAR_BUILD)/sar_netlist.v $(SAR_CELL_MODELS)/sg13g2_stdcell.v $(SAR_CELL_MODELS)/sg13g2_udp.v
	vvp -n $(SAR_BUILD)/sar_gates.vvp +dice=$(SAR_DICE)
