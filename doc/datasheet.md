# Tatsu datasheet

Tatsu is a fully differential bottom-plate track-and-hold with flip-around hold for a 10-bit column ADC, on SKY130. Its sampling switches are low-threshold NMOS devices whose gates are lifted above VDD by differential bootstrapped inverters fed from an internal clamped rail, so it samples a 0.8 Vppd input around 0.55 V from a supply as low as 1.1 V. The switches, drivers and hold capacitors form a drawn core of 165.5 by 62.0 um, and every transistor figure here comes from its extracted layout with the other cells as schematics. A real-number model of the whole IP, characterised from the same netlists at each corner, serves long simulations of the column ADC, and the figures that come from it are marked as the model's.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.1 to 1.4 V |
| VSS | supply | 0 V and substrate |
| CLK | input | sample clock, VDD swing, high for track, 50 % duty |
| IBIAS | input | bias current, 10 uA sourced into an NMOS diode |
| INP, INN | input | differential input, 0.8 Vppd full scale around 0.55 V |
| OUTP, OUTN | output | held differential output around VOCM, 1 pF load per side |
| RESETN | input | active-low asynchronous reset of the self-test logic, VDD swing |
| TEST | input | high at a rising CLK edge requests one droop test |
| HLEN1, HLEN0 | input | length of the stretched hold, 16, 64, 256 or 1024 clock cycles for 0 to 3 |
| RECORD | output | high during the clock cycles whose held samples form the droop record |

The subcircuit tatsu in spice/tatsu.spice has the pins VDD VSS CLK IBIAS INP INN OUTP OUTN RESETN TEST HLEN1 HLEN0 RECORD, in that order. With TEST low the self-test logic stays idle and the IP behaves as below.

In track (CLK high) the outputs are shorted together at the output common mode. The sample is taken when G1E falls, a few nanoseconds after CLK falls, and every bench reads the held value 10 ns before CLK rises again.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.1 to 1.4 V |
| Temperature | 0 to 70 C |
| Sample rate | 1 MS/s, CLK high for track, 50 % duty |
| Input | 0.8 Vppd differential full scale around 0.55 V, driven from 100 ohm per side |
| Load | 1 pF to VSS on each output (the ADC sampling capacitor) |
| Bias | 10 uA sourced into IBIAS |
| Output common mode | VOCM, 0.55 V nominal, referred to VSS |

## Timing

The clock generator derives the phases from CLK. All times are at the switch gates, after the drivers, from the bootdrv bench of the clean-clone CI runs of commits 07c01df and b8fed47, which gave the same figures (`signoff run signoff/tatsu.toml`, extracted core).

| Quantity | Budget | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.4 V, 70 C |
|---|---|---|---|---|
| G1E falls before G1 | at least 2 ns | 5.1 ns | 9.8 ns | 2.9 ns |
| shortest non-overlap of G1 and G2 | 2 to 15 ns | 7.6 ns | 18.6 ns (over) | 3.9 ns |
| hold window (G2 high) | at least 460 ns | 487 ns | 472 ns | 493 ns |
| slowest boosted edge, 10 to 90 % | at most 5 ns | 2.4 ns | 3.6 ns | 1.8 ns |
| lowest boosted gate level after the edge of its phase | 1.66 V (ss) or 1.56 V (ff) to 1.90 V | 1.696 V | 1.682 V | 1.750 V |
| highest boosted level, overshoot included | at most 1.90 V | 1.792 V | 1.757 V | 1.862 V |
| driver rail | | 0.961 V | 0.935 V | 1.012 V |

The boosted level follows the supply only in part, by about 0.2 V/V through the rail. At the other supply end the same bench gives 1.740 V at ss, 1.4 V and 1.679 V at ff, 1.1 V, and after 1024 idle clock cycles the first track phase reaches 1.694 V at ss, 1.1 V (bootdrv_long bench). The input is sampled when G1E falls, about 3 ns after CLK falls at tt. Every bench reads the held output 10 ns before CLK rises. The hold loop's unity-gain frequency and slew rate, which set the settling within the hold window, are in the model's characterisation below.

The non-overlap at ss is 3.6 ns over the plan's budget, because the drawn wiring slows the drivers' delay path (doc/notes/layout-driver-delay-wiring.md). The hold window, which the budget protects, keeps 12 ns over its 460 ns.

## Supply current

The whole circuit draws 373 uA at tt, 1.2 V, 27 C with a full-scale tone (supply bench of the same CI runs). The clock generator, the three drivers and their rail take 78 uA of it in the bootdrv bench at tt, of which the rail's shunt clamp and its reference take 70 uA, so the OTA, the CMFB and the bias take about 295 uA.

