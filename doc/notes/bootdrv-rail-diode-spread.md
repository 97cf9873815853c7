# Boost rail: spread of a stack of switch replicas

The differential driver takes both the precharge of its top plates and the kick of its bottom plates from one rail, so the boosted level is about 2k times the rail. The rail is set by diode-connected nfet_01v8_lvt devices on a current mirrored from IBIAS.

## What failed

Two stacked diodes, each with its gate on its own drain, were sized first (W 8 to 32, L 1, 10 uA). They drop 1.13 to 1.27 V at ss and 0 C but only 0.94 to 1.11 V at ff and 70 C, a spread of 0.17 to 0.19 V. With k near 0.9 the boosted level then moves by about 0.3 V between the corners, while the floor of the gate-drive window moves by only 0.1 V (1.66 V at ss, 1.56 V at ff) and the 1.90 V ceiling not at all. The level tracked the switch threshold about three times too strongly.

## Cause

Each replica runs in weak or moderate inversion, where the gate voltage falls with temperature and with the fast process, and the stack doubles that movement before 2k doubles it again.

## Fix

The two devices form one long diode instead. Both gates sit on the top drain, so the lower device is cascoded by the upper one and the pair acts as a single device of L 4. At W 4.9 and about 38 uA this composite sits near its zero temperature coefficient point. In the bootdrv bench the rail is 0.972 V at ss, 1.4 V, 0 C and 0.997 V at ff, 1.4 V, 70 C. The level still follows the switch threshold weakly, which the window allows because its floor falls from ss to ff.

The figures for the stacks come from operating-point runs of the kit models of the diode stacks alone (no project bench), at ss 0 C and ff 70 C. The rail figures come from the bootdrv bench through the sign-off tool on the schematic, at the locked ss and ff corners and 1.4 V.
