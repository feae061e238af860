current_design tilvox_trim

# CLOCK
set clk_period 100000
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVES AND LOADS
# Every logic port of the macro meets a kit buf_1, in both directions.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.0023 [all_outputs] ;# buf_1 A at its largest over tt, slow and fast (pF)

# The kit's Liberty sets no fanout limit, so the SDC gives one.
set_max_fanout 10 [current_design]

# INPUTS
# The tester's pins (trim_start, trim_load, trim_in) are taken as launched
# from a CLK edge. 10 us max leaves the rest of the cycle for the macro, and
# 0 min lets a pin move right at the edge.
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] [get_ports {trim_start trim_load trim_in[*]}]
set_input_delay -clock clk -min 0 [get_ports {trim_start trim_load trim_in[*]}]

# rst_n is asserted at any time and released through reset_sync. We time it
# as a clocked input so that recovery and removal at the first stage and the
# wire to it stay bounded, rather than cut it.
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# dout comes from the slicer with no relation to CLK and is caught by
# dout_sync. The same budget bounds its wire to the first stage, and the
# second stage resolves metastability.
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] [get_ports dout]
set_input_delay -clock clk -min 0 [get_ports dout]

# OUTPUTS
# code, hold and fast set the trim DAC and the servo switches by level, and
# trim_done goes to a pin. 10 us of the cycle is kept for the receiving
# buffers and their settling, and 0 min checks that none moves ahead of the
# edge at the port.
set_output_delay -clock clk -max [expr {0.1 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
