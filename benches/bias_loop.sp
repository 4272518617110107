bias amplifier loop gain by Blackman's impedance relation at vbp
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

* IBIAS LOAD, stand-in for the transconductor bias diode
xload ibias ibias 0 0 sg13_lv_nmos w=2u l=4u

* LOOP BREAK, bench stand-ins
* The loop is closed inside the block, so it is opened by impedance: a test current into vbp gives
* Z_closed, and the same test with the sense node x held at AC ground gives Z_dead. Then
* T = Z_dead/Z_closed - 1. The break capacitor is open at DC, so both runs share one operating point.
itest 0 vbp dc 0 ac 1
cbreak xbias.x 0 1e-24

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
