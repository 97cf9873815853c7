# The 1024-cycle droop test

This file is written by `meas/selftest_long.tcl` (`make selftest-long`) from one `signoff sim` run of the selftest bench per corner with HLEN = 3, a stretched hold of 1024 clock cycles, at 70 C. Each run simulates the whole IP with its synthesised logic on the kit's transistor-level cells and the extracted core. The rows named are the selftest rows of signoff/tatsu.toml, which CI runs with HLEN = 0 (16 cycles). A failed run is listed with its exit status.

## tt

`signoff sim signoff/tatsu.toml selftest --corner tt --at temp=70 --at hlen=3 --out build/selftest-long/tt -j 1`, exit status 0.

```
selftest tt hlen=3.0 temp=70.0: record_rise=4.5017e-06, record_fall=0.0010285, g1_inside=0.0001137, v_first=0.39978, v_last=0.39978, g1_normal_rise=3.0139e-06, g1_after_rise=0.001029, g1_normal=1.7501, g1_after=1.7436, v_normal=-0.39977, record_cycles=1024, record_error_cycles=0.000264, tracks_in_record=0, droop_mv=0.0003, test_error_mv=0.2225, g1_after_hold_v=1.7436, g1_change_mv=6.511, recovery_mv=0.2308
row selftest_record, met on the schematic: 0.000264 cycles (at most 0.01) at tt hlen=3.0 temp=70.0
row selftest_no_track, met on the schematic: 0 count (at most 0) at tt hlen=3.0 temp=70.0
row selftest_droop, met on the schematic: 0.0003 mV (at most 0.2) at tt hlen=3.0 temp=70.0
row selftest_g1_change, met on the schematic: 6.511 mV (at most 10) at tt hlen=3.0 temp=70.0
row selftest_recovery, met on the schematic: 0.2308 mV (at most 4) at tt hlen=3.0 temp=70.0
```

## ss

`signoff sim signoff/tatsu.toml selftest --corner ss --at temp=70 --at hlen=3 --out build/selftest-long/ss -j 1`, exit status 0.

```
selftest ss hlen=3.0 temp=70.0: record_rise=4.503e-06, record_fall=0.0010285, g1_inside=0.0089965, v_first=0.39981, v_last=0.39981, g1_normal_rise=3.023e-06, g1_after_rise=0.001029, g1_normal=1.7485, g1_after=1.7448, v_normal=-0.39981, record_cycles=1024, record_error_cycles=7e-06, tracks_in_record=0, droop_mv=0.0002, test_error_mv=0.188, g1_after_hold_v=1.7448, g1_change_mv=3.725, recovery_mv=0.1919
row selftest_record, met on the schematic: 7e-06 cycles (at most 0.01) at ss hlen=3.0 temp=70.0
row selftest_no_track, met on the schematic: 0 count (at most 0) at ss hlen=3.0 temp=70.0
row selftest_droop, met on the schematic: 0.0002 mV (at most 0.2) at ss hlen=3.0 temp=70.0
row selftest_g1_change, met on the schematic: 3.725 mV (at most 10) at ss hlen=3.0 temp=70.0
row selftest_recovery, met on the schematic: 0.1919 mV (at most 4) at ss hlen=3.0 temp=70.0
```

## ff

`signoff sim signoff/tatsu.toml selftest --corner ff --at temp=70 --at hlen=3 --out build/selftest-long/ff -j 1`, exit status 0.

```
selftest ff hlen=3.0 temp=70.0: record_rise=4.5012e-06, record_fall=0.0010285, g1_inside=7.9109e-05, v_first=0.39973, v_last=0.39973, g1_normal_rise=3.0084e-06, g1_after_rise=0.001029, g1_normal=1.746, g1_after=1.7453, v_normal=-0.39972, record_cycles=1024, record_error_cycles=0.000161, tracks_in_record=0, droop_mv=0.0015, test_error_mv=0.2704, g1_after_hold_v=1.7453, g1_change_mv=0.702, recovery_mv=0.2819
row selftest_record, met on the schematic: 0.000161 cycles (at most 0.01) at ff hlen=3.0 temp=70.0
row selftest_no_track, met on the schematic: 0 count (at most 0) at ff hlen=3.0 temp=70.0
row selftest_droop, met on the schematic: 0.0015 mV (at most 0.2) at ff hlen=3.0 temp=70.0
row selftest_g1_change, met on the schematic: 0.702 mV (at most 10) at ff hlen=3.0 temp=70.0
row selftest_recovery, met on the schematic: 0.2819 mV (at most 4) at ff hlen=3.0 temp=70.0
```
