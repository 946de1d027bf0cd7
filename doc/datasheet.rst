railfda datasheet
=================

railfda is a fully differential two-stage amplifier that drives the sampling capacitors of a 14-bit SAR converter on SKY130 at 3.3 V. A native NMOS input pair feeds a PMOS folded cascode, so the input common mode can run from 0.6 to 2.6 V with one pair. A floating class-AB control in the summing branches drives a common-source output stage on each side. Miller capacitors with nulling resistors compensate the differential loop, and a continuous-time CMFB amplifier holds the output common mode at VOCM. A constant-gm bias with start-up sets every current. MODE selects a fast setting for a 2.5 MS/s SAR or a low-power setting for 500 kS/s.

.. code-block:: text

    PD, MODE --> [ bias ] --> bias lines to every block
                                    |
    INP ---> [ stage1 ] --pgate_p, ngate_p--> [ outstage ] ---+---> OUTP
    INN ---> [        ] --pgate_n, ngate_n--> [          ] ---+---> OUTN
                 ^ cmc              ^                         |
                 |                  +------ [ comp ] <--------+
                 +--------- [ cmfb ] <--- OUTP, OUTN, VOCM ---+

Every block is drawn and extracted, with wiring capacitance only. The five blocks meet in the top netlist, on ideal wires, because the top cell is not drawn yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - ground
     - also the substrate and the body of the native pair
   * - INP, INN
     - input
     - differential input, common mode 0.6 to 2.6 V
   * - OUTP, OUTN
     - output
     - OUTP rises with INP
   * - VOCM
     - input
     - output common mode
   * - MODE
     - input
     - high selects fast, low selects low power
   * - PD
     - input
     - high powers down every current, with the outputs at high impedance

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
     - note
   * - supply, VDD to VSS
     - 3.0 to 3.6 V
     - 3.3 V nominal
   * - temperature
     - -40 to 125 C
     -
   * - input common mode
     - 0.6 to 2.6 V
     - held at 3.0 V by the ICMR rows
   * - output swing
     - 1.15 to 2.15 V per side
     - 2 Vpp differential at 1.65 V common mode
   * - VOCM
     - 1.65 V
     - every figure is taken at 1.65 V
   * - MODE, PD
     - VSS or VDD
     - static levels, decoded by inverters inside the blocks
   * - load per output
     - 2 pF behind a SAR sampling switch, and the gain-of-two network
     - see the application circuit; a single nfet switch with its body on VSS fails at ss_cold

railfda has no clocked logic. MODE and PD are static levels, buffered by g5v0d10v5 inverters inside the blocks that use them, so there is no RTL, no reset test and no digital flow.

Electrical characteristics
--------------------------

The table is generated from the values of the sign-off run named in its first line, with all five blocks extracted from their layouts. Each line gives the least, typical (tt) and greatest figure over the five corners:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res and cap
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 3.0 V
     - 125 C
     - high
   * - ff_cold
     - ff
     - 3.6 V
     - -40 C
     - low
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - high
   * - ss_hot_rlow
     - ss
     - 3.6 V
     - 125 C
     - low

Rows that the specification states at tt alone (supply current, the first sampled-error row) and the mismatch rows (30 fixed seeds at tt) have only a tt figure. Input noise is estimated from ``.noise``, because ngspice devices are silent in transient. Model rows come from the model bench of the same run. doc/crossings.rst has the same rows at the four crossings of the ranges that these corners never pair, where the supply current reaches 5.21 mA in fast mode at ff, 125 C, 3.0 V with res low.

.. include:: datasheet_tables.rst

Typical curves
--------------

Every curve is at tt, with all five blocks extracted from their layouts. The loop, settle, ICMR and model curves come from the sign-off run that ``.ci/run`` made on a clean clone on 2026-12-25, and the noise, power-down, mode-change and supply-ripple curves from the benches of ``make datasheet``, run on the same day on the same sources. Each caption names its run folder and its view.

Open-loop gain and phase in both modes, from the loop bench:

.. image:: plots/loop_tt.png

The 1 V differential step in the gain-of-two loop, from the settle bench:

.. image:: plots/settle_tt.png

THD against frequency and against output amplitude, from the model, with the transistor point of the thd row at 1 MHz and 2 Vpp:

.. image:: plots/thd_model_tt.png

Input-referred noise density in both modes, from ``.noise`` of the open-loop bench (8.86 nV/rtHz at 1 MHz in fast mode, 11.4 nV/rtHz in low power):

