Bohem follower bench: X - OUT swept across the whole window in the three steering states
* The whole macro with OUT held by a bench source swept from 0.4 V to VDD - 0.4 V in 21 steps (DC,
* 41 to 59 mV apart, finer than the 0.2 V dead band a strong-inversion pair would leave; each point
* takes seconds, since the anti-windup detectors in cp_bias sit on OUT), in each steering state:
* idle (both mirrors into X, no net load on X), UP high (the Down mirror sinks 20 uA from X) and
* DN high (the Up mirror sources 20 uA into X). A dead band between the follower's complementary
* input pairs (slow and cold) would show as X leaving OUT somewhere inside the window; the loop
* bench looks at four points only. Prints fol_track_mv, the largest |X - OUT| over the sweep, once
* per state, and as comments the signed extremes.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.param ul=0 dl=0
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 ul={ul} dl={dl} per=1 b4=1
* OUT = 0.4 V + frac * (VDD - 0.8 V), frac swept from 0 to 1, made of an independent source and a
* linear controlled one, so that ngspice's source stepping scales OUT with VDD. A B source is not
* scaled there (only in a transient's operating point): it held OUT at 0.4 V and more while VDD was
* stepped up from 0, above VDD for much of the way
Vfrac frac 0 0
Vlo lo 0 0.4
Ehold out lo frac 0 {vdd - 0.8}
.control
let st = 0
while st < 3
  if st = 0
    alterparam ul = 0
    alterparam dl = 0
  end
  if st = 1
    alterparam ul = 1
    alterparam dl = 0
  end
  if st = 2
    alterparam ul = 0
    alterparam dl = 1
  end
  reset
  dc vfrac 0 1 0.05
  let e = v(xfx.xdut.x) - v(out)
  let emax = vecmax(e) * 1000
  let emin = vecmin(e) * 1000
  let eabs = vecmax(abs(e)) * 1000
  echo "* state $&st: X - OUT from $&emin to $&emax mV over the window"
  echo "fol_track_mv = $&eabs"
  destroy all
  let st = st + 1
end
.endc
.end
