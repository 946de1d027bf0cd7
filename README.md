# railfda

railfda is a fully differential two-stage amplifier that drives the sampling capacitors of a 14-bit SAR converter on SKY130 at 3.3 V. A native NMOS input pair (nfet_05v0_nvt) feeds a PMOS folded cascode. The summing branches hold a floating class-AB control for a common-source output stage on each side. Miller capacitors with nulling resistors compensate the differential loop, and a continuous-time CMFB amplifier steers part of the folding current to set the output common mode. A second, slow pair in the CMFB integrates the same error, so the mirror ratio errors that set the output common mode are divided by about 40 dB more gain while the error pair keeps the loop's crossover. A tenth of the input pair and tail feeds the diode of the fixed folding sources, so the balance of the folding nodes does not move with the input common mode. A constant-gm bias with start-up and power-down sends currents to local diodes in the other blocks, and voltages only on the cascode lines. MODE selects a fast setting or a low-power setting, which cuts the bias currents and switches in an extra compensation capacitor.

The circuit is hand-written SPICE in `ip/`, one leaf cell per file, and `ip/railfda.sp` only instantiates the cells. railfda has no clocked logic. MODE and PD are static levels, decoded by g5v0d10v5 inverters inside the blocks that use them, so there is no RTL, no reset test and no OpenROAD flow.

The datasheet is doc/datasheet.rst, and the model of settling, distortion and noise is described in doc/model.rst.

```
 PD, MODE --> [ bias ] --> bias lines to every block
                                 |
 INP ---> [ stage1 ] --pgate_p, ngate_p--> [ outstage ] ---+---> OUTP
 INN ---> [        ] --pgate_n, ngate_n--> [          ] ---+---> OUTN
              ^ cmc              ^                         |
              |                  +------ [ comp ] <--------+
              +--------- [ cmfb ] <--- OUTP, OUTN, VOCM ---+
```

## Results

Figures from two runs of 2026-12-25 on the same sources, at the five locked corners (tt, ss_hot, ff_cold, ss_cold and ss_hot_rlow):
- extracted: `signoff run signoff/railfda.toml` in the clean-clone CI run, with all five blocks extracted from their drawings.
- schematic: `signoff sim signoff/railfda.toml BENCHES --corner tt,ss_hot,ff_cold,ss_cold,ss_hot_rlow --schematic` outside CI, every block as schematic.

The extraction gives wiring capacitance only, and the schematics carry the junction areas of the drawing, so the DC rows read nearly the same in both; the extracted wiring and the compensation's extracted MIM capacitance (4.4 % high, see the design review's E1) take up to 4 MHz of bandwidth and up to 3.4 deg of margin. Every row of the extracted run reads "met". The blocks meet in the top netlist, because the top cell is not drawn yet. Where a row covers both modes, the tt column gives fast and low power. The worst corner is the least favourable of the five, over both modes.

