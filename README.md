# railfda

railfda is a fully differential two-stage amplifier that drives the sampling capacitors of a 14-bit SAR converter on SKY130 at 3.3 V. A native NMOS input pair (nfet_05v0_nvt) feeds a PMOS folded cascode. The summing branches hold a floating class-AB control for a common-source output stage on each side. Miller capacitors with nulling resistors compensate the differential loop, and a continuous-time CMFB amplifier steers part of the folding current to set the output common mode. A constant-gm bias with start-up and power-down sets every current. MODE selects a fast setting or a low-power setting, which cuts the bias currents and switches in an extra compensation capacitor.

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
- extracted: `signoff run signoff/railfda.toml`, the run that CI makes. The first stage is extracted from its drawing and the other four blocks are schematics.
- schematic: `signoff sim signoff/railfda.toml BENCHES --schematic`, every block as schematic.

The extraction gives wiring capacitance only; junction areas are in the schematic already, so the DC rows read the same in both. `signoff` labels every row "met on the schematic" in both runs, though the netlists of the extracted run name the first stage as extracted by Magic. Where a row covers both modes, the tt column gives fast and low power. The worst corner is the least favourable of the five, over both modes.

| row | limit | tt, schematic | tt, extracted | worst, schematic | worst, extracted |
|---|---|---|---|---|---|
| DC gain | at least 80 dB | 98.8 / 104.6 dB | 98.8 / 104.6 dB | 88.3 dB (ss_hot_rlow, fast) | 88.3 dB (ss_hot_rlow, fast) |
| unity-gain bandwidth, fast | at least 50 MHz | 80.9 MHz | 80.7 MHz | 60.8 MHz (ss_hot) | 60.6 MHz (ss_hot) |
| phase margin, unity gain | at least 55 deg | 68.0 / 66.5 deg | 66.8 / 65.7 deg | 63.1 deg (ss_cold, low power) | 61.9 deg (ff_cold, low power) |
| phase margin, common-mode loop | at least 55 deg | 68.8 / 66.6 deg | 66.4 / 64.3 deg | 61.2 deg (ff_cold, low power) | 58.5 deg (ff_cold, low power) |
| gain drop over input common mode 0.6 to 2.6 V, 3.0 V | at most 6 dB | 0.12 / 0.36 dB | 0.12 / 0.36 dB | 2.21 dB (ss_hot_rlow, fast) | 2.21 dB (ss_hot_rlow, fast) |
| lowest gain over input common mode, 3.0 V | at least 74 dB | 98.2 / 103.4 dB | 98.2 / 103.4 dB | 86.1 dB (ss_hot_rlow, fast) | 86.1 dB (ss_hot_rlow, fast) |
| PSRR from VDD at 1 MHz, worst of 30 seeds | at least 40 dB | 65.2 dB | 66.3 dB | tt only | tt only |
| PSRR from VSS at 1 MHz, worst of 30 seeds | at least 40 dB | 66.9 dB | 65.3 dB | tt only | tt only |
| THD, 2 Vpp, 1 MHz, gain of two | at most -70 dB | -115.9 dB | -115.4 dB | -90.4 dB (ss_cold) | -90.2 dB (ss_cold) |
| supply current, fast | at most 4 mA | 3.13 mA | 3.13 mA | tt only | tt only |
| supply current, low power | at most 1 mA | 0.71 mA | 0.71 mA | tt only | tt only |
| sampled error at the end of track, fast, tt | at most 0.1 %FS | 0.0044 %FS | 0.0042 %FS | tt only | tt only |
| sampled error at the end of track | at most 0.1 %FS | 0.0044 / 0.0040 %FS | 0.0042 / 0.0040 %FS | 0.0126 %FS (ss_hot_rlow, fast) | 0.0126 %FS (ss_hot_rlow, fast) |
| start-up | at most 10 us | 1.27 / 1.59 us | 1.28 / 1.61 us | no figure at ss_hot_rlow, fast (see below); 2.17 us elsewhere (ss_cold, low power) | 2.21 us (ss_cold, low power) |
| model settling against transistors | at most 15 % | 3.4 % | 4.1 % | 6.3 % (ss_hot_rlow) | 7.5 % (ss_hot_rlow) |
| input noise at 1 MHz (stretch) | at most 12 nV/rtHz | 9.00 nV/rtHz | 8.98 nV/rtHz | 11.47 nV/rtHz (ss_hot_rlow) | 11.44 nV/rtHz (ss_hot_rlow) |
| 0.1 % settling of a 1 V step (stretch) | at most 60 ns | 37.9 ns | 37.2 ns | 49.4 ns (ss_hot) | 48.8 ns (ss_hot) |
| untrimmed offset, sigma of 30 seeds (stretch) | at most 5 mV | 1.45 mV | 1.65 mV | tt only | tt only |

