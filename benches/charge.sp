Bohem charge bench: net charge per event with coincident 1 ns UP and DN pulses
* Four events 100 ns apart, the first at 200 ns; UP and DN are 1 ns wide at 50% (0.9 ns flat, 100 ps
* edges) and coincident at the source. bohem.post charge integrates the OUT current over the four
* whole periods from 150 ns to 550 ns and divides by four: the net charge per event, leakage between
* events included. OUT = 0.4 V, VDD/2 and VDD - 0.4 V (runs c0, c1, c2). Then, as project figures,
* staggered events at mid-rail as a phase detector makes them: the leading input rises dt earlier and
* both fall together (dt = 1 ns and 5 ns, UP leading, runs s1, s5; DN leading, runs r1, r5); their
* charge beyond Icp * dt is printed.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.include benches/loopfilter.sp
.param pt=1 dtu=0 dtd=0
.param v0={pt < 0.5 ? 0.4 : (pt < 1.5 ? vdd/2 : vdd - 0.4)}
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup={199.95n - dtu} wup={0.9n + dtu} tdn={199.95n - dtd}
+ wdn={0.9n + dtd} per=100n b4=1
Vm out lf 0
Xlf lf 0 loopfilter
.ic v(lf)={v0} v(xlf.n2)={v0} v(xlf.n3)={v0}
.save vm#branch v(out) v(xfx.xdut.x)
* gmin stepping fails at each of these operating points before source stepping finds them
* (docs/failures.md F20): skipped, the same solution
.options gminsteps=0
.control
set wr_singlescale
set wr_vecnames
alterparam pt=0
reset
tran 0.05n 560n 0 0.1n
wrdata charge_c0.dat vm#branch v(out) v(xfx.xdut.x)
alterparam pt=1
reset
tran 0.05n 560n 0 0.1n
wrdata charge_c1.dat vm#branch v(out) v(xfx.xdut.x)
alterparam pt=2
reset
tran 0.05n 560n 0 0.1n
wrdata charge_c2.dat vm#branch v(out) v(xfx.xdut.x)
alterparam pt=1
alterparam dtu=1n
reset
tran 0.05n 560n 0 0.1n
wrdata charge_s1.dat vm#branch v(out) v(xfx.xdut.x)
alterparam dtu=5n
reset
tran 0.05n 560n 0 0.1n
wrdata charge_s5.dat vm#branch v(out) v(xfx.xdut.x)
alterparam dtu=0
alterparam dtd=1n
reset
tran 0.05n 560n 0 0.1n
wrdata charge_r1.dat vm#branch v(out) v(xfx.xdut.x)
alterparam dtd=5n
reset
tran 0.05n 560n 0 0.1n
wrdata charge_r5.dat vm#branch v(out) v(xfx.xdut.x)
.endc
.end
