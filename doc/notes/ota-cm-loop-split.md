# OTA: the common-mode loop with split loads

## What failed

With three quarters of each first-stage load on a fixed gate, the common-mode loop kept only the controlled quarter. Its crossing fell from 3.5 to 2.0 MHz at ss in the OTA hold deck (benches/ota_hold.sp, schematic), and the stability bench, whose tones start at 3.33 MHz, printed no pm_cmfb at ss (`signoff sim signoff/tatsu.toml stability --corner ss`).

## Cause

The loop's gain from CMC to the first stage is gm15 times the mirror ratio from M12 to the controlled loads. With M15's current flowing through M12 alone, that ratio follows the controlled current down. The pole at VCTL is gm12 over the gates on VCTL, and it is the loop's second pole at ff, where the controlled loads run at the lowest overdrive.

## Fix

M11 from PBIAS carries most of M15's current past M12, so M12 carries about 2 uA and the controlled loads mirror it five times while M15 keeps its gm. The controlled loads are 16/1.8 um rather than 2.25 um long, which lifts the VCTL pole. M15 runs at the current density of M13 and M14, so that CMC sits at the level of X1 and X2 and the output common mode stays at VOCM: at 120 um the held common mode read 20.9 mV from VOCM at ff. The stability bench then reads pm_cmfb with a crossing of 3.36 MHz at ss.
