Design review
=============

The plan was reviewed before design work began by reading and calculation, without simulation. Each finding below states the case that fails, its severity, the change made to the plan and the bench or run that covers it. Findings R10 and R11 came from a second reading of the plan, and R12 to R22 from a review of the first cut. R10 was reproduced in a block simulation (6.9 mV at tt) before its fix. R11 was designed out from the start, so the failing gate clamp was not simulated, and the bootdrv bench measures the droop of the driver that was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The OTA offset reaches the output as Vos/beta. Budgeted as if input-referred (2.8 mV at sigma 1.1 mV), it gives 3.6 mV of offset at the output and 4.5 mV in total at ss, 1.1 V, 0 C over 30 seeds, with only a 0.40 chance that every seed passes.
     - serious
     - Offset budgeted at the output, 3.2 mV at 2.9 sigma. Input sigma at most 0.82 mV, so input devices of about 120 um2 in weak inversion. Pedestal budget cut to 0.2 mV.
     - held_error_mismatch row
   * - R2
     - The sampled noise is kT(Cs + Cp + Cin)/Cs^2 per side, not kT/Cs. At ff, 70 C with cap low the sampled term is 121 to 125 uVrms instead of 103, and the total 146 to 153 uVrms against 150, while a bench using kT/Cs would print 132.
     - serious
     - Sampled term computed from Cs, Cp and Cin read from the netlist. Cc at least 4 pF per side, Cin at most 0.30 pF, 1/f noise counted from fclk/64.
     - noise row, and the tests of the noise sum with known capacitances
   * - R3
     - The offset and noise budgets pull the input pair in opposite directions. A 120 um2 pair with Cc of 2 pF gives 149.5 uVrms.
     - serious
     - Both budgets solved together: a weak-inversion pair with Cin at most 0.30 pF and Cc at least 4 pF. Offset storage in track was rejected because its track-phase common mode equals VOCM and raises every passed voltage.
     - noise and held_error_mismatch rows together
   * - R4
     - With VOCM = VDD/2 and VX = 0.6 VDD, S3 passes 0.90 V and S2 0.84 V at 1.4 V. At ss, 1.4 V, 0 C, S3 then needs a gate of 1.83 to 1.93 V against the 1.90 V ceiling, and a three-diode clamp to VSS spreads by about 0.32 V between ss 0 C and ff 70 C.
     - serious
     - VX (about 0.65 V, from a replica of the input pair) and VOCM (0.55 V) are referred to VSS, so no switch passes more than 0.75 V at any supply. The gate-drive window is stated per corner, and the driver is shown at ss 1.1 V 0 C, ss 1.4 V 0 C and ff 1.4 V 70 C before the other blocks are tuned.
     - overstress and sfdr rows, and the bootdrv bench at the three points
   * - R5
     - The block diagram drew S3 from BOTP to OUTN. In hold this is positive feedback (a latch to a rail) or, with the inputs swapped, an output of -vid.
     - serious
     - Diagram redrawn, the OTA sign convention and the top-plate connections stated.
     - function_tt row, and the planted fault that crosses S3
   * - R6
     - The SFDR measurement counted bin 0, and its 4 warm-up cycles were fewer than the start-up allowance. 0.5 mV of DC error caps SFDR at 58 dB with no distortion, and 16 mV of start-up residue in the record does the same.
     - serious
     - Bin 0 excluded, bins scaled to amplitude, 12 warm-up cycles.
     - tests of the SFDR script with a known DC offset and a known harmonic, and the sfdr row
   * - R7
     - With the clock stopped in hold, the boosted gate of S3 droops along its clamp by 90 to 190 mV over the probe window, so the loop is measured in a switch state that never occurs.
     - minor
     - Loop gain measured inside a normal hold phase with the clock running, a no-tone run subtracted, and the bench fails if a boosted gate moves by more than 10 mV in the window.
     - pm_ota and pm_cmfb rows
   * - R8
     - The noise estimate took the loop bandwidth from the stability bench, which runs at other temperatures, and benches share no results.
     - minor
     - The noise command bench runs its own .noise and .ac of the OTA block at the row's temperature.
     - noise row
   * - R9
     - The CI time limits contradicted each other and left out the largest item, the 90 mismatch runs, and the model load per run. On 2 cores that came to about 140 minutes.
     - minor
     - CI budgeted in simulated cycles and runs (about 1500 and 130). The seconds per cycle are measured and kept in the README. The held bench starts from initial conditions and reads an early hold phase.
     - CI run time, recorded in the README
   * - R10
     - When track starts, S4 shorts the outputs and the Miller capacitors kick the first-stage outputs apart. The first stage is not reset, so in hold the kick collapses and couples through the drain-side gate charge of the input pair into the floating top plates, about 1.7 % of the previous held output (6.9 mV after a 0.4 V hold). A mismatch run that starts with equal outputs and reads the first hold misses it.
     - serious
     - Cross-coupled neutralising capacitors (INP to the second first-stage output, INN to the first) cancel the kick, so no extra switch or clock phase is needed. The held bench reads the fifth hold after four at the same vid.
     - review_kick row (a +0.4 V sample after four holds at -0.4 V), held_error and held_error_mismatch rows
   * - R11
     - A diode clamp hung on a boosted gate keeps conducting after the boost edge and discharges the floating gate by 0.4 to 0.5 V over the phase, and by about 100 mV within the stability window. S1 would then sample with almost no overdrive, and the 10 mV gate guard could never pass.
     - serious
     - The clamps act only on the precharge of the boost capacitor in the off phase (top plate held one PMOS drop above VSS, bottom plate lifted to one PMOS drop below VDD), so no clamp conducts from a gate while it is high. The gate level is judged at the end of its phase.
     - review_gate_level_ss, review_gate_level_ff, review_gate_ceiling and review_gate_droop rows, and the gate guard of the stability bench
   * - R12
     - The first driver was a single-ended bootstrapped inverter sequenced by an RC-timed reset pulse and about 34 logic devices, with single-PMOS precharge clamps, not the differential bootstrapped inverter with cascoded diode-connected clamps of the specification. At ss, 1.4 V, 0 C its output PMOS reached 1.921 V gate to source, 29 mV from the limit, and its 40 ns reset pulse was timed by a resistor and a capacitor whose corners the locked corners never cross with the transistors'.
     - serious
     - tatsu_bootdrv is now two cross-coupled halves that precharge each other's boost capacitor from the rail of tatsu_boostrail, with cascoded pull-downs and no RC timing. The comparison below gives both drivers' figures.
     - review_gate_level_ss, review_gate_level_ff, review_gate_ceiling and overstress rows, and the crossed-corner runs in doc/crossed_corners.md
   * - R13
     - The clamp diodes of the first driver end the off phase in a tail, so the boosted level depends on how long the off phase lasted. The stretched hold of the self-test mode leaves G1 and G1E off for up to 1024 clock cycles.
     - serious
     - The precharge and the kick both come from a rail that is defined at DC, so the level no longer depends on the length of the off phase. The first track after 1024 idle cycles differs from a normal one by -4.9 to +4.0 mV on G1.
     - review_idle_level_ss, review_idle_level_ff and review_idle_ceiling rows (bootdrv_long bench)