## Performance

<!-- performance table, written by meas/datasheet_rows.tcl -->
The figures come from the clean-clone CI run of commit b8fed47 (`signoff run signoff/tatsu.toml` inside `bash .ci/run`), from the whole circuit with the extracted core and the other cells as schematics, or from the real-number model characterised there where the source says so. Min and max are taken over every corner and every point of the row (supply, input or seed), and typ is the worst figure at tt. A row whose figure is not met is marked so and listed in signoff/pending.

| Row | Limit | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| function_tt | at most 4 | 1.374 | 1.374 | 1.374 | mV | extracted core |
| function | at most 4 | 0.7149 | 1.374 | 2.292 | mV | extracted core |
| sfdr | at least 58 | 69.12 | 75.35 | 75.35 | dB | extracted core |
| sfdr_stretch | at least 66 | 75.35 | 75.35 | 75.35 | dB | extracted core, stretch goal |
| supply_current | at most 400 | 372.6 | 372.6 | 372.6 | uA | extracted core |
| held_error | at most 4 | 0.003349 | 0.9488 | 1.869 | mV | extracted core |
| held_error_mismatch | at most 4 | 0.0032 |  | 3.565 | mV | extracted core |
| pm_ota | at least 55 | 65.91 | 67.21 | 68.35 | deg | extracted core |
| pm_cmfb | at least 55 | 58.9 | 58.9 | 62.22 | deg | extracted core |
| noise | at most 150 | 144.2 | 155.9 | 169.7 | uVrms | extracted core, estimate from .noise and kT/C, not met |
| overstress | at most 1.95 | 1.836 | 1.836 | 1.853 | V | extracted core |
| startup | at most 10 | 1 | 1 | 1 | cycles | extracted core |
| model_agreement | at most 3 | 0.296 | 0.296 | 5.953 | dB | model against the extracted core, not met |
| logic_bench | at most 0 | | | | count | no figure in this run |
| logic_reset | at most 0 | | | | count | no figure in this run |
| flow_violations | at most 0 | | | | count | no figure in this run |
| flow_setup_slack | at least 0 | | | | ns | no figure in this run |
| flow_hold_slack | at least 0 | | | | ns | no figure in this run |
| review_gate_level_ss | at least 1.66 | 1.682 |  | 1.74 | V | extracted core |
| review_gate_level_ff | at least 1.56 | 1.679 |  | 1.75 | V | extracted core |
| review_gate_ceiling | at most 1.90 | 1.836 | 1.836 | 1.862 | V | extracted core |
| review_gate_droop | at most 10 | 2.702 | 2.774 | 2.878 | mV | extracted core |
| review_idle_level_ss | at least 1.66 | 1.694 |  | 1.694 | V | extracted core |
| review_idle_level_ff | at least 1.56 | 1.69 |  | 1.757 | V | extracted core |
| review_idle_ceiling | at most 1.90 | 1.829 |  | 1.859 | V | extracted core |
| review_kick | at most 4 | 0.994 | 2.367 | 3.548 | mV | extracted core |
| review_output_cm | at least 0.50, at most 0.60 | 0.531 | 0.5439 | 0.5541 | V | extracted core |
| review_cm_error | at most 20 | 0.2728 | 0.2787 | 6.847 | mV | extracted core |
| model_sfdr | at least 58 | 67.56 | 75.65 | 75.65 | dB | model |
<!-- end of the performance table -->

The row model_sfdr is the project's own. The others are the specification's, and the review rows of the project (review_*) check the cases of doc/design_review.rst.

## Curves

The spectrum of the sfdr bench's 64 held samples of a 0.8 Vppd tone at 31/64 fclk at tt has its largest spur at the fifth harmonic (`make sfdr CORNER=tt`, extracted core, CI run of commit b8fed47):

![Spectrum of 64 held samples at tt](sfdr_tt.png)

The held error against DC differential input reaches about 1.1 mV at tt and 2.1 mV at ff at 0.4 V, and stays within 0.08 mV at ss (held bench at 19 inputs per corner, `make held-error-plot` on commit e5ac1e0, extracted core). Its S shape lies in the pedestal, not in the OTA's gain, which falls by only 5 to 10 % out to 0.4 V of output:

![Held error against DC input](held_error.png)

The boosted level of the switch gates rises by 60 to 70 mV from 1.1 to 1.4 V, with the rail, and stays inside the window at every corner (bootdrv bench at four supplies per corner, `make gate-level-plot` on the design of commit 3b370d5, extracted core):

