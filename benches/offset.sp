railfda untrimmed offset in the unity-gain loop

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* UNITY-GAIN LOOP
.include cells.inc
xdut vdd 0 outn outp outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1
op
let vos_mv = (v(outp)-v(outn))*1e3
print vos_mv
.endc
.end
