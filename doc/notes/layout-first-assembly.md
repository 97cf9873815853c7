# Layout: slips of the first assembly of the core

The drawn core is assembled by layout/tatsu_core.tcl from the kit's generated devices, with every wire a rectangle placed by hand. The first assemblies failed DRC or LVS in these ways, each found by `signoff run` on a scratch configuration of the part alone or of the whole core.

## What failed, and the fix

- The bottom-plate route from the switch column to the array started on the column's edge, 1.0 um to its left, and so lay over the metal2 of the via stack that takes S2 up to its top plate. LVS found BOTP shorted to TOPP (and BOTN to TOPN): the four hold units of each side extracted with both plates on the top plate and were dropped as shorted devices. The route now starts 0.3 um inside the column, 0.3 um clear of the stack. The planted layout fault puts the slip back.
- The pads of the boosted gates are nf 1 devices whose gate contact faces away from the driver's output track. The metal1 bar over their contacts was first drawn toward the wrong edge of the track, so the via to the track landed outside it, and LVS found each pad's gate on a net of its own.
- The generated nfet's guard-ring metal1 starts 0.03 um further in at its top edge than at its bottom edge. Drain and source straps drawn to the same offset at both ends left a 0.03 um gap at the top, a met1.2 error on every flipped gate load. The straps now end inside the ring's metal1.
- The via stack of S2 up to metal4 had a 0.4 um square of metal3, below the 0.24 um2 minimum area (met3.6). It now has a 0.7 by 0.6 um pad.
- In the capacitor array Magic checked the metal3 enclosure of via2 only within the cell that draws it, so the plate vias needed their own metal3 patch (met3.4), and the tap-contact strips of the substrate ring had to stop 0.5 um short of its corners (licon.7).

The procedure that draws a switch was first named `switch`, which replaced Tcl's own command and broke the rest of the script. It is now `nswitch`.
