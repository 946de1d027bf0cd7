railfda common-mode loop by double injection at cmc

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 dc 1.65
vsar sar 0 {vsar}

* BROKEN AMPLIFIER
* The top cell again, with cmc split into the drain of the CMFB pair (cmx) and the cmc
* diode of stage 1 with the gates of the steered folding sources (cmy).
.subckt railfda_cmbreak VDD VSS INP INN OUTP OUTN VOCM MODE PD cmx cmy
xbias VDD VSS PD MODE nbs nbf pbs nbc pbc iabn iabp railfda_bias
xstage1 VDD VSS INP INN nbs pbs nbc pbc cmy crep pgate_p ngate_p pgate_n ngate_n railfda_stage1
xoutstage VDD VSS PD iabn iabp pgate_p ngate_p pgate_n ngate_n OUTP OUTN vhold railfda_outstage
xcmfb VDD VSS PD OUTP OUTN VOCM nbf nbc cmx crep railfda_cmfb
xcomp VDD VSS MODE OUTP OUTN pgate_p ngate_p pgate_n ngate_n vhold railfda_comp
.ends railfda_cmbreak

* SOURCES
vsp sp 0 1.65
vsn sn 0 1.65
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
xdut vdd 0 inp inn outp outn vocm mode pd cmx cmy railfda_cmbreak
.include sar_load.inc

* INJECTION
vinj cmy cmx dc 0 ac 1
iinj 0 cmx dc 0 ac 0

* CLOSED LOOP FOR THE VOCM STEP
vstep vocms 0 pwl(0 1.65 50n 1.65 51n 1.66)
vsps sps 0 1.65
vsns sns 0 1.65
rsps sps rfps 50
rsns sns rfns 50
xrsps rfps inps 0 sky130_fd_pr__res_high_po w=1 l=5
xrsns rfns inns 0 sky130_fd_pr__res_high_po w=1 l=5
xrfps1 outns fbps 0 sky130_fd_pr__res_high_po w=1 l=5
xrfps2 fbps inps 0 sky130_fd_pr__res_high_po w=1 l=5
xrfns1 outps fbns 0 sky130_fd_pr__res_high_po w=1 l=5
xrfns2 fbns inns 0 sky130_fd_pr__res_high_po w=1 l=5
.include cells.inc
xstep vdd 0 inps inns outps outns vocms mode pd railfda
xloadsp outps sar platesp sar_sample
xloadsn outns sar platesn sar_sample

.control
set num_threads=1

* VOLTAGE INJECTION
ac dec 20 1k 10g
let tv = -v(cmx)/v(cmy)

* CURRENT INJECTION
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
let ti = (1 + i(vinj))/(-i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac gain_cm_db find mag at=1k
meas ac ucm_hz when mag=0
meas ac phase_u find phase at=ucm_hz
let pm_deg = 180 + phase_u
let ugbw_cm_mhz = ucm_hz/1e6
print pm_deg
print ugbw_cm_mhz

* VOCM STEP
* The overshoot of a 10 mV step, read back as the phase margin of a two-pole loop.
tran 0.05n 300n 0 0.1n
let common = (v(outps)+v(outns))/2
meas tran before find common at=49n
meas tran after avg common from=250n to=300n
meas tran peak max common from=50n to=300n
let overshoot = max((peak-after)/(after-before), 1e-4)
let zeta = -ln(overshoot)/sqrt(pi^2 + ln(overshoot)^2)
let pm_step_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4) - 2*zeta^2))
let overshoot_pct = 100*overshoot
print overshoot_pct
print pm_step_deg
.endc
.end
