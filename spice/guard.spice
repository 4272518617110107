.subckt guard clk clk_n rst rst_b php8 phpb8 php12 phpb12 phn8 phnb8 phn12 phnb12
+ p_rise p_rise_n n_rise n_rise_n n_fall n_fall_n hold up1 dn1_n reset1 up2_n dn2 reset2
+ force_low force_high_n vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate

* TAP CONVERTERS
* The ring taps swing from vdd down to the low rail of the ring (0.57 V at ss_cold,
* 0.90 V at ff_hot), so an NMOS on a tap is never off, while a PMOS is off at vdd
* and weakly on at the low rail. Each converter is a PMOS pair into an NMOS mirror,
* without positive feedback: a slowly flipping latch here stalled ngspice. A small
* PMOS on the complement tap keeps the mirror diode conducting while the tap is
* high, because a diode node left without current made ngspice diverge when the
* tap fell. Each detector input gets a complement that
* rises only once the input is fully low, because a falling input that overlaps
* its rising complement arms and sets the detector in one go.
xpc1 pdio php8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ 1.2 uA at tt from 0.47 V of drive, half a SAFF input load
xpc2 pmid phpb8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to xpc1
xpc3 pdio pdio vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ mirror diode, long against drain-induced gain at ss_cold
xpc4 pmid pdio vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ one to one with xpc3
xpc11 pdio phpb8 vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 $ a sixth of xpc2, keeps the diode conducting
xpc5 p_fall pmid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xpc6 p_fall pmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xpc7 p_rise p_fall vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xpc8 p_rise p_fall vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xpc9 p_rise_n p_rise vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xpc10 p_rise_n p_rise vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak, so p_rise_n rises only once p_rise is low

xnc1 ndio phn8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to the P tap
xnc2 nmid phnb8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched
xnc3 ndio ndio vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ matched
xnc4 nmid ndio vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ matched
xnc13 ndio phnb8 vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 $ matched to xpc11
xnc5 n_fall nmid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xnc6 n_fall nmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched
xnc7 n_rise n_fall vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xnc8 n_rise n_fall vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched
xnc9 n_rise_n n_rise vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched
xnc10 n_rise_n n_rise vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ matched to xpc10
xnc11 n_fall_n n_fall vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xnc12 n_fall_n n_fall vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ matched to xpc10

xqc1 qdio phn12 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to the stage 8 taps
xqc2 qmid phnb12 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched
xqc3 qdio qdio vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ matched
xqc4 qmid qdio vss vss sg13_lv_nmos w=0.3u l=2u ng=1 $ matched
xqc9 qdio phnb12 vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 $ matched to xpc11
xqc5 n12_b qmid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xqc6 n12_b qmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xqc7 n12 n12_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xqc8 n12 n12_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xqc10 n12_n n12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xqc11 n12_n n12 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ matched to xpc10

* Ring P carries the same load on stage 12, so both rings run alike.
xqd1 vdd php12 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ gate load of xqc1
xqd2 vdd phpb12 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ gate load of xqc2
xqd3 vdd phpb12 vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 $ gate load of xqc9

cpt1 pmid vss 2f $ estimated wire load
cnt1 nmid vss 2f $ estimated wire load
cqt1 qmid vss 2f $ estimated wire load
cqt4 request_n vss 2f $ estimated wire load

* CONVERTER LOADS
* Each mirror diode and each converter output carries about 10 fF. With only the wire load, ngspice's
* Newton iterates swung these nets from rail to rail while an inverter was in
* transition, and detector latches downstream settled in the wrong state (seen
* at ff_hot). The load keeps each iterate near the last solution.
xcp0 pdio vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcp1 p_fall vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcp2 p_rise vss cap_cmim w=2.6u l=2.6u $ 10 fF, both detectors
xcp3 p_rise_n vss cap_cmim w=2.6u l=2.6u $ 10 fF, both detectors
xcn0 ndio vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcn1 n_fall vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcn2 n_rise vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcn3 n_rise_n vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcn4 n_fall_n vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcq0 qdio vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcq1 n12_b vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcq2 n12 vss cap_cmim w=2.6u l=2.6u $ 10 fF
xcq3 n12_n vss cap_cmim w=2.6u l=2.6u $ 10 fF

