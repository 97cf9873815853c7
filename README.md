# Tatsu

Tatsu is a fully differential track-and-hold on SKY130 for the 10-bit column ADC of a low-voltage image sensor. It samples at 1 MS/s from a 1.1 to 1.4 V supply over 0 to 70 C. Each side samples its input on the bottom plate of a 1 pF cap_mim_m3_1 capacitor, which is flipped around a two-stage Miller OTA in hold, so the held output equals the sampled input with no capacitor ratio in the gain. At 1.1 V a plain clock leaves an NMOS switch with no overdrive near mid-rail, so every sampling switch is driven by a differential bootstrapped inverter that lifts its gate above VDD. Its two halves precharge each other's boost capacitor from an internal rail of about 0.95 V, and the same rail kicks the bottom plates. The rail is clamped by a cascoded diode-connected pair of low-threshold NMOS devices, so the boosted level stays inside the 1.56 to 1.90 V window at the locked corners at both supply ends, does not depend on how long the gate was off, and no clamp ever discharges a gate while it is high. A switched-capacitor loop sets the output common mode, and the references are made inside the block from the bench bias current and referred to VSS. A self-test mode holds one sample for 16 to 1024 clock cycles on request while the column ADC goes on converting, so the tester reads the droop from the codes. The core (the switches, the drivers and the hold capacitors) is drawn, and every bench simulates its extracted layout with the other cells as schematics.

## Block diagram

```
 TEST HLEN RESETN --> tatsu_selftest --> RECORD
                        ^         |
 CLK -------------------+         | HOLD
  |                               v
  +-------------------------> tatsu_clkgen -> P1 P1E P2 and complements ---+
                                                                           |
        +----------------------- tatsu_core ------------------------------v--+
        | three tatsu_bootdrv:  G1 = boosted P1, G1E = boosted P1E, G2 = boosted P2
 INP -R-+-- S1 (G1) --+-- BOTP ==Cs+ 1 pF== TOPP --+-- S2 (G1E) -- VX          |
        |             +-- S3 (G2) -- OUTP           |                           |
 INN -R-+-- S1 (G1) --+-- BOTN ==Cs- 1 pF== TOPN --+-- S2 (G1E) -- VX          |
        |             +-- S3 (G2) -- OUTN           |    S4 (G1): OUTP to OUTN  |
        +-------------------------------------------|---------------------------+
                        TOPP -> OTA INN, TOPN -> OTA INP
 IBIAS -> tatsu_boostrail -> RAIL -> the three tatsu_bootdrv and the reset driver in tatsu_ota
 IBIAS -> tatsu_bias -> PBIAS NBIAS VX VOCM VCMB -> tatsu_ota -> OUTP OUTN -> ADC 1 pF per side
                                                    ^  ^              |
                             S5 (GR): X1 to X2 -----+  +-- CMC -- tatsu_cmfb (P1, P2, VOCM, VCMB)
```

In track (CLK high) the bottom plates follow the inputs through S1 and the top plates are held at VX through S2, while S4 shorts the OTA outputs and S5 shorts the first-stage outputs X1 and X2 inside the OTA, so that every hold starts from the same first-stage state whatever the previous sample was. S5 is driven by GR, a boosted copy of P1 from a driver of its own in tatsu_ota, and opens with S1. S2 opens first (P1E falls at least 2 ns before P1), which fixes the charge on the top plates, so the charge that S1 then injects cannot reach them. In hold S3 connects each bottom plate to its output. The OTA convention is OUTP - OUTN = A (INP - INN). Every bench reads the held sample 10 ns before CLK rises. The IP's top level tatsu holds the analog top level tatsu_analog and the self-test sequencer tatsu_selftest, whose HOLD output keeps the clock generator in hold (see Self-test mode).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.1 to 1.4 V |
| VSS | supply | 0 V and substrate |
| CLK | input | 1 MHz sample clock, 50 % duty, VDD swing, high for track |
| IBIAS | input | 10 uA, and not more, sourced into an NMOS diode |
| INP, INN | input | differential input, 0.8 Vppd full scale around 0.55 V |
| OUTP, OUTN | output | held differential output around VOCM, 1 pF load per side |
| RESETN | input | active-low asynchronous reset of the self-test logic, VDD swing, low while VDD ramps up |
| TEST | input | high at a rising CLK edge requests one droop test |
| HLEN1, HLEN0 | input | length of the stretched hold: 16, 64, 256 or 1024 clock cycles for 0 to 3 |
| RECORD | output | high during the clock cycles whose held samples form the droop record |

The subcircuit's pins are, in order, VDD VSS CLK IBIAS INP INN OUTP OUTN RESETN TEST HLEN1 HLEN0 RECORD.

## Cells

The leaf cells are xschem schematics in cells/, netlisted by the build. The top level spice/tatsu.spice is hand-written SPICE. The schematic of tatsu_core carries no wire loads, because its layout is drawn and every bench simulates the extracted core.

