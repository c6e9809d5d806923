Bohem recovery bench: each mirror switched onto OUT while OUT sits at its rail, then OUT returned
* The macro with its bench sources (benches/fixture.sp), code 16. One mirror's switch is held on
* (Up: UP high, DN low; Down: DN high, UP low). OUT is driven by a bench voltage source through
* 100 Ohm: at the rail side (VDD - 0.05 V for Up, 0.05 V for Down) for 5 us, so that the mirror's
* local loop winds up, then back to VDD/2 either in 10 ns (fast) or at 1 V/us (slow), and held there
* to the end of the run. The source's current is the mirror's output current. Four runs: up_fast,
* up_slow, dn_fast, dn_slow. bohem.post recovery prints, a line a run, the peak output current
* after the return against 20 uA (peak_ratio; read from 20 ns after the return starts, past the
* fast return's edge, which drives OUT's own capacitance at 85 V/us) and the time from OUT crossing
* back into the window (VDD - 0.4 V for Up, 0.4 V for Down) to the moment from which the current
* stays within 2% of its settled value, the mean over the last 0.5 us of the run (settle_us).
* A fifth run, up_park, shows that the Up holds do not chatter with OUT parked near the Up
* detector's level (VDD - 0.24 V at tt, where a switched level in the wrong sense chattered, review
* C7): the same start at VDD - 0.05 V, then OUT moved in 10 ns to VDD - 0.23 V and held there;
* bohem.post recovery counts the detector's output wu changing state from 1 us after the move
* (park_toggles) and prints the peak-to-peak of the Up current there against its mean (park_pp_pct).
* Timing (the same numbers as bohem/post.py, held equal by tests/test_recovery.py):
*   return starts at 5 us; fast return 10 ns; slow return (VDD/2 - 0.05 V) / (1 V/us); stop 10 us;
*   the peak from 20 ns after the return starts; the settled value over the last 0.5 us; the park
*   level VDD - 0.23 V, read from 1 us after the move.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.param sup=1 slow=0 tret=5u park=0
.param tfall={slow > 0 ? (vdd/2 - 0.05) * 1u : 10n}
.param vhold={sup > 0 ? vdd - 0.05 : 0.05}
.param vend={park > 0 ? vdd - 0.23 : vdd/2}
.param ul={sup > 0 ? 1 : 0} dl={sup > 0 ? 0 : 1}
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 per=1 ul={ul} dl={dl} b4=1
Rs out src 100
Vs src 0 PWL(0 {vhold} {tret} {vhold} {tret + tfall} {vend} 10u {vend})
.save vs#branch v(out) v(xfx.xdut.xbias.wu)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 10u 0 2n
wrdata recovery_up_fast.dat vs#branch v(out)
alterparam slow=1
reset
tran 0.5n 10u 0 2n
wrdata recovery_up_slow.dat vs#branch v(out)
alterparam sup=-1
alterparam slow=0
reset
tran 0.5n 10u 0 2n
wrdata recovery_dn_fast.dat vs#branch v(out)
alterparam slow=1
reset
tran 0.5n 10u 0 2n
wrdata recovery_dn_slow.dat vs#branch v(out)
alterparam sup=1
alterparam slow=0
alterparam park=1
reset
tran 0.5n 10u 0 2n
wrdata recovery_up_park.dat vs#branch v(out) v(xfx.xdut.xbias.wu)
.endc
.end
