# Tatsu datasheet

Tatsu is a fully differential bottom-plate track-and-hold with flip-around hold for a 10-bit column ADC, on SKY130. Its sampling switches are low-threshold NMOS devices whose gates are lifted above VDD by differential bootstrapped inverters fed from an internal clamped rail, so it samples a 0.8 Vppd input around 0.55 V from a supply as low as 1.1 V. The switches, drivers and hold capacitors form a drawn core of 165.5 by 62.0 um, and every transistor figure here comes from its extracted layout with the other cells as schematics. A self-test mode stretches the hold on request so that the tester reads the droop from the column ADC's codes. A real-number model of the whole IP, characterised from the same netlists at each corner, serves long simulations of the column ADC, and the figures that come from it are marked as the model's.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.1 to 1.4 V |
| VSS | supply | 0 V and substrate |
| CLK | input | sample clock, VDD swing, high for track, 50 % duty |
| IBIAS | input | 10 uA, and not more, sourced into an NMOS diode |
| INP, INN | input | differential input, 0.8 Vppd full scale around 0.55 V |
| OUTP, OUTN | output | held differential output around VOCM, 1 pF load per side |
| RESETN | input | active-low asynchronous reset of the self-test logic, VDD swing, low while VDD ramps up |
| TEST | input | high at a rising CLK edge requests one droop test |
| HLEN1, HLEN0 | input | length of the stretched hold, 16, 64, 256 or 1024 clock cycles for 0 to 3 |
| RECORD | output | high during the clock cycles whose held samples form the droop record |

The subcircuit tatsu in spice/tatsu.spice has the pins VDD VSS CLK IBIAS INP INN OUTP OUTN RESETN TEST HLEN1 HLEN0 RECORD, in that order. After RESETN has been low at power-up, with TEST low the self-test logic stays idle and the IP behaves as below. Its flops power up in any state, and without that reset HOLD can stay high, so that the IP never tracks, until RESETN is pulsed.

In track (CLK high) the outputs are shorted together at the output common mode. The sample is taken when G1E falls, a few nanoseconds after CLK falls, and every bench reads the held value 10 ns before CLK rises again.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.1 to 1.4 V |
| Temperature | 0 to 70 C |
| Sample rate | 1 MS/s, CLK high for track, 50 % duty |
| Input | 0.8 Vppd differential full scale around 0.55 V, driven from 100 ohm per side |
| Load | 1 pF to VSS on each output (the ADC sampling capacitor) |
| Bias | 10 uA, and not more, sourced into an NMOS diode |
| Output common mode | VOCM, 0.55 V nominal, referred to VSS |

## Timing

The clock generator derives the phases from CLK. All times are at the switch gates, after the drivers, from the bootdrv bench of the clean-clone CI run of commit 8fbee0f (`signoff run signoff/tatsu.toml`, extracted core, reltol 1e-4 with a 0.2 ns step bound).

| Quantity | Budget | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.4 V, 70 C |
|---|---|---|---|---|
| G1E falls before G1 | at least 2 ns | 5.1 ns | 9.8 ns | 2.9 ns |
| shortest non-overlap of G1 and G2 | 2 to 15 ns | 7.6 ns | 18.6 ns (over) | 3.9 ns |
| hold window (G2 high) | at least 460 ns | 487 ns | 472 ns | 493 ns |
| slowest boosted edge, 10 to 90 % | at most 5 ns | 2.4 ns | 3.6 ns | 1.8 ns |
| lowest boosted gate level after the edge of its phase | 1.66 V (ss) or 1.56 V (ff) to 1.90 V | 1.696 V | 1.682 V | 1.751 V |
| highest boosted level, overshoot included | at most 1.90 V | 1.792 V | 1.757 V | 1.865 V |
| driver rail | | 0.961 V | 0.935 V | 1.012 V |