| Cell | Contents |
|---|---|
| tatsu_clkgen | cross-coupled NOR non-overlap generator, RC-timed early phase P1E, and an input NAND that holds the clock low while HOLD is high |
| tatsu_bootdrv | differential bootstrapped inverter, one per boosted phase: two cross-coupled halves with 0.70 pF boost capacitors, precharged from RAIL by switches gated by the other half's output, and cascoded pull-downs |
| tatsu_boostrail | RAIL fed by a 60 uA mirror of IBIAS, clamped by two stacked nfet_01v8_lvt devices with both gates on the top drain and decoupled by 8.2 pF |
| tatsu_core | S1 to S4 (nfet_01v8_lvt), three tatsu_bootdrv, a dummy gate load on each driver's unused output and pads that give the three boosted gates equal loads, two 1 pF hold capacitors of four 250 fF units each. Drawn in layout/tatsu_core.tcl, and simulated from its extracted layout |
| tatsu_ota | two-stage Miller OTA, nfet_01v8_lvt input pair of 121 um2 per device in weak inversion, split first-stage loads (a fixed pfet_01v8_lvt part of 240/8 um on a bias of its own with three quarters of the current, and a controlled part of 16/1.8 um on VCTL), a first-stage common-mode amplifier whose reference is CMC, with a detector that turns the fixed loads off if VCTL reaches the supply, 10 pF Miller capacitors with 1.2 kohm nulling resistors, 7.2 pF on each output, neutralising capacitors, and the first-stage reset switch S5 (4/0.15 um) on GR from a tatsu_bootdrv of its own |
| tatsu_cmfb | switched-capacitor CMFB, 0.3 pF sense and 0.6 pF refresh capacitors, refreshed in track and placed across the sense capacitors in hold |
| tatsu_bias | IBIAS mirrors, VX from a replica of the input pair, VOCM as a resistor divider of an nfet_01v8_lvt diode near its zero temperature coefficient, VCMB from a replica of one finger of the OTA's second stage |
| tatsu_selftest | droop self-test sequencer in SystemVerilog (rtl/tatsu_selftest.sv), synthesised by the kit's stock OpenROAD flow onto sky130_fd_sc_hd (79 cells, 960 transistors) |

The design notes in doc/notes/ record each failure met on the way, with its cause and fix. The review of the plan, with the comparison of the first and the present driver, is kept in doc/design_review.rst, the IP's datasheet (ports, operating conditions, timing, every row over the corners, its curves and the model's use) in [doc/datasheet.md](doc/datasheet.md), and the runs at the crossed corners in doc/crossed_corners.md.

## Layout

The core is drawn by one Magic script, layout/tatsu_core.tcl, from the kit's device generators, with every wire a rectangle placed by the script. `make layout` writes build/layout/tatsu_core.gds, and signoff/tatsu_core.toml runs its DRC (KLayout's deck and Magic's full rules), its LVS and its capacitance extraction, and simulates the extracted core at tt, ss and ff. signoff/tatsu.toml gives tatsu_core this layout, so every full-circuit bench simulates the extracted core, and the other cells from their schematics.

![Layout of tatsu_core](doc/core_layout.png)

The three drivers stand in a column at the left edge (G1 at the bottom, G1E flipped onto the shared VDD rail, G2 at the top), with their dummy loads and gate pads beside them. Next comes the switch column, with S1 and S3 of each side in mirrored pairs about the array's centre line, S2P and S2N at the centre line and S4 beside them, and the three gate trunks on metal3 along its left side. The hold capacitors are a 4 by 6 array of 11.03 um cap_mim_m3_1 units, the inner 2 by 4 of them common-centroid (A B B A over B A A B) and the outer 16 dummies on VSS. The top plates leave through a channel between the two active rows on metal4, over a metal3 shield on VSS, with metal5 bridges where a stub crosses the other side's line, and reach S2 on the left and the TOPP and TOPN ports on the right. No clock or gate line crosses the array. The core is 165.5 by 62.0 um (10,259 um2), and the picture above is drawn from the GDS by layout/plot_layout.py (`make layout-plot`).

Extraction adds this wiring capacitance (build/signoff/tatsu_core/netlists/tatsu_core.spice from `signoff run signoff/tatsu_core.toml` in the CI run of commit 07c01df, read by meas/wiring_caps.tcl). "In all" counts every coupling, and the couplings between the plates of one capacitor, which the extraction adds on top of the device model, are in it.

| Net | Estimate in the schematic | To VSS | In all | Largest coupling |
|---|---|---|---|---|
| TOPP, TOPN | 10 fF | 17.7 fF | 75.5 fF | 46.8 fF to its bottom plate, 8.9 fF between TOPP and TOPN |
| BOTP, BOTN | 30 fF | 32.4 fF | 98.4 fF | 46.8 fF to its top plate |
| G1 | 20 fF | 8.8 fF | 31.6 fF | 3.8 fF to the dummy output of its driver |
| G1E | 20 fF | 8.8 fF | 27.4 fF | 3.8 fF to the dummy output of its driver |
| G2 | 20 fF | 11.1 fF | 31.8 fF | 3.9 fF to the dummy output of its driver |
| OUTP, OUTN | 20 fF | 3.1 fF | 7.9 to 8.1 fF | 1.5 fF to the input of its side |
| top plate of a boost capacitor | none | 4.0 to 4.4 fF | 40.9 fF | 32.8 fF to its bottom plate |

