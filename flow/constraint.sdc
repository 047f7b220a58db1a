current_design ktm_trim_reg

# CLOCKS
# sen is a clock of its own, because its rising edge closes the frame and loads the code. The host
# moves sen only on falling edges of sclk, which the 40 ns waveform with edges at 10 and 30 ns
# stands for, so every path between the two clocks gets half an sclk period.
create_clock -name sclk -period 20 [get_ports sclk]
create_clock -name sen -period 40 -waveform {10 30} [get_ports sen]
set_clock_uncertainty 0.2 [all_clocks]

# INPUTS
# sdi changes after the host's falling edge of sclk
set_input_transition 0.2 [all_inputs]
set_input_delay -clock sclk -max 12 [get_ports sdi]
set_input_delay -clock sclk -min 8 [get_ports sdi]

# rst_n is asynchronous and is released with sen high and sclk stopped, at least one sclk period
# before the next frame, so its release is not timed against either clock. The input delay only
# gives the port a reference.
set_input_delay -clock sclk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# t is a static level into the trim load's bit inverters
set_load 0.01 [all_outputs]
set_output_delay -clock sen 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
