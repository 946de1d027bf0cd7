.subckt railfda_outstage VDD VSS PD iabn iabp pgate_p ngate_p pgate_n ngate_n OUTP OUTN vhold

* OUTPUT DEVICES
* 0.73 mA per side at rest, gm/ID near 8 each, so gm2 is about 12 mS per side. L 0.8u
* keeps the output stage gain near 38 dB without the gate load of L 1u.
XMop OUTP pgate_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=384 l=0.8 nf=32 ad=111.36 as=111.36 pd=18.56 ps=42.56   $ output pfet, gm2 near 12 mS per side, 12 um fingers so that its replica is two of them; 726 uA, gm/ID 7.8 at L 0.8u, table tt
XMon OUTP ngate_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.8 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.28   $ output nfet, gm2 near 12 mS per side; 726 uA, gm/ID 8.3 at L 0.8u, table tt
XMnp OUTN pgate_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=384 l=0.8 nf=32 ad=111.36 as=111.36 pd=18.56 ps=42.56   $ as XMop
XMnn OUTN ngate_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.8 nf=16 ad=46.4 as=46.4 pd=9.28 ps=29.28   $ as XMon

* FLOATING CLASS-AB CONTROL
* Each pair shares the 0.33 mA of its summing branch, about half each at rest.
* The pfet sits in an n-well tied to its source, as its replica does.
XMfnp pgate_p iabn ngate_p VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.8 nf=6 ad=15.66 as=15.66 pd=3.48 ps=21.48   $ floating nfet, shares the summing branch current; 156 uA, gm/ID 10.6 at L 0.8u, table tt
XMfpp ngate_p iabp pgate_p pgate_p sky130_fd_pr__pfet_g5v0d10v5 w=144 l=0.8 nf=12 ad=41.76 as=41.76 pd=6.96 ps=30.96   $ floating pfet, in an n-well tied to its source; 178 uA, gm/ID 9.4 at L 0.8u, table tt
XMfnn pgate_n iabn ngate_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=0.8 nf=6 ad=15.66 as=15.66 pd=3.48 ps=21.48   $ as XMfnp
XMfpn ngate_n iabp pgate_n pgate_n sky130_fd_pr__pfet_g5v0d10v5 w=144 l=0.8 nf=12 ad=41.76 as=41.76 pd=6.96 ps=30.96   $ as XMfpp

* NMOS BIAS STACK
* Replicas of the output nfet (1/16) and of the floating nfet (1/3) at 50 uA, each made
* of whole fingers of the device it copies.
XMrn2 iabn iabn stackn VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.8 nf=2 ad=5.22 as=5.22 pd=1.16 ps=19.16   $ replica of the floating nfet, two of its six fingers; 50 uA, gm/ID 10.9 at L 0.8u, table tt
XMrn1 stackn stackn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58   $ replica of the output nfet, one of its 16 fingers; 50 uA, gm/ID 7.7 at L 0.8u, table tt
Cbn iabn VSS 10f   $ wire load, estimated

* PMOS BIAS STACK
* Replicas of the output pfet (1/16) and of the floating pfet (1/3) at 50 uA, each made
* of whole fingers of the device it copies.
* Its middle node sits at the DC level of pgate, which vhold gives to the
* compensation block.
XMrp1 vhold vhold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.8 nf=2 ad=6.96 as=6.96 pd=1.16 ps=25.16   $ replica of the output pfet, two of its 32 fingers; 50 uA, gm/ID 7.3 at L 0.8u, table tt
XMrp2 iabp iabp vhold vhold sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.8 nf=4 ad=13.92 as=13.92 pd=2.32 ps=26.32   $ replica of the floating pfet, four of its twelve fingers; 50 uA, gm/ID 10.1 at L 0.8u, table tt
Cbp iabp VSS 10f   $ wire load, estimated

* POWER DOWN
* Gates go to the rail that turns each output device off, so the outputs float.
XMpdi pdb PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ minimum size inverter
XMpdj pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ minimum size inverter
XMpup pgate_p pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58   $ turns the output pfet off in power-down
XMpun pgate_n pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58   $ turns the output pfet off in power-down
XMpdp ngate_p PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ turns the output nfet off in power-down
XMpdn ngate_n PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ turns the output nfet off in power-down
XMpsn iabn PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58   $ power-down switch, minimum size
XMpsp iabp pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58   $ power-down switch, minimum size

* WIRE LOADS, ESTIMATED
Cwop OUTP VSS 60f
Cwon OUTN VSS 60f

.ends railfda_outstage
