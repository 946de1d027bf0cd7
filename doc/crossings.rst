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

The corners are in ``benches/crossings.toml``, which includes the sign-off configuration, so the rows and their limits are the ones that CI holds. The command is ``signoff sim benches/crossings.toml ... --samples 2``: a row with a mismatch run (PSRR, offset, and the project's THD and DC gain rows) gets two seeded draws at each crossing, not thirty, and every other row is read from the run without mismatch.

The runs
--------

``make crossings`` makes two runs, here of the sources committed with this file, on 2026-12-25:

- extracted: the first stage extracted from ``build/layout/railfda_stage1.gds`` by the sign-off, and the other four blocks as schematics; about 6 minutes on 8 cores.
- schematic: the same command with ``--schematic``, which ``make crossings`` runs next; every block as schematic.

The tables below are written by ``tools/crossings_table.py``, which ``make crossings`` calls, from the ``values.csv`` of each run. Each cell is the worst value of the row at that crossing, over both modes, every supply point of the ICMR sweep, and both seeds where the row has a mismatch run.

Result
------

Every row is met at every crossing, in both runs. The closest figures on the extracted stage are the unity-gain phase margin, 59.8 deg at ss_cold_rlow in fast mode, the THD of the second seed, -84.5 dB at ff_cold_rhigh, the output stage's open-loop HD3, -70.9 dB against -57 dB at ff_cold_rhigh, and the 0.1 % settling time, 50.5 ns against the stretch limit of 60 ns at ff_hot_rhigh. The case that broke the first cut, the gain drop over input common mode at 3.0 V, is now at most 1.46 dB (ff_hot_rlow, fast), against 10.2 dB then at that crossing.

``make crossings`` still ends with an error, for one reason: ``signoff sim`` holds the two supply-current rows at the crossings too, and the specification states supply current at 3.3 V, 27 C and typical process alone. At ff_hot_rlow the amplifier draws 4.85 mA in fast mode and 1.12 mA in low power, 1.55 times its tt figure. The constant-gm bias sets gm by a res_high_po resistor, so its current goes as 1/(mu R^2); at 125 C with res low both terms raise it. The tables print these cells as read, not judged. A supply-current limit over the whole range would ask for a bias that trades constant gm for constant current, which the specification does not ask for; the rise is noted for the datasheet.

.. include:: crossings_tables.rst

Seen in the mismatch draws
--------------------------

With ``--samples 2`` the sign-off also runs the benches of the rows without a mismatch run at two seeds, prints their figures and judges none of them. Three things seen there are kept here, as no row holds them:

- The gain-of-two network of the benches is built of res_high_po units, 1 by 5 um. In a draw its ratio moves by 1 to 3 %: the function bench reads an output over source ratio of 2.009 to 2.048 over both runs, and the sampled error 0.1 to 0.84 %FS. A deck of the network alone at ss_cold_rlow, seeds 1 to 4, gives a resistor ratio of 1.981, 1.957, 2.056 and 2.011. The error is the network's matching, not the amplifier's, whose offset sigma over the two draws is at most 0.85 mV extracted. The datasheet's application circuit has to say so.
- For the same reason the settle bench ends 6 to 12 mV from its target in the draws, against a band of 0.97 mV, and its post stops with no figure.
- The start-up bench ends with the output common mode 11 mV (extracted) to 20 mV (schematic) below VOCM in the first draw, against its band of 10 mV, which the rows hold without mismatch. The CMFB pair and the folding sources set it.
