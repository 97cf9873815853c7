# OTA noise and mismatch attempts

The noise row and the mismatch row share the input pair and both sat near their limits in the first cut. The changes below were made to win both back together. The pair area was kept at 180/0.67 um (121 um2), for the reasons in the note on the input pair area sweep.

## Kept design

| Part | First cut | Kept |
|---|---|---|
| C1, C2 (Miller) | 44/44 um, 4 pF | 69.6/69.6 um, 10 pF |
| C5, C6 (output load) | 2 pF | 4 pF, so each output node carries 5 pF with the ADC |
| R3, R4 (nulling) | res_high_po 1/1.5 um | 2/1.5 um, half the resistance and its noise |
| M0 (tail) | 224/2 um | 336/2 um, about 69 uA at ss and 78 uA at ff |
| M3, M4 (loads) | pfet_01v8_lvt 47.6/1.5 um, 71 um2 | 71.4/2.25 um, 161 um2 |
| M12, M19 | 34/1.5 um | 51/2.25 um |
| M16 (cm amplifier tail) | 152/2 um | 304/2 um |
| M13, M14 | 40/0.5 um | 80/0.5 um |
| M15 | 120/0.5 um | 160/0.5 um, at the current density of M13 and M14 |
| C7, C8 (neutralising) | 4.85/4.85 um | 4.33/4.33 um |
| tatsu_cmfb C1, C2 (sense) | 0.25 pF | 0.2 pF |
| tatsu_cmfb C3, C4 (refresh) | 0.25 pF | 0.4 pF |
| tatsu_cmfb C5 (CMC to VSS) | 0.29 pF | removed |
| tatsu_bias M5 (VX replica) | 16.07/0.67 um | 10.7/0.67 um, at the new pair current density |

The kit's mismatch coefficient of pfet_01v8_lvt is 10.9 mV um, not the 5.9 mV um of pfet_01v8 that the budget assumed, so the loads carried more offset than planned. The first-stage loads cannot simply be made large, because their gate capacitance sits on VCTL inside the common-mode loop.

## Attempts

