# Sine against a DC staircase

This file is written by `meas/staircase.tcl` (`make memory-staircase CORNER=ss`) from the `signoff sim` run of the staircase bench named below, on the extracted core with the other cells from their schematics. The bench simulates the sfdr bench's record, a 0.8 Vppd tone at 31/64 fclk read as 64 held samples after twelve warm-up cycles, and then the same samples as a staircase of DC levels. The sample is taken when G1E falls and cuts off the top plates, t_sample after the fall of CLK, so each level is the tone's value at the fall of G1E that ends a track phase. The level is applied from 5 ns into that track phase, so the input stands still while S1 is on. The delay t_sample is measured in a five-cycle run of the staircase deck before the record, and again at the record's last sample. Both records go through the DFT of the sfdr row, with bin 0 left out.

The staircase keeps every other effect of the sfdr record, including the memory of the previous hold, so the gap between the two SFDRs is the distortion that the input moving in track adds.

## ss

`signoff sim signoff/tatsu.toml staircase --corner ss --out build/memory-staircase/ss -j 1`

| Record | SFDR | Largest spur |
|---|---|---|
| sine | 87.23 dB | bin 29 |
| staircase | 93.30 dB | bin 29 |

The staircase's SFDR less the sine's is 6.07 dB. G1E falls 5.91 ns after CLK in the five-cycle run and 5.91 ns at the end of the record.
