# Tatsu

Tatsu is a fully differential track-and-hold on SKY130 for the 10-bit column ADC of a low-voltage image sensor. It samples at 1 MS/s from a 1.1 to 1.4 V supply over 0 to 70 C. Each side samples its input on the bottom plate of a 1 pF cap_mim_m3_1 capacitor, which is flipped around a two-stage Miller OTA in hold, so the held output equals the sampled input with no capacitor ratio in the gain. At 1.1 V a plain clock leaves an NMOS switch with no overdrive near mid-rail, so every sampling switch is driven by a differential bootstrapped inverter that lifts its gate above VDD. Its two halves precharge each other's boost capacitor from an internal rail of about 0.95 V, and the same rail kicks the bottom plates. The rail is clamped by a cascoded diode-connected pair of low-threshold NMOS devices, so the boosted level stays inside the 1.56 to 1.90 V window at every corner and supply, does not depend on how long the gate was off, and no clamp ever discharges a gate while it is high. A switched-capacitor loop sets the output common mode, and the references are made inside the block from the bench bias current and referred to VSS.

## Block diagram

```
 CLK -> tatsu_clkgen -> P1 P1E P2 and complements ------------------------+
                                                                           |
        +----------------------- tatsu_core ------------------------------v--+
        | three tatsu_bootdrv:  G1 = boosted P1, G1E = boosted P1E, G2 = boosted P2
 INP -R-+-- S1 (G1) --+-- BOTP ==Cs+ 1 pF== TOPP --+-- S2 (G1E) -- VX          |
        |             +-- S3 (G2) -- OUTP           |                           |
 INN -R-+-- S1 (G1) --+-- BOTN ==Cs- 1 pF== TOPN --+-- S2 (G1E) -- VX          |
        |             +-- S3 (G2) -- OUTN           |    S4 (G1): OUTP to OUTN  |
        +-------------------------------------------|---------------------------+
                        TOPP -> OTA INN, TOPN -> OTA INP
 IBIAS -> tatsu_boostrail -> RAIL -> the three tatsu_bootdrv
 IBIAS -> tatsu_bias -> PBIAS NBIAS VX VOCM VCMB -> tatsu_ota -> OUTP OUTN -> ADC 1 pF per side
                                                      ^              |
                                                      +-- CMC -- tatsu_cmfb (P1, P2, VOCM, VCMB)
```

In track (CLK high) the bottom plates follow the inputs through S1 and the top plates are held at VX through S2, while S4 shorts the OTA outputs. S2 opens first (P1E falls at least 2 ns before P1), which fixes the charge on the top plates, so the charge that S1 then injects cannot reach them. In hold S3 connects each bottom plate to its output. The OTA convention is OUTP - OUTN = A (INP - INN). Every bench reads the held sample 10 ns before CLK rises.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.1 to 1.4 V |
| VSS | supply | 0 V and substrate |
| CLK | input | 1 MHz sample clock, 50 % duty, VDD swing, high for track |
| IBIAS | input | 10 uA sourced into an NMOS diode |
| INP, INN | input | differential input, 0.8 Vppd full scale around 0.55 V |
| OUTP, OUTN | output | held differential output around VOCM, 1 pF load per side |

## Cells

The leaf cells are xschem schematics in cells/, netlisted by the build. The top level spice/tatsu.spice is hand-written SPICE.

| Cell | Contents |
|---|---|
| tatsu_clkgen | cross-coupled NOR non-overlap generator, RC-timed early phase P1E |
| tatsu_bootdrv | differential bootstrapped inverter, one per boosted phase: two cross-coupled halves with 0.70 pF boost capacitors, precharged from RAIL by switches gated by the other half's output, and cascoded pull-downs |
| tatsu_boostrail | RAIL fed by a 40 uA mirror of IBIAS, clamped by two stacked nfet_01v8_lvt devices with both gates on the top drain and decoupled by 8.2 pF |
| tatsu_core | S1 to S4 (nfet_01v8_lvt), three tatsu_bootdrv, a dummy gate load on each driver's unused output and pads that give the three boosted gates equal loads, two 1 pF hold capacitors of four 250 fF units each |
| tatsu_ota | two-stage Miller OTA, nfet_01v8_lvt input pair of 121 um2 per device in weak inversion, 10 pF Miller capacitors with nulling resistors, 4 pF on each output, a first-stage common-mode amplifier whose reference is CMC, neutralising capacitors against the track-phase kick |
| tatsu_cmfb | switched-capacitor CMFB, 0.2 pF sense and 0.4 pF refresh capacitors, refreshed in track and placed across the sense capacitors in hold |
| tatsu_bias | IBIAS mirrors, VX from a replica of the input pair, VOCM as a resistor divider of an nfet_01v8_lvt diode near its zero temperature coefficient, VCMB from a replica |

