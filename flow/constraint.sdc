set period 195.3125

# CLOCK
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# MICROCONTROLLER SIDE
# Its registers run on CLK with a few levels of logic either side of ours, so a third of the
# period goes to it each way. Its fastest input path is a register straight to the pin.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock CLK -max [expr {$period / 3}] $inputs
set_input_delay -clock CLK -min 0.5 $inputs
set_load 0.02 [all_outputs]
set_output_delay -clock CLK -max [expr {$period / 3}] [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
