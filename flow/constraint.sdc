# kvga_seq timing constraints

# The flow's synthesis takes its delay target from a line of exactly this form
set clk_period 5.0
set io_delay 1.0

create_clock -name clk -period $clk_period [get_ports clk]

# Inputs from a synchronous source, and the registered output. rst_n can fall at
# any time, but the source releases it on its clock, so recovery and removal are timed.
set_input_delay $io_delay -clock clk [get_ports {rst_n frame code[*] hold[*]}]
set_output_delay $io_delay -clock clk [get_ports {att[*]}]

# en is asynchronous and only clears or feeds the two-flop synchroniser
set_false_path -from [get_ports en]

# Derate cell and wire delays by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
