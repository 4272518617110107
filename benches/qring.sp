Phase quantizer on the VCO integrator rings, open loop at a fixed phase difference
.include spice/vcoint.spice
.include spice/quant.spice
.include spice/bias.spice

* SIMULATOR TOLERANCES
* The whole-loop tolerances, so that the guard's latches behave as they do in the channel.
.option reltol=1e-4 vntol=1e-5

* SUPPLY AND REFERENCE, ramped in 1 us as in the channel
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_source 0 pwl(0 0 1u 0.32)
rref vref_source vref 10k
crefpin vref 0 1p          $ estimate: reference pin and its wire
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 10k

* CLOCK, 2.56 MHz from a 1 kohm driver
.param tclk = 390.625n
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_source clk 1k

* RESET
* rst_n rises on the falling clock edge after hold clocks, and the synchronizer releases the
* rings on the rising edge 1.5 clocks later, at code 8. 12 clocks are held here, against the
* channel's 28, because every held clock costs CPU time. The bias is then within a few % at tt
* and ff_hot and still settling at ss_cold, which moves both rings alike and leaves their phase
* difference as it is.
.param hold = 12
vrst rst_source 0 pwl(0 0 {hold*tclk} 0 {hold*tclk + 100p} {vdd})
rrst rst_source rst_n 1k

* PVG DRIVE
* 12 kohm is close to the source impedance of the PVG itself. One clock of differential drive,
* a quarter clock after the release, moves ring P from its lead of 8 stages to lead stages, with
* K_s taken as 24.5 MHz/V (ring bench, tt). The drive then stays at zero for the 8 clocks that
* are judged, and the rings hold their phase difference because nothing closes the loop.
.param ks = 24.5e6
.param vmove = {(lead - 8)/32/(ks*tclk)}
.param tmove = {(hold + 1.75)*tclk}
vsp sp 0 pwl(0 0.6 {tmove} 0.6 {tmove + 5n} {0.6 + vmove/2} {tmove + tclk} {0.6 + vmove/2} {tmove + tclk + 5n} 0.6)
vsn sn 0 pwl(0 0.6 {tmove} 0.6 {tmove + 5n} {0.6 - vmove/2} {tmove + tclk} {0.6 - vmove/2} {tmove + tclk + 5n} 0.6)
rsp sp pvgp 12k
rsn sn pvgn 12k

* VCO INTEGRATOR
xcore pvgp pvgn vcm ibias rst
+ php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15
+ phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15
+ phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15
+ vdd 0 vcoint

* QUANTIZER
xq clk rst_n
+ php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15
+ phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15
+ phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rst vdd 0 quant

* DAC UNIT STAND-IN
* Each output drives one DAC unit: its local inverter and two switch gates.
xlnd0 0 d0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd0 vdd d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd1 0 d1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd1 vdd d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd2 0 d2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd2 vdd d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd3 0 d3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd3 vdd d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd4 0 d4 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd4 vdd d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd5 0 d5 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd5 vdd d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd6 0 d6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd6 vdd d6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd7 0 d7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd7 vdd d7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd8 0 d8 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd8 vdd d8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd9 0 d9 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd9 vdd d9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd10 0 d10 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd10 vdd d10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd11 0 d11 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd11 vdd d11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd12 0 d12 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd12 vdd d12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd13 0 d13 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd13 vdd d13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd14 0 d14 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd14 vdd d14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd15 0 d15 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd15 vdd d15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* BIAS
xbias vref vbp vbpc vbn vbnc ibias vdd 0 bias

* ESTIMATED WIRE LOADS, as in the channel
cwpvgp pvgp 0 30f   $ estimate: PVG net to gm
cwpvgn pvgn 0 30f   $ estimate: as pvgp
cwrst rst 0 15f     $ estimate: reset net to the PVG switch and both rings
cwibias ibias 0 10f $ estimate: bias line to the core
cwvcm vcm 0 10f     $ estimate: common-mode pin to the transconductor replica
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

.csparam tclk = {tclk}
.csparam tstop = {(hold + 11.1)*tclk}

.control
save php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15
save d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
save v(vdd) i(vdd) v(rst) v(pvgp) v(pvgn) v(xq.clk_i) v(xq.force_low) v(xq.force_high_n)
tran 1n $&tstop 0 5n

let half = 0.5*v(vdd)[length(v(vdd)) - 1]

