Failure notes
=============

Design and bench failures met while building the first cut and while closing its corners, with their cause and fix. Figures up to the section on the cascode bias are from the schematic; from there on they come from runs with the extracted first stage and the other blocks as schematics, unless a note says otherwise.

Common-mode loop at 39 degrees
------------------------------

With a plain pfet diode as the CMFB load, cmloop read 39 deg at tt by double injection. The cmc node drives about 1.5 pF of steered folding-source gates from the diode's 1/gm, a pole near 48 MHz, and the sense network adds its own lag. We raised the diode current, cut the steered sources to L 0.8 um, lowered the gm of the CMFB pair (W 8 um, L 0.5 um) and cascoded the diodes. cmloop now reads 65 deg at tt and at least 59.7 deg at every corner.

Output common mode 18 mV high
-----------------------------

The cmc diode worked at 1.2 V of Vsd while the steered sources it mirrors sit at 0.4 V, so channel-length modulation broke the ratio and the CMFB settled with its pair unbalanced. The diodes now sit under cascodes on pbc, at the Vsd of the folding sources.

Output common mode 16 mV high with the real bias
------------------------------------------------

With the constant-gm bias in place of the bench currents, the CMFB pair split 109 against 98 uA. Its tail was smaller than twice the diode current that balance needs. The tail was widened to match, and the error is under 7 mV at every corner and mode, inside the 10 mV of the startup row.

Low-power phase margin of 55.1 degrees
--------------------------------------

With a 1.35 pF extra capacitor per side, the low-power loop had 55.1 deg at ss_cold, 0.1 deg above the limit. The output stage current falls with the cold bias while gm1 holds, which moves the output pole towards the unity-gain frequency. The extra capacitor is now 2.3 pF, and the low-power function run still settles with margin (0.0104 %FS at ss_hot).

Folding sources at 1.21 times the tail
--------------------------------------

The tail runs at 1.2 V of Vds against the 0.34 V of the nb diode, so it carried 0.42 mA instead of 0.40 mA, and the folding sources carried 1.21 times the tail against the 1.25 the design needs. The NMOS sinks were widened from 376 to 416 um, which raises the folding current through the steered part, and the CMFB tail was widened with them. The ratio is now at least 1.27 at every corner and mode.

Unity-gain start-up bench latched
---------------------------------

The start-up case with both outputs at VSS latched at the rail. The bench tied INP to OUTP, which is positive feedback, because OUTP rises with INP. The bench now ties OUTP to INN and OUTN to INP, and the amplifier starts from grounded outputs at every corner.

Settling bench stepped half the output
--------------------------------------

The settle bench stepped each source by 0.125 V, a 0.5 V differential output step instead of 1 V. The plot of the step showed it. Each source now steps by 0.25 V, and the worst settling time went from 46 to 49 ns (ss_hot).

Output-stage bench railed
-------------------------

The open-loop output-stage run failed three ways. A 1 GH and 1 F loop break stalled the first transient step, so the break is now 1 Gohm with 1 nF. A sine drive from zero left an output offset as large as the swing, because the amplifier integrates at 1 MHz. A cosine drive instead stepped the input at the start, railed both outputs, and held them there. The drive now runs at half amplitude for the first half period, which centres the output sine from the start.

Cascode bias from resistor replicas
-----------------------------------

The first cut took pbc and nbc from resistor replicas that carry the constant-gm current. Their voltages scale as I R, which goes as 1/(mu R) and nearly doubles at 125 C with res low. At ss, 125 C, 3.6 V, res low, the folding sources sat at 0.82 V of Vsd, the gain fell to 82.2 dB in low power, and at 3.0 V the native pair left saturation at a 2.6 V input common mode (11.5 dB of gain drop). Both lines now come from Sooch stacks: a pfet (or nfet) at the density of the cascodes over a narrow device in triode, so the folding sources and the sinks keep their saturation voltage plus a margin that follows the overdrive. The bias bench prints both margins, held by the rows ``fold_margin`` and ``sink_margin`` at every corner.

Low-power stacks at a quarter of their current
----------------------------------------------

The first Sooch stacks followed MODE like the rest of the bias, so in low power they ran at a quarter of their current and the triode device dropped half its Vsd. The reviewer of the change measured 54.57 deg of common-mode margin at ff_cold in low power and 54.61 deg of unity-gain margin at ss, -40 C, 3.0 V, res low, against 60.11 deg before the change, and found the core-density pmirror legs under pbc out of saturation. The lower pfet of the pbc stack now has a fast part that a pfet switches out in low power, the nbc stack keeps its full current in both modes, and the cascode of the nbc leg is drawn at the low-power density of the pbc stack.

