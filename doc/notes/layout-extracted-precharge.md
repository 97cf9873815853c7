# Layout: the boosted level fell with the extracted wiring

## What failed

The first extraction of the drawn core lowered the boosted gate levels at ss, 1.1 V, 0 C far more than its wiring alone could explain. The core bench read 1.615 V on G1E in the third cycle (floor 1.66 V), and the same bench on the core's schematic without wire loads read 1.758 V.

The extraction adds about 12 fF to each gate line beyond the 20 fF that the schematic had assumed (31.9 fF on G1, 8.9 fF of it to VSS), and about 4 fF to each top plate of the drivers. That lowers the boost ratio by about 6 %. The larger loss came from the precharge. With the lower levels each half's precharge switch (nfet_01v8_lvt, W 2) has its source near 0.88 V and its gate on the other half's boosted output, which had fallen from 1.67 to 1.53 V. With the body effect at 0 C it was barely on, and the top plate stopped 54 mV below the rail (0.880 V against 0.934 V). Because each half's precharge is gated by the other half's level, the two losses fed each other.

## Fix

Both precharge switches are now 4 um wide. In a run of the same deck with only that change, the top plate reached the rail within 1 mV, and G1 read 1.733 V at the end of the third track phase instead of 1.692 V. Larger boost capacitors (19.6 um square instead of 18.8) gave less (1.709 V) and were not taken. On the redrawn core, before the rail and delay changes that followed it (doc/notes/layout-rail-recovery.md), the core bench read 1.668 V at ss (third cycle), and the bootdrv bench 1.678 V at ss, 1.1 V (fourth cycle).

The remaining dip is the rail's recovery after each kick. The rail falls by about 60 mV when G1 and G1E kick together and recovers over about 150 ns, because the clamp is a soft diode stack at 40 uA, so the lowest level of a phase comes about 30 ns after its edge.

The figures come from ngspice runs of the core bench deck at ss on the extracted netlist of the drawn core, with the clock generator and the boost rail as schematics.
