.subckt gm pvgp pvgn vcm ip in ibias vdd vss
* as, ad, ps and pd are left unset on purpose so the PDK applies its own pre-layout junction estimate

* INPUT HALVES
xmip ip pvgp sp vss sg13_lv_nmos w=80u l=4u ng=8            ; weak inversion, 320 um2 of gate for flicker noise
xmin in pvgn sn vss sg13_lv_nmos w=80u l=4u ng=8            ; matched to xmip
xrsp sp com vss rppd w=0.5u l=17u b=0                       ; R_s of about 8.75 kohm sets K_s near 25 MHz/V
xrsn sn com vss rppd w=0.5u l=17u b=0                       ; matched to xrsp

* REPLICA HALF
* The input devices gain about 3 % of current per 100 mV of drain voltage, so the replica drain
* is held near the ring rail by a PMOS diode, which follows VDD and the PMOS corner as the ring does.
xmr rr vcm sr vss sg13_lv_nmos w=80u l=4u ng=8              ; copy of one input half
xrr sr com vss rppd w=0.5u l=17u b=0                        ; copy of R_s
xmd rr rr vdd vdd sg13_lv_pmos w=12u l=2u ng=4              ; drops about as much as a running ring
xmo ry rr vdd vdd sg13_lv_pmos w=3u l=2u ng=1               ; one finger of xmd, a quarter of the replica current

* CURRENT COMPARISON
* ibias is not a diode. A quarter of the replica current is taken from the ibias pin, and the
* difference from the bias current drives the sink of the shared node until the two are equal.
* The gate capacitance of xmx on ibias is the dominant pole of this loop.
xmy ry ry vss vss sg13_lv_nmos w=1u l=10u ng=1              ; long for matching
xmz ibias ry vss vss sg13_lv_nmos w=1u l=10u ng=1           ; copy of xmy
xmx com ibias vss vss sg13_lv_nmos w=12u l=10u ng=12        ; twelve fingers of xmy, so ibias sits near the gate voltage of xmy
.ends
