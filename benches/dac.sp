DAC units driven by their XOR cells, with the real bias: unit current, balance, switch charge, supply current and noise
.include spice/vcoint.spice
.include spice/bias.spice
.include spice/dac.spice
.include spice/xorf.spice

* SUPPLY AND REFERENCE
* The bias and the DAC units have their own ammeters, so each one's supply current can be read.
vdd vdd 0 {vdd}
vddb vdd vddb 0
vddd vdd vddd 0
vrefs vrefr 0 0.32
rref vrefr vref 10k

* CODE SEQUENCE
* 0 to 2 us code 8, 2 to 4 us code 9, 4 to 6 us code 16, 6 to 8 us code 0, from 8 us code 8 with
* unit 8 switched off at 9 us and on again at 10 us, and unit 0 switched on at 11 us and off at 12 us.
* At 13 us unit 0 turns on while unit 8 turns off, as when the run of ones rotates, and at 14 us back.

* XOR DRIVERS
* Every unit is driven by its own xorf, as in the quantizer. The stand-ins for the ring P flip-flop
* outputs switch with 100 ps edges through 10 kohm, about the on-resistance of the flip-flop's set
* device, and carry its 2 fF wire estimate. The ring N samples stand still, each on its own 10 kohm,
* and the guard's forces stand still on their shared lines.
rfl 0 force_low 1k
rfh vdd force_high_n 1k
cfl force_low 0 20f              $ estimated wire load along 16 xorf gates
cfh force_high_n 0 20f           $ estimated wire load along 16 xorf gates
vqp0 qp0s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0 11u 0 11.0001u {vdd} 12u {vdd} 12.0001u 0 13u 0 13.0001u {vdd} 14u {vdd} 14.0001u 0)
vqpb0 qpb0s 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd} 11u {vdd} 11.0001u 0 12u 0 12.0001u {vdd} 13u {vdd} 13.0001u 0 14u 0 14.0001u {vdd})
rqp0 qp0s qp0 10k
rqpb0 qpb0s qpb0 10k
cqp0 qp0 0 2f
cqpb0 qpb0 0 2f
rqn0 0 qn0 10k
rqnb0 vdd qnb0 10k
cqn0 qn0 0 2f
cqnb0 qnb0 0 2f
xx0 qp0 qpb0 qn0 qnb0 force_low force_high_n d0 vdd 0 xorf
cd0 d0 0 5f                $ estimated route to the DAC unit
vqp1 qp1s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
vqpb1 qpb1s 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
rqp1 qp1s qp1 10k
rqpb1 qpb1s qpb1 10k
cqp1 qp1 0 2f
cqpb1 qpb1 0 2f
rqn1 0 qn1 10k
rqnb1 vdd qnb1 10k
cqn1 qn1 0 2f
cqnb1 qnb1 0 2f
xx1 qp1 qpb1 qn1 qnb1 force_low force_high_n d1 vdd 0 xorf
cd1 d1 0 5f                $ estimated route to the DAC unit
vqp2 qp2s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
vqpb2 qpb2s 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
rqp2 qp2s qp2 10k
rqpb2 qpb2s qpb2 10k
cqp2 qp2 0 2f
cqpb2 qpb2 0 2f
rqn2 0 qn2 10k
rqnb2 vdd qnb2 10k
cqn2 qn2 0 2f
cqnb2 qnb2 0 2f
xx2 qp2 qpb2 qn2 qnb2 force_low force_high_n d2 vdd 0 xorf
cd2 d2 0 5f                $ estimated route to the DAC unit
vqp3 qp3s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
vqpb3 qpb3s 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
rqp3 qp3s qp3 10k
rqpb3 qpb3s qpb3 10k
cqp3 qp3 0 2f
cqpb3 qpb3 0 2f
rqn3 0 qn3 10k
rqnb3 vdd qnb3 10k
cqn3 qn3 0 2f
cqnb3 qnb3 0 2f
xx3 qp3 qpb3 qn3 qnb3 force_low force_high_n d3 vdd 0 xorf
cd3 d3 0 5f                $ estimated route to the DAC unit
vqp4 qp4s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
vqpb4 qpb4s 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
rqp4 qp4s qp4 10k
rqpb4 qpb4s qpb4 10k
cqp4 qp4 0 2f
cqpb4 qpb4 0 2f
rqn4 0 qn4 10k
rqnb4 vdd qnb4 10k
cqn4 qn4 0 2f
cqnb4 qnb4 0 2f
xx4 qp4 qpb4 qn4 qnb4 force_low force_high_n d4 vdd 0 xorf
cd4 d4 0 5f                $ estimated route to the DAC unit
vqp5 qp5s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
vqpb5 qpb5s 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
rqp5 qp5s qp5 10k
rqpb5 qpb5s qpb5 10k
cqp5 qp5 0 2f
cqpb5 qpb5 0 2f
rqn5 0 qn5 10k
rqnb5 vdd qnb5 10k
cqn5 qn5 0 2f
cqnb5 qnb5 0 2f
xx5 qp5 qpb5 qn5 qnb5 force_low force_high_n d5 vdd 0 xorf
cd5 d5 0 5f                $ estimated route to the DAC unit
vqp6 qp6s 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
vqpb6 qpb6s 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0 6u 0 6.0001u {vdd})
rqp6 qp6s qp6 10k
rqpb6 qpb6s qpb6 10k
cqp6 qp6 0 2f
cqpb6 qpb6 0 2f
rqn6 0 qn6 10k
rqnb6 vdd qnb6 10k
cqn6 qn6 0 2f
cqnb6 qnb6 0 2f
xx6 qp6 qpb6 qn6 qnb6 force_low force_high_n d6 vdd 0 xorf
cd6 d6 0 5f                $ estimated route to the DAC unit
vqp7 qp7s 0 pwl(0 0 2u 0 2.0001u {vdd} 6u {vdd} 6.0001u 0)
vqpb7 qpb7s 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 6u 0 6.0001u {vdd})
rqp7 qp7s qp7 10k
rqpb7 qpb7s qpb7 10k
cqp7 qp7 0 2f
cqpb7 qpb7 0 2f
rqn7 0 qn7 10k
rqnb7 vdd qnb7 10k
cqn7 qn7 0 2f
cqnb7 qnb7 0 2f
xx7 qp7 qpb7 qn7 qnb7 force_low force_high_n d7 vdd 0 xorf
cd7 d7 0 5f                $ estimated route to the DAC unit
vqp8 qp8s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd} 9u {vdd} 9.0001u 0 10u 0 10.0001u {vdd} 13u {vdd} 13.0001u 0 14u 0 14.0001u {vdd})
vqpb8 qpb8s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0 9u 0 9.0001u {vdd} 10u {vdd} 10.0001u 0 13u 0 13.0001u {vdd} 14u {vdd} 14.0001u 0)
rqp8 qp8s qp8 10k
rqpb8 qpb8s qpb8 10k
cqp8 qp8 0 2f
cqpb8 qpb8 0 2f
rqn8 0 qn8 10k
rqnb8 vdd qnb8 10k
cqn8 qn8 0 2f
cqnb8 qnb8 0 2f
xx8 qp8 qpb8 qn8 qnb8 force_low force_high_n d8 vdd 0 xorf
cd8 d8 0 5f                $ estimated route to the DAC unit
vqp9 qp9s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vqpb9 qpb9s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
rqp9 qp9s qp9 10k
rqpb9 qpb9s qpb9 10k
cqp9 qp9 0 2f
cqpb9 qpb9 0 2f
rqn9 0 qn9 10k
rqnb9 vdd qnb9 10k
cqn9 qn9 0 2f
cqnb9 qnb9 0 2f
xx9 qp9 qpb9 qn9 qnb9 force_low force_high_n d9 vdd 0 xorf
cd9 d9 0 5f                $ estimated route to the DAC unit
vqp10 qp10s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vqpb10 qpb10s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
rqp10 qp10s qp10 10k
rqpb10 qpb10s qpb10 10k
cqp10 qp10 0 2f
cqpb10 qpb10 0 2f
rqn10 0 qn10 10k
rqnb10 vdd qnb10 10k
cqn10 qn10 0 2f
cqnb10 qnb10 0 2f
xx10 qp10 qpb10 qn10 qnb10 force_low force_high_n d10 vdd 0 xorf
cd10 d10 0 5f                $ estimated route to the DAC unit
vqp11 qp11s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vqpb11 qpb11s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
rqp11 qp11s qp11 10k
rqpb11 qpb11s qpb11 10k
cqp11 qp11 0 2f
cqpb11 qpb11 0 2f
rqn11 0 qn11 10k
rqnb11 vdd qnb11 10k
cqn11 qn11 0 2f
cqnb11 qnb11 0 2f
xx11 qp11 qpb11 qn11 qnb11 force_low force_high_n d11 vdd 0 xorf
cd11 d11 0 5f                $ estimated route to the DAC unit
vqp12 qp12s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vqpb12 qpb12s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
rqp12 qp12s qp12 10k
rqpb12 qpb12s qpb12 10k
cqp12 qp12 0 2f
cqpb12 qpb12 0 2f
rqn12 0 qn12 10k
rqnb12 vdd qnb12 10k
cqn12 qn12 0 2f
cqnb12 qnb12 0 2f
xx12 qp12 qpb12 qn12 qnb12 force_low force_high_n d12 vdd 0 xorf
cd12 d12 0 5f                $ estimated route to the DAC unit
vqp13 qp13s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vqpb13 qpb13s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
rqp13 qp13s qp13 10k
rqpb13 qpb13s qpb13 10k
cqp13 qp13 0 2f
cqpb13 qpb13 0 2f
rqn13 0 qn13 10k
rqnb13 vdd qnb13 10k
cqn13 qn13 0 2f
cqnb13 qnb13 0 2f
xx13 qp13 qpb13 qn13 qnb13 force_low force_high_n d13 vdd 0 xorf
cd13 d13 0 5f                $ estimated route to the DAC unit
vqp14 qp14s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vqpb14 qpb14s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
rqp14 qp14s qp14 10k
rqpb14 qpb14s qpb14 10k
cqp14 qp14 0 2f
cqpb14 qpb14 0 2f
rqn14 0 qn14 10k
rqnb14 vdd qnb14 10k
cqn14 qn14 0 2f
cqnb14 qnb14 0 2f
xx14 qp14 qpb14 qn14 qnb14 force_low force_high_n d14 vdd 0 xorf
cd14 d14 0 5f                $ estimated route to the DAC unit
vqp15 qp15s 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0 8u 0 8.0001u {vdd})
vqpb15 qpb15s 0 pwl(0 0 6u 0 6.0001u {vdd} 8u {vdd} 8.0001u 0)
rqp15 qp15s qp15 10k
rqpb15 qpb15s qpb15 10k
cqp15 qp15 0 2f
cqpb15 qpb15 0 2f
rqn15 0 qn15 10k
rqnb15 vdd qnb15 10k
cqn15 qn15 0 2f
cqnb15 qnb15 0 2f
xx15 qp15 qpb15 qn15 qnb15 force_low force_high_n d15 vdd 0 xorf
cd15 d15 0 5f                $ estimated route to the DAC unit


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
* so every operating point is started near the running one, which follows the supply. With a
* fixed vbp guess ngspice found no operating point at ss_cold on the extracted core.
.nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 v(xbias.x)=0.32 v(xbias.kick)=0

