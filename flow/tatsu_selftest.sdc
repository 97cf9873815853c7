current_design tatsu_selftest

# sample clock, 1 MHz, 50 % duty
create_clock -name CLK -period 1000 -waveform {0 500} [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester changes TEST, HLEN and RESETN with the rising edge of CLK at its
# own pins. The pads and wiring put them at these pins from 0 to 200 ns after
# that edge, so the rising edge that takes them is at least 800 ns away while
# the minimum of 0 keeps each input's hold and removal checks against the edge
# it changes with.
set tester_inputs [get_ports {TEST HLEN[*] RESETN}]
set_input_delay -clock CLK -max 200 $tester_inputs
set_input_delay -clock CLK -min 0 $tester_inputs
set_input_transition 0.5 [all_inputs]

# HOLD gates the clock generator and RECORD is strobed by the tester, each at
# the rising edge of CLK. Both move on falling edges, and 100 ns is left
# before the rising edge for the clock generator's gating and the pad to the
# tester.
set_output_delay -clock CLK -max 100 [get_ports {HOLD RECORD}]
set_output_delay -clock CLK -min 0 [get_ports {HOLD RECORD}]
set_load 0.05 [all_outputs]
