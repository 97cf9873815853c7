# OTA: the neutralising capacitors stay with S5

With S5 resetting the first stage in track, the neutralising capacitors C7 and C8 no longer carry the previous hold into the sample, so they were taken out to see whether they were still needed. The OTA hold deck (benches/ota_hold.sp, schematic, ss) then read an input capacitance of 0.658 pF at 1 MHz against 0.640 pF with them, because the gate-drain capacitance of M1 and M2 is no longer cancelled and rises by the first stage's gain. The kick bench (`signoff sim signoff/tatsu.toml kick`, extracted core, design of commit d1d4aa8) read 0.34 mV at ss and 0.46 mV at ff without them, against 0.15 and 0.27 mV with them, and the held error at ff, vid 0.4 V, 0.46 mV against 0.28 mV. Both stay far inside the 4 mV budget, but taking the capacitors out raises the input capacitance, which lowers the feedback factor and raises the offset and the sampled noise, so C7 and C8 stay.
