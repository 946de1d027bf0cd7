Amplifier model
===============

The model in ``model/amplifier.py`` treats railfda as the two-stage Miller amplifier of any amplifier text, closed in the gain-of-two loop of the SAR front end. It predicts the gain error, the 0.1 % settling time of a 1 V step, the error left at the end of a SAR track phase, the closed-loop HD2 and HD3, and the input noise. Its parameters come from block simulations at the same corner, which the command bench ``model`` (``benches/model_bench.py``) runs through the sign-off, so the extracted blocks are in them wherever the configuration has its layout.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - symbol
     - meaning
     - block simulation
   * - A0
     - open-loop differential DC gain
     - open-loop AC of the whole amplifier with the gain-of-two network and the SAR load, broken at DC
   * - omega_u
     - open-loop unity-gain frequency
     - same run
   * - p2
     - output pole
     - same run, from the phase lag beyond 90 deg at omega_u
   * - beta
     - feedback factor, Rin/(Rin + Rf)
     - the gain-of-two network with its 50 ohm sources
   * - Cc
     - Miller capacitance per side, with the low-power extra capacitor in that mode
     - the compensation cell alone
   * - gm1
     - input device transconductance
     - omega_u Cc
   * - I_slew
     - largest differential stage 1 current into Cc
     - an open-loop step of the whole amplifier
   * - HD2, HD3
     - open-loop harmonics of one output, 0.5 V peak, 1 MHz, into 6 kohm and 2 pF
     - the output stage driven open loop
   * - gm_fold, gm_sink
     - transconductance of a folding source and of a sink
     - the bias cell driving a copy of the first-stage schematic, with cmc and the stage outputs held at the loop's operating point

Equations
---------

Small signal. The dominant pole is p1 = omega_u / A0, with omega_u = gm1 / Cc, and the open-loop gain is

    A(s) = A0 / ((1 + s/p1) (1 + s/p2))

The loop gain is T(s) = beta A(s). The relative gain error is 1 / (1 + A0 beta), and the closed loop has the natural frequency omega_n = sqrt(beta omega_u p2) and damping zeta = sqrt(p2 / (beta omega_u)) / 2.

Large step. Stage 1 is a transconductor that saturates at I_slew. With the output step V and the output v, the error at the input is beta (V - v), and

    Cc dx/dt = clip(gm1 beta (V - v), -I_slew, I_slew) - (gm1/A0) x
    dv/dt = p2 (x - v)

The first line is the Miller integrator with its finite DC gain, and the second is the output pole. A small step settles with the closed-loop time constant 1/(beta omega_u), so to 0.1 % in ln(1000) time constants. A large step first slews at I_slew/Cc until the remaining error is small enough for the linear loop to follow. The 0.1 % settling time is the last exit of v from V +- 0.1 % of the step. The track-phase error is |v(t_track) - V| in % of the 2 V full scale, for a step from the bottom code (-1 V) to the top code (+1 V) with the loop settled at the bottom code before it, so it holds the settling tail and the gain error at the top code.

Distortion. A harmonic of order k, read open loop at the same output amplitude, is divided by the return difference at its own frequency:

    HD_k,closed = HD_k,open / |1 + T(j k omega)|

HD2 grows in proportion to the amplitude and HD3 to its square. HD3 therefore sees the loop gain at 3 MHz for a 1 MHz tone, which is a third of the loop gain at 1 MHz.

Noise. On each side the input pair, the fixed and steered folding sources and the sink put their drain noise currents on the same folding node, so each is referred to the input through gm1. Summed over both sides, with the two 50 ohm sources of the noise bench (R_s = 100 ohm in all),

    en^2 = (2 / gm1^2) sum_i (4 k T gamma_i gm_i + S_f,i (1 MHz / f)) + 4 k T R_s