| row | limit | tt, schematic | tt, extracted | worst, schematic | worst, extracted |
|---|---|---|---|---|---|
| DC gain | at least 80 dB | 98.8 / 104.8 dB | 98.8 / 104.8 dB | 88.5 dB (ss_hot_rlow, fast) | 88.6 dB (ss_hot_rlow, fast) |
| unity-gain bandwidth, fast | at least 50 MHz | 80.6 MHz | 76.6 MHz | 60.6 MHz (ss_hot) | 57.7 MHz (ss_hot) |
| phase margin, unity gain | at least 55 deg | 68.6 / 68.1 deg | 66.8 / 67.0 deg | 65.8 deg (ff_cold, fast) | 64.0 deg (ff_cold, fast) |
| phase margin, common-mode loop | at least 55 deg | 71.8 / 69.7 deg | 69.7 / 66.3 deg | 65.0 deg (ff_cold, low power) | 62.0 deg (ff_cold, low power) |
| gain drop over input common mode 0.6 to 2.6 V, 3.0 V | at most 6 dB | 0.11 / 0.39 dB | 0.11 / 0.39 dB | 2.43 dB (ss_hot_rlow, fast) | 2.35 dB (ss_hot_rlow, fast) |
| lowest gain over input common mode, 3.0 V | at least 74 dB | 98.2 / 103.8 dB | 98.2 / 103.8 dB | 86.1 dB (ss_hot_rlow, fast) | 86.3 dB (ss_hot_rlow, fast) |
| PSRR from VDD at 1 MHz, worst of 30 seeds | at least 40 dB | 68.1 dB | 68.4 dB | tt only | tt only |
| PSRR from VSS at 1 MHz, worst of 30 seeds | at least 40 dB | 69.6 dB | 69.7 dB | tt only | tt only |
| THD, 2 Vpp, 1 MHz, gain of two | at most -70 dB | -110.6 dB | -113.7 dB | -91.0 dB (ss_cold) | -89.1 dB (ss_cold) |
| supply current, fast | at most 4 mA | 3.39 mA | 3.39 mA | tt only | tt only |
| supply current, low power | at most 1 mA | 0.770 mA | 0.770 mA | tt only | tt only |
| sampled error at the end of track, fast, tt | at most 0.1 %FS | 0.0041 %FS | 0.0039 %FS | tt only | tt only |
| sampled error at the end of track | at most 0.1 %FS | 0.0041 / 0.0037 %FS | 0.0039 / 0.0037 %FS | 0.0118 %FS (ss_hot_rlow, fast) | 0.0116 %FS (ss_hot_rlow, fast) |
| start-up | at most 10 us | 1.74 / 4.18 us | 1.81 / 4.43 us | 7.26 us (ss_cold, low power) | 7.73 us (ss_cold, low power) |
| model settling against transistors | at most 15 % | 4.5 % | 5.1 % | 7.1 % (ss_hot_rlow) | 7.8 % (ss_hot_rlow) |
| input noise at 1 MHz (stretch) | at most 12 nV/rtHz | 8.88 nV/rtHz | 8.86 nV/rtHz | 11.31 nV/rtHz (ss_hot_rlow) | 11.28 nV/rtHz (ss_hot_rlow) |
| 0.1 % settling of a 1 V step (stretch) | at most 60 ns | 37.7 ns | 38.9 ns | 49.1 ns (ss_hot) | 50.7 ns (ss_hot) |
| untrimmed offset, sigma of 30 seeds (stretch) | at most 5 mV | 1.80 mV | 1.57 mV | tt only | tt only |

Start-up takes longer than it did before the CMFB gained its slow path (2.2 us at worst then): after a supply ramp the slow path's integrator sits at a rail, and the small error that the fast pair leaves brings it back slowly. doc/failures.rst has the versions tried. Input noise is estimated from `.noise`, as ngspice devices are silent in transient.

The project adds rows of its own, held at every corner in the same runs. The table gives the extracted figures. The schematic run's worst figures differ from these by at most 0.9 uA of cascode current, 1.2 mV of fold and sink margin, 0.1 mV of output common mode, 0.4 dB of gain and THD and 1.5 dB of open-loop HD3 (-72.5 against -71.0 dB at ss_cold). The droop of a held sample differs most: 0.024 / 0.025 %FS at tt on the schematic against 0.0038 / 0.0059 %FS extracted, and 0.034 %FS at worst (ss_cold, fast) against 0.039 %FS. The stress row reads the drawings alone.

