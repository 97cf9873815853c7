# Boost driver: clamp tails and the supply

The top plate clamp and the bottom plate lifter are diodes that run down a tail for the whole off phase. They carry no DC current, so their end level depends on where the tail starts and on how long it runs.

## What failed

With L 1.5 to 2 clamps the end level at ss and 0 C was 0.12 V lower at 1.1 V than at 1.4 V, because at 1.1 V the plates start only slightly above the clamp level. The boosted level then moved by 0.23 V over the supply range, which fills the 1.66 to 1.90 V window at ss. Shorter clamps (L 0.5) removed most of the supply dependence but ran in weak inversion, and the level fell to 1.52 V at ff, 1.4 V, 70 C.

## Fix

L 1 is the compromise. The share ratio is set with a 0.15 pF padding capacitor on the output, which lowers every corner by the same fraction and also brings the levels of the three different switch loads within 1.5 % of each other. The measured levels are 1.685 V (ss, 1.1 V, 0 C), 1.836 V peak (ss, 1.4 V, 0 C) and 1.588 V (ff, 1.4 V, 70 C), so the window is closed with 25 to 65 mV to spare. At ff, 1.1 V, 70 C, which is outside the three required points, the level is 1.53 V.

A bias current would make the clamp levels independent of the tails, at the cost of a bias port on the cell.

The figures in this note come from development runs of the bootdrv bench on the schematic, with the nominal resistor and capacitor models of the kit. The padding capacitor was later reduced to 0.133 pF for the low-capacitance corner (see the note on the gate level at ff), and the levels that the sign-off tool measures now are in the README.

This driver was later replaced by the differential bootstrapped inverter (see the note on the boost rail diode spread).
