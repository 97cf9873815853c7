# Results on the real-number model

This file is written by `meas/model_study.tcl report` (`make model-results`) from the result files of `make model-spectrum` and `make model-sweep`. Each figure comes from model/tatsu_model.sv in Icarus, with the characterisation file that the model_sfdr bench wrote at the corner named, from the extracted core and the other cells as schematics. Failed runs are listed as failed.

## Long spectra

4096 held samples of a 0.8 Vppd tone at 1983/4096 fclk.

| Corner | SFDR | Largest spur | Status | Command |
|---|---|---|---|---|
| tt | 92.41 dB | bin 1853 | ok | `tclsh meas/model_study.tcl spectrum tt build/model/tatsu_char_tt.txt build/model/results/spectrum-tt.txt build/model/results/spectrum-tt.png` |

## SFDR against input frequency and amplitude

256 held samples per point. The amplitude is in dB below the 0.8 Vppd full scale.

### ff

`tclsh meas/model_study.tcl sweep ff build/model/tatsu_char_ff.txt build/model/results/sweep-ff.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 97.70 | 9 |
| 0.0586 | 0.0 | 98.22 | 45 |
| 0.1211 | 0.0 | 98.19 | 93 |
| 0.2461 | 0.0 | 97.52 | 67 |
| 0.3711 | 0.0 | 96.48 | 29 |
| 0.4961 | 0.0 | 96.02 | 125 |
| 0.0117 | -6.0 | 108.13 | 9 |
| 0.0586 | -6.0 | 109.46 | 45 |
| 0.1211 | -6.0 | 111.19 | 93 |
| 0.2461 | -6.0 | 107.11 | 67 |
| 0.3711 | -6.0 | 108.54 | 29 |
| 0.4961 | -6.0 | 107.80 | 125 |
| 0.0117 | -20.0 | 124.36 | 6 |
| 0.0586 | -20.0 | 124.38 | 30 |
| 0.1211 | -20.0 | 124.41 | 62 |
| 0.2461 | -20.0 | 124.47 | 126 |
| 0.3711 | -20.0 | 124.42 | 66 |
| 0.4961 | -20.0 | 124.36 | 2 |

### ss

`tclsh meas/model_study.tcl sweep ss build/model/tatsu_char_ss.txt build/model/results/sweep-ss.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 94.90 | 9 |
| 0.0586 | 0.0 | 94.31 | 45 |
| 0.1211 | 0.0 | 92.91 | 93 |
| 0.2461 | 0.0 | 90.64 | 67 |
| 0.3711 | 0.0 | 88.23 | 29 |
| 0.4961 | 0.0 | 86.32 | 125 |
| 0.0117 | -6.0 | 106.30 | 9 |
| 0.0586 | -6.0 | 106.65 | 45 |
| 0.1211 | -6.0 | 106.61 | 93 |
| 0.2461 | -6.0 | 103.49 | 67 |
| 0.3711 | -6.0 | 100.81 | 29 |
| 0.4961 | -6.0 | 99.32 | 125 |
| 0.0117 | -20.0 | 119.59 | 6 |
| 0.0586 | -20.0 | 119.48 | 30 |
| 0.1211 | -20.0 | 119.11 | 62 |
| 0.2461 | -20.0 | 118.85 | 126 |
| 0.3711 | -20.0 | 121.20 | 66 |
| 0.4961 | -20.0 | 124.39 | 2 |

### tt

`tclsh meas/model_study.tcl sweep tt build/model/tatsu_char_tt.txt build/model/results/sweep-tt.txt`, status ok.

| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |
|---|---|---|---|
| 0.0117 | 0.0 | 102.90 | 9 |
| 0.0586 | 0.0 | 102.22 | 45 |
| 0.1211 | 0.0 | 100.05 | 93 |
| 0.2461 | 0.0 | 96.87 | 67 |
| 0.3711 | 0.0 | 94.63 | 29 |
| 0.4961 | 0.0 | 92.20 | 125 |
| 0.0117 | -6.0 | 112.16 | 6 |
| 0.0586 | -6.0 | 111.54 | 30 |
| 0.1211 | -6.0 | 111.53 | 62 |
| 0.2461 | -6.0 | 111.49 | 67 |
| 0.3711 | -6.0 | 107.50 | 29 |
| 0.4961 | -6.0 | 105.61 | 125 |
| 0.0117 | -20.0 | 122.16 | 6 |
| 0.0586 | -20.0 | 120.84 | 30 |
| 0.1211 | -20.0 | 118.14 | 62 |
| 0.2461 | -20.0 | 115.57 | 126 |
| 0.3711 | -20.0 | 117.84 | 66 |
| 0.4961 | -20.0 | 122.21 | 2 |
