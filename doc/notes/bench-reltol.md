# Benches: held samples were not converged at the default reltol

## What failed

The first runs of the selftest bench with the synthesised logic on transistors cost 13 s of CPU time per simulated cycle under the benches' 1 ns step bound, so a larger bound was tried on the same deck (tt, 70 C, whole IP). Its held figures moved by 0.19 mV, and a study of the tolerances showed that the 1 ns bound had not made the runs accurate. With ngspice's default reltol of 1e-3 a held sample carried 0.1 to 0.2 mV of integration error, and the SFDR at tt was 5 dB low.

The decks below were written by `signoff sim` from the working tree after commit 705f121 and run again in ngspice with only their option and step bound changed. Each held-sample figure is in mV.

| Deck | reltol 1e-3, 1 ns bound | reltol 1e-4, 1 ns bound | reltol 1e-4, 10 ns bound | reltol 1e-5, 10 ns bound |
|---|---|---|---|---|
| selftest tt, test sample error | 1.062 | 1.218 | 1.250 | 1.254 |
| selftest tt, first normal sample error | 1.054 | 1.198 | 1.237 | 1.241 |
| held ss, vid 0.4 V, error | 0.098 | | 0.0155 | 0.0159 |
| function tt, worst error | 1.3745 | | 1.3725 | 1.3721 |
| sfdr tt, SFDR | 74.35 dB (74.69 dB with the sparse solver) | | 79.41 dB | 79.38 dB |
| leakage ff, drift of the top plates | 0.0303 | | 0.0435 | 0.0420 |

At reltol 1e-4 with a 10 ns bound each figure lies within 4 uV (0.03 dB) of the run at 1e-5, and a 20 ns bound gave the selftest figures again within 1 uV. The same runs took 152 s against 294 s for the selftest deck, 98 s against 92 s for sfdr, 18.5 s against 22.8 s for function and 5.2 s against 5.7 s for held. At 1e-3 the answer also moved by 0.3 dB of SFDR between the sparse and KLU solvers, which is the same error showing.

## Fix

Every deck that reads held samples (function, sfdr, supply, held, kick, startup, selftest, the model's pedestal deck, and the sfdr record that the model bench simulates) and the leakage bench run at reltol 1e-4, and the held-sample decks bound the step at 10 ns instead of 1 ns. The overstress, stability and bootdrv_long decks keep their own steps and the default tolerance.

The bootdrv bench had run at a 50 ps bound throughout its 4 us. The same deck at tt (`signoff sim`, after commit 212f5e5) gave a lowest gate level of 1.6960 V, a highest of 1.7927 V, a non-overlap of 7.643 ns and a slowest edge of 2.368 ns in 57 s. At reltol 1e-4 with a 0.2 ns bound it gave 1.6959 V, 1.7915 V, 7.633 ns and 2.375 ns in 18 s, and with a 1 ns bound 1.6963 V, 1.7919 V, 7.634 ns and 2.387 ns in 6.5 s. The bootdrv and core decks now run at reltol 1e-4 with the 0.2 ns bound.

