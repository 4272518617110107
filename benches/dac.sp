DAC units with the real bias: unit current, full-scale balance, switch charge, supply current and noise
.include spice/vcoint.spice
.include spice/bias.spice
.include spice/dac.spice

* SUPPLY AND REFERENCE
* The bias and the DAC units have their own ammeters, so each one's supply current can be read.
vdd vdd 0 {vdd}
vddb vdd vddb 0
vddd vdd vddd 0
vrefs vrefr 0 0.32
rref vrefr vref 10k

* CODE SEQUENCE, 1 kohm drivers with 100 ps edges
* 0 to 2 us code 8, 2 to 4 us code 9, 4 to 6 us code 16, 6 to 8 us code 0, from 8 us code 8 with
* unit 8 switched off at 9 us and on again at 10 us
vd0 d0s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rd0 d0s d0 1k
vd1 d1s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rd1 d1s d1 1k
vd2 d2s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rd2 d2s d2 1k
vd3 d3s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rd3 d3s d3 1k
vd4 d4s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rd4 d4s d4 1k
vd5 d5s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rd5 d5s d5 1k
vd6 d6s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rd6 d6s d6 1k
vd7 d7s 0 pwl(0 0 2u 0 2.0001u {vdd} 6u {vdd} 6.0001u 0)
rd7 d7s d7 1k
vd8 d8s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd} 9u {vdd} 9.0001u 0 10u 0 10.0001u {vdd})
rd8 d8s d8 1k
vd9 d9s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
rd9 d9s d9 1k
vd10 d10s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
rd10 d10s d10 1k
vd11 d11s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
rd11 d11s d11 1k
vd12 d12s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
rd12 d12s d12 1k
vd13 d13s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
rd13 d13s d13 1k
vd14 d14s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
rd14 d14s d14 1k
vd15 d15s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
rd15 d15s d15 1k

* DUT
xbias vref vbp vbpc vbn vbnc ibias vddb 0 bias
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pvgp pvgn vbp vbpc vbn vbnc vddd 0 dac

* PVG NODES held at the common mode, the sources measure the DAC current
* For the noise run the series resistors are raised to R_in. They are noiseless, so the differential
* PVG noise is then the DAC noise current times R_in, which is its input-referred value.
vpp pvgps 0 dc 0.6 ac 1
rpp pvgps pvgp 1m noisy=0
vpn pvgns 0 0.6
rpn pvgns pvgn 1m noisy=0

* LEAKAGE UNIT
* A spare unit with d high sends its source to pvgn, so whatever reaches its pvgp node is the
* leakage of the off switch and the junctions. Its sink is held off with vbn and vbnc at -0.3 V,
* because at ff_hot the sink stack still passes about 70 pA at zero gate voltage.
xleak dhi lkp lkn vbp vbpc vboff vboff vdd 0 dacunit
rdh vdd dhi 1k
vboffs vboffs 0 -0.3
rboff vboffs vboff 1k
vlkp lkp 0 0.6
vlkn lkn 0 0.6

* IBIAS LOAD
* The transconductor and its held rings take ibias as in the channel, with their own inputs at the
* common mode through 12 kohm, so they add nothing to the DAC currents.
vib ibias ibiascore 0
cwibias ibiascore 0 10f          $ estimate: bias line to the core, as in the channel
vcmg vcmg 0 0.6
rgp vcmg gmp 12k
rgn vcmg gmn 12k
rcm vcmg vcm 10k
rrst vdd rst 1k
xcore gmp gmn vcm ibiascore rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vdd 0 vcoint

* STARTING POINT
* The bias block also has a dead state. The noise run solves its own operating point from scratch,
* so every operating point is started near the running one.
.nodeset v(vbp)=0.6 v(vbpc)=0.5 v(vbn)=0.44 v(vbnc)=0.46 v(xbias.x)=0.32 v(xbias.kick)=0

.control
tran 1n 11u 0 5n
let ip = i(vpp)
meas tran i8 avg ip from=1.5u to=2u
meas tran i9 avg ip from=3.5u to=4u
meas tran i16 avg ip from=5.5u to=6u
meas tran i0 avg ip from=7.5u to=8u
meas tran ia avg ip from=8.5u to=8.9u
meas tran ib avg ip from=9.6u to=9.95u
meas tran qoff integ ip from=8.99u to=9.6u
meas tran qon integ ip from=9.99u to=10.6u
let ibsup = i(vddb)
let idsup = i(vddd)
meas tran ib8 avg ibsup from=1.5u to=2u
meas tran ib16 avg ibsup from=5.5u to=6u
meas tran ib0 avg ibsup from=7.5u to=8u
meas tran id8 avg idsup from=1.5u to=2u
meas tran id16 avg idsup from=5.5u to=6u
meas tran id0 avg idsup from=7.5u to=8u
let ibo = i(vib)
meas tran ibias_out avg ibo from=1.5u to=2u
let ilk = i(vlkp)
meas tran leak avg ilk from=1.5u to=2u
let iu_na = (i8 - i9)/2/1n
let iu_fs_na = (i0 - i16)/32/1n
* i0 is the source current of all 16 units and -i16 their sink current, so this is the
* source-to-sink mismatch relative to the mean unit current, positive for a stronger source.
let fs_balance_pct = 200*(i0 + i16)/(i0 - i16)
let code8_na = i8/1n
let q_off_fc = (qoff - ia*0.01u - ib*0.6u)/1f
let q_on_fc = (qon - ib*0.01u - ia*0.6u)/1f
echo "iu_na = $&iu_na"
echo "iu_fs_na = $&iu_fs_na"
echo "fs_balance_pct = $&fs_balance_pct"
echo "code8_na = $&code8_na"
echo "q_switch_off_fc = $&q_off_fc"
echo "q_switch_on_fc = $&q_on_fc"
let leak_pct = 100*leak/(iu_na*1n)
echo "leak_pct = $&leak_pct"

* SUPPLY CURRENT
* The bias figure includes ibias, which belongs to the transconductor.
let bias_idd_code8_ua = ib8/1u
let bias_idd_code0_ua = ib0/1u
let bias_idd_code16_ua = ib16/1u
let dac_idd_code8_na = id8/1n
let dac_idd_code0_na = id0/1n
let dac_idd_code16_na = id16/1n
let ibias_ua = ibias_out/1u
let idd_code0_ua = (ib0 + id0)/1u
let idd_code16_ua = (ib16 + id16)/1u
echo "bias_idd_code8_ua = $&bias_idd_code8_ua"
echo "bias_idd_code0_ua = $&bias_idd_code0_ua"
echo "bias_idd_code16_ua = $&bias_idd_code16_ua"
echo "dac_idd_code8_na = $&dac_idd_code8_na"
echo "dac_idd_code0_na = $&dac_idd_code0_na"
echo "dac_idd_code16_na = $&dac_idd_code16_na"
echo "ibias_ua = $&ibias_ua"
echo "idd_code0_ua = $&idd_code0_ua"
echo "idd_code16_ua = $&idd_code16_ua"

* NOISE AT CODE 8
alter rpp 300k
alter rpn 300k
noise v(pvgp,pvgn) vpp dec 20 1 5k
let dac_noise_uvrms = onoise_total/1u
echo "dac_noise_uvrms = $&dac_noise_uvrms"
rusage time totiter
.endc
.end
