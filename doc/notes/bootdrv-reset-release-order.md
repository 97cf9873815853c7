# Boost driver: order of release after the reset pulse

During the reset pulse MRESET holds the bottom plate at VSS while MCHARGE charges the top plate through MGUARD. The pulse must end with MCHARGE off before MRESET lets go.

## What failed

In one cut both devices were released by the same edge, and the gate level fell to 1.36 V at ss, 1.1 V, 0 C.

## Cause

MRESET switched off a fraction of a nanosecond before MCHARGE. The 30 uA still flowing through MCHARGE lifted the floating plate pair by 0.3 V in under a nanosecond, so the bottom plate started the off phase at 0.3 V instead of VSS and the kick lost that amount.

## Fix

MRESET is released three gate delays after MCHARGE (M21 to M26).

The figures in this note come from development runs of the bootdrv bench (the clock generator and the three drivers with their switch loads) on the schematic, with the nominal resistor and capacitor models of the kit.

This driver was later replaced by the differential bootstrapped inverter (see the note on the boost rail diode spread).
