# Boost driver: coupling at the end of the on phase

At the end of each on phase the bottom plate, the top plate and the gate float together for a fraction of a nanosecond, held only by the on-resistance of the kick device to the rail. Any gate edge that couples into them then lifts the gate above its settled level, and that overshoot counts against the 1.90 V ceiling.

## What failed

The first kick gate was a nor on the rail, with the half's input on one of its pfet_01v8_lvt inputs (W 6, L 0.35) so that the plate would drop before the pull-down turned on. The rising input coupled through that device into the bottom plate, which rose by 0.11 V, and G1E reached 1.997 V at ss, 1.4 V, 0 C, against a settled level of about 1.86 V. A plain inverter on the delayed input removed that path, but then the delayed edge itself coupled into the plate through the kick pfet and the output pfet, and G1E still rose about 50 mV above its level at the end of each phase (1.875 V at ss, 1.4 V, 0 C).

## Fix

The kick pfet is driven by the delayed input, and the nfet that drops the bottom plate by the input itself. The plate starts to fall on the input edge, while the kick pfet is still on for a few hundred picoseconds, so the rail supplies a short crowbar current but the plate is never left floating high. The output pfet is split in two: a narrow one on the input, which connects the top plate to the gate before the kick, and a wide one on the delayed input, which keeps them connected until the plate has dropped. At ss, 1.4 V, 0 C the highest gate level is now 1.835 V, 6 mV below the highest top plate. It lies about 50 mV above the lowest level of the phase, which is the recovery of the rail after the edge.

The figures come from development runs of the bootdrv bench on the schematic at ss, 1.4 V, 0 C.