On the schematic, the start-up bench's case with grounded sources ends with the output common mode 10.8 mV above VOCM at ss_hot_rlow in fast mode, outside its 10 mV band, so that corner has no figure; the extracted run, which CI judges, ends 9.6 mV above. doc/failures.rst keeps the note. Input noise is estimated from `.noise`, as ngspice devices are silent in transient.

The project adds rows of its own, held at every corner in the same runs (extracted figures; the schematic run's worst figures differ from these by at most 0.7 uA, 0.008 %FS and 1.4 dB):

| row | limit | tt (fast / low power) | worst corner |
|---|---|---|---|
| output over source voltage in the gain-of-two loop | 1.999 to 2.001 | 1.9998 / 1.9998 | 1.9995 (ss_hot_rlow, fast) |
| open-loop HD2 of one output, 0.5 V peak into 6 kohm and 2 pF | at most -57 dB | -91.4 dB | -83.7 dB (ss_hot) |
| open-loop HD3 of one output, same drive | at most -57 dB | -98.1 dB | -71.9 dB (ss_cold) |
| droop of a held sample during a full-scale output step | at most 0.1 %FS | 0.0056 / 0.013 %FS | 0.039 %FS (ss_hot_rlow, low power) |
| bias supply current with PD high | at most 1 uA | 0.00006 uA | 0.0020 uA (ss_hot_rlow) |
| lowest PMOS cascode current, 1 V step | at least 1 uA | 112 / 22 uA | 10.7 uA (ss_cold, low power) |
| lowest PMOS cascode current, function staircase | at least 1 uA | 66 / 7.1 uA | 1.9 uA (ss_cold, low power) |
| folding source Vsd over its saturation voltage | at least 50 mV | 172 / 206 mV | 122 mV (ss_cold, fast) |
| sink Vds over its saturation voltage | at least 50 mV | 141 / 242 mV | 102 mV (ss_cold, fast) |
| THD, every one of 30 seeds, tt | at most -70 dB | -92.5 dB | tt only |
| DC gain, every one of 30 seeds, tt | at least 80 dB | 98.2 / 103.5 dB | tt only |
| model error at the end of the 100 ns track, fast | at most 0.1 %FS | 0.0034 %FS | 0.0101 %FS (ss_hot_rlow) |
| model error at the end of the 1 us track, low power | at most 0.1 %FS | 0.0032 %FS | 0.0060 %FS (ss_hot_rlow) |

Both configurations end in SIGNOFF PASS, and `signoff/pending` is empty. The model rows come from the command bench `model` (`benches/model_bench.py`), which simulates the blocks at each corner, with the extracted first stage, and runs the transistor settling transient beside the model's prediction. Its schematic column comes from `signoff sim signoff/railfda.toml model --schematic` of the same day. Three planted faults are caught: the cascode-bias and Miller-capacitor faults below in this configuration, and the layout fault in the first-stage configuration.

The cascode lines pbc and nbc come from Sooch stacks, so each folding source and sink keeps its saturation voltage plus a fixed margin at every corner; the two margin rows above hold it, and the planted fault `tests/faults/pbc_lower_pfet_too_wide.patch` (the lower pfet of the pbc stack copied at the width of the upper one) is caught by the fold-margin row. The CMFB pair is native, like the input pair.

The planted fault `tests/faults/miller_caps_sized_per_side.patch` draws each Miller capacitor for the whole capacitance of its side, so Cc doubles. The model's error at the end of the 100 ns track rises to 0.38 %FS at ss_hot, and the fast track-error row catches it.

`make crossings` runs every bench once, outside CI, at the four crossings of the specification's ranges that the locked corners never pair. doc/crossings.rst has its tables for the extracted stage and the schematic: every row is met at every crossing, and the supply current, which the specification states at tt alone, reads 4.85 mA at ff, 125 C, 3.0 V, res low.

![Open-loop gain](doc/plots/loop_tt.png)

![Settling](doc/plots/settle_tt.png)

The plots are made by `make plots` from the loop and settle benches at tt, with the extracted first stage. The datasheet has the other typical curves.

## First-stage layout

The first stage is drawn by `layout/railfda_stage1.py`, a gdstk script that reads the w, l and nf of every device from `ip/railfda_stage1.sp`, so a resize redraws it. `make layout` writes `build/layout/railfda_stage1.gds`, which is built in CI and never committed. The cell is 61.7 x 136.6 um and holds, from VSS up:
- the NMOS sinks and their cascodes, in two rows with the p and n units interleaved;
- the native pair as a two-dimensional common centroid (ABBA over BAAB) with a dummy at each row end, between the two halves of the tail, in one p-tap guard ring;
- the PMOS cascodes (pcp on the left half, pcn mirrored on the right) and the interleaved rows of the fixed and steered folding sources, in one n-well with its own tap ring.

Each row has met2 straps across it, and met3 trunks join the rows at mirrored positions, so foldp and foldn, pgate_p and pgate_n, and ngate_p and ngate_n carry equal wiring. Every port is labelled on metal at the cell edge.

Every source and drain stripe is drawn 0.29 um long (one contact and 0.06 um to each gate) in all three device types. A stripe between two fingers is shared by both. The schematic's junction areas and perimeters are those of the drawing.

`signoff/railfda_stage1.toml` judges the drawing on its own: DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction, and the DC gain row with the extracted stage and the other blocks as schematics at every corner. Its planted fault gates the pair's dummies from INP, and LVS catches it. The run of 2026-12-25 (`signoff run signoff/railfda_stage1.toml`, 26 s) gave SIGNOFF PASS:

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | match |
| extraction | wiring capacitance only |
| DC gain, worst of five corners and both modes | 88.3 dB (ss_hot_rlow, fast) |
| area | 8421.5 um2 |
| planted fault | caught by LVS |

![First-stage layout](doc/plots/stage1_layout.png)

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

It builds the gm/ID tables, runs the pytest cases, draws the first stage, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The CI run of `.ci/run` on a clean clone with an empty HOME took 602 s and 656 s in two runs on 8 cores (2026-12-25), against an aim of 30 minutes. The main configuration takes most of it, with the extracted first stage at five corners, the 30-seed mismatch rows, the model bench and two planted faults; the first-stage configuration takes about 60 s.

The main job, on a fresh machine:

```
make main
```

It installs the packages, builds the tables at every corner, draws the first stage, runs the sign-off of the main configuration and prints its table of results. On a clean clone with an empty HOME it took 519 s on 8 cores (2026-12-25). After it, `make datasheet` runs the datasheet's own benches at tt and writes the tables of doc/datasheet.rst from its run, and `make plots` draws the curves. While designing, `make sim BENCH=loop CORNER=tt` runs one bench at one corner. `make crossings` runs every bench at the four crossings of the specification's ranges, outside CI, and rewrites the tables of doc/crossings.rst.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | the top cell and the five leaf cells |
| `benches/` | one ngspice deck per bench, the SAR load, the gain-of-two network and the post scripts |
| `model/` | the amplifier model, and the waveform reading, harmonic and settling extraction used by the post scripts |
| `tools/datasheet.py` | the tables of doc/datasheet.rst, from a sign-off run |
| `tools/model_records.py` | the model's THD and track-error curves, with the transistor points |
| `benches/datasheet.toml` | the power-down, mode-change and noise-density benches of the datasheet, for `make datasheet` |
| `tools/gmid.py` | gm/ID tables from ngspice sweeps, and the sizing lookup |
| `layout/` | the layout script of the first stage |
| `tools/plot_layout.py` | the picture of a GDS cell |
| `tools/crossings_table.py` | the tables of doc/crossings.rst, from the crossings runs |
| `benches/crossings.toml` | the crossings of the specification's ranges, for `make crossings` |
| `tests/faults/` | the planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | datasheet, model, design review, failure notes, crossings, plots |
