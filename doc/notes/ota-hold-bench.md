# OTA hold bench

benches/ota_hold.sp measures the OTA alone in its hold configuration, with the hold capacitors, 80 fF top-plate loads, the ADC loads and the CMFB in its hold-phase connection. Inductors of 1e9 H stand for the charge held on the top plates and on CMC.

## Failures

The gain at the ends of the swing was read back as `{$lowplot}.gain_low_db` inside an `if`. ngspice does not expand the braces there, so the low-end figure was silently replaced by the high-end one. Both ends are now set by a DC source (vvod) with `alter`, the low-end gain is carried in a variable, and no plot is named.

At ff the slew transient stopped with "Timestep too small" at its last point. A maximum step of 1 ns and a stop time beyond the last measurement avoid it.

After the change of the common-mode control point, the slew transient stalled in its first femtoseconds at tt, and at ff with the low resistor models. A smaller print step cured tt but not ff, and the trapezoidal method read a wrong final value at tt. The transient now runs with gear and trtol=1.

## Results

The table below is of the first cut, before the 10 pF Miller capacitors and the other changes in the note on the OTA noise and mismatch attempts, and the bench has not been rerun since.

The common-mode loop is broken at CMC by a second double injection, between the CMFB output and the OTA input. Its T is negative below about 100 kHz (see the note on the CMFB loop bandwidth), so the last downward crossing of unity is read.

| Corner | OTA current (uA) | Bias current (uA) | VX (V) | VOCM (V) | CM error (mV) | Cin (pF) | Loop unity gain (MHz) | PM (deg) | CM unity gain (MHz) | CM PM (deg) | Worst gain (dB) | Slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 224.4 | 26.5 | 0.650 | 0.557 | 3.7 | 0.629 | 13.1 | 73.5 | 5.81 | 70.4 | 71.1 | 11.3 |
| ss, 1.1 V, 0 C | 210.7 | 25.1 | 0.697 | 0.578 | 9.3 | 0.630 | 12.5 | 75.5 | 4.47 | 71.0 | 69.2 | 9.7 |
| ff, 1.4 V, 70 C | 240.9 | 28.2 | 0.591 | 0.531 | -4.0 | 0.627 | 13.5 | 71.2 | 6.40 | 69.5 | 71.2 | 13.6 |

The loop unity-gain frequency is beta times GBW. The worst gain is the lowest of the gains at VOCM and at a differential output of plus and minus 0.5 V. Before the change the same bench gave 64.6 to 65.7 degrees, 12.0 to 12.7 MHz, a worst gain of 67.1 dB and a slew of 9.3 V/us at ss.
