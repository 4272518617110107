.subckt pvg vinp vinn pvgp pvgn rst vdd vss
* junction areas are left unset on purpose so the PDK applies its own pre-layout estimate

* INPUT RESISTORS
xrinp vinp pvgp vss rppd w=0.5u l=590.5u b=0   ; 300 kohm, sets the 7 uV thermal floor and the input current
xrinn vinn pvgn vss rppd w=0.5u l=590.5u b=0   ; 300 kohm, same device as the bias resistor segments

* ZERO RESISTOR AND INTEGRATING CAPACITOR
* R_zf is split into two 12 kohm halves and C_f into two banks of opposite orientation, so the
* bottom-plate parasitics and the reset switch see the same impedance from both sides.
xrzp pvgp cfp vss rppd w=0.5u l=23.36u b=0     ; 12 kohm half of R_zf
xrzn cfn pvgn vss rppd w=0.5u l=23.36u b=0     ; 12 kohm half of R_zf
xcfa cfp cfn cap_cmim w=70.7u l=70.7u m=8      ; 60 pF, top plate on cfp
xcfb cfn cfp cap_cmim w=70.7u l=70.7u m=8      ; 60 pF, top plate on cfn
cbpp cfp vss 40f                               ; estimated bottom-plate and wire load
cbpn cfn vss 40f                               ; estimated bottom-plate and wire load

* RESET SWITCH
xrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u     ; local inverter for the PMOS gate
xrin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xswn cfp rst cfn vss sg13_lv_nmos w=10u l=0.13u     ; wide so 120 pF discharges within one clock at tt
xswp cfp rstb cfn vdd sg13_lv_pmos w=20u l=0.13u ng=2 ; twice the NMOS width to balance release charge, two 10 um fingers for the fitted range
.ends pvg