Output common mode 27 mV off at the hot res-low corner
------------------------------------------------------

With the Sooch stacks in place, the start-up bench ended 27.4 mV above VOCM at ss_hot_rlow in fast mode, 12.6 mV at ss_hot and 13.2 mV at ff, 125 C, 3.0 V, res low. The CMFB tail sat at 0.36 V of Vds against a saturation voltage of 0.18 V, so it fell from 6.13 times the nb diode current at ss_cold to 5.70 times at ss_hot_rlow, while the balance of the pair asked for 6.17 and 5.94. Three attempts, each read from the operating point of the schematic at the five locked corners and the four crossings:

1. The tail trimmed from 300 to 292 um. This was tuned on scratch runs that lacked the sign-off's ngspice start-up file (see the bench traps below), and it made the hot corners worse.
2. The g5v0d10v5 pair widened from 8 to 24 um. The error fell to 6.2 mV at worst, but the common-mode loop crossed at 41 to 55 MHz and its margin fell to 46.5 deg at ss, -40 C, 3.0 V, res low.
3. A native pair (nfet_05v0_nvt, W 12 um, L 1 um) with the tail at 289 um. The pair's small Vgs puts the tail near 1.0 V, well in saturation and near the Vds of the stage 1 tail, so the two drift alike over the corners. The error spans -7.6 to +6.5 mV over the nine corners and both modes, and the common-mode margin is at least 58.5 deg.

What the third attempt leaves: those figures are for sources at the output common mode. In the start-up bench's case with grounded sources the input common mode is 0.55 V, the stage 1 tail has less room, and the error at ss_hot_rlow in fast mode is +9.6 mV with the extracted stage (CI run of 2026-12-25) and +10.8 mV on the schematic (schematic run of the same day), where the startup row gets no figure. The row is met where CI judges it, with 0.4 mV to spare. The spread over corners and input common mode, -7.6 to +10.8 mV, is nearly the whole band, so no trim of the tail centres it further; more gain in the CMFB amplifier would, at the cost of the common-mode margin that attempt 2 lost.

ICMR bench with a second DC state
---------------------------------

With the native CMFB pair and the extracted first stage, the ICMR bench lost its operating point at 3.0 V in low power at ff_cold and ss_cold, for input common modes of 2.0 to 2.4 V (ngspice gave NaN after gmin and source stepping). The bench closed its DC loop through 1 GH and a level shift, so the gates sat at the output common mode plus the shift, and the input common mode followed the outputs. A variant of the netlist found a state with both outputs at VDD and the gates 0.45 V above VDD, which no source can give in use. Tighter or looser tolerances, more gmin steps, KLU and a nodeset on the bias lines did not help. The DC break now closes the differential loop only, through linear controlled sources in the bench, and vic sets the input common mode. Every point of the sweep converges at the five corners.

Output-stage reference 90 degrees off
-------------------------------------

The output-stage bench built its reference sine at 90 degrees plus the AC phase of the stage, while the output sits at the AC phase itself, so the polarity check compared two sines in quadrature and passed or failed on the sign of a rounding error. It failed at ss_hot_rlow, which the review of the first cut had read as a symptom of the cascode bias. The reference now takes the AC phase, and the differential output sits within 0.01 degree of it at the five locked corners.

Model track error twice the gain error
--------------------------------------

The first cut of the model stepped its output from zero to the full 2 V, so its track error held the gain error over 2 V and read 0.0067 %FS at tt against 0.0042 %FS from the function bench. The function bench steps from the bottom code to the top code, -1 V to +1 V, and the static error at the top code is the gain error over 1 V. The model now starts settled at the bottom code and reads 0.0034 %FS.

Bench traps in ngspice
----------------------

- ``meas`` does not run on a noise plot, so the noise bench sweeps three points around 1 MHz and reads the middle one.
- ``tran`` inside ``.control`` cannot take deck parameters, so the function bench passes its times through ``.csparam``.
- A vector from an earlier plot must be named with its plot (``ac1.gain_mid``) after a later analysis, or the PSRR and ICMR benches read the wrong run.
- The sign-off's ngspice start-up file sets ``ngbehavior=hsa`` for the kit. A scratch deck run without it read the output common mode 11 mV lower at tt than the sign-off's run of the same netlist. Scratch runs now use the sign-off's start-up file.
- The extracted first stage names its devices by finger (``X0`` to ``X223``), so a bench cannot read a cascode current by the schematic name. The function and settle benches read it from an unloaded copy of the cascode whose terminals follow the drawn device's nets.
- The model bench's open-loop slew transient in low power stopped with "Timestep too small" at its end time when its largest step equalled its print step. The two are now set apart.

