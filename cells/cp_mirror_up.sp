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
* schematic, commit 1e1121d: 11.3 uA at tt, 13.5 at slow_cold, 9.4 at slow_hot, 9.9 at fast_hot;
* 3.1 at fs, 21.7 at sf, 22.0 at ss/-20 C/1.62 V passives low, 17.0 at ss/-20 C/1.98 V, 6.5 and
* 4.5 at ff/85 C 1.62 V and 1.98 V passives high); nothing else.
* Level shift: node c sits VSG(M4) - VSD(M4) under d, and the shifter makes it as VGS(XMLS) +
* IBS x R(XRS). M2 and M4 are long (l=6, W/L 8.3) so that VSG(M4) is 0.60 V even at fs (fast
* pfet, slow nfet; 0.42 V at w=100 l=3): the drop there, 0.43 V, leaves the follower a usable
* current (3.1 uA), and node c's pole stays above the loop's unity gain (F15).
* At W/L 8.3 and d ~0.17 V from VDD, M2 and M4 run in triode (one w=12.5 finger at 2.5 uA, op:
* VSD 0.173 V against vdsat 0.211 V at tt, 0.156 against 0.270 V at fast_hot, gds near gm there):
* the ratio and Iup follow M2's VSD, so VCASP's accuracy and its noise reach OUT (a current into
* VCASP reaches OUT 1.0 times at tt, 2.5 times at fast_hot; design failures, F17).
* Simulated: drawn in cp_core (layout/cp_core.py) and extracted, in the whole macro: the long M2/M4
* with M3 at w=300 (commit 0739f9a: loop, window, recovery, startup at the four sign-off corners,
* loop and recovery at fs, loop at sf and the passives crossings, pump, charge and power at tt), M3
* at w=100 with the short M2/M4 (commit d4b7945, the slew losses: window, recovery, charge, loop at
* the four corners), and both together in every bench of the sign-off run named in README.md
* (Results) and the crossings of docs/crossings.md.
.subckt cp_mirror_up VDD VSS IIN VCAS IBS OUT
* M4 unit A of 2, sampler: 300 um2 for ~0.6% M2:M4 sigma; W/L 8.3 for VSG 0.71 V at 10 uA (tt), so
* that the shift to c exceeds the shifter's VGS at fs (see Level shift); gds/Id 1.9/V at VSD 0.17 V
* (tt, 2.6/V at fast_hot; device run), so the replica's current must match M2's (cp_bias XMCP2)
XM4A d c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.58 ps=100.58
* M4 unit B of 2 (separate instance, own mismatch draw; common centroid with M2 later)
XM4B d c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.58 ps=100.58
* M2, 1 unit, same W/L as M4: mirrors Iout/2 into the amplifier branch
XM2 b c VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.58 ps=100.58
* M1 cascode on M2, gate on VCAS (not a diode: node A gain gm2*gm1*ro1*ro2); l=2 for ro1
XM1 IIN VCAS b VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M3 output device (gate = node A), drawn as 8 fingers of 12.5 um with shared drains (4 drain
* columns on PU). PU follows OUT while UP steers it there, and a pulse into the loop filter
* (OUT slews ~0.9 mV/ns) loses PU's capacitance times that slew, most of it M3's drain junction and
* overlap: w=100 so that the Up side's loss is small and equal to the Down side's at mid-rail
* (0.119 and 0.116 uA on the 50 ns pulses; w=300 lost 0.19 uA and the trim took 2 LSB for it;
* docs/failures.md F25). l=1.5 for ro3: within a 50 ns pulse the local loop barely acts, so the
* output conductance at the top edge is M3's own, and a shorter M3 loses through it what it saves
XM3 OUT IIN d VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1.5 ad=25.0 as=31.25 pd=104.0 ps=130.0
* level shifter, nfet_01v8_lvt follower (gate d, source s, body on s: its own isolated p-well in
* deep n-well); W/L 400 (VGS 0.34 V at 1 uA, fs); l=0.5, since l=0.15 needs a higher VGS at slow
* nfet corners (fs); w=400 drew ~16% more current everywhere (op) for no need now
XMLS VDD d s s sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58
* shifter series resistor, high-res poly, ~11.8 kOhm at tt (l=24), from node c to the shifter's
* source s; body VDD (drawn over the mirror's n-well). Its I*R takes the part of the drop that grows
* with the corners, so the servo's current spans 3.1 to 22 uA (op above), not 3 to 60; with l=16 it
* spanned 3.8 to 30 uA (op)
XRS c s VDD sky130_fd_pr__res_high_po w=0.69 l=24
* series poly link from the IBS pin to node c (~0.1 kOhm, ~1.2 mV at 11.3 uA, which cp_bias's copy
* XMCP2 reads as part of c's level): keeps c an internal net; in series with a current source it
* has no effect on the loop
XRL IBS c sky130_fd_pr__res_generic_po w=1 l=2
* compensation at node A (kit MIM, ~4.6 pF to VDD, with M3's gate ~6 pF on A in all): dominant
* pole of the local loop. Loop bench, extracted core, commit 0739f9a: pm_up 64.7 deg at tt (UGF
* 0.80 MHz), 65.8 slow_cold, 65.8 slow_hot, 60.4 fast_hot, 57.8 fs, 66.0 sf. With ~7.3 pF the
* l=6 M2 left the loop at 0.41 MHz at fast_hot and the recovery from VDD at 1.68 us there (1.30
* with ~4.6 pF, 0.91 with cp_bias XRAU at l=73 as well); with ~3.5 pF pm_up at fs fell to 54.8 deg
XCC IIN VDD sky130_fd_pr__cap_mim_m3_1 w=48 l=48
.ends cp_mirror_up
