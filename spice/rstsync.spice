.subckt rstsync clk rst_n rst vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate
* rst_n clears both flip-flops at once through the NAND keepers, and rst is
* released on the second rising clk edge after rst_n goes high.

* CLOCK PHASES
xckn clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, eight TG gates
xckp clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* FIRST STAGE
xam0n vdd clk_b ama vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xam0p vdd clk ama vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xam1p amb ama vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xam1q amb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xam1n amb ama am1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xam1m am1 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xam2n amc amb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xam2p amc amb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xam3n amc clk ama vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xam3p amc clk_b ama vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xas0n amb clk ase vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xas0p amb clk_b ase vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xas1n first ase vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xas1p first ase vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xas2p asf first vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xas2q asf rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xas2n asf first as2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xas2m as2 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xas3n asf clk_b ase vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xas3p asf clk ase vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate

* SECOND STAGE
xbm0n first clk_b bma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xbm0p first clk bma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xbm1p bmb bma vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xbm1q bmb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xbm1n bmb bma bm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xbm1m bm1 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xbm2n bmc bmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xbm2p bmc bmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xbm3n bmc clk bma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xbm3p bmc clk_b bma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xbs0n bmb clk bse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xbs0p bmb clk_b bse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xbs1n second bse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xbs1p second bse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xbs2p bsf second vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xbs2q bsf rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xbs2n bsf second bs2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xbs2m bs2 rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xbs3n bsf clk_b bse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xbs3p bsf clk bse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate

* OUTPUT DRIVER
xon rst second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the PVG switch, both ring holds and the guard
xop rst second vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS
.ends rstsync
