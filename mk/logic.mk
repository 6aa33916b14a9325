LOGIC_BUILD ?= build
LOGIC_RTL := rtl/antalon_counter.sv rtl/antalon_seq.sv rtl/antalon_logic.sv
LOGIC_CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3

.PHONY: cosim drivers synth sequences logic-test logic-bench

cosim: $(LOGIC_BUILD)/antalon_logic_cosim.vvp

# The kit's buffers between the cosim bridges and the analog controls
drivers: $(LOGIC_BUILD)/antalon_logic_drivers.spice

synth: $(LOGIC_BUILD)/antalon_logic_cells.spice

logic-test: $(LOGIC_BUILD)/antalon_logic_tb.vvp
	vvp -n $<

# The sign-off's logic bench run by hand, with its trip table and logs left in the folder.
logic-bench:
	@mkdir -p $(LOGIC_BUILD)/logic_bench
	SIGNOFF_DIR=$(LOGIC_BUILD)/logic_bench PYTHONPATH=python $(PYTHON) -m antalon.logic_bench

# The wrapper comes first so that its timescale covers every module.
$(LOGIC_BUILD)/antalon_logic_cosim.vvp: rtl/antalon_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s antalon_logic_cosim -o $@ $^

$(LOGIC_BUILD)/antalon_logic_tb.vvp: tests/logic/antalon_logic_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s antalon_logic_tb -o $@ $^

$(LOGIC_BUILD)/antalon_logic_syn.json: syn/antalon_logic.tcl $(LOGIC_RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp BUILD=$(abspath $(LOGIC_BUILD)) yosys -q -l $(LOGIC_BUILD)/antalon_logic_syn.log -c syn/antalon_logic.tcl

$(LOGIC_BUILD)/antalon_logic_cells.spice: syn/spice_netlist.py $(LOGIC_BUILD)/antalon_logic_syn.json
	$(PYTHON) syn/spice_netlist.py netlist $(LOGIC_BUILD)/antalon_logic_syn.json $(LOGIC_CELL_LIBRARY) $@

$(LOGIC_BUILD)/antalon_logic_drivers.spice: syn/spice_netlist.py
	@mkdir -p $(@D)
	$(PYTHON) syn/spice_netlist.py cells $(LOGIC_CELL_LIBRARY) $@ sky130_fd_sc_hd__buf_2

# GENERATED SEQUENCES
# Benches that judge crossing times alone run the front end from the controls that the RTL gives
# on their own pin schedule, without the clock and the cosim logic.
SEQUENCED := ripple cancel_ripple cancel_low cancel_high model/conversion model/cancel_conversion

sequences: $(SEQUENCED:%=$(LOGIC_BUILD)/sequences/%.spice)

$(LOGIC_BUILD)/antalon_sequence_tb.vvp: tb/logic/antalon_sequence_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s antalon_sequence_tb -o $@ $^

# the model bench's decks name their conversion here, the sign-off benches in their post
$(LOGIC_BUILD)/sequences/model/conversion.spice: PLAN = --plan L22
$(LOGIC_BUILD)/sequences/model/cancel_conversion.spice: PLAN = --plan L22g50m

$(LOGIC_BUILD)/sequences/%.spice: tb/%.spice tb/clock.spice signoff/antalon.toml python/antalon/sequence.py python/antalon/model.py $(LOGIC_BUILD)/antalon_sequence_tb.vvp
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m antalon.sequence $* $@ $(PLAN)