| row | limit | tt (fast / low power) | worst corner |
|---|---|---|---|
| output over source voltage in the gain-of-two loop | 1.999 to 2.001 | 1.9998 / 1.9998 | 1.9995 (ss_hot_rlow, fast) |
| open-loop HD2 of one output, 0.5 V peak into 6 kohm and 2 pF | at most -57 dB | -92.7 dB | -82.0 dB (ss_hot) |
| open-loop HD3 of one output, same drive | at most -57 dB | -98.0 dB | -71.0 dB (ss_cold) |
| droop of a held sample during a full-scale output step | at most 0.1 %FS | 0.0038 / 0.0059 %FS | 0.039 %FS (ff_cold, low power) |
| bias supply current with PD high | at most 1 uA | 0.0003 uA | 0.0023 uA (ss_hot_rlow) |
| whole-amplifier supply current with PD high | at most 1 uA | 0.0008 uA | 0.014 uA (ss_hot_rlow) |
| lowest PMOS cascode current, 1 V step | at least 1 uA | 96 / 19 uA | 8.7 uA (ss_cold, low power) |
| lowest PMOS cascode current, function staircase | at least 1 uA | 47 / 5.0 uA | 1.19 uA (ss_cold, low power) |
| folding source Vsd over its saturation voltage | at least 50 mV | 168 / 211 mV | 119 mV (ss_cold, fast) |
| sink Vds over its saturation voltage | at least 50 mV | 144 / 244 mV | 104 mV (ss_cold, fast) |
| output common mode against VOCM, input common mode 0.6 to 2.6 V, VOCM 1.5 to 1.8 V, 3.0 and 3.6 V | within 5 mV | 0.07 / 0.02 mV | 0.10 mV (ss_hot_rlow, fast, 3.0 V) |
| output common mode against VOCM, every one of 30 seeds, tt | within 10 mV | 3.27 / 3.22 mV | tt only |
| ratio error that island stress adds to each held mirror pair, both modes' currents | within 0.5 % | 0.24 % | 0.31 % (ff_cold) |
| THD, every one of 30 seeds, tt | at most -70 dB | -93.6 dB | tt only |
| DC gain, every one of 30 seeds, tt | at least 80 dB | 97.8 / 104.0 dB | tt only |
| model error at the end of the 100 ns track, fast | at most 0.1 %FS | 0.0032 %FS | 0.0096 %FS (ss_hot_rlow) |
| model error at the end of the 1 us track, low power | at most 0.1 %FS | 0.0030 %FS | 0.0056 %FS (ss_hot_rlow) |
| model input noise at 1 MHz against `.noise`, fast | within 15 % | -2.0 % | -2.3 % (ss_hot_rlow) |

The main configuration and the configurations of the five drawn blocks end in SIGNOFF PASS. The top cell's configuration, `signoff/railfda_top.toml`, ends in SIGNOFF OPEN: the top cell is not drawn yet, so its locked row, the unity-gain phase margin of the amplifier extracted from its drawn top, runs on the schematics (65.8 deg at worst, ff_cold, fast) and stays in `signoff/pending`. The model rows come from the command bench `model` (`benches/model_bench.py`), which simulates the blocks at each corner and runs the transistor settling transient beside the model's prediction. Four planted faults are caught: the cascode-bias and Miller-capacitor faults below in this configuration, the first stage's layout fault in its configuration, and the CMFB's layout fault in its own.

The cascode lines pbc and nbc come from Sooch stacks, so each folding source and sink keeps its saturation voltage plus a fixed margin at every corner; the two margin rows above hold it, and the planted fault `tests/faults/pbc_lower_pfet_too_wide.patch` (the lower pfet of the pbc stack copied at the width of the upper one, redrawn into the bias layout) is caught by the fold-margin row.

The planted fault `tests/faults/miller_caps_sized_per_side.patch` draws each Miller capacitor for the whole capacitance of its side, so Cc doubles, and the model's fast track-error row catches it.

The planted fault `tests/faults/cmfb_nbc_on_nb.patch` lands the CMFB's nbc trunk on the tail's nb bus, a one-line slip in the layout script, and LVS catches it.

`make crossings` runs every bench at the four crossings of the specification's ranges that the locked corners never pair. doc/crossings.rst has its tables for the whole extracted amplifier and the schematic: every row is met at every crossing, and the supply current, which the specification states at tt alone, reads 5.21 mA at ff, 125 C, 3.0 V, res low.