R14_PLACEHOLDER
   * - R16
     - The output common mode in hold was about 0.61 V at ss, 1.4 V, 0 C against a VOCM of 0.55 V, and the plan allowed VOCM up to 0.65 V, where S3 passes 0.85 V with 0.14 V of overdrive at a 1.66 V gate. VOCM came from a fixed current into one resistor, so it followed the resistor corner and left the window by far at the crossed resistor corners (0.44 to 0.67 V).
     - minor
     - VOCM within 0.50 to 0.60 V at every corner and crossed corner. It is now a resistor divider of an nfet_01v8_lvt diode near its zero-temperature-coefficient point, so only the resistor ratio enters.
     - review_output_cm row, and the held runs in doc/crossed_corners.md
   * - R17
     - The boosted level is k (Vpre + Vkick), because the gate load is discharged every off phase, not Vpre plus a share of the kick. With the level proportional to k the capacitor corners move it by about 6 % at k = 0.77, and a supply-referred kick gives 1.43 V at ff, 1.1 V, 70 C. The first driver read 1.523 V there against the 1.56 V floor.
     - serious
     - Vpre and Vkick both come from one rail set by a stacked diode-connected pair of nfet_01v8_lvt devices, independent of the supply, and the window is checked at five points: ss 1.1 V, ss 1.4 V with high capacitance, ss 1.1 V with low capacitance, ff 1.4 V and ff 1.1 V.
     - review_gate_level_ss (ss at 1.1 and 1.4 V), review_gate_level_ff (ff at 1.1 and 1.4 V) and review_gate_ceiling rows, and the ss_rclow point in doc/crossed_corners.md
R18_PLACEHOLDER
   * - R19
     - Every hazard of the stretched hold is leakage integrated over up to 1.024 ms, and a 16-cycle bench sees a sixty-fourth of it. At 70 C, 67 pA on G2 uses up 0.125 V in 1024 cycles but moves it 2 mV in 16, and 34 pA on CMC uses up 50 mV.
     - serious
     - A short leakage bench at 70 C reads the current of each floating node and checks its drift over 1.024 ms. The 1024-cycle test runs from a make target and its results are recorded.
     - the selftest row of signoff/pending until the self-test mode is built
   * - R20
     - The synthesised logic has several hundred transistors and sits idle in every bench but its own, so simulating it everywhere would multiply the cost per cycle and break the CI budget.
     - serious
     - tatsu wraps tatsu_analog and tatsu_selftest. Only the selftest and startup benches simulate the logic, and the others tie HOLD low with the kit's tie cell.
     - the selftest row of signoff/pending until the self-test mode is built
R21_PLACEHOLDER
   * - R22
     - The self-test figures had no limit rows, so CI would hold the logic's bench and slack to nothing.
     - minor
     - The logic bench, reset test, flow violations and setup and hold slack are locked rows.
     - logic_bench, logic_reset, flow_violations, flow_setup_slack and flow_hold_slack rows, pending until the logic is built
