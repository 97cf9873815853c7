# OTA: lifting the first-stage outputs for the common-mode tail

## What failed

The common-mode amplifier's tail M16 sat in triode at ss (Vds 44 mV against a Vdsat of 59 mV), because its source node CMT is X1 less the gate-source voltage of M13, and X1 is the gate-source voltage of the second stage, 0.546 V at ss, 1.1 V, 0 C. Narrowing the second stage to lift X1 to about 0.64 V saturates M16, but it cost the OTA loop its phase margin and raised its noise. With M5 and M6 at 45.6/2 um, the OTA hold deck (benches/ota_hold.sp, schematic) read 58 to 62 degrees, and the noise bench at ff read 175.7 uVrms against 169.7 uVrms before (108.1 uVrms from the OTA against 98). The second-stage devices and the output sources gave most of the rise, because gm5 fell from 1.44 to about 1.0 mS while the output sources stayed.

## Fix

The output sources carry 80 uA instead of 70, the nulling resistors are 1.2 kohm instead of 0.35 kohm, above 1/gm5, so their zero adds phase, and the output capacitors are 7.2 pF instead of 3.9 pF. A lower phase margin peaks the OTA's noise, so the margin and the noise moved together. In the clean-clone CI run of commit e27cfb6 (extracted core) the noise bench reads 164.1 uVrms at ff with 87.9 uVrms from the OTA, pm_ota reads 60.8 deg at ff, and M16 has 63.7 mV above its saturation voltage at ss (review_m16_margin). The larger output capacitors lower the slew rate of a 0.4 V step from 5.9 to 5.1 V/us at ss (20 to 80 %, the model's characterisation), below the plan's 6 V/us, while every held-sample row settles within the hold window.