* CATCH LATCHES
* Each catch sets while its detector shows the wrong lead outside its own
* reset, and clears while pulse_n or rst_b is low. A condition still present
* during the clear keeps the catch set.
xcl1 catch_low catch_low_b cl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xcl2 cl1 dn1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcl3 cl1 up1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcl4 cl1 reset1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcl5 catch_low catch_low_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcl6 cl2 dn1_n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xcl7 cl3 up1 cl2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xcl8 catch_low reset1 cl3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xcl9 catch_low_b catch_low cl4 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xcl10 cl4 pulse_n cl5 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xcl11 cl5 rst_b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xcl12 catch_low_b catch_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcl13 catch_low_b pulse_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcl14 catch_low_b rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum

xch1 catch_high catch_high_b ch1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as catch_low
xch2 ch1 up2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as catch_low
xch3 ch1 dn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as catch_low
xch4 ch1 reset2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as catch_low
xch5 catch_high catch_high_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as catch_low
xch6 ch2 up2_n vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ as catch_low
xch7 ch3 dn2 ch2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ as catch_low
xch8 catch_high reset2 ch3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ as catch_low
xch9 catch_high_b catch_high ch4 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ as catch_low
xch10 ch4 pulse_n ch5 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ as catch_low
xch11 ch5 rst_b vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ as catch_low
xch12 catch_high_b catch_high vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as catch_low
xch13 catch_high_b pulse_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as catch_low
xch14 catch_high_b rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as catch_low

* CLEAR PULSE
* The pulse starts two gate delays after the clock edge, once the force flip-flops
* and the restart latch have closed, and lasts three. The chain uses ordinary
* inverters: a slow chain of long devices made ngspice diverge.
xs1n delay1 clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xs1p delay1 clk_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xs2n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xs2p delay2 delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xs3n delay3 delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xs3p delay3 delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xs4n delay4 delay3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xs4p delay4 delay3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xpu1 pulse_n delay1 pu1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xpu2 pu1 delay4 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xpu3 pulse_n delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xpu4 pulse_n delay4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xpu5 pulse pulse_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xpu6 pulse pulse_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* NEXT STATE
xln1 low_next catch_low_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xln2 low_next catch_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xln3 ln1 catch_low_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xln4 low_next catch_high ln1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xhn1 high_next catch_high_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xhn2 high_next catch_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xhn3 hn1 catch_high_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xhn4 high_next catch_low hn1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series

* restart_next_n is low when both catches are set, or when the catch opposite
* to the present force is set.
xrn1 restart_next_n catch_high rn1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrn2 rn1 catch_low vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrn3 rn1 low_q vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrn4 restart_next_n catch_low rn2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrn5 rn2 high_q vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrn6 rn3 catch_high vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ two or three in series
xrn7 rn4 catch_low vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrn8 rn3 low_q rn4 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrn9 restart_next_n catch_low rn3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrn10 restart_next_n high_q rn3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ parallel with xrn9

* FORCE FLIP-FLOPS
* Jam latches: the transmission gate overdrives the weak feedback inverter.
xlm1 low_next clk_n lm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xlm2 low_next clk lm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xlm3 lm2 lm1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xlm4 lm2 lm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xlm5 lm1 lm2 vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ weak feedback, 1.5 um so a transmission gate overwrites it at ss_cold
xlm6 lm1 lm2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak feedback
xls1 lm2 clk low_q_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xls2 lm2 clk_n low_q_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xls3 low_q low_q_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xls4 low_q low_q_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xls5 low_q_n low_q vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ weak feedback, 1.5 um so a transmission gate overwrites it at ss_cold
xls6 low_q_n low_q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak feedback

