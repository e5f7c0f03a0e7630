current_design laucap_seq

# ORFS takes the synthesis clock period from the line that sets clk_period
set clk_period 39.0625

# registers on both edges of CLK, so paths of half a period are normal
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# asynchronous inputs
# EN, TEST_EN, TEST_SIGN and TEST_RUN have no clock and enter two-stage
# synchronisers, as does the release of RST_N, so they get no hold check and a
# max delay that keeps their wires to the first stage short
set asynchronous [get_ports {rst_n en test_en test_sign test_run}]
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# a level shifter's input pair and the wire to it, about 30 fF, an estimate
set_load 0.03 [all_outputs]

# phase outputs
# each output drives a level shifter that takes up to 15 ns at the slow corner,
# so an output delay of 15 ns against both edges of CLK makes every phase
# settle at the switches before the next half-period slot
set shifter_delay 15.0
set_output_delay -max $shifter_delay -clock clk [all_outputs]
set_output_delay -max $shifter_delay -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock clk -add_delay [all_outputs]
