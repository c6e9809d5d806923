* pump_fixture: the sources around the Bohem macro that every bench shares (bench only, not IP).
*   IREF: an ideal 10 uA from VDD with 50 MOhm and 0.5 pF across it; it follows VDD up a ramp
*         (10 uA once VDD has reached its final value vnom), so a supply ramp starts it as a real
*         reference would.
*   UP, DN: pulses of amplitude vdd with 100 ps edges through 500 Ohm (the phase detector's drive);
*         tup/tdn: first 50% point less 50 ps, wup/wdn: flat top (50% width = flat top + 100 ps),
*         per: period (one pulse when per exceeds the run); ul/dl: the level between pulses
*         (0 or 1, times vnom), so that a static high is ul = 1 with no pulse in the run.
*   TRIM0..TRIM4: static levels b0..b4 (0 or 1) times V(VDD), each through 1 kOhm.
*   PD: level pd0 (0 or 1, times V(VDD)) until tpd, then pd1, in a 100 ps ramp, through 1 kOhm
*       (default low throughout). RANGE: likewise rg until trg, then rg1 (trg defaults to 1 s,
*       past every run: a static rg).
* The DUT is xdut (cp_top); its OUT pin is the port OUT. Vidd (0 V) carries the macro's own VDD
* current, which the IREF source above does not pass through.
.subckt pump_fixture VDD OUT params: vnom=1.8 tup=1 wup=49.9n tdn=1 wdn=49.9n per=1 b0=0 b1=0 b2=0
+ b3=0 b4=1 ul=0 dl=0 pd0=0 pd1=0 tpd=1 rg=0 rg1=0 trg=1
Bref VDD iref_pin I = 10u*min(1, max(0, V(VDD)/vnom))
Rref VDD iref_pin 50meg
Cref VDD iref_pin 0.5p
Vupd upd 0 PULSE({ul*vnom} {vnom} {tup} 100p 100p {wup} {per})
Rup upd up_pin 500
Vdnd dnd 0 PULSE({dl*vnom} {vnom} {tdn} 100p 100p {wdn} {per})
Rdn dnd dn_pin 500
Et0 t0s 0 VDD 0 {b0}
Rt0 t0s t0_pin 1k
Et1 t1s 0 VDD 0 {b1}
Rt1 t1s t1_pin 1k
Et2 t2s 0 VDD 0 {b2}
Rt2 t2s t2_pin 1k
Et3 t3s 0 VDD 0 {b3}
Rt3 t3s t3_pin 1k
Et4 t4s 0 VDD 0 {b4}
Rt4 t4s t4_pin 1k
Bpd pds 0 V = V(VDD) * ({pd0} + ({pd1} - {pd0}) * min(1, max(0, (time - {tpd}) / 100p)))
Rpd pds pd_pin 1k
Brg rgs 0 V = V(VDD) * ({rg} + ({rg1} - {rg}) * min(1, max(0, (time - {trg}) / 100p)))
Rrg rgs rg_pin 1k
Vidd VDD vdd_dut 0
xdut vdd_dut 0 iref_pin up_pin dn_pin t0_pin t1_pin t2_pin t3_pin t4_pin pd_pin rg_pin OUT cp_top
.ends pump_fixture
