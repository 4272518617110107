Golvec whole loop, DC input
.include spice/golvec.spice
.include benches/channel.inc

* INPUT
vinp inp 0 {0.6 + 0.1*vin_fs}
vinn inn 0 {0.6 - 0.1*vin_fs}

.csparam t_window_end = {(hold + 81.5)*tclk}
.tran 1n {(hold + 82)*tclk} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
meas tran vdd_top find v(vdd) at=2u
let code = (v(d0)+v(d1)+v(d2)+v(d3)+v(d4)+v(d5)+v(d6)+v(d7)+v(d8)+v(d9)+v(d10)+v(d11)+v(d12)+v(d13)+v(d14)+v(d15))/vdd_top
wrdata trace.txt v(clk) v(xdut.rst) code v(vinp) v(vinn) v(xdut.pvgp) v(xdut.pvgn)
* supply power over the measured 64 clocks
meas tran ivdd avg i(vdd) from=$&t_window to=$&t_window_end
meas tran vdd_level avg v(vdd) from=$&t_window to=$&t_window_end
let power_uw = -ivdd*vdd_level*1e6
echo "power_uw = $&power_uw"
* rusage elapsed prints nothing in ngspice 45; rusage all prints the elapsed and
* transient analysis times, the iterations and the time points
rusage all
.endc
.end
