railfda sampled error under supply ripple, gain-of-two loop at the top code

* SUPPLIES
* The ripple goes on the amplifier's VDD or on its VSS, one at a time, against the
* ground of the SAR's plates and of the sources.
vdd vdd 0 dc {vdd} ac 0 sin({vdd} 0 1meg)
vss vss 0 dc 0 ac 0 sin(0 0 1meg)
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65

* TIMING
* Fast mode samples at 2.5 MS/s with a 100 ns track, low power at 500 kS/s with a 1 us track.
* The ripple's frequency (ripple, given by the run) is moved, where it is above the sample
* rate, to where it advances by one sample's share of a cycle from each sample to the next,
* so the samples of the one code see the ripple at evenly spread phases.
.param period = {400n + (1-mode)*1.6u}
.param track = {100n + (1-mode)*900n}
.param t1 = {500n + (1-mode)*500n}
.param samples = {6 - 2*(1-mode)}
.param frequency = {ripple*period < 1 ? ripple : (floor(ripple*period) + 1/samples)/period}
.csparam tstop = {t1 + samples*period}
.csparam frequency = {frequency}

* SAR CLOCK
* The clock's DC level holds the switches on for the operating point and the AC transfer, and
* the transient starts from the pulse's low level.
vclock clock 0 dc {vsar} pulse(0 {vsar} {t1} 1n 1n {track-1n} {period})
rclock clock sar 50

* SOURCES
* A held input of 0.49 V differential, so the output sits near the top code.
vsp sp 0 dc 1.895 ac 0
vsn sn 0 dc 1.405 ac 0
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd vss inp inn outp outn vocm mode pd railfda
.include sar_load.inc

* RIPPLE
.csparam supply = {vdd}
.csparam amplitude = 0.03

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* AC TRANSFER
* Each rail in turn drives the plate difference with the switches on.
op
alter vdd acmag = 1
ac dec 20 1meg 400meg
let gain = mag(v(platep)-v(platen))
wrdata bound_vdd.dat gain
alter vdd acmag = 0
alter vss acmag = 1
ac dec 20 1meg 400meg
let gain = mag(v(platep)-v(platen))
wrdata bound_vss.dat gain

* SAMPLES
* Without ripple, then with it on each rail in turn. The post script reads each held
* plate after its gate has fallen, against the run without ripple.
save v(platep) v(platen) v(sar)
tran 0.1n $&tstop 0 0.15n
wrdata reference.dat v(platep) v(platen) v(sar)
alter @vdd[sin] = [ $&supply $&amplitude $&frequency ]
tran 0.1n $&tstop 0 0.15n
wrdata vdd.dat v(platep) v(platen) v(sar)
alter @vdd[sin] = [ $&supply 0 $&frequency ]
alter @vss[sin] = [ 0 $&amplitude $&frequency ]
tran 0.1n $&tstop 0 0.15n
wrdata vss.dat v(platep) v(platen) v(sar)
let frequency_mhz = frequency/1e6
print frequency_mhz
.endc
.end