.control
tran 1n 14.95u 0 5n
let ip = i(vpp)
meas tran i8 avg ip from=1.5u to=2u
meas tran i9 avg ip from=3.5u to=4u
meas tran i16 avg ip from=5.5u to=6u
meas tran i0 avg ip from=7.5u to=8u
meas tran ia avg ip from=8.5u to=8.9u
meas tran ib avg ip from=9.6u to=9.95u
meas tran qoff integ ip from=8.99u to=9.6u
meas tran qon integ ip from=9.99u to=10.6u
meas tran j8a avg ip from=10.6u to=10.95u
meas tran j9 avg ip from=11.6u to=11.95u
meas tran j8b avg ip from=12.6u to=12.95u
meas tran jrot avg ip from=13.6u to=13.95u
meas tran jback avg ip from=14.6u to=14.95u
meas tran qon0 integ ip from=10.99u to=11.6u
meas tran qoff0 integ ip from=11.99u to=12.6u
meas tran qrot integ ip from=12.99u to=13.6u
meas tran qback integ ip from=13.99u to=14.6u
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

* SUMMED SWITCH CHARGE
* Each unit turns on as often as it turns off, so what stays in the PVG on average is the sum of an
* on and an off transition: of one unit (u0, u8), or of two units when the run rotates by one.
let q_on_u0_fc = (qon0 - j8a*0.01u - j9*0.6u)/1f
let q_off_u0_fc = (qoff0 - j9*0.01u - j8b*0.6u)/1f
let q_sum_u0_fc = q_on_u0_fc + q_off_u0_fc
let q_sum_u8_fc = q_off_fc + q_on_fc
let q_sum_rotate_fc = (qrot - j8b*0.01u - jrot*0.6u)/1f
let q_sum_rotate_back_fc = (qback - jrot*0.01u - jback*0.6u)/1f
let q_switch_sum_fc = q_sum_u0_fc
if abs(q_sum_u8_fc) gt abs(q_switch_sum_fc)
  let q_switch_sum_fc = q_sum_u8_fc
end
if abs(q_sum_rotate_fc) gt abs(q_switch_sum_fc)
  let q_switch_sum_fc = q_sum_rotate_fc
end
if abs(q_sum_rotate_back_fc) gt abs(q_switch_sum_fc)
  let q_switch_sum_fc = q_sum_rotate_back_fc
end
let q_switch_sum_pct = 100*q_switch_sum_fc*1f/(iu_na*1n*390.625n)
echo "q_on_u0_fc = $&q_on_u0_fc"
echo "q_off_u0_fc = $&q_off_u0_fc"
echo "q_sum_u0_fc = $&q_sum_u0_fc"
echo "q_sum_u8_fc = $&q_sum_u8_fc"
echo "q_sum_rotate_fc = $&q_sum_rotate_fc"
echo "q_sum_rotate_back_fc = $&q_sum_rotate_back_fc"
echo "q_switch_sum_fc = $&q_switch_sum_fc"
echo "q_switch_sum_pct = $&q_switch_sum_pct"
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
