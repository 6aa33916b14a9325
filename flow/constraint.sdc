current_design antalon_logic

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# INPUTS
set inputs [get_ports {rst_n start range cancel trip}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 50 $inputs
set_input_delay -clock clk -min 2 $inputs

# START, CANCEL and TRIP come from other clock domains and reach only the first flop of their
# two-flop synchronisers. RST_N reaches only the asynchronous resets of the reset synchroniser,
# whose release is resynchronised. None of these paths is timed.
set_false_path -from [get_ports {start cancel trip rst_n}]

# RANGE must be valid when START rises and held for four periods, and the sequencer samples it two
# to three periods after START. It is timed as a synchronous input, which is the tighter case.

# OUTPUTS
# Each output drives the local inverter of an analog block.
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# PRE, FB and FBL come from rising-edge flops and must open their switches before REF, CHG and CMP
# move on the falling edge half a period later, so they get 115 ns of the period.
set_output_delay -clock clk -max 135 [get_ports {pre fb fbl}]
set_load 0.02 [all_outputs]