Each device's gm, thermal noise factor gamma_i and flicker density S_f,i come from block simulations at the corner. The model bench biases a copy of the first stage from the bias cell, reads each device's gm at its operating point, and then sets one copy of each device alone at that operating point, with its drain returned through a noiseless 1 ohm. ngspice's .noise itemises that device's channel thermal noise and flicker noise separately, so gamma_i is the thermal part over 4 k T gm_i. The cascodes, the mirror diodes and the output stage are left out: the cascodes' noise hardly reaches the output, and the diodes' noise is common to both sides. The flicker term falls as 1/f from its 1 MHz value, which holds near 1 MHz and not far below it.

Against the transistors
-----------------------

The figures below come from the model bench in the sign-off run that ``.ci/run`` made on a clean clone on 2026-12-25 (``signoff run signoff/railfda.toml``, with all five blocks extracted from their layouts), and the transistor figures from the rows of the same run; ``make model-table`` writes the table from that run folder. The settling time is a row of the specification (``model_settle``, at most 15 %). Both track errors are project rows at the sampled error's limit of 0.1 %FS, and the noise is the project row ``model_noise`` (within 15 % of ``.noise`` at 1 MHz in fast mode).

.. include:: model_tables.rst

The model's parameters at tt, fast mode, are A0 = 93.2 dB with the network loading the outputs, a unity-gain frequency of 75.3 MHz, p2 at 181 MHz, Cc = 5.77 pF, gm1 = 2.73 mS, I_slew = 398 uA and beta = 0.339. Cc is read from the extracted compensation, which Magic gives 4.4 % more than the drawn MIM capacitors hold (the design review's finding E1), so omega_u Cc and the slew current carry the same excess and the loop's figures do not move with it. The noise parameters at tt are gm = 3.23, 2.09, 2.64 and 4.47 mS and gamma = 2.01, 0.63, 0.64 and 1.33 for the pair, the fixed and steered folding sources and the sink.

Where they part:

- Settling. The model is 3.2 to 7.8 % slow at every corner. It leaves out the nulling zero, the class-AB output stage's own slew limit and every pole above p2. These runs do not separate their shares.
- Track error. The model reads from 24 % below to 4 % above the transistors, at 0.002 to 0.012 %FS, where both are set by the gain error at the top code and not by settling. The transistor figure also holds the SAR switch's charge and the plate's own settling, which the model does not have.
- gm1. omega_u Cc gives 2.73 mS at tt against 3.23 mS for the pair alone, because the output pole and the folding node already take phase and gain at omega_u. The loop uses omega_u Cc, so that the unity-gain frequency is the measured one. The noise uses the pair's own gm.
- THD. HD2 cancels in the differential output up to matching, so the model's differential THD is its closed-loop HD3. It agrees within 0.5 dB at the three corners where THD is highest (ss_hot, ss_cold and ss_hot_rlow), within 2.9 dB at tt, and within 9.2 dB at ff_cold, where both are below -118 dB. The open-loop harmonics are read at 1 MHz and taken as flat with frequency.
- Noise. The model reads 1.7 to 2.3 % below ``.noise`` at every corner. At tt it gives 8.69 nV/rtHz against 8.86: the channel thermal noise of the four devices gives 7.0 nV/rtHz, their flicker 5.0 nV/rtHz at 1 MHz and the 50 ohm sources 1.3 nV/rtHz. The sink, a g5v0d10v5 nfet with 1.4 times the pair's gm, gives more flicker (4.0 nV/rtHz referred to the input) than the native pair (2.3 nV/rtHz). The pair's gamma of 2.0 is what the kit's model gives for the native device at this bias, far from the long-channel 2/3. The 2 % left lies in what the model leaves out (the cascodes, the mirror diodes and the output stage); these runs do not split it. The datasheet quotes the transistor figure.

Records too long for CI come from the model at tt, with the transistor points that the sign-off run makes (``make plots``, which runs ``tools/model_records.py``):

.. image:: plots/thd_model_tt.png

.. image:: plots/track_model_tt.png
