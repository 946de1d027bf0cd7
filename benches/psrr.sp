railfda supply rejection at 1 MHz in the gain-of-two loop

* SUPPLIES
vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
vsp sp 0 dc 1.65 ac 0.5
vsn sn 0 dc 1.65 ac -0.5
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd vss inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1

* SIGNAL GAIN
ac lin 1 1meg 1meg
let signal = mag((v(outp)-v(outn))/(v(refp)-v(refn)))
let signal_gain = signal

* RIPPLE ON VDD
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac lin 1 1meg 1meg
let ripple = mag(v(outp)-v(outn))
let vdd_db = 20*log10(ac1.signal_gain/ripple)
print vdd_db

* RIPPLE ON VSS
alter vdd acmag = 0
alter vss acmag = 1
ac lin 1 1meg 1meg
let ripple = mag(v(outp)-v(outn))
let vss_db = 20*log10(ac1.signal_gain/ripple)
print vss_db
.endc
.end
