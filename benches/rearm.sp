Slip guard re-arm in lock with stand-in ring phases
.include spice/quant.spice

* Both rings run at 3.37 MHz, the ring frequency at ff_hot, in lock with ring P
* leading by 1, 8 and 15 stages in three runs. The rings start one turn before
* the reset is released, and ring N starts a third of a turn later in each run,
* so each release meets the rings at another phase. The taps swing from vdd down
* to the low rail of the running rings, 0.57, 0.73 and 0.90 V at ss_cold, tt and
* ff_hot.
.param vlow={1.375*vdd-0.915}

* SIMULATOR
* The default charge tolerance of 10 fC is larger than the whole swing of a logic
* node here, so the time-step control would step over a detector's set and reset
* in one step and land it in a wrong state. 0.1 fC lets it follow every state node.
.options chgtol=1e-16

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* rst_n rises at 50 ns, so rst falls on the clock edge at 491 ns.
vclk clk_source 0 pulse(0 {vdd} 99.9500n 100p 100p 195.2125n 390.6250n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst_source rst_n 1k

* RING P
vp0 sp0 0 pulse({vdd} {vlow} 410.2860n 8n 8n 140.3680n 296.7359n)
vpb0 spb0 0 pulse({vlow} {vdd} 410.2860n 8n 8n 140.3680n 296.7359n)
vp1 sp1 0 pulse({vlow} {vdd} 419.5590n 8n 8n 140.3680n 296.7359n)
vpb1 spb1 0 pulse({vdd} {vlow} 419.5590n 8n 8n 140.3680n 296.7359n)
vp2 sp2 0 pulse({vdd} {vlow} 428.8320n 8n 8n 140.3680n 296.7359n)
vpb2 spb2 0 pulse({vlow} {vdd} 428.8320n 8n 8n 140.3680n 296.7359n)
vp3 sp3 0 pulse({vlow} {vdd} 438.1050n 8n 8n 140.3680n 296.7359n)
vpb3 spb3 0 pulse({vdd} {vlow} 438.1050n 8n 8n 140.3680n 296.7359n)
vp4 sp4 0 pulse({vdd} {vlow} 447.3780n 8n 8n 140.3680n 296.7359n)
vpb4 spb4 0 pulse({vlow} {vdd} 447.3780n 8n 8n 140.3680n 296.7359n)
vp5 sp5 0 pulse({vlow} {vdd} 456.6510n 8n 8n 140.3680n 296.7359n)
vpb5 spb5 0 pulse({vdd} {vlow} 456.6510n 8n 8n 140.3680n 296.7359n)
vp6 sp6 0 pulse({vdd} {vlow} 465.9240n 8n 8n 140.3680n 296.7359n)
vpb6 spb6 0 pulse({vlow} {vdd} 465.9240n 8n 8n 140.3680n 296.7359n)
vp7 sp7 0 pulse({vlow} {vdd} 475.1970n 8n 8n 140.3680n 296.7359n)
vpb7 spb7 0 pulse({vdd} {vlow} 475.1970n 8n 8n 140.3680n 296.7359n)
vp8 sp8 0 pulse({vlow} {vdd} 336.1020n 8n 8n 140.3680n 296.7359n)
vpb8 spb8 0 pulse({vdd} {vlow} 336.1020n 8n 8n 140.3680n 296.7359n)
vp9 sp9 0 pulse({vdd} {vlow} 345.3750n 8n 8n 140.3680n 296.7359n)
vpb9 spb9 0 pulse({vlow} {vdd} 345.3750n 8n 8n 140.3680n 296.7359n)
vp10 sp10 0 pulse({vlow} {vdd} 354.6480n 8n 8n 140.3680n 296.7359n)
vpb10 spb10 0 pulse({vdd} {vlow} 354.6480n 8n 8n 140.3680n 296.7359n)
vp11 sp11 0 pulse({vdd} {vlow} 363.9210n 8n 8n 140.3680n 296.7359n)
vpb11 spb11 0 pulse({vlow} {vdd} 363.9210n 8n 8n 140.3680n 296.7359n)
vp12 sp12 0 pulse({vlow} {vdd} 373.1940n 8n 8n 140.3680n 296.7359n)
vpb12 spb12 0 pulse({vdd} {vlow} 373.1940n 8n 8n 140.3680n 296.7359n)
vp13 sp13 0 pulse({vdd} {vlow} 382.4670n 8n 8n 140.3680n 296.7359n)
vpb13 spb13 0 pulse({vlow} {vdd} 382.4670n 8n 8n 140.3680n 296.7359n)
vp14 sp14 0 pulse({vlow} {vdd} 391.7400n 8n 8n 140.3680n 296.7359n)
vpb14 spb14 0 pulse({vdd} {vlow} 391.7400n 8n 8n 140.3680n 296.7359n)
vp15 sp15 0 pulse({vdd} {vlow} 401.0130n 8n 8n 140.3680n 296.7359n)
vpb15 spb15 0 pulse({vlow} {vdd} 401.0130n 8n 8n 140.3680n 296.7359n)

* RING N
vn0 sn0 0 pulse({vdd} {vlow} 419.5590n 8n 8n 140.3680n 296.7359n)
vnb0 snb0 0 pulse({vlow} {vdd} 419.5590n 8n 8n 140.3680n 296.7359n)
vn1 sn1 0 pulse({vlow} {vdd} 428.8320n 8n 8n 140.3680n 296.7359n)
vnb1 snb1 0 pulse({vdd} {vlow} 428.8320n 8n 8n 140.3680n 296.7359n)
vn2 sn2 0 pulse({vdd} {vlow} 438.1050n 8n 8n 140.3680n 296.7359n)
vnb2 snb2 0 pulse({vlow} {vdd} 438.1050n 8n 8n 140.3680n 296.7359n)
vn3 sn3 0 pulse({vlow} {vdd} 447.3780n 8n 8n 140.3680n 296.7359n)
vnb3 snb3 0 pulse({vdd} {vlow} 447.3780n 8n 8n 140.3680n 296.7359n)
vn4 sn4 0 pulse({vdd} {vlow} 456.6510n 8n 8n 140.3680n 296.7359n)
vnb4 snb4 0 pulse({vlow} {vdd} 456.6510n 8n 8n 140.3680n 296.7359n)
vn5 sn5 0 pulse({vlow} {vdd} 465.9240n 8n 8n 140.3680n 296.7359n)
vnb5 snb5 0 pulse({vdd} {vlow} 465.9240n 8n 8n 140.3680n 296.7359n)
vn6 sn6 0 pulse({vdd} {vlow} 475.1970n 8n 8n 140.3680n 296.7359n)
vnb6 snb6 0 pulse({vlow} {vdd} 475.1970n 8n 8n 140.3680n 296.7359n)
vn7 sn7 0 pulse({vlow} {vdd} 484.4700n 8n 8n 140.3680n 296.7359n)
vnb7 snb7 0 pulse({vdd} {vlow} 484.4700n 8n 8n 140.3680n 296.7359n)
vn8 sn8 0 pulse({vlow} {vdd} 345.3750n 8n 8n 140.3680n 296.7359n)
vnb8 snb8 0 pulse({vdd} {vlow} 345.3750n 8n 8n 140.3680n 296.7359n)
vn9 sn9 0 pulse({vdd} {vlow} 354.6480n 8n 8n 140.3680n 296.7359n)
vnb9 snb9 0 pulse({vlow} {vdd} 354.6480n 8n 8n 140.3680n 296.7359n)
vn10 sn10 0 pulse({vlow} {vdd} 363.9210n 8n 8n 140.3680n 296.7359n)
vnb10 snb10 0 pulse({vdd} {vlow} 363.9210n 8n 8n 140.3680n 296.7359n)
vn11 sn11 0 pulse({vdd} {vlow} 373.1940n 8n 8n 140.3680n 296.7359n)
vnb11 snb11 0 pulse({vlow} {vdd} 373.1940n 8n 8n 140.3680n 296.7359n)
vn12 sn12 0 pulse({vlow} {vdd} 382.4670n 8n 8n 140.3680n 296.7359n)
vnb12 snb12 0 pulse({vdd} {vlow} 382.4670n 8n 8n 140.3680n 296.7359n)
vn13 sn13 0 pulse({vdd} {vlow} 391.7400n 8n 8n 140.3680n 296.7359n)
vnb13 snb13 0 pulse({vlow} {vdd} 391.7400n 8n 8n 140.3680n 296.7359n)
vn14 sn14 0 pulse({vlow} {vdd} 401.0130n 8n 8n 140.3680n 296.7359n)
vnb14 snb14 0 pulse({vdd} {vlow} 401.0130n 8n 8n 140.3680n 296.7359n)
vn15 sn15 0 pulse({vdd} {vlow} 410.2860n 8n 8n 140.3680n 296.7359n)
vnb15 snb15 0 pulse({vlow} {vdd} 410.2860n 8n 8n 140.3680n 296.7359n)

* RING OUTPUT IMPEDANCE STAND-IN
rp0 sp0 php0 10k
rpb0 spb0 phpb0 10k
rp1 sp1 php1 10k
rpb1 spb1 phpb1 10k
rp2 sp2 php2 10k
rpb2 spb2 phpb2 10k
rp3 sp3 php3 10k
rpb3 spb3 phpb3 10k
rp4 sp4 php4 10k
rpb4 spb4 phpb4 10k
rp5 sp5 php5 10k
rpb5 spb5 phpb5 10k
rp6 sp6 php6 10k
rpb6 spb6 phpb6 10k
rp7 sp7 php7 10k
rpb7 spb7 phpb7 10k
rp8 sp8 php8 10k
rpb8 spb8 phpb8 10k
rp9 sp9 php9 10k
rpb9 spb9 phpb9 10k
rp10 sp10 php10 10k
rpb10 spb10 phpb10 10k
rp11 sp11 php11 10k
rpb11 spb11 phpb11 10k
rp12 sp12 php12 10k
rpb12 spb12 phpb12 10k
rp13 sp13 php13 10k
rpb13 spb13 phpb13 10k
rp14 sp14 php14 10k
rpb14 spb14 phpb14 10k
rp15 sp15 php15 10k
rpb15 spb15 phpb15 10k
rn0 sn0 phn0 10k
rnb0 snb0 phnb0 10k
rn1 sn1 phn1 10k
rnb1 snb1 phnb1 10k
rn2 sn2 phn2 10k
rnb2 snb2 phnb2 10k
rn3 sn3 phn3 10k
rnb3 snb3 phnb3 10k
rn4 sn4 phn4 10k
rnb4 snb4 phnb4 10k
rn5 sn5 phn5 10k
rnb5 snb5 phnb5 10k
rn6 sn6 phn6 10k
rnb6 snb6 phnb6 10k
rn7 sn7 phn7 10k
rnb7 snb7 phnb7 10k
rn8 sn8 phn8 10k
rnb8 snb8 phnb8 10k
rn9 sn9 phn9 10k
rnb9 snb9 phnb9 10k
rn10 sn10 phn10 10k
rnb10 snb10 phnb10 10k
rn11 sn11 phn11 10k
rnb11 snb11 phnb11 10k
rn12 sn12 phn12 10k
rnb12 snb12 phnb12 10k
rn13 sn13 phn13 10k
rnb13 snb13 phnb13 10k
rn14 sn14 phn14 10k
rnb14 snb14 phnb14 10k
rn15 sn15 phn15 10k
rnb15 snb15 phnb15 10k

* QUANTIZER
xq clk rst_n php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rst vdd vss quant

* DAC UNIT STAND-IN
* Each output drives one DAC unit: its local inverter and two switch gates.
xlnd0 vss d0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd0 vdd d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd1 vss d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd1 vdd d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd2 vss d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd2 vdd d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd3 vss d3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd3 vdd d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd4 vss d4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd4 vdd d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd5 vss d5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd5 vdd d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd6 vss d6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd6 vdd d6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd7 vss d7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd7 vdd d7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd8 vss d8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd8 vdd d8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd9 vss d9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd9 vdd d9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd10 vss d10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd10 vdd d10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd11 vss d11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd11 vdd d11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd12 vss d12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd12 vdd d12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd13 vss d13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd13 vdd d13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd14 vss d14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd14 vdd d14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlnd15 vss d15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xlpd15 vdd d15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* RESET LOAD STAND-IN
* PVG reset switch and the hold devices of both rings
xlrst0 vss rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlrst1 vss rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlrst2 vss rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlrst3 vss rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.control
save v(vdd) v(xq.force_low) v(xq.force_high_n) v(xq.hold) v(xq.p_rise) v(xq.n_rise) v(xq.n_fall) v(xq.xguard.catch_low) v(xq.xguard.catch_high)
let forced_clocks = 0
let release_to_edge = 1
let top = 0
let bottom = 0

* P LEADS BY 1 STAGES
tran 1n 1330n 0 5n
let top = v(vdd)[0]
let bottom = 1.375*top - 0.915
let half = 0.5*v(vdd)

* forced clocks, and a catch still pending at the end
let forced = (v(xq.force_high_n) lt half) + (v(xq.force_low) gt half)
let pending = (v(xq.xguard.catch_low) gt half) + (v(xq.xguard.catch_high) gt half)
let n = 0
while n < 4
  let t = 150n + n*390.625n
  meas tran level find forced at=$&t
  let forced_clocks = forced_clocks + (level gt 0.5)
  let n = n + 1
end
meas tran left find pending at=1325n
let forced_clocks = forced_clocks + (left gt 0.5)

* release against the nearest detector input edge on either side, taking the
* first edge of each tap from 250 ns before the release, less than the 297 ns turn of the stand-in rings,
* so the window holds at most one rising edge of each tap
meas tran release when v(xq.hold)=half fall=1
let earlier = release - 250n
foreach tap p_rise n_rise n_fall
  meas tran before when v(xq.$tap)=half rise=1 from=$&earlier
  meas tran after when v(xq.$tap)=half rise=1 from=$&release
  let release_to_edge = min(min(release_to_edge, abs(release - before)), after - release)
end

* P LEADS BY 8 STAGES
alter @vp0[pulse] = [ $&top $&bottom 444.2870n 8n 8n 140.3680n 296.7359n ]
alter @vpb0[pulse] = [ $&bottom $&top 444.2870n 8n 8n 140.3680n 296.7359n ]
alter @vp1[pulse] = [ $&bottom $&top 453.5600n 8n 8n 140.3680n 296.7359n ]
alter @vpb1[pulse] = [ $&top $&bottom 453.5600n 8n 8n 140.3680n 296.7359n ]
alter @vp2[pulse] = [ $&top $&bottom 462.8330n 8n 8n 140.3680n 296.7359n ]
alter @vpb2[pulse] = [ $&bottom $&top 462.8330n 8n 8n 140.3680n 296.7359n ]
alter @vp3[pulse] = [ $&bottom $&top 472.1060n 8n 8n 140.3680n 296.7359n ]
alter @vpb3[pulse] = [ $&top $&bottom 472.1060n 8n 8n 140.3680n 296.7359n ]
alter @vp4[pulse] = [ $&top $&bottom 481.3790n 8n 8n 140.3680n 296.7359n ]
alter @vpb4[pulse] = [ $&bottom $&top 481.3790n 8n 8n 140.3680n 296.7359n ]
alter @vp5[pulse] = [ $&bottom $&top 490.6520n 8n 8n 140.3680n 296.7359n ]
alter @vpb5[pulse] = [ $&top $&bottom 490.6520n 8n 8n 140.3680n 296.7359n ]
alter @vp6[pulse] = [ $&top $&bottom 499.9250n 8n 8n 140.3680n 296.7359n ]
alter @vpb6[pulse] = [ $&bottom $&top 499.9250n 8n 8n 140.3680n 296.7359n ]
alter @vp7[pulse] = [ $&bottom $&top 509.1979n 8n 8n 140.3680n 296.7359n ]
alter @vpb7[pulse] = [ $&top $&bottom 509.1979n 8n 8n 140.3680n 296.7359n ]
alter @vp8[pulse] = [ $&bottom $&top 370.1030n 8n 8n 140.3680n 296.7359n ]
alter @vpb8[pulse] = [ $&top $&bottom 370.1030n 8n 8n 140.3680n 296.7359n ]
alter @vp9[pulse] = [ $&top $&bottom 379.3760n 8n 8n 140.3680n 296.7359n ]
alter @vpb9[pulse] = [ $&bottom $&top 379.3760n 8n 8n 140.3680n 296.7359n ]
alter @vp10[pulse] = [ $&bottom $&top 388.6490n 8n 8n 140.3680n 296.7359n ]
alter @vpb10[pulse] = [ $&top $&bottom 388.6490n 8n 8n 140.3680n 296.7359n ]
alter @vp11[pulse] = [ $&top $&bottom 397.9220n 8n 8n 140.3680n 296.7359n ]
alter @vpb11[pulse] = [ $&bottom $&top 397.9220n 8n 8n 140.3680n 296.7359n ]
alter @vp12[pulse] = [ $&bottom $&top 407.1950n 8n 8n 140.3680n 296.7359n ]
alter @vpb12[pulse] = [ $&top $&bottom 407.1950n 8n 8n 140.3680n 296.7359n ]
alter @vp13[pulse] = [ $&top $&bottom 416.4680n 8n 8n 140.3680n 296.7359n ]
alter @vpb13[pulse] = [ $&bottom $&top 416.4680n 8n 8n 140.3680n 296.7359n ]
alter @vp14[pulse] = [ $&bottom $&top 425.7410n 8n 8n 140.3680n 296.7359n ]
alter @vpb14[pulse] = [ $&top $&bottom 425.7410n 8n 8n 140.3680n 296.7359n ]
alter @vp15[pulse] = [ $&top $&bottom 435.0140n 8n 8n 140.3680n 296.7359n ]
alter @vpb15[pulse] = [ $&bottom $&top 435.0140n 8n 8n 140.3680n 296.7359n ]
alter @vn0[pulse] = [ $&top $&bottom 518.4709n 8n 8n 140.3680n 296.7359n ]
alter @vnb0[pulse] = [ $&bottom $&top 518.4709n 8n 8n 140.3680n 296.7359n ]
alter @vn1[pulse] = [ $&bottom $&top 527.7439n 8n 8n 140.3680n 296.7359n ]
alter @vnb1[pulse] = [ $&top $&bottom 527.7439n 8n 8n 140.3680n 296.7359n ]
alter @vn2[pulse] = [ $&top $&bottom 537.0169n 8n 8n 140.3680n 296.7359n ]
alter @vnb2[pulse] = [ $&bottom $&top 537.0169n 8n 8n 140.3680n 296.7359n ]
alter @vn3[pulse] = [ $&bottom $&top 546.2899n 8n 8n 140.3680n 296.7359n ]
alter @vnb3[pulse] = [ $&top $&bottom 546.2899n 8n 8n 140.3680n 296.7359n ]
alter @vn4[pulse] = [ $&top $&bottom 555.5629n 8n 8n 140.3680n 296.7359n ]
alter @vnb4[pulse] = [ $&bottom $&top 555.5629n 8n 8n 140.3680n 296.7359n ]
alter @vn5[pulse] = [ $&bottom $&top 564.8359n 8n 8n 140.3680n 296.7359n ]
alter @vnb5[pulse] = [ $&top $&bottom 564.8359n 8n 8n 140.3680n 296.7359n ]
alter @vn6[pulse] = [ $&top $&bottom 574.1089n 8n 8n 140.3680n 296.7359n ]
alter @vnb6[pulse] = [ $&bottom $&top 574.1089n 8n 8n 140.3680n 296.7359n ]
alter @vn7[pulse] = [ $&bottom $&top 583.3819n 8n 8n 140.3680n 296.7359n ]
alter @vnb7[pulse] = [ $&top $&bottom 583.3819n 8n 8n 140.3680n 296.7359n ]
alter @vn8[pulse] = [ $&bottom $&top 444.2870n 8n 8n 140.3680n 296.7359n ]
alter @vnb8[pulse] = [ $&top $&bottom 444.2870n 8n 8n 140.3680n 296.7359n ]
alter @vn9[pulse] = [ $&top $&bottom 453.5600n 8n 8n 140.3680n 296.7359n ]
alter @vnb9[pulse] = [ $&bottom $&top 453.5600n 8n 8n 140.3680n 296.7359n ]
alter @vn10[pulse] = [ $&bottom $&top 462.8330n 8n 8n 140.3680n 296.7359n ]
alter @vnb10[pulse] = [ $&top $&bottom 462.8330n 8n 8n 140.3680n 296.7359n ]
alter @vn11[pulse] = [ $&top $&bottom 472.1060n 8n 8n 140.3680n 296.7359n ]
alter @vnb11[pulse] = [ $&bottom $&top 472.1060n 8n 8n 140.3680n 296.7359n ]
alter @vn12[pulse] = [ $&bottom $&top 481.3790n 8n 8n 140.3680n 296.7359n ]
alter @vnb12[pulse] = [ $&top $&bottom 481.3790n 8n 8n 140.3680n 296.7359n ]
alter @vn13[pulse] = [ $&top $&bottom 490.6520n 8n 8n 140.3680n 296.7359n ]
alter @vnb13[pulse] = [ $&bottom $&top 490.6520n 8n 8n 140.3680n 296.7359n ]
alter @vn14[pulse] = [ $&bottom $&top 499.9250n 8n 8n 140.3680n 296.7359n ]
alter @vnb14[pulse] = [ $&top $&bottom 499.9250n 8n 8n 140.3680n 296.7359n ]
alter @vn15[pulse] = [ $&top $&bottom 509.1979n 8n 8n 140.3680n 296.7359n ]
alter @vnb15[pulse] = [ $&bottom $&top 509.1979n 8n 8n 140.3680n 296.7359n ]
tran 1n 1330n 0 5n
let half = 0.5*v(vdd)

* forced clocks, and a catch still pending at the end
let forced = (v(xq.force_high_n) lt half) + (v(xq.force_low) gt half)
let pending = (v(xq.xguard.catch_low) gt half) + (v(xq.xguard.catch_high) gt half)
let n = 0
while n < 4
  let t = 150n + n*390.625n
  meas tran level find forced at=$&t
  let forced_clocks = forced_clocks + (level gt 0.5)
  let n = n + 1
end
meas tran left find pending at=1325n
let forced_clocks = forced_clocks + (left gt 0.5)

* release against the nearest detector input edge on either side, taking the
* first edge of each tap from 250 ns before the release, less than the 297 ns turn of the stand-in rings,
* so the window holds at most one rising edge of each tap
meas tran release when v(xq.hold)=half fall=1
let earlier = release - 250n
foreach tap p_rise n_rise n_fall
  meas tran before when v(xq.$tap)=half rise=1 from=$&earlier
  meas tran after when v(xq.$tap)=half rise=1 from=$&release
  let release_to_edge = min(min(release_to_edge, abs(release - before)), after - release)
end

* P LEADS BY 15 STAGES
alter @vp0[pulse] = [ $&top $&bottom 478.2880n 8n 8n 140.3680n 296.7359n ]
alter @vpb0[pulse] = [ $&bottom $&top 478.2880n 8n 8n 140.3680n 296.7359n ]
alter @vp1[pulse] = [ $&bottom $&top 487.5610n 8n 8n 140.3680n 296.7359n ]
alter @vpb1[pulse] = [ $&top $&bottom 487.5610n 8n 8n 140.3680n 296.7359n ]
alter @vp2[pulse] = [ $&top $&bottom 496.8340n 8n 8n 140.3680n 296.7359n ]
alter @vpb2[pulse] = [ $&bottom $&top 496.8340n 8n 8n 140.3680n 296.7359n ]
alter @vp3[pulse] = [ $&bottom $&top 506.1069n 8n 8n 140.3680n 296.7359n ]
alter @vpb3[pulse] = [ $&top $&bottom 506.1069n 8n 8n 140.3680n 296.7359n ]
alter @vp4[pulse] = [ $&top $&bottom 515.3799n 8n 8n 140.3680n 296.7359n ]
alter @vpb4[pulse] = [ $&bottom $&top 515.3799n 8n 8n 140.3680n 296.7359n ]
alter @vp5[pulse] = [ $&bottom $&top 524.6529n 8n 8n 140.3680n 296.7359n ]
alter @vpb5[pulse] = [ $&top $&bottom 524.6529n 8n 8n 140.3680n 296.7359n ]
alter @vp6[pulse] = [ $&top $&bottom 533.9259n 8n 8n 140.3680n 296.7359n ]
alter @vpb6[pulse] = [ $&bottom $&top 533.9259n 8n 8n 140.3680n 296.7359n ]
alter @vp7[pulse] = [ $&bottom $&top 543.1989n 8n 8n 140.3680n 296.7359n ]
alter @vpb7[pulse] = [ $&top $&bottom 543.1989n 8n 8n 140.3680n 296.7359n ]
alter @vp8[pulse] = [ $&bottom $&top 404.1040n 8n 8n 140.3680n 296.7359n ]
alter @vpb8[pulse] = [ $&top $&bottom 404.1040n 8n 8n 140.3680n 296.7359n ]
alter @vp9[pulse] = [ $&top $&bottom 413.3770n 8n 8n 140.3680n 296.7359n ]
alter @vpb9[pulse] = [ $&bottom $&top 413.3770n 8n 8n 140.3680n 296.7359n ]
alter @vp10[pulse] = [ $&bottom $&top 422.6500n 8n 8n 140.3680n 296.7359n ]
alter @vpb10[pulse] = [ $&top $&bottom 422.6500n 8n 8n 140.3680n 296.7359n ]
alter @vp11[pulse] = [ $&top $&bottom 431.9230n 8n 8n 140.3680n 296.7359n ]
alter @vpb11[pulse] = [ $&bottom $&top 431.9230n 8n 8n 140.3680n 296.7359n ]
alter @vp12[pulse] = [ $&bottom $&top 441.1960n 8n 8n 140.3680n 296.7359n ]
alter @vpb12[pulse] = [ $&top $&bottom 441.1960n 8n 8n 140.3680n 296.7359n ]
alter @vp13[pulse] = [ $&top $&bottom 450.4690n 8n 8n 140.3680n 296.7359n ]
alter @vpb13[pulse] = [ $&bottom $&top 450.4690n 8n 8n 140.3680n 296.7359n ]
alter @vp14[pulse] = [ $&bottom $&top 459.7420n 8n 8n 140.3680n 296.7359n ]
alter @vpb14[pulse] = [ $&top $&bottom 459.7420n 8n 8n 140.3680n 296.7359n ]
alter @vp15[pulse] = [ $&top $&bottom 469.0150n 8n 8n 140.3680n 296.7359n ]
alter @vpb15[pulse] = [ $&bottom $&top 469.0150n 8n 8n 140.3680n 296.7359n ]
alter @vn0[pulse] = [ $&top $&bottom 320.6470n 8n 8n 140.3680n 296.7359n ]
alter @vnb0[pulse] = [ $&bottom $&top 320.6470n 8n 8n 140.3680n 296.7359n ]
alter @vn1[pulse] = [ $&bottom $&top 329.9200n 8n 8n 140.3680n 296.7359n ]
alter @vnb1[pulse] = [ $&top $&bottom 329.9200n 8n 8n 140.3680n 296.7359n ]
alter @vn2[pulse] = [ $&top $&bottom 339.1930n 8n 8n 140.3680n 296.7359n ]
alter @vnb2[pulse] = [ $&bottom $&top 339.1930n 8n 8n 140.3680n 296.7359n ]
alter @vn3[pulse] = [ $&bottom $&top 348.4660n 8n 8n 140.3680n 296.7359n ]
alter @vnb3[pulse] = [ $&top $&bottom 348.4660n 8n 8n 140.3680n 296.7359n ]
alter @vn4[pulse] = [ $&top $&bottom 357.7390n 8n 8n 140.3680n 296.7359n ]
alter @vnb4[pulse] = [ $&bottom $&top 357.7390n 8n 8n 140.3680n 296.7359n ]
alter @vn5[pulse] = [ $&bottom $&top 367.0120n 8n 8n 140.3680n 296.7359n ]
alter @vnb5[pulse] = [ $&top $&bottom 367.0120n 8n 8n 140.3680n 296.7359n ]
alter @vn6[pulse] = [ $&top $&bottom 376.2850n 8n 8n 140.3680n 296.7359n ]
alter @vnb6[pulse] = [ $&bottom $&top 376.2850n 8n 8n 140.3680n 296.7359n ]
alter @vn7[pulse] = [ $&bottom $&top 385.5580n 8n 8n 140.3680n 296.7359n ]
alter @vnb7[pulse] = [ $&top $&bottom 385.5580n 8n 8n 140.3680n 296.7359n ]
alter @vn8[pulse] = [ $&bottom $&top 543.1989n 8n 8n 140.3680n 296.7359n ]
alter @vnb8[pulse] = [ $&top $&bottom 543.1989n 8n 8n 140.3680n 296.7359n ]
alter @vn9[pulse] = [ $&top $&bottom 552.4719n 8n 8n 140.3680n 296.7359n ]
alter @vnb9[pulse] = [ $&bottom $&top 552.4719n 8n 8n 140.3680n 296.7359n ]
alter @vn10[pulse] = [ $&bottom $&top 561.7449n 8n 8n 140.3680n 296.7359n ]
alter @vnb10[pulse] = [ $&top $&bottom 561.7449n 8n 8n 140.3680n 296.7359n ]
alter @vn11[pulse] = [ $&top $&bottom 571.0179n 8n 8n 140.3680n 296.7359n ]
alter @vnb11[pulse] = [ $&bottom $&top 571.0179n 8n 8n 140.3680n 296.7359n ]
alter @vn12[pulse] = [ $&bottom $&top 580.2909n 8n 8n 140.3680n 296.7359n ]
alter @vnb12[pulse] = [ $&top $&bottom 580.2909n 8n 8n 140.3680n 296.7359n ]
alter @vn13[pulse] = [ $&top $&bottom 589.5639n 8n 8n 140.3680n 296.7359n ]
alter @vnb13[pulse] = [ $&bottom $&top 589.5639n 8n 8n 140.3680n 296.7359n ]
alter @vn14[pulse] = [ $&bottom $&top 598.8369n 8n 8n 140.3680n 296.7359n ]
alter @vnb14[pulse] = [ $&top $&bottom 598.8369n 8n 8n 140.3680n 296.7359n ]
alter @vn15[pulse] = [ $&top $&bottom 311.3740n 8n 8n 140.3680n 296.7359n ]
alter @vnb15[pulse] = [ $&bottom $&top 311.3740n 8n 8n 140.3680n 296.7359n ]
tran 1n 1330n 0 5n
let half = 0.5*v(vdd)

* forced clocks, and a catch still pending at the end
let forced = (v(xq.force_high_n) lt half) + (v(xq.force_low) gt half)
let pending = (v(xq.xguard.catch_low) gt half) + (v(xq.xguard.catch_high) gt half)
let n = 0
while n < 4
  let t = 150n + n*390.625n
  meas tran level find forced at=$&t
  let forced_clocks = forced_clocks + (level gt 0.5)
  let n = n + 1
end
meas tran left find pending at=1325n
let forced_clocks = forced_clocks + (left gt 0.5)

* release against the nearest detector input edge on either side, taking the
* first edge of each tap from 250 ns before the release, less than the 297 ns turn of the stand-in rings,
* so the window holds at most one rising edge of each tap
meas tran release when v(xq.hold)=half fall=1
let earlier = release - 250n
foreach tap p_rise n_rise n_fall
  meas tran before when v(xq.$tap)=half rise=1 from=$&earlier
  meas tran after when v(xq.$tap)=half rise=1 from=$&release
  let release_to_edge = min(min(release_to_edge, abs(release - before)), after - release)
end

* FIGURES
let release_to_edge_ns = release_to_edge*1e9
echo "release_to_edge_ns = $&release_to_edge_ns"
echo "forced_clocks = $&forced_clocks"
rusage all

* CPU TIME
* ngspice strips the spaces around an equals sign and eats single backslashes
* in a shell line, so printf writes the equals sign and newline as octal escapes.
set pid = $$
shell ps h -o cputimes -p $pid | xargs printf "cpu_s \\075 %s\\012"
.endc
.end