Output common mode over input common mode
-----------------------------------------

A bench of the settled output common mode (``ocm``) with the sources setting the amplifier's input common mode to 0.6, 1.65 and 2.6 V read -18.0 to +4.0 mV at tt in fast mode and -23.8 to +19.0 mV at ss_hot_rlow, on the design with the extracted first stage. The stage 1 tail follows its Vds, which follows the input common mode: at tt it carried 406, 433 and 443 uA at 0.31, 1.21 and 2.04 V. Half of that change reaches the folding nodes, and the CMFB has to absorb it. The CMFB tail, at 1.0 V of Vds against the 0.25 V of the nb diode it mirrored, added a spread over the corners.

1. A tail of L 2 um (1000 um wide) cut the spread to 8 mV at tt and 19 mV at ss_hot_rlow. Most of the change sits at the knee below 0.4 V of Vds, where no length helps.
2. A tenth of the input pair and of the tail, at the same densities, now draws its current from the pb diode, whose cascode holds its drain at the level of the folding nodes. The fixed folding sources, five times the pb diode, carry half the tail current plus 20 uA whatever the input common mode does, and the steered sources need the sink current less 20 uA. The CMFB tail and its local nb diode both sit under cascodes on nbc, at the same Vds. A reviewer's run of this netlist read at most 2.18 mV without mismatch over the five corners, the four crossings and both modes.

Output common mode under mismatch
---------------------------------

With the replica, the reviewer of the change found 13.5 mV of sigma over 30 seeds at tt in fast mode (worst 34.6 mV), against 9.4 mV before the change. Every local reference of about 50 um2 adds about 1.5 % of current sigma, and 1 % of ratio error in a path of 240 uA moves the output common mode by about 4 mV, because the error pair's DC transconductance, about 0.3 mS, is held low for the common-mode loop's phase margin. A larger pair area acts on the pair's own offset only.

The fix is a slow path in the CMFB: a second pair integrates the same error and sets a current into the cmc diode, so the ratio errors are divided by its DC gain while the fast pair still sets the crossover. Five versions were simulated:

1. An nfet driven by the integrator, pulling 10 uA from cmc. The reviewer found four faults: its current is set by a voltage and does not follow the bias, so at ss, 125 C, 3.0 V, res low the common mode ended 13.4 mV off; the integrator output could not fall below its input common mode, so 9 of 30 seeds failed in low power; power-down drew 226 uA through the native slow pair into the clamped integrator; and the drain-voltage difference of the slow pair left up to 5 mV of built-in offset.
2. A pfet mirror of a degenerated load pushing 20 uA into cmc, with a native slow pair. Without mismatch the error was at most 0.91 mV and the sigma 1.84 mV, but on a 3.0 V supply with VOCM at 1.8 V the native slow pair's reference device sat at the edge of triode at ss_hot (gds 10 uS), and the integrator, starting a supply ramp at VDD, wound up and took up to 6.8 us to come back (start-up row, ss_cold, low power).
3. A g5v0d10v5 slow pair in moderate inversion, whose Vgs leaves room under its drains, a long pfet load in strong inversion (w 10, l 10 um), an injection pfet twice the load, native clamps that held the integrator within a few hundred mV of the load's diode, and the integrator tied to that diode in power-down. At tt the sigma was 1.06 mV over 30 seeds (worst 2.54 mV) and power-down drew 0.2 nA. A reviewer of the whole change then found that at 125 C on a 3.0 V supply the load took 2.0 V of Vsg, the pair and XMpj neared triode, and the integrator's gain fell from about 540 to about 15: at ff, 125 C, 3.0 V, res low, 8 of 30 seeds ended outside 10 mV (worst -14.4 mV). The same reviewer found that the slow path's crossover near 1 to 2 MHz let a 10 mV VOCM step overshoot 17 % at ff_cold, more than the double-injection margin implies. With the integrator capacitor to VSS in place of VDD, the worst-seed PSRR from VDD had fallen from 68 to 52 dB, so the capacitor stays on VDD.
4. The load four times wider (w 40, l 10 um) gave the headroom back (30 seeds at ff_hot_rlow: 1.1 mV of sigma), but the native clamps then broke the operating point of the loop bench at ff_cold and ss_cold in fast mode in some views: gmin and source stepping failed and the transient operating point ran for more than 10 minutes, with nodesets on the integrator, the load and cmc helping at one corner and failing at another. Without the clamps every corner converged, but start-up at ss_cold in low power took 10.7 us, because the integrator winds up to VDD during start-up and the small error that the fast path leaves brings it back slowly.
5. The design now: the clamps are gone, and the load and XMpj sit on 20 and 10 kohm of source degeneration, which lowers the slow path's transconductance, so XCi shrinks to 24 by 24 um and the integrator's recovery from a rail takes a third of the time. On the schematic, start-up takes at most 7.3 us (ss_cold, low power), a 10 mV VOCM step overshoots 13.7 % at ff_cold, the common-mode margin is at least 64.8 deg, and 30 seeds at ff, 125 C, 3.0 V, res low read 1.26 mV of sigma (worst 3.6 mV).

