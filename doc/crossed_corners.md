# Crossed corners

This table was written by meas/crossed_table.tcl from the 39 runs of signoff sim listed under Commands, and every figure in it is from the schematic. Each figure is the worst of its run, followed by its limit, and a row whose name ends in a process (such as gate_level_ss) is judged only at the corners of that process.

## Results

| Run | Block | Bench | Corner | Supply | Figures | Status |
|---|---|---|---|---|---|---|
| bootdrv-ss-1.4 | clock generator and drivers | bootdrv | ss | 1.40 V | gate_level_ss 1.864 V (at least 1.66), gate_ceiling 1.8811 V (at most 1.9), gate_droop 0.242 mV (at most 10), early 5.202 ns (at least 2), nonoverlap 4.415 ns (at least 2), nonoverlap_ss 4.415 ns (at most 15), hold_window 490.36 ns (at least 460), edge 0.951 ns (at most 5) | met |
| bootdrv-ff-1.1 | clock generator and drivers | bootdrv | ff | 1.10 V | gate_level_ff 1.5231 V (at least 1.56), gate_ceiling 1.5432 V (at most 1.9), gate_droop 0.2 mV (at most 10), early 3.601 ns (at least 2), nonoverlap 2.513 ns (at least 2), hold_window 494.02 ns (at least 460), edge 0.85 ns (at most 5) | missed: gate_level_ff |
| bootdrv-ss_rclow-1.1 | clock generator and drivers | bootdrv | ss_rclow | 1.10 V | gate_level_ss 1.673 V (at least 1.66), gate_ceiling 1.71 V (at most 1.9), gate_droop 0.321 mV (at most 10), early 5.751 ns (at least 2), nonoverlap 3.762 ns (at least 2), nonoverlap_ss 3.762 ns (at most 15), hold_window 490.56 ns (at least 460), edge 1.987 ns (at most 5) | met |
| bootdrv-ff_rchigh-1.4 | clock generator and drivers | bootdrv | ff_rchigh | 1.40 V | gate_level_ff 1.6401 V (at least 1.56), gate_ceiling 1.6563 V (at most 1.9), gate_droop 0.108 mV (at most 10), early 4.284 ns (at least 2), nonoverlap 3.897 ns (at least 2), hold_window 491.88 ns (at least 460), edge 0.778 ns (at most 5) | met |
| bootdrv-ff_rchigh-1.1 | clock generator and drivers | bootdrv | ff_rchigh | 1.10 V | gate_level_ff 1.5764 V (at least 1.56), gate_ceiling 1.5924 V (at most 1.9), gate_droop 0.157 mV (at most 10), early 5.623 ns (at least 2), nonoverlap 4.237 ns (at least 2), hold_window 490.27 ns (at least 460), edge 1.022 ns (at most 5) | met |
| bootdrv-ss_rclow-1.4 | clock generator and drivers | bootdrv | ss_rclow | 1.40 V | gate_level_ss 1.8091 V (at least 1.66), gate_ceiling 1.83 V (at most 1.9), gate_droop 0.308 mV (at most 10), early 3.302 ns (at least 2), nonoverlap 2.683 ns (at least 2), nonoverlap_ss 2.683 ns (at most 15), hold_window 493.98 ns (at least 460), edge 0.792 ns (at most 5) | met |
| startup-ss-1.4 | start-up | startup | ss | 1.40 V | startup 1 cycles (at most 10) | met |
| startup-ff-1.1 | start-up | startup | ff | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ss_rclow-1.1 | start-up | startup | ss_rclow | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ff_rchigh-1.4 | start-up | startup | ff_rchigh | 1.40 V | startup 1 cycles (at most 10) | met |
| startup-ff_rchigh-1.1 | start-up | startup | ff_rchigh | 1.10 V | startup 1 cycles (at most 10) | met |
| startup-ss_rclow-1.4 | start-up | startup | ss_rclow | 1.40 V | startup 1 cycles (at most 10) | met |
| function-ss-1.4 | whole function | function | ss | 1.40 V | function 1.0169 mV (at most 4) | met |
| function-ff-1.1 | whole function | function | ff | 1.10 V | function 0.7908 mV (at most 4) | met |
| function-ss_rclow-1.1 | whole function | function | ss_rclow | 1.10 V | function 0.60816 mV (at most 4) | met |
| function-ff_rchigh-1.4 | whole function | function | ff_rchigh | 1.40 V | function 0.5816 mV (at most 4) | met |
| function-ff_rchigh-1.1 | whole function | function | ff_rchigh | 1.10 V | function 0.7227 mV (at most 4) | met |
| function-ss_rclow-1.4 | whole function | function | ss_rclow | 1.40 V | function 0.369 mV (at most 4) | met |
| stability-ss-1.4 | loops | stability | ss | 1.40 V | pm_ota 74.599 deg (at least 55), pm_cmfb 74.195 deg (at least 55) | met |
| stability-ff-1.1 | loops | stability | ff | 1.10 V | pm_ota 70.162 deg (at least 55), pm_cmfb 65.913 deg (at least 55) | met |
| stability-ss_rclow-1.1 | loops | stability | ss_rclow | 1.10 V | pm_ota 72.118 deg (at least 55), pm_cmfb 49.866 deg (at least 55) | missed: pm_cmfb |
| stability-ff_rchigh-1.4 | loops | stability | ff_rchigh | 1.40 V | pm_ota 73.626 deg (at least 55), pm_cmfb 75.203 deg (at least 55) | met |
| stability-ff_rchigh-1.1 | loops | stability | ff_rchigh | 1.10 V | pm_ota 73.273 deg (at least 55), pm_cmfb 73.98 deg (at least 55) | met |
| stability-ss_rclow-1.4 | loops | stability | ss_rclow | 1.40 V | pm_ota 71.242 deg (at least 55), pm_cmfb 61.995 deg (at least 55) | met |
| held-ss-1.4 | core and OTA in hold | held | ss | 1.40 V | held_error 1.0824 mV (at most 4) | met |
| held-ff-1.1 | core and OTA in hold | held | ff | 1.10 V | held_error 0.4718 mV (at most 4) | met |
| held-ss_rclow-1.1 | core and OTA in hold | held | ss_rclow | 1.10 V | held_error 0.085 mV (at most 4) | met |
| held-ff_rchigh-1.4 | core and OTA in hold | held | ff_rchigh | 1.40 V | held_error 0.4201 mV (at most 4) | met |
| held-ff_rchigh-1.1 | core and OTA in hold | held | ff_rchigh | 1.10 V | held_error 0.544 mV (at most 4) | met |
| held-ss_rclow-1.4 | core and OTA in hold | held | ss_rclow | 1.40 V | held_error 0.085 mV (at most 4) | met |
| noise-ss-1.4 | noise estimate at 70 C | noise | ss | 1.40 V | noise 163.04 uVrms (at most 150) | missed: noise |
| noise-ff-1.1 | noise estimate at 70 C | noise | ff | 1.10 V | noise 190.41 uVrms (at most 150) | missed: noise |
| noise-ss_rclow-1.1 | noise estimate at 70 C | noise | ss_rclow | 1.10 V | noise 190.86 uVrms (at most 150) | missed: noise |
| noise-ff_rchigh-1.4 | noise estimate at 70 C | noise | ff_rchigh | 1.40 V | noise 162.83 uVrms (at most 150) | missed: noise |
| noise-ff_rchigh-1.1 | noise estimate at 70 C | noise | ff_rchigh | 1.10 V | noise 162.42 uVrms (at most 150) | missed: noise |
| noise-ss_rclow-1.4 | noise estimate at 70 C | noise | ss_rclow | 1.40 V | noise 190.63 uVrms (at most 150) | missed: noise |
| overstress-ss-1.4 | overstress at 1.4 V | overstress | ss | 1.40 V | overstress 1.9214 V (at most 1.95) | met |
| overstress-ss_rclow-1.4 | overstress at 1.4 V | overstress | ss_rclow | 1.40 V | overstress 1.8618 V (at most 1.95) | met |
| overstress-ff_rchigh-1.4 | overstress at 1.4 V | overstress | ff_rchigh | 1.40 V | overstress 1.7336 V (at most 1.95) | met |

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
