* cp_bias: wide-swing cascode bias generator for the Bohem charge pump.
* Fed by IREF (not self-biased); a start-up device removes the zero-current state.
* Ports (levels at tt/27 C/1.8 V, schematic):
*   VDD, VSS  supply (1.62 to 1.98 V), ground
*   IREF    in   10 uA sunk into an NMOS diode (4 N units + cascode); pin ~0.63 V
*   VBN     out  N unit gate (nfet_01v8 w=10 l=5 under w=10 l=1 cascode on VCN sinks 2.5 uA
*                with its drain above ~0.35 V); ~0.626 V; linked to IREF by a small poly resistor
*   VCN     out  N unit cascode gate, ~0.90 V
*   VBP     out  P unit gate (pfet_01v8_lvt w=15 l=5 under w=15 l=1 cascode on VCP sources
*                2.5 uA with its drain below ~VDD - 0.35 V); ~VDD - 0.654 V
*   VCP     out  P unit cascode gate, ~VDD - 1.00 V
*   IIN_DN  out  sources 10 uA (4 P units, cascoded) into cp_mirror_dn IIN; output resistance
*                ~110 MOhm (swept flat within 0.1% from 0.6 to 1.3 V at tt)
*   VCASN   out  cp_mirror_dn M1 gate from a replica of its sampling node, ~0.840 V
*   VCASP   out  cp_mirror_up M1 gate from a replica of its sampling node, ~0.975 V
*   IBS_N   out  sinks the servo-set shifter current (2 x the vbsn diode) from cp_mirror_up IBS;
*                its voltage (node c of the Up mirror) also drives the copy device XMCP2
*   IBS_P   out  sources the servo-set shifter current (2 x the vbsp diode) into cp_mirror_dn IBS
*   IIN_UP  in   node A of the Up mirror (cp_trim sinks the Up reference from it): read by the Up
*                anti-windup's A hold (a gate), sourced into only while OUT is near VDD
*   OUT     in   the pump's output: two detector gates (~2 fF each), no current
*   PD, PDB in   the power-down line and its complement (cp_mode): see the power-down section
*   PDL, PDLB out  the late power-down line and its complement: high while PD is high and until
*                the P units have charged the release capacitor after PD falls (~0.5 us once the
*                bias is up); the mirrors, servos, anti-windup, follower and UP/DN gates wake on it
* Currents: VCN and VCP branches 2.5 each, NMOS feed 10, Down replica 5 (half-size replica) + its
* shifter, Up replica I(M2) (9.2 to 10.8 uA with the trim code) + its shifter, Up copy I(M2)/4, each
* servo 2.5 tail + 2.5 target + its shifter-line diode; plus 10 uA IIN_DN and the servo-set IBS_P
* delivered, IBS_N sunk, and IREF's 10 uA. Servo-set shifter currents (each mirror shifter, op at
* VDD/2, this file): Down 11.6 uA at tt, 3.5 at slow_cold, 8.9 at slow_hot, 23.3 at fast_hot; Up 11.3,
* 13.5, 9.4, 9.9 uA (Up 3.1 to 22.0 uA over the crossings of crossings/crossings.toml: fs the
* least, ss/-20 C/1.62 V passives low and sf the most; op, commit 1e1121d). Anti-windup: Up
* detector 12.5 uA, Down detector 7.5 uA, M3 replicas 5 uA each, its three bias lines (vbw, vbd,
* vpd) 2.5 uA each, always; the holds only in windup.
* Matched chain of the Down reference: IREF diode -> NMOS feed -> PMOS diode -> IIN_DN source,
* each side 4 separate unit instances (200 um2 nfet, 300 um2 pfet_01v8_lvt).
* Replicas: M2 copy with its own level shifter, and an M1 copy as a diode on top, so that
* VDS(M2) = VDS(M4) in each mirror. The Down replica is half of cp_mirror_dn's M2/M1/shifter at the
* same current density: M2 copy w=20, M1 copy w=10, one of the mirror's two w=20 shifter units, its
* resistor as two series copies of the mirror's (so the resistors' end resistance scales too; a
* single l=50 put Down d 3.4 mV under rdd at tt), fed half the mirror's shifter current (XMPRS is one
* of XMPB's two units). Op, this file: Down d - rdd -0.8 to +2.6 mV over the four sign-off corners.
* The Up replica's current is a copy of the Up mirror's own M2 current (XMCP2 senses node c through
* the IBS_N pin), so VCASP follows the trim code (Up ratio -0.15% to -0.20% from code 0 to 31 at tt,
* with the Up M2/M4 at w=100 l=3, block deck).
* Servos (case S1): a 5-transistor OTA per side compares the replica's sampling node (rud, rdd) with
* a poly-resistor target (2.5 uA x ~69 kOhm, l=145: 0.1726 V from the rail at tt, 0.1892 at
* slow_cold, 0.1997 at slow_hot, 0.1549 at fast_hot, the resistor's corner and temperature; a
* resistor target cannot span less, so the row node_d (0.15 to 0.2 V) is held with ~2 mV a side)
* and sets the shifter current of the replica and, mirrored, of the mirror's IBS. Down shifter lines
* at l=2; the Up shifter line's diode and sinks at l=8, for their flicker noise (see XMNB).
* Down shifter (cp_mirror_dn XMLSA/XMLSB, replica XMRDLS): short pfet_01v8_lvt (l=0.35) in series
* with a ~12.3 kOhm poly resistor. The series I*R makes most of the shifter's drop, so the servo's
* current spans 3.5 to 23 uA over the corners (a shifter alone would need 0.27 to 35 uA) and node c
* sees ~(R + 1/gm) at every corner; at ss/-20 C the servo holds Down d at 0.186 V.
* Up servo loads w=64 l=4: at ff/85 C/1.98 V XMSRVN needs only ~0.23 V of VSG, and a narrow load
* (w=4, VSG 0.54 V) would put XMSUL2 in triode and the servo's loop gain near 13 dB.
* Up shifter (cp_mirror_up XMLS, replica XMRULS): nfet_01v8_lvt w=200 l=0.5 in series with a
* ~11.8 kOhm poly resistor (XRS, XRRUS), under M2/M4 of l=6, so the servo's current spans 9.4 to
* 13.5 uA over the four sign-off corners and 3.1 (fs) to 22.0 uA over the crossings, and XMSRVN
* stays well inside its range.
* Up copy path low-passed (XRCF/XCCF, ~0.3 MHz): that path had cut pm_up at fast_hot to 40 deg
* (F8). Neither ~200 kOhm nor ~50 kOhm in XRCF shortened the Up recovery at fast_hot (recovery
* bench, extracted core, XCC ~7.3 pF, XCSU ~2 pF: 2.10 and 1.81 us against 1.94).
* Up start-up detector (XMPSX/XMNSX/XMSXA/XMSXB): all-off held itself (startup bench failed at tt).
* Loop cut points for Tian's method: XMSRVN (gate net suo, Up servo) and XMSRVP (gate net sdo,
* Down servo), both in cp_bias. Loop bench, whole macro with the extracted core, this file
* (commit 0739f9a): srv_gain_db of the two servos 43.3 to 44.5 at tt, 41.4 to 45.8 at slow_cold,
* 43.4 to 43.5 at slow_hot, 37.8 to 41.5 at fast_hot, 36.1 (Up) at fs; pm_srv 81.2 to 81.3 deg at
* tt, 80.0 to 83.9 at slow_cold, 81.7 to 83.1 at slow_hot, 76.9 to 81.2 at fast_hot, 78.2 at fs.
* Neither servo sits at a range end at any of them.
* Anti-windup (review B1, L4; docs/failures.md F14): with OUT near a rail a mirror's loop runs out of
* headroom, its node A (5 pF) winds to a rail, node c runs past its level, and the current bursts
* when OUT comes back. A comparator on OUT a side (Up: above ~VDD - 0.24 V; Down: below ~0.24 V;
* tt) enables, for that mirror, two holds: node c at its replica's c (ruc, rdc)
* by current at the IBS pin, which moves only the shifter's drop, and node A at an M3 replica's
* level (sau, sad) by current into or out of A, which stands in for what M2 lacks. The Up holds sit
* above those levels by what a fast return takes away before the detector lets go: c by the c
* hold's own current x 2 kOhm (XRCS); A is held near its own level (XRAU). Inside the window
* the holds and their amplifiers carry no current and leak pA into A and c; the detectors (Up 12.5
* uA, Down 7.5 uA) and the M3 replicas (5 uA each) run always. In windup the Up replica's feed gate
* is switched from the copy path to vbw (VBN's level, nominal 10 uA), so that the c hold's current,
* which drops across the mirror's XRL before the IBS_N pin the copy reads, does not move VCASP or
* ruc. The detectors and the holds draw their bias from their own lines (vbw, vbd, vpd): on VBN
* and VBP a detector changing state kicked the Down reference (F18).
* Detector levels as distances from the rail (detector bench, extracted core, signoff sim at each
* corner; Up enters, Up lets go, Down enters, Down lets go, in V): tt 0.237, 0.244, 0.237, 0.243;
* slow_cold 0.260, 0.266, 0.268, 0.274; slow_hot 0.269, 0.277, 0.276, 0.283; fast_hot 0.211, 0.218,
* 0.184, 0.190: at least 84 mV (slow_hot) outside the 0.367 V that the window bench's edge pulses
* reach, one change of state each way; 5 mismatch samples at tt (`--samples 5`): sigma 4.6 mV (Up)
* and 12 mV (Down), clearance 114 to 124 mV. Each detector has one level at DC (the Up one's
* hysteresis acts in time only, XCHU), so the macro has one operating point whatever OUT.
* Figures of the whole macro with this file: the whole sign-off run named in README.md (Results).
* Pump and window benches, extracted core: against this cell with the Up holds at ruc and at the
* d target itself, Iup and Idn the same to the printed nA and mismatch within 0.0003% (pump, four
* corners), and mismatch within 0.001% at the nine window points (tt).
* Simulated: this schematic with the extracted core, every bench of signoff/bohem.toml at the four
* sign-off corners in the whole sign-off of .ci/run on a clean clone of c2d5e2b (this cell as it is,
* extracted core); the shortest benches also at the six crossings (make crossings on c7aa68e,
* docs/crossings.md).
* Noise (the noise bench; design failures, F17): the Up replica's current reaches OUT through VCASP
* and the Up M2's output conductance (M2 and M4 run in triode, gds near gm at fast_hot), and the Up
* shifter line's sinks through XRS and M4's gds; the sinks are long (l=8) for it. The copy path
* (XMCP2, XMNCD, XRCF, XMNR), the NMOS feed of the Down reference and the sinks are what this cell
* gives at 10 kHz. The copy diode and the replica feed keep the N unit's geometry: in windup
* XMNR's gate goes to vbw, and a copy chain of another geometry left the replica off its level
* there (Up recovery at fast_hot settling in ~2 us). Not simulated: this cell's layout.
.subckt cp_bias VDD VSS IREF VBN VCN VBP VCP IIN_DN VCASN VCASP IBS_N IBS_P IIN_UP OUT PD PDB PDL
+ PDLB
* IREF diode unit 1 of 4 (N unit bottom, 50 um2; 4 units = 200 um2 for 0.6% ratio sigma)
XMND1 nd0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IREF diode unit 2 of 4 (N unit bottom, 50 um2; 4 units = 200 um2 for 0.6% ratio sigma)
XMND2 nd0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IREF diode unit 3 of 4 (N unit bottom, 50 um2; 4 units = 200 um2 for 0.6% ratio sigma)
XMND3 nd0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IREF diode unit 4 of 4 (N unit bottom, 50 um2; 4 units = 200 um2 for 0.6% ratio sigma)
XMND4 nd0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* IREF diode cascode, 4 N-unit cascodes wide so the diode's bottom VDS equals the units'
XMNDC IREF VCN nd0 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* link IREF pin -> VBN line (small, keeps the diode loop single-pole)
XRVBN IREF VBN sky130_fd_pr__res_generic_po w=1 l=2
* start-up: pulls VCN up while IREF pin is high (no current); off (VGS < 0) once biased
XMSU VDD IREF VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCN branch source: P unit, 2.5 uA
XMPCN pcn0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* VCN branch source cascode
XMPCNC VCN VCP pcn0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* VCN diode: long narrow nfet in strong inversion, VCN ~ 0.90 V at 2.5 uA
XMNCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS feed unit 1 of 4 (matched to the IREF diode)
XMNF1 nf0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS feed unit 2 of 4 (matched to the IREF diode)
XMNF2 nf0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS feed unit 3 of 4 (matched to the IREF diode)
XMNF3 nf0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS feed unit 4 of 4 (matched to the IREF diode)
XMNF4 nf0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS feed cascode
XMNFC VBP VCN nf0 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* PMOS diode cascode (wide-swing: bottom gates tied to this drain, VBP)
XMPDC VBP VCP pd0 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* PMOS diode unit 1 of 4 (P unit, 75 um2; 4 units = 300 um2)
XMPD1 pd0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS diode unit 2 of 4 (P unit, 75 um2; 4 units = 300 um2)
XMPD2 pd0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS diode unit 3 of 4 (P unit, 75 um2; 4 units = 300 um2)
XMPD3 pd0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS diode unit 4 of 4 (P unit, 75 um2; 4 units = 300 um2)
XMPD4 pd0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* VCP branch sink: N unit, 2.5 uA
XMNCP ncp0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VCP branch sink cascode
XMNCPC VCP VCN ncp0 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* VCP diode: long narrow pfet_01v8_lvt, VDD - VCP ~ 1.0 V at 2.5 uA
XMPCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IIN_DN source unit 1 of 4 (matched to the PMOS diode), 10 uA total
XMPI1 pi0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* IIN_DN source unit 2 of 4 (matched to the PMOS diode), 10 uA total
XMPI2 pi0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* IIN_DN source unit 3 of 4 (matched to the PMOS diode), 10 uA total
XMPI3 pi0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* IIN_DN source unit 4 of 4 (matched to the PMOS diode), 10 uA total
XMPI4 pi0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* IIN_DN cascode
XMPIC IIN_DN VCP pi0 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* IBS_P source unit A of 2: each one line diode's current (P-unit density W/L=3 at l=2, short for a
* fast line), gate vbsp; two units so the replica's XMPRS is an exact one-unit copy
XMPBA pb0 vbsp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* IBS_P source unit B of 2 (separate instance)
XMPBB pb0 vbsp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* IBS_P cascode
XMPBC IBS_P VCP pb0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* IBS_N sink: 2 x the line diode's W (W/L=4), gate vbsn. l=8: its current noise moves node d
* against c by its x XRS and so M4's current; at l=2 it and its replica twin gave 9% each of the
* output noise power at 10 kHz (tt), at l=8 (16x the area, same W/L) 3%
XMNB nb0 vbsn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* IBS_N cascode
XMNBC IBS_N VCN nb0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Down replica feed: 2 P units wide, 5 uA (half of cp_mirror_dn's M2 current, for power)
XMPR pr0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Down replica feed cascode
XMPRC VCASN VCP pr0 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Down replica M1, diode (half of cp_mirror_dn M1, same density)
XMRD1 VCASN VCASN rdd VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Down replica M2 (half of cp_mirror_dn M2, same density)
XMRD2 rdd rdc VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Down replica level shifter: one unit of cp_mirror_dn's XMLSA/XMLSB, at half their current
XMRDLS VSS rdd rds rds sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica shifter resistor, first of two series copies of cp_mirror_dn XRS (twice its R)
XRRDSA rdc rdm VSS sky130_fd_pr__res_high_po w=0.69 l=25
* replica shifter resistor, second copy
XRRDSB rdm rds VSS sky130_fd_pr__res_high_po w=0.69 l=25
* Down replica shifter current: twin of one XMPB unit, 1 x the vbsp diode current
XMPRS prs0 vbsp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* its cascode
XMPRSC rdc VCP prs0 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Up replica feed: 4 N units wide, gate on the low-passed copy line vcpf: carries 4 x I(M2)/4 = I(M2)
XMNR nr0 vcpf VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Up replica feed cascode
XMNRC VCASP VCN nr0 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Up replica M1, diode (same size as cp_mirror_up M1)
XMRU1 VCASP VCASP rud VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Up replica M2 (same as cp_mirror_up M2, w=50 l=6)
XMRU2 rud ruc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=6 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Up replica level shifter: same as cp_mirror_up XMLS (w=200 l=0.5, body on its source rus), at the
* same current (XMNRS twin of XMNB), so the replica is a one-to-one copy
XMRULS VDD rud rus rus sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58
* Up replica shifter resistor: same as cp_mirror_up XRS (~11.8 kOhm, body VDD as drawn there)
XRRUS ruc rus VDD sky130_fd_pr__res_high_po w=0.69 l=24
* Up replica shifter current: twin of XMNB (l=8 for the same reason: through the servo it moves VCASP)
XMNRS nrs0 vbsn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* its cascode
XMNRSC ruc VCN nrs0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- Up replica current copy: the replica runs at the Up mirror's own current ----
* copy of cp_mirror_up M2 at 1/4 width less 1.2%, gate on the Up mirror's node c (sensed at IBS_N,
* no DC current): carries I(M2)/4, so the replica follows the trim code. M2 sits at gds/Id 1.9 to
* 2.6/V (l=6), so a replica current off by 1% moves d against b by ~1.5 mV and the M4:M2 ratio by
* ~0.3 to 0.4%; at w=12.5 the copy chain ran 2.4 to 3.6% high (XRL's drop at the IBS_N pin, the
* copy's VSD) and the ratio read -0.80% at tt, -2.12% at fast_hot, -0.39% slow_cold, -0.63%
* slow_hot; at w=12.35 -0.26, -0.90, -0.19, -0.21% (op at VDD/2, extracted core of commit
* 1e1121d); w=12.3 took node d 0.199 V from VDD at slow_hot, too near row node_d's 0.2 V
XMCP2 cpb IBS_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.35 l=6 ad=3.5815 as=3.5815 pd=25.28 ps=25.28
* copy of cp_mirror_up M1 at 1/4 width on VCASP: holds the copy's VSD at the mirror's VSD(M2)
XMCP1 vcpy VCASP cpb VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy-path low-pass, ~100 kOhm high-res poly from the copy diode to XMNR's gate (vcpf) ...
XRCF vcpy vcpr VSS sky130_fd_pr__res_high_po w=0.69 l=213
* ... with ~4 pF (kit MIM) on vcpf: pole ~0.3 MHz, well under the Up mirror's unity gain (the fast
* path c -> copy -> replica -> VCASP -> M1 cut the Up mirror's phase margin at ff/85 C/1.98 V)
XCCF vcpf VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* copy diode cascode (wide-swing: bottom gate tied to this drain, vcpy)
XMNCDC vcpy VCN ncd0 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy diode: 1 N unit at I/4; XMNR (4 units) gives the Up replica 4 x I/4 = I(M2)
XMNCD ncd0 vcpy VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- Up start-up: the Up replica copies the Up mirror, so all-off is a state that holds itself ----
* (mirror off -> copy off -> replica off -> VCASP near VDD cuts off M1 and XMCP1, and the servo,
* reading a starved replica, holds the shifter off). Detector: a copy-diode twin on vcpy against a
* 0.5 uA source: vcpy at its biased level (copy at I(M2)/4 ~2.5 uA) holds sxu at VSS; with the copy
* below ~0.5 uA, sxu rises and two small nfets pull VCASP and IBS_N (node c) down until it conducts.
* detector source, 1/5 of a P unit: ~0.5 uA
XMPSX sxu VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* detector sink: twin of the copy diode XMNCD (gate vcpy), sinks ~I(M2)/4 when biased
XMNSX sxu vcpy VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* start-up pull-down on VCASP (on only while sxu is high)
XMSXA VCASP sxu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up pull-down on IBS_N, i.e. the Up mirror's node c (on only while sxu is high)
XMSXB IBS_N sxu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- Up servo: holds the Up replica's sampling node rud at VDD - 2.5 uA x RTP ----
* Up target resistor, high-res poly, ~69 kOhm at tt (l=145, so that slow_hot's target, high
* resistors at 85 C, stays under 0.2 V): tgtp ~ VDD - 0.173 V
XRTP VDD tgtp VSS sky130_fd_pr__res_high_po w=0.69 l=145
* Up target sink: N unit, 2.5 uA
XMNTP ntp0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* its cascode
XMNTPC tgtp VCN ntp0 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Up servo tail: N unit, 2.5 uA
XMNST nst0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* its cascode
XMNSTC stn VCN nst0 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Up servo input on rud (diode side); nfet_01v8, strong inversion so VGS exceeds the loads' VSG
XMSUA sua rud stn VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Up servo input on the target
XMSUB suo tgtp stn VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Up servo load diode, pfet_01v8_lvt, wide (w=64) so its VSG stays near XMSRVN's at the low end
* of the range (ff/85 C: w=4 put XMSUL2 in triode and the servo at 13 dB)
XMSUL1 sua sua VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* Up servo load mirror; suo is the servo output
XMSUL2 suo sua VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* Up servo compensation at suo (kit MIM to VDD, ~6 pF): dominant pole of the servo, sized when the
* Up shifter ran at ~0.14 uA at fs (loop bench, fs, extracted core: pm_srv 45.6 deg with ~2 pF,
* 60.0 with ~6). With the shifter at 3.1 uA there, ~2 pF speeds start-up (startup bench, fast_hot,
* extracted core, XCC ~3.5 pF: 6.29 us against 7.89) but the faster servo lengthens the Up
* recovery after a slow return from VDD (recovery bench, fast_hot: 1.47 us against 1.12)
XCSU suo VDD sky130_fd_pr__cap_mim_m3_1 w=55 l=55
* Up servo output device (loop cut point), wide so the top of the range needs little VSG
XMSRVN vbsn suo VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
* shifter line diode cascode (wide-swing: bottom gate tied to this drain, vbsn)
XMNSDC vbsn VCN nsd0 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* shifter line diode (W/L 1.8 at l=8); XMNRS and XMNB (W/L 4 each) sink ~2.2 x its current: w=14.4
* keeps its current under what the l=2 diode drew at every sign-off corner (op), so the long line
* costs no supply current
XMNSD nsd0 vbsn VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=8 ad=4.176 as=4.176 pd=29.38 ps=29.38
* ---- Down servo: holds the Down replica's sampling node rdd at 2.5 uA x RTN ----
* Down target resistor, high-res poly, ~69 kOhm at tt (l=145): tgtn ~ 0.173 V
XRTN tgtn VSS VSS sky130_fd_pr__res_high_po w=0.69 l=145
* Down target source: P unit, 2.5 uA
XMPTN ptn0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* its cascode
XMPTNC tgtn VCP ptn0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Down servo tail: P unit, 2.5 uA
XMPST pst0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* its cascode
XMPSTC stp VCP pst0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Down servo input on rdd (diode side); pfet_01v8_lvt, strong inversion so VSG exceeds the loads' VGS
XMSDA sda rdd stp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Down servo input on the target
XMSDB sdo tgtn stp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Down servo load diode, nfet_01v8_lvt in weak inversion
XMSDL1 sda sda VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Down servo load mirror; sdo is the servo output
XMSDL2 sdo sda VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Down servo compensation at sdo (kit MIM to VSS, ~4 pF): dominant pole of the servo
XCSD sdo VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* Down servo output device (loop cut point)
XMSRVP vbsp sdo VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* shifter line diode cascode (wide-swing: bottom gate tied to this drain, vbsp)
XMPSDC vbsp VCP psd0 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* shifter line diode (w=6 l=2, P-unit density); XMPBA+XMPBB source 2 x its current, XMPRS 1 x
XMPSD psd0 vbsp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- anti-windup bias lines: copies of VBN and VBP at the same unit density, each with its own
* diode, 2.5 uA each. On VBN and VBP the anti-windup devices whose drains swing or whose current is
* switched kicked the shared bias whenever a detector changed state (tt, the Up holds letting go
* with DN high and OUT swept down at 0.1 V/us: VBN -16 mV, VCP +28 mV, Idn 5% low for ~0.5 us;
* docs/failures.md F18). vbw feeds the hold tails and XMFRB; vbd and vpd feed the detectors' loads
* and second stages, apart from the tails, whose kick on a shared line moves the Down detector's
* load as it lets go and makes it chatter (~50 changes of state on a 35 mV/us ramp, tt).
* vbw source: P unit, 2.5 uA
XMPWB vbw VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* vbw diode: N unit (VBN's density, 2.5 uA a unit)
XMNWB vbw vbw VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vbd source: P unit, 2.5 uA
XMPDB vbd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* vbd diode: N unit
XMNDB vbd vbd VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vpd sink: N unit, 2.5 uA
XMNWP vpd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vpd diode: P unit (VBP's density, 2.5 uA a unit)
XMPWP vpd vpd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* ---- Up anti-windup. While OUT is above rfu (see XRDU), where the Up mirror runs out of
* compliance, two holds keep the mirror where it will be when OUT comes back: one holds node c
* (IBS_N) near ruc, the Up replica's c (above it by the hold's current x XRCS), by sinking the
* current the shifter drives into c with d near VDD (current at c only moves the shifter's drop,
* not the M2:M4 ratio); the other holds node A (IIN_UP) at sau, an M3 replica's level (see
* XRAU), by sourcing into A what M2 then lacks. Everything but the detector is off
* inside the window.
* detector reference: one N unit (2.5 uA) through two high-res poly resistors from VDD: rfu ~
* VDD - 0.245 V at tt, one level at DC, so that the detector has one DC solution whatever OUT (a
* level switched by wu is a latch: with OUT held near the top by a source that does not follow the
* supply, source stepping meets its fold and ngspice falls back to a transient; docs/failures.md
* F19)
XRDU VDD rfm VSS sky130_fd_pr__res_high_po w=0.69 l=168
XRDU2 rfm rfu VSS sky130_fd_pr__res_high_po w=0.69 l=29
* hysteresis that acts in time only: XCHU couples wub onto rfu (~60 mV), XCRU holds it there with
* the reference resistors (~0.4 us): on entering windup rfu steps further in, on letting go further
* out, so that OUT passing the level or the holds' own kicks cannot flip the detector back at once
* (review C7)
XCHU wub rfu sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCRU rfu VDD sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* detector reference sink: N unit, 2.5 uA
XMNDU rfu VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* detector tail: 4 N units, 10 uA
XMDUT dus VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* detector input on the reference
XMDUA VDD rfu dus VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector input on OUT: a gate, and small (~2 fF), so that it takes no current and little charge
* from OUT (a w=4 l=1 input would take ~0.07% of the pulse current, pump bench at tt)
XMDUB deu OUT dus VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector load: 2 P units, 5 uA (deu rises in ~4 ns when OUT falls back): deu falls once OUT is
* above rfu
XMDUL deu vpd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* second stage: on while deu is low
XMDU2 wu deu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its pull-down, 4 N units (carries no current inside the window): wu is high in windup
XMDU2L wu vbd VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inverter: wub high inside the window
XMDUIN wub wu VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter pull-up
XMDUIP wub wu VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* node A's level: an M3 replica (1/4 of cp_mirror_up's XM3, w=100 l=1.5, at the same current
* density) under a d target, VDD - 5 uA x ~34.6 kOhm (l=73), near the servo's d target. On a fast
* return d falls ~0.13 V as M3 leaves triode, and M3's gate (~150 um2 at w=100, most of it to d) pulls A
* down by ~20 mV, which the hold at l=64 (A ~25 mV higher) made up for; with the Up M2 at l=6 the
* loop is slower, and A held that high left Iup 21% low as OUT came back at 1 V/us (fast_hot).
* Recovery bench, extracted core, settling of the slowest run at slow_hot / fast_hot: l=64 0.79 /
* 1.30 us, l=70 - / 1.06, l=73 0.90 / 0.91, l=74.5 0.92 / 0.84, l=76 0.94 / 0.77 (peaks at most
* 1.22 x Icp at each)
XRAU VDD tau VSS sky130_fd_pr__res_high_po w=0.69 l=73
* M3 replica, diode: sau ~ node A of the Up mirror at mid-rail
XMRAU sau sau tau VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* its sink cascode
XMRAUC sau VCN rau0 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* its sink: 2 N units, 5 uA
XMRAUS rau0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* A hold: a symmetric OTA with an nfet pair (net output I(sau side) - I(A side)); tail 4 N units,
* 10 uA, only in windup
XMAUT aut0 vbw VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* its enable switch
XMAUE aut wu aut0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input on sau (w=20 l=1: weak inversion, for gm)
XMAUA aupa sau aut VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input on node A (a gate: no current into A)
XMAUB aupb IIN_UP aut VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference-side load diode
XMAUPA aupa aupa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror: sources I(reference side) into the output node
XMAUQA auo aupa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A-side load diode
XMAUPB aupb aupb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror into an nfet diode
XMAUQB aunb aupb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet diode
XMAUNB aunb aunb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its mirror: sinks I(A side) from the output node
XMAUMB auo aunb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output diode: takes the amplifier's net current while A is below sau
XMAUD auo auo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-off inside the window
XMAUP auo wub VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x3 copy of the amplifier's current (up to 30 uA: at ss/-20 C the c hold's current through the
* mirror's XRL leaves c ~50 mV high, and M2 then carries only a few uA)
XMAUI auj auo VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* its pfet diode (pfet_01v8, normal threshold: XMAUK leaks only pA into A inside the window)
XMAUJ auj auj VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-off of the source into A inside the window
XMAUZ auj wu VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source into node A
XMAUK IIN_UP auj VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* c hold: the same OTA (nfet_01v8_lvt pair), cus against ruc (the Up replica's c; fixed in windup,
* see XMFRB), output gcu on the sink's gate; tail 4 N units, 10 uA, only in windup. It holds c at
* ruc + I(sink) x XRCS, see XRCS
XMACT act0 vbw VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* its enable switch
XMACE act wu act0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input on cus: c (the IBS_N pin) less the sink current's drop on XRCS
XMACA acpa cus act VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input on ruc
XMACB acpb ruc act VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference-side load diode
XMACPA acpa acpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror: sources I(reference side) into the output node
XMACQA gcu acpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A-side load diode
XMACPB acpb acpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror into an nfet diode
XMACQB acnb acpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet diode
XMACNB acnb acnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its mirror: sinks I(A side) from the output node
XMACMB gcu acnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the c hold's dominant pole, ~2 pF (kit MIM to VSS): a local loop at c, whose own pole is high
* while the shifter conducts hard
XCCU gcu VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* the c hold's level above ruc, ~2 kOhm (high-res poly): the hold sits I(sink) x 2 kOhm above ruc.
* The sink cannot let go before the detector does, ~8 ns after a 10 ns return starts, while d
* falls with PU within ~2 ns; meanwhile the sink pulls c down by about I(sink) x t / Cc, and t/Cc
* is ~6 ns / 3 pF, ~2 kOhm, so c starts that much above its level and lands near it. c held
* 63, 68, 137, 17 mV above ruc at tt, slow_hot, slow_cold, fast_hot (recovery deck, extracted
* core; the sink then at ~30, ~35, ~65, ~8 uA, estimated as offset / 2 kOhm); with the hold at ruc
* itself c fell ~90 mV under its level on the return (tt, slow_hot). An offset that follows the
* sink's current is small where the shifter runs light (fast_hot), where c, once let go, comes down
* only at IBS/Cc
XRCS IBS_N cus VSS sky130_fd_pr__res_high_po w=1.41 l=8.6
* c hold sink on node c (IBS_N, through XRCS)
XMCUS cus gcu VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* pull-off of the c hold inside the window, wide (w=10) so that it empties gcu's 2 pF in ~2 ns
* on a fast return
XMCUP gcu wub VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* copy-path switch, on inside the window
XMFRZ vcpf wub vcpr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* in windup the Up replica's feed gate goes to vbw (VBN's level, its nominal 10 uA) instead: the
* c hold's drop on the mirror's XRL would otherwise move the copy (which reads c at IBS_N), the
* replica, VCASP and ruc
XMFRB vcpf wu vbw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- Down anti-windup. While OUT is below rfd (~0.27 V), as on the Up side: node c (IBS_P) is held
* at rdc, the Down replica's c, by sourcing into c, and node A (IIN_DN) at sad, an M3 replica's
* level, by sinking from A. The c hold is a single-pole loop at c (the Down c sits behind the
* mirror's 12.3 kOhm XRS, a pole near 2.6 MHz, so its OTA has a diode output, no capacitor).
* Everything but the detector is off inside the window.
* detector reference: one P unit (2.5 uA) through a high-res poly resistor to VSS: rfd ~ 0.27 V at
* tt (~0.31 V at slow_hot, clear of the window bench's edge pulses)
XRDD rfd VSS VSS sky130_fd_pr__res_high_po w=0.69 l=226
* detector reference source: P unit, 2.5 uA
XMPDD rfd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* detector tail: 2 P units, 5 uA
XMDDT dds VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* detector input on the reference
XMDDA VSS rfd dds VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector input on OUT: small, as XMDUB
XMDDB ded OUT dds VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector load: N unit: ded rises once OUT is below rfd
XMDDL ded vbd VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* second stage (lvt: ded rises only to ~0.5 V): on while ded is high
XMDD2 wdb ded VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its pull-up, 4 P units (no current inside the window): wdb is low in windup
XMDD2L wdb vpd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* inverter: wd high in windup
XMDDIN wd wdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter pull-up
XMDDIP wd wdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* node A's level: an M3 replica (1/4, same current density) over a d target, 5 uA x ~34.5 kOhm
XRAD tad VSS VSS sky130_fd_pr__res_high_po w=0.69 l=72.5
* M3 replica, diode: sad ~ node A of the Down mirror at mid-rail
XMRAD sad sad tad VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* its source cascode
XMRADC sad VCP rad0 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* its source: 2 P units, 5 uA
XMRADS rad0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* A hold, as the Up one with an nfet_01v8_lvt pair (node A sits at ~0.76 to 0.9 V); tail 4 N
* units, 10 uA, only in windup
XMADT adt0 vbw VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* its enable switch
XMADE adt wd adt0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input on sad (weak inversion, for gm)
XMADA adpa sad adt VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input on node A (a gate: no current into A)
XMADB adpb IIN_DN adt VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference-side load diode
XMADPA adpa adpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror: sources I(reference side) into the output node
XMADQA ado adpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A-side load diode
XMADPB adpb adpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror into an nfet diode
XMADQB adnb adpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet diode
XMADNB adnb adnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its mirror: sinks I(A side) from the output node
XMADMB ado adnb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output diode (pfet_01v8): supplies the amplifier's net sink while A is above sad
XMADD ado ado VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-off inside the window
XMADP ado wd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x2 copy of the amplifier's current: pfet_01v8 with XMADD, normal threshold (an lvt pair here
* leaks ~0.1 uA at ff/85 C, which XMADK would take from A)
XMADS adj ado VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its nfet diode
XMADJ adj adj VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-off of the sink from A inside the window
XMADZ adj wdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink from node A (up to 20 uA)
XMADK IIN_DN adj VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* c hold: the same OTA, c at the IBS_P pin against rdc (net output I(c side) - I(rdc side)); tail
* 4 N units, 10 uA, only in windup
XMAET aet0 vbw VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* its enable switch
XMAEE aet wd aet0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input on c (IBS_P)
XMAEA aepa IBS_P aet VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* input on rdc
XMAEB aepb rdc aet VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference-side load diode
XMAEPA aepa aepa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror: sources I(reference side) into the output node
XMAEQA gcd aepa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A-side load diode
XMAEPB aepb aepb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its mirror into an nfet diode
XMAEQB aenb aepb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet diode
XMAENB aenb aenb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its mirror: sinks I(A side) from the output node
XMAEMB gcd aenb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* c hold output diode (pfet_01v8: XMCDS leaks only pA into c inside the window; current into the
* Down c moves Idn, ~0.3% for 65 nA at ff/85 C)
XMCDD gcd gcd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-off of the c hold inside the window
XMCDP gcd wd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* c hold source into node c (IBS_P), x2 the diode: up to 20 uA against the shifter's pull through
* XRS
XMCDS IBS_P gcd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- power-down: while PD is high every branch is cut at its bias and every node that could
* otherwise wake on its own (from leakage, at ff/85 C) is held; each switch is a small normal-
* threshold device, off to leakage (pA; the pfets at l=0.5, since at l=0.15 a pfet_01v8 w=0.42
* leaks ~1 nA at ff/85 C/1.98 V, device run) in normal operation, on a node's rail side, and none sits
* in a matched pair's path. nfets pull to VSS with their gate on PD, pfets to VDD on PDB.
* Wake-up runs in two steps. PD releases the bias generator alone (the IREF pin, VCN, VBP, VCP),
* with VCN pulled up until PDL falls (XMPVCA/XMPVCB) so that the pin does not overshoot;
* everything it feeds stays held on the late line PDL until the P units have charged the release
* capacitor. Released together, the follower, half biased for microseconds (VBN up, VBP still at
* VDD), drove X to a rail, and the off PMOS main switch, its source at VDD, leaked ~1 uA into
* OUT (pdwake bench, ff/85 C/1.98 V: 715 fC at PD falling).
* IREF pin to VSS: the reference's 10 uA, if its source still runs, goes to VSS at ~5 mV; VBN
* follows through XRVBN, so every N unit, the start-up device XMSU and the DAC are off
XMPDI IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* N-unit cascode gate to VSS
XMPDVCN VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VCN pulled up while the bias wakes (PD low, PDL still high): two nfets in series from VDD, gates
* on PDL and PDB, take VCN to about VDD - VT at once, so that the IREF diode's cascode conducts as
* soon as IREF flows and the pin rises only to its VBN level. Left to XMSU, whose VGS is the pin's
* own rise, VCN lagged, and IREF's 10 uA took the pin and VBN to 1.2 V for ~0.8 us (ff/85 C/1.62 V):
* every N unit ran at several times its current against the holds on PDL, the follower's class-AB
* hold and the Up node-A hold gave way, and X, PU and PN went to VDD before PDL fell (pdwake bench:
* 1575 fC into OUT). The stack also starts the bias after the supply ramp (PDL is high until the
* release capacitor charges). Off to leakage in normal operation (PDL low) and in PD (PDB low);
* VCN's diode XMNCN takes it back to its level once PDL falls
XMPVCA vcw PDL VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPVCB VCN PDB vcw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P-unit gate and cascode gate to VDD: every P unit off
XMPDVBP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDVCP VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- the late line PDL: held high in power-down, released once the P units (VBP) are up
* release capacitor's charge source: one P unit, 2.5 uA once VBP is up (no current once rdy is at VDD)
XMRDS rdy VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* release capacitor, ~1.6 pF (kit MIM): 2.5 uA take it to the inverter's threshold in ~0.6 us
XCRDY rdy VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* held empty in power-down
XMRDP rdy PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first inverter on the slow ramp: long devices (l=1) limit its crossing current to ~10 uA
XMRI1N rdyb rdy VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRI1P rdyb rdy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second inverter: rdyo high once released
XMRI2N rdyo rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRI2P rdyo rdyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PDL = not (PDB and rdyo): a NAND (series nfets, parallel pfets; pfets at l=0.5 for leakage)
XMRNA PDL PDB rn1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRNB rn1 rdyo VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPA PDL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPB PDL rdyo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PDLB, its complement (drives ~20 gates)
XMRLN PDLB PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRLP PDLB PDL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.00 ps=4.00
* the shifter lines off: vbsn to VSS, vbsp to VDD
XMPDBN vbsn PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDBP vbsp PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the servos' outputs parked off: suo to VDD (XMSRVN off), sdo to VSS (XMSRVP off)
XMPDSU suo PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDSD sdo PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the Up copy line to VSS (the Up replica's feed off) and the Up start-up detector held quiet
XMPDCF vcpf PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDSX sxu PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the cascode gates parked off: VCASP to VDD, VCASN to VSS
XMPDCP VCASP PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDCN VCASN PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the mirrors off: Up node A and node c to VDD (M3, M2, M4 off), Down node A and c to VSS
XMPDAU IIN_UP PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDCU IBS_N PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDAD IIN_DN PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDCD IBS_P PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the anti-windup detectors held at "inside the window": the Up detector's first stage output deu
* to VDD and wu to VSS; the Down detector's ded to VSS and wdb to VDD (the holds stay off)
XMPDDU deu PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDWU wu PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDDD ded PDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDWD wdb PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire-load estimates (schematic only, removed once drawn)
Cw_VBN VBN VSS 50f
Cw_VCN VCN VSS 50f
Cw_VBP VBP VSS 50f
Cw_VCP VCP VSS 50f
Cw_VCASN VCASN VSS 20f
Cw_VCASP VCASP VSS 20f
Cw_rdc rdc VSS 10f
Cw_ruc ruc VSS 10f
Cw_suo suo VSS 10f
Cw_sdo sdo VSS 10f
Cw_vbsn vbsn VSS 30f
Cw_vbsp vbsp VSS 30f
Cw_vcpy vcpy VSS 20f
.ends cp_bias