railfda open-loop output stage at 0.5 V peak per side into 6 kohm and 2 pF

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* The loop is closed at DC through 1 Gohm and opened above 0.2 Hz by 1 nF at the gates,
* which stays in the transient where 1 GH and 1 F stall its first step. The drive is
* set from an AC run, so that each output swings 0.5 V peak. The stage keeps its
* Miller capacitors, as it runs inside the amplifier.
vcm cm 0 1.65
vsp1 sp1 cm dc 0 ac 0.5 sin(0 1m 1meg)
vsp2 sp sp1 dc 0 sin(0 1m 1meg 0.5u 0 180)
vsn1 sn1 cm dc 0 ac -0.5 sin(0 -1m 1meg)
vsn2 sn sn1 dc 0 sin(0 -1m 1meg 0.5u 0 180)
rsp sp gp 50
rsn sn gn 50
cgp gp inp 1n
cgn gn inn 1n
rfp outn inp 1g
rfn outp inn 1g

* LOAD
* 6 kohm per side to the source common mode, the feedback network of the gain-of-two
* loop seen from the output, and the SAR switch and plate.
xrlp1 outp lp1 0 sky130_fd_pr__res_high_po w=1 l=5
xrlp2 lp1 lp2 0 sky130_fd_pr__res_high_po w=1 l=5
xrlp3 lp2 cm 0 sky130_fd_pr__res_high_po w=1 l=5
xrln1 outn ln1 0 sky130_fd_pr__res_high_po w=1 l=5
xrln2 ln1 ln2 0 sky130_fd_pr__res_high_po w=1 l=5
xrln3 ln2 cm 0 sky130_fd_pr__res_high_po w=1 l=5

* EXPECTED OUTPUT
* Sines at the amplitude and phase of the AC run, for the post script's polarity and
* gain checks: 1 V peak differential and 0.5 V peak on OUTP.
vexp exp 0 sin(0 1 1meg 0 0 0)
vexpp expp 0 sin(0 0.5 1meg 0 0 0)

.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* GAIN AT 1 MHZ
ac lin 1 1meg 1meg
let gain = (v(outp)-v(outn))/(v(sp)-v(sn))
let gain_1m = abs(gain)
let phase_1m = 180/pi*cph(gain)
print gain_1m phase_1m

* DRIVE FOR 0.5 V PEAK PER SIDE
* The amplifier integrates at 1 MHz, and a sine started from zero would leave an output
* offset as large as the swing, decaying only at the open-loop pole. So the drive runs
* at half amplitude for the first half period, and the second source adds the other
* half from then on, which centres the output sine from the start.
let half = 0.25/gain_1m
let minus = -half
let phase_out = phase_1m
alter @vsp1[sin] = [ 0 $&half 1meg ]
alter @vsp2[sin] = [ 0 $&half 1meg 0.5u 0 180 ]
alter @vsn1[sin] = [ 0 $&minus 1meg ]
alter @vsn2[sin] = [ 0 $&minus 1meg 0.5u 0 180 ]
alter @vexp[sin] = [ 0 1 1meg 0 0 $&phase_out ]
alter @vexpp[sin] = [ 0 0.5 1meg 0 0 $&phase_out ]
save v(outp) v(outn) v(exp) v(expp)
tran 0.5n 6u 0 1n
wrdata outstage.dat v(outp) v(outn) v(exp) v(expp)
.endc
.end
