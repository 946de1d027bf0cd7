railfda start-up from a supply ramp and from power-down

* SUPPLIES
* The supply ramps in 1 us. PD either follows the supply and falls at 3 us, or stays low.
vdd vdd 0 pwl(0 0 1u {vdd})
vmode mode 0 pwl(0 0 1u {mode*vdd})
vpd pd 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0)
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* Idle at 1.2 V with 0.2 V differential, so a dead bias cannot pass for a settled output.
vsp sp 0 1.3
vsn sn 0 1.1
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

* UNITY-GAIN LOOP FROM GROUNDED OUTPUTS
* A second amplifier on a steady supply starts with both outputs and plates at VSS.
vddu vddu 0 {vdd}
vmodeu modeu 0 {mode*vdd}
vpdu pdu 0 0
xunity vddu 0 unn unp unp unn vocm modeu pdu railfda
xloadup unp sar unplatep sar_sample
xloadun unn sar unplaten sar_sample
.ic v(unp)=0 v(unn)=0 v(unplatep)=0 v(unplaten)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) v(refp) v(refn) v(vocm) v(unp) v(unn)

* POWER-DOWN RELEASE
tran 2n 15u
let target = 2*(v(refp)-v(refn))
let common = v(vocm)
let plus = v(outp)
let minus = v(outn)
wrdata release.dat plus minus common target
let plus = v(unp)
let minus = v(unn)
let target = 0*v(vocm)
wrdata grounded.dat plus minus common target

* SUPPLY RAMP WITH PD LOW
alter @vpd[pwl] = [ 0 0 1u 0 ]
tran 2n 12u
let target = 2*(v(refp)-v(refn))
let common = v(vocm)
let plus = v(outp)
let minus = v(outn)
wrdata ramp.dat plus minus common target
.endc
.end
