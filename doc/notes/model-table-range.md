# Model: look-ups outside the tables

## What failed

A look-up of the real-number model beyond the ends of the Ron table, the gain table or the pedestal grid took the value at the nearest edge. The model printed a warning for the first five and their count at the end of the run, and no row read the count. A record that left a table would have passed the model and model_sfdr benches with a figure that no deck of the characterisation had simulated.

## Cause

The edge value stands in for a point beyond the characterised range, so it is an extrapolation and not a characterised figure. The look-up was an error in the first form of the model and was later only counted.

## Fix

A look-up outside a table or the grid stops the model with `$fatal` and a message that names the characterisation file, the table and the value, for example `ron_ohm at 0.499544 lies outside the table, 0.5 to 0.9`. The benches fail on that message (tests/model_test.tcl).

The span that the sfdr bench's record looks up was then read at each corner, with a copy of the model that keeps the least and greatest argument of every look-up. The copy ran outside the project on the characterisation files of the model_sfdr bench (`signoff sim signoff/tatsu.toml model_sfdr --corner CORNER`, extracted core, design of commit fd077bc), and on those of the same bench on a copy of that commit with the uncrossed neutralisation fault applied. No look-up falls outside at any corner, so no range was widened.

| Run | Ron of S1, input level | OTA gain, differential output | Pedestal, sample | Pedestal, previous held output |
|---|---|---|---|---|
| span of the table | 0.25 to 0.85 V | -0.5 to 0.5 V | -0.45 to 0.45 V | -0.45 to 0.45 V |
| tt | 0.344 to 0.750 V | -0.398 to 0.400 V | -0.400 to 0.400 V | -0.398 to 0.399 V |
| ss | 0.350 to 0.753 V | -0.400 to 0.400 V | -0.400 to 0.400 V | -0.400 to 0.400 V |
| ff | 0.332 to 0.750 V | -0.397 to 0.399 V | -0.400 to 0.400 V | -0.397 to 0.399 V |
| tt, fault | 0.344 to 0.750 V | -0.387 to 0.399 V | -0.400 to 0.400 V | -0.387 to 0.399 V |
| ss, fault | 0.350 to 0.753 V | -0.387 to 0.399 V | -0.400 to 0.400 V | -0.386 to 0.399 V |
| ff, fault | 0.332 to 0.750 V | -0.388 to 0.399 V | -0.400 to 0.400 V | -0.388 to 0.399 V |

The narrowest margin is 50 mV on both axes of the pedestal grid, against the record's 0.8 Vppd. The faulted copy reads 52.7, 54.1 and 51.1 dB at tt, ss and ff with no look-up outside, so the fault is caught by its figure and not by a stop of the model.