.. image:: plots/noise_tt.png

Open-loop gain over input common mode at 3.0 V, from the ICMR bench:

.. image:: plots/icmr_tt.png

Error at the end of the track phase against track time, for a step from the bottom code to the top code, from the model, with the worst code of the function bench at each SAR timing:

.. image:: plots/track_model_tt.png

The drawn blocks, stage 1 (104.8 x 134.2 um), the CMFB (109.7 x 130.9 um), the bias (132.7 x 94.8 um), the output stage (82.6 x 59.4 um) and the compensation (119.5 x 137.3 um):

.. image:: plots/layout.png

Application circuit
-------------------

railfda is characterised in a gain of two. Each source reaches its input through 50 ohm and one 2 kohm res_high_po unit, and two units in series run from each output back to the opposite input. Each output drives a SAR sampling switch, two g5v0d10v5 nfets of W 40 um and L 0.5 um in one isolated p-well tied to their midpoint, into 2 pF of cap_mim_m3_1. The switch gate swings from 0 to 3.3 V. The sampled-error figures need this switch. A single g5v0d10v5 nfet with its body on VSS and its gate at 3.3 V stops conducting near the top of the swing at ss_cold, and the plates then fail to reach the top code within the track, in both modes. The SAR tracks for 100 ns at 2.5 MS/s in fast mode and for 1 us at 500 kS/s in low power.

The closed-loop gain is set by the ratio of the feedback resistors. The 1 by 5 um units of the benches move that ratio by 1 to 3 % in a mismatch draw, far more than the 0.1 %FS sampled-error limit. A system that needs the gain to that accuracy must draw larger, interleaved units or calibrate the gain. The amplifier's own gain error in this loop is 0.006 % at tt, as the model gives it from the clean-clone run.

Power-down and mode change
--------------------------

With PD high every current of the bias is off, the output devices are held off and the outputs float. The bias block draws under 1 uA with PD high at every corner (project row ``powerdown``), and so does the whole amplifier (``powerdown_amplifier``). In power-down the CMFB's integrator is tied to its load's diode, so the slow path starts from its balance when PD is released. In the power-down transient (``benches/powerdown.sp``, ``signoff sim benches/datasheet.toml powerdown --corner tt``) the supply current read from the operating point with PD high is 0.81 nA. When PD is asserted the outputs jump to the level of the feedback network, and the charge that this moves has to settle before the current reaches that figure. Most of it sits on the free plates of the low-power compensation capacitors, which the holders keep at vhold in fast mode and then recharge. Before vhold was held at VDD in power-down, only the output pfet's replica diode fed that charge, in subthreshold, and the current fell about as 1/t (466 nA at 1 us, 38 nA at 19 us, 2.4 nA at 199 us). With vhold held, the same charge flows within a few microseconds. In a 200 us run of the power-down bench's circuit outside CI (tt, fast mode, all five blocks extracted, PD asserted at 1 us), averaged over windows around each time:

.. list-table::
   :header-rows: 1

   * - time after PD
     - 1 us
     - 4 us
     - 19 us
     - 59 us
     - 199 us
   * - supply current
     - 2.3 uA
     - 0.80 uA
     - 4.6 nA
     - 1.6 nA
     - 1.0 nA

What remains after 19 us is the CMFB's integrator, tied to its load's diode in power-down, which settles the same way through a diode in subthreshold (2.0 nA at 19 us, 0.24 nA at 199 us). After PD is released the outputs are back within 0.1 % of their value in 1.51 us at tt; the CMFB's slow path sets most of that time. The bench was run at tt alone. The start-up rows hold the release from power-down and the supply ramp within 10 us at every corner.

.. image:: plots/powerdown_tt.png

MODE is meant as a static level. A change while the loop holds its output (``benches/modechange.sp``) gives a glitch of 75 mV from fast to low power and 38 mV back at tt, and the outputs are within 0.1 % again after 481 ns and 400 ns. The bench was run at tt alone; the other corners were not run with the CMFB's slow path in place. In fast mode the free plate of the extra compensation capacitor is held at its node's level, so that it does not float. A SAR should not sample within 500 ns of a mode change at tt, and should allow more at the other corners.

.. image:: plots/modechange_tt.png

Supply ripple at the sampling instant
-------------------------------------

