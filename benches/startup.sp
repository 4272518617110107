bias start-up after a 1 us and a 100 us supply ramp
.include spice/vcoint.spice
.include spice/bias.spice
.include spice/dac.spice

.param tramp=1u

* SUPPLY AND REFERENCE RAMPS
vdd vdd 0 {vdd}
vramp vdds 0 pwl(0 0 {tramp} {vdd})
rsup vdds vddr 10
vrefs vrefr 0 pwl(0 0 {tramp} 0.32)
rref vrefr vref 10k
crefpin vref 0 1p                $ estimate: reference pin and its wire
vcms vcmr 0 pwl(0 0 {tramp} 0.6)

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

* VCO INTEGRATOR AS THE IBIAS LOAD
* ibias drives the comparison node of the transconductor's replica loop. The rings are held in
* reset, as they are in the channel while the bias starts.
vib ibias ibiascore 0
cwibias ibiascore 0 10f          $ estimate: bias line to the core, as in the channel
rcm vcmr vcm 10k
rrst vddr rst 1k
xcore pvgp pvgn vcm ibiascore rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vddr 0 vcoint

.control
save v(xbias.x) v(vbn) v(xbias.st) vib#branch vramp#branch

* RAMPS
alterparam tramp=1u
reset
tran 10n 31u 0 20n
alterparam tramp=100u
reset
tran 10n 130u 0 20n

* SETTLING AFTER EACH RAMP
* The reference current is read as the voltage across R_bias. A bias that never starts counts as
* 30 us, the whole time after the ramp. The sink bias is held to 1.2 mV, which is 1 % of the sink
* current at a gm/Id of 8.
foreach run 1 2
  setplot tran$run
  let tend = time[length(time)-1]
  let tr = tend - 30u
  let tfrom = tend - 2u
  let iref = v(xbias.x)
  let ib = i(vib)
  let idd = -i(vramp)
  meas tran iref_end avg iref from=$&tfrom to=$&tend
  meas tran ib_end avg ib from=$&tfrom to=$&tend
  meas tran idd_end avg idd from=$&tfrom to=$&tend
  meas tran vbn_end avg v(vbn) from=$&tfrom to=$&tend
  meas tran st_end avg v(xbias.st) from=$&tfrom to=$&tend
  let eref = abs(iref/iref_end - 1)
  let eib = abs(ib/ib_end - 1)
  let settle_ref = 30
  let settle_ib = 30
  let settle_vbn = 30
  if iref_end > 0.1
    meas tran tref when eref=0.01 cross=last
    let settle_ref = max(tref - tr, 0)/1u
  end
  if ib_end > 0.1u
    meas tran tib when eib=0.01 cross=last
    let settle_ib = max(tib - tr, 0)/1u
  end
  if vbn_end > 0.1
    let evbn = abs(v(vbn) - vbn_end)
    meas tran tvbn when evbn=1.2m cross=last
    let settle_vbn = max(tvbn - tr, 0)/1u
  end
  let settle = max(max(settle_ref, settle_ib), settle_vbn)
  let ibias_ua = ib_end/1u
  let idd_end_ua = idd_end/1u
  set settle$run = "$&settle"
  set settle_ref$run = "$&settle_ref"
  set settle_ib$run = "$&settle_ib"
  set settle_vbn$run = "$&settle_vbn"
  set ibias$run = "$&ibias_ua"
  set idd$run = "$&idd_end_ua"
  set st$run = "$&st_end"
end

* FIGURES
let settle_us = max($settle1, $settle2)
echo "settle_us = $&settle_us"
echo "settle_fast_us = $settle1"
echo "settle_slow_us = $settle2"
echo "settle_iref_fast_us = $settle_ref1"
echo "settle_ibias_fast_us = $settle_ib1"
echo "settle_vbn_fast_us = $settle_vbn1"
echo "settle_iref_slow_us = $settle_ref2"
echo "settle_ibias_slow_us = $settle_ib2"
echo "settle_vbn_slow_us = $settle_vbn2"
echo "ibias_ua = $ibias1"
echo "idd_end_ua = $idd1"
echo "startup_node_v = $st1"
rusage time totiter
.endc
.end
