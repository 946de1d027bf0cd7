railfda input-referred noise density, loop open, sampling switch open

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
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsp dec 10 1k 1g
setplot noise1
wrdata noise_density.dat inoise_spectrum onoise_spectrum

* DENSITY AT 10 KHZ AND 1 MHZ
* The sweep starts at 1 kHz with ten points a decade, so these are points 10 and 30.
print frequency[10] frequency[30]
let en_10khz_nv = inoise_spectrum[10]*1e9
let en_1mhz_nv = inoise_spectrum[30]*1e9
print en_10khz_nv
print en_1mhz_nv
.endc
.end
