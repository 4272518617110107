.subckt pfd a a_n b b_n hold up up_n dn dn_n reset vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate
* The event is a rising a or b. Each side arms while its input is low and sets
* on the next rise. a must lead a_n (and b lead b_n) at every edge, so that a
* falling input can never set its side.

* A SIDE, ARM
xaa1 arm_a_n a_n aa1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, ring-rate logic
xaa2 arm_a_n arm_a aa1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xaa3 aa1 reset_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xaa4 arm_a_n reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xaa5 aa2 a_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xaa6 arm_a_n arm_a aa2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xaa7 arm_a arm_a_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xaa8 arm_a arm_a_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* A SIDE, UP
xau1 up_n a au1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xau2 au1 arm_a au2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xau3 up_n up au2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series, holds up
xau4 au2 reset_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ shared foot
xau5 up_n reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, clears up
xau6 au3 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xau7 au3 arm_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ parallel with xau6
xau8 up_n up au3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xau9 up up_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xau10 up up_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* B SIDE, ARM
xba1 arm_b_n b_n ba1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched to the A side
xba2 arm_b_n arm_b ba1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xba3 ba1 reset_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xba4 arm_b_n reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xba5 ba2 b_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched
xba6 arm_b_n arm_b ba2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched
xba7 arm_b arm_b_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xba8 arm_b arm_b_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched

* B SIDE, DN
xbd1 dn_n b bd1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ matched
xbd2 bd1 arm_b bd2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ matched
xbd3 dn_n dn bd2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ matched
xbd4 bd2 reset_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ matched
xbd5 dn_n reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xbd6 bd3 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched
xbd7 bd3 arm_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched
xbd8 dn_n dn bd3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched
xbd9 dn dn_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xbd10 dn dn_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched

* RESET
* reset is a Muller C-element of up and dn: it rises when both are set and falls
* only once both have cleared, so no reset pulse is shorter than the clearing
* itself. hold keeps it high from outside.
xr1 reset_n up r1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xr2 r1 dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xr3 reset_n reset r2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, keeps reset until both clear
xr4 r2 up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xr5 r2 dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xr6 reset_n hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, external hold
xr7 r3 hold vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xr8 r4 up r3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xr9 reset_n dn r4 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xr10 r5 reset r3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xr11 reset_n up r5 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xr12 reset_n dn r5 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ parallel with xr11
xr13 reset reset_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, drives eight gates
xr14 reset reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
* WIRE LOADS
ca1 arm_a vss 2f $ estimated wire load
ca2 arm_a_n vss 2f $ estimated wire load
ca3 up vss 2f $ estimated wire load
ca4 up_n vss 2f $ estimated wire load
cb1 arm_b vss 2f $ estimated wire load
cb2 arm_b_n vss 2f $ estimated wire load
cb3 dn vss 2f $ estimated wire load
cb4 dn_n vss 2f $ estimated wire load
cr1 reset vss 2f $ estimated wire load
cr2 reset_n vss 2f $ estimated wire load
.ends pfd
