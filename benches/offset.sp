Golvec mismatch sample: DAC unit errors, transconductor pair and ring frequency offset, and the input offset
.include spice/gm.spice
.include spice/ring.spice
.include spice/bias.spice
.include spice/dacunit.spice

* INTEGRATION
* Gear at 3 to 5 ns steps put the difference of the two ring frequencies 0.5 to 3 kHz away from that
* of a 1 ns gear run over six periods. The trapezoidal rule at 4 ns came within 0.1 and 0.45 kHz of it
* (seeds 1 and 2) in about a third of the CPU time.
.option method=trap

vdd vdd 0 {vdd}

* BIAS, vref through 10 kohm as in the channel
vrefs vrefr 0 0.32
rref vrefr vref 10k
crefpin vref 0 1p                $ estimate: reference pin and its wire
xbias vref vbp vbpc vbn vbnc ibiasout vdd 0 bias
vibias ibiasout ibias 0
cwibias ibias 0 10f              $ estimate: bias line to the core, as in the channel

* DAC UNITS
* Each unit has its own PVG pins held at 0.6 V, so with d low the operating point gives every unit's
* source current at its pvgp pin and its sink current at its pvgn pin.
rdl dlo 0 1k
xu0 dlo pu0 nu0 vbp vbpc vbn vbnc vdd 0 dacunit
xu1 dlo pu1 nu1 vbp vbpc vbn vbnc vdd 0 dacunit
xu2 dlo pu2 nu2 vbp vbpc vbn vbnc vdd 0 dacunit
xu3 dlo pu3 nu3 vbp vbpc vbn vbnc vdd 0 dacunit
xu4 dlo pu4 nu4 vbp vbpc vbn vbnc vdd 0 dacunit
xu5 dlo pu5 nu5 vbp vbpc vbn vbnc vdd 0 dacunit
xu6 dlo pu6 nu6 vbp vbpc vbn vbnc vdd 0 dacunit
xu7 dlo pu7 nu7 vbp vbpc vbn vbnc vdd 0 dacunit
xu8 dlo pu8 nu8 vbp vbpc vbn vbnc vdd 0 dacunit
xu9 dlo pu9 nu9 vbp vbpc vbn vbnc vdd 0 dacunit
xu10 dlo pu10 nu10 vbp vbpc vbn vbnc vdd 0 dacunit
xu11 dlo pu11 nu11 vbp vbpc vbn vbnc vdd 0 dacunit
xu12 dlo pu12 nu12 vbp vbpc vbn vbnc vdd 0 dacunit
xu13 dlo pu13 nu13 vbp vbpc vbn vbnc vdd 0 dacunit
xu14 dlo pu14 nu14 vbp vbpc vbn vbnc vdd 0 dacunit
xu15 dlo pu15 nu15 vbp vbpc vbn vbnc vdd 0 dacunit
vpu0 pu0 0 0.6
vnu0 nu0 0 0.6
vpu1 pu1 0 0.6
vnu1 nu1 0 0.6
vpu2 pu2 0 0.6
vnu2 nu2 0 0.6
vpu3 pu3 0 0.6
vnu3 nu3 0 0.6
vpu4 pu4 0 0.6
vnu4 nu4 0 0.6
vpu5 pu5 0 0.6
vnu5 nu5 0 0.6
vpu6 pu6 0 0.6
vnu6 nu6 0 0.6
vpu7 pu7 0 0.6
vnu7 nu7 0 0.6
vpu8 pu8 0 0.6
vnu8 nu8 0 0.6
vpu9 pu9 0 0.6
vnu9 nu9 0 0.6
vpu10 pu10 0 0.6
vnu10 nu10 0 0.6
vpu11 pu11 0 0.6
vnu11 nu11 0 0.6
vpu12 pu12 0 0.6
vnu12 nu12 0 0.6
vpu13 pu13 0 0.6
vnu13 nu13 0 0.6
vpu14 pu14 0 0.6
vnu14 nu14 0 0.6
vpu15 pu15 0 0.6
vnu15 nu15 0 0.6

* PVG DRIVE, both inputs at the common mode through 12 kohm, about the source impedance of the PVG
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp pvgp 12k
rsn sn pvgn 12k
vcms vcms 0 0.6
rcm vcms vcm 10k

* RESET, released at 20 ns
vrst rstd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rrst rstd rst 1k

