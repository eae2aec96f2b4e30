current_design crimsar_sar

# CLOCK
# The slow range's 1 MHz clock stretches every path of the 16 MHz one.
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every bench puts 20 fF on each logic output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DEC
# STROBE rises at CLK's falling edge, and the comparator's SR latch holds DEC until the next
# strobe, so DEC is launched by the falling edge and captured by the next rising one.
# The minimum is the fastest STROBE to DEC decision, 0.225 ns (slow range, full-scale overdrive),
# from `make comparator_overdrive` at ff_hot on the schematic; the comparator bench's 0.5 LSB
# decisions there take 0.332 ns at the least. The block's own CLK to STROBE delay is left out of
# it, which only makes the hold check harder.
# The maximum is the specification's 25 ns decision time in the fast range plus 2 ns for CLK to
# STROBE, which is 1.76 ns at the slow corner in the routed block of scripts/flow.py.
set_input_delay -clock clk -clock_fall -min 0.225 [get_ports DEC]
set_input_delay -clock clk -clock_fall -max 27.0 [get_ports DEC]

# PD
# PD is asynchronous to CLK. It resets the release synchronizer at once and reaches the clock
# gate's latch, which passes it only while CLK is low, so its paths get a one-period bound and no
# hold check.
set_input_delay 0 -clock clk [get_ports PD]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# OUTPUTS
# No output delays. The analog controls are timed in the convert bench, where the logic runs as
# stdcell transistors, and the microcontroller reads DOUT while DONE is high for a whole cycle.
# The DOUT latches get no clock either. DONE opens them for all of state 14, and no decision
# changes as they close.
