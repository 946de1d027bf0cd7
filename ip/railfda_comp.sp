.subckt railfda_comp VDD VSS MODE OUTP OUTN pgate_p ngate_p pgate_n ngate_n vhold

* MILLER NETWORK, OUTP SIDE
* 2.7 pF to each gate, 5.5 pF per side, with gm1 of 3.2 mS puts the unity-gain
* frequency near 90 MHz before the output pole takes its share. 160 ohm is about
* twice 1/gm2, so the zero lies in the left half-plane.
* Every capacitor names its met4 top plate first. The met3 bottom plate carries its
* capacitance to the substrate, so it goes on the output, which the output stage drives,
* and not between capacitor and resistor, a node that hangs on the high-impedance gate.
XCpp zpp OUTP sky130_fd_pr__cap_mim_m3_1 w=37 l=37
XRpp zpp pgate_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.5
XCpn zpn OUTP sky130_fd_pr__cap_mim_m3_1 w=37 l=37
XRpn zpn ngate_p VSS sky130_fd_pr__res_high_po w=5.73 l=1.5

* MILLER NETWORK, OUTN SIDE
XCnp znp OUTN sky130_fd_pr__cap_mim_m3_1 w=37 l=37
XRnp znp pgate_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.5
XCnn znn OUTN sky130_fd_pr__cap_mim_m3_1 w=37 l=37
XRnn znn ngate_n VSS sky130_fd_pr__res_high_po w=5.73 l=1.5

* LOW-POWER CAPACITORS
* Switched onto pgate by a pfet when MODE is low. In fast mode a long pfet holds the
* free plate at the DC level of pgate, so the plate never floats and a mode change
* gives little glitch. The holder is over 1 Mohm, so it adds no load at 100 MHz.
* 3.2 pF per side keeps the low-power phase margin above 60 degrees at the cold corners
* with the drawn first stage, whose wiring adds to the folding node.
XCxp xzp OUTP sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRxp xzp xbp VSS sky130_fd_pr__res_high_po w=1.41 l=1   $ nulling resistor of the extra capacitor, 0.5 kohm
XMswp xbp modef pgate_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ mode switch, on in low power; its 0.6 kohm adds to the 0.5 kohm nulling resistor
XMhop xbp modeb vhold VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ holder, over 1 Mohm, keeps the free plate at the pgate level
XCxn xzn OUTN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRxn xzn xbn VSS sky130_fd_pr__res_high_po w=1.41 l=1   $ as XRxp
XMswn xbn modef pgate_n VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ as XMswp
XMhon xbn modeb vhold VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ as XMhop

* MODE BUFFERS
XMbi1 modeb MODE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ minimum size inverter
XMbj1 modeb MODE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ minimum size inverter
XMbi2 modef modeb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ minimum size inverter
XMbj2 modef modeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ minimum size inverter

.ends railfda_comp
