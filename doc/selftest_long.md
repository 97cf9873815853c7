# The 1024-cycle droop test

This file is written by `meas/selftest_long.tcl` (`make selftest-long`) from one `signoff sim` run of the selftest bench per corner with HLEN = 3, a stretched hold of 1024 clock cycles, at 70 C. Each run simulates the whole IP with its synthesised logic on the kit's transistor-level cells and the extracted core. The rows named are the selftest rows of signoff/tatsu.toml, which CI runs with HLEN = 0 (16 cycles). A failed run is listed with its exit status.

## tt

`signoff sim signoff/tatsu.toml selftest --corner tt --at temp=70 --at hlen=3 --out build/selftest-long/tt -j 1`, exit status 0.

```
selftest tt hlen=3.0 temp=70.0: record_rise=4.5017e-06, record_fall=0.0010285, g1_inside=0.00011433, v_first=0.40125, v_last=0.40125, g1_normal_rise=3.0138e-06, g1_after_rise=0.001029, g1_normal=1.7558, g1_after=1.7514, v_normal=-0.40124, record_cycles=1024, record_error_cycles=0.000264, tracks_in_record=0, droop_mv=0.0003, test_error_mv=1.2502, g1_after_hold_v=1.7514, g1_change_mv=4.322, recovery_mv=1.2377
row selftest_record, met on the schematic: 0.000264 cycles (at most 0.01) at tt hlen=3.0 temp=70.0
row selftest_no_track, met on the schematic: 0 count (at most 0) at tt hlen=3.0 temp=70.0
row selftest_droop, met on the schematic: 0.0003 mV (at most 0.2) at tt hlen=3.0 temp=70.0
row selftest_g1_change, met on the schematic: 4.322 mV (at most 10) at tt hlen=3.0 temp=70.0
row selftest_recovery, met on the schematic: 1.2377 mV (at most 4) at tt hlen=3.0 temp=70.0
```

## ss

`signoff sim signoff/tatsu.toml selftest --corner ss --at temp=70 --at hlen=3 --out build/selftest-long/ss -j 1`, exit status 0.

```
selftest ss hlen=3.0 temp=70.0: record_rise=4.503e-06, record_fall=0.0010285, g1_inside=0.0093132, v_first=0.40029, v_last=0.40029, g1_normal_rise=3.0228e-06, g1_after_rise=0.001029, g1_normal=1.7547, g1_after=1.7518, v_normal=-0.40028, record_cycles=1024, record_error_cycles=7e-06, tracks_in_record=0, droop_mv=0.0001, test_error_mv=0.2883, g1_after_hold_v=1.7518, g1_change_mv=2.912, recovery_mv=0.2798
row selftest_record, met on the schematic: 7e-06 cycles (at most 0.01) at ss hlen=3.0 temp=70.0
row selftest_no_track, met on the schematic: 0 count (at most 0) at ss hlen=3.0 temp=70.0
row selftest_droop, met on the schematic: 0.0001 mV (at most 0.2) at ss hlen=3.0 temp=70.0
row selftest_g1_change, met on the schematic: 2.912 mV (at most 10) at ss hlen=3.0 temp=70.0
row selftest_recovery, met on the schematic: 0.2798 mV (at most 4) at ss hlen=3.0 temp=70.0
```

## ff

`signoff sim signoff/tatsu.toml selftest --corner ff --at temp=70 --at hlen=3 --out build/selftest-long/ff -j 1`, exit status 0.

```
selftest ff hlen=3.0 temp=70.0: record_rise=4.5012e-06, record_fall=0.0010285, g1_inside=7.8819e-05, v_first=0.40212, v_last=0.40212, g1_normal_rise=3.0084e-06, g1_after_rise=0.001029, g1_normal=1.7538, g1_after=1.7555, v_normal=-0.4021, record_cycles=1024, record_error_cycles=0.000161, tracks_in_record=0, droop_mv=0.0004, test_error_mv=2.1243, g1_after_hold_v=1.7555, g1_change_mv=1.666, recovery_mv=2.0965
row selftest_record, met on the schematic: 0.000161 cycles (at most 0.01) at ff hlen=3.0 temp=70.0
row selftest_no_track, met on the schematic: 0 count (at most 0) at ff hlen=3.0 temp=70.0
row selftest_droop, met on the schematic: 0.0004 mV (at most 0.2) at ff hlen=3.0 temp=70.0
row selftest_g1_change, met on the schematic: 1.666 mV (at most 10) at ff hlen=3.0 temp=70.0
row selftest_recovery, met on the schematic: 2.0965 mV (at most 4) at ff hlen=3.0 temp=70.0
```

