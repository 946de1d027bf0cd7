two-pole amplifier for the model bench's AC reader cases
* 1 mS into 10 Mohm and 2 pF, then a unity-gain stage with its pole at 200 MHz
vin in 0 dc 0 ac 1
g1 0 mid in 0 1m
r1 mid 0 10meg
c1 mid 0 2p
g2 0 out mid 0 1m
r2 out 0 1k
c2 out 0 {1/(2*3.14159265358979*1k*200meg)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 50 1 10g
let magnitude = abs(v(out)/v(in))
let phase = 180/pi*cph(v(out)/v(in))
wrdata two_pole.dat magnitude phase
.endc
.end
