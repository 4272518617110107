Phase quantizer with stand-in ring phases
.include spice/quant.spice

* The stand-in taps swing from vdd down to the low rail of the running rings,
* 0.57, 0.73 and 0.90 V at ss_cold, tt and ff_hot.
.param vlow={1.375*vdd-0.915}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} 19.9500n 100p 100p 195.2125n 390.6250n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_source rst_n 1k

* SIMULATOR
* The default charge tolerance of 10 fC is larger than the whole swing of a logic
* node here, so the time-step control would step over a detector's set and reset
* in one step and land it in a wrong state. 0.1 fC lets it follow every state node.
.options chgtol=1e-16

* RING P
* Each stage holds its frozen level until the rings are released, just after
* the clock edge that ends reset. Ring P then runs at 38/32 turns per clock, so
* every sample falls midway between two stage crossings, 2 ns clear of the
* 6 ns edges.
vp0 sp0 0 pulse({vdd} {vlow} 495.0016n 6n 6n 158.4737n 328.9474n)
vpb0 spb0 0 pulse({vlow} {vdd} 495.0016n 6n 6n 158.4737n 328.9474n)
vp1 sp1 0 pulse({vlow} {vdd} 505.2812n 6n 6n 158.4737n 328.9474n)
vpb1 spb1 0 pulse({vdd} {vlow} 505.2812n 6n 6n 158.4737n 328.9474n)
vp2 sp2 0 pulse({vdd} {vlow} 515.5609n 6n 6n 158.4737n 328.9474n)
vpb2 spb2 0 pulse({vlow} {vdd} 515.5609n 6n 6n 158.4737n 328.9474n)
vp3 sp3 0 pulse({vlow} {vdd} 525.8405n 6n 6n 158.4737n 328.9474n)
vpb3 spb3 0 pulse({vdd} {vlow} 525.8405n 6n 6n 158.4737n 328.9474n)
vp4 sp4 0 pulse({vdd} {vlow} 536.1201n 6n 6n 158.4737n 328.9474n)
vpb4 spb4 0 pulse({vlow} {vdd} 536.1201n 6n 6n 158.4737n 328.9474n)
vp5 sp5 0 pulse({vlow} {vdd} 546.3997n 6n 6n 158.4737n 328.9474n)
vpb5 spb5 0 pulse({vdd} {vlow} 546.3997n 6n 6n 158.4737n 328.9474n)
vp6 sp6 0 pulse({vdd} {vlow} 556.6793n 6n 6n 158.4737n 328.9474n)
vpb6 spb6 0 pulse({vlow} {vdd} 556.6793n 6n 6n 158.4737n 328.9474n)
vp7 sp7 0 pulse({vlow} {vdd} 566.9589n 6n 6n 158.4737n 328.9474n)
vpb7 spb7 0 pulse({vdd} {vlow} 566.9589n 6n 6n 158.4737n 328.9474n)
vp8 sp8 0 pulse({vlow} {vdd} 412.7648n 6n 6n 158.4737n 328.9474n)
vpb8 spb8 0 pulse({vdd} {vlow} 412.7648n 6n 6n 158.4737n 328.9474n)
vp9 sp9 0 pulse({vdd} {vlow} 423.0444n 6n 6n 158.4737n 328.9474n)
vpb9 spb9 0 pulse({vlow} {vdd} 423.0444n 6n 6n 158.4737n 328.9474n)
vp10 sp10 0 pulse({vlow} {vdd} 433.3240n 6n 6n 158.4737n 328.9474n)
vpb10 spb10 0 pulse({vdd} {vlow} 433.3240n 6n 6n 158.4737n 328.9474n)
vp11 sp11 0 pulse({vdd} {vlow} 443.6036n 6n 6n 158.4737n 328.9474n)
vpb11 spb11 0 pulse({vlow} {vdd} 443.6036n 6n 6n 158.4737n 328.9474n)
vp12 sp12 0 pulse({vlow} {vdd} 453.8832n 6n 6n 158.4737n 328.9474n)
vpb12 spb12 0 pulse({vdd} {vlow} 453.8832n 6n 6n 158.4737n 328.9474n)
vp13 sp13 0 pulse({vdd} {vlow} 464.1628n 6n 6n 158.4737n 328.9474n)
vpb13 spb13 0 pulse({vlow} {vdd} 464.1628n 6n 6n 158.4737n 328.9474n)
vp14 sp14 0 pulse({vlow} {vdd} 474.4424n 6n 6n 158.4737n 328.9474n)
vpb14 spb14 0 pulse({vdd} {vlow} 474.4424n 6n 6n 158.4737n 328.9474n)
vp15 sp15 0 pulse({vdd} {vlow} 484.7220n 6n 6n 158.4737n 328.9474n)
vpb15 spb15 0 pulse({vlow} {vdd} 484.7220n 6n 6n 158.4737n 328.9474n)