Loop bench operating point at ss_cold
-------------------------------------

With the slow path, the loop bench's operating point failed at ss_cold in fast mode: dynamic and true gmin stepping and source stepping all failed from 0 V on the integrator. The loop and gain benches now give the integrator, the load's diode and cmc nodesets near where they settle, and with the clamps gone every corner converges in every view.

Gain bench operating point at a crossing
---------------------------------------

In the crossings run, the schematic run of the gain bench found no operating point in one of its two mismatch draws at ss, -40 C, 3.0 V, res low in low power: gmin stepping, source stepping and the transient operating point all failed, with every node at NaN, and ``make crossings`` exited 1 although each table cell had its other draw. The bench closes the loop at DC through 1 GH, and only the CMFB's nodes had nodesets. With the outputs and inputs also set to start at 1.65 V the same draw converges (107.3 dB), and the 60 draws of the CI row at tt give the same figures to 1e-7 dB.

Stress in the redrawn first stage
---------------------------------

The first redraw put each local diode in the middle of its mirror's island, with one dummy finger at each end. The stress bench read -2.1 % for the tail against the nb diode (the tail sat at the island's ends), +2.2 % for the fixed sources against the pb diode and +2.8 % for the steered sources against the cmc diode at tt, against 0.5 %. The end fingers of a long island see far more stress than its middle. The layout module now spreads each mirror's units along its island and places the reference where the mean length-of-diffusion term of its fingers equals that of its mirrors, and every mirror island has two dummy fingers at each end. The worst pair is now 0.28 % (steered sources, ff_cold).

Bias cell twice the size of the first stage
-------------------------------------------

The first drawing of the bias put every 11 by 2 um leg finger in its own island of identical geometry, because the legs' sources are the drains of different mode switches and cannot share diffusion. In one row the cell came out 262 by 75 um, 19,556 um2. The legs now sit in two tiers of identical islands, with the reference in the upper tier and the nbs and nbf legs mirrored about it, and the cell is 132.7 by 94.8 um.

Compensation capacitors too close in KLayout's deck
---------------------------------------------------

The first drawing of the compensation joined the 37 um and 40 um bottom plates of one side only over the narrower width. Beside the wider plate's overhang, the kit's KLayout deck then read two plates 0.72 um apart with no met3 between them, against 1.2 um (capm.2b), and joining them over the wider width still left a sliver at the narrower plate's corner. Each side's bottom plates are now one met3 sheet over their bounding box, on the output.

Compensation cell larger than the first stage
---------------------------------------------

With the 5.73 um nulling strips standing upright beside their capacitors, three strips and their ring spanned 18 um across each side and the cell came out 144.4 by 137.4 um (19,839 um2). The strips now lie a quarter turn over, so each end meets its capacitor's via stack or its gate lane directly, and the cell is 119.5 by 137.3 um (16,408 um2).

Resistor rings tied to VSS through the substrate alone
------------------------------------------------------

The p-tap rings around the compensation's nulling resistors first reached VSS only through the substrate. LVS passed, because Magic merges the substrate into VSS, but the rings had no metal path to the rail. Each ring's sides now run on as taps to the cell's VSS ring.

Supply current that took 200 us to settle after power-down
----------------------------------------------------------

After PD was asserted, the supply current read about 400 nA at 2 us, 34 nA at 20 us and 1.8 nA at 200 us. A 200 us run of the power-down bench's circuit outside CI, with every block's VDD on its own source (tt, fast mode, stage 1, the CMFB and the bias extracted), put 389 nA of the 466 nA at 1 us after PD and 35 of the 38 nA at 19 us in the output stage. There vhold rose from 2.51 V at 1 us to 2.72 V at 199 us. In power-down vhold was held only by the output pfet's replica diode XMrp1. When PD is asserted the outputs jump to the level of the feedback network, and the free plates of the low-power capacitors, which the holders keep at vhold in fast mode, jump with them. The holders then recharge the plates from vhold, and XMrp1 feeds that charge from VDD in subthreshold, where its current is exponential in its voltage, so the current fell about as 1/t. The CMFB's integrator, tied to its load's diode in power-down, charged the same way with a smaller share (55 nA at 1 us, 2 nA at 19 us).

