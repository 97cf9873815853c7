# Clock generator: the HOLD port and the hold phase net shared a name

## What failed

The clock generator's hold phase is the output of the NOR that waits for track to end, and its net was labelled hold. The first netlist with the new HOLD port, read before any simulation, had both names on one net, because SPICE names are not case-sensitive. Every bench would have driven the hold phase NOR's output from the self-test logic or the tie cell, so the tie cell alone would have held P2 low for good.

## Fix

The internal net is now hold_phase, and HOLD appears in the netlist only on the port and on the gates of the hold inverter.