Each top plate of the array sees about 11 fF of routing beside its 17.7 fF to VSS, against the 10 fF of the estimate, and each gate line about 12 fF more than estimated. The P and N sides agree within 0.1 fF. The gate lines' extra load and the precharge of the drivers changed two cells after extraction (R23 and R24 in doc/design_review.rst). Most of the plate-to-plate coupling is the MIM device counted twice, because Magic takes the metal4 contact that covers each cap_mim_m3_1 unit for wiring over the unit's own bottom plate. That is 45.7 fF of the 46.8 fF across a hold capacitor and 31.8 fF of the 32.8 fF across a boost capacitor (doc/notes/noise-plate-overlap.md). The benches simulate it in parallel with the hold capacitors, where the flip-around gain does not depend on it but the pedestal and the loop's beta do, and with each boost capacitor, where it raises the boosted level by about 4 mV by calculation. The noise bench counts only the remaining 1.1 fF as hold capacitance.

## Results

Every figure below comes from the whole circuit with the extracted core (tatsu_core from its drawn layout, capacitance only) and every other cell from its schematic (junction areas and estimated wire loads), from the whole `signoff run signoff/tatsu.toml` of a clean-clone `bash .ci/run` of commit 8fbee0f. The corners are tt (1.2 V, 27 C), ss (1.1 V, 0 C, high resistance and capacitance) and ff (1.4 V, 70 C, low resistance and capacitance). The worst value sets the result. The rows model_agreement and model_sfdr come from the real-number model, characterised in the same run from the same netlists, and model_agreement compares it with the transistors. The logic rows come from Icarus and from the stock OpenROAD flow.

| Row | Limit | Worst | Where | Other corners | Status |
|---|---|---|---|---|---|
| function_tt, held error, 16 samples of a sine at fclk/16 | at most 4 mV | 0.36 mV | tt | | met |
| function | at most 4 mV | 0.66 mV | ss | 0.36 (tt), 0.31 (ff) | met |
| sfdr, 0.8 Vppd at 31/64 fclk, 64 held samples | at least 58 dB | 87.2 dB | ss | 92.2 (tt), 95.7 (ff) | met on the extracted core |
| sfdr_stretch | at least 66 dB at tt | 92.2 dB | tt | | met (stretch) |
| supply_current | at most 400 uA at tt | 382 uA | tt | | met |
| held_error, vid of -0.4, 0 and 0.4 V | at most 4 mV | 0.28 mV | ff, -0.4 V | 0.21 (tt), 0.16 (ss) | met |
| held_error_mismatch, 30 seeds | at most 4 mV | 4.17 mV | ss, -0.4 V, seed 18 | 4.02 at 0 V and 3.87 at 0.4 V, same seed | not met, pending |
| pm_ota, differential loop in hold | at least 55 deg | 60.8 deg | ff | 66.5 (tt), 71.2 (ss) | met |
| pm_cmfb, common-mode loop in hold | at least 55 deg | 63.2 deg | ff | 66.5 (tt), 71.0 (ss) | met |
| noise at 70 C, an estimate from .noise and kT/C analysis | at most 150 uVrms | 164.1 uVrms | ff | 149.5 (tt), 137.3 (ss) | not met at ff, out of reach |
| overstress, any terminal pair of a device at 1.4 V | at most 1.95 V | 1.857 V | ff | 1.837 (tt), 1.837 (ss) | met |
| startup after a 1 us ramp, logic on transistors | at most 10 cycles | 2 cycles | ss | 1 (tt), 1 (ff) | met |
| model_agreement, SFDR of the real-number model against the transistors on the sfdr record | at most 3 dB | 0.70 dB | ss (model 86.5, transistors 87.2 dB) | 0.16 (tt), 0.42 (ff) | met |
| logic_bench, failed checks of the sequence bench | 0 | 0 | | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| flow_violations, routing DRC, antenna and unrouted nets | 0 | 0 | | | met |
| flow_setup_slack, ss_n40C_1v28 and ff_100C_1v65, 5 % derate | at least 0 ns | 292.87 ns | ss | 299.0 (ff) | met |
| flow_hold_slack | at least 0 ns | 0.12 ns | ff | 1.95 (ss) | met |

The overstress figures are at the locked corners. At ss, 1.4 V and 70 C the boost plates of the drivers come within millivolts of the 1.95 V limit at 10 uA, and a bias slightly above 10 uA takes them over it, because RAIL and every boosted level rise with the bias and with temperature (tatsu_analog with the extracted core, runs outside CI at a 12.5 ps step, described in the message of commit 8d5b47e).

The OTA's first stage is reset in every track phase by S5, which shorts its outputs X1 and X2 on a boosted gate of its own (R29). Before it, each held sample carried part of the previous one: a full-scale sample read up to 4.94 mV apart after a hold of the opposite sign and after one of the same sign at ff (memory bench on the design of commit fd077bc), and the SFDR read 79.4, 74.2 and 65.6 dB at tt, ss and ff, with the model missing the transistors by 5.5 dB at tt and ss. With S5 the memory row reads at most 0.012 mV, the SFDR rose by 13 to 30 dB, and the model agrees within 0.7 dB at every corner. The sfdr record at ss against the same samples as a staircase of DC levels (`make memory-staircase CORNER=ss`, doc/memory_staircase.md, design of commit 0cdec62) reads 87.2 against 93.3 dB, so the input moving in track, and no longer the previous hold, now sets the spur.

