current_design tatsu_selftest

# sample clock, 1 MHz, 50 % duty
create_clock -name CLK -period 1000 -waveform {0 500} [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the tester changes TEST, HLEN and RESETN with the rising edge of CLK, and
# its pins, the pads and the wiring place the change 0 to 200 ns after that
# edge here. the minimum of 0 times hold and removal against the very edge the
# inputs change with, and the maximum leaves 800 ns to the edge that takes them
set tester_inputs [get_ports {TEST HLEN[*] RESETN}]
set_input_delay -clock CLK -max 200 $tester_inputs
set_input_delay -clock CLK -min 0 $tester_inputs
set_input_transition 0.5 [all_inputs]

# HOLD gates the clock generator and the tester strobes RECORD, both at the
# rising edge of CLK. they move on falling edges, and must settle 100 ns
# before the rising edge for the clock generator's gating and the pad
set_output_delay -clock CLK -max 100 [get_ports {HOLD RECORD}]
set_output_delay -clock CLK -min 0 [get_ports {HOLD RECORD}]

# wiring to the clock generator and the pad
set_load 0.05 [all_outputs]
