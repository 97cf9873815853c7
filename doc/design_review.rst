Design review
=============

The plan was reviewed before design work began by reading and calculation, without simulation. Each finding below states the case that fails, its severity, the change made to the plan and the bench or run that covers it. Findings R10 and R11 came from a second reading of the plan, R12 to R22 from a review of the first cut, R23 to R27 from simulations of the extracted core, R28 from the characterisation of the real-number model, R29 to R31, R36 to R41 and R45 from a third review after the drawn core and the model, R46 to R51 from the self-test mode, and R52 from the conditions of use. R10 was reproduced in a block simulation (6.9 mV at tt) before its fix. R11 was designed out from the start, so the failing gate clamp was not simulated, and the bootdrv bench measures the droop of the driver that was built.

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
     - function_tt row, and the planted fault that takes the top plates to the OTA inputs uncrossed (the slip of this sign convention at the top level, now that the core is drawn), and LVS of the drawn core for the S3 connections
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
     - The clamps act only on the precharge of the boost capacitor in the off phase, so no clamp conducts from a gate while it is high. In the first driver the top plate was held one PMOS drop above VSS and the bottom plate lifted to one PMOS drop below VDD. In the differential driver each top plate is precharged from the rail through a switch gated by the other half's output, which is low while this half's gate is high. The gate level is judged at the end of its phase.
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
     - review_idle_level_ss, review_idle_level_ff and review_idle_ceiling rows (bootdrv_long bench), and selftest_g1_change on the whole IP after a stretched hold
   * - R14
     - The input pair of 121 um2 has 0.63 pF of input capacitance, not 0.30 pF, and beta falls to 0.55 at ff with low capacitance. The noise estimate was 163 to 190 uVrms against 150, with 137 uVrms sampled and 132 uVrms from the OTA at ff.
     - serious
     - Noise budget recomputed with the measured Cin. Miller capacitors raised from 4 to 10 pF and each output node to 5 pF with the ADC load. The OTA term at ff fell from 132 to 98 uVrms, and the estimate to 155, 144 and 169 uVrms at tt, ss and ff. The row stays unmet after five recorded attempts, because the sampled term alone is 137.5 uVrms at ff and leaves 61 uVrms for the OTA.
     - noise row, pending with its best figure; doc/notes/ota-noise-mismatch-attempts.md
   * - R15
     - The mismatch row passed by its draw. Over 100 seeds at ss, 1.1 V, 0 C the output sigma was 1.2 mV, and the worst of three disjoint sets of 30 seeds was 3.85, 3.97 and 4.26 mV. Reordering the netlist had moved the CI's worst from 2.95 to 3.85 mV.
     - serious
     - Output sigma budgeted at 1.05 mV over 100 seeds, and the loads' share of the input offset cut. The margin that was won came mostly from removing a mean error of -1.6 mV, which the larger Miller capacitors had caused through the track-phase kick, by resizing the neutralising capacitors. Over 100 seeds the sigma is 1.33 to 1.44 mV and still misses the 1.05 mV budget, but every seed of the row lies below 3.38 mV.
     - held_error_mismatch row, and the mean and sigma over 100 seeds in the README
   * - R16
     - The output common mode in hold was about 0.61 V at ss, 1.4 V, 0 C against a VOCM of 0.55 V, and the plan allowed VOCM up to 0.65 V, where S3 passes 0.85 V with 0.14 V of overdrive at a 1.66 V gate. VOCM came from a fixed current into one resistor, so it followed the resistor corner and left the window by far at the crossed resistor corners (0.44 to 0.67 V).
     - minor
     - VOCM within 0.50 to 0.60 V at every corner and crossed corner. It is now a resistor divider of an nfet_01v8_lvt diode near its zero-temperature-coefficient point, so only the resistor ratio enters.
     - review_output_cm and review_cm_error rows, and the held runs in doc/crossed_corners.md
   * - R17
     - The boosted level is k (Vpre + Vkick), because the gate load is discharged every off phase, not Vpre plus a share of the kick. With the level proportional to k the capacitor corners move it by about 6 % at k = 0.77, and a supply-referred kick gives 1.43 V at ff, 1.1 V, 70 C. The first driver read 1.523 V there against the 1.56 V floor.
     - serious
     - Vpre and Vkick both come from one rail set by a stacked diode-connected pair of nfet_01v8_lvt devices, independent of the supply, and the window is checked at five points: ss 1.1 V, ss 1.4 V with high capacitance, ss 1.1 V with low capacitance, ff 1.4 V and ff 1.1 V.
     - review_gate_level_ss (ss at 1.1 and 1.4 V), review_gate_level_ff (ff at 1.1 and 1.4 V) and review_gate_ceiling rows, and the ss_rclow point in doc/crossed_corners.md
   * - R18
     - The offset budget left 2.7 sigma, and a smaller pair raises the output sigma even after beta improves. With an 80 um2 pair the output sigma is 1.22 mV with the loads, and all 30 seeds stay inside 3.3 mV with a probability of 0.82.
     - serious
     - Budget re-split to 3.65 mV of offset at 3.5 sigma, 72 dB of gain, 0.15 mV of pedestal and 0.05 mV of settling. The pair was kept at 121 um2, because a sweep from 121 to 250 um2 gave an output sigma flat within 2 % while the noise rose by 23 uVrms. The kit's pfet_01v8_lvt has a mismatch coefficient of about 10.9 mV um, not the 5.9 mV um of pfet_01v8 that the loads' budget assumed, so the loads were enlarged from 71 to 161 um2 as far as the common-mode loop allowed.
     - held_error_mismatch row; doc/notes/ota-pair-area-sweep.md
   * - R19
     - Every hazard of the stretched hold is leakage integrated over up to 1.024 ms, and a 16-cycle bench sees a sixty-fourth of it. At 70 C, 67 pA on G2 uses up 0.125 V in 1024 cycles but moves it 2 mV in 16, and 34 pA on CMC uses up 50 mV.
     - serious
     - The leakage bench holds tatsu_analog in a stretched hold at 70 C with the clock stopped, which the clock generator's input gate makes equal to a running one, and reads each floating node's drift over 1.024 ms directly, where the plan read its current. At every corner G2 and the dummy outputs move by at most 9.5 mV against 0.1 V, CMC and the top plates by well under their 20 mV and 1 mV, and the held output by under a microvolt. The 1024-cycle test on transistors runs from make selftest-long, and doc/selftest_long.md records it.
     - leakage_g2, leakage_dummy, leakage_cmc, leakage_top, leakage_plate and leakage_output rows; make selftest-long
   * - R20
     - The synthesised logic has several hundred transistors and sits idle in every bench but its own, so simulating it everywhere would multiply the cost per cycle and break the CI budget.
     - serious
     - tatsu wraps tatsu_analog and tatsu_selftest. Only the selftest and startup benches simulate the logic, as the synthesised netlist on the kit's transistor-level cells, and the others tie HOLD low with the kit's tie cell. The logic turned out to cost about six times the analog circuit per simulated cycle (R48).
     - selftest_record, selftest_no_track, selftest_droop, selftest_g1_change, selftest_recovery and startup rows; CI time in the README
   * - R21
     - The OTA noise terms used a beta of 0.70, which holds at ss and not at ff with low capacitance, where beta is 0.58 to 0.65 and the OTA terms grow by 10 to 20 %.
     - minor
     - Noise budget recomputed at ff with low capacitance. The noise bench reads Cs, Cp and Cin of the corner from the netlist.
     - noise row at ff
   * - R22
     - The self-test figures had no limit rows, so CI would hold the logic's bench and slack to nothing.
     - minor
     - The logic bench, reset test, flow violations and setup and hold slack are locked rows. The droop test's figures are rows of the project's own on the selftest and leakage benches.
     - logic_bench, logic_reset, flow_violations, flow_setup_slack and flow_hold_slack rows
   * - R23
     - With the extracted wiring the boosted levels fall, and each half's precharge switch (W 2), gated by the other half's lower level with its source near 0.88 V, stops 54 mV short of the rail at ss, 1.1 V, 0 C. The two halves' losses feed each other, and the core bench read 1.615 V against the 1.66 V floor.
     - serious
     - Precharge switches 4 um wide (doc/notes/layout-extracted-precharge.md).
     - core_gate_level row of signoff/tatsu_core.toml, review_gate_level_ss row
   * - R24
     - The rail recovers from each edge with a time constant of about 100 ns, so on the extracted core G2 moves by up to 12.4 mV in the stability window and the loop margins cannot be read.
     - serious
     - Rail fed with 60 uA from a 10 uA reference, shunt devices 7 um wide (doc/notes/layout-rail-recovery.md).
     - pm_ota and pm_cmfb rows through the stability bench's 10 mV gate guard, review_gate_droop row
   * - R25
     - The overstress scan counted the extracted wiring capacitances as devices, and one between two drivers' plates read 2.117 V.
     - minor
     - Plain capacitors are wiring and are skipped; kit capacitors are still scanned (doc/notes/overstress-wiring-capacitance.md).
     - overstress row, overstress-wiring test
   * - R26
     - The drawn wiring of the drivers' delay nodes stretches the kick delay at ss, 1.1 V, 0 C from about 4 to 18 ns, the non-overlap of G1 and G2 to 23.8 ns and the hold window down to 466 ns.
     - moderate
     - Delay pfet and kick-gate pull-down 0.84 um wide. The non-overlap is 18.6 ns, still over the plan's 15 ns, and the hold window 472 ns (doc/notes/layout-driver-delay-wiring.md).
     - bootdrv bench (hold_ns, nonoverlap_min_ns), nonoverlap_ss and hold_window rows of the crossed configuration, open in signoff/pending
   * - R27
     - The drawn wiring lowers k, so the capacitor corner spreads the boosted level over 244 mV, wider than the 240 mV window: 1.649 V at ss with low capacitance, 1.1 V, and 1.893 V at ff with high capacitance, 1.4 V.
     - moderate
     - Not fixed. The rail rises by 40 to 52 mV from 1.1 to 1.4 V, most of the spread, so a rail that holds its level over the supply is the fix. Larger boost capacitors would take only about 9 mV off (doc/notes/layout-crossed-window.md).
     - gate_level_ss row of the crossed configuration, open in signoff/pending
   * - R28
     - The plan's model takes the pedestal as a function of the sample alone. The first stage of the OTA is not reset in track and keeps about 0.8 times the previous held output when S4 closes, so each held sample carries up to 1 mV of the previous one, which makes most of the HD3 at 31/64 fclk. A model without it reads about 86 dB at ss against 69.1 dB on the transistors.
     - moderate
     - The pedestal is a grid against the sample and the previous held output, measured with a de Bruijn sequence of seven DC levels on the whole circuit, and the model keeps the previous output as a state. A part of the error that depends on the input moving in track is not modelled (doc/notes/model-hold-memory.md).
     - model and model_sfdr benches, model_agreement row. With S5 (R29) the first stage holds no memory, and the row is met at every corner
   * - R29
     - The OTA's first stage is not reset in track, so each hold starts from the state that the previous hold left. At ff a full-scale sample read 2 mV off after a hold of the same sign and 3.3 mV after one of the opposite sign, and at ss the held value less the sampled charge carried 134 uV of HD3, which set the SFDR (69.1 dB) and the model's miss.
     - serious
     - S5 (M17, 4/0.15 um) shorts X1 and X2 in track and opens with S1 after S2, on GR, a boosted copy of P1 from a fourth differential driver inside tatsu_ota, padded to the load of G1. X1 - X2 reads 9 uV at the sample after a full-scale hold of the opposite sign at every corner (memory bench). The neutralising capacitors stay, because the input capacitance rises without them (doc/notes/ota-neutralisation-kept.md).
     - memory bench with the review_memory and review_reset rows at every corner, review_kick, sfdr, model_agreement; make memory-staircase at ss; fault s5_across_outputs
   * - R30
     - The first-stage loads were pfet_01v8_lvt devices of 161 um2 at gm_load/gm_in of 0.39, about 31 % of the offset variance.
     - serious
     - Each load is split. The fixed part (M3, M4, 240/8 um, 1920 um2) runs on its own bias PL and carries about three quarters of the current, and the controlled part (M9, M10, 16/1.8 um) on VCTL carries the rest. The input pair alone gives an output sigma of about 1.13 mV at ss, so the plan's 1.05 mV is not reached with this pair (doc/notes/selftest-mismatch-redraw.md).
     - held_error_mismatch row; over 100 seeds at ss the output sigma is 1.15 mV at each vid, against 1.18 to 1.26 mV before (`signoff sim signoff/tatsu.toml held --corner ss --samples 100` on the design of commit 0cdec62, extracted core)
   * - R31
     - The common-mode amplifier's tail M16 sat in triode at ss and ff (Vds 44 mV against a Vdsat of 59 mV at ss).
     - serious
     - The second stage (M5, M6, 45.6/2 um) lifts X1 and X2 to 0.64 V at ss, and the tail carries about 40 uA instead of 47 (doc/notes/ota-second-stage-level.md).
     - review_m16_margin row from the held bench at every locked corner, and the m16_margin row of the crossed configuration
   * - R36
     - A look-up outside one of the model's tables had been turned into a warning, so a figure from an extrapolated table could pass.
     - minor
     - It is an error that stops the model again, with the table and the value in its message (doc/notes/model-table-range.md).
     - tests/model_test.tcl
   * - R37
     - The noise row is out of reach for this architecture: the sampled term is 138.4 uVrms at ff and the input pair alone adds 58 uVrms.
     - serious
     - Marked out of reach in the locked limits. The row stays in signoff/pending with its best figure, and the OTA's changes above must not raise it. The OTA term fell from 98 to 89 uVrms, because the output capacitors are 7.2 pF and the second stage has more phase margin.
     - noise row, pending
   * - R38
     - Extraction puts 46.8 fF between each top plate and its own bottom plate, counted in neither Cs nor Cp.
     - minor
     - 45.7 fF of it is the MIM device counted twice by the extraction deck's plane order, and 1.08 fF is wiring, which the noise sum counts as hold capacitance (doc/notes/noise-plate-overlap.md).
     - noise bench (plate_ff), tests/noise_test.tcl
   * - R39
     - Regular-threshold pfet_01v8 loads cannot be biased from 1.1 V: their threshold is about 1.1 V at ss, 0 C.
     - serious
     - The loads stay pfet_01v8_lvt, with the fixed part long and large for matching.
     - review_m16_margin and the OTA hold deck's operating point (benches/ota_hold.sp)
   * - R40
     - Loads large enough for matching pull the pole at VCTL into the common-mode loop's crossover.
     - serious
     - Only the controlled quarter is on VCTL, M11 carries most of M15's current past M12, so M12 is mirrored five times into the controlled loads, and the controlled loads are 1.8 um long. A first cut with fixed loads on PBIAS latched the first stage at power-up, so the fixed loads have a bias of their own, which a detector pulls to the supply when VCTL leaves its range (doc/notes/ota-cm-loop-split.md, doc/notes/ota-split-load-latch.md).
     - pm_cmfb row, startup row
   * - R41
     - S5 on G1 would lower the level of G1 by 41 to 52 mV, below the floor at ss with low capacitance.
     - serious
     - S5 has its own driver (GR), and the core keeps its load and its ports.
     - review_gate_level_ss and review_gate_level_ff rows, overstress row
   * - R45
     - A saturated common-mode tail and the rail's amplifier add supply current.
     - minor
     - The tail carries about 40 uA, and the output sources 80 uA each. The rail's amplifier is not built yet.
     - supply_current row at tt
   * - R46
     - The clock generator's hold phase net was labelled hold, and SPICE names are not case-sensitive, so the new HOLD port and the hold phase were one net. The tie cell that holds HOLD low in every analog bench would have held P2 low for good.
     - serious
     - The internal net is hold_phase (doc/notes/clkgen-hold-net-name.md). Found in the first netlist, before any simulation.
     - function_tt and every whole-circuit row
   * - R47
     - The synthesised logic counts wrongly under trapezoidal integration at a 5 or 20 ns step bound: a counter bit was set where only the low four bits change, and HOLD never fell.
     - serious
     - Every deck runs with gear, which the project's [spice] options already set, and the netlist counts correctly at 20 and 100 ns bounds (doc/notes/flow-trapezoidal-flops.md).
     - selftest_record row
   * - R48
     - The synthesised logic (79 cells, 960 transistors) costs about six times as much per simulated cycle as the analog circuit. At the benches' former 1 ns bound the selftest bench took 294 s a corner and the startup bench 462 s.
     - moderate
     - Every transient deck solves with KLU, and the held-sample decks leave the step to the error control at reltol 1e-4 (R49). In the clean-clone CI run of commit 8be7d14, on a fully loaded machine, the selftest bench then took about 140 s a corner and the startup bench about 360 s, and the whole CI 83 minutes of CPU time.
     - CI time in the README
   * - R49
     - Held samples were not converged at ngspice's default reltol of 1e-3 under the 1 ns bound. A held sample carried 0.1 to 0.2 mV of integration error, the SFDR at tt read 74.4 dB where converged runs read 79.4 dB, and the answer moved by 0.3 dB between two linear solvers.
     - serious
     - Every held-sample deck and the leakage bench run at reltol 1e-4 with a 10 ns step bound, which lies within 4 uV of runs at 1e-5 (doc/notes/bench-reltol.md). With converged figures the model misses the transistors at tt too (74.0 against 79.4 dB).
     - every row of those benches, rerun in CI; model_agreement, open in signoff/pending
   * - R50
     - ngspice's default gmin of 1e-12 S across every junction leaked more than the devices at 70 C, so the leakage bench first read 2.62 mV of drift on the top plates at ff against a 1 mV margin.
     - minor
     - The leakage bench sets gmin to 1e-15 S (doc/notes/selftest-leakage-gmin.md).
     - leakage rows
   * - R51
     - The HOLD gate's four devices come ahead of the core and the OTA in the netlist, so every seed of the mismatch row drew new mismatch. Seed 18 then reads 4.22 mV at ss, vid 0.4 V, a 3.4 sigma draw of the input pair alone, whose output sigma of about 1.13 mV at ss is above the plan's 1.05 mV for the whole OTA.
     - serious
     - Not fixed. Matching the loads by design with the common-mode control moved to the tail left seed 18 at 4.24 mV and halved the common-mode loop's gain, and the pair's area gives no margin because the feedback factor falls with it. No netlist order was chosen for its result (doc/notes/selftest-mismatch-redraw.md).
     - held_error_mismatch row, open in signoff/pending. With the split loads of R30 seed 18 still reads 4.17 mV at ss, vid -0.4 V, and is the worst of 100 seeds
   * - R52
     - Without RESETN low at power-up HOLD can stay high. At ss, 1.4 V, 70 C the extracted core's boost plates exceed 1.95 V just above 10 uA of IBIAS.
     - serious
     - Stated as conditions of use.
     - no bench

