# Gate level at ff with low capacitance

The driver was first sized with the nominal MIM capacitance. In the bootdrv bench through the sign-off tool, which applies the low capacitance corner together with ff, 1.4 V and 70 C, the lowest gate level at the end of a phase was 1.555 V against the 1.56 V floor of the gate-drive window. The boost capacitor and the padding capacitor on OUT both shrink by about 11 % there, but the switch gates and the wiring do not, so the share ratio falls.

The padding capacitor CPAD was reduced from 8.5 um to 8 um square (about 150 fF to 133 fF). The level at ff, 1.4 V, 70 C is now 1.577 V, and the highest level at ss, 1.4 V, 0 C is 1.881 V against the 1.90 V ceiling.

This driver was later replaced by the differential bootstrapped inverter (see the note on the boost rail diode spread).
