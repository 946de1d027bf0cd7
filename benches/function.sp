railfda sampled output error in the gain-of-two loop

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65

* TIMING
* Fast mode samples at 2.5 MS/s with a 100 ns track, low power at 500 kS/s with a 1 us track.
.param period = {400n + (1-mode)*1.6u}
.param track = {100n + (1-mode)*900n}
.param t0 = {1u + (1-mode)*1u}
.param t1 = {t0 + period}
.param t2 = {t1 + period}
.param t3 = {t2 + period}
.param t4 = {t3 + period}
.param t5 = {t4 + period}
.param t6 = {t5 + period}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam track = {track}
.csparam tstop = {t6 + 2*track}
.param tmid = {t2 + track + (period-track)/2}

* SAR CLOCK
vclock clock 0 pulse(0 {vsar} {t1} 1n 1n {track-1n} {period})
rclock clock sar 50

* INPUT STAIRCASE
* Differential input of half the output code. The full-scale step falls on a track edge,
* and the step back to the bottom code falls in the middle of the top code's hold.
.param c1 = -0.5
.param c2 = 0.5
.param c3 = -0.5
.param c4 = 0.25
.param c5 = -0.125
.param c6 = 0
vsp sp0 0 pwl(0 1.65 {t1} 1.65 {t1+1n} {1.65+c1/2} {t2} {1.65+c1/2} {t2+1n} {1.65+c2/2}
+ {tmid} {1.65+c2/2} {tmid+1n} {1.65+c3/2} {t4} {1.65+c3/2} {t4+1n} {1.65+c4/2}
+ {t5} {1.65+c4/2} {t5+1n} {1.65+c5/2} {t6} {1.65+c5/2} {t6+1n} {1.65+c6/2})
vsn sn0 0 pwl(0 1.65 {t1} 1.65 {t1+1n} {1.65-c1/2} {t2} {1.65-c1/2} {t2+1n} {1.65-c2/2}
+ {tmid} {1.65-c2/2} {tmid+1n} {1.65-c3/2} {t4} {1.65-c3/2} {t4+1n} {1.65-c4/2}
+ {t5} {1.65-c4/2} {t5+1n} {1.65-c5/2} {t6} {1.65-c5/2} {t6+1n} {1.65-c6/2})
vdcp sp sp0 0
vdcn sn sn0 0
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc
.include cascode_sense.inc

* SWITCH RESISTANCE AT THE TOP CODE
vtop top 0 2.15
vtopl topl 0 2.149
vgate gate 0 {vsar}
xtop top gate topl sar_sample

.control
set num_threads=1

* GAIN AND SWITCH AT DC
alter vdcp dc=0.125
alter vdcn dc=-0.125
op
let ratio = (v(outp)-v(outn))/(v(refp)-v(refn))
let switch_kohm = 1e-3/abs(i(vtopl))/1e3
print ratio
print switch_kohm
alter vdcp dc=0
alter vdcn dc=0

* STAIRCASE
save v(outp) v(outn) v(platep) v(platen) v(refp) v(refn) v(sar)
save @m.xsensep.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsensen.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.5n $&tstop 0 2n
let held = v(platep)-v(platen)
let wanted = 2*(v(refp)-v(refn))
let miss = 100*abs(held-wanted)/2

* SAMPLED ERROR
* Each plate is read just before the gate starts to fall, because charge injection
* after that differs by code.
let s1 = t1 + track
let s2 = t2 + track
let s3 = t3 + track
let s4 = t4 + track
let s5 = t5 + track
let s6 = t6 + track
meas tran e1 find miss at=$&s1
meas tran e2 find miss at=$&s2
meas tran e3 find miss at=$&s3
meas tran e4 find miss at=$&s4
meas tran e5 find miss at=$&s5
meas tran e6 find miss at=$&s6
let error_pct = e1
print error_pct
let error_pct = e2
print error_pct
let error_pct = e3
print error_pct
let error_pct = e4
print error_pct
let error_pct = e5
print error_pct
let error_pct = e6
print error_pct
let bottom_pct = e1
let top_pct = e2
print bottom_pct
print top_pct

* HOLD OF THE TOP CODE
* The output falls by 1 V in the middle of this hold.
let h1 = s2 + 5n
let h2 = t3 - 1n
meas tran held_start find held at=$&h1
meas tran held_end find held at=$&h2
let hold_pct = 100*abs(held_end-held_start)/2
print hold_pct

* CASCODE CURRENT
let cascode_p = @m.xsensep.msky130_fd_pr__pfet_g5v0d10v5[id]
let cascode_n = @m.xsensen.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran low_p min cascode_p from=$&t1 to=$&s6
meas tran low_n min cascode_n from=$&t1 to=$&s6
let cascode_min_ua = min(low_p, low_n)*1e6
print cascode_min_ua
.endc
.end
