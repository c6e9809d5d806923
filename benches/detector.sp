Bohem detector bench: the anti-windup detectors' levels, swept slowly through both
* The macro with its bench sources (benches/fixture.sp), code 16, UP and DN low (both mirrors on X,
* which the follower holds at V(OUT)). OUT is driven by a bench source through 100 Ohm at 70 mV/us:
* from VDD - 0.45 V up to VDD - 0.1 V and back (the Up detector, output wu, high in windup), then
* from 0.45 V down to 0.1 V and back (the Down detector, output wd, high in windup). bohem.post
* detector prints each level as its distance from its rail: det_up_in_v (wu rises, OUT going up),
* det_up_out_v (wu falls, OUT coming back), det_dn_in_v and det_dn_out_v (wd); det_clear_mv, how far
* the level nearest the window stays outside the reach of the window bench's edge pulses
* (0.4 V - 33 mV from a rail); and det_up_changes and det_dn_changes, the number of changes of
* state on each leg beyond the one expected (a detector that chatters while OUT passes its level).
* Timing (the same numbers as bohem/post.py, held equal by tests/test_detector.py):
*   Up legs 1 to 6 us and 6 to 11 us; Down legs 12 to 17 us and 17 to 22 us; stop 22 us.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 per=1 ul=0 dl=0 b4=1
Rs out src 100
Vs src 0 PWL(0 {vdd - 0.45} 1u {vdd - 0.45} 6u {vdd - 0.1} 11u {vdd - 0.45} 11.5u 0.45 12u 0.45
+ 17u 0.1 22u 0.45)
.save v(out) v(xfx.xdut.xbias.wu) v(xfx.xdut.xbias.wd)
.control
set wr_singlescale
set wr_vecnames
tran 1n 22u 0 4n
wrdata detector.dat v(out) v(xfx.xdut.xbias.wu) v(xfx.xdut.xbias.wd)
.endc
.end
