# OTA first-stage common mode

The tail M0 is a fixed current from NBIAS. The loads M3 and M4 mirror the diode M12, which takes the reference-side current of a small common-mode amplifier. Its sense devices M13 and M14 are gated by X1 and X2, and its reference device M15 by CMC, so the same amplifier closes both the first-stage common-mode loop and the CMFB loop. CMC settles near VCMB, the gate voltage of a one-finger replica of M5 at the M7 current density, so the loop holds X1 and X2 where M5 and M6 carry the output current. The note on the OTA common-mode control point gives the reason for this connection.

## Failure: latch through a starved tail

The first cut sensed the X1/X2 common mode with two 2 Mohm res_high_po resistors and drove the tail gate with it, so that M5 mirrored the tail. In a clocked hold bench (top plates reset to VX and outputs shorted in track) the output common mode fell to VSS on every second cycle at tt. A low output common mode at the start of hold lowers the top plates by about 0.7 times as much. The tail then leaves saturation, the common-mode loop raises the tail gate and with it X1 and X2, and M5 and M6 pull the outputs lower still.

With the correction on the loads instead, a starved pair turns its loads off with it, X stays at its reference, and the outputs recover as soon as the pair conducts again.

## Failure: slow common-mode settling in hold

With a 4 uA amplifier tail, the diode M12 carried 2 uA into the gates of both loads. The output common mode then settled in hold with a time constant near 150 ns and was still about 70 mV off 150 ns into the hold phase. Raising the amplifier tail to 8 uA and shortening the loads removed the slow mode. The loads were later lengthened to 3 um for gain without bringing it back, and then shortened to 1.5 um with a 27 uA amplifier tail for the CMFB loop bandwidth.

## Failure: offset of the amplifier against VREF

The reference input was first VREF, the gate of a one-finger replica of M5 inside the OTA, and CMC drove sinks M9 and M10 at the outputs. M5 is near weak inversion, so every millivolt between the X common mode and VREF moved its current by about 3 %, and M9 took the whole difference. With 1 um tails and the sense drains at VDD, the X common mode sat 5 to 8 mV below VREF and the static output common-mode error reached 30 mV at ss. M19 gave M13 and M14 the same drain voltage as M15, M0 and M16 got L = 2 um, and the static error in the hold bench fell to 5.2 mV at tt, 13.6 mV at ss and -9.1 mV at ff. With CMC on M15 and M9 and M10 removed, it is 3.7 mV at tt, 9.3 mV at ss and -4.0 mV at ff.

## Start-up

In the clocked scratch bench the supply ramps from 0 V in 1 us with every node at 0 V. The output common mode swings to about -0.5 V in cycles 2 and 3, recovers in cycle 4 and stays within 20 mV of VOCM from cycle 5 at every corner. With CMC on M15, the startup bench of the whole circuit reads 1 cycle at tt, ss and ff.
