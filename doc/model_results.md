# Results on the real-number model

This file is written by `meas/model_study.tcl report` (`make model-results`) from the result files of `make model-spectrum` and `make model-sweep`. Each figure comes from model/tatsu_model.sv in Icarus, with the characterisation file that the model_sfdr bench wrote at the corner named, from the extracted core and the other cells as schematics. Failed runs are listed as failed.

## Long spectra

4096 held samples of a 0.8 Vppd tone at 1983/4096 fclk.

| Corner | SFDR | Largest spur | Status | Command |
|---|---|---|---|---|
| tt | 75.63 dB | bin 1723 | ok | `tclsh meas/model_study.tcl spectrum tt build/model/tatsu_char_tt.txt build/model/results/spectrum-tt.txt build/model/results/spectrum-tt.png` |

## SFDR against input frequency and amplitude

256 held samples per point. The amplitude is in dB below the 0.8 Vppd full scale.

### ff

`tclsh meas/model_study.tcl sweep ff build/model/tatsu_char_ff.txt build/model/results/sweep-ff.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 63.06 | 9 |
| 0.0586 | 0.0 | 64.20 | 45 |
| 0.1211 | 0.0 | 66.62 | 93 |
| 0.2461 | 0.0 | 62.38 | 67 |
| 0.3711 | 0.0 | 62.94 | 29 |
| 0.4961 | 0.0 | 67.65 | 125 |
| 0.0117 | -6.0 | 79.85 | 9 |
| 0.0586 | -6.0 | 82.24 | 45 |
| 0.1211 | -6.0 | 89.08 | 62 |
| 0.2461 | -6.0 | 75.52 | 67 |
| 0.3711 | -6.0 | 74.68 | 29 |
| 0.4961 | -6.0 | 80.17 | 125 |
| 0.0117 | -20.0 | 80.61 | 6 |
| 0.0586 | -20.0 | 81.43 | 30 |
| 0.1211 | -20.0 | 84.38 | 62 |
| 0.2461 | -20.0 | 93.32 | 67 |
| 0.3711 | -20.0 | 81.92 | 66 |
| 0.4961 | -20.0 | 78.64 | 2 |

### ss

`tclsh meas/model_study.tcl sweep ss build/model/tatsu_char_ss.txt build/model/results/sweep-ss.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 89.52 | 15 |
| 0.0586 | 0.0 | 79.47 | 45 |
| 0.1211 | 0.0 | 75.97 | 93 |
| 0.2461 | 0.0 | 75.05 | 67 |
| 0.3711 | 0.0 | 74.71 | 29 |
| 0.4961 | 0.0 | 75.17 | 125 |
| 0.0117 | -6.0 | 92.98 | 15 |
| 0.0586 | -6.0 | 85.78 | 45 |
| 0.1211 | -6.0 | 81.53 | 93 |
| 0.2461 | -6.0 | 81.31 | 67 |
| 0.3711 | -6.0 | 74.69 | 29 |
| 0.4961 | -6.0 | 73.34 | 125 |
| 0.0117 | -20.0 | 97.44 | 9 |
| 0.0586 | -20.0 | 96.79 | 45 |
| 0.1211 | -20.0 | 95.10 | 93 |
| 0.2461 | -20.0 | 90.75 | 67 |
| 0.3711 | -20.0 | 90.26 | 29 |
| 0.4961 | -20.0 | 92.39 | 125 |

### tt

`tclsh meas/model_study.tcl sweep tt build/model/tatsu_char_tt.txt build/model/results/sweep-tt.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 71.09 | 9 |
| 0.0586 | 0.0 | 73.69 | 45 |
| 0.1211 | 0.0 | 81.49 | 93 |
| 0.2461 | 0.0 | 67.49 | 67 |
| 0.3711 | 0.0 | 68.58 | 29 |
| 0.4961 | 0.0 | 75.50 | 123 |
| 0.0117 | -6.0 | 90.11 | 15 |
| 0.0586 | -6.0 | 89.06 | 45 |
| 0.1211 | -6.0 | 83.81 | 93 |
| 0.2461 | -6.0 | 79.07 | 67 |
| 0.3711 | -6.0 | 75.00 | 29 |
| 0.4961 | -6.0 | 74.68 | 125 |
| 0.0117 | -20.0 | 91.77 | 6 |
| 0.0586 | -20.0 | 92.59 | 30 |
| 0.1211 | -20.0 | 95.54 | 62 |
| 0.2461 | -20.0 | 91.77 | 67 |
| 0.3711 | -20.0 | 91.45 | 29 |
| 0.4961 | -20.0 | 89.70 | 2 |