OTA-level figures come from the OTA hold deck of the noise bench (schematics of tatsu_ota, tatsu_bias and tatsu_cmfb with the corner's models). The input offset sigma is taken there over the same 100 mismatch seeds at ss, 1.1 V, 0 C. The OTA noise of attempts 4 and 5 is the noise bench at ff, 1.4 V, 70 C, and that of attempts 1 to 3 comes from the same OTA deck run by hand at that corner. Phase margins are the stability bench. Whole-circuit offset figures are the hold bench with 100 seeds at ss, 1.1 V, 0 C (`--samples 100`), whose first 30 seeds are those of the mismatch row. Every figure is from the schematic.

| Attempt | Change | OTA noise at ff (uVrms) | Input offset sigma (mV) | Margins, ff and ss (deg) | Result |
|---|---|---|---|---|---|
| 0, first cut | | 132.5 | 0.951 | OTA 70.0 and 74.4, CMFB 68.9 and 70.8 | noise 190.5 uVrms at ff |
| 1 | Cc 10 pF, C5 and C6 4 pF, tail 1.5 times, loads 95.2/3 um | 95 | 0.78 | not run | output CM 50 to 56 mV high in the OTA deck, because M15 took more of the cm amplifier tail |
| 2 | loads 80/5 um (400 um2), M12 and M19 40/5 um, R3 and R4 halved, M15 150/0.5 um | 97 | 0.688 | OTA 68.5 at ss, CMFB no crossing at ss | VCTL pole too low for the common-mode loop |
| 3 | loads 95.2/3 um, cm amplifier doubled, tatsu_cmfb C5 removed, sense and refresh 0.3 pF | 98 | 0.716 | OTA 66.0 and 68.1, CMFB 48.0 and 57.1 | CMFB margin missed at ff |
| 4 | loads 71.4/2.25 um, M12 and M19 51/2.25 um | 98.3 (total 169.1) | 0.758 | OTA 66.0 and 68.1, CMFB 59.3 and 64.7 | whole circuit at vid 0.4: mean -1.63 mV, sigma 1.09 mV, worst of the first 30 seeds 3.65 mV, of all 100 4.10 mV |
| 5, kept | C7 and C8 4.33 um, sense 0.2 pF and refresh 0.4 pF | 98.2 | 0.758 | OTA 66.0 and 68.4, CMFB 59.4 and 62.2 | noise 169.0 uVrms at ff, whole-circuit mismatch below |

Attempt 2 read |T| of 0.63 with a phase of -142 degrees at 3.33 MHz at ss, the lowest tone of the stability bench, so the loop crossed below it. The 10 pF Miller capacitors divide the common-mode loop gain by 2.5, and the larger loads put the VCTL pole near 5 MHz. Attempt 3 doubled the amplifier current and removed the capacitor that had been added to lower the common-mode crossover, which brought the crossover to 4.8 MHz at ff but at only 48 degrees. Shorter loads in attempt 4 moved the VCTL pole up again at the cost of some offset.

## Failure: mean held error from the track-phase kick

The whole-circuit run of attempt 4 showed a mean error of -1.6 mV at vid 0.4 at ss, against an input offset that averages to zero. In track the shorted outputs kick X1 and X2 by nearly half the held output, because the 10 pF Miller capacitors are now much larger than the X node capacitance, and the first stage has not recovered (about -0.17 V of differential X) when the top plates are released. C7 and C8 cancel the drain-side gate charge of the pair only where they equal it. In the hold bench at ss, 1.1 V, 0 C and vid 0.4, the held error was +2.16 mV with C7 and C8 at 3.5 um, -1.59 mV at 4.85 um and -5.7 mV at 6 um. At 4.33 um the hold bench reads 0.01 mV at ss, 1.18 mV at tt and 2.28 mV at ff (vid 0.4, nominal models). The residue depends on the corner, and the value was set for ss, where the mismatch row is judged.

## Failure: common mode of the fifth hold

With the sense and refresh capacitors both at 0.3 pF, each refresh removes half of the common-mode charge error, and the hold bench reads its sample after four refreshes from initial conditions. At ff, 1.4 V, 70 C the output common mode of the fifth hold was 27 mV below VOCM, while the OTA deck gives -6 mV at the operating point. It had fallen from -47 mV in the fourth hold. With 0.2 pF sense and 0.4 pF refresh capacitors, a refresh removes two thirds of the error and the loop gain in hold is unchanged, because the capacitance between the outputs and CMC in hold stays at 0.6 pF per side. The fifth hold at ff then reads -7.9 mV (vid 0).

## Whole-circuit mismatch of the kept design

Hold bench at ss, 1.1 V, 0 C with 100 seeds at each vid (`--samples 100 --at vid=-0.4,0,0.4`), schematic of every cell. The error is signed (held minus input). The worst of the first 30 seeds is the figure of the mismatch row.

| vid (V) | Mean (mV) | Sigma (mV) | Worst of seeds 1 to 30 (mV) | Worst of seeds 31 to 60 and 61 to 100 (mV) | Output CM minus VOCM (mV) |
|---|---|---|---|---|---|
| -0.4 | -0.07 | 1.26 | 2.58 (seed 9) | 2.54 and 2.97 | -9.7 to 10.9 |
| 0 | -0.06 | 1.19 | 2.38 (seed 9) | 2.38 and 2.84 | -2.6 to 5.9 |
| 0.4 | -0.07 | 1.25 | 2.50 (seed 2) | 2.49 and 3.08 | -8.5 to 12.3 |

The row now holds with 1.4 mV to spare, but most of the gain came from removing the mean error, not from the sigma. The output sigma of 1.19 to 1.26 mV misses the 1.05 mV that the offset budget asks for. The pair alone accounts for about 1.0 mV of it (0.70 mV of input offset from the kit's 5.46 mV um for nfet_01v8_lvt at 121 um2, times about 1.44 from the input to the held output in this bench), and the sweep of pair area shows no area that lowers it. Meeting 1.05 mV would need the loads' share of the input offset below about 0.15 mV, which the common-mode loop did not allow in attempts 2 and 3.

Attempt 4 gave 1.09 mV at vid 0.4 over its own 100 seeds. The netlist changed between the two runs, so the seeds draw other values, and the difference lies within the sampling error of a sigma over 100 seeds (about 7 %).

## Other rows of the kept design

Whole-circuit benches on the schematic, run one bench at a time with the locked corners.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| function (mV) | at most 4 | 1.42 | 0.57 | 2.49 |
| held_error, worst vid (mV) | at most 4 | 1.19 | 0.008 | 2.30 |
| review_kick (mV) | at most 4 | 2.03 | 0.64 | 2.98 |
| startup (cycles) | at most 10 | 1 | 1 | 1 |
| sfdr (dB) | at least 58 | 74.5 | 67.8 | not run |
| pm_ota (deg) | at least 55 | 67.3 | 68.4 | 66.0 |
| pm_cmfb (deg) | at least 55 | 58.9 | 62.2 | 59.4 |
| noise at 70 C (uVrms) | at most 150 | 155.3 | 143.7 | 169.0 |
| supply_current (uA) | at most 400 | 310.6 | | |

The track-phase kick residue now sets the held error at tt and ff and the kick row at ff, where it was 1.06 mV before. The SFDR fell from 77.0 to 67.8 dB at ss and from 83.9 to 74.5 dB at tt, with the largest spur in bin 29 (the third harmonic) in both. Its cause has not been traced yet.

## With the differential driver

The same 100-seed run was made again after the differential boost driver replaced the first one (`signoff sim signoff/tatsu.toml held --corner ss --samples 100 --at vid=-0.4,0,0.4 --out build/sim-mm100 -j 4`, schematic of every cell). The OTA is unchanged, but the driver adds devices ahead of the OTA in the netlist, so every seed draws other values.

| vid (V) | Mean (mV) | Sigma (mV) | Worst of seeds 1 to 30 (mV) | Worst of all 100 (mV) |
|---|---|---|---|---|
| -0.4 | -0.19 | 1.43 | 3.37 (seed 25) | 3.37 |
| 0 | -0.29 | 1.33 | 3.05 (seed 25) | 3.05 |
| 0.4 | -0.43 | 1.44 | 3.27 (seed 25) | 3.27 |

The sigma is 10 to 15 % above the run with the first driver, which is about twice the sampling error of a sigma over 100 seeds, and the mean has moved by up to -0.36 mV. Neither shift was traced, and the neutralising capacitors were last tuned with the first driver's gate edges. The row still holds with 0.63 mV to spare, and the 1.05 mV sigma of the offset budget is missed by about 35 %.
