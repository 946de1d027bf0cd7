.subckt railfda VDD VSS INP INN OUTP OUTN VOCM MODE PD
xbias VDD VSS PD MODE nbs nbf pbs nbc pbc iabn iabp railfda_bias
xstage1 VDD VSS INP INN nbs pbs nbc pbc cmc crep pgate_p ngate_p pgate_n ngate_n railfda_stage1
xoutstage VDD VSS PD iabn iabp pgate_p ngate_p pgate_n ngate_n OUTP OUTN vhold railfda_outstage
xcmfb VDD VSS PD OUTP OUTN VOCM nbf nbc cmc crep railfda_cmfb
xcomp VDD VSS MODE OUTP OUTN pgate_p ngate_p pgate_n ngate_n vhold railfda_comp
.ends railfda
