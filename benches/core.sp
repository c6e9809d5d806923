Bohem core bench: Up and Down output currents of cp_core alone at OUT = VDD/2
* cp_core fed by bench sources that stand for its neighbours in the macro:
*   IIN_UP: a 10 uA sink (cp_trim at code 16), IIN_DN: a 10 uA source (cp_bias), each an ideal
*           current with 50 MOhm and 0.5 pF across it for the real source's output impedance;
*   VCASP, VCASN: voltage sources at cp_bias's operating point, IBS_N (sunk) and IBS_P (sourced):
*           the level-shifter currents that cp_bias's servos set; all four per corner, from the
*           whole macro at that corner with UP high and OUT at VDD/2 (the corner's params in
*           signoff/cp_core.toml);
*   OUT held at VDD/2 by a source that reads the output current, X at the same level (cp_follower).
* Run 1: UP high, DN low (PU steered to OUT, PN to X): Iup. Run 2: UP low, DN high: Idn.
* Each current is the mean over the last 2 us of a 20 us run that starts from the bench's
* operating point (the mirrors' loops settle within a few us).
* Prints iup_ua, idn_ua and icp_err_pct, the larger of |Iup/20 uA - 1| and |Idn/20 uA - 1| in %.
.param uph=1 dnh=0
Vdd vdd 0 {vdd}
Iiu iin_up 0 10u
Riu iin_up 0 50meg
Ciu iin_up 0 0.5p
Iid vdd iin_dn 10u
Rid vdd iin_dn 50meg
Cid vdd iin_dn 0.5p
Vcp vcasp 0 {vcasp}
Vcn vcasn 0 {vcasn}
Ibn ibs_n 0 {ibsn}
Ibp vdd ibs_p {ibsp}
Vup up 0 {vdd*uph}
Vdn dn 0 {vdd*dnh}
Vo out 0 {vdd/2}
Vx x 0 {vdd/2}
Xc vdd 0 iin_up iin_dn vcasp vcasn ibs_n ibs_p up dn out x cp_core
.save i(vo)
.control
set num_threads=1
tran 10n 20u
meas tran iup avg i(vo) from=18u to=20u
set iupv = $&iup
alterparam uph=0
alterparam dnh=1
reset
tran 10n 20u
meas tran idn avg i(vo) from=18u to=20u
let iup_ua = $iupv*1e6
let idn_ua = -idn*1e6
let eu = abs(iup_ua/20 - 1)*100
let ed = abs(idn_ua/20 - 1)*100
let icp_err_pct = eu
if ed > eu
  let icp_err_pct = ed
end
print iup_ua idn_ua icp_err_pct
.endc
.end