The design notes in doc/notes/ record each failure met on the way, with its cause and fix. The review of the plan, with the comparison of the first and the present driver, is kept in doc/design_review.rst, the operating conditions and timing in doc/datasheet.md, and the runs at the crossed corners in doc/crossed_corners.md.

## Results

Every figure below comes from the whole circuit with every cell simulated from its schematic (junction areas and estimated wire loads, no extracted layout yet), from the whole `signoff run signoff/tatsu.toml` of a clean-clone `bash .ci/run` on the design as of commit 56bd096. The corners are tt (1.2 V, 27 C), ss (1.1 V, 0 C, high resistance and capacitance) and ff (1.4 V, 70 C, low resistance and capacitance). The worst value sets the result.

| Row | Limit | Worst | Where | Other corners | Status |
|---|---|---|---|---|---|
| function_tt, held error, 16 samples of a sine at fclk/16 | at most 4 mV | 1.36 mV | tt | | met |
| function | at most 4 mV | 2.43 mV | ff | 1.36 (tt), 0.51 (ss) | met |
| sfdr, 0.8 Vppd at 31/64 fclk, 64 held samples | at least 58 dB | 70.0 dB | ff | 73.9 (tt), 73.3 (ss) | met on the schematic |
| sfdr_stretch | at least 66 dB at tt | 73.9 dB | tt | | met (stretch) |
| supply_current | at most 400 uA at tt | 363 uA | tt | | met |
| held_error, vid of -0.4, 0 and 0.4 V | at most 4 mV | 2.09 mV | ff, -0.4 V | 0.96 (tt), 0.13 (ss) | met |
| held_error_mismatch, 30 seeds | at most 4 mV | 3.37 mV | ss, -0.4 V, seed 25 | 3.27 at 0.4 V and 3.05 at 0 V, same seed | met |
| pm_ota, differential loop in hold | at least 55 deg | 66.1 deg | ff | 67.3 (tt), 68.4 (ss) | met |
| pm_cmfb, common-mode loop in hold | at least 55 deg | 58.9 deg | tt | 62.2 (ss), 59.4 (ff) | met |
| noise at 70 C, an estimate from .noise and kT/C analysis | at most 150 uVrms | 169.0 uVrms | ff | 155.3 (tt), 143.7 (ss) | not met |
| overstress, any terminal pair at 1.4 V | at most 1.95 V | 1.853 V | ss | 1.821 (tt), 1.831 (ff) | met |
| startup after a 1 us ramp | at most 10 cycles | 1 cycle | every corner | | met |
| model_agreement | at most 3 dB | | | | no model yet |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | as locked | | | | no self-test logic yet |

The mismatch row holds with 0.63 mV to spare. Over 100 seeds at ss, 1.1 V, 0 C (`signoff sim signoff/tatsu.toml held --corner ss --samples 100 --at vid=-0.4,0,0.4`, schematic, the same circuit as that CI run), the signed held error has these statistics. The first 30 seeds are the row's.

| vid | Mean | Sigma | Worst of seeds 1 to 30 | Worst of 100 |
|---|---|---|---|---|
| -0.4 V | -0.19 mV | 1.43 mV | 3.37 mV (seed 25) | 3.37 mV |
| 0 V | -0.29 mV | 1.33 mV | 3.05 mV (seed 25) | 3.05 mV |
| 0.4 V | -0.43 mV | 1.44 mV | 3.27 mV (seed 25) | 3.27 mV |

The sigma misses the 1.05 mV of the offset budget. The 121 um2 input pair alone gives about 1.0 mV at the output, and a sweep of the pair area from 121 to 250 um2 left the output sigma flat within 2 % while the noise rose (doc/notes/ota-pair-area-sweep.md).

