* cp_mirror_up: enhanced high-swing super-Wilson current mirror, Up side (pfet_01v8_lvt).
* Sources Icp = 20 uA into OUT (PU) for 10 uA sunk out of IIN (K = 2).
* Ports:
*   VDD, VSS  supply (1.62 to 1.98 V), ground
*   IIN   in   10 uA (trim code 16) sunk out of it by cp_trim IOUT; this net is node A, the
*              gate of the output device XM3, ~1.06 V at tt/27 C/1.8 V (VDD - 0.74 V)
*   VCAS  in   gate of the cascode M1, from cp_bias VCASP (~0.975 V at tt), no DC current
*   IBS   in   the servo-set shifter current sunk out of it by cp_bias IBS_N (cp_bias also senses c here): the level shifter's standing current,
*              it does not pass through M4; pin ~VDD - 0.56 V at tt
*   OUT   out  PU, sources 20 uA; DC compliance up to ~VDD - 0.22 V at tt (window edge PU ~VDD - 0.39 V)
* Internal nets: b (M2 drain / M1 source), c (M2 and M4 gates), d (M4 drain / M3 source,
* ~VDD - 0.18 V).
* Loop: more current sunk from IIN than M2 gives pulls node A down, XM3 conducts more, node d
* and (through the shifter) node c fall until M2 carries IIN; M4 = 2 x M2 carries 2 x IIN.
* Currents from the rails: 20 uA at OUT, 10 uA at IIN, the servo-set IBS (op with cp_bias at VDD/2,
* schematic: 4.9 uA at tt, 9.9 at slow_cold, 4.0 at slow_hot, 1.7 at fast_hot; 18.9 at sf, 17.6 at
* ss/-20 C/1.62 V passives low, 13.1 at ss/-20 C/1.98 V, 1.0 and 0.57 at ff/85 C 1.62 V and 1.98 V
* passives high, 0.14 at fs); nothing else.
* Level shift: node c sits VSG(M4) - VSD(M4) under d, 0.17 to 0.58 V over the corners, and the
* shifter makes it as VGS(XMLS) + IBS x R(XRS). At fs (fast pfet, slow nfet) that drop is 0.25 V,
* under what the nfet_01v8_lvt follower needs at any usable current (VGS 0.28 V at 0.3 uA, w=400),
* so the shifter there runs at 0.14 uA, the node-c pole falls under the loop's unity gain and pm_up
* is 44 deg (loop bench at fs, extracted core): the series resistor narrows the top of the range only.
* Simulated: drawn in cp_core (layout/cp_core.py) and extracted; in the whole macro, the project
* benches loop, window, pump, startup, charge, dac at the four sign-off corners and power at tt, and
* loop and window at the six crossings, on the extracted core, with M3 at w=300; with M3 at w=100
* (signoff sim, commit d4b7945, extracted core): window (and at tt on a copy with C1 at 200 pF),
* recovery, charge and loop at the four sign-off corners, pump at tt and slow_hot, startup and dac
* at slow_cold, power at tt, follower at fast_hot; op with cp_bias on the schematic.
* Not simulated with M3 at w=100: mismatch (trim, trim_edges), the model bench, the crossings.
.subckt cp_mirror_up VDD VSS IIN VCAS IBS OUT
* M4 unit A of 2, sampler: 300 um2 for ~0.6% M2:M4 sigma; 10 uA, vdsat ~0.12 V at VSD ~0.18 V
XM4A d c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=3 ad=29.0 as=29.0 pd=200.58 ps=200.58
* M4 unit B of 2 (separate instance, own mismatch draw; common centroid with M2 later)
XM4B d c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=3 ad=29.0 as=29.0 pd=200.58 ps=200.58
* M2, 1 unit, same W/L as M4: mirrors Iout/2 into the amplifier branch
XM2 b c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=3 ad=29.0 as=29.0 pd=200.58 ps=200.58
* M1 cascode on M2, gate on VCAS (not a diode: node A gain gm2*gm1*ro1*ro2); l=2 for ro1
XM1 IIN VCAS b VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M3 output device (gate = node A), drawn as 8 fingers of 12.5 um with shared drains (4 drain
* columns on PU). PU follows OUT while UP steers it there, and a pulse into the loop filter
* (OUT slews ~0.9 mV/ns) loses PU's capacitance times that slew, most of it M3's drain junction and
* overlap: w=100 so that the Up side's loss is small and equal to the Down side's at mid-rail
* (0.119 and 0.116 uA on the 50 ns pulses; w=300 lost 0.19 uA and the trim took 2 LSB for it;
* docs/failures.md F17). l=1.5 for ro3: within a 50 ns pulse the local loop barely acts, so the
* output conductance at the top edge is M3's own, and a shorter M3 loses through it what it saves
XM3 OUT IIN d VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=25.0 as=31.25 pd=104.0 ps=130.0
* level shifter, nfet_01v8_lvt follower (gate d, source s, body on s: its own isolated p-well in
* deep n-well), wide (W/L 800) for the most current where the drop is smallest (fast_hot 1.7 uA,
* w=200 alone gave 1.2); l=0.5, since l=0.15 needs a higher VGS at slow nfet corners (fs)
XMLS VDD d s s sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 ad=116.0 as=116.0 pd=800.58 ps=800.58
* shifter series resistor, high-res poly, ~7.9 kOhm at tt (l=16, ~0.4 kOhm of it the ends), from
* node c to the shifter's source s; body VDD (drawn over the mirror's n-well). Its I*R takes the
* part of the drop that grows with the corners, so the servo's current at sf is 18.9 uA, not more
* than 60 (w=200 l=0.5 alone); it adds ~7.9 kOhm to node c's ~1/gm, which costs pm_up ~10 deg at tt
XRS c s VDD sky130_fd_pr__res_high_po w=0.69 l=16
* series poly link from the IBS pin to node c (~0.1 kOhm, ~0.5 mV at 4.9 uA): keeps c an
* internal net; in series with a current source it has no effect on the loop
XRL IBS c sky130_fd_pr__res_generic_po w=1 l=2
* compensation at node A (kit MIM, ~7.3 pF to VDD, with M3's gate ~8.5 pF on A in all): dominant
* pole of the local loop, sized for ~60 deg at fast_hot, where the Up shifter carries ~1.7 uA and
* node c's pole is lowest of the four corners. Loop bench, extracted core: pm_up 74.7 deg at tt
* (UGF 1.0 MHz), 77.9 slow_cold, 74.1 slow_hot, 63.3 fast_hot with M3 at w=300; 64.1 deg at
* fast_hot (UGF 0.78 MHz), 75.4 tt, 78.5 slow_cold, 74.9 slow_hot with M3 at w=100 (signoff sim,
* commit d4b7945)
XCC IIN VDD sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends cp_mirror_up
