.subckt railfda_cmfb VDD VSS PD OUTP OUTN VOCM nb pbc cmc

* SENSE NETWORK
* 50 kohm per side loads the output stage by well under 1 dB. The bypass puts a
* zero at 16 MHz, so the sensed common mode stays flat through the loop crossover.
XRsp OUTP cms VSS sky130_fd_pr__res_high_po w=0.69 l=100
XRsn OUTN cms VSS sky130_fd_pr__res_high_po w=0.69 l=100
XCsp OUTP cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCsn OUTN cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ERROR PAIR
* A rise of the sensed common mode draws more current from the cmc diode, which
* turns the steered folding sources up and pulls both outputs down.
XMcs cmc cms ctail VSS sky130_fd_pr__nfet_05v0_nvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16   $ sense side, native so ctail sits near 1.0 V and the tail keeps its Vds at every corner; low gm/ID so the loop crosses near 20 MHz fast and keeps 60 degrees in low power; 121 uA, gm/ID 4.8 at L 1u, table tt
XMcr crep VOCM ctail VSS sky130_fd_pr__nfet_05v0_nvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=1.16 ps=13.16   $ as XMcs
XMct ctail nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=289 l=1 nf=20 ad=83.81 as=83.81 pd=11.6 ps=40.5   $ tail, twice the cmc diode current at balance; its Vds sits near that of the stage 1 tail, so the two drift alike, and 3.7 % under 300 um centres the output common mode over the corners; 242 uA, gm/ID 13.4 at L 1u, table tt

* LOADS
* Cascoded diodes on the folding cascode line, so the cmc diode works at the Vsd of the
* steered folding sources it drives and their ratio holds to the drawn widths.
XMdc dcm cmc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.8 nf=8 ad=27.84 as=27.84 pd=4.64 ps=52.64   $ cmc diode, 1/2.75 of a steered source, same fingers; 121 uA, gm/ID 8.7 at L 0.8u, table tt
XMkc cmc pbc dcm VDD sky130_fd_pr__pfet_g5v0d10v5 w=112 l=1 nf=8 ad=32.48 as=32.48 pd=4.64 ps=60.64   $ cascode of the diode, at the Vsd of the folding cascodes; 121 uA, gm/ID 8.7 at L 1u, table tt
XMdr drp crep VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=96 l=0.8 nf=8 ad=27.84 as=27.84 pd=4.64 ps=52.64   $ as XMdc
XMkr crep pbc drp VDD sky130_fd_pr__pfet_g5v0d10v5 w=112 l=1 nf=8 ad=32.48 as=32.48 pd=4.64 ps=60.64   $ as XMkc

* POWER DOWN
XMpdi pdb PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ minimum size inverter
XMpdj pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ minimum size inverter
XMpuc cmc pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ turns the steered sources off in power-down

* WIRE LOADS, ESTIMATED
Cwcms cms VSS 10f
Cwctail ctail VSS 10f

.ends railfda_cmfb
