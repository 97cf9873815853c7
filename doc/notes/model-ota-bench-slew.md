# Model: the OTA deck's slew step

## What failed

The OTA deck of the model's characterisation (benches/model/ota.sp) stopped twice on its 0.4 V step across the hold capacitors.

- With `option trtol=1`, taken over from the older hold bench of the OTA, the transient at tt stopped at 0.18 ns with "timestep too small" at the bias node. The default truncation tolerance ran at every corner.
- The slew was first the largest value of deriv() of the output. In the CI run of commit 6e45d31, the planted fault with the neutralising capacitors uncrossed made the output slew in uneven steps at tt, deriv() printed "ft_polyfit failed" at 22 points, and the bench stopped on those lines. A fault that crashes a bench is no catch, so the fault was not counted as caught although the model read 54.5 and 51.8 dB at ss and ff.

## Fix

The truncation tolerance is left at its default, and the slew is the output's move from 20 to 80 % of the step over the time it takes, read with two `when` measures. At tt on the extracted core it reads 6.61 V/us, against 6.74 V/us from the largest derivative, and the model's SFDR is unchanged at 75.649 dB (model_sfdr bench, `signoff sim signoff/tatsu.toml model_sfdr --corner tt`, and the same in the CI run of commit b8fed47). The faulted copy now reads 53.5 dB at tt (`signoff sim signoff/tatsu.toml model_sfdr --corner tt` on a copy with the patch applied).