![Open-loop gain](doc/plots/loop_tt.png)

![Settling](doc/plots/settle_tt.png)

The plots are made by `make plots` from the loop and settle benches at tt of the clean-clone CI run, with the drawn blocks extracted. The datasheet has the other typical curves.

## Layout

All five blocks are drawn, each by a short gdstk script in `layout/` that reads the w, l and nf of every device from its schematic, so a resize redraws it. The layers, rules, device rows, dummies, taps, rings and labels are in `layout/railfda_layout.py`, which every block script shares, so a script holds little more than its floor plan. `make layout` writes the GDS of each block under `build/layout/`, built in CI and never committed, with a table of the island distances (sa, sb) of every drawn finger beside it.

| block | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| railfda_stage1 | 104.8 x 134.2 | 14,057 | 1,941 |
| railfda_cmfb | 109.7 x 130.9 | 14,348 | 1,414 |
| railfda_bias | 132.7 x 94.8 | 12,570 | 1,915 |
| railfda_outstage | 82.6 x 59.4 | 4,909 | 802 |
| railfda_comp | 119.5 x 137.3 | 16,408 | 1,326 |

The sizes come from the layout scripts, and the areas and wiring capacitance from the sign-off of each block in the clean-clone CI run of 2026-12-25. The CMFB's slow path (its integrating capacitor, its pfet load in four islands of identical geometry and their source resistors) takes more than half of its cell. The compensation is the largest cell: its six MIM capacitors, two of 2.74 pF in the Miller network and one of 3.2 pF for low power on each side, take most of it.

Every current mirror's reference sits inside its mirror's island, with two dummy fingers at each end, at the place where the mean length-of-diffusion term of its fingers equals that of its mirror's. Where the sources of a mirror's devices are different nets, as in the bias legs behind their mode switches and the CMFB's slow load, the devices sit in islands of identical geometry. The kit models the shift of threshold and mobility with these distances, which Magic's extraction does not carry, so the command bench `stress` (`benches/stress.py`) simulates every mirror pair of the drawn blocks at each corner, each finger as its own device at its drawn sa and sb, at both modes' currents. The project row `stress` holds the pairs that set the output common mode and the signal path's currents to 0.5 %.

The output stage is two halves mirrored about the vertical axis, the output pfets in their n-well above the output nfets, with the floating class-AB pair between them on short gate wires and each replica inside the island of the device it copies. Each output runs on two 0.8 um met2 straps over each row, over three times the width that the kit's met2 rating asks for the 1.31 mA that a full-scale step draws from the output pfet at ss_hot; the script stops if they are narrower. In the compensation the OUTP and OUTN networks are mirrored about the axis. Each MIM capacitor's met3 bottom plate, with its capacitance to the substrate, sits on the output, which the output stage drives, and not on the node between the capacitor and its nulling resistor, which hangs on a high-impedance gate. Each nulling resistor is straight, beside its capacitor, between dummies. The capacitors sit outermost, and a KLayout query of the drawn cell, run once outside CI, finds on each capacitor's area only its own met4 top plate and its side's met3 bottom plate, so no other net crosses a capacitor on met3 or met4.

Every source and drain stripe is drawn 0.29 um long, and a stripe between two fingers is shared. The schematics' junction areas and perimeters are those of the drawing, which each script prints with `--junctions`.

Each drawn block has a configuration of kind analog, `signoff/<cell>.toml`, that runs DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction, and the locked row that its drawing moves most, with the other blocks as schematics. In the clean-clone CI run of 2026-12-25 each ended in SIGNOFF PASS:

| block | locked row | worst of five corners | planted fault |
|---|---|---|---|
| railfda_stage1 | DC gain, both modes | 88.5 dB (ss_hot_rlow, fast) | the pair's dummies gated from INP, caught by LVS |
| railfda_cmfb | common-mode phase margin, both modes | 63.8 deg (ff_cold, low power) | the nbc trunk landing on the nb bus, caught by LVS |
| railfda_bias | PSRR from VDD, worst of 30 seeds | 69.3 dB (tt) | none |
| railfda_outstage | unity-gain phase margin, both modes | 65.0 deg (ff_cold, fast) | none |
| railfda_comp | unity-gain phase margin, both modes | 66.3 deg (ff_cold, low power) | none |

![Drawn blocks](doc/plots/layout.png)

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, 3.3 V nominal |
| VSS | ground | also the substrate and the body of the native pair |
| INP, INN | input | common mode 0.6 to 2.6 V |
| OUTP, OUTN | output | OUTP rises with INP; each drives 2 pF through the SAR sampling switch |
| VOCM | input | output common mode, 1.65 V nominal |
| MODE | input | high selects fast, low selects low power |
| PD | input | high powers down, with the outputs at high impedance |

## Tools

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 or later with the packages of `requirements.txt` (numpy, scipy, pytest, matplotlib and gdstk), and `signoff`, the sign-off command. `make test` and `make main` install the packages from `requirements.txt` themselves, and stop with a message, before anything is built, when ngspice, `signoff` or the kit is missing. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

The test command, which CI runs through `.ci/run`:

```
make test
```

It builds the gm/ID tables, runs the pytest cases, draws the five blocks, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The last CI run of `.ci/run` on a clean clone with an empty HOME took 1548 s on 8 cores (2026-12-25), within the specification's aim of 30 minutes. The main configuration takes 1396 s of it (1199 s of rows and 197 s of planted faults). An earlier clean-clone run of the same day, on the same circuits and benches but for the gain bench's nodesets, took 2041 s, with 1598 s of rows; its figures, which the tables above give, agree with the last run's to 1e-7 dB, and these runs do not show why their times differ. With all five blocks extracted finger by finger the transients run several times slower than on the schematics, and the 30-seed THD row alone makes 30 of them. A two-core run was not made; cutting CI to fit two cores is the next open issue.

The main job, on a fresh machine:

```
make main
```

It installs the packages, builds the tables at every corner, draws the blocks, runs the sign-off of the main configuration and prints its table of results. After it, `make datasheet` runs the datasheet's own benches at tt and writes the tables of doc/datasheet.rst from its run, and `make plots` draws the curves and the sheet of the drawn blocks. While designing, `make sim BENCH=loop CORNER=tt` runs one bench at one corner. `make crossings` runs every bench at the four crossings of the specification's ranges, outside CI, rewrites the tables of doc/crossings.rst, and exits 0 when every row stated over the ranges is met.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | the top cell and the five leaf cells |
| `benches/` | one ngspice deck per bench, the SAR load, the gain-of-two network, the post scripts and the stress bench |
| `model/` | the amplifier model, and the waveform reading, harmonic and settling extraction used by the post scripts |
| `tools/datasheet.py` | the tables of doc/datasheet.rst, from a sign-off run |
| `tools/model_records.py` | the model's THD and track-error curves, with the transistor points |
| `tools/model_table.py` | the table of doc/model.rst that sets the model beside the transistors, from a sign-off run |
| `benches/datasheet.toml` | the power-down, mode-change, noise-density and supply-ripple benches of the datasheet, for `make datasheet` |
| `tools/gmid.py` | gm/ID tables from ngspice sweeps, and the sizing lookup |
| `layout/` | the layout scripts of the drawn blocks and the module they share |
| `tools/plot_layout.py` | the sheet of the drawn blocks |
| `tools/crossings_table.py` | the tables of doc/crossings.rst, from the crossings runs |
| `benches/crossings.toml` | the crossings of the specification's ranges, for `make crossings` |
| `tests/faults/` | the planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | datasheet, model, design review, failure notes, crossings, plots |
