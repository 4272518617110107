.include pvg.spice
.include vcoint.spice
.include quant.spice
.include dac.spice
.include bias.spice

.subckt golvec vinp vinn vcm vref clk rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd vss

* INPUT NETWORK
xpvg vinp vinn pvgp pvgn rst vdd vss pvg

* VCO INTEGRATOR
xcore pvgp pvgn vcm ibias rst
+ php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15
+ phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14
+ phpb15
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15
+ phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14
+ phnb15
+ vdd vss vcoint

* PHASE QUANTIZER
xquant clk rst_n
+ php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15
+ phpb0 phpb1 phpb2 phpb3 phpb4 phpb5 phpb6 phpb7 phpb8 phpb9 phpb10 phpb11 phpb12 phpb13 phpb14
+ phpb15
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15
+ phnb0 phnb1 phnb2 phnb3 phnb4 phnb5 phnb6 phnb7 phnb8 phnb9 phnb10 phnb11 phnb12 phnb13 phnb14
+ phnb15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rst vdd vss quant

* FEEDBACK DAC
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pvgp pvgn vbp vbpc vbn vbnc vdd vss dac

* BIAS
xbias vref vbp vbpc vbn vbnc ibias vdd vss bias

* ESTIMATED WIRE LOADS
cwpvgp pvgp vss 30f   $ estimate: PVG net from the input network to gm and 16 DAC units
cwpvgn pvgn vss 30f   $ estimate: as pvgp
cwrst rst vss 15f     $ estimate: reset net to the PVG switch and both rings
cwibias ibias vss 10f $ estimate: bias line to the core
cwvcm vcm vss 10f     $ estimate: common-mode pin to the transconductor replica
.ends golvec
