# Input pair area against offset and noise

The held error from the OTA offset is Vos (Cs + Cp + Cin)/Cs, and the sampled noise is 2kT (Cs + Cp + Cin)/Cs^2. Both grow with Cin, while Vos falls as one over the root of the pair area. The pair was swept over four areas with everything else as in the kept design (Miller capacitors of 10 pF, loads of 95.2/3 um in the sweep).

Every figure below comes from the OTA hold deck of the noise bench (tatsu_ota, tatsu_bias and tatsu_cmfb from their schematics, the hold capacitors of tatsu_core, run by hand with the corner's models). Cin is read at 1 MHz. The input offset sigma is the differential output of that deck at its operating point, which equals the input-referred offset because the deck closes the loop with a DC feedback factor of one. It was taken over the same 100 mismatch seeds at ss, 1.1 V, 0 C for every area, so the differences between areas are not sampling noise. The output sigma is that figure times (Cs + Cp + Cin)/Cs with Cs of 1.134 pF and Cp of 0.01 pF at ss. The noise columns are at ff, 1.4 V, 70 C, with Cs of 0.875 pF.

| Pair (um) | Area (um2) | Cin at ss (pF) | Input offset sigma (mV) | Output sigma, estimate (mV) | Cin at ff (pF) | Sampled noise (uVrms) | OTA noise (uVrms) | Total (uVrms) |
|---|---|---|---|---|---|---|---|---|
| 180/0.67 | 121 | 0.644 | 0.716 | 1.13 | 0.644 | 137.6 | 98.0 | 168.9 |
| 320/0.5 | 160 | 0.863 | 0.627 | 1.11 | 0.871 | 147.4 | 96.7 | 176.3 |
| 400/0.5 | 200 | 1.065 | 0.570 | 1.11 | 1.075 | 155.8 | 97.2 | 183.6 |
| 500/0.5 | 250 | 1.315 | 0.520 | 1.12 | 1.328 | 165.5 | 98.0 | 192.3 |

The output sigma is flat within 2 % from 121 to 250 um2, because beta falls as fast as the offset does, while the noise estimate rises by 23 uVrms. The pair therefore stays at 180/0.67 um. The wide pairs at L = 0.5 um also carry more Cin than their gate capacitance alone suggests (about 0.3 pF above Cgg at 400 um of width), and the neutralising capacitors C7 and C8 were not resized for them.

The sampled term alone sets a floor. With the 121 um2 pair it is 137.6 uVrms at ff, which leaves at most 61 uVrms for the OTA against the specification's 150 uVrms.

## Whole-circuit check

The sweep is an estimate from the OTA alone. The kept design was also run through the hold bench with 100 seeds, and those figures are given in the note on the OTA noise and mismatch attempts.
