.subckt railfda_bias VDD VSS PD MODE nbs nbf pbs nbc pbc iabn iabp

* Junction areas are those of the drawing, whose 0.29 um stripes are shared between fingers.

* CONSTANT-GM CORE
* A beta multiplier: XMcn2 is four times XMcn1 and sits on one resistor unit, so the
* gm of every device on these lines follows the resistor rather than the process.
* Every leg has a mode-switch dummy or a switch, so all legs see the same Vds.
XMcn1 nmirror nmirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=1 nf=2 ad=1.812 as=3.625 pd=13.08 ps=26.16   $ core diode, at the density of the nb line; 11 uA, gm/ID 13.2 at L 1u, table tt
XMcn2 pmirror nmirror degen VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=8 ad=7.25 as=14.5 pd=52.32 ps=104.6   $ four times XMcn1, sets the beta-multiplier ratio; 10 uA, gm/ID 17.7 at L 1u, table tt
XRcore degen VSS VSS sky130_fd_pr__res_high_po w=1 l=18.6   $ one resistor unit, 10 uA at tt
XMcs1 core_left VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ dummy of a mode switch, on, so the core legs match the switched legs
XMcp1 nmirror pmirror core_left VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16   $ core pfet unit, L 2u for output resistance; 11 uA, gm/ID 8.2 at L 2u, table tt
XMcs2 core_right VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ dummy of a mode switch, on
XMcp2 pmirror pmirror core_right VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16   $ core pfet unit, diode; 10 uA, gm/ID 8.3 at L 2u, table tt

* START-UP
XMsu1 start PD pullup VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.0725 pd=1.58 ps=0.79   $ weak pull-up, under 1 uA with XMsu0
XMsu0 pullup PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.0725 as=0.145 pd=0.79 ps=1.58   $ second of the series pull-up pair
XMsu2 start nmirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ overpowers the pull-up once the core runs
XMsu3 pmirror start nmirror VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ injects a few uA into the core until it runs
XMsu4 start PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ holds the start node low in power-down, minimum size

* PD INPUT
XMpdp pdb PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ minimum size inverter
XMpdn pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ minimum size inverter

* MODE INPUT
* The pull-down is a current sink from the core rather than a logic nfet, so no
* nfet sits fully on in fast mode and .noise stays valid.
XMmdp slow MODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ minimum size inverter
XMmdn slow nmirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ pull-down from the core, 2 uA, so no logic nfet sits fully on in fast mode
XMmdq slow pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ minimum size, holds slow high in power-down

* PBC LINE
* A Sooch stack at the folding cascodes' density: the narrow lower pfet sits in triode, so
* every device under a pbc cascode keeps its saturation voltage plus a margin that follows
* the overdrive rather than I R. The stack current follows MODE like stage 1, and its sink
* comes from an uncascoded diode, so pbc never waits for a line that needs pbc. In low power
* the lower pfet loses its fast part, which keeps the core-density legs under pbc saturated.
XMws1 wtop1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.3625 pd=5.58 ps=2.79   $ dummy of a mode switch, on, half size for a half unit
XMwm1 w pmirror wtop1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11 l=2 nf=1 ad=1.595 as=3.19 pd=11.29 ps=22.58   $ w leg, half unit in both modes; 5 uA, gm/ID 8.3 at L 2u, table tt
XMws2 wtop2 slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=0.5 nf=3 ad=1.45 as=1.087 pd=11.16 ps=8.37   $ mode switch of three half units, off in low power
XMwm2 w pmirror wtop2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=33 l=2 nf=3 ad=4.785 as=9.57 pd=33.87 ps=67.74   $ w leg, three half units, fast only; 15 uA, gm/ID 8.3 at L 2u, table tt
XMwd w w VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=1 ad=7.25 as=3.625 pd=50.58 ps=25.29   $ w diode, at the density of the nb line; 20 uA, gm/ID 13.3 at L 1u, table tt
XMyn pbc w VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=1 ad=7.25 as=3.625 pd=50.58 ps=25.29   $ stack sink, copy of XMwd; 20 uA, gm/ID 13.3 at L 1u, table tt
XMyc pbc pbc ytri VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ upper stack pfet, at the density of the folding cascodes; 20 uA, gm/ID 9.0 at L 1u, table tt
XMyt ytri pbc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ lower stack pfet in triode, alone in low power; its Vsd is the folding sources' Vsd, and 1.2 um leaves them 172 mV over saturation at tt (fold_margin)
XMys yfast slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ mode switch, off in low power
XMyf ytri pbc yfast VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ fast part of the lower pfet, so both modes see about the same Vsd

