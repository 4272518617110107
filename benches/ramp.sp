Golvec whole loop, ramp from -0.8 FS to +0.8 FS
.include spice/golvec.spice
.include benches/channel.inc

* INPUT
* 16 clocks at -0.8 FS after the release, then 128 clocks of ramp
.param tramp = {(hold + 17.5)*tclk}
vinp inp 0 pwl(0 0.52 {tramp} 0.52 {tramp + 128*tclk} 0.68)
vinn inn 0 pwl(0 0.68 {tramp} 0.68 {tramp + 128*tclk} 0.52)

.tran 1n {(hold + 146)*tclk} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
meas tran vdd_top find v(vdd) at=2u
let code = (v(d0)+v(d1)+v(d2)+v(d3)+v(d4)+v(d5)+v(d6)+v(d7)+v(d8)+v(d9)+v(d10)+v(d11)+v(d12)+v(d13)+v(d14)+v(d15))/vdd_top
wrdata trace.txt v(clk) v(xdut.rst) code v(vinp) v(vinn) v(xdut.pvgp) v(xdut.pvgn)
* rusage elapsed prints nothing in ngspice 45; rusage all prints the elapsed and
* transient analysis times, the iterations and the time points
rusage all
.endc
.end
