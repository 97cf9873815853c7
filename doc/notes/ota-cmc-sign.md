# OTA common-mode control point

The switched-capacitor CMFB is a level shift, so CMC follows the output common mode with a positive gain. The OTA path from CMC to the output common mode must then invert. Driving the first-stage PMOS load gates from CMC gives two inversions (load gate to first-stage output, then the common-source second stage), so the loop would be positive. The same holds for the tail.

CMC therefore drives a pair of NMOS sinks (M9, M10) at the outputs, which carry a quarter of the output current. This also lets VCMB be an NMOS diode voltage referred to VSS.

Because the CMFB has no integrator, the held output common-mode error equals the difference between the gate voltage that M9 needs and VCMB. The M9 current is the M7 current less the M5 current, and a small error in M5 is amplified by the ratio of the two. The first-stage common-mode loop holds M5 at a ratio of a PBIAS current, and VCMB comes from a one-finger replica of M9 (10/1 um at 10 uA), so every term follows PBIAS.

A replica of M9 narrower than its fingers (a 0.625 um wide nfet_01v8) gave a VCMB 90 mV high because of the narrow-width threshold shift. The replica now has the finger width of M9.
