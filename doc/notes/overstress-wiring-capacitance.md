# Overstress: a wiring capacitance is not a device

## What failed

The overstress scan takes every element of the simulated netlist and reads the largest voltage between its terminals. On the extracted core it reported 2.117 V at ss, 1.4 V (limit 1.95 V), across Cw404, the 0.05 fF wiring capacitance between the top plate of one driver (xg1e_top_b, boosted to 1.8 V) and the bottom plate of another (xg2_bottom_b). That capacitance stands for the dielectric between two metal layers, which is not a device and carries far more than 1.95 V.

## Fix

The scan now skips plain capacitors, which in these netlists are only wiring, estimated in a schematic or extracted from the layout. Kit capacitors (cap_mim_m3_1) are still scanned. On the same run the largest voltage across a device is 1.833 V (xcore.X54, source to body, at ss, 1.4 V), below the 1.853 V that the schematic gave. A test case puts a plain capacitor across 2.7 V beside a device pair at 1.8 V and expects 1.8 V.
