# OTA input capacitance

The input pair is 180/0.67 um (nfet_01v8_lvt, 12 fingers, 121 um2) at about 25 uA per side. Its input capacitance at 1 MHz in the hold bench is 0.63 pF per input at every corner, against a budget of 0.30 pF.

A single device of 120 um2 at 16 uA gives the gate capacitances below (tt, drain 0.5 V, source 0.22 V). The short devices are closer to weak inversion, but Cgs still carries most of the gate charge, and the overlap and fringe capacitance grows with the width.

| W/L (um) | gm/Id (1/V) | Cgg (fF) | Cgs (fF) | Cgb (fF) |
|---|---|---|---|---|
| 120/1 | 23.8 | 502 | 428 | 71 |
| 240/0.5 | 25.3 | 442 | 351 | 89 |
| 300/0.4 | 25.8 | 429 | 327 | 100 |

At a fixed area the gate capacitance falls by only about 15 % from L = 1 um to L = 0.4 um, so 0.30 pF would need about 70 um2 or less and an input offset sigma near 0.93 mV, above the 0.82 mV budget. The hold bench adds the drain-side overlap of the pair, the neutralising capacitors C7 and C8 (about 50 fF each) to the device figure. The 240/0.5 um pair gave 0.59 to 0.60 pF without C7 and C8. The 180/0.67 um pair was kept because its lower drain conductance raises the first-stage gain at ss, where the gain at the top of the swing is the tightest row.

Because Cin appears in both beta and the sampled noise, beta is about 0.60 instead of 0.72, and the sampled noise term is 125 uVrms at tt and 137 uVrms at ff, both at 70 C.
