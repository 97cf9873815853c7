# Mismatch draw and netlist order

The kit draws each mismatch parameter in the order in which the devices appear in the netlist, so the seed alone does not fix which device gets which draw. When the bench sources and the ADC capacitors were moved into benches/sources.spi, ahead of the device under test, every device of the circuit received other draws under the same 30 seeds. The worst held_error_mismatch sample went from 2.95 mV (seed 13, vid -0.4 V) to 3.85 mV (seed 11, vid 0.4 V) at ss, 1.1 V, 0 C, with no change to any cell. Both sets are whole-circuit runs of the held bench on the schematic.

The row is met in both, but the second set shows that the margin is about 0.15 mV and not 1 mV. The draw of the committed netlist order is the one that is signed off, and no order was chosen for its result. No circuit change has been made yet. The loads of the first stage lost three quarters of their area in the rework of the common-mode loop (see the note on CMFB loop bandwidth), which roughly doubled their share of the offset, so they are the first place to win the margin back.
