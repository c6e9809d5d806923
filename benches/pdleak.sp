Bohem power-down bench, static: the macro's own VDD current and the current at OUT in power-down
* The whole macro with its bench sources (benches/fixture.sp), PD high throughout, UP and DN held
* high (power-down must ignore them), code 16, IREF's source running (its 10 uA flows into the IREF
* pin and to VSS there; the fixture's Vidd, which reads the macro's VDD current, does not carry it).
* OUT is held by a bench source at 0.4 V, VDD/2 and VDD - 0.4 V in turn; at each, the operating
* point gives
*   pd_idd_na   the macro's own VDD current, nA
*   pd_leak_pa  |I(OUT)|, the current the three-stated output takes from the holding source, pA
* each printed once a point, with the point and the signed values as comments.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.param pt=0
.param vpt={pt == 0 ? 0.4 : (pt == 1 ? vdd / 2 : vdd - 0.4)}
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 per=1 ul=1 dl=1 b4=1 pd0=1 pd1=1
Vs out 0 {vpt}
.control
let k = 0
while k < 3
  alterparam pt = $&k
  reset
  op
  let idd = v.xfx.vidd#branch * 1e9
  let iout = vs#branch * 1e12
  let leak = abs(iout)
  let vx = v(xfx.xdut.x)
  echo "* OUT at $&v(out) V: VDD current $&idd nA; current into the pump from OUT $&iout pA; X $&vx V"
  echo "pd_idd_na = $&idd"
  echo "pd_leak_pa = $&leak"
  let k = k + 1
end
.endc
.end
