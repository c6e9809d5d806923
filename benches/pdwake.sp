Bohem power-down bench, transient: the charge into OUT at each PD edge, and the wake-up
* The whole macro with its bench sources (benches/fixture.sp), code 16; OUT held at VDD/2 by a bench
* source, whose current is the current the pump puts into OUT. PD changes at 1 us (100 ps edge,
* through 1 kOhm). Four runs:
*   pd_rise  UP and DN low, PD rises at 1 us; to 5 us
*   pd_fall  UP and DN low, PD falls at 1 us; to 15 us
*   wake_up  UP held high (ignored while PD is high), PD falls at 1 us; to 15 us
*   wake_dn  DN held high, PD falls at 1 us; to 15 us
* bohem.post pdwake prints pd_kick_fc, |charge into OUT| from 1 us to the end of each of pd_rise and
* pd_fall, and pd_wake_us, the time from PD falling until the OUT current stays within 1% of its
* settled value (the mean over the run's last 1 us), for wake_up and wake_dn.
* Timing (the same numbers as bohem/post.py, held equal by tests/test_pd.py): PD's edge at 1 us;
* pd_rise stops at 5 us, the other runs at 15 us.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.param run=0
.param ul={run == 2 ? 1 : 0} dl={run == 3 ? 1 : 0}
.param pd0={run == 0 ? 0 : 1} pd1={run == 0 ? 1 : 0}
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 per=1 ul={ul} dl={dl} b4=1 pd0={pd0} pd1={pd1}
+ tpd=1u
Vs out 0 {vdd/2}
.save vs#branch
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 5u 0 5n
wrdata pdwake_pd_rise.dat vs#branch
alterparam run=1
reset
tran 0.5n 15u 0 5n
wrdata pdwake_pd_fall.dat vs#branch
alterparam run=2
reset
tran 0.5n 15u 0 5n
wrdata pdwake_wake_up.dat vs#branch
alterparam run=3
reset
tran 0.5n 15u 0 5n
wrdata pdwake_wake_dn.dat vs#branch
.endc
.end
