railfda supply current with the inputs at rest

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* Held at the 1.65 V output common mode, so no current flows in the feedback network.
vsp sp 0 1.65
vsn sn 0 1.65
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1
save i(vdd)
tran 2n 3u
meas tran idd_avg avg i(vdd) from=2u to=3u
let idd_ma = -idd_avg*1e3
print idd_ma
.endc
.end
