# False overstress on a floating stack node

The first whole-circuit overstress runs reported 2.5 to 3.0 V between drain and gate of XM34 in a driver (the lower device of the reset NAND stack, node charge_mid). The same cell in the bootdrv bench never took that node above 1.1 V. The node floats whenever both stacked devices are off, and with trapezoidal integration it jumped from 0.7 V to 2.3 V within one 0.5 ns step while its neighbours rang by about 10 mV around the rail. No device can drive it there, so the level was numerical.

Bounding the step to 0.5 ns alone still left 2.3 V at ff. With Gear integration the same run gives 1.72 V at ff, 1.4 V, 70 C, and the worst pair moves to a device that really sees the boosted level. Every simulation now uses Gear integration through the spice options of the sign-off configuration.
