# railfda

railfda is a fully differential two-stage amplifier that drives the sampling capacitors of a 14-bit SAR converter on SKY130 at 3.3 V. A native NMOS input pair (nfet_05v0_nvt) feeds a PMOS folded cascode. The summing branches hold a floating class-AB control for a common-source output stage on each side. Miller capacitors with nulling resistors compensate the differential loop, and a continuous-time CMFB amplifier steers part of the folding current to set the output common mode. A constant-gm bias with start-up and power-down sets every current. MODE selects a fast setting or a low-power setting, which cuts the bias currents and switches in an extra compensation capacitor.

The circuit is hand-written SPICE in `ip/`, one leaf cell per file, and `ip/railfda.sp` only instantiates the cells. railfda has no clocked logic. MODE and PD are static levels, decoded by g5v0d10v5 inverters inside the blocks that use them.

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

Figures at tt from the run `signoff run signoff/railfda.toml` of 2026-12-24 (the CI run of the same sources gives the same figures). Every figure in this table comes from the schematic. The first stage is drawn (see below), but `signoff/railfda.toml` still simulates its schematic. The worst corner is the least favourable of tt, ss_hot, ff_cold and ss_cold. Where a row covers both modes, the tt column gives fast and low power.

| row | limit | tt (fast / low power) | worst corner | view |
|---|---|---|---|---|
| DC gain | at least 80 dB | 99.8 / 104.7 dB | 93.0 dB (ss_hot, fast) | schematic |
| unity-gain bandwidth, fast | at least 50 MHz | 80.4 MHz | 60.5 MHz (ss_hot) | schematic |
| phase margin, unity gain | at least 55 deg | 66.8 / 61.8 deg | 57.6 deg (ss_cold, low power) | schematic |
| phase margin, common-mode loop | at least 55 deg | 65.4 / 65.2 deg | 59.7 deg (ff_cold, low power) | schematic |
| gain drop over input common mode 0.6 to 2.6 V, 3.0 V | at most 6 dB | 0.15 / 0.34 dB | 4.41 dB (ss_hot, low power) | schematic |
| lowest gain over input common mode, 3.0 V | at least 74 dB | 99.1 / 103.7 dB | 91.5 dB (ss_hot, low power) | schematic |
| PSRR from VDD at 1 MHz, worst of 30 seeds | at least 40 dB | 66.0 dB | tt only | schematic |
| PSRR from VSS at 1 MHz, worst of 30 seeds | at least 40 dB | 63.2 dB | tt only | schematic |
| THD, 2 Vpp, 1 MHz, gain of two | at most -70 dB | -118.3 dB | -89.9 dB (ss_cold) | schematic |
| supply current, fast | at most 4 mA | 3.03 mA | tt only | schematic |
| supply current, low power | at most 1 mA | 0.69 mA | tt only | schematic |
| sampled error at the end of track, fast, tt | at most 0.1 %FS | 0.0038 %FS | tt only | schematic |
| sampled error at the end of track | at most 0.1 %FS | 0.0038 / 0.0040 %FS | 0.0104 %FS (ss_hot, low power) | schematic |
| start-up | at most 10 us | 1.38 / 1.46 us | 1.93 us (ss_cold, low power) | schematic |
| model settling against transistors | at most 15 % | open, no model yet | | |
| input noise at 1 MHz (stretch) | at most 12 nV/rtHz | 9.24 nV/rtHz | 11.54 nV/rtHz (ss_hot) | schematic, estimated from .noise |
| 0.1 % settling of a 1 V step (stretch) | at most 60 ns | 37.7 ns | 49.2 ns (ss_hot) | schematic |
| untrimmed offset, sigma of 30 seeds (stretch) | at most 5 mV | 1.56 mV | tt only | schematic |

The project adds rows of its own, held at every corner in the same run:

