# Common-mode drift with floating top plates

In the first cut's hold bench the top plates and CMC had no DC path in transient. With the CMFB clocked and the top plates never reset, the output common mode ran to VSS within 2 us at ff, 1.4 V, 70 C and within 6 us at tt. With the CMFB held in its hold-phase connection, the common mode still drifted by about 20 mV per 100 ns at ff.

The cause was a positive common-mode path through the flip-around capacitors. The top plates follow the output common mode, and a lower input common mode squeezes the tail drain voltage. The tail gate, which also set the X common mode, then rose to keep the load current, and M5, which mirrored the tail, pulled the outputs lower.

The tail is now a fixed current from NBIAS and the first-stage common mode is corrected on the loads against VREF, as described in the note on the OTA first-stage common mode. A starved tail no longer raises X. In a clocked scratch bench with real switches, top plates reset to VX, outputs shorted in track and a 1 us supply ramp, the held output common mode stays within 20 mV of VOCM from cycle 5 to cycle 24 at every corner.

| Corner | Held CM, cycle 5 (mV) | Held CM, cycles 10 to 24 (mV) | Largest CM from 150 ns into hold (mV) |
|---|---|---|---|
| tt, 1.2 V, 27 C | -15.6 | 5.4 to 6.1 | 21.8 |
| ss, 1.1 V, 0 C | -6.2 | 14.0 to 15.0 | 21.7 |
| ff, 1.4 V, 70 C | -16.6 | -8.9 to -8.6 | 11.6 |

The largest values at tt and ss occur in the first hold after the input steps from +0.4 V to -0.4 V.