Driver comparison
-----------------

The table compares the first driver with the differential bootstrapped inverter that replaced it (R12, R13, R17). Each level is the lowest gate level at the end of a phase and the highest level with the overshoot of an edge, from the bootdrv bench on the schematic (`signoff sim signoff/tatsu.toml bootdrv`, and the crossed configuration for ss with low capacitance). The margin is taken against the 1.66 V floor at ss, the 1.56 V floor at ff or the 1.90 V ceiling, whichever is nearest. The first driver's figures come from the same benches run on the cells of the first cut. Overstress comes from the overstress bench at 1.4 V.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Point or quantity
     - First driver
     - Differential driver
   * - ss, 1.1 V, 0 C
     - 1.740 to 1.762 V, 80 mV above the floor
     - 1.720 to 1.760 V, 60 mV above the floor
   * - ss, 1.4 V, 0 C, high capacitance
     - 1.864 to 1.881 V, 19 mV below the ceiling
     - 1.781 to 1.827 V, 73 mV below the ceiling
   * - ss, 1.1 V, 0 C, low capacitance
     - 1.673 to 1.710 V, 13 mV above the floor
     - 1.692 to 1.732 V, 32 mV above the floor
   * - ff, 1.4 V, 70 C
     - 1.577 to 1.595 V, 17 mV above the floor
     - 1.779 to 1.837 V, 63 mV below the ceiling
   * - ff, 1.1 V, 70 C
     - 1.523 V, 37 mV below the floor (missed)
     - 1.702 to 1.754 V, 142 mV above the floor
   * - first track after 1024 idle cycles
     - not simulated
     - within 5 mV of a normal track phase on G1 at ss, tt and ff, both supply ends
   * - overstress at 1.4 V (ss, ff, tt)
     - 1.921, 1.724 and 1.791 V, 29 mV below the limit (output PMOS gate to source of the G1E driver)
     - 1.862, 1.831 and 1.820 V, 88 mV below the limit (output PMOS drain to gate of the G2 driver)
   * - devices per driver
     - 43 MOSFETs, 3 MIM capacitors and 1 resistor
     - 24 MOSFETs and 2 MIM capacitors, with a shared rail cell of 5 instances, 3 dummy loads and 2 gate pads in the core
   * - boost capacitance
     - 1 pF per driver, plus 0.2 pF of delay and 0.13 pF of pad
     - 2 x 0.70 pF per driver, plus 8.2 pF of rail decoupling shared by the three drivers
   * - area estimate (MIM area, MOS W (L + 0.58 um), resistor W L)
     - 769 um2 per driver, 2,306 um2 for three
     - 731 um2 per driver, 2,192 um2 for three, 4,780 um2 for the rail and 91 um2 for dummies and pads, 7,062 um2 in all
   * - supply current in the bootdrv bench at tt
     - 5.6 uA
     - 68 uA, of which the rail takes 60 uA

The differential driver closes the window at every point with at least 32 mV to spare and keeps every device 88 mV under the overstress limit. It costs three times the area, most of it the rail's decoupling capacitor, and 62 uA more supply current. The rail is a shunt clamp that must carry more current than the drivers draw from it, and its decoupling must hold it through each edge, because the bottom plates stay on the rail for the whole phase. For the same reason G2 now follows the rail's recovery after an edge and moves by up to 5.2 mV from 150 to 450 ns of hold, against 0.3 mV before and a 10 mV limit.

The plan asked for a rail set by a stack of switch replicas. Two separately diode-connected nfet_01v8_lvt devices spread by 0.17 to 0.19 V from ss at 0 C to ff at 70 C, about three times the spread of the window's floor, so the rail is one composite diode of two stacked devices with both gates on the top drain, run near its zero temperature coefficient point (doc/notes/bootdrv-rail-diode-spread.md).
