SEQ_RTL   := rtl/lismon_seq.sv
SEQ_BUILD := build/seq
SEQ_KIT   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_FLOW  := build/flow
SEQ_FINAL := $(SEQ_FLOW)/results/ihp-sg13g2/lismon_seq/base

# subcircuit pins, as the supply bench connects them
SEQ_PINS  := clk,rst_n,wake,enable,preset,clamp,track,ready,live

# ngspice loads the libvvp of Icarus 13.0, which refuses images from other
# releases, so the image must come from the iverilog of that release.
SEQ_IVERILOG ?= iverilog

.PHONY: seq seq-bench seq-lint seq-flow

seq: $(SEQ_BUILD)/lismon_seq_cosim.vvp $(SEQ_BUILD)/lismon_seq_routed.spice $(SEQ_BUILD)/lismon_logic.spice \
	$(SEQ_BUILD)/clock.spice

# kit models of the cells that the RTL instantiates
$(SEQ_BUILD)/kit_models.v: $(SEQ_RTL) lismon/kit_cells.py | $(VENV_STAMP)
	mkdir -p $(@D)
	$(PYTHON) -m lismon.kit_cells verilog $(SEQ_RTL) $@

$(SEQ_BUILD)/lismon_seq_cosim.vvp: $(SEQ_RTL) tb/lismon_seq_cosim.sv $(SEQ_BUILD)/kit_models.v
	$(SEQ_IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s lismon_seq_cosim $^ $(SEQ_KIT)/verilog/sg13g2_udp.v

# routed netlist from the OpenROAD flow, as a SPICE subcircuit of kit cells with the extracted wire
# capacitance. The final netlist leaves out the fill cells, which have no devices.
$(SEQ_FINAL)/6_final.v: $(SEQ_RTL) flow/run.sh flow/config.mk flow/lismon_seq.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/connect_clock_gate.tcl
	rm -rf $(SEQ_FLOW)
	flow/run.sh $(SEQ_FLOW) > $(SEQ_FLOW).log 2>&1 || { tail -40 $(SEQ_FLOW).log; exit 1; }

$(SEQ_FINAL)/6_final.spef: $(SEQ_FINAL)/6_final.v

$(SEQ_BUILD)/lismon_seq_routed.json: $(SEQ_FINAL)/6_final.v
	mkdir -p $(@D)
	yosys -q -p "read_liberty -lib $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_verilog $<; hierarchy -check -top lismon_seq; write_json $@"

$(SEQ_BUILD)/lismon_seq_routed.spice: $(SEQ_BUILD)/lismon_seq_routed.json $(SEQ_FINAL)/6_final.spef lismon/kit_cells.py | $(VENV_STAMP)
	$(PYTHON) -m lismon.kit_cells spice $< $(SEQ_FINAL)/6_final.spef lismon_seq $(SEQ_PINS) $@

# the whole logic at transistor level: the always-on part and header on vddd, the routed sequencer
# on vddd_seq
$(SEQ_BUILD)/lismon_logic.spice: $(SEQ_BUILD)/lismon_seq_routed.spice cells/lismon_power.spice lismon/kit_cells.py | $(VENV_STAMP)
	$(PYTHON) -m lismon.kit_cells logic $(SEQ_BUILD)/lismon_seq_routed.spice cells/lismon_power.spice $@

$(SEQ_BUILD)/clock.spice: lismon/clock.py $(SEQ_RTL) | $(VENV_STAMP)
	mkdir -p $(@D)
	$(PYTHON) -m lismon.clock $@

seq-bench: venv
	$(PYTHON) tb/sequencer.py

seq-lint: $(SEQ_BUILD)/kit_models.v
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-SPECIFYIGN --top-module lismon_seq $(SEQ_RTL) $(SEQ_BUILD)/kit_models.v
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-SPECIFYIGN --top-module lismon_seq_cosim $(SEQ_RTL) tb/lismon_seq_cosim.sv $(SEQ_BUILD)/kit_models.v
	# the ready hold is a latch of two gates, so its loop is meant
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNOPTFLAT --top-module lismon_power rtl/lismon_power.sv

seq-flow: $(SEQ_BUILD)/lismon_seq_routed.spice