* RING N
* Ring N runs at 41/32 turns per clock here and at 35/32 in the second run, so
* the phase difference moves by exactly three code steps per clock and the
* samples stay clear of its crossings.
vn0 sn0 0 pulse({vlow} {vdd} 412.7648n 6n 6n 146.4390n 304.8780n)
vnb0 snb0 0 pulse({vdd} {vlow} 412.7648n 6n 6n 146.4390n 304.8780n)
vn1 sn1 0 pulse({vdd} {vlow} 422.2922n 6n 6n 146.4390n 304.8780n)
vnb1 snb1 0 pulse({vlow} {vdd} 422.2922n 6n 6n 146.4390n 304.8780n)
vn2 sn2 0 pulse({vlow} {vdd} 431.8197n 6n 6n 146.4390n 304.8780n)
vnb2 snb2 0 pulse({vdd} {vlow} 431.8197n 6n 6n 146.4390n 304.8780n)
vn3 sn3 0 pulse({vdd} {vlow} 441.3471n 6n 6n 146.4390n 304.8780n)
vnb3 snb3 0 pulse({vlow} {vdd} 441.3471n 6n 6n 146.4390n 304.8780n)
vn4 sn4 0 pulse({vlow} {vdd} 450.8746n 6n 6n 146.4390n 304.8780n)
vnb4 snb4 0 pulse({vdd} {vlow} 450.8746n 6n 6n 146.4390n 304.8780n)
vn5 sn5 0 pulse({vdd} {vlow} 460.4020n 6n 6n 146.4390n 304.8780n)
vnb5 snb5 0 pulse({vlow} {vdd} 460.4020n 6n 6n 146.4390n 304.8780n)
vn6 sn6 0 pulse({vlow} {vdd} 469.9294n 6n 6n 146.4390n 304.8780n)
vnb6 snb6 0 pulse({vdd} {vlow} 469.9294n 6n 6n 146.4390n 304.8780n)
vn7 sn7 0 pulse({vdd} {vlow} 479.4569n 6n 6n 146.4390n 304.8780n)
vnb7 snb7 0 pulse({vlow} {vdd} 479.4569n 6n 6n 146.4390n 304.8780n)
vn8 sn8 0 pulse({vlow} {vdd} 488.9843n 6n 6n 146.4390n 304.8780n)
vnb8 snb8 0 pulse({vdd} {vlow} 488.9843n 6n 6n 146.4390n 304.8780n)
vn9 sn9 0 pulse({vdd} {vlow} 498.5118n 6n 6n 146.4390n 304.8780n)
vnb9 snb9 0 pulse({vlow} {vdd} 498.5118n 6n 6n 146.4390n 304.8780n)
vn10 sn10 0 pulse({vlow} {vdd} 508.0392n 6n 6n 146.4390n 304.8780n)
vnb10 snb10 0 pulse({vdd} {vlow} 508.0392n 6n 6n 146.4390n 304.8780n)
vn11 sn11 0 pulse({vdd} {vlow} 517.5666n 6n 6n 146.4390n 304.8780n)
vnb11 snb11 0 pulse({vlow} {vdd} 517.5666n 6n 6n 146.4390n 304.8780n)
vn12 sn12 0 pulse({vlow} {vdd} 527.0941n 6n 6n 146.4390n 304.8780n)
vnb12 snb12 0 pulse({vdd} {vlow} 527.0941n 6n 6n 146.4390n 304.8780n)
vn13 sn13 0 pulse({vdd} {vlow} 536.6215n 6n 6n 146.4390n 304.8780n)
vnb13 snb13 0 pulse({vlow} {vdd} 536.6215n 6n 6n 146.4390n 304.8780n)
vn14 sn14 0 pulse({vlow} {vdd} 546.1489n 6n 6n 146.4390n 304.8780n)
vnb14 snb14 0 pulse({vdd} {vlow} 546.1489n 6n 6n 146.4390n 304.8780n)
vn15 sn15 0 pulse({vdd} {vlow} 555.6764n 6n 6n 146.4390n 304.8780n)
vnb15 snb15 0 pulse({vlow} {vdd} 555.6764n 6n 6n 146.4390n 304.8780n)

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
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(vdd) i(vdd) v(xq.force_low) v(xq.force_high_n)
let top = 0
let bottom = 0

