# sar_ctrl at 32 MHz, registers on both edges of CLK
source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ELECTRICAL
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]   ;# clock buffer
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]   ;# SR latch, reset source
set_load 0.010 [all_outputs]   ;# driver buffer input

# INPUTS
set outside [at_mean_arrival clk]

# CMP is registered at the fall of CLK. The comparator decides 5.3 ns (tt) to 7 ns (ss) after CLKC rises.
set_input_delay {*}$outside -max 10.0 [get_ports cmp]   ;# decision and SR latch
set_input_delay {*}$outside -min 1.0 [get_ports cmp]    ;# fastest latch change

# The reset is asynchronous and meets the two-flop synchroniser, so it keeps a bound but no hold check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]   ;# reset to synchroniser
set_false_path -hold -from [get_ports rst_n]   ;# asynchronous reset

# OUTPUTS
# Each output settles within 3 ns of the CLK edge that launched it, rise or fall, which leaves the
# analog blocks 12.6 ns of the half cycle. A delay set without -add_delay drops the fall-edge ones,
# so those come last.
set settle 3.0
set late [expr {$clk_period / 2 - $settle}]
set data [get_ports -filter "direction == output && name != clkc" *]
set_output_delay {*}$outside -max $late $data   ;# settle after a rise
set_output_delay {*}$outside -min 0.0 $data   ;# no change before the edge
set_output_delay {*}$outside -max $late -clock_fall -add_delay $data   ;# settle after a fall
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $data

# CLKC is CLK through a gate, so it leads the registers' deeper tree. An early rise only takes that
# lead from the plates' settling, and the SR latch holds CMP through an early fall.
set_output_delay {*}$outside -max $late [get_ports clkc]   ;# within 3 ns after
set_output_delay {*}$outside -min 1.0 [get_ports clkc]   ;# within 1 ns before
set_output_delay {*}$outside -max $late -clock_fall -add_delay [get_ports clkc]
set_output_delay {*}$outside -min 1.0 -clock_fall -add_delay [get_ports clkc]