The mismatch row misses on seed 18, a 3.4 sigma draw of the input pair alone (doc/notes/selftest-mismatch-redraw.md, R51). The input pair is two nfet_01v8_lvt devices of 180/0.67 um (121 um2 each) at 34 uA, with a gm of 0.86 mS at ss. Each first-stage load is split into a fixed pfet_01v8_lvt part of 240/8 um (1920 um2) on a bias of its own, carrying 25 uA at a gm of 0.26 mS, and a controlled part of 16/1.8 um on VCTL, carrying 9 uA at 0.09 mS, so gm_load/gm_in is 0.41 (operating point of benches/ota_hold.sp at ss, schematic), and by those ratios and the kit's threshold mismatch the loads give about 17 % of the offset variance, most of it from the short controlled part, against 31 % before (R30). Over 100 seeds at ss, 1.1 V, 0 C (`signoff sim signoff/tatsu.toml held --corner ss --samples 100`, on commit 0cdec62, whose circuits are those of that CI run, extracted core), the signed held error has these statistics. The first 30 seeds are the row's.

| vid | Mean | Sigma | Worst of seeds 1 to 30 (the CI's row) | Worst of 100 |
|---|---|---|---|---|
| -0.4 V | 0.33 mV | 1.15 mV | 4.17 mV (seed 18) | 4.17 mV (seed 18) |
| 0 V | 0.18 mV | 1.15 mV | 4.02 mV (seed 18) | 4.02 mV (seed 18) |
| 0.4 V | 0.02 mV | 1.15 mV | 3.87 mV (seed 18) | 3.87 mV (seed 18) |

The sigma was 1.18 to 1.26 mV with the old loads, and it still misses the 1.05 mV of the offset budget, because the 121 um2 input pair alone gives about 1.13 mV at the output at ss, and a sweep of the pair area from 121 to 250 um2 left the output sigma flat within 2 % while the noise rose (doc/notes/ota-pair-area-sweep.md).

The project adds rows of its own for the cases of doc/design_review.rst, from the bootdrv bench (the clock generator and rail driving the core), the bootdrv_long bench (1024 idle clock cycles before a normal one), the kick, memory and held benches, one for the model fault from the model_sfdr bench, and the self-test's rows from the selftest and leakage benches at 70 C. The same CI run gives, on the extracted core:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| review_gate_level_ss, lowest gate level after the edge of its phase | at least 1.66 V | 1.682 V | ss, 1.1 V | met |
| review_gate_level_ff | at least 1.56 V | 1.679 V | ff, 1.1 V | met |
| review_gate_ceiling, overshoot included | at most 1.90 V | 1.865 V | ff, 1.4 V | met |
| review_gate_droop, G2 from 150 to 450 ns of hold | at most 10 mV | 2.88 mV | ff | met |
| review_idle_level_ss, first track after 1024 idle cycles | at least 1.66 V | 1.692 V | ss, 1.1 V | met |
| review_idle_level_ff | at least 1.56 V | 1.690 V | ff, 1.1 V | met |
| review_idle_ceiling | at most 1.90 V | 1.859 V | ff, 1.4 V | met |
| review_kick, +0.4 V after four holds at -0.4 V | at most 4 mV | 0.27 mV | ff | met |
| review_memory, a full-scale sample after an opposite-sign one against after a same-sign one | at most 0.4 mV | 0.012 mV | ss | met |
| review_reset, X1 - X2 at the sample after an opposite-sign full-scale hold | at most 1 mV | 0.0088 mV | ff | met |
| review_output_cm, held output common mode | 0.50 to 0.60 V | 0.534 V | ff | met |
| review_cm_error, held output common mode against VOCM | at most 20 mV | 4.4 mV | ff | met |
| review_m16_margin, the OTA's common-mode tail above its saturation voltage in hold | at least 50 mV | 63.7 mV | ss | met (75.6 at tt, 91.4 at ff) |
| model_sfdr, SFDR of the real-number model on the sfdr record (model_sfdr bench) | at least 58 dB | 86.5 dB | ss | met (92.4 at tt, 96.2 at ff) |
| selftest_record, RECORD's length against HLEN's, 16 cycles | at most 0.01 cycles | 0.00006 cycles | ss | met |
| selftest_no_track, track phases inside RECORD | 0 | 0 | | met |
| selftest_droop, first to last sample of the record | at most 0.2 mV | 0.0015 mV | ff | met |
| selftest_g1_change, G1 after the stretched hold against a normal track | at most 10 mV | 1.70 mV | ff | met |
| selftest_recovery, first normal sample after a full-scale step inside the stretched hold | at most 4 mV | 0.28 mV | ff | met |
| leakage_g2, drift of G2 over 1.024 ms | at most 0.1 V | 9.4 mV | ff | met |
| leakage_dummy, drift of the dummy outputs that gate the precharge switches | at most 0.1 V | 9.5 mV | ff | met |
| leakage_cmc, drift of CMC | at most 20 mV | 0.84 mV | ff | met |
| leakage_top, drift of each top plate | at most 1 mV | 0.92 mV | ff | met |
| leakage_plate, sag of the precharged boost plates against RAIL | at most 5 mV | 0.0005 mV | tt | met |
| leakage_output, drift of the held output | at most 0.78 mV | 0.0055 mV | ss | met |

At ff both top plates and CMC fall together in the stretched hold (0.92 and 0.84 mV over 1.024 ms), a common-mode move, while the differential output moves by 0.0055 mV at most. Both rose with the reset OTA, from 0.06 and 0.02 mV in the run of commit 8be7d14, and leakage_top now holds by 0.08 mV. The move is not leakage. A copy of the CI's leakage deck at ff with more nodes saved shows CMC settling by 0.8 mV within the first 10 us of the stretched hold, from the periodic state of normal operation to the static one of a hold that does not end, and moving by 7 uV from 10 us to 1.024 ms.

M16's margin at the crossed corners comes from the held bench of the crossed configuration at vid of -0.4 and 0.4 V (`signoff sim signoff/crossed/tatsu_crossed.toml held --corner CORNER --at vdd=VDD`, design of commit 0cdec62, extracted core): 69.8 mV at ss, 1.4 V, 87.1 mV at ff, 1.1 V, 63.7 and 69.4 mV at ss with low resistance and capacitance at 1.1 and 1.4 V, and 93.1 and 87.2 mV at ff with high resistance and capacitance at 1.4 and 1.1 V. X1 and X2 sit at 0.640 to 0.644 V at the ss crossings and 0.584 to 0.588 V at the ff ones, and the held error there is at most 0.33 mV. The stability bench at the same six crossings (`signoff sim signoff/crossed/tatsu_crossed.toml stability`, same design) reads pm_ota of 61.2 to 71.8 deg and pm_cmfb of 62.0 to 71.6 deg, the lowest of both at ff, 1.1 V, with the common-mode loop crossing between 3.78 and 5.26 MHz.

The 1024-cycle droop test on transistors (`make selftest-long` on commit e27cfb6, whose circuits are those of the CI run, extracted core, doc/selftest_long.md) meets every selftest row at tt, ss and ff: RECORD lasts exactly 1024 cycles with no track inside it, the held output moves by at most 0.0015 mV, G1 in the recovery track lies within 6.5 mV of a normal track and the first normal sample within 0.28 mV.

signoff/tatsu_core.toml adds one row on the core alone, from the core bench (the clock generator and the rail as schematics driving the extracted core, third cycle): core_gate_level, the lowest level of G1, G1E and G2 after their edges, at least 1.66 V at every corner. Its `signoff run` in the same CI run gives 1.680 V at ss, 1.696 V at tt and 1.751 V at ff, with a highest level of 1.865 V at ff (core_gate_ceiling, at most 1.90 V), and ends in SIGNOFF PASS with DRC, LVS and the planted layout fault, which routes the bottom plates over the via stacks of S2 and must fail LVS. The faults of tatsu.toml take the top plates to the OTA inputs uncrossed, which must fail function_tt, draw S5 across the OTA's outputs instead of its first-stage outputs, which must fail review_memory (5.82 mV at ff), draw the OTA's neutralising capacitors uncrossed, which took the model's SFDR below the model_sfdr row before S5 and no longer does (85.3 to 90.6 dB, a listed miss in signoff/pending), and clock the self-test sequencer's state on the rising edge, which must fail logic_bench. Three of the four faults of tatsu.toml and the layout fault were caught in that run.

The gate-drive window of the drivers is run at its five points by `make driver-window`. The crossed corners (`make crossed`, 39 runs on the extracted core of commit 07c01df, before the reset OTA, listed with their commands in doc/crossed_corners.md, at reltol 1e-3) met every limit but three. Noise was 169.7 to 170.2 uVrms at ff, 1.1 V and at both low-capacitance crossings. At ss with low resistance and capacitance, 1.1 V the lowest boosted level is 1.649 V against the 1.66 V floor, while the highest, at ff with high resistance and capacitance, 1.4 V, is 1.893 V against 1.90 V, so the level spreads over 244 mV against a 240 mV window. On the schematic it was 174 mV. The extracted wiring lowered the floor by 43 mV and the rail's larger feed raised the ceiling by 27 mV, and most of the spread is the rail rising with the supply (doc/notes/layout-crossed-window.md). The same crossing gives 15.9 ns of non-overlap against the plan's 15 ns budget. Both stay in signoff/pending. The driver's figures against the first driver's are compared in doc/design_review.rst, on the schematic.

The noise estimate at ff splits into 138.6 uVrms of sampled noise, 2kT(Cs + Cp + Cin)/Cs^2 with Cs of 0.876 pF at low capacitance (1.08 fF of it the extracted wiring between each top plate and its bottom plate, doc/notes/noise-plate-overlap.md), 28.7 fF of extracted wiring on the top plate and Cin of 0.65 pF, and 87.9 uVrms from the OTA, down from 98 uVrms, because the 7.2 pF output capacitors and the second stage's larger phase margin lower its output-node noise (doc/notes/ota-second-stage-level.md). Its open items, and every part of the specification not built yet, are listed in signoff/pending. The SFDR record at tt of that run gives this spectrum (doc/sfdr_tt.png, drawn by meas/spectrum_plot.tcl from its held samples, as `make sfdr CORNER=tt` does):

![Spectrum of the held samples at tt](doc/sfdr_tt.png)

## Model

model/tatsu_model.sv is a real-number SystemVerilog model of the whole IP (module tatsu_model, the IP's pins with the analog ones as reals), written as its equations. In track each bottom plate follows its input through the source resistance and the on-resistance of S1 at its level. The fall of G1E takes the sample, and in hold the output moves at the slew rate or as one pole at the hold loop's unity-gain frequency towards the value at which the sample, plus the pedestal, less the OTA's finite-gain error e(v)/beta, equals the output. The pedestal is a grid against the sample and the previous held output (doc/notes/model-hold-memory.md, R28). Every parameter is read from a characterisation file of one corner, the source resistance included, and the model refuses another supply than the one it was characterised at. It also stops on a look-up beyond the ends of a table or of the pedestal grid, because a figure from there would not be a characterised one. The model has the HOLD input of the analog top level: a rising CLK edge with HOLD high starts no track, so the hold goes on. Its parameter DROOP (V/s, 0 by default) moves the held differential value linearly from the sample on, in every hold. The record testbench ties HOLD low.

The characterisation file is written by the command bench model (benches/model.tcl), which lists every cell and simulates at the run's corner, through signoff's header and netlist, with the extracted core:

| Deck | What it gives |
|---|---|
| benches/model/pedestal.sp | the whole circuit with a de Bruijn sequence of seven DC levels (54 clock cycles): the pedestal grid, the boosted gate level, the output common mode, the delays of G1E, G2 and G1 from the clock edges, and the source resistance of the fixture's rinp and rinn |
| a deck of S1's devices alone, taken from the netlist | Ron of S1 from 0.25 to 0.85 V at the boosted gate level |
| a hold-capacitor deck | the hold capacitance at the corner, to which the bottom plate's wiring is added |
| benches/model/ota.sp | the OTA in its hold configuration: the open-loop gain against differential output from -0.5 to 0.5 V, the hold loop's unity-gain frequency, its feedback factor and the slew rate on a 0.4 V step |

The bench then runs the model in Icarus on the sfdr bench's 64-point record (model/tatsu_record_tb.sv), simulates the same record on the transistors, and prints model_sfdr_db, transistor_sfdr_db and sfdr_error_db, the figure of the locked row model_agreement. The bench model_sfdr makes the same characterisation and model run without the transistor record, and its sfdr_db is held to a row of the project's own, model_sfdr (at least 58 dB), at which the model fault is aimed. The bench fails with a message when a simulation fails, when the characterisation file is missing or garbled or a table or the grid has a hole, when the record looks up a point beyond a table or the grid, and when Icarus is missing or stops on an error (tests/model_test.tcl).

Longer records run on the model from make targets, which write their results with the command that made each figure, failures included, into doc/model_results.md:

    make model-spectrum CORNER=tt     # 4096 held samples near 31/64 fclk
    make model-sweep                  # SFDR against input frequency and amplitude at tt, ss and ff

## Self-test mode

The droop test holds one sample over a stretched hold while the column ADC goes on converting every clock cycle, so the tester reads the droop from the codes of the record. TEST is taken at a rising CLK edge, with HLEN, and that track phase samples the tester's DC input as usual. From the next falling edge tatsu_selftest raises HOLD for 16, 64, 256 or 1024 cycles, and the clock generator starts no track phase while HOLD is high, because its input NAND holds its clock low. HOLD and RECORD move only on falling edges, while track is already off, so no runt phase can start. RECORD is HOLD, so the conversions while RECORD is high (one at each rising edge) form the record. The first track after HOLD falls is a recovery cycle whose sample the tester discards, and a new test needs TEST seen low at a rising edge after the last one has ended. RESETN clears the sequencer to idle. It must be low while the supply ramps up, because the sequencer's flops power up in any state and some of those states keep the IP in hold.

rtl/tatsu_selftest.sv has 17 flops (the request and the length on rising edges, the state, the 10-bit count and HOLD on falling edges). The build synthesises it with the stock OpenROAD flow's own synthesis step (flow/netlist.tcl) into build/selftest/tatsu_selftest.v and, through OpenROAD's CDL writer, into build/selftest/tatsu_selftest.spice, a subcircuit of the kit's transistor-level sky130_fd_sc_hd cells (79 cells, 960 transistors), which the benches take from the kit's own SPICE file. The IP's top level tatsu (spice/tatsu.spice) holds tatsu_analog and that netlist. Only the selftest and startup benches simulate tatsu, because the logic costs about six times as much per simulated cycle as the analog circuit. Every other bench simulates tatsu_analog with HOLD tied low by the kit's tie cell sky130_fd_sc_hd__conb_1.

| Bench | What it runs | Figures |
|---|---|---|
| selftest | tatsu at every corner at 70 C, logic on transistors: reset, a test with HLEN = 0 on +0.4 V, a full-scale step of the input inside the stretched hold, the recovery track and one normal sample | record_cycles, tracks_in_record, droop_mv (first to last sample of the record), g1_change_mv (G1 in the first track after the stretched hold against a normal one), recovery_mv (error of the first normal sample) |
| startup | tatsu with RESETN released after the supply ramp and no test | cycles |
| leakage | tatsu_analog at every corner at 70 C, HOLD raised after the fifth falling edge and the clock then stopped, 1.024 ms of stretched hold | drift of G2, of the dummy outputs that gate the precharge switches, of CMC, of each top plate, of the precharged plates against RAIL and of the held output |
| logic | Icarus, the sequence bench and the reset test on the RTL and on build/selftest/tatsu_selftest.v with the kit's functional cell models | failures, reset_unknowns |
| flow | the stock flow (sky130hd) on tatsu_selftest through routing, on one core (flow/run.tcl, flow/config.mk, flow/tatsu_selftest.sdc), then OpenROAD on the final database with one Liberty corner at a time and the 5 % derate | violations (routing DRC, antenna and unrouted nets), setup_slack_ns, hold_slack_ns, worst of ss_n40C_1v28 and ff_100C_1v65 |

The clock generator gates CLK at its input, so a stopped clock leaves the analog nodes of a stretched hold as a running one would. The leakage bench uses that to integrate the whole 1.024 ms in long steps, and reads each floating node's drift where the plan read its current, which takes in how the leakage moves with the node's voltage. Its margins are 0.1 V on G2 and on the dummy outputs, 20 mV on CMC, 1 mV on each top plate, 5 mV on the precharged plates and one LSB (0.78 mV) on the held output. The bench lowers gmin to 1e-15 S, because the default would leak more than the devices (doc/notes/selftest-leakage-gmin.md). The 1024-cycle test runs on transistors outside CI, once per corner, from

    make selftest-long

which writes doc/selftest_long.md with every run's command, status, figures and rows.

The flow's timing assumes that the tester moves TEST, HLEN and RESETN 0 to 200 ns after a rising CLK edge and strobes RECORD at the rising edge, and that HOLD and RECORD must settle 100 ns before it. The kit's cells have Liberty views only at 1.28 V and above, so the flow closes timing there, and the selftest and startup benches show the synthesised netlist working at 1.1 to 1.4 V. The netlist counts wrongly under trapezoidal integration (doc/notes/flow-trapezoidal-flops.md), so every deck runs with gear.

The sequence bench (benches/logic/tatsu_selftest_tb.sv) connects HOLD to the model, with the tt characterisation of tests/cases/model_char_tt.txt and a droop of -200 V/s, and drives a second model with HOLD tied low from the same input. A reference sequence in the testbench follows TEST and HLEN at each rising edge. Each check that fails adds one to failures and prints one line.

| Check | When |
|---|---|
| HOLD equals the reference | 5 ns after every edge |
| RECORD equals the reference | 5 ns after every falling edge |
| HOLD and RECORD move only within 5 ns after a falling edge, or with RESETN low | at every change |
| a track phase runs (OUTP equals OUTN) when HOLD was low at the rising edge, and none when it was high | 250 ns after every rising edge |
| the held sample equals that of the model with HOLD tied low | at every conversion before the first test |
| a record holds 16, 64, 256 or 1024 conversions, none at full scale, and its last code less its first is DROOP times (length - 1) clock periods within one LSB | when HOLD falls |
| HOLD and RECORD are low 5 ns after RESETN falls | at every reset |

The conversion is an ideal 10-bit quantiser over 0.8 Vppd (1 LSB = 0.78 mV) that reads OUTP - OUTN 10 ns before each rising edge. The stimulus runs each length from a one-cycle TEST pulse, a pulse inside a test, a TEST high over one falling edge and no rising edge, a TEST that rises inside a test and outlasts it, a TEST held high over a whole test and then low for one cycle, and a reset in the middle of a test with CLK high. A new test needs TEST seen low at a rising edge after the end of the last one, so the recovery cycle never starts a test.

The reset test (benches/logic/tatsu_reset_tb.sv) starts with every flop unknown, asserts RESETN before the first clock edge and releases it two cycles later, runs a 16-cycle test, and counts HOLD and RECORD when unknown or floating at 106 instants (5 ns after each edge and in the middle of each phase) into reset_unknowns.

The fault tests/faults/selftest_hold_rising_edge.patch clocks the sequencer's state, count and HOLD on the rising edge of CLK, so HOLD moves as a track phase begins, and must fail logic_bench.

## Setting up

The main job simulates the 64-sample SFDR record of the whole circuit at the typical corner and plots its spectrum into doc/sfdr_tt.png (made by meas/spectrum_plot.tcl from the held samples of that run):

    make sfdr CORNER=tt

The tests of the measurement scripts run with:

    make test

CI runs `bash .ci/run`, which installs the Debian packages it uses and then runs `make check`: it netlists every schematic, synthesises the self-test logic into build/selftest/, draws the core (`make layout`), runs `signoff run` on every configuration in signoff/ (tatsu.toml for the whole circuit, tatsu_core.toml for the drawn core), prints signoff/pending and runs the tests. Only a last line of SIGNOFF PASS is a sign-off, and tatsu.toml ends in SIGNOFF OPEN while rows stand in signoff/pending. The layout picture is redrawn with `make layout-plot`. One bench at one corner runs with `make sim BENCH=function CORNER=ss`, and the gate-drive window of the drivers at its five points with `make driver-window`.

Each bench also runs alone at one corner, with no mismatch seeds, in a folder of its own under build/bench/, for example `make bench-held CORNER=ss` or `make bench-model CORNER=tt`. The datasheet's plots of the gate level against supply and of the held error against DC input are redrawn from their simulations by `make gate-level-plot` and `make held-error-plot`, and the plot of Ron of S1 by `make ron-plot` from the characterisation files of the model targets.

The self-test logic alone goes through the stock flow with `make flow`, which writes into build/flow/, and its 1024-cycle droop test on transistors runs at every corner with `make selftest-long` (about 70 minutes of one core a corner, the three corners at once). `make memory-staircase CORNER=ss` simulates the sfdr bench's record and the same samples as a staircase of DC levels, one per track phase, and writes both SFDRs into doc/memory_staircase.md.

The crossed corners (ss at 1.4 V, ff at 1.1 V, and ss with low and ff with high resistance and capacitance at both supply ends) are run outside CI, each block on its shortest bench, by

    make crossed

which uses signoff/crossed/tatsu_crossed.toml and writes doc/crossed_corners.md through meas/crossed_table.tcl.

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off. It simulates every row of signoff/tatsu.limits.toml at its corners and holds it to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, one thread per run, Gear integration, the KLU solver in every transient deck |
| xschem | netlists the leaf schematics (cells/xschemrc adds cells/ to the kit's library path) |
| tclsh 8.6 with tcllib | the measurement scripts in meas/ and their tests in tests/ |
| gnuplot (Debian's gnuplot-nox) | the plots in doc/ |
| Icarus Verilog 13 (iverilog, vvp) | runs the real-number model in the model benches and the model targets, and the logic bench |
| Yosys and OpenROAD, with the kit's stock OpenROAD flow ($FLOW_HOME, platform sky130hd) | synthesise tatsu_selftest for the build and take it through routing in the flow bench; the flow needs the Debian package time |
| Magic | draws the core from layout/tatsu_core.tcl with the kit's device generators, and extracts it inside signoff |
| netgen and KLayout | LVS and the kit's DRC deck, run by signoff. KLayout's Python module ($PYTHON_EXE) draws doc/core_layout.png |
| SKY130 (sky130A under PDK_ROOT) | device models, xschem symbols, Magic's technology, and the sky130_fd_sc_hd cells' Liberty, Verilog and transistor-level SPICE |

## Simulation cost

The clean-clone `bash .ci/run` of commit 8fbee0f, with an empty HOME, took 13 minutes 23 s on 8 cores and 80 minutes of user CPU time (1 minute of system time), so 2 cores need about 41 minutes. signoff reports 629 s for the spec check of tatsu.toml and 134 s for its four planted faults, and 13 s for the core bench of tatsu_core.toml, 6 s for its DRC and 4 s for its layout fault. The runs of each bench in the spec check took these times, each run on one thread with the machine fully loaded, summed over the bench's runs (from the times at which each run's deck and log were written):

| Bench | Runs | Seconds | Simulated clock cycles a run |
|---|---|---|---|
| startup | 3 | 1121 | 31, with the self-test logic |
| held | 99 (90 of them the mismatch row's) | 764 | 5 |
| model | 3 | 598 | 54 of the pedestal sequence and 77 of the sfdr record |
| stability | 3 | 484 | five runs of one window each |
| selftest | 3 | 401 | 23, with the self-test logic |
| sfdr | 3 | 305 | 77 |
| model_sfdr | 3 | 262 | 54 |
| bootdrv | 8 | 143 | 4, the clock generator and the rail driving the core |
| flow | 1 | 111 | the stock flow through routing, on one core |
| overstress | 3 | 87 | 9 |
| function | 3 | 81 | 21 |
| memory | 3 | 41 | 9 |
| leakage, kick, logic, supply, bootdrv_long | 12 | 103 | |
| noise | 3 | not recorded, because its command bench writes no deck | the OTA in hold, .noise and .ac |

The clean-clone run of commit 8d5b47e, which changed only the README, the datasheet and the design review, gave every figure of the performance table again in 20 minutes 42 s on 8 cores and 119 minutes of user CPU time (1 minute of system time), the most of these runs, so 2 cores need about 60 minutes. The run of commit 6507987, which changed only notes, signoff/pending's reasons and two report scripts' shared reading, gave every figure again in 16 minutes 27 s and 97 minutes of user CPU time. The run of commit e27cfb6, the same circuits without the review_reset row, gave every other figure again in 15 minutes 31 s and 90 minutes of user CPU time. Earlier clean-clone runs, before the OTA's first stage was reset, took 14 minutes 47 s and 83 minutes of user CPU time (commit 8be7d14), 16 minutes 22 s and 95 minutes (commit 12684d5) and 14 minutes 56 s and 87 minutes (commit 705974f). An analog cycle costs about 1 s at reltol 1e-4 with the step left to the error control, and a cycle with the synthesised logic on the kit's transistor-level cells about 6.6 s on an idle machine (the function and selftest decks at tt in the tolerance study of doc/notes/bench-reltol.md, 18.5 s for 21 cycles and 152 s for 23), which is why only the selftest and startup benches simulate the logic (R20, R48). The held-sample decks bound the step at 10 ns, the bootdrv and core decks at 0.2 ns, and the leakage and bootdrv_long decks at 0.5 us through their idle stretches. Before this, the clean-clone runs of commits b8fed47 and 93984ed took 25 minutes 27 s and 29 minutes 27 s on 8 cores and 146 and 173 minutes of user CPU time, at reltol 1e-3 with 1 ns and 50 ps bounds. The 1024-cycle droop test of `make selftest-long` takes about 70 minutes of one core a corner.
