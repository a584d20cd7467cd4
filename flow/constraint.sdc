# adc_logic constraints

# Clocks
# The taps run up to about 6 MHz at the fast corner and 1.5 times that at
# over-range (111 ns), so their domains are timed at 100 ns.
create_clock -name clk -period 500 [get_ports clk]
create_clock -name tap_p -period 100 [get_ports tap_p]
create_clock -name tap_n -period 100 [get_ports tap_n]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5% at every corner
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Sampler words, decided within 50 ns of the rising clock edge
set samplers [get_ports {ph_p[*] ph_n[*]}]
set_input_delay -clock clk -max 50 $samplers
set_input_delay -clock clk -min 2 $samplers

# DAC drive and code, launched on the falling edge
# An output delay of 240 ns against the next rising edge leaves every output
# 10 ns after the falling edge to reach the DAC or the code reader.
set_output_delay -clock clk -max 240 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Tap counters into the sampling domain
# A counter is used only when its last change came at least five ring states
# (25 ns at 9 MHz) before the clock edge, and the other one is discarded. The
# path from the tap register to the sampling register is held to 10 ns, which
# leaves 15 ns for the two clock trees, and has no hold check because the
# next change comes at least as late after the edge.
foreach tap {tap_p tap_n} {
  set_max_delay 10 -ignore_clock_latency -from [get_clocks $tap] -to [get_clocks clk]
  set_false_path -hold -from [get_clocks $tap] -to [get_clocks clk]
}

# Asynchronous reset, released through a synchroniser in every domain
# It is held to the same 10 ns path bound and has no removal check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