* CODES
* ideal is the count that the XORs should give from the ring waveforms at the sampling instant.
let ideal = abs((v(php0) gt v(phpb0)) - (v(phn0) gt v(phnb0))) + abs((v(php1) gt v(phpb1)) - (v(phn1) gt v(phnb1))) + abs((v(php2) gt v(phpb2)) - (v(phn2) gt v(phnb2))) + abs((v(php3) gt v(phpb3)) - (v(phn3) gt v(phnb3))) + abs((v(php4) gt v(phpb4)) - (v(phn4) gt v(phnb4))) + abs((v(php5) gt v(phpb5)) - (v(phn5) gt v(phnb5))) + abs((v(php6) gt v(phpb6)) - (v(phn6) gt v(phnb6))) + abs((v(php7) gt v(phpb7)) - (v(phn7) gt v(phnb7))) + abs((v(php8) gt v(phpb8)) - (v(phn8) gt v(phnb8))) + abs((v(php9) gt v(phpb9)) - (v(phn9) gt v(phnb9))) + abs((v(php10) gt v(phpb10)) - (v(phn10) gt v(phnb10))) + abs((v(php11) gt v(phpb11)) - (v(phn11) gt v(phnb11))) + abs((v(php12) gt v(phpb12)) - (v(phn12) gt v(phnb12))) + abs((v(php13) gt v(phpb13)) - (v(phn13) gt v(phnb13))) + abs((v(php14) gt v(phpb14)) - (v(phn14) gt v(phnb14))) + abs((v(php15) gt v(phpb15)) - (v(phn15) gt v(phnb15)))
let ones = (v(d0) gt half) + (v(d1) gt half) + (v(d2) gt half) + (v(d3) gt half) + (v(d4) gt half) + (v(d5) gt half) + (v(d6) gt half) + (v(d7) gt half) + (v(d8) gt half) + (v(d9) gt half) + (v(d10) gt half) + (v(d11) gt half) + (v(d12) gt half) + (v(d13) gt half) + (v(d14) gt half) + (v(d15) gt half)
let forced = (v(xq.force_low) gt half) + (v(xq.force_high_n) lt half)

* CLOCKS AFTER THE RELEASE
* Every clock from the release on is judged, the move included. A code counts as wrong only
* when it is more than one step from the ideal count, because a sample near a stage crossing
* may fall either side. lead_stages is the mean ideal count over the 8 held clocks after the
* move. Each running clock costs about 50 CPU s on the extracted core, so only 8 clocks are held.
* The sampling instant steps by frac(f0/fs) of a turn a clock, so the run of ones rotates through
* 0.38 turn at ss_cold, 1.5 turns at tt and 2.5 turns at ff_hot in those clocks.
meas tran release when v(rst)=half fall=1
let code_errors = 0
let forced_clocks = 0
let clocks = 0
let held_sum = 0
let n = 0
while n < 10
  let from = release - 5n + n*tclk
  meas tran sample when v(xq.clk_i)=half rise=1 from=$&from
  let settled = sample + tclk/2
  meas tran want find ideal at=$&sample
  meas tran count find ones at=$&settled
  meas tran level find forced at=$&settled
  let off = min(abs(count - floor(want)), abs(count - ceil(want)))
  let code_errors = code_errors + (off gt 1.5)
  let forced_clocks = forced_clocks + (level gt 0.5)
  let clocks = clocks + 1
  if n > 1
    let held_sum = held_sum + want
  end
  echo "clock $&n: ideal $&want code $&count forced $&level"
  let n = n + 1
end

* RING FREQUENCY AND SUPPLY CURRENT IN THE HELD WINDOW
let dp = v(php8) - v(phpb8)
let window = release + 2*tclk
let late = release + 9*tclk
meas tran first_edge when dp=0 rise=1 from=$&window
meas tran last_edge when dp=0 rise=8 from=$&window
let f0_mhz = 7/(last_edge - first_edge)/1e6

meas tran supply avg i(vdd) from=$&window to=$&late
let idd_ua = -supply*1e6

* FIGURES
* A failed measure keeps its old value, so nothing is printed from a run that stopped early.
let finished = time[length(time) - 1]
if finished > tstop - 2n
  echo "code_errors = $&code_errors"
  echo "forced_clocks = $&forced_clocks"
  echo "clocks = $&clocks"
  let lead_stages = held_sum/8
  echo "lead_stages = $&lead_stages"
  echo "f0_mhz = $&f0_mhz"
  echo "idd_ua = $&idd_ua"
else
  echo "stopped at $&finished s, no figures"
end
rusage all
.endc
.end
