Reproducer of the ngspice Newton divergence at SAFF clock events
* First-cut sense-amplifier flip-flop of the quantizer with its two-inverter clock
* buffer, kept here unchanged so the deck keeps reproducing the simulator fault
* whatever the quantizer becomes. The runner sets the parameters below.
.param tclk = 390.625n
.param count = 1
.param vlow = 0.79
.param vhigh = 1.2
.param tstop = 40u
.param tdelay = 0

.subckt saff_first inp inn clk q qb vdd vss
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinp sidep inp tail vss sg13_lv_nmos w=1u l=0.13u ng=1
xinn siden inn tail vss sg13_lv_nmos w=1u l=0.13u ng=1
xnp outn outp sidep vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnn outp outn siden vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpp outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpn outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xprep outn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpren outp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xqp1 q outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xqn1 q outn qmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xqn2 qmid qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbp1 qb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xbn1 qb outp bmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbn2 bmid q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends saff_first

* SUPPLY
vdd vdd 0 1.2

* CLOCK WITH SLOW EDGES
bclk clk 0 v = 0.6*(1+tanh(8*sin(2*pi*(time-tclk/2-tdelay)/tclk)))

* CLOCK BUFFER
xcb1n clk_n clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcb1p clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcb2n clk_i clk_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcb2p clk_i clk_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
cclk clk_i 0 60f

* INPUTS THROUGH 200 KOHM
vlow low 0 {vlow}
vhigh high 0 {vhigh}
rlow low inp 200k
rhigh high inn 200k

* FLIP-FLOPS
xs0 inp inn clk_i q0 qb0 vdd 0 saff_first
.if (count > 1)
xs1 inp inn clk_i q1 qb1 vdd 0 saff_first
xs2 inp inn clk_i q2 qb2 vdd 0 saff_first
xs3 inp inn clk_i q3 qb3 vdd 0 saff_first
xs4 inp inn clk_i q4 qb4 vdd 0 saff_first
xs5 inp inn clk_i q5 qb5 vdd 0 saff_first
xs6 inp inn clk_i q6 qb6 vdd 0 saff_first
xs7 inp inn clk_i q7 qb7 vdd 0 saff_first
.endif

.tran 1n {tstop} 0 5n

.control
save v(clk_i) v(q0)
run
let last = time[length(time) - 1]
echo "last_time = $&last"
rusage totiter
.endc
.end
