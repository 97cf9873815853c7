# OTA common-mode control point

The switched-capacitor CMFB is a level shift, so CMC follows the output common mode with a positive gain. The OTA path from CMC to the output common mode must then invert. CMC drives the gate of M15, the reference input of the first-stage common-mode amplifier. A rise of CMC raises the M15 current, lowers VCTL and raises the load current, so X1 and X2 rise and M5 and M6 pull the outputs down. The correction passes through the Miller integrator, so the loop has the full two-stage gain.

VCMB is the gate voltage that M5 needs at the M7 current. It comes from M8 in tatsu_bias, a one-finger replica of M5 (16/1 um) fed with an eighth of the M7 current from PBIAS. The held output common-mode error is then the offset of the first-stage common-mode amplifier, not a ratio of two large currents.

## Failure: loads driven from CMC

Driving the first-stage PMOS load gates directly from CMC gives two inversions (load gate to first-stage output, then the common-source second stage), so the loop is positive. The same holds for the tail.

## Failure: output sinks that could not be measured

The second cut drove a pair of NMOS sinks (M9, M10) at the outputs from CMC, with a quarter of the output current. The loop was negative, but above the first-stage common-mode loop the Miller capacitors make the output common-mode impedance about 1/gm5. The loop gain was therefore about gm9/gm5 times the sense divider, and its unity-gain frequency was near 2 MHz in .ac. The stability bench, whose lowest tone is 3.33 MHz, read |T| of only 0.12 to 0.27 from 3.33 to 80 MHz and gave no margin.

That cut also needed VCMB to match the M9 gate voltage, and M9 carried the difference between the M7 and M5 currents. A small error in M5 was amplified by the ratio of the two, and the static common-mode error in the hold bench reached 13.6 mV at ss.

## Results

Static output common-mode error in the OTA hold bench, with the corners' resistor and capacitor models:

| Corner | M9 and M10 at the outputs (mV) | CMC on M15 (mV) |
|---|---|---|
| tt, 1.2 V, 27 C | 5.2 | 3.7 |
| ss, 1.1 V, 0 C | 13.6 | 9.3 |
| ff, 1.4 V, 70 C | -9.1 | -4.0 |
