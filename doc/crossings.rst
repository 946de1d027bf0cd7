Crossings of the specification's ranges
=======================================

The five locked corners pair slow process with heat and fast process with cold. The specification also asks for the crossings that they never pair: slow and cold, fast and hot at low supply, and the passives against the transistors. ``make crossings`` runs every bench of the specification's rows, with the bias and output-stage benches of the project rows, once at four such crossings, outside CI:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res and cap
   * - ff_hot_rlow
     - ff
     - 3.0 V
     - 125 C
     - low
   * - ff_hot_rhigh
     - ff
     - 3.0 V
     - 125 C
     - high
   * - ss_cold_rlow
     - ss
     - 3.0 V
     - -40 C
     - low
   * - ff_cold_rhigh
     - ff
     - 3.6 V
     - -40 C
     - high

The corners are in ``benches/crossings.toml``, which includes the sign-off configuration, so the rows and their limits are the ones that CI holds. The benches of the mismatch rows (PSRR, THD, offset, the output common mode and the project's DC gain row) run with ``--samples 2``: each gets two seeded draws at each crossing, not thirty. The other benches run without mismatch, because in a draw the gain-of-two network of the benches moves their targets by more than their bands (see below). The supply current is stated at 3.3 V, 27 C and typical process alone, so its bench runs apart, its verdict is not used, and the tables print it as read.

The runs
--------

``make crossings`` makes two runs, here of the sources committed with this file, on 2026-12-25, in 35 minutes on 8 cores for both, while the datasheet's ripple bench shared the machine:

- extracted: all five blocks extracted from their layouts by the sign-off.
- schematic: the same commands with ``--schematic``, every block as schematic.

The first run of the target on these sources exited 1: in the schematic view the gain bench found no operating point in one of its two draws at ss_cold_rlow in low power, although each table cell had its other draw. The gain bench now starts its loop's nodes at VOCM (doc/failures.rst, section "Gain bench operating point at a crossing"), and the run recorded here is the second, whole, run.

The tables below are written by ``tools/crossings_table.py``, which ``make crossings`` calls, from the ``values.csv`` of each run. Each cell is the worst value of the row at that crossing, over both modes, every supply and VOCM point of the ICMR and output common-mode benches, and both seeds where the row has a mismatch run. The target ends with an error if any cell stated over the ranges misses or has no figure.

Result
------

Every row is met at every crossing in both runs, and ``make crossings`` exits 0. The closest figures on the extracted amplifier are the unity-gain phase margin, 60.4 deg at ss_cold_rlow in fast mode (62.5 deg on the schematic), the common-mode margin, 63.4 deg at ss_cold_rlow in low power (66.9 deg), the output stage's open-loop HD3, -70.4 dB against -57 dB at ff_cold_rhigh, the lowest PMOS cascode current in the function staircase, 1.23 uA against 1 uA at ff_cold_rhigh in low power, the start-up time, 6.7 us against 10 us at ff_cold_rhigh in low power, the 0.1 % settling time, 52.2 ns against the stretch limit of 60 ns at ff_hot_rhigh, and the input noise, 11.06 nV/rtHz against the stretch limit of 12 at ff_hot_rlow. The output common mode is within 0.12 mV of VOCM without mismatch and within 1.7 mV in the draws. The gain drop over input common mode at 3.0 V is at most 1.63 dB (ff_hot_rlow, fast).

The supply current reaches 5.21 mA in fast mode and 1.20 mA in low power at ff_hot_rlow, 1.54 and 1.56 times its tt figure. The constant-gm bias sets gm by a res_high_po resistor, so its current goes as 1/(mu R^2), and at 125 C with res low both terms raise it. A supply-current limit over the whole range would ask for a bias that trades constant gm for constant current, which the specification does not ask for, so the rise is noted for the datasheet.

.. include:: crossings_tables.rst

Seen in the mismatch draws
--------------------------

The gain-of-two network of the benches is built of res_high_po units, 1 by 5 um. In a draw its ratio moves by 1 to 3 %, far more than the amplifier's own gain error, so the settle and start-up benches end a draw outside their bands and their post scripts stop with no figure (seen in an earlier crossings run that drew every bench). The function bench's sampled error in a draw is the network's matching too. Those benches therefore run here without mismatch, and the datasheet's application circuit says that the closed-loop gain is set by the matching of the feedback resistors.
