bias start-up after a 10 us supply ramp
.include spice/bias.spice
.include spice/dac.spice

* SUPPLY AND REFERENCE RAMPS
vdd vdd 0 {vdd}
vramp vdds 0 pwl(0 0 10u {vdd})
rsup vdds vddr 10
vrefs vrefr 0 pwl(0 0 10u 0.32)
rref vrefr vref 10k
vcms vcmr 0 pwl(0 0 10u 0.6)

* CODE 8 DRIVE, 1 kohm each
rdl dlo 0 1k
rdh vddr dhi 1k

* DUT
xbias vref vbp vbpc vbn vbnc ibias vddr 0 bias
xdac dhi dhi dhi dhi dhi dhi dhi dhi dlo dlo dlo dlo dlo dlo dlo dlo
+ pvgp pvgn vbp vbpc vbn vbnc vddr 0 dac

* PVG NODES, 100 ohm to the ramped common mode
rpp vcmr pvgp 100
rpn vcmr pvgn 100

* IBIAS LOAD, stand-in for the transconductor bias diode
vib ibias ibd 0
xload ibd ibd 0 0 sg13_lv_nmos w=2u l=4u

.control
tran 10n 40u 0 20n
let iref = v(xbias.x)
let ib = i(vib)
meas tran iref_end avg iref from=38u to=40u
meas tran ib_end avg ib from=38u to=40u
let idd = -i(vramp)
meas tran idd_end avg idd from=38u to=40u
meas tran vbn_end avg v(vbn) from=38u to=40u
meas tran st_end avg v(xbias.st) from=38u to=40u
let eref = abs(iref/iref_end - 1)
let eib = abs(ib/ib_end - 1)
* The reference current is read as the voltage across R_bias. A bias that never
* starts counts as 30 us, the whole time after the ramp.
let settle_ref = 30
let settle_ib = 30
if iref_end > 0.1
  meas tran tref when eref=0.01 cross=last
  let settle_ref = max(tref - 10u, 0)/1u
end
if ib_end > 0.1u
  meas tran tib when eib=0.01 cross=last
  let settle_ib = max(tib - 10u, 0)/1u
end
* The sink bias is held to 1.2 mV, which is 1 % of the sink current at a gm/Id of 8.
let settle_vbn = 30
if vbn_end > 0.1
  let evbn = abs(v(vbn) - vbn_end)
  meas tran tvbn when evbn=1.2m cross=last
  let settle_vbn = max(tvbn - 10u, 0)/1u
end
let settle = max(max(settle_ref, settle_ib), settle_vbn)
let ibias_ua = ib_end/1u
echo "settle_us = $&settle"
echo "settle_iref_us = $&settle_ref"
echo "settle_ibias_us = $&settle_ib"
echo "ibias_ua = $&ibias_ua"
echo "settle_vbn_us = $&settle_vbn"
let idd_end_ua = idd_end/1u
echo "idd_end_ua = $&idd_end_ua"
echo "startup_node_v = $&st_end"
rusage time totiter
.endc
.end
