# Layout: the drivers' delay path slowed with its wiring

## What failed

On the extracted core the shortest non-overlap of G1 and G2 at ss, 1.1 V, 0 C grew from 11.0 ns on the schematic to 23.8 ns, and the hold window (G2 high) fell from 480 ns to 466 ns, 6 ns above the 460 ns that the hold settling needs. Each driver delays its kick behind the input edge through two small inverters, and the first of them is a pfet of W 0.42 um, L 0.5 um, made slow on purpose so that the kick waits for the other half's plate to drop. The drawn wiring of the two delay nodes runs the height of the driver cell between its bottom and top rows, 7.1 fF on late_a_n and 13 fF on late_a, several times the device capacitance that the schematic carried. At ss the delay from the input edge to the kick grew from about 4 ns to about 18 ns.

## Fix

The slow pfet and the nfet that pulls the kick gate down are now 0.84 um wide, and the delay pfet keeps its 0.5 um length. At ss, 1.1 V the non-overlap is 18.6 ns and the hold window 471.7 ns (bootdrv bench on the extracted core). Of the 18.6 ns, 9.8 ns is the clock generator's own non-overlap of P1 and P2, and about 9 ns is the drivers' turn-on delay (6.6 ns to the delayed node, 3.5 ns to the kick gate and 4.4 ns for the kick, less the turn-off delay of G1), from a run of the core bench deck at ss on the extracted netlist.

The plan's budget for the non-overlap at ss is 15 ns, which is still missed by 3.6 ns. Halving the remaining delay would need the delay pfet at about twice this width again, which shortens the wait for the other plate that the delay exists for. The hold window, which the budget protects, has 11.7 ns to spare, and the track window is longer than the hold window.
