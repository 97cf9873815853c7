# Boost driver: coupling at the end of the on phase

At the end of each on phase the bottom plate, the top plate and the gate float together for a fraction of a nanosecond, held only by the on-resistance of the kick device to the rail. Any gate edge that couples into them then lifts the gate above its settled level, and that overshoot counts against the 1.90 V ceiling.

## What failed

The first kick gate was a nor on the rail, with the half's input on one of its pfet_01v8_lvt inputs (W 6, L 0.35) so that the plate would drop before the pull-down turned on. The rising input coupled through that device into the bottom plate, which rose by 0.11 V, and G1E reached 1.997 V at ss, 1.4 V, 0 C, against a settled level of about 1.86 V.

## Fix

The kick is now a plain inverter on the rail, driven by the delayed input that also turns on the lower pull-down device. The plate drops as the pull-down starts, so the output conducts briefly from the top plate while it falls, and that charge is restored by the precharge in the same off phase. The kick pfet is W 2 and the output pfet W 2, which also cuts their coupling. The highest gate level is now 1.868 V at ss, 1.4 V, 0 C.

The figures before the fix come from development runs of the bootdrv bench on the schematic at ss, 1.4 V, 0 C, and the figure after it from the sign-off run listed in the README.
