Golvec VCO integrator core: ring frequency, gain, hold pattern and start-up
.include spice/vcoint.spice
.include spice/bias.spice

.param trel=0.5u vhold={vdd} cm=0.6
vdd vdd 0 {vdd}

* PVG DRIVE
* 12 kohm is close to the source impedance of the PVG itself (R_zh). The differential
* input steps to +10 mV at 2.6 us and to -10 mV at 4.6 us.
vsp sp 0 pwl(0 {cm} 2.6u {cm} 2.61u {cm+0.005} 4.6u {cm+0.005} 4.61u {cm-0.005})
vsn sn 0 pwl(0 {cm} 2.6u {cm} 2.61u {cm-0.005} 4.6u {cm-0.005} 4.61u {cm+0.005})
rsp sp pvgp 12k
rsn sn pvgn 12k

* COMMON-MODE REFERENCE
* vcm stays at 0.6 V while the input common mode cm is moved.
vcms vcms 0 0.6
rcm vcms vcm 10k

* BIAS
* ibias comes from the bias block, with vref through 10 kohm as in the channel. vibias only reads
* the current. The DAC bias outputs are left unloaded, which halves the CPU time. With the DAC at
* code 8 on them, ibias moved by 0.07 % and f0 by 1.2 kHz at tt and ff_hot.
vrefs vrefr 0 0.32
rref vrefr vref 10k
crefpin vref 0 1p                $ estimate: reference pin and its wire
xbias vref vbp vbpc vbn vbnc ibiasout vdd 0 bias
vibias ibiasout ibias 0
cwibias ibias 0 10f              $ estimate: bias line to the core, as in the channel

* OPERATING POINT GUESS
* The bias nodes start from a guess near their solution. Without it ngspice found no operating
* point at ss_cold with cm at 0.58 V, where gmin and source stepping both failed.
.nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 v(ibias)=0.46

* RESET
vrst rstd 0 pwl(0 {vhold} {trel} {vhold} {trel+100p} 0)
rrst rstd rst 1k

* CORE
xdut pvgp pvgn vcm ibias rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vddcore 0 vcoint
vcore vdd vddcore 0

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

* SYMMETRIC STATE
* Every stage starts with ph = phb, alternating between vdd and vdd/2 along the ring. The main
* run leaves this state through the holds. The second run, with rst low, gets no deliberate
* offset, so only rounding can start it, and it starts only if the common-mode state is unstable.
.ic v(php0)={vdd} v(phpb0)={vdd} v(php1)={vdd/2} v(phpb1)={vdd/2} v(php2)={vdd} v(phpb2)={vdd} v(php3)={vdd/2} v(phpb3)={vdd/2}
+ v(php4)={vdd} v(phpb4)={vdd} v(php5)={vdd/2} v(phpb5)={vdd/2} v(php6)={vdd} v(phpb6)={vdd} v(php7)={vdd/2} v(phpb7)={vdd/2}
+ v(php8)={vdd} v(phpb8)={vdd} v(php9)={vdd/2} v(phpb9)={vdd/2} v(php10)={vdd} v(phpb10)={vdd} v(php11)={vdd/2} v(phpb11)={vdd/2}
+ v(php12)={vdd} v(phpb12)={vdd} v(php13)={vdd/2} v(phpb13)={vdd/2} v(php14)={vdd} v(phpb14)={vdd} v(php15)={vdd/2} v(phpb15)={vdd/2}
+ v(phn0)={vdd} v(phnb0)={vdd} v(phn1)={vdd/2} v(phnb1)={vdd/2} v(phn2)={vdd} v(phnb2)={vdd} v(phn3)={vdd/2} v(phnb3)={vdd/2}
+ v(phn4)={vdd} v(phnb4)={vdd} v(phn5)={vdd/2} v(phnb5)={vdd/2} v(phn6)={vdd} v(phnb6)={vdd} v(phn7)={vdd/2} v(phnb7)={vdd/2}
+ v(phn8)={vdd} v(phnb8)={vdd} v(phn9)={vdd/2} v(phnb9)={vdd/2} v(phn10)={vdd} v(phnb10)={vdd} v(phn11)={vdd/2} v(phnb11)={vdd/2}
+ v(phn12)={vdd} v(phnb12)={vdd} v(phn13)={vdd/2} v(phnb13)={vdd/2} v(phn14)={vdd} v(phnb14)={vdd} v(phn15)={vdd/2} v(phnb15)={vdd/2}

.control
save php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15
save phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15
save pvgp pvgn vdd#branch vibias#branch vcore#branch xdut.ip xdut.in xdut.xgm.sp xdut.xgm.sn xdut.xgm.sr xdut.xgm.com

* The first run is at the nominal input common mode, the next two move it by -20 and +20 mV.
foreach cmval 0.6 0.58 0.62
  alterparam cm=$cmval
  reset
  tran 2n 6.8u

* FREE-RUNNING FREQUENCY
  let dp = v(php8)-v(phpb8)
  let dn = v(phn8)-v(phnb8)
  meas tran tp_free1 when dp=0 rise=1 from=0.9u
  meas tran tp_free4 when dp=0 rise=4 from=0.9u
  let f0_mhz = 3/(tp_free4-tp_free1)/1e6

