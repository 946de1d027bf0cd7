railfda distortion at 2 Vpp differential output in the gain-of-two loop

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* 0.5 V peak differential at 1 MHz, so each output swings 1.15 to 2.15 V.
vsp sp 0 sin(1.65 0.25 1meg)
vsn sn 0 sin(1.65 -0.25 1meg)
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(outp) v(outn) v(refp) v(refn)
tran 0.5n 6u 0 1n
wrdata thd.dat v(outp) v(outn) v(refp) v(refn)
.endc
.end