* NBC LINE
* The same stack in nfets at the density of the sink cascodes in fast mode. Its current
* stays in low power, so the sinks then sit a little higher, where the NMOS side has room.
XMxs1 xtop1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   $ dummy of a mode switch, on
XMxm1 xleg pmirror xtop1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=44 l=2 nf=4 ad=6.38 as=12.76 pd=45.16 ps=90.32   $ nbc leg, two units in both modes; 20 uA, gm/ID 8.3 at L 2u, table tt
XMxc nbc pbc xleg VDD sky130_fd_pr__pfet_g5v0d10v5 w=88 l=1 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9   $ cascode of the nbc leg, at the low-power density of the pbc stack, so XMxm1 keeps its Vsd in both modes; 20 uA, gm/ID 12.5 at L 1u, table tt
XMxu nbc nbc xtri VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ upper stack nfet, at the density of the sink cascodes; 20 uA, gm/ID 13.9 at L 1u, table tt
XMxl xtri nbc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ lower stack nfet, a tenth of XMxu, in triode; its Vds is the sinks' Vds

* NB LINE
* Four units in fast mode, one in low power: MODE only opens pfets in the PMOS legs.
* The line stays in this cell and sets the pbs current.
XMns1 ntop1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29   $ dummy of a mode switch, on
XMnm1 nleg pmirror ntop1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16   $ nb leg, one unit in both modes; 10 uA, gm/ID 8.3 at L 2u, table tt
XMns2 ntop2 slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=2.9 as=2.175 pd=21.16 ps=15.87   $ mode switch of three units, off in low power
XMnm2 nleg pmirror ntop2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=66 l=2 nf=6 ad=9.57 as=19.14 pd=67.74 ps=135.5   $ nb leg, three units, fast only; 30 uA, gm/ID 8.3 at L 2u, table tt
XMnc nb pbc nleg VDD sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9   $ cascode of the nb leg; 40 uA, gm/ID 9.8 at L 1u, table tt
XMnk nb nbc nstack VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=10 ad=7.25 as=7.25 pd=52.9 ps=52.9   $ cascode of the nb diode, like the stage 1 sinks; 40 uA, gm/ID 13.9 at L 1u, table tt
XMnd nstack nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=10 ad=7.25 as=7.975 pd=52.9 ps=58.19   $ nb diode, ten 5 um fingers so that the pbs sink is one of them; 40 uA, gm/ID 13.3 at L 1u, table tt

* PBS SINK
* A tenth of the nb diode, drawn from the pb diode of stage 1. The fixed folding sources
* carry five times this on top of half the tail.
XMps pbsink nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ one finger of XMnd; 4 uA, gm/ID 13.3 at L 1u, table tt
XMpk pbs nbc pbsink VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29   $ one finger of XMnk; 4 uA, gm/ID 13.9 at L 1u, table tt

* NBS SOURCE
* Current for the nb diode of stage 1: four units in fast mode, one in low power.
XMss1 stop1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29   $ dummy of a mode switch, on
XMsm1 sleg pmirror stop1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16   $ nbs leg, one unit in both modes; 10 uA, gm/ID 8.3 at L 2u, table tt
XMss2 stop2 slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=2.9 as=2.175 pd=21.16 ps=15.87   $ mode switch of three units, off in low power
XMsm2 sleg pmirror stop2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=66 l=2 nf=6 ad=9.57 as=19.14 pd=67.74 ps=135.5   $ nbs leg, three units, fast only; 30 uA, gm/ID 8.3 at L 2u, table tt
XMsc nbs pbc sleg VDD sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9   $ cascode of the nbs leg, so its current holds against the Vds of the far diode; 40 uA, gm/ID 9.8 at L 1u, table tt

