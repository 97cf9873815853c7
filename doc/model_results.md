# Results on the real-number model

This file is written by `meas/model_study.tcl report` (`make model-results`) from the result files of `make model-spectrum` and `make model-sweep`. Each figure comes from model/tatsu_model.sv in Icarus, with the characterisation file that the model_sfdr bench wrote at the corner named, from the extracted core and the other cells as schematics. Failed runs are listed as failed.

## Long spectra

4096 held samples of a 0.8 Vppd tone at 1983/4096 fclk.

| Corner | SFDR | Largest spur | Status | Command |
|---|---|---|---|---|
| tt | 73.97 dB | bin 1853 | ok | `tclsh meas/model_study.tcl spectrum tt build/model/tatsu_char_tt.txt build/model/results/spectrum-tt.txt build/model/results/spectrum-tt.png` |

## SFDR against input frequency and amplitude

256 held samples per point. The amplitude is in dB below the 0.8 Vppd full scale.

### ff

`tclsh meas/model_study.tcl sweep ff build/model/tatsu_char_ff.txt build/model/results/sweep-ff.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 65.12 | 9 |
| 0.0586 | 0.0 | 65.05 | 45 |
| 0.1211 | 0.0 | 65.12 | 93 |
| 0.2461 | 0.0 | 64.93 | 67 |
| 0.3711 | 0.0 | 64.56 | 29 |
| 0.4961 | 0.0 | 64.41 | 125 |
| 0.0117 | -6.0 | 84.40 | 9 |
| 0.0586 | -6.0 | 84.00 | 45 |
| 0.1211 | -6.0 | 83.76 | 93 |
| 0.2461 | -6.0 | 85.53 | 67 |
| 0.3711 | -6.0 | 82.80 | 29 |
| 0.4961 | -6.0 | 81.70 | 125 |
| 0.0117 | -20.0 | 80.84 | 6 |
| 0.0586 | -20.0 | 81.66 | 30 |
| 0.1211 | -20.0 | 84.59 | 62 |
| 0.2461 | -20.0 | 97.50 | 4 |
| 0.3711 | -20.0 | 82.22 | 66 |
| 0.4961 | -20.0 | 78.92 | 2 |

### ss

`tclsh meas/model_study.tcl sweep ss build/model/tatsu_char_ss.txt build/model/results/sweep-ss.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 83.05 | 9 |
| 0.0586 | 0.0 | 81.83 | 45 |
| 0.1211 | 0.0 | 80.60 | 93 |
| 0.2461 | 0.0 | 84.90 | 67 |
| 0.3711 | 0.0 | 80.28 | 29 |
| 0.4961 | 0.0 | 80.12 | 125 |
| 0.0117 | -6.0 | 87.87 | 9 |
| 0.0586 | -6.0 | 87.35 | 45 |
| 0.1211 | -6.0 | 86.64 | 93 |
| 0.2461 | -6.0 | 87.58 | 67 |
| 0.3711 | -6.0 | 85.33 | 29 |
| 0.4961 | -6.0 | 85.24 | 125 |
| 0.0117 | -20.0 | 129.71 | 6 |
| 0.0586 | -20.0 | 126.19 | 30 |
| 0.1211 | -20.0 | 122.07 | 62 |
| 0.2461 | -20.0 | 118.98 | 126 |
| 0.3711 | -20.0 | 119.16 | 29 |
| 0.4961 | -20.0 | 122.04 | 125 |

### tt

`tclsh meas/model_study.tcl sweep tt build/model/tatsu_char_tt.txt build/model/results/sweep-tt.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 75.74 | 9 |
| 0.0586 | 0.0 | 75.84 | 45 |
| 0.1211 | 0.0 | 76.10 | 93 |
| 0.2461 | 0.0 | 74.29 | 67 |
| 0.3711 | 0.0 | 74.00 | 29 |
| 0.4961 | 0.0 | 73.75 | 125 |
| 0.0117 | -6.0 | 94.18 | 9 |
| 0.0586 | -6.0 | 94.11 | 45 |
| 0.1211 | -6.0 | 93.91 | 93 |
| 0.2461 | -6.0 | 94.22 | 67 |
| 0.3711 | -6.0 | 94.40 | 29 |
| 0.4961 | -6.0 | 99.05 | 125 |
| 0.0117 | -20.0 | 91.91 | 6 |
| 0.0586 | -20.0 | 92.67 | 30 |
| 0.1211 | -20.0 | 95.40 | 62 |
| 0.2461 | -20.0 | 108.42 | 4 |
| 0.3711 | -20.0 | 93.91 | 66 |
| 0.4961 | -20.0 | 90.57 | 2 |
