Golvec whole loop, 1.5 FS overload and recovery at 0.5 FS
.include spice/golvec.spice
.include benches/channel.inc

* INPUT
* 0.5 FS from the start, 1.5 FS from the eighth clock after the release for 32 clocks
vinp inp 0 pwl(0 0.65 9.1797e-06 0.65 9.1897e-06 0.75 2.16797e-05 0.75 2.16897e-05 0.65)
vinn inn 0 pwl(0 0.55 9.1797e-06 0.55 9.1897e-06 0.45 2.16797e-05 0.45 2.16897e-05 0.55)

.tran 1n {112*tclk} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
meas tran vdd_top find v(vdd) at=2u
let code = (v(d0)+v(d1)+v(d2)+v(d3)+v(d4)+v(d5)+v(d6)+v(d7)+v(d8)+v(d9)+v(d10)+v(d11)+v(d12)+v(d13)+v(d14)+v(d15))/vdd_top
wrdata trace.txt v(clk) v(xdut.rst) code v(vinp) v(vinn) v(xdut.pvgp) v(xdut.pvgn)
* meas cannot take v(a,b) of saved node vectors, so the difference is a vector of its own
let pvg_diff = v(xdut.pvgp) - v(xdut.pvgn)
meas tran pvg_high max pvg_diff from=9.1797e-06 to=4.375e-05
meas tran pvg_low min pvg_diff from=9.1797e-06 to=4.375e-05
let pvg_peak_mv = 1e3*max(abs(pvg_high), abs(pvg_low))
echo "pvg_peak_mv = $&pvg_peak_mv"
* rusage elapsed prints nothing in ngspice 45; rusage all prints the elapsed and
* transient analysis times, the iterations and the time points
rusage all
.endc
.end
