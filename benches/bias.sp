railfda bias currents into their local diodes

* SUPPLIES AND CONTROLS
* The supply ramps in 10 us, PD is asserted from 30 to 40 us and then released.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vblock vdd vddb 0
vpd pd 0 dc 0 pwl(0 0 30u 0 30.01u {vdd} 40u {vdd} 40.01u 0)
emode mode 0 vdd 0 {mode}
vocm vocm 0 1.65
vsar sar 0 {vsar}

* SOURCES AT REST
vsp sp 0 1.65
vsn sn 0 1.65
rsp sp refp 50
rsn sn refn 50
.include gain_two.inc

* THE AMPLIFIER WITH THE BIAS ON ITS OWN SUPPLY PIN
* The cells are wired as in the top cell, with a probe in every current line of the bias.
.include cells.inc
xbias vddb 0 pd mode nbs_b nbf_b pbs_b nbc pbc iabn_b iabp_b railfda_bias
vnbs nbs_b nbs 0
vnbf nbf_b nbf 0
vpbs pbs pbs_b 0
viabn iabn_b iabn 0
viabp iabp iabp_b 0
xstage1 vdd 0 inp inn nbs pbs nbc pbc cmc crep pgate_p ngate_p pgate_n ngate_n railfda_stage1
xoutstage vdd 0 pd iabn iabp pgate_p ngate_p pgate_n ngate_n outp outn vhold railfda_outstage
xcmfb vdd 0 pd outp outn vocm nbf nbc cmc crep railfda_cmfb
xcomp vdd 0 mode outp outn pgate_p ngate_p pgate_n ngate_n vhold railfda_comp
.include sar_load.inc

* SENSE COPIES
* A drawn cell renumbers its devices, so the tail current and the saturation voltages
* are read from unloaded copies whose terminals follow the nets of the drawn devices.
esensetd sensetd 0 xstage1.tail 0 1
esensetg sensetg 0 nbs 0 1
xsensetail sensetd sensetg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=520 l=1 nf=20 ad=75.4 as=79.17 pd=525.8 ps=552.1
esensefd sensefd 0 xstage1.foldp 0 1
esensefg sensefg 0 pbs 0 1
xsensefix sensefd sensefg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=20 ad=34.8 as=36.54 pd=245.8 ps=258.1
esensesd sensesd 0 xstage1.sinkp 0 1
xsensesink sensesd sensetg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=60.32 as=64.09 pd=420.64 ps=446.93

.control
set num_threads=1
save vdd pd nbs nbf pbs nbc pbc xstage1.foldp xstage1.sinkp i(vdd) i(vblock) i(vnbs) i(vnbf) i(vpbs) i(viabn) i(viabp)
save @m.xsensetail.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xsensefix.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xsensesink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

* OPERATING POINT
op
let tail = @m.xsensetail.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let nbs_ua = i(vnbs)*1e6
let nbf_ua = i(vnbf)*1e6
let pbs_ua = i(vpbs)*1e6
let iabn = i(viabn)*1e6
let iabp = i(viabp)*1e6
let idd = i(vblock)*1e6
let fold_vsd = v(vdd) - v(xstage1.foldp)
* Room above saturation on the folding source and the sink that the cascode lines leave.
let fold_margin = (fold_vsd - abs(@m.xsensefix.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1e3
let sink_margin = (v(xstage1.sinkp) - @m.xsensesink.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1e3
echo "tail_ua = $&tail"
echo "nbs_ua = $&nbs_ua"
echo "nbf_ua = $&nbf_ua"
echo "pbs_ua = $&pbs_ua"
echo "iabn_ua = $&iabn"
echo "iabp_ua = $&iabp"
echo "idd_ua = $&idd"
echo "fold_vsd = $&fold_vsd"
echo "fold_margin_mv = $&fold_margin"
echo "sink_margin_mv = $&sink_margin"

* POWER DOWN
let supply = v(vdd)
alter vpd dc = $&supply
op
let idd_pd = i(vblock)*1e6
let idd_pd_all = -i(vdd)*1e6
let tail_pd = @m.xsensetail.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "idd_pd_ua = $&idd_pd"
echo "idd_pd_all_ua = $&idd_pd_all"
echo "tail_pd_ua = $&tail_pd"

* RAMP AND RELEASE
alter vpd dc = 0
tran 20n 60u
let itail = @m.xsensetail.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
meas tran tail_final find itail at=29u > /dev/null
let target = 0.9*tail_final
meas tran ramp_time when itail=$&target rise=1 > /dev/null
meas tran release_time when itail=$&target rise=1 from=40.01u > /dev/null
let t_start = ramp_time*1e6
let t_release = (release_time - 40.01u)*1e6
echo "t_start_us = $&t_start"
echo "t_release_us = $&t_release"
.endc
.end