railfda is meant to sit beside a switching digital core, and the PSRR rows look only at 1 MHz with no signal. The ripple bench (``benches/ripple.sp``, ``signoff sim benches/datasheet.toml ripple --corner tt --at mode=1,0 --at ripple=...``, run with the benches of ``make datasheet``) holds the gain-of-two loop at the top code (0.98 V differential output) with the SAR sampling its plates at its own rate, and puts a 30 mV peak sine on VDD and, apart, on the amplifier's VSS, against the ground of the SAR and the sources. It reads each held plate difference 5 ns after the switch's gate has fallen, against the same run without ripple, and gives the worst change over the samples. Above the sample rate the ripple's frequency is moved so that it advances by an even share of a cycle from one sample to the next (six samples in fast mode, four in low power), and the table gives the frequency that was run. Beside it the bench prints the AC transfer from each rail to the plate difference with the switches on. No row holds these figures. Sampled error in %FS at 30 mV peak, tt, all five blocks extracted:

.. list-table::
   :header-rows: 1

   * - ripple, fast mode
     - VDD
     - VSS
     - ripple, low power
     - VDD
     - VSS
   * - 1.00 MHz
     - 0.0009
     - 0.0004
     - 1.13 MHz
     - 0.0056
     - 0.0048
   * - 2.92 MHz
     - 0.0020
     - 0.0014
     - 3.13 MHz
     - 0.030
     - 0.029
   * - 10.4 MHz
     - 0.021
     - 0.023
     - 10.1 MHz
     - 0.059
     - 0.26
   * - 20.4 MHz
     - 0.068
     - 0.081
     - 20.1 MHz
     - 0.24
     - 0.39
   * - 50.4 MHz
     - 0.18
     - 0.23
     - 50.1 MHz
     - 0.41
     - 0.53
   * - 100 MHz
     - 0.32
     - 0.37
     - 100 MHz
     - 0.36
     - 0.46
   * - 200 MHz
     - 0.33
     - 0.37
     - 200 MHz
     - 0.31
     - 0.34
   * - 300 MHz
     - 0.33
     - 0.36
     - 300 MHz
     - 0.25
     - 0.28

Above about 10 MHz in low power and 20 MHz in fast mode, ripple on either rail reaches the sampled output: 0.37 %FS at worst in fast mode and 0.53 %FS in low power at 30 mV, which is 0.25 and 0.35 of the ripple's amplitude as a plate difference, and 60 and 87 LSB of 14 bits. At zero code the same path gives under 0.001 per volt by AC. doc/failures.rst (section "Supply ripple reaching the sampled output") has the path, found by probing: above the CMFB's crossover the output common mode follows the output pfets' sources, the two switches, unequal at the top code, turn it into a plate difference, and in low power the class-AB split under load moves the two halves apart by itself. In fast mode the sampled error is up to 1.5 times the AC transfer's figure above 50 MHz, and in low power up to 1.4 times at 200 and 300 MHz; these runs do not show what adds the difference, which no AC run can hold (the switches open in the transient and are on in the AC run). Until the ripple is reduced, the amplifier's rails must be decoupled from a switching core in that band: 10 mV of ripple on either rail above 20 MHz costs up to 0.12 %FS in fast mode and 0.18 %FS in low power, by the figures above.

.. image:: plots/ripple_tt.png

Not characterised
-----------------

- VOCM other than 1.65 V, except for the settled output common mode, which the ``ocm`` rows hold within 5 mV of VOCM from 1.5 to 1.8 V. The output stage has 0.85 V of room to either rail at 2 Vpp.
- PSRR and offset away from tt. The specification asks for them at the worst of a fixed-seed mismatch run, which CI makes at tt.
- Supply current away from tt. The specification states it at 3.3 V, 27 C and typical process, and the constant-gm bias raises it to 5.21 mA at ff, 125 C, 3.0 V with res low.
- Loads other than the SAR sampling load and the gain-of-two network.
- The wiring between the blocks, because the top cell is not drawn yet. The extraction of each block gives capacitance only, with no resistance and no inductance.
- Magic's extraction adds the met4 top plate's coupling to the met3 bottom plate across each MIM capacitor's area, in parallel with the capacitor itself (121 fF beside each 2.74 pF Miller capacitor), so the extracted Miller capacitance is 4.4 % high. The extracted unity-gain bandwidth therefore reads a few percent low and the phase margin a few tenths of a degree high (69.1 against 68.6 deg at tt in fast mode, extracted against schematic compensation).
- Noise in transient and the noise of a sampled output, which ngspice cannot simulate. The noise figures are estimates from ``.noise``.
- THD above 5 MHz and amplitudes above 2 Vpp, where the model's flat open-loop harmonics no longer hold.
