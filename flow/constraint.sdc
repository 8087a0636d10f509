# Test-mode counter: clk_div from the divider, REF_CLK and the rest from the tester

create_clock -name clk_div -period 1.25 [get_ports clk_div]
create_clock -name REF_CLK -period 10 [get_ports REF_CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clk_div comes from the converter's output inverter, about as strong as a buf_4.
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# Tester pins, timed to REF_CLK
set ref_inputs [get_ports {RST_N START WINDOW[*] COUNT_MIN[*] COUNT_MAX[*]}]
set_input_delay -clock REF_CLK -max 3.0 $ref_inputs
set_input_delay -clock REF_CLK -min 0.5 $ref_inputs
set_load 0.01 [all_outputs]
set_output_delay -clock REF_CLK -max 3.0 [all_outputs]
set_output_delay -clock REF_CLK -min 0.0 [all_outputs]

# Crossings
# The clocks are unrelated. The gate goes into clk_div and the acknowledge
# comes back through two flops each, and the clear is released while the
# synchronised gate is still low, so these paths are cut.
set_false_path -from [get_clocks REF_CLK] -to [get_clocks clk_div]
set_false_path -from [get_clocks clk_div] -to [get_cells ack_sync_1*]

# The count is read a fixed wait after the gate closes (SETTLE_PERIODS in the
# RTL), so that wait bounds the crossing. OpenSTA's -ignore_clock_latency is
# the -datapath_only of other timers.
set settle_periods 2
set_max_delay [expr {$settle_periods * 10.0}] -ignore_clock_latency \
    -from [get_clocks clk_div] -to [get_clocks REF_CLK]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks REF_CLK]
