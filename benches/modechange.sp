railfda MODE change while the gain-of-two loop holds a DC output

* SUPPLIES
* MODE falls to low power at 2 us and rises back to fast at 7 us.
vdd vdd 0 {vdd}
vmode mode 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 7u 0 7.001u {vdd})
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
vsp sp 0 1.9
vsn sn 0 1.4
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
option numdgt=7
save v(outp) v(outn) v(mode) i(vdd)
tran 1n 12u 0 2n

let plus = v(outp)
let minus = v(outn)
let control = v(mode)
let idd_ma = -i(vdd)*1e3
wrdata modechange.dat plus minus control idd_ma
.endc
.end
