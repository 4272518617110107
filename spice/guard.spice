.subckt guard clk rst php8 phpb8 phn8 phnb8 prise_n pfall_n nrise_n up1_n dn1_n reset1_n
+ up2_n dn2_n reset2_n pfd_clear force_high force_low_n vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate

* P TAP CONVERTER
* The input devices are half the SAFF input so stage 8 carries only a small
* extra load. The cross-coupled loads must still beat an input held at the
* ring's low rail at ff_hot.
* The output inverters of both converters have long channels so that every
* PFD input edge spans a few hundred picoseconds. With minimum channels the
* converter flip and the PFD's own reset fell into one time step at the
* default reltol, and PFD1 could land with one side reset and the other
* still set, which later set a false catch.
xpia ptap_a php8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half a SAFF input, light tap load
xpib ptap_b phpb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to xpia
xpla ptap_a ptap_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ outdrives an input at 0.55 V, loses to one at the crossing
xplb ptap_b ptap_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched to xpla
xpon prise_n ptap_b vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 $ long channel, slow edge into one PFD
xpop prise_n ptap_b vdd vdd sg13_lv_pmos w=0.6u l=1.5u ng=1 $ twice the NMOS for equal edges
xpfn pfall_n ptap_a vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 $ same as xpon so both tap nodes load alike
xpfp pfall_n ptap_a vdd vdd sg13_lv_pmos w=0.6u l=1.5u ng=1 $ same as xpop
cpa ptap_a vss 2f $ estimated wire load
cpb ptap_b vss 2f $ estimated wire load

* N TAP CONVERTER
* The inverter on ntap_a drives nothing. It is kept so that both taps switch
* with the same delay, because the PFDs compare their edges.
xnia ntap_a phn8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to the P tap
xnib ntap_b phnb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched
xnla ntap_a ntap_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xnlb ntap_b ntap_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matched
xnon nrise_n ntap_b vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 $ matched, drives two PFD inputs
xnop nrise_n ntap_b vdd vdd sg13_lv_pmos w=0.6u l=1.5u ng=1 $ matched
xndn nfall_n ntap_a vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 $ load matching only
xndp nfall_n ntap_a vdd vdd sg13_lv_pmos w=0.6u l=1.5u ng=1 $ load matching only
cna ntap_a vss 2f $ estimated wire load
cnb ntap_b vss 2f $ estimated wire load

* CATCH CONDITIONS
* A DN-only or UP-only state counts only while the detector's own reset_n is
* high. This masks the short overlap of up_n and dn_n when a PFD resets itself.
xd1n dn1 dn1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xd1p dn1 dn1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xslp1 set_low_n dn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xslp2 set_low_n up1_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xslp3 set_low_n reset1_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xsln1 set_low_n dn1 sl1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xsln2 sl1 up1_n sl2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xsln3 sl2 reset1_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xu2n up2 up2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xu2p up2 up2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xshp1 set_high_n up2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xshp2 set_high_n dn2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xshp3 set_high_n reset2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xshn1 set_high_n up2 sh1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xshn2 sh1 dn2_n sh2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series
xshn3 sh2 reset2_n vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three in series

* CATCH LATCHES
* With set and clear both active, catch and its complement are both high, so
* a condition that is still present sets the catch again when the clear ends.
xclp1 catch_low set_low_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xclp2 catch_low catch_low_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcln1 catch_low set_low_n cl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcln2 cl1 catch_low_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcbp1 catch_low_b clear_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcbp2 catch_low_b catch_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcbn1 catch_low_b clear_n cb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcbn2 cb1 catch_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xchp1 catch_high set_high_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xchp2 catch_high catch_high_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xchn1 catch_high set_high_n ch1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xchn2 ch1 catch_high_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcdp1 catch_high_b clear_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcdp2 catch_high_b catch_high vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
xcdn1 catch_high_b clear_n cd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xcdn2 cd1 catch_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* CLEAR PULSE
* The pulse starts two slow stages after the clock edge so the flip-flops
* below have sampled the catches first, and lasts three slow stages.
xckn clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, six TG gates
xckp clk_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xs1n slow1 clk_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs1p slow1 clk_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs2n slow2 slow1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs2p slow2 slow1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs3n slow3 slow2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs3p slow3 slow2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs4n slow4 slow3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs4p slow4 slow3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs5n slow5 slow4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ long channel for delay
xs5p slow5 slow4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ long channel for delay
xpun1 pulse slow2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xpun2 pulse slow5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xpup1 pulse slow2 pu1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xpup2 pu1 slow5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series

