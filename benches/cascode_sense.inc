* PMOS CASCODE SENSE
* The extracted first stage renumbers its devices, so each cascode current is read from a
* copy of XMpcp whose terminals follow the nets of the drawn device. The copy loads nothing.
esensedp sensedp 0 xdut.pgate_p 0 1
esensegp sensegp 0 xdut.pbc 0 1
esensesp sensesp 0 xdut.xstage1.foldp 0 1
xsensep sensedp sensegp sensesp vdd sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=47.85 as=52.2 pd=336.38 ps=366.96
esensedn sensedn 0 xdut.pgate_n 0 1
esensegn sensegn 0 xdut.pbc 0 1
esensesn sensesn 0 xdut.xstage1.foldn 0 1
xsensen sensedn sensegn sensesn vdd sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=47.85 as=52.2 pd=336.38 ps=366.96
