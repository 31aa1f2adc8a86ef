current_design hall_seq

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# the clock and the reset come from VDDD CMOS logic; each output drives one
# sg13g2_buf_1 ahead of the driver's level shifters
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# outputs: settled within 3 us of either clock edge, 2 us before the next one,
# and held until the edge
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0 $outputs
set_output_delay -clock clk -clock_fall -add_delay -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0 $outputs

# rst_n is asynchronous, and two registers synchronise its release. its input delay
# only gives the timer a clock. the exceptions below replace its checks, so it must
# reach every register's reset within a tenth of the period
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {0.1 * $clk_period}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
