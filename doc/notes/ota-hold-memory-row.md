# Memory of the previous hold over half an LSB

## What failed

The review_memory row compares a full-scale held sample after a hold of the opposite sign with the same sample after a hold of the same sign, at +0.4 V and -0.4 V. On the design of commit fd077bc it reads 2.78 mV at tt and 4.94 mV at ff against 0.4 mV, and 0.34 mV at ss (memory bench, `signoff sim signoff/tatsu.toml memory --corner tt`, likewise at ss and ff, extracted core).

| Corner | +0.4 V after -0.4 V (mV) | +0.4 V after +0.4 V (mV) | memory_plus_mv | memory_minus_mv |
|---|---|---|---|---|
| tt | -1.66 | +1.12 | -2.78 | +2.78 |
| ss | -0.35 | -0.01 | -0.34 | +0.34 |
| ff | -2.84 | +2.10 | -4.94 | +4.92 |

The first two columns are held errors. A sample moves towards the previous held output by 0.35 % of that output at tt, 0.04 % at ss and 0.62 % at ff. The held and kick rows each see one side of this, and both meet their 4 mV limits, so neither showed that the two errors have opposite signs and add.

The figure is the design's and not the bench's. The same deck with ten warm-up holds at -0.4 V in place of five gave memory_mv within 4 uV at tt and ff.

## Cause

The OTA's first stage is not reset in track. When S4 shorts the outputs, the Miller capacitors kick the first-stage outputs by a share of the previous held output, and the neutralising capacitors of R10 cancel the charge that this moves onto the top plates only in part (R28 of the design review).

## Fix

S5 shorts X1 and X2 in track on GR, a boosted copy of P1 from a driver of its own inside tatsu_ota (R29). In the clean-clone CI run of commit e27cfb6 (extracted core) review_memory reads 0.0002 mV at tt, 0.0118 mV at ss and 0.0006 mV at ff, and the first-stage outputs differ by about 9 uV at the sample (review_reset, added after that run).
