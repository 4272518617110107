.subckt pfd a_n b_n clear up_n dn_n reset_n vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate
* Inputs are active low: a falling a_n or b_n is the event. reset_n is the
* detector's own reset and is low while it clears.

* A SIDE
xa1p edge_a a_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, ring-rate logic
xa1q edge_a up_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa1n edge_a a_n a1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xa1m a1m up_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xa2p latch_a edge_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa2q latch_a arm_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa2n latch_a edge_a a2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xa2m a2m arm_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xa3p arm_a latch_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa3q arm_a reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa3n arm_a latch_a a3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xa3m a3m reset_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xa4p up_n edge_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa4q up_n latch_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa4r up_n reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xa4n up_n edge_a a4m vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xa4m a4m latch_a a4l vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xa4l a4l reset_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series

* B SIDE
xb1p edge_b b_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched to the A side
xb1q edge_b dn_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb1n edge_b b_n b1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xb1m b1m dn_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xb2p latch_b edge_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb2q latch_b arm_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb2n latch_b edge_b b2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xb2m b2m arm_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xb3p arm_b latch_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb3q arm_b reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb3n arm_b latch_b b3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xb3m b3m reset_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xb4p dn_n edge_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb4q dn_n latch_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb4r dn_n reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xb4n dn_n edge_b b4m vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ matched
xb4m b4m latch_b b4l vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ matched
xb4l b4l reset_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ matched

* SHARED RESET
* The pull-up is slowed on purpose. The reset pulse must outlast the up_n and
* dn_n release, because the guard masks its catch logic with reset_n.
xrc reset_n clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, external clear
xr1 reset_n edge_a r1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ four in series
xr2 r1 latch_a r2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ four in series
xr3 r2 edge_b r3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ four in series
xr4 r3 latch_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ four in series
xrq rtop clear vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, in series with the slow pull-ups
xrp1 reset_n edge_a rtop vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 $ long channel for a wider reset pulse
xrp2 reset_n latch_a rtop vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 $ long channel
xrp3 reset_n edge_b rtop vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 $ long channel
xrp4 reset_n latch_b rtop vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 $ long channel
.ends pfd
