.subckt railfda_stage1 VDD VSS INP INN nb pb nbc pbc cmc crep pgate_p ngate_p pgate_n ngate_n

* Junction areas are those of the drawing, whose 0.29 um stripes are shared between fingers.

* INPUT PAIR
* Native devices, so the tail keeps its headroom down to an input common mode of
* 0.6 V. Four units per side for the two-dimensional common centroid.
XMip1 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=5.437 pd=25.58 ps=38.37   $ one of four units per side for the common centroid, gm1 3.2 mS per side; 54 uA, gm/ID 14.7 at L 1u, table tt
XMip2 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=5.437 pd=25.58 ps=38.37   $ as XMip1
XMip3 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ as XMip1
XMip4 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ as XMip1
XMin1 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ as XMip1
XMin2 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ as XMip1
XMin3 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=5.437 pd=25.58 ps=38.37   $ as XMip1
XMin4 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=5.437 pd=25.58 ps=38.37   $ as XMip1

* TAIL
XMtail tail nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=20 ad=75.4 as=75.4 pd=525.8 ps=525.8   $ ten times the nb diode, whole fingers of it; 430 uA at 1.2 V of Vds, gm/ID 13.4 at L 1u, table tt

* TAIL REPLICA
* A tenth of the pair and of the tail at the same densities, so rtail follows the tail
* node over the input common mode and the replica current follows the tail current.
* It feeds the pb diode, so the fixed folding sources always carry half the tail plus
* a constant, and the CMFB sees no change of the tail current.
XMrp pst INP rtail VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58   $ a tenth of one side of the pair; 21.5 uA, gm/ID 14.7 at L 1u, table tt
XMrn pst INN rtail VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58   $ as XMrp
XMrt rtail nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=1 nf=2 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ a tenth of the tail, two of its fingers; 43 uA, gm/ID 13.4 at L 1u, table tt

* NB DIODE
* Fed with a current from the bias, and cascoded like the sinks, so both see the same Vds.
XMnd nstack nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=1 nf=2 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ an eighth of a sink, two of its fingers; 40 uA, gm/ID 13.4 at L 1u, table tt
XMnk nb nbc nstack VSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=1 nf=2 ad=7.54 as=15.08 pd=52.58 ps=105.2   $ cascode of the diode, an eighth of a sink cascode; 40 uA, gm/ID 13.4 at L 1u, table tt

* FOLDING SOURCES
* The fixed part stays below 0.8 of the sink current, so the CMFB can always pull the
* summing nodes low again when both outputs start at VSS.
XMfixp foldp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=20 ad=34.8 as=36.54 pd=245.8 ps=258.1   $ fixed part, five times the pb diode: half the tail and 20 uA, 0.73 of the sink current; 235 uA, gm/ID 8.9 at L 1u, table tt
XMfixn foldn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=20 ad=34.8 as=36.54 pd=245.8 ps=258.1   $ as XMfixp
XMstp foldp cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.8 nf=20 ad=34.8 as=36.54 pd=245.8 ps=258.1   $ steered part, 2.5 times the cmc diode, L 0.8u for less gate load on cmc; 300 uA, gm/ID 8.9 at L 0.8u, table tt
XMstn foldn cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.8 nf=20 ad=34.8 as=36.54 pd=245.8 ps=258.1   $ as XMstp

* PB DIODE
* The replica and the bias both draw on pst, which the cascode holds at the level of the
* folding nodes, so the diode works at the Vsd of the fixed sources and the replica pair
* at the Vds of the input pair.
XMpd pst pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16   $ a fifth of a fixed source, four of its fingers; 47 uA, gm/ID 8.9 at L 1u, table tt
XMpc pb pbc pst VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode at the density of the folding cascodes, so pst sits at the folding nodes; 4 uA, gm/ID 8.8 at L 1u, table tt

* CMFB LOAD DIODES
* The pair's drains arrive as currents. Each diode sits under a cascode on the folding
* cascode line, so the cmc diode works at the Vsd of the steered sources it drives.
XMdc dcm cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.8 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32   $ cmc diode, 0.4 of a steered source, same fingers; 120 uA, gm/ID 8.9 at L 0.8u, table tt
XMkc cmc pbc dcm VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9   $ cascode of the diode, fingers and density of the folding cascodes; 120 uA, gm/ID 9.1 at L 1u, table tt
XMdr drp crep VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.8 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32   $ as XMdc, for the VOCM side of the pair
XMkr crep pbc drp VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9   $ as XMkc

* PMOS CASCODES
XMpcp pgate_p pbc foldp VDD sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=47.85 as=52.2 pd=336.4 ps=367   $ folding cascode; 320 uA, gm/ID 9.2 at L 1u, table tt
XMpcn pgate_n pbc foldn VDD sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=47.85 as=52.2 pd=336.4 ps=367   $ as XMpcp

* NMOS CASCODED SINKS
XMncp ngate_p nbc sinkp VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=105.6 pd=420.6 ps=736.1   $ cascode of the sink; 320 uA, gm/ID 13.9 at L 1u, table tt
XMncn ngate_n nbc sinkn VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=105.6 pd=420.6 ps=736.1   $ as XMncp
XMskp sinkp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=64.09 pd=420.6 ps=446.9   $ sink, eight times the nb diode; 320 uA, gm/ID 13.4 at L 1u, table tt
XMskn sinkn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=64.09 pd=420.6 ps=446.9   $ as XMskp

.ends railfda_stage1
