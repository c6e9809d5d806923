Bohem range bench: the range-1 currents after RANGE falls, and the charge into OUT at each RANGE edge
* The whole macro with its bench sources (benches/fixture.sp), code 16; OUT held at VDD/2 by a bench
* source, whose current is the current the pump puts into OUT. RANGE changes at 1 us (100 ps edge,
* through 1 kOhm). Four runs, each to 4 us:
*   settle_up  UP held high, RANGE falls at 1 us (80 uA to 20 uA)
*   settle_dn  DN held high, RANGE falls at 1 us
*   kick_fall  UP and DN low, RANGE falls at 1 us
*   kick_rise  UP and DN low, RANGE rises at 1 us
* bohem.post range prints range_settle_us, the time from RANGE falling until the OUT current stays
* within 1% of its settled value (the mean over the run's last 0.5 us), for settle_up and
* settle_dn, and range_kick_fc, |charge into OUT| from 1 us to the end, for kick_fall and kick_rise.
* Timing (the same numbers as bohem/post.py, held equal by tests/test_range.py): RANGE's edge at
* 1 us; every run stops at 4 us.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.param run=0
.param ul={run == 0 ? 1 : 0} dl={run == 1 ? 1 : 0}
.param rg0={run == 3 ? 0 : 1} rg1={run == 3 ? 1 : 0}
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 per=1 ul={ul} dl={dl} b4=1 rg={rg0} rg1={rg1}
+ trg=1u
Vs out 0 {vdd/2}
.save vs#branch
* gmin stepping fails at each of these operating points before source stepping finds them
* (docs/failures.md F20): skipped, the same solution
.options gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 4u 0 2n
wrdata range_settle_up.dat vs#branch
alterparam run=1
reset
tran 0.5n 4u 0 2n
wrdata range_settle_dn.dat vs#branch
alterparam run=2
reset
tran 0.5n 4u 0 2n
wrdata range_kick_fall.dat vs#branch
alterparam run=3
reset
tran 0.5n 4u 0 2n
wrdata range_kick_rise.dat vs#branch
.endc
.end
