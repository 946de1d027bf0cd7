railfda open-loop DC gain

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* As in the loop bench: the loop is closed at DC through 1 GH, and the signal reaches the
* gates through 1 F.
vcm cm 0 1.65
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp gp 50
rsn sn gn 50
cgp gp inp 1
cgn gn inn 1
lfp outn inp 1g
lfn outp inn 1g

.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.nodeset v(xdut.xcmfb.cmi)={vdd-1.4} v(xdut.xcmfb.cmd)={vdd-1.4} v(xdut.cmc)={vdd-1.2}
* The loop's own nodes start at VOCM too: at ss, -40 C, 3.0 V, res low in low power, one
* mismatch draw of the schematics found no operating point from 0 V without them.
.nodeset v(outp)=1.65 v(outn)=1.65 v(inp)=1.65 v(inn)=1.65

.control
set num_threads=1
ac lin 1 10 10
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
print gain_db
.endc
.end
