.include dacunit.spice

.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pvgp pvgn vbp vbpc vbn vbnc vdd vss

* UNITS
* Every unit is its own instance so each one draws its own mismatch.
xu0 d0 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu1 d1 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu2 d2 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu3 d3 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu4 d4 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu5 d5 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu6 d6 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu7 d7 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu8 d8 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu9 d9 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu10 d10 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu11 d11 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu12 d12 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu13 d13 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu14 d14 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
xu15 d15 pvgp pvgn vbp vbpc vbn vbnc vdd vss dacunit
.ends dac
