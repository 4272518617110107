* SIMULATOR TOLERANCES
* At ngspice's default reltol and vntol, the guard's detector and catch latches flipped within
* one time step of about 1 ns while their inputs stood far from any threshold, and the guard
* forced in lock. With these the same run keeps every latch where its inputs put it.
.option reltol=1e-4 vntol=1e-5

* SUPPLY AND REFERENCE
* Both ramp up in 1 us with the reset held, because the operating point of the whole
* channel with its latches and held rings does not converge reliably.
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_source 0 pwl(0 0 1u 0.32)
rref vref_source vref 10k
crefpin vref 0 1p          $ estimate: reference pin and its wire

* INPUT COMMON MODE, for the transconductor replica
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 10k

* CLOCK, 2.56 MHz from a 1 kohm driver
.param tclk = 390.625n
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_source clk 1k

* RESET
* rst_n rises on the falling clock edge after hold clocks, and the synchronizer releases the core
* 1.5 clocks later. The bias settles within 1 % by 6.5 us after the end of the 1 us supply ramp at
* ss_cold, the slowest corner (startup bench), so 28 held clocks put rst_n at 10.9 us, 3.5 us
* after the slowest settling, and the core is released at 11.5 us.
.param hold = 28
vrst rst_source 0 pwl(0 0 {hold*tclk} 0 {hold*tclk + 100p} {vdd})
rrst rst_source rst_n 1k

* WINDOW TIMES
* t_window opens the 64 measured clocks after the 16 settling clocks, counted from the clock
* edge that releases the core.
.csparam t_window = {(hold + 17.5)*tclk}

* ELECTRODES, 100 ohm each
rsp inp vinp 100
rsn inn vinn 100

xdut vinp vinn vcm vref clk rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd 0 golvec

* DECIMATOR INPUTS, stand-in for one gate input each
cd0 d0 0 3f
cd1 d1 0 3f
cd2 d2 0 3f
cd3 d3 0 3f
cd4 d4 0 3f
cd5 d5 0 3f
cd6 d6 0 3f
cd7 d7 0 3f
cd8 d8 0 3f
cd9 d9 0 3f
cd10 d10 0 3f
cd11 d11 0 3f
cd12 d12 0 3f
cd13 d13 0 3f
cd14 d14 0 3f
cd15 d15 0 3f

.save v(clk) v(xdut.rst) v(vinp) v(vinn) v(xdut.pvgp) v(xdut.pvgn) v(vdd) i(vdd)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
