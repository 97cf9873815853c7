# Crossed corners on the first cut

The first cut was run at the six crossings of `make crossed` (ss at 1.4 V, ff at 1.1 V, ss with low resistance and capacitance at 1.1 and 1.4 V, ff with high resistance and capacitance at 1.4 and 1.1 V), each block on its shortest bench. Every figure below comes from the schematic, and the runs are named as in the crossed-corners table. Three results miss a limit of the plan, and one run was refused by the sign-off tool.

## Gate level at ff, 1.1 V, 70 C

The bootdrv bench at ff, 1.1 V (run bootdrv-ff-1.1) gives a lowest boosted level of 1.523 V on G1, against the 1.56 V floor. G2 reaches 1.525 V and G1E 1.540 V. The same drivers give 1.577 V at ff, 1.4 V, and 1.576 V at ff, 1.1 V with high capacitance (bootdrv-ff_rchigh-1.1), so the miss comes from the supply dependence of the clamp tails together with the low capacitance corner.

The floor is right. A kit nfet_01v8_lvt of the size of S1 (8/0.15 um), biased with 1 mV across it in a scratch operating-point deck, has these on-resistances at the top of the passed range (0.75 V):

| Corner | Gate | On-resistance at 0.75 V | At 0.35 V |
|---|---|---|---|
| ss, 0 C | 1.66 V (floor) | 454 ohm | 133 ohm |
| ff, 70 C | 1.56 V (floor) | 473 ohm | 153 ohm |
| ff, 70 C | 1.523 V (measured) | 600 ohm | 161 ohm |

The two floors give the same on-resistance, which is what they were derived for, and the driver at 1.523 V leaves 27 % more at the top of the range. The cost is small at this crossing. The function bench reads 0.79 mV (function-ff-1.1), and the sfdr bench at ff, 1.1 V reads 76.6 dB with the largest spur in bin 29 (`signoff sim signoff/tatsu.toml sfdr --corner ff --at vdd=1.1`), against 77.9 dB at ff, 1.4 V. The driver is what misses. The fix is a boosted level set independently of the supply, as the second design review asks in R17, which is not in the first cut.

## Output common mode in hold

No bench prints the held output common mode. It was read from copies of the decks that the held runs wrote, with (OUTP + OUTN)/2 measured at the read time of the held sample and run in ngspice outside the sign-off tool. The copies reproduce the held error of the runs to within 4 uV.

| Crossing | Held common mode, vid of -0.4 and +0.4 V |
|---|---|
| ss, 1.4 V, 0 C | 0.588 V |
| ff, 1.1 V, 70 C | 0.496 V |
| ss, 1.1 V, 0 C, res and cap low | 0.443 V |
| ss, 1.4 V, 0 C, res and cap low | 0.447 V |
| ff, 1.4 V, 70 C, res and cap high | 0.670 V |
| ff, 1.1 V, 70 C, res and cap high | 0.658 V |

Four of the six crossings are outside the 0.50 to 0.60 V window. VOCM is 5 uA from IBIAS through 110 kohm of res_high_po in tatsu_bias, so it follows the sheet resistance of the resistor corner and its temperature coefficient, while the bench holds IBIAS fixed. VOCM must be made a ratio of like quantities (for example a current set by a voltage across a matching res_high_po) so that the sheet resistance cancels. This is not in the first cut.

## CMFB margin at ss with low resistance and capacitance

The stability bench gives a common-mode margin of 49.9 degrees at 4.90 MHz at ss, 1.1 V, 0 C with low resistance and capacitance (stability-ss_rclow-1.1), against 55 degrees. With high resistance and capacitance at the same point the locked ss corner gives 70.8 degrees at 4.49 MHz, and at 1.4 V the low corner gives 62.0 degrees. The differential loop keeps 72.1 degrees.

The resistor corner alone causes the loss. Copies of the deck of that run, with the kit's resistor and capacitor files exchanged by hand and run in ngspice with the stability script outside the sign-off tool, give these margins at ss, 1.1 V, 0 C:

| Resistors | Capacitors | CMFB margin | CMFB unity gain | OTA margin |
|---|---|---|---|---|
| low | low | 49.9 degrees | 4.90 MHz | 72.1 degrees |
| low | high | 50.3 degrees | 4.03 MHz | 72.5 degrees |
| high | low | 68.5 degrees | 5.40 MHz | 73.8 degrees |

The low resistor corner also puts the held common mode at 0.443 V (see above), so the loop is read at a displaced output operating point, and the nulling resistors of the OTA move with it. Which of the two costs the margin has not been separated.

## Held error below 0.1 mV

At ss with low resistance and capacitance the held bench reads 0.085 mV at both supplies, and the sign-off tool first refused it as a figure that seemed to be printed without its unit prefix. The value is right (the held sample is 0.40009 V for a 0.4 V input), so the held and function benches of the crossed configuration list error_mv as printed, and the two runs were made again.

## On the present design

The runs were made again with `make crossed` after the differential driver, the VOCM divider and the larger Miller capacitors went in, and doc/crossed_corners.md now holds those runs. The gate level at ff, 1.1 V is 1.702 V, the held output common mode lies between 0.526 and 0.561 V at every crossing, and the common-mode margin at ss, 1.1 V with low resistance and capacitance is 55.7 degrees. Only the noise estimate still misses, at the two low-capacitance crossings. The same held error below 0.1 mV appeared at the locked corners, so the held bench of signoff/tatsu.toml lists its small figures as printed too.