* RING N FASTER
tran 1n 2430n 0 5n
let half = 0.5*v(vdd)
let ones = (v(d0) gt half) + (v(d1) gt half) + (v(d2) gt half) + (v(d3) gt half) + (v(d4) gt half) + (v(d5) gt half) + (v(d6) gt half) + (v(d7) gt half) + (v(d8) gt half) + (v(d9) gt half) + (v(d10) gt half) + (v(d11) gt half) + (v(d12) gt half) + (v(d13) gt half) + (v(d14) gt half) + (v(d15) gt half)
let forced = (v(xq.force_high_n) lt half) - (v(xq.force_low) gt half) + 1
let code_errors = 0
let guard_errors = 0
compose want values 8 8 5 2 99 0 0
compose expect values 1 1 1 1 9 0 0
let n = 0
while n < 7
  let t = 70n + n*390.625n
  meas tran count find ones at=$&t
  meas tran level find forced at=$&t
  let w = want[n]
  let x = expect[n]
  if w < 50
    if abs(count - w) > 0.5
      let code_errors = code_errors + 1
    end
  end
  if x < 5
    if abs(level - x) > 0.5
      let guard_errors = guard_errors + 1
    end
  end
  let n = n + 1
end
meas tran supply avg i(vdd) from=30n to=2430n
let current = -supply*1e6
set code0 = "$&code_errors"
set guard0 = "$&guard_errors"
set current0 = "$&current"
meas tran held find ones at=70n
set held = "$&held"

