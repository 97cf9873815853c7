# Boost driver: precharge clamp device

The boosted level is set by the charge left on the boost capacitor at the end of the off phase: the top plate sits one clamp drop above VSS and the bottom plate one lifter drop below VDD, so the kick is referred to VSS at both ends and does not follow the supply.

## What failed

The first cut used diode-connected nfet_01v8_lvt devices (W 0.42, L 12) as the top plate clamp and as the bottom plate lifter. At the end of the off phase the top plate was at 0.95 V and the bottom plate at 0.36 V, so the gate reached only 1.59 V at ss, 1.1 V, 0 C, below the 1.66 V that the switches need.

## Cause

The clamps end the off phase in a tail of a few tens of nanoamperes, where a low-threshold diode drops 0.75 to 0.95 V. Two such drops are about 0.3 V short of the required sum, and a stack of two diodes per clamp would spread by 0.4 V over the corners.

## Fix

Both clamps are single pfet_01v8 drops (W 0.84, L 1), whose narrow-width threshold gives 1.0 to 1.1 V at ss and 0 C and about 0.95 V at ff and 70 C. Longer channels lower the corner spread but make the level depend on where the tail starts, which moves it with the supply (see the note on clamp tails and the supply).

The figures in this note come from development runs of the bootdrv bench (the clock generator and the three drivers with their switch loads) on the schematic, with the nominal resistor and capacitor models of the kit.

This driver was later replaced by the differential bootstrapped inverter (see the note on the boost rail diode spread).
