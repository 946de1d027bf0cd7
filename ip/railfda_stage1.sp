.subckt railfda_stage1 VDD VSS INP INN nb nbc pb pbc cmc pgate_p ngate_p pgate_n ngate_n

* Junction areas are those of the drawing, whose 0.29 um stripes are shared between fingers.

* INPUT PAIR
* Native devices, so the tail keeps its headroom down to an input common mode of
* 0.6 V. Four units per side for the two-dimensional common centroid.
XMip1 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ one of four units per side for the common centroid, gm1 3.2 mS per side; 53 uA, gm/ID 15.0 at L 1u, table tt
XMip2 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ as XMip1
XMip3 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ as XMip1
XMip4 foldp INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ as XMip1
XMin1 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ as XMip1
XMin2 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ as XMip1
XMin3 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ as XMip1
XMin4 foldn INN tail VSS sky130_fd_pr__nfet_05v0_nvt w=25 l=1 nf=2 ad=3.625 as=4.531 pd=25.58 ps=31.98   $ as XMip1

* TAIL
XMtail tail nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=1 nf=20 ad=72.5 as=87 pd=505.8 ps=606.96   $ tail, at the density of the nb line; 425 uA, gm/ID 13.3 at L 1u, table tt

* FOLDING SOURCES
* The fixed part stays below 0.8 of the sink current, so the CMFB can always pull the
* summing nodes low again when both outputs start at VSS.
XMfixp foldp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16 ad=34.8 as=36.975 pd=244.64 ps=259.93   $ fixed part, below 0.8 of the sink current; 213 uA, gm/ID 9.2 at L 1u, table tt
XMfixn foldn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16 ad=34.8 as=36.975 pd=244.64 ps=259.93   $ as XMfixp
XMstp foldp cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=264 l=0.8 nf=22 ad=38.28 as=40.02 pd=270.38 ps=282.67   $ steered part, L 0.8u for less gate load on cmc; 333 uA, gm/ID 8.7 at L 0.8u, table tt
XMstn foldn cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=264 l=0.8 nf=22 ad=38.28 as=40.02 pd=270.38 ps=282.67   $ as XMstp

* PMOS CASCODES
XMpcp pgate_p pbc foldp VDD sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=47.85 as=52.2 pd=336.38 ps=366.96   $ folding cascode; 334 uA, gm/ID 9.0 at L 1u, table tt
XMpcn pgate_n pbc foldn VDD sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=47.85 as=52.2 pd=336.38 ps=366.96   $ as XMpcp

* NMOS CASCODED SINKS
XMncp ngate_p nbc sinkp VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=105.56 pd=420.64 ps=736.12   $ cascode of the sink; 334 uA, gm/ID 13.9 at L 1u, table tt
XMncn ngate_n nbc sinkn VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=105.56 pd=420.64 ps=736.12   $ as XMncp
XMskp sinkp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=64.09 pd=420.64 ps=446.93   $ sink, at the density of the nb line; 334 uA, gm/ID 13.3 at L 1u, table tt
XMskn sinkn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=64.09 pd=420.64 ps=446.93   $ as XMskp

.ends railfda_stage1
