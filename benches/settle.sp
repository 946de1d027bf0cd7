railfda settling of a 1 V differential output step in the gain-of-two loop

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
vsp sp 0 pwl(0 1.65 100n 1.65 101n 1.9)
vsn sn 0 pwl(0 1.65 100n 1.65 101n 1.4)
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc
.include cascode_sense.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(refp) v(refn)
save @m.xsensep.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsensen.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.1n 400n 0 0.2n
wrdata settle.dat v(outp) v(outn) v(refp) v(refn)

* CASCODE CURRENT
let cascode_p = @m.xsensep.msky130_fd_pr__pfet_g5v0d10v5[id]
let cascode_n = @m.xsensen.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran low_p min cascode_p from=100n to=400n
meas tran low_n min cascode_n from=100n to=400n
let cascode_min_ua = min(low_p, low_n)*1e6
print cascode_min_ua
.endc
.end
