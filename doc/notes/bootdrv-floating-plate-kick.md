# Boost driver: kick on the floating plate pair

While the bottom plate is between its drivers, the boost capacitor and its two plates float together with only about 0.1 pF to ground. Any charge that reaches either plate then moves the gate by tens of millivolts.

## What failed

At the end of each on phase the gate rose up to 43 mV above its level for about a nanosecond (ss, 1.1 V, 0 C), and that overshoot counts against the 1.90 V ceiling.

## Cause

The nand that drives MKICK released the bottom plate one gate delay before MRESET took it. The channel charge and gate coupling of the 10 um MKICK were dumped onto the floating pair.

## Fix

The nand pull-ups (M11, M12) are minimum width, so kick_n rises slowly and MRESET holds the bottom plate before MKICK lets go. CPAD, which MTOP ties to the top plate during the on phase, more than doubles the capacitance of the pair to ground. The overshoot is now below 3 mV, and the largest pair on MTOP is 1.875 V at ss, 1.4 V, 0 C.

The figures in this note come from development runs of the bootdrv bench (the clock generator and the three drivers with their switch loads) on the schematic, with the nominal resistor and capacitor models of the kit.

This driver was later replaced by the differential bootstrapped inverter (see the note on the boost rail diode spread).
