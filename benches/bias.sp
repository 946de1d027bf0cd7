railfda bias lines into their stage loads

* SUPPLY AND CONTROLS
* The supply ramps in 10 us, PD is asserted from 30 to 40 us and then released.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vblock vdd vddb 0
vpd pd 0 dc 0 pwl(0 0 30u 0 30.01u {vdd} 40u {vdd} 40.01u 0)
emode mode 0 vdd 0 {mode}

xbias vddb 0 pd mode nb nbc pb pbc iabn iabp railfda_bias

* STAGE 1 LOADS
XMtail tail nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=500 l=1 nf=20 ad=145 as=145 pd=11.6 ps=61.6
vtail tail 0 1.0
XMcmfb cmfbtail nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=300 l=1 nf=20 ad=87 as=87 pd=11.6 ps=41.6
vcmfb cmfbtail 0 1.0

XMskp sinkp nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28
XMncp sump nbc sinkp 0 sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28
XMskn sinkn nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28
XMncn sumn nbc sinkn 0 sky130_fd_pr__nfet_g5v0d10v5 w=416 l=1 nf=16 ad=120.6 as=120.6 pd=9.28 ps=61.28
vsump sump 0 1.0
vsumn sumn 0 1.0

* One folding node: fixed and steered sources, with the steered gate on pb in place
* of cmc, half the tail drawn by an nfet on nb, and the PMOS cascode into a held drain.
XMfix fold pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=16 ad=69.6 as=69.6 pd=9.28 ps=39.28
XMsteer fold pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=264 l=0.8 nf=22 ad=76.56 as=76.56 pd=12.76 ps=36.76
XMhalf fold nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=250 l=1 nf=10 ad=72.5 as=72.5 pd=5.8 ps=55.8
XMpc pgate pbc fold vdd sky130_fd_pr__pfet_g5v0d10v5 w=330 l=1 nf=22 ad=95.7 as=95.7 pd=12.76 ps=42.76
vpgate pgate 0 2.0

* CLASS-AB STACKS
viabn iabn stacktop 0
XMrn2 stacktop stacktop stackn 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.8 nf=2 ad=5.22 as=5.22 pd=1.16 ps=19.16
XMrn1 stackn stackn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.8 nf=2 ad=2.9 as=2.9 pd=1.16 ps=11.16
XMrp1 vhold vhold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24.4 l=0.8 nf=2 ad=7.076 as=7.076 pd=1.16 ps=25.56
XMrp2 stackbottom stackbottom vhold vhold sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.8 nf=4 ad=13.92 as=13.92 pd=2.32 ps=26.32
viabp stackbottom iabp 0

.option num_threads=1
.control
set num_threads=1
save vdd pd nb nbc pb pbc sinkp fold i(vblock) i(vtail) i(vsump) i(vsumn) i(vpgate) i(viabn) i(viabp)
save @m.xmfix.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xmskp.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

* OPERATING POINT
op
let tail = -i(vtail)*1e6
let sink = -i(vsump)*1e6
let casc = i(vpgate)*1e6
let fold_vsd = v(vdd) - v(fold)
let iabn = i(viabn)*1e6
let iabp = i(viabp)*1e6
let idd = i(vblock)*1e6
* Room above saturation on the folding source and the sink that the cascode lines leave.
let fold_margin = (fold_vsd - abs(@m.xmfix.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))*1e3
let sink_margin = (v(sinkp) - @m.xmskp.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1e3
echo "tail_ua = $&tail"
echo "sink_ua = $&sink"
echo "sink_v = $&v(sinkp)"
echo "casc_ua = $&casc"
echo "fold_vsd = $&fold_vsd"
echo "iabn_ua = $&iabn"
echo "iabp_ua = $&iabp"
echo "idd_ua = $&idd"
echo "fold_margin_mv = $&fold_margin"
echo "sink_margin_mv = $&sink_margin"

* POWER DOWN
let supply = v(vdd)
alter vpd dc = $&supply
op
let idd_pd = i(vblock)*1e6
let tail_pd = -i(vtail)*1e6
echo "idd_pd_ua = $&idd_pd"
echo "tail_pd_ua = $&tail_pd"

* RAMP AND RELEASE
alter vpd dc = 0
tran 20n 60u
let itail = -i(vtail)*1e6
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
