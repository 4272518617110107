.include gm.spice
.include ring.spice

.subckt vcoint pvgp pvgn vcm ibias rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vdd vss

* TRANSCONDUCTOR
xgm pvgp pvgn vcm ip in ibias vdd vss gm

* RINGS
* Ring P is held at stage 8 and ring N at stage 0, so at the release ring P leads by a quarter turn
* and the quantizer starts at code 8. Both rings carry both hold switches for equal loading.
* Both low rails also recover alike after the release, so the two wavefronts stay exactly 8 stages
* apart even though the first crossings are nearer 0.29 turn apart.
xringp ip vss rst php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14 phpb15 vdd vss ring
xringn in rst vss phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14 phnb15 vdd vss ring

.ends
