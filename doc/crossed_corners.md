# Crossed corners

This table was written by meas/crossed_table.tcl from the 39 runs of signoff sim listed under Commands, and every figure in it comes from the extracted layout of tatsu_core, with the other cells simulated from their schematics. Each figure is the worst of its run, followed by its limit, and a row whose name ends in a process (such as gate_level_ss) is judged only at the corners of that process.

## Results

| Run | Block | Bench | Corner | Supply | Figures | Status |
|---|---|---|---|---|---|---|
| bootdrv-ss-1.4 | clock generator and drivers | bootdrv | ss | 1.40 V | gate_level_ss 1.7399 V (at least 1.66), gate_ceiling 1.8363 V (at most 1.9), gate_droop 3.111 mV (at most 10), early 5.59 ns (at least 2), nonoverlap 7.972 ns (at least 2), nonoverlap_ss 7.972 ns (at most 15), hold_window 486.39 ns (at least 460), edge 3.208 ns (at most 5) | met |
| bootdrv-ff-1.1 | clock generator and drivers | bootdrv | ff | 1.10 V | gate_level_ff 1.679 V (at least 1.56), gate_ceiling 1.7776 V (at most 1.9), gate_droop 1.369 mV (at most 10), early 4.008 ns (at least 2), nonoverlap 6.083 ns (at least 2), hold_window 490 ns (at least 460), edge 1.914 ns (at most 5) | met |
| bootdrv-ss_rclow-1.1 | clock generator and drivers | bootdrv | ss_rclow | 1.10 V | gate_level_ss 1.6492 V (at least 1.66), gate_ceiling 1.7255 V (at most 1.9), gate_droop 1.726 mV (at most 10), early 6.894 ns (at least 2), nonoverlap 15.917 ns (at least 2), nonoverlap_ss 15.917 ns (at most 15), hold_window 477.18 ns (at least 460), edge 3.648 ns (at most 5) | missed: gate_level_ss, nonoverlap_ss |
| bootdrv-ff_rchigh-1.4 | clock generator and drivers | bootdrv | ff_rchigh | 1.40 V | gate_level_ff 1.7897 V (at least 1.56), gate_ceiling 1.8933 V (at most 1.9), gate_droop 4.521 mV (at most 10), early 4.59 ns (at least 2), nonoverlap 5.511 ns (at least 2), hold_window 489.95 ns (at least 460), edge 1.746 ns (at most 5) | met |
| bootdrv-ff_rchigh-1.1 | clock generator and drivers | bootdrv | ff_rchigh | 1.10 V | gate_level_ff 1.7135 V (at least 1.56), gate_ceiling 1.8055 V (at most 1.9), gate_droop 2.474 mV (at most 10), early 6.074 ns (at least 2), nonoverlap 8.011 ns (at least 2), hold_window 486.01 ns (at least 460), edge 1.888 ns (at most 5) | met |
| bootdrv-ss_rclow-1.4 | clock generator and drivers | bootdrv | ss_rclow | 1.40 V | gate_level_ss 1.7068 V (at least 1.66), gate_ceiling 1.8029 V (at most 1.9), gate_droop 1.925 mV (at most 10), early 3.68 ns (at least 2), nonoverlap 6.193 ns (at least 2), nonoverlap_ss 6.193 ns (at most 15), hold_window 490.08 ns (at least 460), edge 3.271 ns (at most 5) | met |
| startup-ss-1.4 | start-up | startup | ss | 1.40 V | startup 1 cycles (at most 10) | met |
| startup-ff-1.1 | start-up | startup | ff | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ss_rclow-1.1 | start-up | startup | ss_rclow | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ff_rchigh-1.4 | start-up | startup | ff_rchigh | 1.40 V | startup 1 cycles (at most 10) | met |
| startup-ff_rchigh-1.1 | start-up | startup | ff_rchigh | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ss_rclow-1.4 | start-up | startup | ss_rclow | 1.40 V | startup 1 cycles (at most 10) | met |
| function-ss-1.4 | whole function | function | ss | 1.40 V | function 0.4516 mV (at most 4) | met |
| function-ff-1.1 | whole function | function | ff | 1.10 V | function 2.3809 mV (at most 4) | met |
| function-ss_rclow-1.1 | whole function | function | ss_rclow | 1.10 V | function 2.1817 mV (at most 4) | met |
| function-ff_rchigh-1.4 | whole function | function | ff_rchigh | 1.40 V | function 1.1245 mV (at most 4) | met |
| function-ff_rchigh-1.1 | whole function | function | ff_rchigh | 1.10 V | function 1.1674 mV (at most 4) | met |
| function-ss_rclow-1.4 | whole function | function | ss_rclow | 1.40 V | function 1.9282 mV (at most 4) | met |
| stability-ss-1.4 | loops | stability | ss | 1.40 V | pm_ota 68.259 deg (at least 55), pm_cmfb 64.517 deg (at least 55) | met |
| stability-ff-1.1 | loops | stability | ff | 1.10 V | pm_ota 66.028 deg (at least 55), pm_cmfb 56.811 deg (at least 55) | met |
| stability-ss_rclow-1.1 | loops | stability | ss_rclow | 1.10 V | pm_ota 66.631 deg (at least 55), pm_cmfb 55.641 deg (at least 55) | met |
| stability-ff_rchigh-1.4 | loops | stability | ff_rchigh | 1.40 V | pm_ota 67.743 deg (at least 55), pm_cmfb 65.119 deg (at least 55) | met |
| stability-ff_rchigh-1.1 | loops | stability | ff_rchigh | 1.10 V | pm_ota 67.807 deg (at least 55), pm_cmfb 63.25 deg (at least 55) | met |
| stability-ss_rclow-1.4 | loops | stability | ss_rclow | 1.40 V | pm_ota 66.361 deg (at least 55), pm_cmfb 59.455 deg (at least 55) | met |
| held-ss-1.4 | core and OTA in hold | held | ss | 1.40 V | held_error 0.1484 mV (at most 4), output_cm 0.56096 V (at least 0.5, at most 0.6), cm_error 0.2716 mV (at most 20) | met |
| held-ff-1.1 | core and OTA in hold | held | ff | 1.10 V | held_error 1.9308 mV (at most 4), output_cm 0.5256 V (at least 0.5, at most 0.6), cm_error 3.6552 mV (at most 20) | met |
| held-ss_rclow-1.1 | core and OTA in hold | held | ss_rclow | 1.10 V | held_error 1.7589 mV (at most 4), output_cm 0.53862 V (at least 0.5, at most 0.6), cm_error 2.6707 mV (at most 20) | met |
| held-ff_rchigh-1.4 | core and OTA in hold | held | ff_rchigh | 1.40 V | held_error 0.6834 mV (at most 4), output_cm 0.54754 V (at least 0.5, at most 0.6), cm_error 6.2208 mV (at most 20) | met |
| held-ff_rchigh-1.1 | core and OTA in hold | held | ff_rchigh | 1.10 V | held_error 0.6656 mV (at most 4), output_cm 0.54167 V (at least 0.5, at most 0.6), cm_error 2.909 mV (at most 20) | met |
| held-ss_rclow-1.4 | core and OTA in hold | held | ss_rclow | 1.40 V | held_error 1.6388 mV (at most 4), output_cm 0.54442 V (at least 0.5, at most 0.6), cm_error 0.0864 mV (at most 20) | met |
| noise-ss-1.4 | noise estimate at 70 C | noise | ss | 1.40 V | noise 143.99 uVrms (at most 150) | met |
| noise-ff-1.1 | noise estimate at 70 C | noise | ff | 1.10 V | noise 169.74 uVrms (at most 150) | missed: noise |
| noise-ss_rclow-1.1 | noise estimate at 70 C | noise | ss_rclow | 1.10 V | noise 170.24 uVrms (at most 150) | missed: noise |
| noise-ff_rchigh-1.4 | noise estimate at 70 C | noise | ff_rchigh | 1.40 V | noise 143.6 uVrms (at most 150) | met |
| noise-ff_rchigh-1.1 | noise estimate at 70 C | noise | ff_rchigh | 1.10 V | noise 143.73 uVrms (at most 150) | met |
| noise-ss_rclow-1.4 | noise estimate at 70 C | noise | ss_rclow | 1.40 V | noise 170.04 uVrms (at most 150) | missed: noise |
| overstress-ss-1.4 | overstress at 1.4 V | overstress | ss | 1.40 V | overstress 1.836 V (at most 1.95) | met |
| overstress-ss_rclow-1.4 | overstress at 1.4 V | overstress | ss_rclow | 1.40 V | overstress 1.8035 V (at most 1.95) | met |
| overstress-ff_rchigh-1.4 | overstress at 1.4 V | overstress | ff_rchigh | 1.40 V | overstress 1.884 V (at most 1.95) | met |

