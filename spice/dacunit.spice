.subckt dacunit d pvgp pvgn vbp vbpc vbn vbnc vdd vss
* junction areas are left unset on purpose so the PDK applies its own pre-layout estimate

* LOCAL COMPLEMENT
* db is made here so the quantizer needs no second output bus. Its lag of a few tens of ps
* leaves the switch charge cancellation intact, because the charges still cancel within the edge.
xinp db d vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; minimum, drives two minimum switch gates
xinn db d vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum

* PMOS SOURCE
* The source is 0.5 um by 50 um, built as five 10 um segments because the PDK's model is fitted
* only up to L = 10 um. The bias replicas are the same stack.
xmps1 cp1 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u   ; 33 nA at gm/Id of 7, 25 um2 for matching and flicker noise
xmps2 cp2 vbp cp1 vdd sg13_lv_pmos w=0.5u l=10u   ; segment 2 of 5
xmps3 cp3 vbp cp2 vdd sg13_lv_pmos w=0.5u l=10u   ; segment 3 of 5
xmps4 cp4 vbp cp3 vdd sg13_lv_pmos w=0.5u l=10u   ; segment 4 of 5
xmps5 cp vbp cp4 vdd sg13_lv_pmos w=0.5u l=10u    ; segment 5 of 5
xmpc sp vbpc cp vdd sg13_lv_pmos w=2u l=1u       ; weak inversion, leaves headroom for the source at 1.08 V
xmpp pvgp d sp vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum switch, on for d = 0
xmpn pvgn db sp vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum switch, on for d = 1

* NMOS SINK
* The sink is steered by PMOS switches gated by the opposite phase, so on each PVG node one switch gate
* rises while the other falls and their overlap charge cancels.
xmnp pvgp db sn vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum switch, on for d = 1
xmnn pvgn d sn vdd sg13_lv_pmos w=0.15u l=0.13u   ; minimum switch, on for d = 0
xmnc sn vbnc cn vss sg13_lv_nmos w=1u l=1u        ; weak inversion cascode

* The sink is 0.3 um by 90 um, built as nine 10 um segments for the same reason as the source.
xmns1 cn vbn cn1 vss sg13_lv_nmos w=0.3u l=10u    ; 33 nA at gm/Id of 8, 27 um2 trades matching against gate leakage on vbn
xmns2 cn1 vbn cn2 vss sg13_lv_nmos w=0.3u l=10u   ; segment 2 of 9
xmns3 cn2 vbn cn3 vss sg13_lv_nmos w=0.3u l=10u   ; segment 3 of 9
xmns4 cn3 vbn cn4 vss sg13_lv_nmos w=0.3u l=10u   ; segment 4 of 9
xmns5 cn4 vbn cn5 vss sg13_lv_nmos w=0.3u l=10u   ; segment 5 of 9
xmns6 cn5 vbn cn6 vss sg13_lv_nmos w=0.3u l=10u   ; segment 6 of 9
xmns7 cn6 vbn cn7 vss sg13_lv_nmos w=0.3u l=10u   ; segment 7 of 9
xmns8 cn7 vbn cn8 vss sg13_lv_nmos w=0.3u l=10u   ; segment 8 of 9
xmns9 cn8 vbn vss vss sg13_lv_nmos w=0.3u l=10u   ; segment 9 of 9
.ends dacunit
