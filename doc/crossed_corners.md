# Crossed corners

This table was written by meas/crossed_table.tcl from the 39 runs of signoff sim listed under Commands, and every figure in it is from the schematic. Each figure is the worst of its run, followed by its limit, and a row whose name ends in a process (such as gate_level_ss) is judged only at the corners of that process.

## Results

| Run | Block | Bench | Corner | Supply | Figures | Status |
|---|---|---|---|---|---|---|
| bootdrv-ss-1.4 | clock generator and drivers | bootdrv | ss | 1.40 V | gate_level_ss 1.7814 V (at least 1.66), gate_ceiling 1.8274 V (at most 1.9), gate_droop 5.089 mV (at most 10), early 5.167 ns (at least 2), nonoverlap 6.311 ns (at least 2), nonoverlap_ss 6.311 ns (at most 15), hold_window 488.46 ns (at least 460), edge 2.166 ns (at most 5) | met |
| bootdrv-ff-1.1 | clock generator and drivers | bootdrv | ff | 1.10 V | gate_level_ff 1.7023 V (at least 1.56), gate_ceiling 1.7536 V (at most 1.9), gate_droop 2.919 mV (at most 10), early 3.508 ns (at least 2), nonoverlap 4.016 ns (at least 2), hold_window 492.53 ns (at least 460), edge 1.305 ns (at most 5) | met |
| bootdrv-ss_rclow-1.1 | clock generator and drivers | bootdrv | ss_rclow | 1.10 V | gate_level_ss 1.6923 V (at least 1.66), gate_ceiling 1.7321 V (at most 1.9), gate_droop 3.067 mV (at most 10), early 5.623 ns (at least 2), nonoverlap 8.234 ns (at least 2), nonoverlap_ss 8.234 ns (at most 15), hold_window 486.08 ns (at least 460), edge 2.4 ns (at most 5) | met |
| bootdrv-ff_rchigh-1.4 | clock generator and drivers | bootdrv | ff_rchigh | 1.40 V | gate_level_ff 1.8144 V (at least 1.56), gate_ceiling 1.8655 V (at most 1.9), gate_droop 6.733 mV (at most 10), early 4.267 ns (at least 2), nonoverlap 4.698 ns (at least 2), hold_window 491.07 ns (at least 460), edge 1.219 ns (at most 5) | met |
| bootdrv-ff_rchigh-1.1 | clock generator and drivers | bootdrv | ff_rchigh | 1.10 V | gate_level_ff 1.7348 V (at least 1.56), gate_ceiling 1.7807 V (at most 1.9), gate_droop 4.204 mV (at most 10), early 5.538 ns (at least 2), nonoverlap 5.959 ns (at least 2), hold_window 488.56 ns (at least 460), edge 1.305 ns (at most 5) | met |
| bootdrv-ss_rclow-1.4 | clock generator and drivers | bootdrv | ss_rclow | 1.40 V | gate_level_ss 1.7513 V (at least 1.66), gate_ceiling 1.7997 V (at most 1.9), gate_droop 3.777 mV (at most 10), early 3.266 ns (at least 2), nonoverlap 4.488 ns (at least 2), nonoverlap_ss 4.488 ns (at most 15), hold_window 492.18 ns (at least 460), edge 2.176 ns (at most 5) | met |
| startup-ss-1.4 | start-up | startup | ss | 1.40 V | startup 1 cycles (at most 10) | met |
| startup-ff-1.1 | start-up | startup | ff | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ss_rclow-1.1 | start-up | startup | ss_rclow | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ff_rchigh-1.4 | start-up | startup | ff_rchigh | 1.40 V | startup 1 cycles (at most 10) | met |
| startup-ff_rchigh-1.1 | start-up | startup | ff_rchigh | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ss_rclow-1.4 | start-up | startup | ss_rclow | 1.40 V | startup 1 cycles (at most 10) | met |
| function-ss-1.4 | whole function | function | ss | 1.40 V | function 0.3964 mV (at most 4) | met |
| function-ff-1.1 | whole function | function | ff | 1.10 V | function 2.4781 mV (at most 4) | met |
| function-ss_rclow-1.1 | whole function | function | ss_rclow | 1.10 V | function 2.0978 mV (at most 4) | met |
| function-ff_rchigh-1.4 | whole function | function | ff_rchigh | 1.40 V | function 1.1791 mV (at most 4) | met |
| function-ff_rchigh-1.1 | whole function | function | ff_rchigh | 1.10 V | function 1.1909 mV (at most 4) | met |
| function-ss_rclow-1.4 | whole function | function | ss_rclow | 1.40 V | function 1.9323 mV (at most 4) | met |
| stability-ss-1.4 | loops | stability | ss | 1.40 V | pm_ota 68.318 deg (at least 55), pm_cmfb 64.521 deg (at least 55) | met |
| stability-ff-1.1 | loops | stability | ff | 1.10 V | pm_ota 66.192 deg (at least 55), pm_cmfb 56.858 deg (at least 55) | met |
| stability-ss_rclow-1.1 | loops | stability | ss_rclow | 1.10 V | pm_ota 66.815 deg (at least 55), pm_cmfb 55.673 deg (at least 55) | met |
| stability-ff_rchigh-1.4 | loops | stability | ff_rchigh | 1.40 V | pm_ota 67.791 deg (at least 55), pm_cmfb 65.118 deg (at least 55) | met |
| stability-ff_rchigh-1.1 | loops | stability | ff_rchigh | 1.10 V | pm_ota 67.854 deg (at least 55), pm_cmfb 63.258 deg (at least 55) | met |
| stability-ss_rclow-1.4 | loops | stability | ss_rclow | 1.40 V | pm_ota 66.537 deg (at least 55), pm_cmfb 59.473 deg (at least 55) | met |
| held-ss-1.4 | core and OTA in hold | held | ss | 1.40 V | held_error 0.1778 mV (at most 4), output_cm 0.56099 V (at least 0.5, at most 0.6), cm_error 0.3067 mV (at most 20) | met |
| held-ff-1.1 | core and OTA in hold | held | ff | 1.10 V | held_error 2.1369 mV (at most 4), output_cm 0.52564 V (at least 0.5, at most 0.6), cm_error 3.6196 mV (at most 20) | met |
| held-ss_rclow-1.1 | core and OTA in hold | held | ss_rclow | 1.10 V | held_error 1.776 mV (at most 4), output_cm 0.53865 V (at least 0.5, at most 0.6), cm_error 2.6963 mV (at most 20) | met |
| held-ff_rchigh-1.4 | core and OTA in hold | held | ff_rchigh | 1.40 V | held_error 0.7693 mV (at most 4), output_cm 0.54719 V (at least 0.5, at most 0.6), cm_error 6.5703 mV (at most 20) | met |
| held-ff_rchigh-1.1 | core and OTA in hold | held | ff_rchigh | 1.10 V | held_error 0.7237 mV (at most 4), output_cm 0.54172 V (at least 0.5, at most 0.6), cm_error 2.8603 mV (at most 20) | met |
| held-ss_rclow-1.4 | core and OTA in hold | held | ss_rclow | 1.40 V | held_error 1.6578 mV (at most 4), output_cm 0.5445 V (at least 0.5, at most 0.6), cm_error 0.0024 mV (at most 20) | met |
| noise-ss-1.4 | noise estimate at 70 C | noise | ss | 1.40 V | noise 143.48 uVrms (at most 150) | met |
| noise-ff-1.1 | noise estimate at 70 C | noise | ff | 1.10 V | noise 169.01 uVrms (at most 150) | missed: noise |
| noise-ss_rclow-1.1 | noise estimate at 70 C | noise | ss_rclow | 1.10 V | noise 169.52 uVrms (at most 150) | missed: noise |
| noise-ff_rchigh-1.4 | noise estimate at 70 C | noise | ff_rchigh | 1.40 V | noise 143.08 uVrms (at most 150) | met |
| noise-ff_rchigh-1.1 | noise estimate at 70 C | noise | ff_rchigh | 1.10 V | noise 143.21 uVrms (at most 150) | met |
| noise-ss_rclow-1.4 | noise estimate at 70 C | noise | ss_rclow | 1.40 V | noise 169.31 uVrms (at most 150) | missed: noise |
| overstress-ss-1.4 | overstress at 1.4 V | overstress | ss | 1.40 V | overstress 1.8533 V (at most 1.95) | met |
| overstress-ss_rclow-1.4 | overstress at 1.4 V | overstress | ss_rclow | 1.40 V | overstress 1.8309 V (at most 1.95) | met |
| overstress-ff_rchigh-1.4 | overstress at 1.4 V | overstress | ff_rchigh | 1.40 V | overstress 1.8623 V (at most 1.95) | met |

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