* VCO INTEGRATOR
* The connections of vcoint, with an ammeter in each ring's low rail to read the halves' currents.
xgm pvgp pvgn vcm ipg ing ibias vdd 0 gm
vip ip ipg 0
vin in ing 0
xringp ip 0 rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 vdd 0 ring
xringn in rst 0 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vdd 0 ring
cwip ip 0 5f                     $ estimate, gm drain to ring P low rail
cwin in 0 5f                     $ estimate, gm drain to ring N low rail

* QUANTIZER INPUT LOAD
* One sense-amplifier input gate on every phase, and the slip-guard tap converter on stage 8.
xqphp0 0 php0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp1 0 php1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp2 0 php2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp3 0 php3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp4 0 php4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp5 0 php5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp6 0 php6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp7 0 php7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp8 0 php8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp9 0 php9 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp10 0 php10 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp11 0 php11 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp12 0 php12 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp13 0 php13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp14 0 php14 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphp15 0 php15 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb0 0 phpb0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb1 0 phpb1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb2 0 phpb2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb3 0 phpb3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb4 0 phpb4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb5 0 phpb5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb6 0 phpb6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb7 0 phpb7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb8 0 phpb8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb9 0 phpb9 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb10 0 phpb10 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb11 0 phpb11 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb12 0 phpb12 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb13 0 phpb13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb14 0 phpb14 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphpb15 0 phpb15 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn0 0 phn0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn1 0 phn1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn2 0 phn2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn3 0 phn3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn4 0 phn4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn5 0 phn5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn6 0 phn6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn7 0 phn7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn8 0 phn8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn9 0 phn9 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn10 0 phn10 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn11 0 phn11 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn12 0 phn12 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn13 0 phn13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn14 0 phn14 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphn15 0 phn15 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb0 0 phnb0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb1 0 phnb1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb2 0 phnb2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb3 0 phnb3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb4 0 phnb4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb5 0 phnb5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb6 0 phnb6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb7 0 phnb7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb8 0 phnb8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb9 0 phnb9 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb10 0 phnb10 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb11 0 phnb11 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb12 0 phnb12 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb13 0 phnb13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb14 0 phnb14 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xqphnb15 0 phnb15 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xgphp8 0 php8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xgphpb8 0 phpb8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xgphn8 0 phn8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xgphnb8 0 phnb8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* ROUTES TO THE QUANTIZER
cwphp0 php0 0 2f $ estimate: route from the core to the quantizer
cwphp1 php1 0 2f $ estimate: route from the core to the quantizer
cwphp2 php2 0 2f $ estimate: route from the core to the quantizer
cwphp3 php3 0 2f $ estimate: route from the core to the quantizer
cwphp4 php4 0 2f $ estimate: route from the core to the quantizer
cwphp5 php5 0 2f $ estimate: route from the core to the quantizer
cwphp6 php6 0 2f $ estimate: route from the core to the quantizer
cwphp7 php7 0 2f $ estimate: route from the core to the quantizer
cwphp8 php8 0 2f $ estimate: route from the core to the quantizer
cwphp9 php9 0 2f $ estimate: route from the core to the quantizer
cwphp10 php10 0 2f $ estimate: route from the core to the quantizer
cwphp11 php11 0 2f $ estimate: route from the core to the quantizer
cwphp12 php12 0 2f $ estimate: route from the core to the quantizer
cwphp13 php13 0 2f $ estimate: route from the core to the quantizer
cwphp14 php14 0 2f $ estimate: route from the core to the quantizer
cwphp15 php15 0 2f $ estimate: route from the core to the quantizer
cwphpb0 phpb0 0 2f $ estimate: route from the core to the quantizer
cwphpb1 phpb1 0 2f $ estimate: route from the core to the quantizer
cwphpb2 phpb2 0 2f $ estimate: route from the core to the quantizer
cwphpb3 phpb3 0 2f $ estimate: route from the core to the quantizer
cwphpb4 phpb4 0 2f $ estimate: route from the core to the quantizer
cwphpb5 phpb5 0 2f $ estimate: route from the core to the quantizer
cwphpb6 phpb6 0 2f $ estimate: route from the core to the quantizer
cwphpb7 phpb7 0 2f $ estimate: route from the core to the quantizer
cwphpb8 phpb8 0 2f $ estimate: route from the core to the quantizer
cwphpb9 phpb9 0 2f $ estimate: route from the core to the quantizer
cwphpb10 phpb10 0 2f $ estimate: route from the core to the quantizer
cwphpb11 phpb11 0 2f $ estimate: route from the core to the quantizer
cwphpb12 phpb12 0 2f $ estimate: route from the core to the quantizer
cwphpb13 phpb13 0 2f $ estimate: route from the core to the quantizer
cwphpb14 phpb14 0 2f $ estimate: route from the core to the quantizer
cwphpb15 phpb15 0 2f $ estimate: route from the core to the quantizer
cwphn0 phn0 0 2f $ estimate: route from the core to the quantizer
cwphn1 phn1 0 2f $ estimate: route from the core to the quantizer
cwphn2 phn2 0 2f $ estimate: route from the core to the quantizer
cwphn3 phn3 0 2f $ estimate: route from the core to the quantizer
cwphn4 phn4 0 2f $ estimate: route from the core to the quantizer
cwphn5 phn5 0 2f $ estimate: route from the core to the quantizer
cwphn6 phn6 0 2f $ estimate: route from the core to the quantizer
cwphn7 phn7 0 2f $ estimate: route from the core to the quantizer
cwphn8 phn8 0 2f $ estimate: route from the core to the quantizer
cwphn9 phn9 0 2f $ estimate: route from the core to the quantizer
cwphn10 phn10 0 2f $ estimate: route from the core to the quantizer
cwphn11 phn11 0 2f $ estimate: route from the core to the quantizer
cwphn12 phn12 0 2f $ estimate: route from the core to the quantizer
cwphn13 phn13 0 2f $ estimate: route from the core to the quantizer
cwphn14 phn14 0 2f $ estimate: route from the core to the quantizer
cwphn15 phn15 0 2f $ estimate: route from the core to the quantizer
cwphnb0 phnb0 0 2f $ estimate: route from the core to the quantizer
cwphnb1 phnb1 0 2f $ estimate: route from the core to the quantizer
cwphnb2 phnb2 0 2f $ estimate: route from the core to the quantizer
cwphnb3 phnb3 0 2f $ estimate: route from the core to the quantizer
cwphnb4 phnb4 0 2f $ estimate: route from the core to the quantizer
cwphnb5 phnb5 0 2f $ estimate: route from the core to the quantizer
cwphnb6 phnb6 0 2f $ estimate: route from the core to the quantizer
cwphnb7 phnb7 0 2f $ estimate: route from the core to the quantizer
cwphnb8 phnb8 0 2f $ estimate: route from the core to the quantizer
cwphnb9 phnb9 0 2f $ estimate: route from the core to the quantizer
cwphnb10 phnb10 0 2f $ estimate: route from the core to the quantizer
cwphnb11 phnb11 0 2f $ estimate: route from the core to the quantizer
cwphnb12 phnb12 0 2f $ estimate: route from the core to the quantizer
cwphnb13 phnb13 0 2f $ estimate: route from the core to the quantizer
cwphnb14 phnb14 0 2f $ estimate: route from the core to the quantizer
cwphnb15 phnb15 0 2f $ estimate: route from the core to the quantizer

