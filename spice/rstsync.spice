.subckt rstsync clk clk_n rst_n rst rst_b vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate
* rst follows a low rst_n at once and is released on the second rising clk edge
* after rst_n goes high. A low rst_n also clears both flip-flops, so a short reset
* right after power-up cannot release early from whatever state they woke in.

* CLEAR
xcl1 clear rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcl2 clear rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* FIRST FLIP-FLOP
xam1 rst_n clk_n am1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xam2 rst_n clk am1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xam3 am2 am1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xam4 am2 am1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xam5 am1 am2 vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ weak feedback, 1.5 um so a transmission gate overwrites it at ss_cold
xam6 am1 am2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak feedback
xas1 am2 clk first_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xas2 am2 clk_n first_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xas3 first first_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xas4 as1 first_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xas7 first clear as1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xas8 first clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, clears first
xas5 first_n first vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ weak feedback, 1.5 um so a transmission gate overwrites it at ss_cold
xas6 first_n first vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak feedback

* SECOND FLIP-FLOP
xbm1 first clk_n bm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the first
xbm2 first clk bm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the first
xbm3 bm2 bm1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the first
xbm4 bm2 bm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the first
xbm5 bm1 bm2 vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ as the first
xbm6 bm1 bm2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as the first
xbs1 bm2 clk second_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the first
xbs2 bm2 clk_n second_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the first
xbs3 second second_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the first
xbs4 bs1 second_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the first
xbs7 second clear bs1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the first
xbs8 second clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the first
xbs5 second_n second vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ as the first
xbs6 second_n second vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as the first

* OUTPUT
xon1 rst rst_n on1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ two in series, drives the PVG switch and both ring holds
xon2 on1 second vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ two in series
xop1 rst rst_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ asserts rst within a few ns of rst_n
xop2 rst second vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matched to xop1
xob1 rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, guard gates only
xob2 rst_b rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* WIRE LOADS
cw0 clear vss 2f $ estimated wire load
cw1 am1 vss 2f $ estimated wire load
cw2 am2 vss 2f $ estimated wire load
cw3 first vss 2f $ estimated wire load
cw4 first_n vss 2f $ estimated wire load
cw5 bm1 vss 2f $ estimated wire load
cw6 bm2 vss 2f $ estimated wire load
cw7 second vss 2f $ estimated wire load
cw8 second_n vss 2f $ estimated wire load
.ends rstsync
