# Model: the held error remembers the previous hold

## What failed

The first form of the real-number model took the pedestal as a function of the sample alone, beside Ron(vin) of S1 and the OTA's gain A(vout). At ss its SFDR on the sfdr bench's record would have been about 86 dB against 69.1 dB on the transistors (extracted core). Two checks showed that neither part of that model makes the spur, which is HD3 in bin 29:

- The differential bottom-plate voltage just before G1E falls, read from the transistor record, has an SFDR of 86.0 dB at ss and 89.1 dB at tt, so the track phase with Ron(vin) is clean.
- The held error against DC input (held bench, 19 points from -0.45 to 0.45 V at ss) applied to the record's samples gives 86.2 to 86.8 dB, so the static curve is clean at ss.

These were computed outside the project from runs of the sfdr and held benches on the extracted core at ss and tt.

## Cause

In track S4 shorts the outputs, but the OTA's first stage is not reset. When S4 closes, the output step couples through the 10 pF Miller capacitors into the first-stage outputs, whose difference then holds about 0.5 times the previous held output at the sample and decays with a time constant near 1 us. The imperfect neutralisation of the input devices' gate-drain capacitance carries that state into the charge that the top plates sample (R10). A staircase of DC levels on the transistors at ss shows that the memory is one hold deep. After a step from -0.4 to +0.4 V the held error is -0.98 mV, and it stays -0.98 mV while the input alternates, against -0.10 mV after a repeated level. At 31/64 fclk each sample follows one of nearly the opposite sign, so this term makes most of the HD3. The staircase runs of this note were decks made from benches/model/pedestal.sp for the study, on the extracted core, and are not kept in the project.

## Fix

The pedestal is now a grid against the sample and the previous held output. It comes from a de Bruijn sequence of seven DC levels from -0.45 to 0.45 V, in which every level follows every other once (54 clock cycles on the whole circuit, `benches/model/pedestal.sp`). The model keeps the previous held output as a state.

## Attempts

| Attempt | Model SFDR at ss | Transistors at ss |
|---|---|---|
| 1. pedestal against the sample alone | about 86 dB (static curve, computed) | 69.1 dB |
| 2. grid against the sample and the previous hold (the present model) | 75.1 dB | 69.1 dB |
| 3. as 2, with the first stage's differential output as a state of the model, kicked by the output reset and driven in track by the bottom plates' movement | 75.1 dB | 69.1 dB |

Attempts 2 and 3 ran in the model_sfdr bench at ss on the extracted core (`signoff sim signoff/tatsu.toml model_sfdr --corner ss`). The third measured the first stage's state in the pedestal run, early in each track and at its end, and fitted it against the sample and the previous output. It decays with a time constant of 641 ns, takes -0.83 times the previous output when S4 shorts the outputs, and follows the bottom plates' movement only by 0.032 V/V. The charge that the moving bottom plates draw through S2 therefore barely reaches the first stage, and the attempt was taken out of the model again.

The same sine values applied on the transistors as a staircase of DC levels, one per track phase, give 73.0 dB at ss. So about 2 dB of the gap lies in the grid's spacing of 0.15 V, and about 4 dB in the input moving during the track by a mechanism that is still unknown. It is neither the track phase with Ron(vin) (the sampled bottom plate is clean) nor the first stage's state. In the model bench of the clean-clone CI run of commit b8fed47 the model meets the row at tt (75.6 against 75.4 dB), and reads 75.1 against 69.1 dB at ss and 67.6 against 70.8 dB at ff. model_agreement stays pending at ss and ff.
