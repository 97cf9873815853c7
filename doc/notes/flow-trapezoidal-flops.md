# Synthesised self-test logic lost a count under trapezoidal integration

The synthesised tatsu_selftest (build/selftest/tatsu_selftest.spice, 79 cells, 960 transistors) was simulated at tt, 1.1 V and 27 C with a 1 MHz clock, a reset, and TEST high for one rising edge with HLEN at 0. HOLD must rise on the next falling edge and fall 16 cycles later.

With ngspice's default trapezoidal integration and a step bound of 5 or 20 ns, HOLD rose at 4.004 us and never fell. Bit 7 of the cycle counter was set at the falling edge of 19 us, where only bits 0 to 3 change, so the counter wrapped past zero instead of ending the stretch. With a 1 ns bound the same deck was correct, at 14.8 s of CPU time per clock cycle, so the error is in the integration and not in the netlist.

With gear integration, the setting of the project's [spice] options, the deck is correct at a 20 ns and at a 100 ns step bound. HOLD crosses half the supply 3.6 ns after CLK falls through it at 4 us, and falls at 20.0024 us, 16 cycles later, and stays low before the request and after the stretch. The run takes 1.6 s of CPU time per clock cycle at 20 ns and 1.3 s at 100 ns, on one thread. Any deck that simulates the logic must therefore run with method=gear.
