# CMFB loop bandwidth and margin

The common-mode loop runs from CMC through M15, the diode M12 and the loads M3 and M4 into X1 and X2, and on through the Miller integrator to the outputs. The sense and refresh capacitors (0.5 pF per side in hold) close it back onto CMC. Its unity-gain frequency is set by the load current that M15 steers, divided by Cc and scaled by the capacitive divider at CMC. Its second pole is VCTL, at about gm12 over the gate capacitance of M3, M4 and M12.

## Failure: VCTL pole below the crossover

With CMC first moved onto M15, the old first-stage sizes were kept: loads of 95.2/3 um, M12 at a seventh of a load and a 7 uA amplifier tail. M12 then carried 3.5 uA with gm12 of 34 uS into 2.5 pF of gate capacitance, which put the VCTL pole near 2.1 MHz. The loop crossed unity at 4.3 to 4.9 MHz with 16 to 21 degrees of margin in the block .ac bench.

## Fix

The VCTL pole was moved up and the crossover brought down.

| Device | Before | After |
|---|---|---|
| M3, M4 (loads) | 95.2/3 um | 47.6/1.5 um, Cgg 0.28 pF |
| M12, M19 | 13.6/3 um | 34/1.5 um, 1/1.4 of a load |
| M15 | 80/0.5 um | 120/0.5 um, 1.5 times M13 and M14 |
| M16 (tail) | 33.28/2 um, 7 uA | 152/2 um, 27 uA |
| C5 in tatsu_cmfb | none | 0.29 pF from CMC to VSS |

M15 is drawn wider than M13 and M14 together because at the load current it carries about two thirds of the tail. With equal widths the amplifier would balance about 20 mV away from zero (weak-inversion estimate), and that offset appears directly as output common-mode error. The shorter loads quarter the load area, so the load share of the input offset roughly doubles. The worst of the 30 held mismatch samples at ss, 1.1 V, 0 C and vid = 0.4 V rose from 2.57 to 2.94 mV.

## Hazard: negative T at low frequency

Below about 100 kHz the loop gain read at CMC is negative (phase near -180 degrees), and it rises towards -100 degrees by 1 MHz. In hold the top plates follow the output common mode by about 0.75, and through the tail drain conductance of M0 they close a second, positive common-mode loop with a gain above one. The CMFB loop makes the whole stable (one open-loop pole in the right half-plane and one counter-clockwise encirclement). The margin is therefore read only at the crossover, and lowering the crossover far below 4 MHz loses phase instead of gaining it. In track the top plates are held at VX and the positive loop is open.

## Results

Stability bench (schematic of every cell, margins in degrees, unity-gain frequencies in MHz):

| Corner | OTA margin | OTA unity gain | CMFB margin | CMFB unity gain |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 72.4 | 13.5 | 69.7 | 5.80 |
| ss, 1.1 V, 0 C | 74.4 | 12.9 | 70.8 | 4.49 |
| ff, 1.4 V, 70 C | 70.0 | 13.8 | 68.9 | 6.43 |

Before the change the OTA read 64.0 degrees at tt and the CMFB loop had no crossing between 3.33 and 80 MHz.

## After the 10 pF Miller capacitors

The common-mode correction passes through the Miller integrator, so raising C1 and C2 from 4 to 10 pF divided the loop gain by 2.5. The larger first-stage loads against offset also added gate capacitance on VCTL. The loop was brought back as follows, and the attempts that failed on the way are recorded in the note on the OTA noise and mismatch attempts.

| Device | Before | After |
|---|---|---|
| M3, M4 (loads) | 47.6/1.5 um | 71.4/2.25 um |
| M12, M19 | 34/1.5 um | 51/2.25 um, still 1/1.4 of a load |
| M16 (tail) | 152/2 um | 304/2 um, about 50 uA |
| M13, M14 | 40/0.5 um | 80/0.5 um |
| M15 | 120/0.5 um | 160/0.5 um, at the current density of M13 and M14 together |
| C5 in tatsu_cmfb | 0.29 pF | removed |
| sense and refresh capacitors | 0.25 and 0.25 pF | 0.2 and 0.4 pF |

In hold the sense and refresh capacitors are in parallel, so the loop gain depends only on their sum, and the larger refresh capacitor makes each refresh remove two thirds of the charge error instead of half.

Stability bench (schematic of every cell, margins in degrees, unity-gain frequencies in MHz):

| Corner | OTA margin | OTA unity gain | CMFB margin | CMFB unity gain |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 67.3 | 7.96 | 58.9 | 4.67 |
| ss, 1.1 V, 0 C | 68.4 | 7.53 | 62.2 | 3.57 |
| ff, 1.4 V, 70 C | 66.0 | 8.26 | 59.4 | 4.99 |

The CMFB margin is below the 60 degrees that the plan sets as a design target at tt and ff, and above the specification's 55 degrees at every corner.
