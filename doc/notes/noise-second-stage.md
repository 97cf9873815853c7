# Noise of the OTA second stage

The noise budget counts the OTA term as 2kT gamma (1 + gm_load/gm_in) / (beta Cc), which is the first-stage noise in the loop bandwidth. Above the loop bandwidth the Miller capacitor makes M5 a diode at the output, so each output node also carries a kT/C-like term of its own load, scaled by the ratio of each output-stage gm to the M5 gm. M5 itself contributes about gamma kT/C of the output node, whatever its size.

The second stage was therefore changed as follows:
- C5 and C6 (2 pF each) load the outputs.
- M7 and M8 are long (L = 5 um), and M9 and M10 carry a quarter of the output current instead of a half.
- The nulling resistors are 1/1.5 um, below 1/gm5, and the phase margin in hold stays near 65 degrees.
- M5 and M6 run near weak inversion for a high gm.

## Results

The estimate comes from benches/noise.tcl at 70 C, with the hold capacitors of a stand-in tatsu_core (four 11.18 um cap_mim_m3_1 units and 80 fF per side).

| Corner | Cs (pF) | Cin (pF) | Sampled (uVrms) | OTA (uVrms) | Total (uVrms) |
|---|---|---|---|---|---|
| tt, 1.2 V | 1.027 | 0.626 | 124.8 | 131.3 | 181.1 |
| ss, 1.1 V | 1.164 | 0.623 | 114.2 | 124.1 | 168.7 |
| ff, 1.4 V | 0.899 | 0.630 | 137.4 | 138.8 | 195.3 |

Contributions to the OTA term at tt, 70 C, in uVrms per device: M1 and M2 53.8, M5 and M6 48.2, M7 and M8 29.0, M3 and M4 28.5, M9 and M10 27.9, R3 and R4 17.8. At ff the input pair gives 59.0 and M5 and M6 give 51.1.

The first cut gave 226 to 261 uVrms. The noise row (150 uVrms) is still not met. Two terms limit it. The sampled term is 114 to 137 uVrms, because Cin is about 0.63 pF instead of 0.30 pF. The input pair and M5 and M6 give about 100 uVrms together. A 5 pF Miller capacitor lowered the OTA term at tt from 131 to 124 uVrms, but beta times GBW at ss fell to 9.6 MHz and the slew to 7.5 V/us, so 4 pF was kept. With the sampled term at 137 uVrms at ff, the OTA term there would have to fall below 60 uVrms.

## After the CMFB change

M9 and M10 were later removed when CMC moved to the first-stage common-mode amplifier, and M5 and M6 now carry the whole output current. The same bench at 70 C then gives the figures below. The row is still not met, because the sampled term alone is 114 to 137 uVrms and leaves the OTA term less than 61 uVrms at ff.

| Corner | Cs (pF) | Cin (pF) | Sampled (uVrms) | OTA (uVrms) | Total (uVrms) |
|---|---|---|---|---|---|
| tt, 1.2 V | 1.000 | 0.624 | 124.4 | 124.0 | 175.7 |
| ss, 1.1 V | 1.134 | 0.621 | 114.1 | 116.5 | 163.0 |
| ff, 1.4 V | 0.875 | 0.627 | 136.8 | 132.5 | 190.5 |


## After the 10 pF Miller capacitors

C1 and C2 were raised from 4 to 10 pF, C5 and C6 from 2 to 4 pF, and R3 and R4 halved. The changes and their reasons are in the note on the OTA noise and mismatch attempts. The noise bench at 70 C then gives the figures below (schematic of every cell).

| Corner | Cs (pF) | Cin (pF) | Sampled (uVrms) | OTA (uVrms) | Total (uVrms) |
|---|---|---|---|---|---|
| tt, 1.2 V | 1.000 | 0.637 | 124.9 | 92.3 | 155.3 |
| ss, 1.1 V | 1.134 | 0.632 | 114.4 | 87.0 | 143.7 |
| ff, 1.4 V | 0.875 | 0.643 | 137.5 | 98.2 | 169.0 |

The row is met at ss and still missed at tt and ff. Contributions to the OTA term at ff, 70 C, in uVrms per device, from the OTA hold deck of the noise bench: M5 and M6 41.5, M1 and M2 40.9, R3 and R4 22.8, M7 and M8 21.2, M3 and M4 20.6. The output stage now gives as much as the input pair, because the noise of M5 and of the nulling resistor is set by the output node capacitance and not by the Miller capacitor. At ff the sampled term alone leaves 61 uVrms for the OTA, so the remaining 98 uVrms must fall to 61. Scaling the terms above, that needs a Miller capacitor near 25 pF and about 2.5 times the output node capacitance, together with the slew current that they need, which the supply budget does not hold.
