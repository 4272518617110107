.subckt gm pvgp pvgn ip in ibias vdd vss
* as, ad, ps and pd are left unset on purpose so the PDK applies its own pre-layout junction estimate

* BIAS DIODE
xmb ibias ibias vss vss sg13_lv_nmos w=1u l=12u ng=1      ; long channel for matching, moderate inversion at 1.07 uA

* TAIL SINKS
xmtp sp ibias vss vss sg13_lv_nmos w=4u l=12u ng=4        ; four fingers of the diode, 4.2 uA per side
xmtn sn ibias vss vss sg13_lv_nmos w=4u l=12u ng=4        ; four fingers of the diode, 4.2 uA per side

* INPUT PAIR
xmip ip pvgp sp vss sg13_lv_nmos w=80u l=4u ng=1          ; deep weak inversion for gm and a source near 0.35 V at ss_cold, 320 um2 for flicker
xmin in pvgn sn vss sg13_lv_nmos w=80u l=4u ng=1          ; matched to xmip

* DEGENERATION
xrs sp sn vss rppd w=0.5u l=34u b=0                       ; 2 R_s of about 17.5 kohm sets K_s near 25 MHz/V
.ends
