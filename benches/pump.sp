Bohem pump bench: Iup and Idn at mid-rail, code 16, from an UP-only and a DN-only 50 ns pulse
* The macro with its bench sources (benches/fixture.sp) drives the loop filter through Vm, which
* reads the current. OUT starts at the filter's initial charge v0: du (bohem.bench.interval_shift,
* the mean rise of V(OUT) over the averaging interval of a 20 uA pulse) below mid-rail for the UP
* pulse and as far above for the DN pulse, so that each interval is centred on VDD/2. Each run
* idles until the pulse (both mirrors steered to X), then one pulse; bohem.post pump averages the
* current from 20 ns after the edge to 1 ns before its end and prints the figures.
* Timing (the same numbers as bohem/bench.py, held equal by tests/test_bench.py):
*   t_edge = 200 ns (50% of the rising edge at the source), width = 50 ns at 50%, 100 ps edges.
* The operating point skips gmin stepping, which fails in these states before source stepping
* finds the point (as in bohem/bench.py).
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.include benches/loopfilter.sp
.param du=0.0325612 sup=1
.param v0={vdd/2 - du*sup}
.param tup={sup > 0 ? 199.95n : 1} tdn={sup > 0 ? 1 : 199.95n}
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup={tup} tdn={tdn} wup=49.9n wdn=49.9n per=1 b4=1
Vm out lf 0
Xlf lf 0 loopfilter
.ic v(lf)={v0} v(xlf.n2)={v0} v(xlf.n3)={v0}
.save vm#branch v(out) v(xfx.xdut.x)
.options gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 0.05n 255n 0 0.1n
wrdata pump_up.dat vm#branch v(out) v(xfx.xdut.x)
alterparam sup=-1
reset
tran 0.05n 255n 0 0.1n
wrdata pump_dn.dat vm#branch v(out) v(xfx.xdut.x)
.endc
.end
