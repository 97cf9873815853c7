# OTA: fixed first-stage loads latched the first stage at power-up

## What failed

The first cut of the split loads put the large fixed part of each first-stage load (M3, M4) on PBIAS and kept a quarter of the current on VCTL. Every held sample of the kick bench then read about 0 V at ss and ff, against +0.4 V (`signoff sim signoff/tatsu.toml kick --corner ss`, extracted core). A transient of the same deck showed the outputs at 20 to 50 mV, X1 and X2 at the supply, CMC near 0.16 V and VCTL at the supply, through every cycle of the run.

## Cause

At power-up the drivers are not boosted in the first track, so the first hold starts with the outputs near ground. In hold the top plates follow the output common mode, so they sit about 0.5 V below VX and the input pair is off. The common-mode amplifier then turns the controlled loads off, but the fixed loads still pull X1 and X2 to the supply, so M5 and M6 hold the outputs low. In track the top plates return to VX and the pair pulls X down again, but only with the tail current less the fixed loads' current (about 8 uA a side), which is too slow to lift the outputs before the next hold pulls the top plates down again. The old loads were all on VCTL, so they turned off together and the state could not hold.

A resistor from PBIAS to the fixed loads' gate, lifted by a diode from VCTL, was tried first, but with res_xhigh_po the OTA hold deck's operating point converged at some output offsets to a gate node of 20 kV, so the resistor went. A source follower from VCTL lifting the fixed loads' gate was tried next. It cleared the state at ss but not at ff, where it could raise the gate only to VCTL less a threshold, about 0.87 V at 1.4 V, which leaves the fixed loads on.

## Fix

The fixed loads have a bias of their own, PL, from a diode M23 fed by M22 from NBIAS. A detector turns them off when the common-mode amplifier leaves its range: M24, a small copy of M12, holds LATCH_N high while VCTL is at its normal level, and M25 pulls LATCH_N low with about 0.1 uA once M15 stops and VCTL reaches the supply. M21 then pulls PL to the supply, and the whole load current is again under the common-mode loop. In normal operation LATCH_N sits within a few tens of millivolts of the supply and M21 is off. The kick bench then reads 0.15 mV at ss, 0.21 mV at tt and 0.27 mV at ff (design of commit d1d4aa8).