The boosted level follows the supply only in part, by about 0.2 V/V through the rail. At the other supply end the same bench gives 1.740 V at ss, 1.4 V and 1.679 V at ff, 1.1 V, and after 1024 idle clock cycles the first track phase reaches 1.692 V at ss, 1.1 V (bootdrv_long bench). The input is sampled when G1E falls, about 3 ns after CLK falls at tt. Every bench reads the held output 10 ns before CLK rises. The hold loop's unity-gain frequency and slew rate, which set the settling within the hold window, are in the model's characterisation below.

The non-overlap at ss is 3.6 ns over the plan's budget, because the drawn wiring slows the drivers' delay path (doc/notes/layout-driver-delay-wiring.md). The hold window, which the budget protects, keeps 12 ns over its 460 ns.

## Supply current

The whole circuit draws 382 uA at tt, 1.2 V, 27 C with a full-scale tone (supply bench of the same CI run). The clock generator, the three drivers of the core and their rail take 78 uA of it in the bootdrv bench at tt, of which the rail's shunt clamp and its reference take 70 uA, so the OTA with its reset driver, the CMFB and the bias take about 304 uA.

## Performance

<!-- performance table, written by meas/datasheet_rows.tcl -->
The figures come from the clean-clone CI run of commit 8fbee0f (`signoff run signoff/tatsu.toml` inside `bash .ci/run`), from the whole circuit with the extracted core and the other cells as schematics, or from the real-number model characterised there where the source says so. Min and max are taken over every corner and every point of the row (supply, input or seed), and typ is the worst figure at tt. A row whose figure is not met is marked so and listed in signoff/pending.

| Row | Limit | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| function_tt | at most 4 | 0.3615 | 0.3615 | 0.3615 | mV | extracted core |
| function | at most 4 | 0.3146 | 0.3615 | 0.6551 | mV | extracted core |
| sfdr | at least 58 | 87.23 | 92.24 | 95.74 | dB | extracted core |
| sfdr_stretch | at least 66 | 92.24 | 92.24 | 92.24 | dB | extracted core, stretch goal |
| supply_current | at most 400 | 381.8 | 381.8 | 381.8 | uA | extracted core |
| held_error | at most 4 | 0.003344 | 0.2097 | 0.2819 | mV | extracted core |
| held_error_mismatch | at most 4 | 0.017 |  | 4.168 | mV | extracted core, not met |
| pm_ota | at least 55 | 60.76 | 66.5 | 71.15 | deg | extracted core |
| pm_cmfb | at least 55 | 63.2 | 66.48 | 70.97 | deg | extracted core |
| noise | at most 150 | 137.3 | 149.5 | 164.1 | uVrms | extracted core, estimate from .noise and kT/C, not met |
| overstress | at most 1.95 | 1.837 | 1.837 | 1.857 | V | extracted core |
| startup | at most 10 | 1 | 1 | 2 | cycles | extracted core, logic on transistors |
| model_agreement | at most 3 | 0.162 | 0.162 | 0.703 | dB | model against the extracted core |
| logic_bench | at most 0 | 0 | 0 | 0 | count | RTL and gate-level netlist in Icarus |
| logic_reset | at most 0 | 0 | 0 | 0 | count | RTL and gate-level netlist in Icarus |
| flow_violations | at most 0 | 0 | 0 | 0 | count | routed block from the stock flow |
| flow_setup_slack | at least 0 | 292.9 | 292.9 | 292.9 | ns | routed block from the stock flow |
| flow_hold_slack | at least 0 | 0.1202 | 0.1202 | 0.1202 | ns | routed block from the stock flow |
| review_gate_level_ss | at least 1.66 | 1.682 |  | 1.74 | V | extracted core |
| review_gate_level_ff | at least 1.56 | 1.679 |  | 1.751 | V | extracted core |
| review_gate_ceiling | at most 1.90 | 1.836 | 1.836 | 1.865 | V | extracted core |
| review_gate_droop | at most 10 | 2.704 | 2.779 | 2.882 | mV | extracted core |
| review_idle_level_ss | at least 1.66 | 1.692 |  | 1.692 | V | extracted core |
| review_idle_level_ff | at least 1.56 | 1.69 |  | 1.763 | V | extracted core |
| review_idle_ceiling | at most 1.90 | 1.828 |  | 1.859 | V | extracted core |
| review_kick | at most 4 | 0.1498 | 0.202 | 0.2703 | mV | extracted core |
| review_memory | at most 0.4 | 0.0002 | 0.0002 | 0.0118 | mV | extracted core |
| review_reset | at most 1 | 0.008521 | 0.008521 | 0.008831 | mV | extracted core |
| review_output_cm | at least 0.50, at most 0.60 | 0.5335 | 0.5429 | 0.5556 | V | extracted core |
| review_cm_error | at most 20 | 1.188 | 2.717 | 4.374 | mV | extracted core |
| review_m16_margin | at least 50 | 63.65 | 75.58 | 92.46 | mV | extracted core |
| model_sfdr | at least 58 | 86.52 | 92.4 | 96.16 | dB | model |
| selftest_record | at most 0.01 | 1.1e-05 | 1.6e-05 | 5.7e-05 | cycles | extracted core, logic on transistors |
| selftest_no_track | at most 0 | 0 | 0 | 0 | count | extracted core, logic on transistors |
| selftest_droop | at most 0.2 | 0.0001 | 0.0002 | 0.0015 | mV | extracted core, logic on transistors |
| selftest_g1_change | at most 10 | 0.452 | 0.689 | 1.697 | mV | extracted core, logic on transistors |
| selftest_recovery | at most 4 | 0.1918 | 0.2309 | 0.279 | mV | extracted core, logic on transistors |
| leakage_g2 | at most 0.1 | 0.003163 | 0.004575 | 0.009422 | V | extracted core |
| leakage_dummy | at most 0.1 | 0.00332 | 0.004775 | 0.009474 | V | extracted core |
| leakage_cmc | at most 20 | 0.0028 | 0.0511 | 0.8357 | mV | extracted core |
| leakage_top | at most 1 | 0.0709 | 0.1207 | 0.922 | mV | extracted core |
| leakage_plate | at most 5 | 0.000308 | 0.0004586 | 0.0004586 | mV | extracted core |
| leakage_output | at most 0.78 | 0.0041 | 0.0041 | 0.0055 | mV | extracted core |
<!-- end of the performance table -->

