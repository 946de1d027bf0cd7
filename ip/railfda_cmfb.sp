.subckt railfda_cmfb VDD VSS PD OUTP OUTN VOCM nb nbc cmc crep

* Junction areas are those of the drawing, whose 0.29 um stripes are shared between fingers.

* SENSE NETWORK
* 50 kohm per side loads the output stage by well under 1 dB. The bypass puts a
* zero near 8 MHz and swamps the gates on cms, so the sensed common mode stays flat
* through the loop crossover.
* Each side is four equal units in series, interleaved with the other side's in one array.
XRsp1 OUTP rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ 12.0 kohm at tt, a quarter of the side
XRsp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ as XRsp1
XRsp3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ as XRsp1
XRsp4 rp3 cms VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ as XRsp1
XRsn1 OUTN rn1 VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ as XRsp1
XRsn2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ as XRsp1
XRsn3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ as XRsp1
XRsn4 rn3 cms VSS sky130_fd_pr__res_high_po w=0.69 l=25   $ as XRsp1
* Top plate on cms: the bottom plate's capacitance to the substrate then loads the
* outputs, which the output stage drives, and not the sense node.
XCsp cms OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF across 48 kohm of sense resistor, the zero near 8 MHz
XCsn cms OUTN sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ as XCsp

* ERROR PAIR
* A rise of the sensed common mode draws more current from the cmc diode in stage 1,
* which turns the steered folding sources up and pulls both outputs down. The drains
* leave the cell as currents.
XMcs cmc cms ctail VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=2 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58   $ sense side, native so ctail leaves the tail cascode its room; low gm/ID so the loop crosses near 20 MHz fast; 140 uA, gm/ID 5.0 at L 2u, table tt
XMcr crep VOCM ctail VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=2 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58   $ as XMcs

* TAIL
* Cascoded on the sink cascode line, as its diode is, so the two work at the same Vds
* whatever the common mode of the pair.
XMct ctx nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=364 l=1 nf=14 ad=52.78 as=56.55 pd=368.1 ps=394.4   $ seven times the nb diode; each side of the pair takes at balance the cmc diode's 120 uA plus XMpj's 20 uA, 2 x 140 uA; 280 uA, gm/ID 13.4 at L 1u, table tt
XMck ctail nbc ctx VSS sky130_fd_pr__nfet_g5v0d10v5 w=364 l=1 nf=14 ad=60.32 as=60.32 pd=420.6 ps=420.6   $ tail cascode, at the density of the sink cascodes; 280 uA, gm/ID 13.4 at L 1u, table tt

* SLOW PATH
* A second pair integrates the same error on XCi and sets XMpj, which pushes about 20 uA
* into the cmc diode. Its DC gain, about 40 dB above that of the error pair, divides the
* ratio errors of the mirrors that set the output common mode, while the error pair still
* sets the crossover. XMpj is twice the load, so the integrator settles with cmi near cmd,
* and its range follows the bias current. The degeneration keeps the slow path's
* transconductance low, so that XCi can be small and the integrator comes back quickly
* from a rail after start-up.
XMis cmd cms itail VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58   $ sense side; moderate inversion, whose Vgs leaves XMir its Vds when VOCM is 1.8 V on a 3.0 V supply, and 96 um2 for its offset, which the output common mode takes whole; 10 uA
XMir cmi VOCM itail VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ as XMis
XRpl VDD sl VSS sky130_fd_pr__res_high_po w=0.69 l=42   $ 19.8 kohm at tt, 0.2 V at 10 uA: equal to the load's own 1/gm (gm 50 uS at tt), so it halves the load's gm; the kit's 0.69 um width, long enough to match
XMpl cmd cmd sl VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   $ mirror load, long, with its gm halved again by 20 kohm, so that its mismatch reaches the input at a fraction of a mV and the integrator's crossover and wind-up stay low; wide enough to leave XMpj and the pair their Vds at 125 C on a 3.0 V supply; 10 uA
XRpm VDD sm VSS sky130_fd_pr__res_high_po w=0.69 l=42   $ as XRpl
XMpm cmi cmd sm VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16   $ as XMpl
XRpja VDD sj VSS sky130_fd_pr__res_high_po w=0.69 l=42   $ two units of XRpl in parallel, 9.9 kohm, so XMpj at twice the current drops the same 0.2 V
XRpjb VDD sj VSS sky130_fd_pr__res_high_po w=0.69 l=42   $ as XRpja
XMpj cmc cmi sj VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 nf=4 ad=11.6 as=23.2 pd=81.16 ps=162.3   $ twice the load on half its degeneration, 20 uA at cmi equal to cmd, so it can take back as much as it adds
XMit itail nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=1 nf=1 ad=7.54 as=3.77 pd=52.58 ps=26.29   $ one finger of the tail's island, half an nb diode, with no cascode because itail sits near 0.5 V at VOCM 1.5 V; 20 uA, gm/ID 13.4 at L 1u, table tt
* Bottom plate on VDD, where its capacitance to the substrate costs nothing, and the
* integrator holds XMpj's gate-source voltage against supply ripple.
XCi cmi VDD sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ 1.17 pF at tt: with the degenerated load the integrator comes back from a rail after start-up within the 10 us row (7.7 us at worst, ss_cold, low power, extracted), where 37 um took 10.7 us undegenerated

* NB DIODE
XMnd nstack nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=1 nf=2 ad=7.54 as=7.54 pd=52.58 ps=52.58   $ fed with a current from the bias, two tail fingers; 40 uA, gm/ID 13.4 at L 1u, table tt
XMnk nb nbc nstack VSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=1 nf=2 ad=7.54 as=15.08 pd=52.58 ps=105.2   $ cascode of the diode; 40 uA, gm/ID 13.4 at L 1u, table tt

* POWER DOWN
XMpdi pdb PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ minimum size inverter
XMpdj pdb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum size inverter
XMpdc cmi pdb cmd VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ties the integrator to the load's diode in power-down, so XMpj carries no current then and starts at twice the load's on release
XMpuc cmc pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ turns the steered sources off in power-down

.ends railfda_cmfb
