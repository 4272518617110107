Golvec VCO integrator core alone: free-running ring frequency and its distance from the rotation stalls
.include spice/vcoint.spice
.include spice/bias.spice

.param trel=0.5u vhold={vdd} cm=0.6
vdd vdd 0 {vdd}

* PVG DRIVE
* 12 kohm is close to the source impedance of the PVG itself (R_zh). Both inputs stay at the
* common mode.
vsp sp 0 {cm}
vsn sn 0 {cm}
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

.control
save php8 phpb8 phn8 phnb8
tran 2n 2.6u

* FREE-RUNNING FREQUENCY
* Three periods of each ring, after the bias and the rail have settled from the release.
let dp = v(php8)-v(phpb8)
let dn = v(phn8)-v(phnb8)
meas tran tp1 when dp=0 rise=1 from=1.1u
meas tran tp4 when dp=0 rise=4 from=1.1u
meas tran tn1 when dn=0 rise=1 from=1.1u
meas tran tn4 when dn=0 rise=4 from=1.1u
let f0_mhz = 3/(tp4-tp1)/1e6
let fn_mhz = 3/(tn4-tn1)/1e6
let f_offset_khz = (f0_mhz-fn_mhz)*1e3
echo "f0_mhz = $&f0_mhz"
echo "f_offset_khz = $&f_offset_khz"

* DISTANCE FROM ROTATION STALLS
* The active DAC units stop rotating where f0/fs is near a multiple of 1/8.
let eighths = f0_mhz/0.32
let stall_khz = 320*(0.5 - abs(eighths - floor(eighths) - 0.5))
echo "stall_khz = $&stall_khz"
.endc
.end
