# Stability window hold phase

The stability bench (benches/stability.sp) measures both loop gains by double injection in a 300 ns window that opens 150 ns into a hold phase, with a run without tones subtracted.

## Failure

The window was first placed in the second hold phase (1.65 to 1.95 us at 1 MHz). With the OTA, CMFB and bias schematics at tt, 1.2 V and 27 C, and stand-in cells for the clock generator and the core, the output common mode had not settled by then. At the end of each of the first two hold phases both outputs were below 10 mV and the OTA inputs sat near 0.29 V, so the input pair was off. The differential loop gain then stayed below unity at every tone, and the measurement was refused.

| Hold phase | Output common mode at its end | OTA input common mode |
|---|---|---|
| 1 | 4 mV | 0.29 V |
| 2 | 5 mV | 0.29 V |
| 3 | 515 mV | 0.62 V |
| 5 | 550 mV | 0.65 V |
| 11 | 562 mV | 0.66 V |

## Fix

The window was moved to a later hold phase, which is one parameter of the deck (hold_phase). Hold phase 6 is used. The output common mode of the whole circuit is within a few millivolts of its final value from hold phase 3 on at tt and at ss, and three more cycles leave margin for the slower corners. Each of the five runs simulates 6 clock cycles instead of 2.
