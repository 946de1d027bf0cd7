railfda open-loop gain and unity-gain loop

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* The loop is closed at DC through 1 GH, so the inputs sit at the output common mode,
* and the signal reaches the gates through 1 F.
vcm cm 0 1.65
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp gp 50
rsn sn gn 50
cgp gp inp 1
cgn gn inn 1
lfp outn inp 1g
lfn outp inn 1g

* UNITY-GAIN LOOP BROKEN AT THE INPUT GATES
* A second amplifier, with the feedback wires opened by a voltage and a current probe
* for the double-injection comparison. Its outputs carry the same switch and plate.
vinjp inpt outnt dc 0 ac 0.5
vinjn innt outpt dc 0 ac -0.5
iinjp 0 outnt dc 0 ac 0
iinjn 0 outpt dc 0 ac 0
xtian vdd 0 inpt innt outpt outnt vocm mode pd railfda
xloadtp outpt sar platetp sar_sample
xloadtn outnt sar platetn sar_sample

.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

* The operating point starts the CMFB's integrator, its load and cmc near where they
* settle, or Newton iterations from 0 V fail at the cold corners in fast mode.
.nodeset v(xdut.xcmfb.cmi)={vdd-1.4} v(xdut.xcmfb.cmd)={vdd-1.4} v(xdut.cmc)={vdd-1.2}
.nodeset v(xtian.xcmfb.cmi)={vdd-1.4} v(xtian.xcmfb.cmd)={vdd-1.4} v(xtian.cmc)={vdd-1.2}

.control
set num_threads=1
op
print v(outp) v(outn) v(inp) v(xdut.pgate_p) v(xdut.ngate_p) v(xdut.cmc) v(xdut.xstage1.foldp) v(xdut.xstage1.sinkp) v(xdut.xstage1.tail) v(xdut.vhold)

* SWITCH ON, WITH THE DOUBLE-INJECTION COMPARISON
* The first run also drives the voltage probe of the broken loop.
ac dec 20 1 10g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let mag = db(gain)
let phase = 180/pi*cph(gain)
meas ac gain_low find mag at=10
meas ac unity_hz when mag=0
meas ac phase_unity find phase at=unity_hz
let gain_db = gain_low
let ugbw_mhz = unity_hz/1e6
let pm_deg = 180 + phase_unity
print gain_db
print ugbw_mhz
print pm_deg
set wr_singlescale
set wr_vecnames
wrdata loop.dat mag phase
let tv = -(v(outnt)-v(outpt))/(v(inpt)-v(innt))

alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 20 1 10g
let idm = i(vinjp) - i(vinjn)
let ti = (1 + idm)/(-idm)
let tian = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tian_mag = db(tian)
let tian_phase = 180/pi*cph(tian)
meas ac tian_low find tian_mag at=10
meas ac tian_unity_hz when tian_mag=0
meas ac tian_phase_unity find tian_phase at=tian_unity_hz
let gain_tian_db = tian_low
let ugbw_tian_mhz = tian_unity_hz/1e6
let pm_tian_deg = 180 + tian_phase_unity
print gain_tian_db
print ugbw_tian_mhz
print pm_tian_deg

* SWITCH OFF
* The plates are open, so the outputs carry only the switch and the feedback. The
* measures take new names, because a failed measure would keep the value of the first run.
alter vsar dc = 0
alter iinjp acmag = 0
alter iinjn acmag = 0
ac dec 20 1 10g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let mag = db(gain)
let phase = 180/pi*cph(gain)
meas ac gain_off find mag at=10
meas ac unity_off_hz when mag=0
meas ac phase_off find phase at=unity_off_hz
let gain_db = gain_off
let ugbw_mhz = unity_off_hz/1e6
let pm_deg = 180 + phase_off
print gain_db
print ugbw_mhz
print pm_deg
.endc
.end