A pfet on pdb (XMpsv) now holds vhold at VDD in power-down, as XMpsp holds iabp, and the holders recharge the plates in a few microseconds. The same charge now flows sooner: in the same scratch run with all five blocks extracted the current reads 2.3 uA at 1 us, 4.6 nA at 19 us and 1.0 nA at 199 us, against 466, 38 and 2.4 nA before, and the release from power-down is unchanged (0.82 us at tt in the bias bench).

Model noise at 0.55 to 0.6 of .noise
------------------------------------

The model counted the channel thermal noise of the pair, the folding sources and the sink with gamma = 2/3 and no flicker noise, and read 5.1 nV/rtHz at tt against 8.86 nV/rtHz from .noise. ngspice itemises every device's noise generators when the noise analysis is given its points per summary, which the earlier reading had missed. At 1 MHz, tt, the first stage gives 4.55 nV/rtHz of pair thermal noise, 2.35 nV/rtHz of pair flicker, 4.51 and 4.18 nV/rtHz of thermal and flicker noise from the sinks (with their cascodes and diodes), and 3.09 and 1.83 nV/rtHz from the folding sources, input-referred; everything else is below 0.1 nV/rtHz, and the 50 ohm sources add 1.27 nV/rtHz. The native pair's thermal noise factor is about 2 and the sink's 1.3, not 2/3, and the sinks' flicker noise is as large as their thermal noise at 1 MHz. The model now reads each folding-node device's gm, thermal noise factor and flicker density from that device's own .noise at its operating point (doc/model.rst), and reads 8.69 nV/rtHz at tt, 2.0 % below .noise.

Supply ripple reaching the sampled output
-----------------------------------------

A review run put a 30 mV sine on VDD in the function bench at tt and found the sampled error rising to 0.03 to 0.15 %FS in fast mode and 0.19 to 0.32 %FS in low power for ripple between 20 and 200 MHz, in proportion to the code. We probed the path with AC runs outside CI, from a rail to the difference between the two sampling plates, in the gain-of-two loop with the switches on and the sources set for a 0.98 V differential output (tt, all five blocks extracted). The figures are plate difference per volt of ripple, at their worst between 1 and 300 MHz:

.. list-table::
   :header-rows: 1

   * - case
     - fast, VDD
     - fast, VSS
     - low power, VDD
     - low power, VSS
   * - whole amplifier, top code
     - 0.169 (186 MHz)
     - 0.211
     - 0.269
     - 0.334
   * - whole amplifier, zero code
     - 0.0006
     -
     - 0.0004
     -
   * - switches replaced by fixed 300 ohm
     - 0.028
     - 0.027
     -
     -
   * - only the output pfets' sources rippled
     - 0.183
     -
     -
     -
   * - the rest of the output stage's rail
     - 0.025
     -
     -
     -
   * - only stage 1's rail
     - 0.039
     -
     -
     -
   * - only the bias's rail
     - 0.016
     -
     -
     -
   * - only the CMFB's rail
     - 0.004
     -
     -
     -
   * - only the compensation's rail
     - 0.001
     -
     -
     -
   * - nulling resistors four times larger
     - 0.185
     -
     -
     -

The path, read from these runs:

- Above the CMFB's crossover (17 MHz in fast mode at tt) nothing holds the output common mode. It follows VDD by up to 0.57 near 45 MHz, almost all of it through the output pfets' sources, while each gate is held to its output by the Miller capacitor and its nulling resistor. The output's own differential ripple is small, 0.058 per volt at 186 MHz in fast mode.
- The two SAR switches turn that common mode into a plate difference. At the top code one switch passes its source at 2.15 V and the other at 1.15 V, so their resistances differ by a factor of about three and the two plates follow the common mode with different gain and phase. With equal fixed resistors in their place the figure falls from 0.169 to 0.028.
- In low power the class-AB split under the feedback network's load current moves the two halves apart by itself: the output's own differential ripple is 0.32 per volt, before the switches.
- The nulling resistor does not help on its own: four times the resistance gives 0.185.

The repair is left to later work. The datasheet's ripple bench reads the sampled error itself, with the plates read after the switches open.