* OPERATING POINT GUESS
* The bias starts near its running state and the rings in their held patterns (ring P with stage 8
* low, ring N with stage 0 low). Without these guesses ngspice found no operating point at tt.
.nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 v(ibias)=0.46 v(xbias.x)=0.32 v(xbias.kick)=0
.nodeset v(php0)={vdd} v(phpb0)=0.79 v(php1)=0.79 v(phpb1)={vdd} v(php2)={vdd} v(phpb2)=0.79 v(php3)=0.79 v(phpb3)={vdd} v(php4)={vdd} v(phpb4)=0.79 v(php5)=0.79 v(phpb5)={vdd} v(php6)={vdd} v(phpb6)=0.79 v(php7)=0.79 v(phpb7)={vdd}
+ v(php8)=0.79 v(phpb8)={vdd} v(php9)={vdd} v(phpb9)=0.79 v(php10)=0.79 v(phpb10)={vdd} v(php11)={vdd} v(phpb11)=0.79 v(php12)=0.79 v(phpb12)={vdd} v(php13)={vdd} v(phpb13)=0.79 v(php14)=0.79 v(phpb14)={vdd} v(php15)={vdd} v(phpb15)=0.79
.nodeset v(phn0)=0.79 v(phnb0)={vdd} v(phn1)={vdd} v(phnb1)=0.79 v(phn2)=0.79 v(phnb2)={vdd} v(phn3)={vdd} v(phnb3)=0.79 v(phn4)=0.79 v(phnb4)={vdd} v(phn5)={vdd} v(phnb5)=0.79 v(phn6)=0.79 v(phnb6)={vdd} v(phn7)={vdd} v(phnb7)=0.79
+ v(phn8)=0.79 v(phnb8)={vdd} v(phn9)={vdd} v(phnb9)=0.79 v(phn10)=0.79 v(phnb10)={vdd} v(phn11)={vdd} v(phnb11)=0.79 v(phn12)=0.79 v(phnb12)={vdd} v(phn13)={vdd} v(phnb13)=0.79 v(phn14)=0.79 v(phnb14)={vdd} v(phn15)={vdd} v(phnb15)=0.79

