# Overstress scan speed

The overstress measurement (meas/overstress.tcl) flattens the deck, lists every distinct pair of nodes that share a device, and finds the largest voltage between the two nodes of each pair at any time point of the raw file.

## Failure

The first version formed the difference of every pair at every time point in Tcl. On a test deck of the expected size it took 70 s for one run, which is too long for a post script that runs at every corner of a CI budget counted in minutes.

| Test deck | Value |
|---|---|
| devices | 1051 |
| nodes | 452 |
| distinct node pairs | 1351 |
| time points | 50008 |
| binary raw file | 182 MB |

The cost was about 68 million interpreted subtractions and comparisons (1351 pairs by 50008 points), so it grew with the product of pairs and points.

## Fix

The raw file is now read once, in blocks. Each node's column is kept in binary form together with its lowest and highest value. For a pair of nodes a and b, no instant can exceed the bound max(high(a) - low(b), high(b) - low(a)). Pairs are scanned exactly, in falling order of that bound, and the scan stops at the first pair whose bound is below the worst peak already found. The result is the same exact peak as before, because every pair that is skipped is bounded below it.

On the same test deck one pair was scanned and the run took 8 s, nearly all of it spent reading the raw file.
