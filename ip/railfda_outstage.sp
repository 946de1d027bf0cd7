.subckt railfda_outstage VDD VSS PD iabn iabp pgate_p ngate_p pgate_n ngate_n OUTP OUTN vhold

* Junction areas and perimeters are those of the drawing.

* OUTPUT DEVICES
* 0.82 mA per side at rest, gm/ID 7 to 8 each, so gm2 is about 12 mS per side. L 0.8u
* keeps the output stage gain near 38 dB without the gate load of L 1u.
XMop OUTP pgate_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=384 l=0.8 nf=32 ad=55.68 as=57.42 pd=393.3 ps=405.6   $ output pfet, gm2 near 12 mS per side, 12 um fingers so that its replica is two of them; 820 uA, gm/ID 7.2 at L 0.8u, table tt
XMon OUTP ngate_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.8 nf=32 ad=23.2 as=23.93 pd=169.3 ps=174.6   $ output nfet, gm2 near 12 mS per side, 5 um fingers so that its replica is two of them, a unit with its source at both ends; 820 uA, gm/ID 7.8 at L 0.8u, table tt
XMnp OUTN pgate_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=384 l=0.8 nf=32 ad=55.68 as=60.9 pd=393.3 ps=430.2   $ as XMop
XMnn OUTN ngate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.8 nf=32 ad=23.2 as=25.38 pd=169.3 ps=185.2   $ as XMon

* FLOATING CLASS-AB CONTROL
* Each pair shares the 0.33 mA of its summing branch, about half each at rest.
* The pfet sits in an n-well tied to its source, as its replica does.
XMfnp pgate_p iabn ngate_p VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.8 nf=6 ad=7.83 as=15.66 pd=55.74 ps=111.5   $ floating nfet, shares the summing branch current; 168 uA, gm/ID 10.2 at L 0.8u, table tt
XMfpp ngate_p iabp pgate_p pgate_p sky130_fd_pr__pfet_g5v0d10v5 w=144 l=0.8 nf=12 ad=20.88 as=31.32 pd=147.5 ps=221.2   $ floating pfet, in an n-well tied to its source; 151 uA, gm/ID 10.0 at L 0.8u, table tt
XMfnn pgate_n iabn ngate_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.8 nf=6 ad=7.83 as=15.66 pd=55.74 ps=111.5   $ as XMfnp
XMfpn ngate_n iabp pgate_n pgate_n sky130_fd_pr__pfet_g5v0d10v5 w=144 l=0.8 nf=12 ad=20.88 as=31.32 pd=147.5 ps=221.2   $ as XMfpp

* NMOS BIAS STACK
* Replicas of the output nfet (1/16) and of the floating nfet (1/3) at 50 uA, each made
* of whole fingers of the device it copies.
XMrn2 iabn iabn stackn VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.8 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16   $ replica of the floating nfet, two of its six fingers; 50 uA, gm/ID 10.9 at L 0.8u, table tt
XMrn1 stackn stackn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.8 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ replica of the output nfet, two of its 32 fingers; 50 uA, gm/ID 7.7 at L 0.8u, table tt

* PMOS BIAS STACK
* Replicas of the output pfet (1/16) and of the floating pfet (1/3) at 50 uA, each made
* of whole fingers of the device it copies.
* Its middle node sits at the DC level of pgate, which vhold gives to the
* compensation block.
XMrp1 vhold vhold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.8 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ replica of the output pfet, two of its 32 fingers; 50 uA, gm/ID 7.3 at L 0.8u, table tt
XMrp2 iabp iabp vhold vhold sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74   $ replica of the floating pfet, four of its twelve fingers; 50 uA, gm/ID 10.1 at L 0.8u, table tt

* POWER DOWN
* Gates go to the rail that turns each output device off, so the outputs float.
XMpdi pdb PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ minimum size inverter
XMpdj pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ minimum size inverter
XMpup pgate_p pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ turns the output pfet off in power-down
XMpun pgate_n pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ turns the output pfet off in power-down
XMpdp ngate_p PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the output nfet off in power-down
XMpdn ngate_n PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the output nfet off in power-down
XMpsn iabn PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29   $ power-down switch, minimum size
XMpsp iabp pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ power-down switch, minimum size
XMpsv vhold pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ power-down switch, minimum size; without it only the subthreshold replica diode feeds vhold, and the supply current takes 200 us to settle

.ends railfda_outstage
