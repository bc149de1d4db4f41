# ----------------------------------------------------------------------------------------------
# constraint.sdc  decimator clock, ports and derate
# ----------------------------------------------------------------------------------------------
current_design decim_sinc3

# 14.08 MHz is 71.02 ns: 70 ns leaves 1.4 % margin
set clk_period 70.0
set io_pct     0.2

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# BIT from the quantizer's latch, PD from the chip
set inputs [list [get_ports BIT] [get_ports PD]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $inputs
set_input_delay  -clock clk -max [expr {$clk_period * $io_pct}] $inputs
set_input_delay  -clock clk -min 0.0                            $inputs

set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period * $io_pct}] [all_outputs]
set_output_delay -clock clk -min 0.0                            [all_outputs]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05
