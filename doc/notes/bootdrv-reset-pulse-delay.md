# Boost driver: reset pulse delay

The reset pulse is timed by a res_high_po and cap_mim_m3_1 delay (160 kohm, 0.2 pF). It must be long enough for MGUARD to charge the top plate at ss, 1.1 V, where MGUARD has little overdrive and needs about 30 ns.

## What failed

The first delay was a chain of long-channel inverters (W 0.42, L 4). At ss, 1.1 V, 0 C each stage took over 100 ns, because the narrow pfet_01v8 threshold is close to 1 V, and the pulse lasted about 330 ns instead of 20 ns. The levels found with that chain were right by accident and moved by 0.1 V once the pulse was shortened.

## Fix

The RC delay varies by less than 2 times over the corners instead of more than 10 times. The pulse is 40 ns at ss, 1.1 V, 0 C and 23 ns at ff, 1.4 V, 70 C, and MGUARD is 8 um wide.

The figures in this note come from development runs of the bootdrv bench (the clock generator and the three drivers with their switch loads) on the schematic, with the nominal resistor and capacitor models of the kit.

This driver was later replaced by the differential bootstrapped inverter (see the note on the boost rail diode spread).
