.subckt xorf qp qpb qn qnb force_high force_low_n d db vdd vss
* junction areas left unset so the PDK applies its own pre-layout estimate

* FORCED XOR, INVERTED
* db is low when force_high is set, or when force_low_n is high and the
* two sampled phases differ.
xnf db force_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ single device to ground
xnl db force_low_n pull vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ top of a three-device stack
xna pull qp armp vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three-device stack
xnb armp qnb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three-device stack
xnc pull qpb armn vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three-device stack
xnd armn qn vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 $ three-device stack
xpf upper force_high vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three-device stack, twice the NMOS for hole mobility
xpl db force_low_n upper vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two-device path
xpa upper qp lower vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three-device stack
xpb upper qnb lower vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ parallel with xpa
xpc lower qpb db vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three-device stack
xpd lower qn db vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 $ parallel with xpc

* TRUE OUTPUT
xdn d db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives two DAC switch gates and the wire
xdp d db vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS for equal edges
.ends xorf
