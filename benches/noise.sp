input-referred noise of the input network, DAC units with bias and transconductor
.include spice/pvg.spice
.include spice/gm.spice
.include spice/bias.spice
.include spice/dac.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefr 0 0.32
rref vrefr vref 10k

* DIFFERENTIAL INPUT around 0.6 V, each side through its own 100 ohm
vcm cm 0 0.6
vdm dm 0 dc 0 ac 1
ep inps cm dm 0 0.5
en inns cm dm 0 -0.5

* TRANSCONDUCTOR COMMON-MODE REFERENCE, 10 kohm from the input common mode
rvcm cm vcmgm 10k

* RING LOAD STAND-INS
* The rings are replaced by noiseless 33 kohm conductances to 0.74 V, which put the transconductor drains
* near 0.6 V. Ring phase noise is estimated separately, so no load device may add noise here.
vring ring 0 0.743

* STATIC CONTROLS, 1 kohm drivers
rdl dlo 0 1k
rdh vdd dhi 1k
rrst rstlo 0 1k

* BIAS
xbias vref vbp vbpc vbn vbnc ibias vdd 0 bias

* FULL CHANNEL FRONT END, code 8
rspa inps inpa 100
rsna inns inna 100
xpvga inpa inna pvgpa pvgna rstlo vdd 0 pvg
xgma pvgpa pvgna vcmgm ipa ina ibias vdd 0 gm
glpa ring ipa ring ipa 30u                       ; stand-in for ring P
glna ring ina ring ina 30u                       ; stand-in for ring N
xdaca dlo dlo dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi
+ pvgpa pvgna vbp vbpc vbn vbnc vdd 0 dac

* WITHOUT THE DAC
* This copy has its own bias block, whose DAC bias outputs stay unloaded.
rrefb vrefr vrefb 10k
xbiasb vrefb vbpb vbpcb vbnb vbncb ibiasb vdd 0 bias
rspb inps inpb 100
rsnb inns innb 100
xpvgb inpb innb pvgpb pvgnb rstlo vdd 0 pvg
xgmb pvgpb pvgnb vcmgm ipb inb ibiasb vdd 0 gm
glpb ring ipb ring ipb 30u                       ; stand-in for ring P
glnb ring inb ring inb 30u                       ; stand-in for ring N

* OPERATING POINT GUESS
* Both bias blocks start from a guess near their running state, because at ss_cold the operating
* point otherwise failed gmin and source stepping and fell back to a transient start.
.nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 v(xbias.x)=0.32 v(xbias.kick)=0
.nodeset v(vbpb)={vdd-0.62} v(vbpcb)={vdd-0.72} v(vbnb)=0.46 v(vbncb)=0.48 v(xbiasb.x)=0.32 v(xbiasb.kick)=0

* INPUT NETWORK ALONE, read at the PVG nodes
rspc inps inpc 100
rsnc inns innc 100
xpvgc inpc innc pvgpc pvgnc rstlo vdd 0 pvg

.control
noise v(ipa,ina) vdm dec 20 1 5k
set va = "$&inoise_total"
noise v(ipb,inb) vdm dec 20 1 5k
set vb = "$&inoise_total"
noise v(pvgpc,pvgnc) vdm dec 20 1 5k
set vc = "$&inoise_total"
let va = $va
let vb = $vb
let vc = $vc
let vn_uvrms = va/1u
let dac_uvrms = sqrt(va^2 - vb^2)/1u
let gm_uvrms = sqrt(vb^2 - vc^2)/1u
let r_in_uvrms = vc/1u
echo "vn_uvrms = $&vn_uvrms"
echo "dac_uvrms = $&dac_uvrms"
echo "gm_uvrms = $&gm_uvrms"
echo "r_in_uvrms = $&r_in_uvrms"
.endc
.end
