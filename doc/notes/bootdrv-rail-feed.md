# Boost rail: feed headroom and recovery after an edge

The rail is a shunt clamp. A pfet_01v8_lvt mirror feeds it from VDD, the composite diode takes what the drivers leave, and a MIM capacitor holds it during an edge.

## What failed

The first feed device was W 8, L 1 at 20 uA, and the shunt W 2.5 with 5 pF of decoupling. At ss, 1.1 V, 0 C the feed had only about 0.18 V across it and ran in triode, so the rail settled at 0.919 V and the lowest gate level was 1.661 V against the 1.66 V floor. At ff, 1.4 V, 70 C each clock edge pulled the rail down by 76 mV, and it recovered with a time constant of about 100 ns. The boosted gates follow that recovery, because the bottom plate stays on the rail for the whole phase, so G2 moved by 13.8 mV from 150 to 450 ns into hold against the 10 mV limit of the droop row.

## Fix

The feed mirror is W 128, L 1, which keeps it close to weak inversion and nearly saturated at 1.1 V. It carries 40 uA from a 20 uA reference, and the shunt is twice as wide, which halves its resistance and the recovery time. The decoupling is 8 pF. The rail now moves from 0.934 V to 0.972 V between 1.1 V and 1.4 V at ss, and G2 moves by 4.2 mV (ss, 1.1 V), 5.1 mV (ss, 1.4 V) and 5.2 mV (ff, 1.4 V) in the droop window.

The rail cell adds 60 uA to the supply current. The figures before the fix come from development runs of the bootdrv bench on the schematic at the locked ss and ff corners, and those after it from the bootdrv bench through the sign-off tool on the schematic at the same corners.
