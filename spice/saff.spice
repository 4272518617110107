.subckt saff inp inn clk q qb vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate

* STRONGARM LATCH
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as wide as one input, fast decision at ss_cold
xinp sidep inp tail vss sg13_lv_nmos w=1u l=0.13u ng=1 $ ring stand-in load is this exact gate
xinn siden inn tail vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to xinp
xnp outn outp sidep vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half the input width, light output node
xnn outp outn siden vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to xnp
xpp outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration only, no static load
xpn outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to xpp
xprep outn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge within half a clock, small clock load
xpren outp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched to xprep

* The internal nodes sidep and siden are not precharged. They charge to about
* vdd minus one threshold through xnp and xnn, which saves two devices per flip-flop.

* SET-RESET LATCH
xqp1 q outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, drives one xorf input
xqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xqn1 q outn qmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, two in series
xqn2 qmid qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, two in series
xbp1 qb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched to xqp1 so both latch outputs load alike
xbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xbn1 qb outp bmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched to xqn1
xbn2 bmid q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends saff
