railfda power-down and release in the gain-of-two loop

* SUPPLIES
* PD is asserted at 1 us and released at 6 us.
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* A held 0.5 V differential input, so the outputs sit 1 V apart and a dead amplifier,
* whose outputs follow the network to the opposite source, cannot pass for a settled one.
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
save v(outp) v(outn) v(pd) v(vdd) i(vdd)

* SUPPLY CURRENT WHILE DOWN
* Taken from an operating point with PD high, which gives the settled leakage. In the
* transient the current rings by a few uA between time steps, and its mean is still hundreds
* of nA when PD is released 5 us later.
op
let supply = v(vdd)
alter vpd dc = $&supply
op
let idd_pd_na = -i(vdd)*1e9
print idd_pd_na
alter vpd dc = 0

* RELEASE
tran 2n 10u 0 5n
let plus = v(outp)
let minus = v(outn)
let control = v(pd)
let idd_ma = -i(vdd)*1e3
wrdata powerdown.dat plus minus control idd_ma
.endc
.end
