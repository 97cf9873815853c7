# OTA hold bench

benches/ota_hold.sp measures the OTA alone in its hold configuration, with the hold capacitors, 80 fF top-plate loads, the ADC loads and the CMFB in its hold-phase connection. Inductors of 1e9 H stand for the charge held on the top plates and on CMC.

## Failures

The gain at the ends of the swing was read back as `{$lowplot}.gain_low_db` inside an `if`. ngspice does not expand the braces there, so the low-end figure was silently replaced by the high-end one. Both ends are now set by a DC source (vvod) with `alter`, the low-end gain is carried in a variable, and no plot is named.

At ff the slew transient stopped with "Timestep too small" at its last point. A maximum step of 1 ns and a stop time beyond the last measurement avoid it.

## Results

| Corner | OTA current (uA) | Bias current (uA) | VX (V) | VOCM (V) | CM error (mV) | Cin (pF) | Loop unity gain (MHz) | PM (deg) | Worst gain (dB) | Slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 210.3 | 26.5 | 0.650 | 0.557 | 5.2 | 0.630 | 12.7 | 65.3 | 69.4 | 11.2 |
| ss, 1.1 V, 0 C | 197.9 | 25.1 | 0.697 | 0.578 | 13.6 | 0.628 | 12.0 | 64.6 | 67.1 | 9.3 |
| ff, 1.4 V, 70 C | 225.1 | 28.2 | 0.591 | 0.531 | -9.1 | 0.630 | 13.2 | 65.4 | 69.8 | 13.5 |

The loop unity-gain frequency is beta times GBW. The worst gain is the lowest of the gains at VOCM and at a differential output of plus and minus 0.5 V.
