.subckt xorf qp qpb qn qnb force_low force_high_n d vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate
* d is high when force_high_n is low, and otherwise when force_low is low and
* the two samples differ. Every input drives gates only, so no latch node
* shares charge with the output.

* PULL-DOWN
xnf foot force_high_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ shared foot of three branches
xnl d force_low foot vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ two in series with the foot
xna d qp armp vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ three in series
xnb armp qn foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ three in series
xnc d qpb armn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ three in series
xnd armn qnb foot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ three in series

* PULL-UP
xpf d force_high_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ single device, forces d high
xpl upper force_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series, twice the NMOS for hole mobility
xpa lower qp upper vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series
xpb lower qn upper vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ parallel with xpa
xpc d qpb lower vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ three in series
xpd d qnb lower vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ parallel with xpc
.ends xorf