The rows model_sfdr, review_*, selftest_* and leakage_* are the project's own, and the others are the specification's. The review rows check the cases of doc/design_review.rst, and the self-test rows are described under Self-test mode below.

The overstress figures are at the locked corners. At ss, 1.4 V and 70 C the boost plates of the drivers come within millivolts of the 1.95 V limit at 10 uA, and a bias slightly above 10 uA takes them over it, because RAIL and every boosted level rise with the bias and with temperature (tatsu_analog with the extracted core, runs outside CI at a 12.5 ps step, described in the message of commit 8d5b47e).

## Curves

The spectrum of the sfdr bench's 64 held samples of a 0.8 Vppd tone at 31/64 fclk at tt has its largest spur at the third harmonic, aliased to bin 29, 92.2 dB below the fundamental (the sfdr bench's record in the clean-clone CI run of commit 8fbee0f, extracted core, drawn by meas/spectrum_plot.tcl as `make sfdr CORNER=tt` does):

![Spectrum of 64 held samples at tt](sfdr_tt.png)

The held error against DC differential input is a straight line through zero, a gain error of -0.5 to -0.7 mV per volt of input: it reaches -0.23 mV at tt, -0.20 mV at ss and -0.31 mV at ff at 0.45 V, and the opposite sign at -0.45 V (held bench at 19 inputs per corner, `make held-error-plot` on commit e27cfb6, extracted core). Before the OTA's first stage was reset in track, the pedestal gave the curve an S shape of about 2 mV at ff.

![Held error against DC input](held_error.png)

The boosted level of the switch gates rises by 60 to 70 mV from 1.1 to 1.4 V, with the rail, and stays inside the window at every corner (bootdrv bench at four supplies per corner, `make gate-level-plot` on the design of commit 3b370d5, extracted core):