| row | limit | tt (fast / low power) | worst corner |
|---|---|---|---|
| output over source voltage in the gain-of-two loop | 1.999 to 2.001 | 1.9998 / 1.9998 | 1.9996 (ss_hot, low power) |
| open-loop HD2 of one output, 0.5 V peak into 6 kohm and 2 pF | at most -57 dB | -91.4 dB | -84.5 dB (ss_hot) |
| open-loop HD3 of one output, same drive | at most -57 dB | -101.1 dB | -71.7 dB (ss_cold) |
| droop of a held sample during a full-scale output step | at most 0.1 %FS | 0.0043 / 0.017 %FS | 0.033 %FS (ss_cold, fast) |
| bias supply current with PD high | at most 1 uA | 0.00005 uA | 0.0017 uA (ss_hot) |
| lowest PMOS cascode current, 1 V step | at least 1 uA | 113 / 22 uA | 10.5 uA (ss_cold, low power) |
| lowest PMOS cascode current, function staircase | at least 1 uA | 68.7 / 7.2 uA | 1.8 uA (ss_cold, low power) |

The run ends in SIGNOFF OPEN, because the model row is still open. The open items and their reasons are in `signoff/pending`, which the test command prints.

![Open-loop gain](doc/plots/loop_tt.png)

![Settling](doc/plots/settle_tt.png)

The plots are made by `make plots` from the loop and settle benches at tt (schematic).

## First-stage layout

The first stage is drawn by `layout/railfda_stage1.py`, a gdstk script that reads the w, l and nf of every device from `ip/railfda_stage1.sp`, so a resize redraws it. `make layout` writes `build/layout/railfda_stage1.gds`, which is built in CI and never committed. The cell is 61.7 x 136.6 um and holds, from VSS up:
- the NMOS sinks and their cascodes, in two rows with the p and n units interleaved;
- the native pair as a two-dimensional common centroid (ABBA over BAAB) with a dummy at each row end, between the two halves of the tail, in one p-tap guard ring;
- the PMOS cascodes (pcp on the left half, pcn mirrored on the right) and the interleaved rows of the fixed and steered folding sources, in one n-well with its own tap ring.

Each row has met2 straps across it, and met3 trunks join the rows at mirrored positions, so foldp and foldn, pgate_p and pgate_n, and ngate_p and ngate_n carry equal wiring. Every port is labelled on metal at the cell edge.

Every source and drain stripe is drawn 0.29 um long (one contact and 0.06 um to each gate) in all three device types. A stripe between two fingers is shared by both.

`signoff/railfda_stage1.toml` judges the drawing on its own: DRC in the kit's KLayout deck and in Magic's full rules, LVS, extraction, and the DC gain row with the extracted stage and the other blocks as schematics at every corner. Its planted fault gates the pair's dummies from INP, and LVS catches it. The last run gave:

| check | result |
|---|---|
| DRC | no violation |
| LVS | 19 devices and 13 ports match |
| wiring capacitance | 1351 fF |
| DC gain, worst of five corners and both modes | 82.3 dB (ss_hot_rlow, low power) |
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

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, matplotlib and gdstk, and `signoff`, the sign-off command. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

The test command, which CI runs through `.ci/run`:

```
make test
```

It builds the gm/ID tables, runs the pytest cases, draws the first stage, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. The CI run on a clean clone took 107 s on 8 cores (2026-12-24), against an aim of 30 minutes, before the first-stage configuration was added. That configuration alone takes about 40 s on 3 cores.

The main job, on a fresh machine:

```
make main
```

It builds the tables at every corner, runs the sign-off and prints its table of results. While designing, `make sim BENCH=loop CORNER=tt` runs one bench at one corner.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | the top cell and the five leaf cells |
| `benches/` | one ngspice deck per bench, the SAR load, the gain-of-two network and the post scripts |
| `model/` | waveform reading, harmonic and settling extraction used by the post scripts |
| `tools/gmid.py` | gm/ID tables from ngspice sweeps, and the sizing lookup |
| `layout/` | the layout script of the first stage |
| `tools/plot_layout.py` | the picture of a GDS cell |
| `tests/faults/` | the planted faults |
| `signoff/` | the sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review, failure notes, plots |
