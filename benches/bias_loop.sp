bias amplifier loop gain by Blackman's impedance relation at vbp
.include spice/vcoint.spice
.include spice/bias.spice
.include spice/dac.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vrefr 0 0.32
rref vrefr vref 10k

* CODE 8 DRIVE, 1 kohm each
rdl dlo 0 1k
rdh vdd dhi 1k

* DUT
xbias vref vbp vbpc vbn vbnc ibias vdd 0 bias
xdac dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo
+ pvgp pvgn vbp vbpc vbn vbnc vdd 0 dac
vpp pvgp 0 0.6
vpn pvgn 0 0.6

* IBIAS LOAD
* The transconductor and its held rings take ibias as in the channel, with their own inputs at the
* common mode through 12 kohm.
cwibias ibias 0 10f          $ estimate: bias line to the core, as in the channel
vcmg vcmg 0 0.6
rgp vcmg gmp 12k
rgn vcmg gmn 12k
rcm vcmg vcm 10k
rrst vdd rst 1k
xcore gmp gmn vcm ibias rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vdd 0 vcoint

* LOOP BREAK, bench stand-ins
* The loop is closed inside the block, so it is opened by impedance: a test current into vbp gives
* Z_closed, and the same test with the sense node x held at AC ground gives Z_dead. Then
* T = Z_dead/Z_closed - 1. The break capacitor is open at DC, so both runs share one operating point.
itest 0 vbp dc 0 ac 1
cbreak xbias.x 0 1e-24

* STARTING POINT
* The bias block also has a dead state, so the operating point is started near the running one.
.nodeset v(vbp)=0.6 v(vbpc)=0.5 v(vbn)=0.44 v(vbnc)=0.46 v(xbias.x)=0.32 v(xbias.kick)=0

.control
ac dec 40 10 100meg
let zcl = v(vbp)
alter cbreak c=1
ac dec 40 10 100meg
let zdead = v(vbp)
let t = zdead/ac1.zcl - 1
let tmag = abs(t)
let tph = 180/pi*cph(t)
let dc_gain_db = db(t[0])
meas ac ugf when tmag=1 fall=1
meas ac ph_ugf find tph when tmag=1 fall=1
let phase_margin_deg = 180 + ph_ugf
let ugf_khz = ugf/1k
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
echo "loop_gain_db = $&dc_gain_db"
rusage time totiter
.endc
.end
