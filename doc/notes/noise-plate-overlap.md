# Noise: the hold capacitors counted twice by the extraction

## What was seen

The extracted core puts 46.78 fF between TOPP and BOTP and 46.78 fF between TOPN and BOTN, beside the four cap_mim_m3_1 units of each side. The noise bench counted this capacitance neither in Cs nor in Cp. Counted whole as hold capacitance it would lower the sampled term at ff from 138.4 to 133.3 uVrms.

## Cause

Almost all of it is the MIM device counted a second time. The kit's cap_mim_m3_1 cell covers its capm plate with a metal4 contact square, (W - 0.39) um on a side, which sits over the unit's own metal3 bottom plate. Magic's sky130 deck puts the MiM plane after every metal in its plane order, so the capm plate does not shield metal4 from metal3, and the extraction adds the metal4 to metal3 overlap (84.03 aF/um2) and an edge term beside the device. In silicon the capm plate lies between the two, and the device model's area and perimeter terms already hold that capacitance.

A single unit drawn by the kit's generator and extracted alone, with the same settings as the sign-off's extraction (flattened GDS, capacitance only, no threshold), gives the capacitance between its plates below. The fit 84.03 aF/um2 a^2 + 44.93 aF/um 4a, with a = W - 0.39 um, meets every size within 0.01 %. A 20 by 5 um unit gives 9.21 fF, 6 % below the fit, so the fit is used for square units only.

| Unit (um) | Extracted alone (fF) |
|---|---|
| 5 | 2.614 |
| 11.03 | 11.425 |
| 18.8 | 31.788 |
| 20 | 35.838 |

Four 11.03 um units give 45.70 fF, so 1.08 fF of TOPP to BOTP and 1.07 fF of TOPN to BOTN is wiring outside the units, in the top-plate stubs and the plate connections. As a check, the flat GDS of the core was extracted again with a copy of the deck in which only the plane order was changed, the MiM plane between metal3 and metal4. TOPP to BOTP then falls to 6.17 fF, and the other couplings of the plates move by less than 0.2 fF (TOPP to TOPN stays 9.12 fF). Of those 6.17 fF, 5.23 fF (1.31 fF for each unit alone with the same deck) is fringe from the edge of the contact square onto the bottom plate's rim just outside the capm, inside the device, which the model's perimeter term covers. The real wiring across each hold capacitor is therefore between 1.08 and 6.17 fF.

## Fix

meas/noise_sum.tcl reads the capacitors across each hold capacitor, and takes off the units' own overlap from the fit above. The remainder counts as hold capacitance in the sampled term and is placed across the hold capacitors of the OTA noise deck. The bench prints it as plate_ff. If the extraction ever stops counting the device twice, the remainder turns negative and the bench fails, because the correction must then go.

Noise bench at 70 C on the extracted core, `signoff sim signoff/tatsu.toml noise --corner CORNER --out build/h-noise-CORNER -j 1`, before and after the change:

| Corner | Cs before (pF) | Cs after (pF) | Sampled before (uVrms) | Sampled after (uVrms) | Total before (uVrms) | Total after (uVrms) |
|---|---|---|---|---|---|---|
| tt | 0.9999 | 1.0010 | 125.65 | 125.55 | 155.93 | 155.85 |
| ss | 1.1340 | 1.1350 | 115.00 | 114.92 | 144.24 | 144.18 |
| ff | 0.8749 | 0.8760 | 138.37 | 138.24 | 169.71 | 169.61 |

Counting the upper bound of 6.17 fF would give 137.67 uVrms sampled and 169.14 uVrms in all at ff.

## What the other benches carry

Every full-circuit bench simulates the extracted core, so each hold capacitor there carries 45.7 fF that the silicon lacks, 4.6 % of Cs at tt and 5.2 % at ff. Each boost capacitor of the drivers carries 31.8 fF of its 32.8 fF plate-to-plate coupling the same way, 4.4 % of its 0.72 pF at tt. The benches below were run on a copy of the extracted netlist in which the two hold-capacitor couplings were cut to 1.08 fF, given to signoff through the cell's `extracted` key in a copy of the configuration outside the project. The held error grows by about 5 % at ff, as the pedestal does with 1/Cs, the worst mismatch draw at ss, which the input pair's offset dominates, by 1.8 %, and the hold loop is about 2 % slower, as beta is.

| Figure | Corner | Extracted core | Device counted once |
|---|---|---|---|
| held_error (mV) | ff | 2.109 | 2.218 |
| function (mV) | ff | 2.309 | 2.422 |
| held_error_mismatch, worst of 90 (mV) | ss | 4.215 | 4.292 |
| unity_ota_hz (MHz) | ff | 8.28 | 8.10 |
| pm_ota_deg (deg) | ff | 65.9 | 66.4 |

Signoff's extraction has no setting for the deck or its plane order. A netlist of the project's own can be given through `extracted`, where it must match the schematic and hold at least half of Magic's capacitance. The re-extraction with the MiM plane in order holds 665 fF of the 924 fF that Magic finds in the core, so it would pass.
