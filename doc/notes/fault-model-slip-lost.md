# Faults: the model's planted slip is no longer caught

## What failed

The planted fault neutralisation_uncrossed draws the OTA's neutralising capacitors uncrossed, and it must take the model's SFDR below the model_sfdr row's 58 dB. In the clean-clone CI run of commit e27cfb6 it left the model at 90.0 dB at tt, 85.3 dB at ss and 90.6 dB at ff, so the fault was not caught.

## Cause

The slip worked through the memory of the OTA's unreset first stage: the uncrossed capacitors carried the previous hold into the sampled charge. S5 now resets the first stage in every track phase, so the slip adds only a small gain error, and the model's SFDR has about 30 dB over the row at every corner.

Two other slips were simulated on copies of commit 6935222 with `signoff sim signoff/tatsu.toml model_sfdr` (extracted core). The core fed with P1 in place of P1E at the top level, so that S2 opens with S1, moves the model from 92.4 to 85.1 dB at tt, from 86.5 to 81.0 dB at ss and from 96.2 to 87.2 dB at ff, still far above the row. The OTA's fixed loads on PBIAS in place of their own bias read 92.2 dB at tt and stopped the model bench at ff, and a stopped bench does not count as a caught fault.

## Status

The case stays in signoff/pending as a listed miss, so the specification's circuit fault that must move a figure of the model is open. The new fault s5_across_outputs, S5 drawn across the outputs, is caught by review_memory on the transistors.
