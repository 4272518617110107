Golvec whole loop, -FS to +FS step
.include spice/golvec.spice
.include benches/channel.inc

* INPUT
* step 0.25 clock into the window, 16 clocks after the release, 10 ns edges
.param tstep = {(hold + 17.75)*tclk}
.csparam t_step = {tstep}
vinp inp 0 pwl(0 0.5 {tstep} 0.5 {tstep + 10n} 0.7)
vinn inn 0 pwl(0 0.7 {tstep} 0.7 {tstep + 10n} 0.5)

.tran 1n {(hold + 42)*tclk} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
meas tran vdd_top find v(vdd) at=2u
let code = (v(d0)+v(d1)+v(d2)+v(d3)+v(d4)+v(d5)+v(d6)+v(d7)+v(d8)+v(d9)+v(d10)+v(d11)+v(d12)+v(d13)+v(d14)+v(d15))/vdd_top
wrdata trace.txt v(clk) v(xdut.rst) code v(vinp) v(vinn) v(xdut.pvgp) v(xdut.pvgn)
* meas cannot take v(a,b) of saved node vectors, so the difference is a vector of its own
let pvg_diff = v(xdut.pvgp) - v(xdut.pvgn)
meas tran pvg_high max pvg_diff from=$&t_step
meas tran pvg_low min pvg_diff from=$&t_step
let pvg_swing_mv = 1e3*max(abs(pvg_high), abs(pvg_low))
echo "pvg_swing_mv = $&pvg_swing_mv"
* rusage elapsed prints nothing in ngspice 45; rusage all prints the elapsed and
* transient analysis times, the iterations and the time points
rusage all
.endc
.end
