# Layout: the gate-drive window at the crossed corners

## What failed

On the extracted core the crossed corners (`make crossed`) miss the floor of the gate-drive window at one point. At ss with low resistance and capacitance, 1.1 V, 0 C (run bootdrv-ss_rclow-1.1) the lowest boosted level is 1.649 V against the 1.66 V floor, and the highest level at ff with high resistance and capacitance, 1.4 V, 70 C (run bootdrv-ff_rchigh-1.4) is 1.893 V against the 1.90 V ceiling. On the schematic the same points gave 1.692 V and 1.866 V, and the non-overlap at the first was 8.2 ns.

On the schematic the spread between these two points was 174 mV, and it is now 244 mV, wider than the 240 mV of the window, so no setting of the rail fits both. The floor fell by 43 mV on the extracted core, whose wiring lowers k = Cb/(Cb + Cgate + Cpar) by adding about 16 fF to the load of each 0.72 pF boost capacitor and makes the rail's dip after each edge deeper (R23). The ceiling rose by 27 mV with the rail's larger feed (R24), which lifted the rail at ff, 1.4 V from 0.997 to 1.012 V while leaving it at 0.935 V at ss, 1.1 V. The same run misses the plan's 15 ns budget for the non-overlap at that corner (15.9 ns), and the bootdrv bench at the locked ss corner, 1.1 V gives 18.6 ns (doc/notes/layout-driver-delay-wiring.md).

## Consequence and what is left

Every locked row and every row of the project holds at the locked corners, where the floor has 22 mV to spare at ss and the ceiling 38 mV at ff. At the failing crossing the function bench reads 2.18 mV against 4 mV (run function-ss_rclow-1.1), and the sfdr bench 70.8 dB against 58 dB (`signoff sim signoff/crossed/tatsu_crossed.toml sfdr --corner ss_rclow --at vdd=1.1`, extracted core). A floor 11 mV lower leaves S1 with a few percent more on-resistance at the top of the input range, by the on-resistance table in doc/notes/crossed-corners-first-cut.md.

No change of the rail alone can fit both points, because it moves them together. A larger k narrows the spread only a little: by calculation, boost capacitors 25 % larger would take about 9 mV off it, at the cost of a redrawn driver cell. The largest part of the spread is the supply. The rail rises by 40 mV at ss and 52 mV at ff from 1.1 to 1.4 V (bootdrv bench of the CI run of commit 07c01df), which lifts the gate level by 58 and 71 mV, because the feed current and the shunt's strong-inversion slope both follow VDD. A rail that holds its level over the supply would close the window with margin and is the change to make. It is not done, and both rows of the crossed configuration stay in signoff/pending.