![Boosted gate level against supply](gate_level.png)

The on-resistance of S1 at the boosted gate level rises with the input, and this rise makes the track phase's small distortion. The curves are the model's characterisation at each corner (the devices of S1 from the extracted netlist, their gate at the level that the whole circuit reaches, from the characterisation files that `make model-sweep` wrote on commit e5ac1e0, drawn by `make ron-plot`):

![On-resistance of S1 against input](ron_s1.png)

The SFDR against input frequency of a full-scale tone comes from the real-number model, not from the transistors (`make model-sweep` on commit 682dc6d, 256 held samples a point, every point in doc/model_results.md). The model reads 92.2 to 102.9 dB at tt, 86.3 to 94.9 dB at ss and 96.0 to 98.2 dB at ff, falling towards Nyquist where the on-resistance of S1 shapes the track. Against the transistors at 31/64 fclk it agrees within 0.7 dB at every corner (Performance above, Real-number model below), while these curves show the trend with frequency from the model alone:

![SFDR against input frequency, real-number model](model_sfdr_fin.png)

## Self-test mode

The droop test holds one sample over a stretched hold while the column ADC goes on converting, so the tester reads the droop from the codes of the record. The sequencer tatsu_selftest takes TEST and HLEN at a rising CLK edge, lets that track phase sample the input as usual, and raises HOLD and RECORD at the next falling edge for N = 16, 64, 256 or 1024 cycles (HLEN = 0 to 3). While HOLD is high the clock generator starts no track phase. The ADC converts at each rising edge, so with the test taken at rising edge k the sequence is:

| Rising edge | Track phase | HOLD and RECORD after the falling edge before it | The ADC converts |
|---|---|---|---|
| k | normal, samples the test input | low | the sample of track k - 1 |
| k + 1 to k + N | none | high from the falling edge after k | the test sample, N times: the record |
| k + N + 1 | recovery, its sample is discarded | low from the falling edge after k + N | the test sample once more |
| k + N + 2 | normal | low | the recovery sample, discarded |
| k + N + 3 | normal | low | the first normal sample |

HOLD and RECORD move only on falling edges. A new test needs TEST seen low at a rising edge after the last test has ended, so a TEST held high starts one test, and a TEST pulse inside a test is ignored. RESETN clears the sequencer to idle with HOLD and RECORD low, and a reset inside a test ends the stretched hold at once.

| Tester timing | Value |
|---|---|
| TEST, HLEN and RESETN change | 0 to 200 ns after a rising CLK edge, the flow's constraint |
| HOLD and RECORD settle | 100 ns before the rising edge, the flow's constraint; 1.2 to 3.0 ns after CLK falls, on transistors at 70 C |
| flow timing, ss_n40C_1v28 and ff_100C_1v65 with a 5 % derate | worst setup slack 292.87 ns, worst hold slack 0.12 ns |

The droop of a good part is far below one LSB of the column ADC (0.78 mV over 0.8 Vppd). In the clean-clone CI run of commit 8fbee0f (extracted core, the logic's synthesised netlist on the kit's transistor-level cells, 70 C) the 16-cycle test reads a droop of at most 0.0015 mV over the record, the first normal sample after the recovery track is within 0.28 mV of a full-scale step that came inside the stretched hold, and G1 in the recovery track lies within 1.7 mV of a normal track. The leakage bench of the same run holds tatsu_analog in a 1.024 ms stretched hold with the clock stopped and reads these drifts, worst over tt, ss and ff at 70 C:

| Node | Drift over 1.024 ms | Margin |
|---|---|---|
| G2, the boosted gate of S3 | 9.4 mV (ff) | 0.1 V |
| dummy outputs of the G1 and G1E drivers, which gate the precharge switches | 9.5 mV (ff) | 0.1 V |
| CMC, not refreshed | 0.84 mV (ff) | 20 mV |
| each top plate, which follows the output common mode | 0.92 mV (ff) | 1 mV |
| precharged boost plates against RAIL | 0.0005 mV (tt) | 5 mV |
| held differential output | 0.0055 mV (ss) | 0.78 mV |