* RING N SLOWER
let top = v(vdd)[0]
let bottom = 1.375*top - 0.915
alter @vn0[pulse] = [ $&bottom $&top 412.7648n 6n 6n 172.5714n 357.1429n ]
alter @vnb0[pulse] = [ $&top $&bottom 412.7648n 6n 6n 172.5714n 357.1429n ]
alter @vn1[pulse] = [ $&top $&bottom 423.9255n 6n 6n 172.5714n 357.1429n ]
alter @vnb1[pulse] = [ $&bottom $&top 423.9255n 6n 6n 172.5714n 357.1429n ]
alter @vn2[pulse] = [ $&bottom $&top 435.0862n 6n 6n 172.5714n 357.1429n ]
alter @vnb2[pulse] = [ $&top $&bottom 435.0862n 6n 6n 172.5714n 357.1429n ]
alter @vn3[pulse] = [ $&top $&bottom 446.2469n 6n 6n 172.5714n 357.1429n ]
alter @vnb3[pulse] = [ $&bottom $&top 446.2469n 6n 6n 172.5714n 357.1429n ]
alter @vn4[pulse] = [ $&bottom $&top 457.4077n 6n 6n 172.5714n 357.1429n ]
alter @vnb4[pulse] = [ $&top $&bottom 457.4077n 6n 6n 172.5714n 357.1429n ]
alter @vn5[pulse] = [ $&top $&bottom 468.5684n 6n 6n 172.5714n 357.1429n ]
alter @vnb5[pulse] = [ $&bottom $&top 468.5684n 6n 6n 172.5714n 357.1429n ]
alter @vn6[pulse] = [ $&bottom $&top 479.7291n 6n 6n 172.5714n 357.1429n ]
alter @vnb6[pulse] = [ $&top $&bottom 479.7291n 6n 6n 172.5714n 357.1429n ]
alter @vn7[pulse] = [ $&top $&bottom 490.8898n 6n 6n 172.5714n 357.1429n ]
alter @vnb7[pulse] = [ $&bottom $&top 490.8898n 6n 6n 172.5714n 357.1429n ]
alter @vn8[pulse] = [ $&bottom $&top 502.0505n 6n 6n 172.5714n 357.1429n ]
alter @vnb8[pulse] = [ $&top $&bottom 502.0505n 6n 6n 172.5714n 357.1429n ]
alter @vn9[pulse] = [ $&top $&bottom 513.2112n 6n 6n 172.5714n 357.1429n ]
alter @vnb9[pulse] = [ $&bottom $&top 513.2112n 6n 6n 172.5714n 357.1429n ]
alter @vn10[pulse] = [ $&bottom $&top 524.3719n 6n 6n 172.5714n 357.1429n ]
alter @vnb10[pulse] = [ $&top $&bottom 524.3719n 6n 6n 172.5714n 357.1429n ]
alter @vn11[pulse] = [ $&top $&bottom 535.5327n 6n 6n 172.5714n 357.1429n ]
alter @vnb11[pulse] = [ $&bottom $&top 535.5327n 6n 6n 172.5714n 357.1429n ]
alter @vn12[pulse] = [ $&bottom $&top 546.6934n 6n 6n 172.5714n 357.1429n ]
alter @vnb12[pulse] = [ $&top $&bottom 546.6934n 6n 6n 172.5714n 357.1429n ]
alter @vn13[pulse] = [ $&top $&bottom 557.8541n 6n 6n 172.5714n 357.1429n ]
alter @vnb13[pulse] = [ $&bottom $&top 557.8541n 6n 6n 172.5714n 357.1429n ]
alter @vn14[pulse] = [ $&bottom $&top 569.0148n 6n 6n 172.5714n 357.1429n ]
alter @vnb14[pulse] = [ $&top $&bottom 569.0148n 6n 6n 172.5714n 357.1429n ]
alter @vn15[pulse] = [ $&top $&bottom 580.1755n 6n 6n 172.5714n 357.1429n ]
alter @vnb15[pulse] = [ $&bottom $&top 580.1755n 6n 6n 172.5714n 357.1429n ]
tran 1n 2430n 0 5n
let half = 0.5*v(vdd)
let ones = (v(d0) gt half) + (v(d1) gt half) + (v(d2) gt half) + (v(d3) gt half) + (v(d4) gt half) + (v(d5) gt half) + (v(d6) gt half) + (v(d7) gt half) + (v(d8) gt half) + (v(d9) gt half) + (v(d10) gt half) + (v(d11) gt half) + (v(d12) gt half) + (v(d13) gt half) + (v(d14) gt half) + (v(d15) gt half)
let forced = (v(xq.force_high_n) lt half) - (v(xq.force_low) gt half) + 1
let code_errors = 0
let guard_errors = 0
compose want values 8 8 11 14 99 16 16
compose expect values 1 1 1 1 9 2 2
let n = 0
while n < 7
  let t = 70n + n*390.625n
  meas tran count find ones at=$&t
  meas tran level find forced at=$&t
  let w = want[n]
  let x = expect[n]
  if w < 50
    if abs(count - w) > 0.5
      let code_errors = code_errors + 1
    end
  end
  if x < 5
    if abs(level - x) > 0.5
      let guard_errors = guard_errors + 1
    end
  end
  let n = n + 1
end
meas tran supply avg i(vdd) from=30n to=2430n
let current = -supply*1e6
set code1 = "$&code_errors"
set guard1 = "$&guard_errors"
set current1 = "$&current"

* FIGURES
let code_errors = $code0 + $code1
let guard_errors = $guard0 + $guard1
let held_code = $held
let idd_ua = ($current0 + $current1)/2
echo "code_errors = $&code_errors"
echo "guard_errors = $&guard_errors"
echo "held_code = $&held_code"
echo "idd_ua = $&idd_ua"
rusage all

* CPU TIME
* ngspice strips the spaces around an equals sign and eats single backslashes
* in a shell line, so printf writes the equals sign and newline as octal escapes.
set pid = $$
shell ps h -o cputimes -p $pid | xargs printf "cpu_s \\075 %s\\012"
.endc
.end
