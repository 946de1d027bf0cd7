railfda open-loop gain over input common mode

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* The DC break closes the differential loop only: each gate sits at the input common
* mode set by vic, plus half the opposite output difference. The input common mode
* never follows the outputs, as it did through a plain level shift, where the operating
* point at 3.0 V either failed or found the outputs at VDD with the gates above it.
vcm cm 0 1.65
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp gp 50
rsn sn gn 50
cgp gp inp 1
cgn gn inn 1
vic ic 0 1.65
efp shp ic outn outp 0.5
efn shn ic outp outn 0.5
lfp shp inp 1g
lfn shn inn 1g

.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1

* MID-RANGE
ac dec 5 1 100
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
meas ac gain_mid find vdb(gain) at=10

* SWEEP
* Each common mode prints its gain and its distance from mid-range.
foreach common 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6
  alter vic dc = $common
  ac dec 5 1 100
  let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
  meas ac gain_here find vdb(gain) at=10
  let gain_min_db = gain_here
  let gain_drop_db = abs(ac1.gain_mid - gain_here)
  echo "common = $common"
  print gain_min_db
  print gain_drop_db
end
.endc
.end
