# Leakage bench: gmin leaked more than the devices

## What failed

The first run of the leakage bench at ff, 70 C read a drift of 2.62 mV on each top plate over 1.024 ms of stretched hold, against the 1 mV margin, and 17.8 mV on G2. Both top plates fell together, so the held differential output moved by only 9 uV. ngspice puts its gmin of 1e-12 S across every junction, which at the top plates' 0.6 V draws 0.6 pA a junction, several times the reverse current that the kit's diode models give at 70 C.

## Fix

The bench sets gmin to 1e-15 S. The same deck then reads 0.03 mV on the top plates and 9.4 mV on G2 at ff, and the largest drifts over the three corners are 0.19 mV on the top plates (ss) and 9.4 mV on G2 (ff).
