.subckt ring itail hold0 hold8 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7 phb8 phb9 phb10 phb11 phb12 phb13 phb14 phb15 vdd vss
* as, ad, ps and pd are left unset on purpose so the PDK applies its own pre-layout junction estimate

* STAGE 0, INPUTS CROSSED
xmna0 ph0 phb15 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; length sets f0 near 3.03 MHz with the drawn wiring (about 11 fF a phase), clear of the rotation stalls at every corner
xmpa0 ph0 phb15 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; twice the NMOS width for similar rise and fall
xmnb0 phb0 ph15 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as xmna0
xmpb0 phb0 ph15 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; twice the NMOS width for similar rise and fall
xcna0 ph0 phb0 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; half of the main NMOS, enough to make the common-mode state unstable
xcpa0 ph0 phb0 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; half of the main PMOS, enough to make the common-mode state unstable
xcnb0 phb0 ph0 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; half of the main NMOS, enough to make the common-mode state unstable
xcpb0 phb0 ph0 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; half of the main PMOS, enough to make the common-mode state unstable

* STAGE 1
xmna1 ph1 ph0 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa1 ph1 ph0 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb1 phb1 phb0 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb1 phb1 phb0 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna1 ph1 phb1 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa1 ph1 phb1 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb1 phb1 ph1 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb1 phb1 ph1 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 2
xmna2 ph2 ph1 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa2 ph2 ph1 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb2 phb2 phb1 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb2 phb2 phb1 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna2 ph2 phb2 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa2 ph2 phb2 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb2 phb2 ph2 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb2 phb2 ph2 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 3
xmna3 ph3 ph2 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa3 ph3 ph2 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb3 phb3 phb2 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb3 phb3 phb2 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna3 ph3 phb3 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa3 ph3 phb3 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb3 phb3 ph3 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb3 phb3 ph3 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 4
xmna4 ph4 ph3 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa4 ph4 ph3 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb4 phb4 phb3 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb4 phb4 phb3 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna4 ph4 phb4 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa4 ph4 phb4 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb4 phb4 ph4 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb4 phb4 ph4 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 5
xmna5 ph5 ph4 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa5 ph5 ph4 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb5 phb5 phb4 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb5 phb5 phb4 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna5 ph5 phb5 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa5 ph5 phb5 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb5 phb5 ph5 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb5 phb5 ph5 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 6
xmna6 ph6 ph5 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa6 ph6 ph5 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb6 phb6 phb5 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb6 phb6 phb5 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna6 ph6 phb6 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa6 ph6 phb6 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb6 phb6 ph6 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb6 phb6 ph6 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 7
xmna7 ph7 ph6 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa7 ph7 ph6 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb7 phb7 phb6 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb7 phb7 phb6 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna7 ph7 phb7 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa7 ph7 phb7 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb7 phb7 ph7 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb7 phb7 ph7 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 8
xmna8 ph8 ph7 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa8 ph8 ph7 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb8 phb8 phb7 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb8 phb8 phb7 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna8 ph8 phb8 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa8 ph8 phb8 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb8 phb8 ph8 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb8 phb8 ph8 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 9
xmna9 ph9 ph8 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa9 ph9 ph8 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb9 phb9 phb8 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb9 phb9 phb8 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna9 ph9 phb9 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa9 ph9 phb9 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb9 phb9 ph9 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb9 phb9 ph9 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 10
xmna10 ph10 ph9 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa10 ph10 ph9 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb10 phb10 phb9 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb10 phb10 phb9 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna10 ph10 phb10 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa10 ph10 phb10 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb10 phb10 ph10 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb10 phb10 ph10 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 11
xmna11 ph11 ph10 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa11 ph11 ph10 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb11 phb11 phb10 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb11 phb11 phb10 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna11 ph11 phb11 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa11 ph11 phb11 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb11 phb11 ph11 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb11 phb11 ph11 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 12
xmna12 ph12 ph11 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa12 ph12 ph11 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb12 phb12 phb11 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb12 phb12 phb11 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna12 ph12 phb12 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa12 ph12 phb12 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb12 phb12 ph12 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb12 phb12 ph12 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 13
xmna13 ph13 ph12 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa13 ph13 ph12 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb13 phb13 phb12 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb13 phb13 phb12 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna13 ph13 phb13 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa13 ph13 phb13 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb13 phb13 ph13 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb13 phb13 ph13 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 14
xmna14 ph14 ph13 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa14 ph14 ph13 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb14 phb14 phb13 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb14 phb14 phb13 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna14 ph14 phb14 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa14 ph14 phb14 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb14 phb14 ph14 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb14 phb14 ph14 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* STAGE 15
xmna15 ph15 ph14 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpa15 ph15 ph14 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xmnb15 phb15 phb14 itail vss sg13_lv_nmos w=2.31u l=1.08u ng=1 ; as stage 0
xmpb15 phb15 phb14 vdd vdd sg13_lv_pmos w=4.62u l=1.08u ng=1 ; as stage 0
xcna15 ph15 phb15 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpa15 ph15 phb15 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0
xcnb15 phb15 ph15 itail vss sg13_lv_nmos w=1.155u l=1.08u ng=1 ; as stage 0
xcpb15 phb15 ph15 vdd vdd sg13_lv_pmos w=2.31u l=1.08u ng=1 ; as stage 0

* HOLD SWITCHES
* The switches pull to the ring rails, so the held stage fights its own main inverters
* within the tail current. The low rail rises while held and the first quarter turn after
* the release runs slower than the settled ring.
xhin0 holdb0 hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum logic inverter
xhip0 holdb0 hold0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum logic inverter
xhn0 ph0 hold0 itail vss sg13_lv_nmos w=1u l=0.13u ng=1 ; short channel, stronger than the main PMOS it fights
xhp0 phb0 holdb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; short channel, stronger than the main NMOS it fights
xhin8 holdb8 hold8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the stage 0 hold
xhip8 holdb8 hold8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the stage 0 hold
xhn8 ph8 hold8 itail vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the stage 0 hold
xhp8 phb8 holdb8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the stage 0 hold

.ends
