# Clock generator: RC delay driver

The early fall of P1E and both non-overlap gaps come from three res_high_po and cap_mim_m3_1 delays (65 kohm, 55 fF), each driven by an inverter and restored by another.

## What failed

With a 0.2 pF delay capacitor and a minimum inverter driving it, the gaps at the switch gates were 3 ns at ff, 1.4 V, 70 C but 14 to 19 ns at ss, 1.1 V, 0 C, above the 15 ns limit.

## Cause

At ss, 1.1 V the driving inverter had a higher resistance than the delay resistor, so the delay followed the transistor corner instead of the RC product.

## Fix

The capacitor is 55 fF, the resistor 65 kohm, and the driving inverter has twice the width. The gaps are now 3.1 ns at ff, 1.4 V, 70 C and 4.9 ns at ss, 1.1 V, 0 C, and P1E falls 3.5 to 7.3 ns before P1.

The figures in this note come from development runs of the bootdrv bench (the clock generator and the three drivers with their switch loads) on the schematic, with the nominal resistor and capacitor models of the kit.