## Commands

| Run | Command |
|---|---|
| bootdrv-ss-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ss --at vdd=1.4 --out build/crossed/bootdrv-ss-1.4 -j 1` |
| bootdrv-ff-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ff --at vdd=1.1 --out build/crossed/bootdrv-ff-1.1 -j 1` |
| bootdrv-ss_rclow-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ss_rclow --at vdd=1.1 --out build/crossed/bootdrv-ss_rclow-1.1 -j 1` |
| bootdrv-ff_rchigh-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ff_rchigh --at vdd=1.4 --out build/crossed/bootdrv-ff_rchigh-1.4 -j 1` |
| bootdrv-ff_rchigh-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ff_rchigh --at vdd=1.1 --out build/crossed/bootdrv-ff_rchigh-1.1 -j 1` |
| bootdrv-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ss_rclow --at vdd=1.4 --out build/crossed/bootdrv-ss_rclow-1.4 -j 1` |
| startup-ss-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml startup --corner ss --at vdd=1.4 --out build/crossed/startup-ss-1.4 -j 1` |
| startup-ff-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml startup --corner ff --at vdd=1.1 --out build/crossed/startup-ff-1.1 -j 1` |
| startup-ss_rclow-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml startup --corner ss_rclow --at vdd=1.1 --out build/crossed/startup-ss_rclow-1.1 -j 1` |
| startup-ff_rchigh-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml startup --corner ff_rchigh --at vdd=1.4 --out build/crossed/startup-ff_rchigh-1.4 -j 1` |
| startup-ff_rchigh-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml startup --corner ff_rchigh --at vdd=1.1 --out build/crossed/startup-ff_rchigh-1.1 -j 1` |
| startup-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml startup --corner ss_rclow --at vdd=1.4 --out build/crossed/startup-ss_rclow-1.4 -j 1` |
| function-ss-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml function --corner ss --at vdd=1.4 --out build/crossed/function-ss-1.4 -j 1` |
| function-ff-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml function --corner ff --at vdd=1.1 --out build/crossed/function-ff-1.1 -j 1` |
| function-ss_rclow-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml function --corner ss_rclow --at vdd=1.1 --out build/crossed/function-ss_rclow-1.1 -j 1` |
| function-ff_rchigh-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml function --corner ff_rchigh --at vdd=1.4 --out build/crossed/function-ff_rchigh-1.4 -j 1` |
| function-ff_rchigh-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml function --corner ff_rchigh --at vdd=1.1 --out build/crossed/function-ff_rchigh-1.1 -j 1` |
| function-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml function --corner ss_rclow --at vdd=1.4 --out build/crossed/function-ss_rclow-1.4 -j 1` |
| stability-ss-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml stability --corner ss --at vdd=1.4 --out build/crossed/stability-ss-1.4 -j 1` |
| stability-ff-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml stability --corner ff --at vdd=1.1 --out build/crossed/stability-ff-1.1 -j 1` |
| stability-ss_rclow-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml stability --corner ss_rclow --at vdd=1.1 --out build/crossed/stability-ss_rclow-1.1 -j 1` |
| stability-ff_rchigh-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml stability --corner ff_rchigh --at vdd=1.4 --out build/crossed/stability-ff_rchigh-1.4 -j 1` |
| stability-ff_rchigh-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml stability --corner ff_rchigh --at vdd=1.1 --out build/crossed/stability-ff_rchigh-1.1 -j 1` |
| stability-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml stability --corner ss_rclow --at vdd=1.4 --out build/crossed/stability-ss_rclow-1.4 -j 1` |
| held-ss-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss --at vdd=1.4 --out build/crossed/held-ss-1.4 -j 1` |
| held-ff-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml held --corner ff --at vdd=1.1 --out build/crossed/held-ff-1.1 -j 1` |
| held-ss_rclow-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --at vdd=1.1 --out build/crossed/held-ss_rclow-1.1 -j 1` |
| held-ff_rchigh-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml held --corner ff_rchigh --at vdd=1.4 --out build/crossed/held-ff_rchigh-1.4 -j 1` |
| held-ff_rchigh-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml held --corner ff_rchigh --at vdd=1.1 --out build/crossed/held-ff_rchigh-1.1 -j 1` |
| held-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml held --corner ss_rclow --at vdd=1.4 --out build/crossed/held-ss_rclow-1.4 -j 1` |
| noise-ss-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml noise --corner ss --at vdd=1.4 --out build/crossed/noise-ss-1.4 -j 1` |
| noise-ff-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml noise --corner ff --at vdd=1.1 --out build/crossed/noise-ff-1.1 -j 1` |
| noise-ss_rclow-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml noise --corner ss_rclow --at vdd=1.1 --out build/crossed/noise-ss_rclow-1.1 -j 1` |
| noise-ff_rchigh-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml noise --corner ff_rchigh --at vdd=1.4 --out build/crossed/noise-ff_rchigh-1.4 -j 1` |
| noise-ff_rchigh-1.1 | `signoff sim signoff/crossed/tatsu_crossed.toml noise --corner ff_rchigh --at vdd=1.1 --out build/crossed/noise-ff_rchigh-1.1 -j 1` |
| noise-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml noise --corner ss_rclow --at vdd=1.4 --out build/crossed/noise-ss_rclow-1.4 -j 1` |
| overstress-ss-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml overstress --corner ss --at vdd=1.4 --out build/crossed/overstress-ss-1.4 -j 1` |
| overstress-ss_rclow-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml overstress --corner ss_rclow --at vdd=1.4 --out build/crossed/overstress-ss_rclow-1.4 -j 1` |
| overstress-ff_rchigh-1.4 | `signoff sim signoff/crossed/tatsu_crossed.toml overstress --corner ff_rchigh --at vdd=1.4 --out build/crossed/overstress-ff_rchigh-1.4 -j 1` |
