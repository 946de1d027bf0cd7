railfda settled output common mode over input common mode and VOCM

* SUPPLIES
vdd vdd 0 {vdd}
vmode mode 0 {mode*vdd}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES
* Both sources move together, and the amplifier's inputs sit at (4000 vs + 2050 VOCM)/6050
* with the outputs at VOCM. Each case sets the sources for an input common mode of 0.6,
* 1.65 or 2.6 V, at VOCM of 1.5, 1.65 and 1.8 V.
vsp sp 0 1.65
vsn sn 0 1.65
rsp sp refp 50
rsn sn refn 50

.include gain_two.inc
.include cells.inc
xdut vdd 0 inp inn outp outn vocm mode pd railfda
.include sar_load.inc

.control
set num_threads=1
foreach common 1.5 1.65 1.8
  foreach input 0.6 1.65 2.6
    let level = ($input*6050 - $common*2050)/4000
    alter vocm dc = $common
    alter vsp dc = $&level
    alter vsn dc = $&level
    op
    let vic = (v(inp) + v(inn))/2
    let error = ((v(outp) + v(outn))/2 - v(vocm))*1e3
    echo "vic = $&vic"
    echo "ocm_error_mv = $&error"
  end
end
.endc
.end
