* cp_mirror_dn: enhanced high-swing super-Wilson current mirror, Down side (nfet_01v8).
* Sinks Icp = 20 uA from OUT (PN) for 10 uA received on IIN (K = 2).
* Ports:
*   VDD, VSS  supply (1.62 to 1.98 V), ground
*   IIN   in   10 uA sourced into it by cp_bias (cascoded PMOS source); this net is node A,
*              the gate of the output device XM3, ~0.83 V at tt/27 C/1.8 V
*   VCAS  in   gate of the cascode M1, from cp_bias VCASN (~0.84 V at tt), no DC current
*   IBS   in   the servo-set shifter current sourced into it by cp_bias IBS_P: the level shifter's standing current,
*              it does not pass through M4; pin ~0.63 V at tt
*   OUT   out  PN, sinks 20 uA; compliance down to ~0.25 V at tt (window edge PN ~0.36 V)
* Internal nets: b (M2 drain / M1 source), c (M2 and M4 gates), d (M4 drain / M3 source, ~0.17 V).
* Loop: IIN above M2's current lifts node A, XM3 conducts more, node d and (through the shifter)
* node c rise until M2 carries IIN; M4 = 2 x M2 then carries 2 x IIN through XM3.
* Currents from the rails: 20 uA at OUT, 10 uA at IIN, the servo-set IBS (11.6 uA at tt; 3.5 at
* slow_cold, 8.9 at slow_hot, 23.3 at fast_hot, op with cp_bias); nothing else.
* Simulated: drawn in cp_core (layout/cp_core.py) and extracted; in the whole macro, every bench of
* signoff/bohem.toml at the four sign-off corners (the trim bench with 30 mismatch samples at tt)
* in the sign-off run named in README.md (Results), and loop and window at the six crossings.
* Noise (the noise bench; design failures, F17): M2 and M4 give about a fifth of the output noise
* power at 10 kHz at tt, flicker and thermal; at W/L 8 their gm is what node d's ~0.17 V allows.
.subckt cp_mirror_dn VDD VSS IIN VCAS IBS OUT
* M4 unit A of 2, sampler: 200 um2 for ~0.6% M2:M4 sigma; 10 uA, vdsat ~0.10 V at VDS ~0.17 V
XM4A d c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M4 unit B of 2 (separate instance, own mismatch draw; common centroid with M2 later)
XM4B d c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M2, 1 unit, same W/L as M4: mirrors Iout/2 into the amplifier branch
XM2 b c VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M1 cascode on M2, gate on VCAS (not a diode: node A gain gm2*gm1*ro1*ro2); l=2 for ro1
XM1 IIN VCAS b VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M3 output device (gate = node A): 20 uA at VDS ~0.19 V at the window edge, vdsat ~0.08 V; l=1 for ro3;
* drawn as 4 fingers of 10 um with shared drains (2 drain columns on PN)
XM3 OUT IIN d VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=10.0 as=15.0 pd=42.0 ps=63.0
* PN's matching capacitance (kit MIM, ~55 fF to VSS): PN follows OUT while DN steers it there, and a
* pulse into the loop filter loses PN's capacitance times OUT's slew, as the Up side loses PU's; this
* brings PN's loss at mid-rail to PU's, so that the production trim's code does not depend on OUT's
* slew (docs/failures.md F25)
XCPN OUT VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* level shifter unit A of 2, pfet_01v8_lvt follower (gate d, source s, body s in its own n-well),
* short (l=0.35) so that most of the drop VGS(M4) - VDS(M4) is made by XRS's I*R: the servo's
* current then spans 3.5 to 23 uA over the corners (w=60 l=1 alone: 0.27 to 35 uA, and at 0.27 uA
* the node-c pole cut pm_dn to 39 deg). IBS is set by the cp_bias servo so that VDS(M4) ~0.172 V
* at tt. Two w=20 units so the cp_bias replica is an exact one-unit copy
XMLSA VSS d s s sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* level shifter unit B of 2 (separate instance)
XMLSB VSS d s s sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* shifter series resistor, high-res poly, ~12.3 kOhm at tt (l=25, ~0.4 kOhm of it the ends): from
* node c to the shifters' source s
XRS c s VSS sky130_fd_pr__res_high_po w=0.69 l=25
* series poly link from the IBS pin to node c (~0.1 kOhm, ~1.2 mV at 11.6 uA): keeps c an
* internal net; in series with a current source it has no effect on the loop
XRL IBS c sky130_fd_pr__res_generic_po w=1 l=2
* compensation at node A (kit MIM, ~6.6 pF to VSS): dominant pole of the local loop, sized for
* ~60 deg at slow_cold, where the Down shifter carries its least (3.5 uA); loop bench (schematic)
* pm_dn 68.4 deg at tt (UGF 1.6 MHz), 61.0 slow_cold, 69.5 slow_hot, 71.8 fast_hot (5 pF: 56.1 at
* slow_cold)
XCC IIN VSS sky130_fd_pr__cap_mim_m3_1 w=57 l=57
.ends cp_mirror_dn
