.subckt saff inp inn clk q qb vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate

* STRONGARM LATCH
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as wide as one input, fast decision at ss_cold
xinp sidep inp tail vss sg13_lv_nmos w=1u l=0.13u ng=1 $ the ring load that the ring bench assumes
xinn siden inn tail vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to xinp
xnp outn outp sidep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the input width, light output node
xnn outp outn siden vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to xnp
xpp outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration only, no static load
xpn outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to xpp
xprep outn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge within half a clock
xpren outp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched to xprep
xpsp sidep clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, precharges the side node so every decision starts from one state
xpsn siden clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ matched to xpsp
xptl tail clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, precharges the tail, which turns the input pair off in precharge

* OUTPUT LATCH
* The set devices overpower the weak latch NMOS, so the latch needs no clocked
* path and every node stays driven through the precharge.
xsq q outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ about four times the latch NMOS
xsb qb outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to xsq
xlqn q qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, loses to a set device
xlqp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ restores the set side to vdd
xlbn qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as xlqn
xlbp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as xlqp
cq q vss 2f $ estimated wire load to the xorf gate
cqb qb vss 2f $ estimated wire load to the xorf gate
.ends saff
