# Track-phase kick on the OTA first stage

In track the outputs are shorted while the Miller capacitors still hold the last differential output. The short moves each X node by about half the held output times Cc/(Cc + Cx), up to 0.17 V, and the first stage, which has no differential feedback in track, recovers with a time constant near 0.5 us. About a third of the kick is still present when the top plates are released.

## Failure

The gate charge of the input pair depends on its drain voltage through the overlap and fringe capacitance, about 64 fF for each 240 um wide device. When X settles in hold, that charge moves onto the top plates. The held output then carried 1.7 % of the previous held output, a 6.9 mV error at a DC input of 0.4 V at tt. The op point reports only the intrinsic Cgd (about 1 fF), so the effect does not show in a device table.

## Fix

C7 (INP to X2) and C8 (INN to X1) cancel the drain-side gate charge of the pair for a differential kick. With the 180/0.67 um pair they are 4.85 by 4.85 um. The residual held error in the clocked scratch bench at plus and minus 0.4 V is 0.26 mV at tt, 1.2 mV at ss and 0.54 mV at ff, which includes the unboosted scratch switches. Each capacitor adds about its own value to Cin.
