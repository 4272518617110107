Golvec transconductor replica loop gain by Blackman's impedance relation at the shared source node
.include spice/vcoint.spice
.include spice/bias.spice
.include spice/dac.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefr 0 0.32
rref vrefr vref 10k

* PVG DRIVE, 12 kohm each as the zero resistor half
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp pvgp 12k
rsn sn pvgn 12k

* COMMON-MODE REFERENCE
vcms vcms 0 0.6
rcm vcms vcm 10k

* RESET
* The rings are held, which gives them a defined operating point as the load of the transconductor.
vrst rstd 0 {vdd}
rrst rstd rst 1k

* CODE 8 DRIVE, 1 kohm each
rdl dlo 0 1k
rdh vdd dhi 1k

* BIAS AND DAC
* ibias is the high-impedance node of the replica loop, so the bias block's output is part of it.
xbias vref vbp vbpc vbn vbnc ibias vdd 0 bias
xdac dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo
+ pvgp pvgn vbp vbpc vbn vbnc vdd 0 dac

* CORE
xdut pvgp pvgn vcm ibias rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vdd 0 vcoint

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

* OPERATING POINT GUESS
* The bias block also has a dead state, so its nodes start near the running state. Without this
* guess ngspice found no operating point at ss_cold on the extracted core.
.nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 v(ibias)=0.46 v(xbias.x)=0.32 v(xbias.kick)=0

* LOOP BREAK, bench stand-ins
* The loop closes inside the transconductor, so it is opened by impedance: a test current into the
* shared node gives Z_closed, and the same test with ibias held at AC ground gives Z_dead. Then
* T = Z_dead/Z_closed - 1. The break capacitor is open at DC, so both runs share one operating point.
itest 0 xdut.xgm.com dc 0 ac 1
cbreak ibias 0 1e-24

.control
* OPERATING POINT
op
let ibias_v = v(ibias)
let replica_drain_v = v(xdut.xgm.rr)
let rail_v = v(xdut.ip)
echo "ibias_v = $&ibias_v"
echo "replica_drain_v = $&replica_drain_v"
echo "rail_v = $&rail_v"

* LOOP GAIN
ac dec 40 10 1g
let zcl = v(xdut.xgm.com)
alter cbreak c=1
ac dec 40 10 1g
let zdead = v(xdut.xgm.com)
let t = zdead/ac1.zcl - 1
let tmag = abs(t)
let tph = 180/pi*cph(t)
let loop_gain_db = db(t[0])
meas ac ugf when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
let phase_margin_deg = 180 + ph_ugf
let ugf_mhz = ugf/1meg
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
