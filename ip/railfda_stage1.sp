.subckt railfda_stage1 VDD VSS INP INN nb nbc pb pbc cmc pgate_p ngate_p pgate_n ngate_n

* INPUT PAIR
* Native devices, so the tail keeps its headroom down to an input common mode of
* 0.6 V. Four units per side for the two-dimensional common centroid.
XMip1 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ one of four units per side for the common centroid, gm1 3.2 mS per side; 53 uA, gm/ID 15.0 at L 1u, table tt
XMip2 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ as XMip1
XMip3 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ as XMip1
XMip4 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ as XMip1
XMin1 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ as XMip1
XMin2 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ as XMip1
XMin3 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ as XMip1
XMin4 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=7.25 as=7.25 pd=1.16 ps=26.16   $ as XMip1

* TAIL
XMtail tail nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=1 nf=20 ad=145 as=145 pd=11.6 ps=61.6   $ tail, at the density of the nb line; 425 uA, gm/ID 13.3 at L 1u, table tt

* FOLDING SOURCES
* The fixed part stays below 0.8 of the sink current, so the CMFB can always pull the
* summing nodes low again when both outputs start at VSS.
XMfixp foldp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16 ad=69.6 as=69.6 pd=9.28 ps=39.28   $ fixed part, below 0.8 of the sink current; 213 uA, gm/ID 9.2 at L 1u, table tt
XMfixn foldn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16 ad=69.6 as=69.6 pd=9.28 ps=39.28   $ as XMfixp
XMstp foldp cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=264 l=0.8 nf=22 ad=76.56 as=76.56 pd=12.76 ps=36.76   $ steered part, L 0.8u for less gate load on cmc; 333 uA, gm/ID 8.7 at L 0.8u, table tt
XMstn foldn cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=264 l=0.8 nf=22 ad=76.56 as=76.56 pd=12.76 ps=36.76   $ as XMstp

* PMOS CASCODES
XMpcp pgate_p pbc foldp VDD sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=95.7 as=95.7 pd=12.76 ps=42.76   $ folding cascode; 334 uA, gm/ID 9.0 at L 1u, table tt
XMpcn pgate_n pbc foldn VDD sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=95.7 as=95.7 pd=12.76 ps=42.76   $ as XMpcp

* NMOS CASCODED SINKS
XMncp ngate_p nbc sinkp VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28   $ cascode of the sink; 334 uA, gm/ID 13.9 at L 1u, table tt
XMncn ngate_n nbc sinkn VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28   $ as XMncp
XMskp sinkp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28   $ sink, at the density of the nb line; 334 uA, gm/ID 13.3 at L 1u, table tt
XMskn sinkn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28   $ as XMskp

.ends railfda_stage1
