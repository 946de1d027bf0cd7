railfda input-referred noise, loop open, sampling switch open

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 0

* SOURCES
* The 50 ohm sources add 1.3 nV/rtHz to the reading.
vcm cm 0 1.65
vsp sp cm dc 0 ac 1
rsp sp gp 50
rsn cm gn 50
cgp gp inp 1
cgn gn inn 1
lfp outn inp 1g
lfn outp inn 1g

.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1
noise v(outp,outn) vsp lin 3 0.9meg 1.1meg
setplot noise1
print frequency[1]
let en_nv = inoise_spectrum[1]*1e9
print en_nv
.endc
.end
