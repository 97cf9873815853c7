# Mismatch row: the self-test's devices redrew every seed

## What failed

The clock generator's HOLD gate adds four devices (an input NAND and an inverter), and the analog benches tie HOLD low with the kit's tie cell. The clock generator comes first in tatsu_analog, so every device of the core and the OTA takes other mismatch draws under the same 30 seeds (doc/notes/bench-mismatch-draw-order.md). held_error_mismatch then read 4.22 mV at ss, vid 0.4 V, seed 18, and 4.00 mV at vid -0.4 V on the same seed, two of its 90 runs over the 4 mV limit, where the previous netlist's worst was 3.56 mV (seed 12). The deck of seed 12 with the four devices and the tie cell taken out again gives 3.55 mV, so the change is the draw alone. Over 100 seeds at vid 0.4 V the present netlist has a mean of 0.26 mV and a sigma of 1.26 mV, with seed 18 at 4.22 mV and the next worst at 2.98 mV. These runs are `signoff sim signoff/tatsu.toml held --corner ss --samples 30` and `--samples 100 --at vid=0.4` on the design of commit 0d41870, extracted core, at reltol 1e-4.

## Cause

Seed 18 is an outlier of the input pair. The same deck with the draws of M1 and M2 exchanged (their lines swapped in the OTA) reads -3.51 mV instead of +4.24 mV, so the pair gives 3.88 mV at the output and everything else 0.36 mV. The pair alone has an output sigma of about 1.13 mV at ss: 5.5 mV um over the root of 121 um2 is 0.50 mV per device, 0.71 mV across the pair, divided by the feedback factor of 0.628. Seed 18 is a 3.4 sigma draw of it, and 1.13 mV is already above the 1.05 mV that the plan's budget gives the whole OTA.

## Attempt

The first-stage loads were matched by design with the common-mode control moved from the loads to the tail. The loads became 91/8 um (728 um2) at 0.3 V of overdrive on a replica bias, which cut their share of the offset variance from about 31 % to 3 %, and a small controlled device beside a fifth of the old tail took the common-mode correction from the common-mode amplifier's other branch. Seed 18 still read 4.24 mV, because its error is the pair's. The common-mode loop lost half its gain (|T| of 0.77 against 1.44 at 3.33 MHz at tt, so the stability bench found no crossing among its tones), the held common mode rose by 45 mV at ss and seed 10 latched. The change was taken out again.

The pair itself gives no margin. Its area sweep (doc/notes/ota-pair-area-sweep.md) keeps the output sigma within 2 % from 121 to 250 um2, because the feedback factor falls as fast as the offset does, and a longer, narrower pair of the same area would raise the feedback factor by about 2.5 % through its smaller overlap capacitance. The five attempts of doc/notes/ota-noise-mismatch-attempts.md worked on the loads and the common-mode loop.

## Status

No cell has changed. The row holds on about nine draws of its 30 seeds in ten with this pair and the specification's 1 pF hold capacitor, so it stays in signoff/pending with its figure of 4.22 mV. A lower output offset needs a larger feedback factor or a pair of lower mismatch than the low-threshold device gives, which is a change of the plan.
