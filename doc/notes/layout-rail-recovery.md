# Layout: the rail's recovery moved G2 through the stability window

## What failed

The first full run on the extracted core gave no phase margin at tt and ss. The stability bench refuses a margin when a boosted gate moves by more than 10 mV in its window (150 to 450 ns into hold), and G2 moved by 10.1 mV at tt and 12.4 mV at ss, against about 5 mV on the schematic. The boosted level follows the rail for the whole phase, because the bottom plate stays on it, and each edge pulls the rail down by about 60 mV as the kicked plates and the precharged top plates take their charge. The extracted gate lines and plates take a little more charge than the schematic's estimates, and at 40 uA the clamp let the rail recover with a time constant of about 100 ns, so most of the recovery fell inside the window.

## Fix

More decoupling does not help much, because it slows the recovery in proportion to the dip it saves. In runs of the core bench deck at ss on the extracted core, doubling the rail capacitor raised the movement from 7.1 to 9.8 mV, and raising the feed to 60 uA lowered it to 1.7 mV but lifted the rail by 68 mV. The feed is now 60 uA, six times a 10 uA reference instead of twice a 20 uA one, and the shunt devices are 7 um wide instead of 4.9 um, which keeps the rail at the same level. The rail cell takes 70 uA instead of 60 uA.

On the extracted core, before the delay devices of the drivers were widened (doc/notes/layout-driver-delay-wiring.md), the bootdrv bench through `signoff sim` gave a G2 movement of 2.7 mV at ss and 2.9 mV at ff, lowest levels of 1.687 V (ss, 1.1 V) and 1.684 V (ff, 1.1 V), and a highest level of 1.867 V (ff, 1.4 V), and the stability bench gave pm_ota of 68.4 and 67.2 deg and pm_cmfb of 62.2 and 58.9 deg at ss and tt.
