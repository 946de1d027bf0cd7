Design review
=============

The plan of railfda was reviewed against the specification before design work began, and the plan was fixed for every finding. A second review of the plan added four cases (S1 to S4). A review of the first cut added C1 to C4, and a reviewer who had no part in the new cascode bias read it against the specification and the plan and added B1 to B3. The review of the drawn first stage and of the plan for the other blocks added W1 to W5 and V1 to V4. The reviewers of the change that answered them (bias as currents, the tail replica, the CMFB's slow path) added V5 to V11, and a reviewer of the whole change added X1 to X3. The table keeps each case as we now hold it: the failing case, its severity, the fix or the reason for none, and the test or run that covers it. "CI run" means ``signoff run signoff/railfda.toml``, which runs every bench at the five locked corners (tt, ss_hot, ff_cold, ss_cold and ss_hot_rlow) with the drawn blocks extracted (all five since the output stage and the compensation were drawn). The figures of R5 to R10 come from the runs of 2026-12-24 on the schematic, when those cases were closed; the figures of R1 to D4 come from the CI run of 2026-12-25 with the extracted first stage, before the CMFB and the bias were drawn, unless the row says otherwise, and those of W1 to X3 and E1 from the clean-clone CI run of the same day with all five blocks extracted (2041 s; the last clean-clone run, 1548 s, repeats its figures to 1e-7 dB), unless the row says otherwise. That run repeats the older rows' verdicts. E1 was found while drawing the compensation. The schematic run is the same benches with ``signoff sim ... --schematic`` at the five corners, on the same day. The crossings run is ``make crossings``, recorded in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The 50 ohm source in series with the 2 kohm input resistor makes the gain 1.951, not 2, and one 4 kohm resistor against one 2 kohm drifts apart with temperature.
     - high
     - The reference is twice the differential voltage after the 50 ohm sources. Each 4 kohm arm is two 2 kohm units.
     - Row ``gain_ratio`` holds the ratio printed by the function bench at a DC point to 2 within 0.05 %, both modes, every corner. The worst is 1.9995 (ss_hot_rlow, fast).
   * - R2
     - The SAR switch with its body on VSS stops conducting near a 2.15 V output.
     - high
     - The bench switch sits in an isolated p-well tied to its channel, and the error is read on the plate before the switch opens. The datasheet states that the sampled-error figures need this switch and that a single nfet with its body on VSS fails at ss_cold.
     - The function bench prints the bottom and top codes separately (``bottom_pct``, ``top_pct``) and the switch resistance at a 2.15 V output (``switch_kohm``, 0.49 kohm at tt). Run at every corner in both modes by the CI run.
   * - R3
     - HD3 divided by the loop gain at the fundamental, not at 3f, hides 10 dB of THD at ss_hot.
     - high
     - The output stage's open-loop HD2 and HD3 are each held to -57 dB at 0.5 V peak per side into 6 kohm and 2 pF.
     - The outstage bench and the rows ``outstage_hd2`` and ``outstage_hd3`` (worst -83.7 dB at ss_hot and -71.9 dB at ss_cold). The thd row at every corner (worst -90.2 dB, ss_cold). The model divides each harmonic by the loop gain at its own frequency, and the test ``test_hd3_is_divided_by_the_loop_gain_at_three_times_the_fundamental`` of ``tests/test_model.py`` checks it on a one-pole loop. The model's closed-loop HD3 is within 0.4 dB of the thd row at ss_hot, ss_cold and ss_hot_rlow (doc/model.rst).
   * - R4
     - Folding sources below the tail current let a large step starve one cascode branch.
     - medium
     - Each folding source carries 0.55 mA fast against a 0.42 mA tail at tt, 1.28 times, and at least 1.27 times at every corner and mode (read from the operating point).
     - Rows ``cascode_settle`` and ``cascode_function`` print the lowest PMOS cascode current during the steps, both modes, every corner. The lowest is 1.9 uA (function, ss_cold, low power).
   * - R5
     - A 1 GH and 1 F break at cmc hides the CMFB output pole and overstates pm_cm.
     - medium
     - cmloop uses double injection at cmc. The loop bench compares its 1 GH and 1 F break once with double injection at the input gates.
     - cmloop in the CI run. At tt the double-injection margin is 65.4 deg fast and 65.2 deg low power, and a 10 mV VOCM step implies 68.8 and 71.4 deg from its overshoot. The two agreed within 6.5 deg at every corner, the step always reading higher, until the CMFB gained its slow path (X3). The loop bench reads 66.8 deg by the break and 66.3 deg by double injection at tt, and the two agree within 0.6 deg at every corner.
   * - R6
     - At 125 C with res low the bias current rises 1.5 to 1.8 times and the gain may fall below 80 dB.
     - medium
     - Gain budgeted at 86 dB at that crossing, by channel length.
     - Run once outside CI at ff and ss, 125 C, 3.0 V, res low, both modes: the bias ran 1.5 to 1.6 times its tt current, and the gain was 87.1 dB at worst (ff, both modes). It passes, so no row was added.
   * - R7
     - Doubling Cc in low power has no reason and cuts slew.
     - medium
     - The extra capacitor is 2.3 pF per side on pgate, sized for phase margin at the cold corners. The low-power SAR rate is 500 kS/s with a 1 us track.
     - The low-power function run with the full-scale step on the track edge, every corner (worst 0.0104 %FS at ss_hot), and the loop bench in low power at ff_cold (58.1 deg).
   * - R8
     - The CI time counted too few transients.
     - low
     - Every transient is counted.
     - The CI run on a clean clone took 602 s on 8 cores on 2026-12-25, with the extracted first stage at five corners, the mismatch rows, the model bench, the layout checks and the three planted faults.
   * - R9
     - The output pole was placed from the load alone, and ff_cold shrinks Cc.
     - low
     - ff_cold is the phase-margin corner.
     - The loop bench at ff_cold in both modes, in the CI run: 63.0 deg fast and 58.1 deg low power. The tightest margin is 57.6 deg at ss_cold in low power.
   * - R10
     - Class-AB wells on VDD, the supply bench at a 0 V source common mode, MODE switches in NMOS legs, the sampling instant.
     - low
     - The floating pfets sit in n-wells tied to their sources. The supply bench idles at 1.65 V. MODE only switches pfets in PMOS legs. The error is read before the switch opens.
     - The supply bench in the CI run (3.03 mA fast, 0.69 mA low power at tt). The noise bench reads finite figures in fast mode.
   * - S1
     - With sources idling at the output common mode, a bias that never starts still passes the start-up row.
     - high
     - The start-up bench idles the sources at 1.2 V common mode with 0.2 V differential, and waits for the output common mode at VOCM and the differential output within 1 % of twice the input.
     - The startup row at every corner in both modes (worst 2.21 us, ss_cold, low power).
   * - S2
     - Both outputs start at VSS in the unity-gain loop, and the fixed folding current exceeds what the sinks and the CMFB can remove.
     - high
     - The fixed part of each folding source is 0.64 of its sink current (0.21 against 0.33 mA at tt).
     - The startup bench runs the unity-gain loop from grounded outputs, so the startup row covers it at every corner in both modes.
   * - S3
     - The body diode of the sampling switch discharges the held sample when the output steps during the hold.
     - medium
     - Two series nfets in one p-well tied to their midpoint, each twice as wide, so one junction always blocks.
     - Row ``hold``: the plate droop while the output steps by full scale during the hold (worst 0.039 %FS, ss_hot_rlow, low power).
   * - S4
     - No bench runs the extracted first stage, so wiring at the folding nodes could cost phase margin unseen.
     - high
     - Not built yet: the first stage is not drawn.
     - Closed. The first stage is drawn, and ``signoff/railfda.toml`` puts its extracted netlist into every bench at every corner. ``signoff/railfda_stage1.toml`` checks its DRC, LVS and extraction and holds the locked DC gain row on it. The worst unity-gain margin is 61.9 deg (ff_cold, low power) in the CI run.
   * - C1
     - Cascode bias lines made of I R double their voltage at 125 C with res low: 11.5 dB of gain drop over input common mode and 82.2 dB of gain at ss, 125 C, res low.
     - high
     - pbc and nbc come from Sooch stacks, so each folding source and sink keeps its saturation voltage plus a margin that follows the overdrive. The crossing is the fifth locked corner, ss_hot_rlow.
     - Rows ``fold_margin`` and ``sink_margin`` of the bias bench at every corner, both modes (worst 122 and 102 mV at ss_cold, fast). ``gain_dc`` worst 88.3 dB and ``gain_icmr_drop`` worst 2.21 dB, both at ss_hot_rlow, fast. The planted fault ``tests/faults/pbc_lower_pfet_too_wide.patch`` is caught by ``fold_margin``. The crossings run covers the other crossings.
   * - C2
     - Output common mode 6 mV low at tt and 14.9 mV off at ss_hot_rlow, outside the start-up band.
     - medium
     - A native CMFB pair puts the CMFB tail near 1.0 V, in saturation at every corner and near the Vds of the stage 1 tail, so the two drift alike; the tail is 289 um. Three attempts are in doc/failures.rst.
     - The startup row with its 10 mV band unchanged, at every corner in both modes (worst 2.21 us, ss_cold, low power). The operating point of the schematic reads -7.6 to +6.5 mV at the five corners and four crossings. The start-up bench's case with grounded sources, whose input common mode is 0.55 V, ends +9.6 mV from VOCM at ss_hot_rlow in fast mode with the extracted stage, 0.4 mV inside the band, and +10.8 mV on the schematic, where the row has no figure at that corner. The band holds, but with little room; doc/failures.rst keeps it.
   * - C3
     - Low-power phase margin 0.85 deg above the limit at ss, -40 C, res low, before layout.
     - medium
     - The low-power extra capacitor is 3.2 pF per side instead of 2.3 pF.
     - ``pm_dm`` in the CI run (worst 61.9 deg, ff_cold, low power) and the loop bench at the cold res-low crossing in the crossings run.
   * - C4
     - HD2 cancels only up to matching: -93.5 dB of THD at the worst of 30 seeds against -118 dB with none.
     - low
     - THD and DC gain are project rows over 30 fixed seeds at tt, at the specification's limits.
     - Rows ``thd_mismatch`` (worst -92.5 dB) and ``gain_dc_mismatch`` (worst 98.2 dB, both modes) in the CI run.
   * - B1
     - In low power the Sooch stacks ran at a quarter of their current and halved the margin they set: pm_cm 54.57 deg at ff_cold and pm_dm 54.61 deg at ss, -40 C, 3.0 V, res low, in the reviewer's runs on the schematic.
     - medium
     - The lower pfet of the pbc stack loses its fast part in low power, and the nbc stack keeps its current in both modes.
     - ``pm_cm`` (worst 58.5 deg, ff_cold, low power) and ``pm_dm`` in the CI run; ``fold_margin`` and ``sink_margin`` in low power (at least 146 and 174 mV).
   * - B2
     - The core-density pmirror legs under pbc cascodes left saturation in low power.
     - low
     - As B1, and the cascode of the nbc leg is drawn at the low-power density of the pbc stack.
     - Read once from the operating point of the schematic at the five corners, outside CI: the four legs keep at least 90 mV of Vsd over their saturation voltage (XMxm1, ss_cold, low power). No row holds it.
   * - B3
     - The cascode of the iabn leg was in triode at 3.0 V and 125 C.
     - low
     - The cascode is removed; the iabn legs drain straight into the output-stage stack.
     - The outstage rows and ``thd`` at every corner in the CI run.
   * - D1
     - The ICMR bench let its input common mode follow the outputs, and at 3.0 V in low power it lost its operating point or found the outputs at VDD.
     - medium
     - The DC break closes the differential loop only, and a source sets the input common mode.
     - ``gain_icmr_drop`` and ``gain_icmr_min`` at every corner, every point of the sweep converging.
   * - D2
     - The output-stage bench's reference sine was 90 degrees off the output, so its polarity check decided on a rounding error and failed at ss_hot_rlow.
     - medium
     - The reference takes the AC phase of the stage.
     - ``outstage_hd2`` and ``outstage_hd3`` at every corner; the output sits within 0.01 degree of the reference.
   * - D3
     - In a mismatch draw, the res_high_po units of the gain-of-two network, 1 by 5 um, move the closed-loop ratio by 1 to 3 %, far past the 0.1 %FS of the sampled-error row.
     - medium
     - None in the amplifier: the network belongs to the application. The datasheet's application circuit states that closed-loop gain accuracy is set by the matching of the feedback resistors, and that the system calibrates gain.
     - The function bench in the mismatch draws of the crossings runs (ratio 2.009 to 2.048, sampled error 0.1 to 0.84 %FS, printed and not judged), and a deck of the network alone at ss_cold_rlow, seeds 1 to 4, outside CI (ratio 1.957 to 2.056). doc/crossings.rst has both. No row holds it.
   * - D4
     - Under mismatch the output common mode ends 11 mV (extracted) to 20 mV (schematic) below VOCM in the start-up bench, outside its 10 mV band.
     - low
     - None yet. The output swing is 0.5 V per side about 1.65 V, so 20 mV of common mode costs no headroom, and the SAR input takes it. The CMFB pair and folding sources set it.
     - The start-up bench in the mismatch draws of the crossings runs, printed and not judged. The startup row holds the band without mismatch. No row holds it under mismatch.
   * - W1
     - The start-up bench's grounded-source case (input common mode 0.55 V) ended 9.6 mV above VOCM at ss_hot_rlow in fast mode, 0.4 mV inside the start-up band. A bench of the settled output common mode read -18.0 to +4.0 mV at tt over input common mode 0.6 to 2.6 V, because the stage 1 tail follows its Vds.
     - high
     - A tenth of the pair and the tail feeds the pb diode, so the fixed folding sources carry half the tail current whatever the input common mode. The CMFB tail and its local diode sit under nbc cascodes, at one Vds. The CMFB's load diodes sit in the steered sources' island. A slow integrating path in the CMFB divides what ratio error is left (V5).
     - Rows ``ocm`` (within 5 mV at every corner, both modes, 3.0 and 3.6 V, input common mode 0.6, 1.65 and 2.6 V, VOCM 1.5, 1.65 and 1.8 V) and ``ocm_mismatch`` (within 10 mV at every one of 30 seeds at tt). CI run: worst 0.10 mV (ss_hot_rlow, fast, 3.0 V) and worst 3.27 mV (fast, seed 13). The crossings run: see doc/crossings.rst.
   * - W2
     - The class-AB stacks copied the output nfet from 5 um fingers against 10 um and the output pfet from 12.2 um fingers against 15 um.
     - medium
     - The output pfet is 32 fingers of 12 um and its replica two of them. The nfet replica is one of the output nfet's 10 um fingers. The floating devices' replicas were whole fingers already.
     - The supply and output-stage rows at every corner in the CI run (3.39 and 0.770 mA at tt; open-loop HD3 worst -71.0 dB at ss_cold).
   * - W3
     - ``make crossings`` exited non-zero on the supply-current rows, which the specification states at tt alone.
     - low
     - The supply bench runs apart at the crossings and its verdict is not used, and the table script fails on a missed or empty cell. The benches without a mismatch row run at the crossings without draws, because the gain-of-two network's own draw moved their targets.
     - ``make crossings`` exits 0 (doc/crossings.rst). ``tests/test_crossings_table.py`` covers the read and the exit status.
   * - W4
     - After PD the supply current took about 200 us to settle (400 nA at 2 us, 34 nA at 20 us, 1.8 nA at 200 us), with the node that held the charge not traced.
     - low
     - Traced (doc/failures.rst): the free plates of the low-power capacitors, which jump with the outputs when PD is asserted, were recharged from vhold, and only the subthreshold replica diode fed vhold. A pfet on pdb (XMpsv) now holds vhold at VDD in power-down.
     - A 200 us run of the power-down bench's circuit outside CI, all five blocks extracted, tt: 2.3 uA at 1 us after PD, 4.6 nA at 19 us, 1.0 nA at 199 us, against 466, 38 and 2.4 nA before; the figures are in the datasheet. Row ``powerdown_amplifier`` holds the settled current in the CI run.
   * - W5
     - A 30 mV sine on VDD in the function bench at tt raised the sampled error to 0.03 to 0.15 %FS in fast mode and 0.19 to 0.32 %FS in low power for ripple between 20 and 200 MHz, in proportion to the code.
     - medium
     - The path was found by probing (doc/failures.rst): above the CMFB's crossover the output common mode follows the output pfets' sources, and the two SAR switches, unequal at the top code, turn it into a plate difference; in low power the class-AB split under load moves the halves apart by itself. The repair is left to later work.
     - The datasheet's ripple bench (``make datasheet``, ``benches/ripple.sp``), VDD and VSS apart, both modes, tt, all five blocks extracted: at 30 mV peak the sampled error reaches 0.33 %FS from VDD and 0.37 %FS from VSS in fast mode (100 to 300 MHz), and 0.41 and 0.53 %FS in low power (50 MHz); under 0.006 %FS at 1 MHz. The case stays open.
   * - V1
     - Mirror references in islands of other lengths than their mirrors: a review run on the first stage as drawn read +15 % for the tail and +20 % for the sinks against the nb diode, and -30 % for the fixed folding sources against the pb diode.
     - high
     - Every mirror's reference sits in its mirror's island, with two dummy fingers at each end, at the place where the mean length-of-diffusion term of its fingers equals that of its mirror's (the layout module's ``balance`` and ``balance_units``). Where the sources differ, as in the bias legs and the CMFB's slow load, the devices sit in islands of identical geometry. Each layout script writes the sa and sb of every finger.
     - The command bench ``stress`` and its row ``stress`` (within 0.5 %, both modes' currents, every corner). CI run: worst -0.31 % (CMFB tail against its nb diode, ff_cold, low power). The bench also prints the other pairs (worst -0.62 %, the CMFB slow pair tail in low power) and the threshold that stress moves between each Sooch stack device and the cascodes it biases, up to 12.4 mV (the nbc stack against the nb diodes' cascodes), which the fold and sink margins (119 mV and 104 mV at worst) absorb.
   * - V2
     - The CMFB tail mirrored the bias cell's nb diode through a shared VSS, where 1 mV of drop moved the output common mode by 5.5 mV.
     - high
     - The bias sends currents (nbs, nbf, pbs) to local cascoded diodes in stage 1 and the CMFB. The cascode lines stay voltages. PD pulls the current lines to their rails in the bias.
     - The ``ocm`` rows and the crossings run. The blocks meet only in the top netlist, so every run still has ideal rails between them, and no top cell is drawn yet.
   * - V3
     - More loop gain alone could not close the common-mode error: a wider pair had cost 12 deg of common-mode margin.
     - high
     - The causes are removed (W1), and the slow path adds about 40 dB of DC gain below 1 MHz while the error pair keeps the crossover.
     - ``ocm_mismatch`` and ``pm_cm`` in the CI run (worst 3.27 mV (fast, seed 13); common-mode margin at least 62.0 deg, ff_cold, low power).
   * - V4
     - Drawing stage 1 moved the common-mode margin and not its own locked row, the DC gain.
     - medium
     - The CMFB's configuration holds the common-mode margin on the drawn CMFB, and the bias's holds the PSRR from VDD over 30 seeds on the drawn bias. The output stage and compensation configurations hold the unity-gain margin on their drawn blocks.
     - ``signoff/railfda_cmfb.toml`` (63.8 deg at ff_cold in low power), ``signoff/railfda_bias.toml`` (69.3 dB at the worst of 30 seeds), ``signoff/railfda_outstage.toml`` (65.0 deg at ff_cold in fast mode) and ``signoff/railfda_comp.toml`` (66.3 deg at ff_cold in low power) in CI.
   * - V5
     - With the replica and the cascoded CMFB tail, the reviewer of the change read 13.5 mV of sigma over 30 seeds at tt in fast mode, worst 34.6 mV, against a 10 mV target: 1 % of ratio error in a 240 uA path moves the output common mode by about 4 mV, and each new local reference adds about 1.5 % of current sigma.
     - high
     - The CMFB's slow path (doc/failures.rst has its five versions).
     - ``ocm_mismatch`` in the CI run (worst 3.27 mV (fast, seed 13)). Outside CI, 30 seeds at ff, 125 C, 3.0 V, res low on the schematic: 1.26 mV of sigma, worst 3.6 mV.
   * - V6
     - The output common-mode bench was judged by no row.
     - low
     - Rows ``ocm`` and ``ocm_mismatch``.
     - Those rows in the CI run.
   * - V7
     - The first slow path could not lower its output below its input common mode: in low power 9 of 30 seeds ended outside 10 mV (worst -16.6 mV).
     - high
     - The slow path pushes current into the cmc diode through a pfet twice its load, and settles with its output near the load's diode.
     - ``ocm_mismatch`` in both modes.
   * - V8
     - Power-down drew 226 uA: the integrator was clamped to VSS and the native slow pair conducted into it.
     - high
     - The integrator is tied to the load's diode in power-down, and the slow pair is g5v0d10v5.
     - Row ``powerdown_amplifier`` (whole amplifier, PD high): at most 0.013 uA (ss_hot_rlow) in the CI run.
   * - V9
     - The first slow path's injection was set by a voltage and did not follow the bias: at ss, 125 C, 3.0 V, res low the output common mode ended 13.4 mV off and start-up failed there.
     - high
     - The injection pfet is a mirror of the slow path's load, so its range follows the bias current. The ``ocm`` rows run at 3.0 and 3.6 V and VOCM 1.5 to 1.8 V.
     - ``ocm`` in the CI run, and the crossings run.
   * - V10
     - The first slow path's drain voltages differed by up to 1 V, which left up to 5 mV of built-in offset (4.96 mV at ff_hot_rlow).
     - medium
     - The integrator settles with its output near the load's diode.
     - ``ocm`` in the CI run and the crossings run (see doc/crossings.rst).
   * - V11
     - The power-down row covered the bias cell alone, a value of 6.7e-05 uA read as a missing unit prefix, and the output common-mode rows ran only at each corner's own supply and VOCM 1.65 V.
     - low
     - Row ``powerdown_amplifier``, ``as_printed`` on the bias bench, and the ``ocm`` rows widened as in V9.
     - Those rows in the CI run.
   * - X1
     - At 125 C on a 3.0 V supply the slow path's load took 2.0 V of Vsg and its gain fell from about 540 to about 15, so at ff_hot_rlow 8 of 30 seeds ended outside 10 mV (worst -14.4 mV).
     - medium
     - The load is four times wider. The native clamps that came with it broke the loop bench's operating point and were dropped, and the load's degeneration keeps start-up within its row.
     - Outside CI, 30 seeds at ff_hot_rlow on the schematic: 1.26 mV of sigma, worst 3.6 mV. No row holds mismatch away from tt, as the specification asks for mismatch runs at tt.
   * - X2
     - The stress bench ran every pair at its fast-mode current. At low-power currents the steered sources read +0.502 % against the cmc diode at ff_cold.
     - low
     - The bench runs each pair at both modes' currents, and the cmc diode's units sit in pairs at mirrored places in the steered island, which samples its stress more finely.
     - Row ``stress``, both modes (-0.31 % (CMFB tail against its nb diode, ff_cold, low power)).
   * - X3
     - The slow path's crossover near 1 to 2 MHz let a 10 mV VOCM step overshoot 17 % at ff_cold in fast mode, more than the double-injection margin implies.
     - low
     - The degenerated slow path lowers the crossover. A lower one again costs start-up time (7.4 us with half the slow pair's gm, 9.0 us with twice XCi, both without degeneration), so it stays.
     - cmloop in the CI run: the step overshoots up to 17.0 % at ff_cold in fast mode on the extracted blocks (13.7 % in the schematic run), while double injection reads 62.0 deg or more. The step no longer reads higher than double injection at every corner, as R5 once found.
   * - E1
     - Magic's extraction adds the coupling of each MIM capacitor's met4 top plate to its met3 bottom plate across the capm area, in parallel with the capacitor (121 fF beside each 2.74 pF Miller capacitor, 138 fF beside each 3.2 pF low-power capacitor), where the capm dielectric is already the capacitor. The extracted Miller capacitance is 4.4 % high.
     - low
     - None in the design. The extracted unity-gain bandwidth reads a few percent low, on the safe side of its row, and the phase margin a few tenths of a degree high against at least 9.0 deg to spare. The datasheet states it.
     - The compensation's configuration in the CI run, and the loop bench at tt with the compensation extracted and as schematic (69.07 against 68.64 deg, 77.4 against 80.6 MHz in fast mode).
