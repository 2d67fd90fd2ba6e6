SEQ_RTL   := rtl/lismon_seq.sv
SEQ_BUILD := build/seq
SEQ_KIT   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# ngspice loads the libvvp of Icarus 13.0, which refuses images from other
# releases, so the image must come from the iverilog of that release.
SEQ_IVERILOG ?= iverilog

.PHONY: seq seq-bench seq-lint seq-synth

seq: $(SEQ_BUILD)/lismon_seq_cosim.vvp $(SEQ_BUILD)/lismon_seq_cells.spice $(SEQ_BUILD)/clock.spice

# kit models of the cells that the RTL instantiates
$(SEQ_BUILD)/kit_models.v: $(SEQ_RTL) lismon/kit_cells.py
	mkdir -p $(@D)
	python3 -m lismon.kit_cells verilog $(SEQ_RTL) $@

$(SEQ_BUILD)/lismon_seq_cosim.vvp: $(SEQ_RTL) tb/lismon_seq_cosim.sv $(SEQ_BUILD)/kit_models.v
	$(SEQ_IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s lismon_seq_cosim $^ $(SEQ_KIT)/verilog/sg13g2_udp.v

# gate-level netlist on the typical Liberty, and the same as a SPICE subcircuit of kit cells
$(SEQ_BUILD)/lismon_seq.json: $(SEQ_RTL) mk/seq_synth.tcl
	mkdir -p $(@D)
	SEQ_LIBERTY=$(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib SEQ_RTL=$(SEQ_RTL) SEQ_JSON=$@ \
		SEQ_NETLIST=$(SEQ_BUILD)/lismon_seq_cells.v yosys -q -l $(SEQ_BUILD)/synth.log -c mk/seq_synth.tcl

$(SEQ_BUILD)/lismon_seq_cells.spice: $(SEQ_BUILD)/lismon_seq.json lismon/kit_cells.py
	python3 -m lismon.kit_cells spice $< lismon_seq $@

$(SEQ_BUILD)/clock.spice: lismon/clock.py
	mkdir -p $(@D)
	python3 -m lismon.clock $@

seq-bench:
	python3 tb/sequencer.py

seq-lint: $(SEQ_BUILD)/kit_models.v
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-SPECIFYIGN --top-module lismon_seq $(SEQ_RTL) $(SEQ_BUILD)/kit_models.v
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-SPECIFYIGN --top-module lismon_seq_cosim $(SEQ_RTL) tb/lismon_seq_cosim.sv $(SEQ_BUILD)/kit_models.v

seq-synth: $(SEQ_BUILD)/lismon_seq_cells.spice
