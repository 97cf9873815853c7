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

Every figure below comes from the whole circuit with every cell simulated from its schematic (junction areas and estimated wire loads, no extracted layout yet), from the whole `signoff run signoff/tatsu.toml` of a clean-clone `bash .ci/run` on the design as of commit cc400b2. The corners are tt (1.2 V, 27 C), ss (1.1 V, 0 C, high resistance and capacitance) and ff (1.4 V, 70 C, low resistance and capacitance). The worst value sets the result.

| Row | Limit | Worst | Where | Other corners | Status |
|---|---|---|---|---|---|
| function_tt, held error, 16 samples of a sine at fclk/16 | at most 4 mV | 0.39 mV | tt | | met |
| function | at most 4 mV | 1.11 mV | ss | 0.39 (tt), 0.74 (ff) | met |
| sfdr, 0.8 Vppd at 31/64 fclk, 64 held samples | at least 58 dB | 77.0 dB | ss | 83.9 (tt), 77.9 (ff) | met on the schematic |
| sfdr_stretch | at least 66 dB at tt | 83.9 dB | tt | | met (stretch) |
| supply_current | at most 400 uA at tt | 257 uA | tt | | met |
| held_error, vid of -0.4, 0 and 0.4 V | at most 4 mV | 1.15 mV | ss, -0.4 V | 0.29 (tt), 0.51 (ff) | met |
| held_error_mismatch, 30 seeds | at most 4 mV | 3.85 mV | ss, 0.4 V, seed 11 | next worst 3.70 and 3.63 mV | met, with little margin |
| pm_ota, differential loop in hold | at least 55 deg | 70.0 deg at 13.8 MHz | ff | 72.4 (tt), 74.4 (ss) | met |
| pm_cmfb, common-mode loop in hold | at least 55 deg | 68.9 deg at 6.4 MHz | ff | 69.6 (tt), 70.8 (ss) | met |
| noise at 70 C, an estimate from .noise and kT/C analysis | at most 150 uVrms | 190 uVrms | ff | 176 (tt), 163 (ss) | not met |
| overstress, any terminal pair at 1.4 V | at most 1.95 V | 1.921 V | ss (MTOP gate to source in the G1E driver) | 1.791 (tt), 1.724 (ff) | met |
| startup after a 1 us ramp | at most 10 cycles | 1 cycle | every corner | | met |
| model_agreement | at most 3 dB | | | | no model yet |

The gate-drive window of the drivers is shown at its three points by `make driver-window` (the bootdrv bench, schematic): the lowest boosted level at the end of a phase is 1.740 V at ss, 1.1 V, 0 C against a floor of 1.66 V, the highest level is 1.881 V at ss, 1.4 V, 0 C against a ceiling of 1.90 V, and the lowest level is 1.577 V at ff, 1.4 V, 70 C against a floor of 1.56 V.

The project adds rows of its own for the cases of doc/design_review.rst, from the bootdrv bench (the clock generator driving the core) and the kick bench.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| review_gate_level_ss, gate level at the end of its phase | at least 1.66 V | 1.740 V | ss, 1.1 V | met |
| review_gate_level_ff | at least 1.56 V | 1.577 V | ff, 1.4 V | met |
| review_gate_ceiling, overshoot included | at most 1.90 V | 1.881 V | ss, 1.4 V | met |
| review_gate_droop, G2 from 150 to 450 ns of hold | at most 10 mV | 0.28 mV | tt | met |
| review_kick, +0.4 V after four holds at -0.4 V | at most 4 mV | 1.06 mV | ff | met |

The noise estimate at ff splits into 137 uVrms of sampled noise, 2kT(Cs + Cp + Cin)/Cs^2 with Cs of 0.87 pF at low capacitance and Cin of 0.63 pF, and 132 uVrms from the OTA. Its open items, and every part of the specification not built yet, are listed in signoff/pending. The margin of the mismatch row is thin, and its worst sample depends on the order in which the netlist draws its mismatch (doc/notes/bench-mismatch-draw-order.md). The SFDR record at tt of that run gives this spectrum (doc/sfdr_tt.png, drawn by meas/spectrum_plot.tcl from its held samples, as `make sfdr CORNER=tt` does):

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

The first full transient of the whole circuit (the sfdr bench at tt on the schematic, 77 clock cycles, one thread) took 191 s with the machine lightly loaded and 222 s with every core busy, so a simulated clock cycle costs 2.5 to 2.9 s. A whole sign-off run simulates about 1,050 clock cycles in about 125 runs, of which the 90 mismatch runs of the held bench (5 cycles each) are the largest item. The clean-clone `bash .ci/run` took 16 minutes on 8 cores, 8 of them in the spec check and under 1 in the planted fault.
