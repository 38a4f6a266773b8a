current_design trim_sar

set data_outputs [get_ports {code[*] half cmp_en done gain[*]}]

# CLOCK
# The period stays a literal because ORFS reads it from this line for ABC.
create_clock -name clk -period 1000 [get_ports clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs] ;# buf_2 input and a short wire

# COMPARATOR
# The latch decides on the falling edge and its set-reset stage holds q until
# the next decision, so cmp moves only in the 400 ns after a fall.
set_input_delay -clock clk -clock_fall -max 400 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# GAIN PINS
# The pins come from a register on clk, or change in reset. In reset they
# pass straight to gain while no search runs, so that path is not timed.
set_input_delay -clock clk -max 400 [get_ports {g[*]}]
set_input_delay -clock clk -min 0 [get_ports {g[*]}]
set_false_path -from [get_ports {g[*]}] -to [get_ports {gain[*]}]

# DAC, PREAMP AND GAIN SWITCHES
set_output_delay -clock clk -max 100 $data_outputs
set_output_delay -clock clk -min 0 $data_outputs

# RESET
# rst_n is asynchronous and the synchroniser holds the state register for two
# edges after its release. It keeps a bound of half a period rather than a
# false path, so the release reaches every register before the state may move.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 500
set_false_path -hold -from [get_ports rst_n]