The whole 1024-cycle test on transistors (`make selftest-long` on commit e27cfb6, whose circuits are those of that CI run, doc/selftest_long.md) gives a record of exactly 1024 cycles with no track phase inside it at tt, ss and ff, a droop of at most 0.0015 mV over the record, G1 in the recovery track within 6.5 mV of a normal track, and the first normal sample within 0.28 mV.

## Real-number model

model/tatsu_model.sv models the whole IP for simulations of the column ADC that are too long for transistors. It is one module, tatsu_model, with the IP's pins, the analog ones as reals:

| Parameter | Default | Meaning |
|---|---|---|
| CHAR_FILE | tatsu_char.txt | characterisation file of one corner |
| TICK | 5.0 | longest integration step while the inputs stand still, ns |

The inputs are taken as moving linearly between their changes, so a testbench should update them at least every nanosecond for a tone near Nyquist (model/tatsu_record_tb.sv uses 1 ns). The source resistance on each input pin is not a parameter. The characterisation file gives it as rsource_ohm, read from the bench fixture's source resistors, so a testbench must drive the pins as that fixture does (100 ohm per side). The model stops with a message on a characterisation file that is missing, garbled or has a hole, at a supply 5 mV or more away from the one it was characterised at, and at a look-up beyond the ends of a table or of the pedestal grid, which names the table and the value. A characterisation file is written at a corner by the model_sfdr bench, for example by `make build/model/tatsu_char_tt.txt`. The main figures of the files that the model_sfdr bench wrote in the clean-clone CI run of commit 8fbee0f (extracted core) are:

| Figure | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.4 V, 70 C |
|---|---|---|---|
| boosted gate level of S1 at the end of track | 1.743 V | 1.725 V | 1.807 V |
| Ron of S1 at 0.35, 0.55 and 0.75 V | 121, 157 and 252 ohm | 124, 169 and 315 ohm | 119, 147 and 205 ohm |
| track capacitance of a bottom plate | 1.098 pF | 1.232 pF | 0.973 pF |
| OTA open-loop gain at 0 and 0.4 V of output | 5665 and 4784 | 5422 and 4434 | 5674 and 4585 |
| hold feedback factor beta | 0.597 | 0.629 | 0.563 |
| unity-gain frequency of the hold loop | 7.22 MHz | 6.98 MHz | 7.42 MHz |
| slew rate on a 0.4 V step, 20 to 80 % | 5.8 V/us | 5.1 V/us | 7.1 V/us |
| G1E falls after CLK falls (the sample) | 2.7 ns | 5.9 ns | 1.3 ns |
| G2 rises after CLK falls (the hold) | 15.8 ns | 35.1 ns | 8.3 ns |
| G1 rises after CLK rises (the track) | 15.3 ns | 34.0 ns | 8.0 ns |
| held output common mode | 0.543 V | 0.544 V | 0.537 V |

On the sfdr bench's record the model reads within 0.7 dB of the transistors at every corner (see Performance): 92.40 against 92.24 dB at tt, 86.52 against 87.23 dB at ss and 96.16 against 95.74 dB at ff. The OTA's first stage is reset in every track phase, so a held sample no longer carries the previous one, and the pedestal grid against the sample and the previous held output keeps only what the transistors show of it (doc/notes/model-hold-memory.md).

## Layout

![Layout of the drawn core](core_layout.png)

The core is drawn by layout/tatsu_core.tcl and checked by signoff/tatsu_core.toml (DRC, LVS and capacitance extraction). The drivers stand at the left edge, the switch column beside the hold-capacitor array, and the top plates leave the array through a shielded metal4 channel to TOPP and TOPN on its right edge. Its ports are labelled on metal inside the cell (INP and OUTP at the top of the switch column, INN and OUTN at its bottom, VX at its left side, the clock phases at the drivers' left edge, VDD and RAIL on metal3 straps at the left edge, VSS on the metal1 strap under the cell).