The project adds rows of its own for the cases of doc/design_review.rst, from the bootdrv bench (the clock generator and rail driving the core), the bootdrv_long bench (1024 idle clock cycles before a normal one), the kick bench and the held bench. The same CI run gives:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| review_gate_level_ss, gate level at the end of its phase | at least 1.66 V | 1.720 V | ss, 1.1 V | met |
| review_gate_level_ff | at least 1.56 V | 1.702 V | ff, 1.1 V | met |
| review_gate_ceiling, overshoot included | at most 1.90 V | 1.837 V | ff, 1.4 V | met |
| review_gate_droop, G2 from 150 to 450 ns of hold | at most 10 mV | 5.18 mV | ff | met |
| review_idle_level_ss, first track after 1024 idle cycles | at least 1.66 V | 1.723 V | ss, 1.1 V | met |
| review_idle_level_ff | at least 1.56 V | 1.709 V | ff, 1.1 V | met |
| review_idle_ceiling | at most 1.90 V | 1.837 V | ff, 1.4 V | met |
| review_kick, +0.4 V after four holds at -0.4 V | at most 4 mV | 3.69 mV | ff | met, with little margin |
| review_output_cm, held output common mode | 0.50 to 0.60 V | 0.531 V | ff | met |
| review_cm_error, held output common mode against VOCM | at most 20 mV | 7.1 mV | ff | met |

The gate-drive window of the drivers is run at its five points by `make driver-window`. The point outside the locked corners, ss at 1.1 V with low capacitance, gives 1.692 V against the 1.66 V floor (doc/crossed_corners.md). The driver's figures against the first driver's are compared in doc/design_review.rst.

The crossed corners (`make crossed`, 39 runs on the schematic, listed with their commands in doc/crossed_corners.md) meet every limit but noise, which is 169.0 to 169.5 uVrms at the two low-capacitance crossings at 1.1 V and 1.4 V. The thinnest margins there are pm_cmfb at 55.7 deg (ss with low resistance and capacitance, 1.1 V) and the gate level at 1.692 V (the same point).

The noise estimate at ff splits into 137.5 uVrms of sampled noise, 2kT(Cs + Cp + Cin)/Cs^2 with Cs of 0.875 pF at low capacitance and Cin of 0.64 pF, and 98 uVrms from the OTA, shared about equally by the input pair, the second-stage devices, and the nulling resistors with the output current sources. Its open items, and every part of the specification not built yet, are listed in signoff/pending. The SFDR record at tt of that run gives this spectrum (doc/sfdr_tt.png, drawn by meas/spectrum_plot.tcl from its held samples, as `make sfdr CORNER=tt` does):

![Spectrum of the held samples at tt](doc/sfdr_tt.png)

## Setting up

The main job simulates the 64-sample SFDR record of the whole circuit at the typical corner and plots its spectrum into doc/sfdr_tt.png (made by meas/spectrum_plot.tcl from the held samples of that run):

    make sfdr CORNER=tt

The tests of the measurement scripts run with:

    make test

CI runs `bash .ci/run`, which installs the Debian packages it uses and then runs `make check`: it netlists every schematic, runs `signoff run` on every configuration in signoff/, prints signoff/pending and runs the tests. One bench at one corner runs with `make sim BENCH=function CORNER=ss`, and the gate-drive window of the drivers at its five points with `make driver-window`.

The crossed corners (ss at 1.4 V, ff at 1.1 V, and ss with low and ff with high resistance and capacitance at both supply ends) are run outside CI, each block on its shortest bench, by

    make crossed

which uses signoff/crossed/tatsu_crossed.toml and writes doc/crossed_corners.md through meas/crossed_table.tcl.

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off. It simulates every row of signoff/tatsu.limits.toml at its corners and holds it to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, one thread per run, Gear integration |
| xschem | netlists the leaf schematics (cells/xschemrc adds cells/ to the kit's library path) |
| tclsh 8.6 with tcllib | the measurement scripts in meas/ and their tests in tests/ |
| gnuplot (Debian's gnuplot-nox) | the spectrum plot of `make sfdr` |
| SKY130 (sky130A under PDK_ROOT) | device models and xschem symbols |

## Simulation cost

The first full transient of the whole circuit (the sfdr bench at tt on the schematic, 77 clock cycles, one thread) took 191 s with the machine lightly loaded and 222 s with every core busy, so a simulated clock cycle costs 2.5 to 2.9 s. The bootdrv bench (4 us at a 50 ps step) takes about 2.5 minutes a run, and the bootdrv_long bench 6 to 13 s, because its step is bounded at 0.5 us through the idle cycles. The mismatch row's 90 runs of the held bench (5 cycles each) are the largest item. The clean-clone `bash .ci/run` of commit 56bd096 took 10 minutes 20 s on 8 cores. signoff reports 563 s for the spec check and 45 s for the planted fault, and `time` gave 72 minutes of user CPU time for the whole run, so 2 cores would need about 40 minutes, against the 30 minutes on 8 cores and 100 minutes on 2 cores allowed.
