# Boost driver: top plate of the half that turns off

The top plate of each half carries the boosted level for the whole on phase, so the precharge nfet on it (bulk at VSS) and the output pfet see that level between their terminals. It must not rise above the gate level, which the window already holds to 1.90 V.

## What failed

In the overstress bench at ss, 1.4 V, 0 C the worst pair was drain to gate of the precharge device of the second half of the G1 driver, at 2.039 V against the 1.95 V limit. The gate-drive window of the same cut at that point was met, with a highest gate level of 1.858 V.

## Cause

Both halves used the same delay from their input to their kick and to the drop of their bottom plate. On a clock edge the half that turned on therefore kicked its plate while the other half's top plate was still high. That output rose under the precharge device of the other half and coupled into its top plate, which had just been cut off from its output by the output pfet, and the plate rose above the level of any gate.

## Fix

The delay is asymmetric. Its first stage has a weak pull-up (pfet_01v8, W 0.42, L 0.5), so the kick follows the input by about a nanosecond more than the plate drop of the other half does. The output pfet is also split (see the note on coupling at the end of the on phase), so that the top plate stays on its gate until the plate has dropped. In development runs of the bootdrv bench the highest top plate is then 1.841 V at ff, 1.4 V, 70 C and 1.835 V at ss, 1.4 V, 0 C.

The overstress figure comes from the overstress bench through the sign-off tool on the schematic, and the others from development runs of the bootdrv bench on the schematic.