* GAIN
  let vd = v(pvgp)-v(pvgn)
  meas tran tp_pos1 when dp=0 rise=1 from=2.8u
  meas tran tp_pos3 when dp=0 rise=3 from=2.8u
  meas tran tn_pos1 when dn=0 rise=1 from=2.8u
  meas tran tn_pos3 when dn=0 rise=3 from=2.8u
  meas tran vd_pos avg vd from=2.8u to=4.6u
  meas tran tp_neg1 when dp=0 rise=1 from=4.8u
  meas tran tp_neg3 when dp=0 rise=3 from=4.8u
  meas tran tn_neg1 when dn=0 rise=1 from=4.8u
  meas tran tn_neg3 when dn=0 rise=3 from=4.8u
  meas tran vd_neg avg vd from=4.8u to=6.8u
  let beat_pos = 2/(tp_pos3-tp_pos1) - 2/(tn_pos3-tn_pos1)
  let beat_neg = 2/(tp_neg3-tp_neg1) - 2/(tn_neg3-tn_neg1)
  let ks_mhz_v = (beat_pos-beat_neg)/(vd_pos-vd_neg)/1e6

  let cmv = $cmval
  if cmv lt 0.59
    echo "f0_cm_low_mhz = $&f0_mhz"
    echo "ks_cm_low_mhz_v = $&ks_mhz_v"
  end
  if cmv gt 0.61
    echo "f0_cm_high_mhz = $&f0_mhz"
    echo "ks_cm_high_mhz_v = $&ks_mhz_v"
  end
  if abs(cmv - 0.6) lt 0.01
    echo "f0_mhz = $&f0_mhz"
    echo "ks_mhz_v = $&ks_mhz_v"

* HELD CODE
    let held_at = mean(time lt 0.45u)*length(time) - 1
    let held_code = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let product = (v(php$k)-v(phpb$k))*(v(phn$k)-v(phnb$k))
      let held_code = held_code + (product[held_at] lt 0)
    end
    echo "held_code = $&held_code"

* DISTANCE FROM ROTATION STALLS
* The active DAC units stop rotating where f0/fs is near a multiple of 1/8.
    let eighths = f0_mhz/0.32
    let stall_khz = 320*(0.5 - abs(eighths - floor(eighths) - 0.5))
    echo "stall_khz = $&stall_khz"

* LEAD AFTER RELEASE
    meas tran tp_first when dp=0 rise=1 from=0.5u
    meas tran tn_first when dn=0 rise=1 from=0.5u
    meas tran tn_free when dn=0 rise=1 from=$&tp_free4
    let lead_turns = (tn_first-tp_first)*f0_mhz*1e6
    let lead_settled_turns = (tn_free-tp_free4)*f0_mhz*1e6
    echo "lead_turns = $&lead_turns"
    echo "lead_settled_turns = $&lead_settled_turns"

* SUPPLY CURRENT AND OPERATING POINT
    meas tran idd_avg avg i(vcore) from=0.9u to=2.6u
    meas tran idd_all_avg avg i(vdd) from=0.9u to=2.6u
    let idd_ua = idd_avg*1e6
    let bias_idd_ua = -idd_all_avg*1e6 - idd_ua
    meas tran ibias_avg avg i(vibias) from=0.9u to=2.6u
    let ibias_ua = ibias_avg*1e6
    echo "idd_ua = $&idd_ua"
    echo "bias_idd_ua = $&bias_idd_ua"
    echo "ibias_ua = $&ibias_ua"

* HALF AND REPLICA CURRENTS, from the drops across their equal R_s
    let vhalf = v(xdut.xgm.sp)-v(xdut.xgm.com)
    let vreplica = v(xdut.xgm.sr)-v(xdut.xgm.com)
    meas tran vhalf_avg avg vhalf from=0.9u to=2.6u
    meas tran vreplica_avg avg vreplica from=0.9u to=2.6u
    let half_replica_ratio = vhalf_avg/vreplica_avg
    echo "half_replica_ratio = $&half_replica_ratio"

* HEADROOM
    meas tran rail_avg avg v(xdut.ip) from=0.9u to=2.6u
    meas tran swing_max max dp from=0.9u to=2.6u
    meas tran swing_min min dp from=0.9u to=2.6u
    let swing_v = (swing_max-swing_min)/2
    echo "rail_v = $&rail_avg"
    echo "swing_v = $&swing_v"
  end
end

* START FROM THE SYMMETRIC STATE
alterparam cm=0.6
alterparam vhold=0
reset
tran 2n 2.5u
let dp = v(php8)-v(phpb8)
let dn = v(phn8)-v(phnb8)
meas tran dp_max max dp from=2u to=2.5u
meas tran dp_min min dp from=2u to=2.5u
meas tran dn_max max dn from=2u to=2.5u
meas tran dn_min min dn from=2u to=2.5u
let sym_start = (dp_max gt 0.2)*(dp_min lt -0.2)*(dn_max gt 0.2)*(dn_min lt -0.2)
echo "sym_start = $&sym_start"
.endc
.end
