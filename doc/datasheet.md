# Tatsu datasheet

Tatsu is a fully differential bottom-plate track-and-hold with flip-around hold for a 10-bit column ADC, on SKY130. Its sampling switches are low-threshold NMOS devices whose gates are lifted above VDD by differential bootstrapped inverters fed from an internal clamped rail, so it samples a 0.8 Vppd input around 0.55 V from a supply as low as 1.1 V. The measured figures of every row of the specification are in the README, and this sheet gives the operating conditions and the interface that those figures assume.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.1 to 1.4 V |
| Temperature | 0 to 70 C |
| Sample rate | 1 MS/s, CLK high for track, 50 % duty |
| Input | 0.8 Vppd differential full scale around 0.55 V, driven from 100 ohm per side |
| Load | 1 pF to VSS on each output (the ADC sampling capacitor) |
| Bias | 10 uA sourced into IBIAS |
| Output common mode | VOCM, 0.55 V nominal, referred to VSS |

## Timing

The clock generator derives the phases from CLK. All times are at the switch gates, after the drivers, from the bootdrv bench of the clean-clone CI run of commit 56bd096 (`signoff run signoff/tatsu.toml`, schematic).

| Quantity | Budget | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.4 V, 70 C |
|---|---|---|---|---|
| G1E falls before G1 | at least 2 ns | 4.6 ns | 8.5 ns | 2.6 ns |
| shortest non-overlap of G1 and G2 | 2 to 15 ns | 5.4 ns | 11.0 ns | 3.1 ns |
| hold window (G2 high) | at least 460 ns | 490 ns | 480 ns | 494 ns |
| slowest boosted edge, 10 to 90 % | at most 5 ns | 1.6 ns | 2.4 ns | 1.2 ns |
| boosted gate level at the end of its phase | 1.66 V (ss) or 1.56 V (ff) to 1.90 V | 1.733 V | 1.720 V | 1.779 V |
| highest boosted level, overshoot included | at most 1.90 V | 1.780 V | 1.760 V | 1.837 V |
| driver rail | | 0.955 V | 0.934 V | 0.997 V |

The boosted level does not follow the supply. At the other supply end the same bench gives 1.781 V at ss, 1.4 V and 1.702 V at ff, 1.1 V, and after 1024 idle clock cycles the first track phase reaches within 5 mV of a normal one (bootdrv_long bench). The input is sampled when G1E falls, about 3 ns after CLK falls at tt. Every bench reads the held output 10 ns before CLK rises, and the settling within the hold window has not been characterised apart from that.

## Supply current

The whole circuit draws 363 uA at tt, 1.2 V, 27 C with a full-scale tone (supply bench of the same CI run, schematic). The clock generator, the three drivers and their rail take 68 uA of it in the bootdrv bench at tt, of which the rail's shunt clamp and its reference take 60 uA, so the OTA, the CMFB and the bias take about 295 uA.

## Spectrum

![Spectrum of 64 held samples of a 0.8 Vppd tone at 31/64 fclk, tt, schematic](sfdr_tt.png)