![Boosted gate level against supply](gate_level.png)

The on-resistance of S1 at the boosted gate level rises with the input, and this rise makes the track phase's small distortion. The curves are the model's characterisation at each corner (the devices of S1 from the extracted netlist, their gate at the level that the whole circuit reaches, from the characterisation files that `make model-sweep` wrote on commit e5ac1e0, drawn by `make ron-plot`):

![On-resistance of S1 against input](ron_s1.png)

The SFDR against input frequency of a full-scale tone comes from the real-number model, not from the transistors (`make model-sweep` on commit e5ac1e0, 256 held samples a point, every point in doc/model_results.md). The model reads 64.4 to 65.1 dB at ff over the whole band, where the held error's static curve is steepest, 73.8 to 76.1 dB at tt and 80.1 to 84.9 dB at ss. Against the transistors at 31/64 fclk it is about 5 dB pessimistic at tt, 5 dB optimistic at ss and within 1.5 dB at ff (Performance above, Real-number model below), so these curves show the trend with frequency, not a guaranteed figure:

![SFDR against input frequency, real-number model](model_sfdr_fin.png)

## Real-number model

model/tatsu_model.sv models the whole IP for simulations of the column ADC that are too long for transistors. It is one module, tatsu_model, with the IP's pins, the analog ones as reals:

| Parameter | Default | Meaning |
|---|---|---|
| CHAR_FILE | tatsu_char.txt | characterisation file of one corner |
| RSOURCE | 100.0 | resistance of the source on each input pin, ohm |
| TICK | 5.0 | longest integration step while the inputs stand still, ns |

The inputs are taken as moving linearly between their changes, so a testbench should update them at least every nanosecond for a tone near Nyquist (model/tatsu_record_tb.sv uses 1 ns). The model stops with a message on a characterisation file that is missing, garbled or has a hole, and at a supply 5 mV or more away from the one it was characterised at. It counts the look-ups that fall outside its tables and prints the count at the end. A characterisation file is written at a corner by the model_sfdr bench, for example by `make build/model/tatsu_char_tt.txt`. The main figures of the files that the model_sfdr bench wrote in the clean-clone CI run of commit b8fed47 (extracted core) are:

| Figure | tt, 1.2 V, 27 C | ss, 1.1 V, 0 C | ff, 1.4 V, 70 C |
|---|---|---|---|
| boosted gate level of S1 at the end of track | 1.743 V | 1.724 V | 1.806 V |
| Ron of S1 at 0.35, 0.55 and 0.75 V | 121, 157 and 252 ohm | 124, 169 and 316 ohm | 119, 148 and 205 ohm |
| track capacitance of a bottom plate | 1.098 pF | 1.232 pF | 0.973 pF |
| OTA open-loop gain at 0 and 0.4 V of output | 4513 and 4241 | 4367 and 3959 | 4476 and 4229 |
| hold feedback factor beta | 0.598 | 0.628 | 0.566 |
| unity-gain frequency of the hold loop | 7.93 MHz | 7.51 MHz | 8.24 MHz |
| slew rate on a 0.4 V step, 20 to 80 % | 6.6 V/us | 5.9 V/us | 8.0 V/us |
| G1E falls after CLK falls (the sample) | 2.6 ns | 5.9 ns | 1.2 ns |
| G2 rises after CLK falls (the hold) | 15.7 ns | 35.1 ns | 8.1 ns |
| G1 rises after CLK rises (the track) | 15.3 ns | 34.3 ns | 7.8 ns |
| held output common mode | 0.544 V | 0.554 V | 0.532 V |

On the sfdr bench's record the model reads within the 3 dB of model_agreement at tt, and misses it at ss and ff (see Performance). It carries the memory of the previous hold that the OTA's unreset first stage leaves in each sample, but not a further error that depends on the input moving during the track and that makes the transistors' SFDR about 4 dB worse at ss (doc/notes/model-hold-memory.md). Its SFDR is therefore optimistic at ss and pessimistic at ff.

## Layout

![Layout of the drawn core](core_layout.png)

The core is drawn by layout/tatsu_core.tcl and checked by signoff/tatsu_core.toml (DRC, LVS and capacitance extraction). The drivers stand at the left edge, the switch column beside the hold-capacitor array, and the top plates leave the array through a shielded metal4 channel to TOPP and TOPN on its right edge. Its ports are labelled on metal inside the cell (INP and OUTP at the top of the switch column, INN and OUTN at its bottom, VX at its left side, the clock phases at the drivers' left edge, VDD and RAIL on metal3 straps at the left edge, VSS on the metal1 strap under the cell).
