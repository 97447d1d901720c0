set period 20.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparator's NAND latch sets decision after strobe rises, a cycle before the edge
# that reads it, and holds it until the next strobe.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports decision]
set_input_delay -clock clk -min 1.0 [get_ports decision]

# Outputs reach the trim switches and the detectors through kit buffers.
set_output_delay -clock clk -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS ENABLE
# en moves at any time against clk and drives only asynchronous clear and set pins. Its
# paths get no hold or removal check, and are held to one period in place of a recovery
# check, so that its assertion reaches every register it drives within a cycle. Registers
# cleared by a reset synchroniser on en are timed as any register path, recovery and
# removal included.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay $period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
