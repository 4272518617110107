.subckt dacunit d pvgp pvgn vbp vbpc vbn vbnc vdd vss
* junction areas are left unset on purpose so the PDK applies its own pre-layout estimate

* LOCAL COMPLEMENT
* db is made here so the quantizer needs no second output bus. Its lag of a few tens of ps
* leaves the switch charge cancellation intact, because the charges still cancel within the edge.
xinp db d vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum, drives two minimum switch gates
xinn db d vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum

* PMOS SOURCE
xmps cp vbp vdd vdd sg13_lv_pmos w=0.5u l=50u    ; 33 nA at gm/Id of 7, 25 um2 for matching, short enough to keep the bias loop fast
xmpc sp vbpc cp vdd sg13_lv_pmos w=2u l=1u       ; weak inversion, leaves headroom for the source at 1.08 V
xmpp pvgp d sp vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum switch, on for d = 0
xmpn pvgn db sp vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum switch, on for d = 1

* NMOS SINK
* The sink is steered by PMOS switches gated by the opposite phase, so on each PVG node one switch gate
* rises while the other falls and their overlap charge cancels.
xmnp pvgp db sn vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum switch, on for d = 1
xmnn pvgn d sn vdd sg13_lv_pmos w=0.15u l=0.13u   ; minimum switch, on for d = 0
xmnc sn vbnc cn vss sg13_lv_nmos w=1u l=1u        ; weak inversion cascode
xmns cn vbn vss vss sg13_lv_nmos w=0.3u l=90u     ; 33 nA at gm/Id of 8, 27 um2 trades matching against gate leakage on vbn
.ends dacunit
