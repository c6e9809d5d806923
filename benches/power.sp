Bohem power bench: VDD power over one 100 ns period holding one coincident event, in each range
* The whole macro at mid-rail, code 16, the reference current (drawn from VDD by the bench source)
* included; UP and DN coincident, 1 ns wide, at 200 ns. bohem.post power averages VDD's current over
* 150 ns to 250 ns. The UP/DN drivers and the static trim levels are the phase detector's and the
* pins' own sources, not VDD. Two runs: range 1 (power.dat, supply_uw) and range 2 (RANGE high,
* power_r2.dat, supply_r2_uw).
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.include benches/loopfilter.sp
.param v0={vdd/2} rg=0
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=199.95n wup=0.9n tdn=199.95n wdn=0.9n per=1 b4=1
+ rg={rg}
Vm out lf 0
Xlf lf 0 loopfilter
.ic v(lf)={v0} v(xlf.n2)={v0} v(xlf.n3)={v0}
.save vdd#branch v(vdd)
* gmin stepping fails at each of these operating points before source stepping finds them
* (docs/failures.md F20): skipped, the same solution
.options gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 0.05n 260n 0 0.1n
wrdata power.dat vdd#branch v(vdd)
alterparam rg=1
reset
tran 0.05n 260n 0 0.1n
wrdata power_r2.dat vdd#branch v(vdd)
.endc
.end
