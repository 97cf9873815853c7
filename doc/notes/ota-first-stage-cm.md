# OTA first-stage common mode

The tail M0 is a fixed current from NBIAS. The loads M3 and M4 mirror the diode M12, which takes the reference-side current of a small common-mode amplifier. Its sense devices M13 and M14 are gated by X1 and X2, and its reference device M15 by VREF, the gate voltage of M18, a one-finger replica of M5 fed from PBIAS. The amplifier balances when the summed M13 and M14 current equals the M15 current. Because all of these devices follow the same subthreshold law, the loop holds the sum of the M5 and M6 currents at eight times the M18 current even when X1 and X2 are far apart. M9 and M10 then carry a defined quarter of the output current, and VCMB is a one-finger replica of M9.

## Failure: latch through a starved tail

The first cut sensed the X1/X2 common mode with two 2 Mohm res_high_po resistors and drove the tail gate with it, so that M5 mirrored the tail. In a clocked hold bench (top plates reset to VX and outputs shorted in track) the output common mode fell to VSS on every second cycle at tt. A low output common mode at the start of hold lowers the top plates by about 0.7 times as much. The tail then leaves saturation, the common-mode loop raises the tail gate and with it X1 and X2, and M5 and M6 pull the outputs lower still.

With the correction on the loads instead, a starved pair turns its loads off with it, X stays at VREF, and the outputs recover as soon as the pair conducts again.

## Failure: slow common-mode settling in hold

With a 4 uA amplifier tail, the diode M12 carried 2 uA into the gates of both loads. The output common mode then settled in hold with a time constant near 150 ns and was still about 70 mV off 150 ns into the hold phase. Raising the amplifier tail to 8 uA and shortening the loads removed the slow mode. The loads were later lengthened to 3 um for gain without bringing it back.

## Failure: offset of the amplifier against VREF

M5 is near weak inversion, so every millivolt between the X common mode and VREF moves its current by about 3 %, and M9 takes the whole difference. With 1 um tails and the sense drains at VDD, the X common mode sat 5 to 8 mV below VREF and the static output common-mode error reached 30 mV at ss. M19 now gives M13 and M14 the same drain voltage as M15, M0 and M16 have L = 2 um, and M16 is drawn 4 % wide to make up for its lower drain voltage. The remaining static error in the hold bench is 5.2 mV at tt, 13.6 mV at ss and -9.1 mV at ff.

## Start-up

In the clocked scratch bench the supply ramps from 0 V in 1 us with every node at 0 V. The output common mode swings to about -0.5 V in cycles 2 and 3, recovers in cycle 4 and stays within 20 mV of VOCM from cycle 5 at every corner.
