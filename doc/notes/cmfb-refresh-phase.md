# CMFB refresh phase

The refresh capacitors C3 and C4 are charged to VOCM - VCMB in track (P1) and placed across the sense capacitors in hold (P2). The hold-phase connection of the loop is therefore both capacitor pairs between the outputs and CMC.

## Failure

The first cut refreshed in track. In track the outputs are shorted and the first stage is open, so the OTA needs a different CMC than in hold, and the output common mode in hold was offset by that difference divided by the sense-capacitor ratio. At tt the held common mode was 30 mV low with a 0.4 V differential input and 1 mV low with none.

## Fix

With the refresh in hold, the charge on the sense capacitors converges to the value that the OTA needs in hold, and the track phase no longer sets it. The held common mode no longer depends on the input.

The figures in this note come from the OTA hold block bench (benches/ota_hold.sp) with the CMFB clocked, on the schematic at tt.