xhm1 high_next clk_n hm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the low flip-flop
xhm2 high_next clk hm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the low flip-flop
xhm3 hm2 hm1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the low flip-flop
xhm4 hm2 hm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the low flip-flop
xhm5 hm1 hm2 vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ as the low flip-flop
xhm6 hm1 hm2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as the low flip-flop
xhs1 hm2 clk high_q_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the low flip-flop
xhs2 hm2 clk_n high_q_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as the low flip-flop
xhs3 high_q high_q_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the low flip-flop
xhs4 high_q high_q_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the low flip-flop
xhs5 high_q_n high_q vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ as the low flip-flop
xhs6 high_q_n high_q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ as the low flip-flop

* RESTART LATCH
* Open while clk is low, so restart keeps the decision of the last edge through
* the clear pulse.
xrl1 restart_next_n clk_n rl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrl2 restart_next_n clk rl1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrl3 restart rl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xrl4 restart rl1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xrl5 rl1 restart vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ weak feedback, 1.5 um so a transmission gate overwrites it at ss_cold
xrl6 rl1 restart vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak feedback

* DETECTOR HOLD
* A re-arm request (rst, or restart during the clear pulse) holds both detectors.
* The release works like one side of a detector: it arms once the stage 12 tap of
* ring N is low with no request, and releases on the next rise of that tap, 1/8
* turn after the rise of the stage 8 tap.
xrq1 request_n rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xrq2 request_n restart rq1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xrq3 rq1 pulse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
xrq4 rq2 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xrq5 request_n restart rq2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xrq6 request_n pulse rq2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ parallel with xrq5

xar1 armed_n n12_n ar1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xar2 armed_n armed ar1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xar3 ar1 request_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xar4 armed_n request_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xar5 ar2 n12_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xar6 armed_n armed ar2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xar7 armed armed_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xar8 armed armed_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

xre1 hold n12 re1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xre2 re1 armed re2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xre3 hold released re2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series, holds the release
xre4 re2 request_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ shared foot
xre5 hold request_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives both detectors
xre6 re3 n12 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ two in series
xre7 re3 armed vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ parallel with xre6
xre8 hold released re3 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ two in series
xre9 released hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xre10 released hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* FORCE DRIVERS
* Both forces drop as soon as rst is asserted.
xfl1 force_low low_q_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives 16 xorf gates
xfl2 force_low rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives 16 xorf gates
xfl3 fl1 low_q_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series
xfl4 force_low rst fl1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series
xfh1 force_high_n high_q fh1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two in series
xfh2 fh1 rst_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ two in series
xfh3 force_high_n high_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives 16 xorf gates
xfh4 force_high_n rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives 16 xorf gates

* WIRE LOADS
cw1 catch_low vss 2f $ estimated wire load
cw2 catch_low_b vss 2f $ estimated wire load
cw3 catch_high vss 2f $ estimated wire load
cw4 catch_high_b vss 2f $ estimated wire load
cw5 low_q vss 2f $ estimated wire load
cw6 low_q_n vss 2f $ estimated wire load
cw7 lm1 vss 2f $ estimated wire load
cw8 lm2 vss 2f $ estimated wire load
cw9 high_q vss 2f $ estimated wire load
cw10 high_q_n vss 2f $ estimated wire load
cw11 hm1 vss 2f $ estimated wire load
cw12 hm2 vss 2f $ estimated wire load
cw13 restart vss 2f $ estimated wire load
cw14 rl1 vss 2f $ estimated wire load
cw15 armed vss 2f $ estimated wire load
cw16 armed_n vss 2f $ estimated wire load
cw17 released vss 2f $ estimated wire load
cw18 pulse vss 2f $ estimated wire load
cw23 delay1 vss 2f $ estimated wire load
cw24 delay2 vss 2f $ estimated wire load
cw25 delay3 vss 2f $ estimated wire load
cw26 delay4 vss 2f $ estimated wire load
cw19 pulse_n vss 2f $ estimated wire load
cw20 low_next vss 2f $ estimated wire load
cw21 high_next vss 2f $ estimated wire load
cw22 restart_next_n vss 2f $ estimated wire load
.ends guard
