Bohem start-up bench: VDD ramp, then UP and DN pulses until each stays within 2% of its final current
* VDD ramps from 0 at 10 ns to its value at 1.01 us (90% at 0.91 us); the reference current follows
* it (benches/fixture.sp). The loop filter starts at VDD/2. From 1.2 us, an UP pulse every 400 ns and
* a DN pulse 200 ns after each, 50 ns wide, 29 of each, to 12.8 us. bohem.post startup averages each
* pulse's current from 20 ns after its edge to 1 ns before its end, finds the first pulse from which
* every pulse stays within 2% of the last one (for Up and for Down), and prints settle_us, the later
* of the two, from VDD's 90% point. It also prints final_err_pct, the larger of |Iup/20 uA - 1| and
* |Idn/20 uA - 1| on the last pulses, and fails unless OUT is inside the window there.
* Timing (the same numbers as bohem/post.py, held equal by tests/test_bench.py). Time steps of at
* most 2 ns (ngspice's error control shortens them at the edges): settle_us the same and
* final_err_pct within 0.003% of steps of at most 0.5 ns, at a third of the time (tt; F28).
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.include benches/loopfilter.sp
.param v0={vdd/2}
Vdd vdd 0 PWL(0 0 10n 0 1.01u {vdd})
Xfx vdd out pump_fixture vnom={vdd} tup=1.19995u wup=49.9n tdn=1.39995u wdn=49.9n per=400n b4=1
Vm out lf 0
Xlf lf 0 loopfilter
.ic v(lf)={v0} v(xlf.n2)={v0} v(xlf.n3)={v0}
.save vm#branch v(out)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 12.8u 0 2n
wrdata startup.dat vm#branch v(out)
.endc
.end