* CATCH CLEAR
xccn1 clear_n pulse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xccn2 clear_n rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xccp1 clear_n rst cc1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xccp2 cc1 pulse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series

* PFD CLEAR
xpcn1 pfd_clear_n pulse pc1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xpcn2 pc1 restart vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xpcn3 pfd_clear_n rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xpcp1 pfd_clear_n pulse pc2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xpcp2 pfd_clear_n restart pc2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xpcp3 pc2 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xpdn pfd_clear pfd_clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, two PFD reset gates
xpdp pfd_clear pfd_clear_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS

* NEXT FORCE AND RESTART
xlnn1 low_next catch_low_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xlnn2 low_next catch_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xlnp1 low_next catch_low_b ln1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xlnp2 ln1 catch_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xhnn1 high_next catch_high_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xhnn2 high_next catch_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xhnp1 high_next catch_high_b hn1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
xhnp2 hn1 catch_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series

* restart_next_n is low when the force flips between low and high, or when
* both catches are set.
xran1 restart_next_n low_q ra1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xran2 ra1 high_next vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrbn1 restart_next_n high_q rb1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrbn2 rb1 low_next vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrcn1 restart_next_n catch_low rc1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrcn2 rc1 catch_high vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series
xrap1 rp1 low_q vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrap2 rp1 high_next vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrbp1 rp2 high_q rp1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrbp2 rp2 low_next rp1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrcp1 restart_next_n catch_low rp2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series
xrcp2 restart_next_n catch_high rp2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series

* LOW FLIP-FLOP
xlm0n low_next clk_b lma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xlm0p low_next clk lma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xlm1n lmb lma vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xlm1p lmb lma vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xlm2n lmc lmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xlm2p lmc lmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xlm3n lmc clk lma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xlm3p lmc clk_b lma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xls0n lmb clk lse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xls0p lmb clk_b lse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xls1n low_q lse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xls1p low_q lse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xls2n lsf low_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xls2p lsf low_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xls3n lsf clk_b lse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xls3p lsf clk lse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate

* HIGH FLIP-FLOP
xhm0n high_next clk_b hma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xhm0p high_next clk hma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xhm1n hmb hma vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xhm1p hmb hma vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xhm2n hmc hmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xhm2p hmc hmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xhm3n hmc clk hma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xhm3p hmc clk_b hma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xhs0n hmb clk hse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xhs0p hmb clk_b hse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xhs1n high_q hse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xhs1p high_q hse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xhs2n high_qb high_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xhs2p high_qb high_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xhs3n high_qb clk_b hse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xhs3p high_qb clk hse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate

* RESTART FLIP-FLOP
xrm0n restart_next_n clk_b rma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrm0p restart_next_n clk rma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrm1n rmb rma vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xrm1p rmb rma vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xrm2n rmc rmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xrm2p rmc rmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xrm3n rmc clk rma vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrm3p rmc clk_b rma vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrs0n rmb clk rse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrs0p rmb clk_b rse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrs1n restart_q_n rse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xrs1p restart_q_n rse vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xrs2n restart restart_q_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum keeper
xrs2p restart restart_q_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum keeper
xrs3n restart clk_b rse vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum transmission gate
xrs3p restart clk rse vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum transmission gate

* FORCE OUTPUTS
* Both forces are gated by rst so they drop as soon as reset is asserted.
xrbn rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xrbp rst_b rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS
xfln1 force_low_n low_q fl1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, drives 16 xorf gates
xfln2 fl1 rst_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series
xflp1 force_low_n low_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives 16 xorf gates
xflp2 force_low_n rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives 16 xorf gates
xfhn1 force_high high_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives 16 xorf gates
xfhn2 force_high rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives 16 xorf gates
xfhp1 force_high high_qb fh1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series, drives 16 xorf gates
xfhp2 fh1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series
.ends guard