.control
save php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15
save phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15
save vip#branch vin#branch
save vpu0#branch vnu0#branch
save vpu1#branch vnu1#branch
save vpu2#branch vnu2#branch
save vpu3#branch vnu3#branch
save vpu4#branch vnu4#branch
save vpu5#branch vnu5#branch
save vpu6#branch vnu6#branch
save vpu7#branch vnu7#branch
save vpu8#branch vnu8#branch
save vpu9#branch vnu9#branch
save vpu10#branch vnu10#branch
save vpu11#branch vnu11#branch
save vpu12#branch vnu12#branch
save vpu13#branch vnu13#branch
save vpu14#branch vnu14#branch
save vpu15#branch vnu15#branch
tran 4n 2.2u 0 4n

* DAC UNITS, at the operating point
let isrc = vector(16)
let isnk = vector(16)
let isrc[0] = vpu0#branch[0]
let isnk[0] = -vnu0#branch[0]
let isrc[1] = vpu1#branch[0]
let isnk[1] = -vnu1#branch[0]
let isrc[2] = vpu2#branch[0]
let isnk[2] = -vnu2#branch[0]
let isrc[3] = vpu3#branch[0]
let isnk[3] = -vnu3#branch[0]
let isrc[4] = vpu4#branch[0]
let isnk[4] = -vnu4#branch[0]
let isrc[5] = vpu5#branch[0]
let isnk[5] = -vnu5#branch[0]
let isrc[6] = vpu6#branch[0]
let isnk[6] = -vnu6#branch[0]
let isrc[7] = vpu7#branch[0]
let isnk[7] = -vnu7#branch[0]
let isrc[8] = vpu8#branch[0]
let isnk[8] = -vnu8#branch[0]
let isrc[9] = vpu9#branch[0]
let isnk[9] = -vnu9#branch[0]
let isrc[10] = vpu10#branch[0]
let isnk[10] = -vnu10#branch[0]
let isrc[11] = vpu11#branch[0]
let isnk[11] = -vnu11#branch[0]
let isrc[12] = vpu12#branch[0]
let isnk[12] = -vnu12#branch[0]
let isrc[13] = vpu13#branch[0]
let isnk[13] = -vnu13#branch[0]
let isrc[14] = vpu14#branch[0]
let isnk[14] = -vnu14#branch[0]
let isrc[15] = vpu15#branch[0]
let isnk[15] = -vnu15#branch[0]
let iunit = mean(isrc + isnk)/2
let du = 100*(isrc - isnk)/iunit
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let duk = du[$k]
  echo "du$k = $&duk"
end

* TRANSCONDUCTOR PAIR
* Current difference of the halves at the operating point over the transconductance of one half,
* 52.5 uS from a 1 mV step of one input at tt without mismatch. This share is inside ring_df_khz.
let gm_offset_mv = (vip#branch[0] - vin#branch[0])/52.5u/1m
echo "gm_offset_mv = $&gm_offset_mv"

* RING FREQUENCY OFFSET
* Both rings are timed from their second to their sixth rising edge after the release, at every
* stage, and the 16 differences are averaged.
let dfsum = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dp = v(php$k)-v(phpb$k)
  let dn = v(phn$k)-v(phnb$k)
  meas tran tp2 when dp=0 rise=2 from=0.05u
  meas tran tp6 when dp=0 rise=6 from=0.05u
  meas tran tn2 when dn=0 rise=2 from=0.05u
  meas tran tn6 when dn=0 rise=6 from=0.05u
  let dfsum = dfsum + 4/(tp6-tp2) - 4/(tn6-tn2)
end
let ring_df_khz = dfsum/16/1e3
echo "ring_df_khz = $&ring_df_khz"

* INPUT OFFSET
* At DC each input resistor carries its side's DAC current, vin = v(pvg) - R_in I_dac, and the locked
* rings hold fP - fN + K_s (v(pvgp) - v(pvgn)) at zero on average. The run of ones rotates, so at zero
* input every unit is on for half of the clocks and its source and sink errors add the same current
* to both PVG nodes. The units then set the gain but no offset, and the input that the channel reads
* at zero input is
*   offset = (fP - fN)/K_s
* with K_s = 24.5 MHz/V (ring bench, tt).
let offset_mv = ring_df_khz/24.5
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
