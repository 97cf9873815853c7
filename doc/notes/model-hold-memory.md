# Model: the held error remembers the previous hold

## What failed

The first form of the real-number model took the pedestal as a function of the sample alone, beside Ron(vin) of S1 and the OTA's gain A(vout). At ss its SFDR on the sfdr bench's record would have been about 86 dB against 69.1 dB on the transistors (extracted core). Two checks showed that neither part of that model makes the spur, which is HD3 in bin 29:

- The differential bottom-plate voltage just before G1E falls, read from the transistor record, has an SFDR of 86.0 dB at ss and 89.1 dB at tt, so the track phase with Ron(vin) is clean.
- The held error against DC input (held bench, 19 points from -0.45 to 0.45 V at ss) applied to the record's samples gives 86.2 to 86.8 dB, so the static curve is clean at ss.

These were computed outside the project from runs of the sfdr and held benches on the extracted core at ss and tt.

## Cause

In track S4 shorts the outputs, but the OTA's first stage is not reset. When S4 closes, the output step couples through the 10 pF Miller capacitors into the first-stage outputs, whose difference then holds about 0.5 times the previous held output at the sample and decays with a time constant near 1 us. The imperfect neutralisation of the input devices' gate-drain capacitance carries that state into the charge that the top plates sample (R10). A staircase of DC levels on the transistors at ss shows that the memory is one hold deep. After a step from -0.4 to +0.4 V the held error is -0.98 mV, and it stays -0.98 mV while the input alternates, against -0.10 mV after a repeated level. At 31/64 fclk each sample follows one of nearly the opposite sign, so this term makes most of the HD3.

## Fix

The pedestal is now a grid against the sample and the previous held output. It comes from a de Bruijn sequence of seven DC levels from -0.45 to 0.45 V, in which every level follows every other once (54 clock cycles on the whole circuit, `benches/model/pedestal.sp`). The model keeps the previous held output as a state.

## Attempts, at ss

| Attempt | Model SFDR | Transistors |
|---|---|---|
| pedestal against the sample alone | about 86 dB (static curve, computed) | 69.1 dB |
| grid against the sample and the previous hold, bilinear (the present model, model_sfdr bench) | 75.1 dB | 69.1 dB |
| the same grid with bicubic interpolation, and a form in which the memory follows the step of the bottom plate when S1 closes (computed) | 74.7 and 80.9 dB | 69.1 dB |

The same sine values applied as a staircase of DC levels, one per track phase, give 73.0 dB on the transistors at ss. So about 2 dB of the gap is the grid's coarse spacing, and about 4 dB comes from the input moving during the track. The charge that the moving bottom plate draws through S2 reaches the first stage while it is still free, and its timing changes the first stage's state at the sample. A DC characterisation cannot see this, and the model would need the first stage's state as a variable driven by the current through S2. That is not built, so model_agreement stays pending where the error exceeds 3 dB.
