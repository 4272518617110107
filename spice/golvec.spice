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
cwphp0 php0 vss 2f $ estimate: route from the core to the quantizer
cwphp1 php1 vss 2f $ estimate: route from the core to the quantizer
cwphp2 php2 vss 2f $ estimate: route from the core to the quantizer
cwphp3 php3 vss 2f $ estimate: route from the core to the quantizer
cwphp4 php4 vss 2f $ estimate: route from the core to the quantizer
cwphp5 php5 vss 2f $ estimate: route from the core to the quantizer
cwphp6 php6 vss 2f $ estimate: route from the core to the quantizer
cwphp7 php7 vss 2f $ estimate: route from the core to the quantizer
cwphp8 php8 vss 2f $ estimate: route from the core to the quantizer
cwphp9 php9 vss 2f $ estimate: route from the core to the quantizer
cwphp10 php10 vss 2f $ estimate: route from the core to the quantizer
cwphp11 php11 vss 2f $ estimate: route from the core to the quantizer
cwphp12 php12 vss 2f $ estimate: route from the core to the quantizer
cwphp13 php13 vss 2f $ estimate: route from the core to the quantizer
cwphp14 php14 vss 2f $ estimate: route from the core to the quantizer
cwphp15 php15 vss 2f $ estimate: route from the core to the quantizer
cwphpb0 phpb0 vss 2f $ estimate: route from the core to the quantizer
cwphpb1 phpb1 vss 2f $ estimate: route from the core to the quantizer
cwphpb2 phpb2 vss 2f $ estimate: route from the core to the quantizer
cwphpb3 phpb3 vss 2f $ estimate: route from the core to the quantizer
cwphpb4 phpb4 vss 2f $ estimate: route from the core to the quantizer
cwphpb5 phpb5 vss 2f $ estimate: route from the core to the quantizer
cwphpb6 phpb6 vss 2f $ estimate: route from the core to the quantizer
cwphpb7 phpb7 vss 2f $ estimate: route from the core to the quantizer
cwphpb8 phpb8 vss 2f $ estimate: route from the core to the quantizer
cwphpb9 phpb9 vss 2f $ estimate: route from the core to the quantizer
cwphpb10 phpb10 vss 2f $ estimate: route from the core to the quantizer
cwphpb11 phpb11 vss 2f $ estimate: route from the core to the quantizer
cwphpb12 phpb12 vss 2f $ estimate: route from the core to the quantizer
cwphpb13 phpb13 vss 2f $ estimate: route from the core to the quantizer
cwphpb14 phpb14 vss 2f $ estimate: route from the core to the quantizer
cwphpb15 phpb15 vss 2f $ estimate: route from the core to the quantizer
cwphn0 phn0 vss 2f $ estimate: route from the core to the quantizer
cwphn1 phn1 vss 2f $ estimate: route from the core to the quantizer
cwphn2 phn2 vss 2f $ estimate: route from the core to the quantizer
cwphn3 phn3 vss 2f $ estimate: route from the core to the quantizer
cwphn4 phn4 vss 2f $ estimate: route from the core to the quantizer
cwphn5 phn5 vss 2f $ estimate: route from the core to the quantizer
cwphn6 phn6 vss 2f $ estimate: route from the core to the quantizer
cwphn7 phn7 vss 2f $ estimate: route from the core to the quantizer
cwphn8 phn8 vss 2f $ estimate: route from the core to the quantizer
cwphn9 phn9 vss 2f $ estimate: route from the core to the quantizer
cwphn10 phn10 vss 2f $ estimate: route from the core to the quantizer
cwphn11 phn11 vss 2f $ estimate: route from the core to the quantizer
cwphn12 phn12 vss 2f $ estimate: route from the core to the quantizer
cwphn13 phn13 vss 2f $ estimate: route from the core to the quantizer
cwphn14 phn14 vss 2f $ estimate: route from the core to the quantizer
cwphn15 phn15 vss 2f $ estimate: route from the core to the quantizer
cwphnb0 phnb0 vss 2f $ estimate: route from the core to the quantizer
cwphnb1 phnb1 vss 2f $ estimate: route from the core to the quantizer
cwphnb2 phnb2 vss 2f $ estimate: route from the core to the quantizer
cwphnb3 phnb3 vss 2f $ estimate: route from the core to the quantizer
cwphnb4 phnb4 vss 2f $ estimate: route from the core to the quantizer
cwphnb5 phnb5 vss 2f $ estimate: route from the core to the quantizer
cwphnb6 phnb6 vss 2f $ estimate: route from the core to the quantizer
cwphnb7 phnb7 vss 2f $ estimate: route from the core to the quantizer
cwphnb8 phnb8 vss 2f $ estimate: route from the core to the quantizer
cwphnb9 phnb9 vss 2f $ estimate: route from the core to the quantizer
cwphnb10 phnb10 vss 2f $ estimate: route from the core to the quantizer
cwphnb11 phnb11 vss 2f $ estimate: route from the core to the quantizer
cwphnb12 phnb12 vss 2f $ estimate: route from the core to the quantizer
cwphnb13 phnb13 vss 2f $ estimate: route from the core to the quantizer
cwphnb14 phnb14 vss 2f $ estimate: route from the core to the quantizer
cwphnb15 phnb15 vss 2f $ estimate: route from the core to the quantizer
.ends golvec