* NBF SOURCE
* The same for the nb diode of the CMFB.
XMfs1 ftop1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29   $ dummy of a mode switch, on
XMfm1 fleg pmirror ftop1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16   $ nbf leg, one unit in both modes; 10 uA, gm/ID 8.3 at L 2u, table tt
XMfs2 ftop2 slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=2.9 as=2.175 pd=21.16 ps=15.87   $ mode switch of three units, off in low power
XMfm2 fleg pmirror ftop2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=66 l=2 nf=6 ad=9.57 as=19.14 pd=67.74 ps=135.5   $ nbf leg, three units, fast only; 30 uA, gm/ID 8.3 at L 2u, table tt
XMfc nbf pbc fleg VDD sky130_fd_pr__pfet_g5v0d10v5 w=44 l=1 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9   $ cascode of the nbf leg; 40 uA, gm/ID 9.8 at L 1u, table tt

* IABN SOURCE
XMas1 atop1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=0.725 pd=10.58 ps=5.29   $ dummy of a mode switch, on
XMam1 iabn pmirror atop1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16   $ iabn leg, one unit in both modes; 10 uA, gm/ID 8.3 at L 2u, table tt
XMas2 atop2 slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=3.625 pd=21.16 ps=26.45   $ mode switch of four units, off in low power
XMam2 iabn pmirror atop2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=88 l=2 nf=8 ad=12.76 as=25.52 pd=90.32 ps=180.6   $ iabn leg, four units, fast only; 40 uA, gm/ID 8.3 at L 2u, table tt

* IABP SINK
XMbs1 btop1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.3625 pd=5.58 ps=2.79   $ dummy of a mode switch, on, half size for a half unit
XMbm1 bleg pmirror btop1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11 l=2 nf=1 ad=1.595 as=3.19 pd=11.29 ps=22.58   $ iabp leg, half unit in both modes; 5 uA, gm/ID 8.3 at L 2u, table tt
XMbs2 btop2 slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=4 ad=1.45 as=1.812 pd=11.16 ps=13.95   $ mode switch of four half units, off in low power
XMbm2 bleg pmirror btop2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=44 l=2 nf=4 ad=7.975 as=12.76 pd=56.45 ps=90.32   $ iabp leg, four half units, fast only; 20 uA, gm/ID 8.3 at L 2u, table tt
XMbc nab pbc bleg VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16   $ cascode of the iabp leg; 25 uA, gm/ID 10.2 at L 1u, table tt
XMbk nab nbc bstack VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=1 ad=7.25 as=3.625 pd=50.58 ps=25.29   $ cascode of the iabp diode; 25 uA, gm/ID 12.9 at L 1u, table tt
XMbd bstack nab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 nf=1 ad=3.625 as=3.625 pd=25.29 ps=25.29   $ iabp diode; 25 uA, gm/ID 12.4 at L 1u, table tt
XMbo iabpsink nab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=2 ad=7.25 as=10.87 pd=50.58 ps=75.87   $ twice XMbd, the iabp sink; 50 uA, gm/ID 12.4 at L 1u, table tt
XMbp iabp nbc iabpsink VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=2 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ twice XMbk, cascode of the iabp sink; 50 uA, gm/ID 12.9 at L 1u, table tt

* POWER DOWN
XMzp pmirror pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ power-down switch, minimum size
XMzn nmirror PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ power-down switch, minimum size
XMzb nb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ power-down switch, minimum size
XMzs nbs PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ discharges the tail and sink gates of stage 1 in power-down
XMzf nbf PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ discharges the CMFB tail gates in power-down
XMzw w PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ power-down switch, minimum size
XMzc nbc PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ discharges the cascode gates in power-down
XMza nab PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ power-down switch, minimum size
XMzq pbs pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ charges the folding-source gates of stage 1 in power-down
XMzr pbc pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ charges the cascode gates in power-down

.ends railfda_bias
