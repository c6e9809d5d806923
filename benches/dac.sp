Bohem trim DAC bench: Iup against the trim code, 0 to 31, at mid-rail
* The whole macro with UP held high and DN low (static levels, no pulse in the run), OUT held at
* VDD/2 by a bench source; for each code the operating point gives the Up mirror's output current
* (the DAC's current times K = 2). A DC point with static switches: it judges the code's effect on
* Iup only (monotonic, step, code 16), not matching, which the pulse benches measure.
* bohem.post dac prints dac_monotonic (1 when Iup rises at every code), dac_lsb_pct (the mean step,
* percent of Iup at code 16), dac_dnl_lsb (the largest |step / mean step - 1|) and dac_i16_ua.
.include cells/cp_core.sp
.include cells/cp_top.sp
.include benches/fixture.sp
.param b0=0 b1=0 b2=0 b3=0 b4=1
Vdd vdd 0 {vdd}
Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 ul=1 dl=0 per=1 b0={b0} b1={b1} b2={b2} b3={b3}
+ b4={b4}
Vhold out 0 {vdd/2}
* No gmin stepping: at every code it failed and source stepping found the point (tt, extracted
* core), so it cost two thirds of the run; source stepping stays the fallback.
.option gminsteps=0
.control
echo "code iup" > dac.txt
let k = 0
while k < 32
  let bb0 = k - 2 * floor(k / 2)
  let bb1 = floor(k / 2) - 2 * floor(k / 4)
  let bb2 = floor(k / 4) - 2 * floor(k / 8)
  let bb3 = floor(k / 8) - 2 * floor(k / 16)
  let bb4 = floor(k / 16)
  alterparam b0 = $&bb0
  alterparam b1 = $&bb1
  alterparam b2 = $&bb2
  alterparam b3 = $&bb3
  alterparam b4 = $&bb4
  reset
  op
  let ival = i(vhold)
  echo "$&k $&ival" >> dac.txt
  let k = k + 1
end
.endc
.end
