.include saff.spice
.include xorf.spice
.include pfd.spice
.include guard.spice
.include rstsync.spice

.subckt quant clk rst_n php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rst vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate

* CLOCK BUFFER
xcb1n clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small load on the bench clock
xcb1p clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
xcb2n clk_i clk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fanout four, drives 32 SAFF clocks
xcb2p clk_i clk_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS
cclk clk_i vss 60f $ estimated wire load of the clock spine along 32 SAFFs

* RESET
xsync clk_i clk_n rst_n rst rst_b vdd vss rstsync

* RING P SAMPLERS
xsp0 php0 phpb0 clk_i qp0 qpb0 vdd vss saff
xsp1 php1 phpb1 clk_i qp1 qpb1 vdd vss saff
xsp2 php2 phpb2 clk_i qp2 qpb2 vdd vss saff
xsp3 php3 phpb3 clk_i qp3 qpb3 vdd vss saff
xsp4 php4 phpb4 clk_i qp4 qpb4 vdd vss saff
xsp5 php5 phpb5 clk_i qp5 qpb5 vdd vss saff
xsp6 php6 phpb6 clk_i qp6 qpb6 vdd vss saff
xsp7 php7 phpb7 clk_i qp7 qpb7 vdd vss saff
xsp8 php8 phpb8 clk_i qp8 qpb8 vdd vss saff
xsp9 php9 phpb9 clk_i qp9 qpb9 vdd vss saff
xsp10 php10 phpb10 clk_i qp10 qpb10 vdd vss saff
xsp11 php11 phpb11 clk_i qp11 qpb11 vdd vss saff
xsp12 php12 phpb12 clk_i qp12 qpb12 vdd vss saff
xsp13 php13 phpb13 clk_i qp13 qpb13 vdd vss saff
xsp14 php14 phpb14 clk_i qp14 qpb14 vdd vss saff
xsp15 php15 phpb15 clk_i qp15 qpb15 vdd vss saff

* RING N SAMPLERS
xsn0 phn0 phnb0 clk_i qn0 qnb0 vdd vss saff
xsn1 phn1 phnb1 clk_i qn1 qnb1 vdd vss saff
xsn2 phn2 phnb2 clk_i qn2 qnb2 vdd vss saff
xsn3 phn3 phnb3 clk_i qn3 qnb3 vdd vss saff
xsn4 phn4 phnb4 clk_i qn4 qnb4 vdd vss saff
xsn5 phn5 phnb5 clk_i qn5 qnb5 vdd vss saff
xsn6 phn6 phnb6 clk_i qn6 qnb6 vdd vss saff
xsn7 phn7 phnb7 clk_i qn7 qnb7 vdd vss saff
xsn8 phn8 phnb8 clk_i qn8 qnb8 vdd vss saff
xsn9 phn9 phnb9 clk_i qn9 qnb9 vdd vss saff
xsn10 phn10 phnb10 clk_i qn10 qnb10 vdd vss saff
xsn11 phn11 phnb11 clk_i qn11 qnb11 vdd vss saff
xsn12 phn12 phnb12 clk_i qn12 qnb12 vdd vss saff
xsn13 phn13 phnb13 clk_i qn13 qnb13 vdd vss saff
xsn14 phn14 phnb14 clk_i qn14 qnb14 vdd vss saff
xsn15 phn15 phnb15 clk_i qn15 qnb15 vdd vss saff

* OUTPUT GATES
* The guard's forces drive every gate. Its forcing in lock in the earlier whole-loop runs came
* from ngspice, not from the guard: at the default tolerances its latches flipped within one
* time step while their inputs stood far from any threshold, and with the tolerances of
* channel.inc they do not (see the design failures).
xx0 qp0 qpb0 qn0 qnb0 force_low force_high_n d0 vdd vss xorf
xx1 qp1 qpb1 qn1 qnb1 force_low force_high_n d1 vdd vss xorf
xx2 qp2 qpb2 qn2 qnb2 force_low force_high_n d2 vdd vss xorf
xx3 qp3 qpb3 qn3 qnb3 force_low force_high_n d3 vdd vss xorf
xx4 qp4 qpb4 qn4 qnb4 force_low force_high_n d4 vdd vss xorf
xx5 qp5 qpb5 qn5 qnb5 force_low force_high_n d5 vdd vss xorf
xx6 qp6 qpb6 qn6 qnb6 force_low force_high_n d6 vdd vss xorf
xx7 qp7 qpb7 qn7 qnb7 force_low force_high_n d7 vdd vss xorf
xx8 qp8 qpb8 qn8 qnb8 force_low force_high_n d8 vdd vss xorf
xx9 qp9 qpb9 qn9 qnb9 force_low force_high_n d9 vdd vss xorf
xx10 qp10 qpb10 qn10 qnb10 force_low force_high_n d10 vdd vss xorf
xx11 qp11 qpb11 qn11 qnb11 force_low force_high_n d11 vdd vss xorf
xx12 qp12 qpb12 qn12 qnb12 force_low force_high_n d12 vdd vss xorf
xx13 qp13 qpb13 qn13 qnb13 force_low force_high_n d13 vdd vss xorf
xx14 qp14 qpb14 qn14 qnb14 force_low force_high_n d14 vdd vss xorf
xx15 qp15 qpb15 qn15 qnb15 force_low force_high_n d15 vdd vss xorf

* OUTPUT WIRES
cd0 d0 vss 5f $ estimated route to the DAC unit
cd1 d1 vss 5f $ estimated route to the DAC unit
cd2 d2 vss 5f $ estimated route to the DAC unit
cd3 d3 vss 5f $ estimated route to the DAC unit
cd4 d4 vss 5f $ estimated route to the DAC unit
cd5 d5 vss 5f $ estimated route to the DAC unit
cd6 d6 vss 5f $ estimated route to the DAC unit
cd7 d7 vss 5f $ estimated route to the DAC unit
cd8 d8 vss 5f $ estimated route to the DAC unit
cd9 d9 vss 5f $ estimated route to the DAC unit
cd10 d10 vss 5f $ estimated route to the DAC unit
cd11 d11 vss 5f $ estimated route to the DAC unit
cd12 d12 vss 5f $ estimated route to the DAC unit
cd13 d13 vss 5f $ estimated route to the DAC unit
cd14 d14 vss 5f $ estimated route to the DAC unit
cd15 d15 vss 5f $ estimated route to the DAC unit

* SLIP GUARD
xguard clk_i clk_n rst rst_b php8 phpb8 php12 phpb12 phn8 phnb8 phn12 phnb12
+ p_rise p_rise_n n_rise n_rise_n n_fall n_fall_n hold up1 dn1_n reset1 up2_n dn2 reset2
+ force_low force_high_n vdd vss guard
xpfd1 p_rise p_rise_n n_rise n_rise_n hold up1 up1_n dn1 dn1_n reset1 vdd vss pfd
xpfd2 p_rise p_rise_n n_fall n_fall_n hold up2 up2_n dn2 dn2_n reset2 vdd vss pfd
cfl force_low vss 20f $ estimated wire load along 16 xorf gates
cfh force_high_n vss 20f $ estimated wire load along 16 xorf gates
chold hold vss 5f $ estimated wire load to both detectors
.ends quant
