# OTA: the common-mode loop with split loads

## What failed

With three quarters of each first-stage load on a fixed gate, the common-mode loop kept only the controlled quarter. Its crossing fell from 3.5 to 2.0 MHz at ss in the OTA hold deck (benches/ota_hold.sp, schematic), and the stability bench, whose tones start at 3.33 MHz, printed no pm_cmfb at ss (`signoff sim signoff/tatsu.toml stability --corner ss`).

## Cause

The loop's gain from CMC to the first stage is gm15 times the mirror ratio from M12 to the controlled loads. With M15's current flowing through M12 alone, that ratio follows the controlled current down. The pole at VCTL is gm12 over the gates on VCTL, and it is the loop's second pole at ff, where the controlled loads run at the lowest overdrive.

## Fix

M11 from PBIAS carries most of M15's current past M12, so M12 carries about 2 uA and the controlled loads mirror it six times while M15 keeps its gm. The controlled loads are 16/1.8 um rather than 2.25 um long, which lifts the VCTL pole, and the CMFB's sense capacitors are 0.3 pF, the most the plan allows, with 0.6 pF refresh capacitors, which raises the share of the output common mode that reaches M15's gate. M15 runs at the current density of M13 and M14, so that CMC sits at the level of X1 and X2 and the output common mode stays at VOCM: at 120 um the held common mode read 20.9 mV from VOCM at ff. The stability bench then reads pm_cmfb of 71.0 deg with a crossing of 3.70 MHz at ss, 66.5 deg at tt and 63.2 deg at ff, and pm_ota of 71.2, 66.5 and 60.8 deg (`signoff sim signoff/tatsu.toml stability --corner CORNER`, extracted core, design of commit e7bb693).
