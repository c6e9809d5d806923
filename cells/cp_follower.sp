* cp_follower: unity-gain class-AB buffer that holds X, the node of the switches' dummy branches,
* at V(OUT), so that PU and PN do not jump when they are steered.
*
* Ports (order fixed):
*   VDD, VSS  supply, 1.62 to 1.98 V, VSS = 0
*   VBN, VCN  in, N-unit bias from cp_bias (nfet_01v8 w=10 l=5 under w=10 l=1 sinks 2.5 uA); gates only
*   VBP, VCP  in, P-unit bias from cp_bias (pfet_01v8_lvt w=15 l=5 under w=15 l=1 sources 2.5 uA); gates only
*   OUT       in, sensed only: the gates of XMNONN and XMNONP, no DC current; 0.4 V to VDD - 0.4 V
*   X         out, follows OUT; carries 5.06 pF of MIM inside this cell; sources or sinks up to 20 uA
*             (the idle mirror's current when only one of UP, DN is active) plus C_X times the slope of OUT
*   PD, PDB   in, the late power-down line and its complement (cp_bias PDL, PDLB): high in
*             power-down and while the bias wakes; the follower's output stage is then held off
*             and the tracker below holds X near V(OUT) (the tracker also runs in normal
*             operation, where the follower overrides it)
*   RG, RGB   in, cp_mode's gated range line (RANGE and the macro awake) and its complement: RG
*             high switches in the range-2 branches at the end of this file (low in power-down)
*
* Topology: complementary input pairs (nfet_01v8_lvt and pfet_01v8_lvt in weak inversion, 5 uA tails
* without cascodes, so that the pairs overlap across the window at ss/-20 C), a folded-cascode summing
* stage, a floating class-AB control (XMB1, XMB2, biased by the replica stacks XMD1..XMD4) driving a
* push-pull output (XMPO, XMNO), and cascoded Miller compensation from X into both output-side
* folding nodes. X reaches the inverting inputs only as the gates of XMINVN and XMINVP; nothing else
* in the cell connects to those gates.
* The cascoded Miller path forms an inner loop X -> XCC1/XCC2 -> folding node -> cascode XM8/XM12 ->
* gate of XMPO/XMNO -> X that the loop bench's cut at the XMINV* gates does not open: the summing
* branches carry 10 uA (cascode gm ~145 uS p, ~220 uS n) so that the cascodes' pole gm/Cc stays above
* that loop's crossover, and the output devices are short (l=0.5, more gm per gate capacitance) at
* 25 uA rest. The Miller caps (~1.5 pF) set the outer loop near 60 deg at fast_hot with UP alone
* (the output nfet near its least current); 1.09 pF gave 53.7 deg there.
* The OUT-side input devices' gate capacitance is the only path from this cell's inner nodes to OUT:
* on a single-sided event the idle mirror's 20 uA steps into X, the tails move with X - OUT and that
* capacitance carries the move onto OUT (docs/failures.md F12). The pairs are at a quarter of their
* former gate area at the same W/L (same gm in weak inversion): n w=10 l=0.5, p w=20 l=0.5.
*
* Currents (schematic, tt, 27 C, 1.8 V, OUT = 0.9 V, idle): about 57 uA from VDD at rest, plus what X
* sources. Branches: p tail 5, top folding sources 2 x 12.5 (n tail 5 and the two 10 uA summing
* branches come out of these), class-AB bias stacks 2 x 2.5, output stage about 25 uA at rest.
*
* Simulated, schematic, in the integrated macro through the project's benches (real cp_bias, switch
* and mirrors on X). Loop bench (cut at the XMINV* gates, three steering states at 0.4 V, 0.7 V,
* VDD/2, VDD - 0.4 V): PM at least 72.9 deg at tt, 76.4 slow_cold, 69.4 slow_hot, 61.6 fast_hot;
* UGF 2.3 to 5.3 MHz. Pump bench: peak |X - OUT| 25.9 mV at tt (most of it the lag behind OUT's
* 1 mV/ns ramp), 25.1 slow_cold, 33.7 slow_hot, 32.8 fast_hot; OUT current within 2% of its average
* at most 0.69 ns after the edge; from 1 ns after an edge it stays within 0.31% (UP) and 0.40% (DN)
* of its settled value at tt. Charge bench: peak |X - OUT| at most 21.5 mV (fast_hot).
* The power-down section and the tracker: benches pdleak and pdwake at the four sign-off corners and
* the crossings (the sign-off run named in README.md, Results; docs/crossings.md).
* Not simulated: mismatch, start-up of this cell alone, layout.
.subckt cp_follower VDD VSS VBN VCN VBP VCP OUT X PD PDB RG RGB
* n-pair tail: two VBN units wide (5 uA), no cascode so the tail needs only ~0.15 V for the input-pair overlap
XMTN tn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* n pair, inverting input (gate on X): lvt, 2.5 uA in weak inversion for the overlap budget; W/L 20 at l=0.5, small gate (OUT coupling)
XMINVN ta X tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* n pair, non-inverting input (gate on OUT, senses only); same size as XMINVN
XMNONN tb OUT tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* p-pair tail: two VBP units wide (5 uA), no cascode
XMTP tp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* p pair, inverting input (gate on X): lvt, own n-well on its source (no body effect), weak inversion; W/L 40 at l=0.5, small gate
XMINVP ba X tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* p pair, non-inverting input (gate on OUT); same size as XMINVP
XMNONP bb OUT tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* top folding source, five VBP units wide: 12.5 uA = n-pair side 2.5 + summing branch 10
XM5 ta VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=5 ad=21.75 as=21.75 pd=150.58 ps=150.58
* top folding source, output side; same as XM5
XM6 tb VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=5 ad=21.75 as=21.75 pd=150.58 ps=150.58
* top cascode, mirror side: four VCP units (10 uA), into the bottom mirror input; matches XM8
XM7 gm VCP ta VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* top cascode, output side: four VCP units (10 uA, gm ~145 uS): its pole gm/Cc ~21 MHz keeps the inner Miller loop damped; drives the output pfet gate
XM8 gp VCP tb VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* bottom mirror input (gate on its cascode drain), 12.5 uA = branch 10 + p-pair side 2.5
XM9 ba gm VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* bottom mirror output; same as XM9
XM10 bb gm VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* bottom cascode, mirror side: four VCN units (10 uA); matches XM12
XM11 gm VCN ba VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* bottom cascode, output side: four VCN units (10 uA, gm ~220 uS), the n half of the inner Miller loop; drives the output nfet gate
XM12 gn VCN bb VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* floating class-AB control, p half: four times the first-round width for four times the branch current (~5 uA each of XMB1, XMB2); with XMD1/XMD2 it sets the output pfet rest current
XMB1 gn vbp2 gp gp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* floating class-AB control, n half: shares the XM8 branch current with XMB1; with XMD3/XMD4 it holds the output nfet at its rest current
XMB2 gp vbn2 gn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output pfet: 8 x XMD1, about 25 uA at rest (tt, mid-rail); l=0.5 for gm per gate capacitance (the inner loop's gain is gm*Cc/C(gp)); sources the 20 uA load
XMPO X gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* output nfet: 8 x XMD3, about 25 uA at rest, l=0.5 as XMPO; sinks the 20 uA load
XMNO X gn VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* p-side class-AB bias sink: one VBN unit (2.5 uA), no cascode
XMS1 vbp2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica of XMB1 at half its width and current (2.5 uA): same density
XMD2 vbp2 vbp2 d1 d1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of the output pfet, 1/8 of its width at 2.5 uA, same length
XMD1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* n-side class-AB bias source: one VBP unit (2.5 uA), no cascode
XMS2 vbn2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* replica of XMB2 at half its width and current (2.5 uA)
XMD4 vbn2 vbn2 d3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica of the output nfet, 1/8 of its width at 2.5 uA, same length
XMD3 d3 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascoded Miller capacitor into the top folding node, ~1.5 pF: sets the outer loop (PM >= 61.6 deg at fast_hot)
XCC1 tb X sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* cascoded Miller capacitor into the bottom folding node, ~1.5 pF
XCC2 bb X sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* C_X, part 1 of 4: 1.26 pF each, 5.06 pF on X in all (at least 5 pF; more would slow the tracking of OUT's ramp)
XCX1 X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* C_X, part 2 of 4: 1.26 pF each, 5.06 pF on X in all (at least 5 pF)
XCX2 X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* C_X, part 3 of 4: 1.26 pF each, 5.06 pF on X in all (at least 5 pF)
XCX3 X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* C_X, part 4 of 4: 1.26 pF each, 5.06 pF on X in all (at least 5 pF)
XCX4 X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* ---- power-down ----
* In power-down cp_bias takes VBN, VCN to VSS and VBP, VCP to VDD, which stops every branch above;
* the output devices' gates are held at their rails so that neither floats on.
* output pfet's gate to VDD in power-down. Strong (w=2 l=0.5, ~200 uA): while the macro wakes, the
* biases come up with this line still high and the folding branches pull on gp with ~12 uA (a w=0.42
* hold let gp fall to 1.0 V and XMPO took X to VDD, pdwake bench at ff/85 C/1.98 V); l=0.5 so that
* it leaks pA into gp in normal operation (normal threshold)
XMPDG gp PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output nfet's gate to VSS in power-down, as strong
XMPDN gn PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the class-AB pair between gp and gn held off too (else it conducts from gp at VDD to gn at VSS):
* XMB1's gate vbp2 to VDD, XMB2's gate vbn2 to VSS
XMPDB1 vbp2 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPDB2 vbn2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- tracker: holds X near V(OUT) in power-down and while the macro wakes ----
* With the pump powered down, both mirrors' outputs reach X through the twins; the lvt devices
* on X (this cell's XMPO, the Up mirror's M4 and M3) leak into it, ~1 nA at tt and ~0.3 uA at
* ff/85 C/1.98 V (device runs: XMPO 0.84 nA / 285 nA, the Up output stack 0.09 / 28 nA, X at
* 0.9 V). Left alone X would rise to VDD and take PU with it, and the off PMOS main switch would
* leak from PU into OUT at VSG = 0 (3 to 8 nA at tt). The tracker is a diamond buffer: two input
* followers on OUT (XMTQ1 pfet up, XMTQ2 nfet down) drive a complementary output pair (XMTQ3,
* XMTQ4) whose sources meet at X; each nfet sits in its own isolated p-well on its source, so
* the two VGS and two VSG match and X stays within ~0.1 V of OUT at rest. The output pair sinks
* or sources far more than its rest current (weak inversion), the leakage into X included.
* It needs no reference: a string of 20 long normal-threshold pfets, gates at VSS, sets ~25 nA
* (tt; ~15 nA at ss/-20 C/1.62 V, ~40 nA at ff/85 C/1.98 V), mirrored to the followers.
* Accuracy that is enough: an off main switch leaks little while the switch's terminals stay
* ~0.4 V from the rail its gate is at, and X within 0.1 V of OUT keeps PU and PN there.
* It runs always (~0.1 uA at tt): in normal operation the follower holds X and the tracker's
* weak-inversion output adds at most a few hundred nA for it to absorb; switched on only with PD
* it would hand X over while the bias wakes, the moment the follower cannot hold it.
* bias string, 20 pfets w=0.42 l=20 in series, gates at VSS, ~25 nA at tt
XMTS1 ts1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS2 ts2 VSS ts1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS3 ts3 VSS ts2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS4 ts4 VSS ts3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS5 ts5 VSS ts4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS6 ts6 VSS ts5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS7 ts7 VSS ts6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS8 ts8 VSS ts7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS9 ts9 VSS ts8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS10 ts10 VSS ts9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS11 ts11 VSS ts10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS12 ts12 VSS ts11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS13 ts13 VSS ts12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS14 ts14 VSS ts13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS15 ts15 VSS ts14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS16 ts16 VSS ts15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS17 ts17 VSS ts16 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS18 ts18 VSS ts17 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS19 ts19 VSS ts18 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS20 trb VSS ts19 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reference diode (weak inversion, l=4 for matching with its mirrors)
XMTRD trb trb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink of the nfet input follower (1:1)
XMTRN tg2 trb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feed of the pfet diode (1:1)
XMTRF tpb trb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet diode
XMTPD tpb tpb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source of the pfet input follower (1:1)
XMTPS tg1 tpb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input follower up: tg1 = OUT + VSG (a gate on OUT, ~2 fF)
XMTQ1 VSS OUT tg1 tg1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input follower down: tg2 = OUT - VGS; isolated p-well on its source
XMTQ2 VDD OUT tg2 tg2 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output nfet: X = tg1 - VGS; half the followers' W/L for a rest current below theirs
XMTQ3 VDD tg1 X X sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output pfet: X = tg2 + VSG
XMTQ4 VSS tg2 X X sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- range 2 (RG high, RGB low): a faster follower for OUT's 80 uA slope ----
* In range 2 OUT moves ~3.7 mV/ns through a pulse and the idle side's 80 uA steps into X. With range
* 1's 5 uA tails the pairs slew on the Miller capacitors (~1.7 mV/ns) and X lagged 154 to 190 mV
* (docs/failures.md F24). Here each tail is four times range 1's, each summing branch four times and
* the output stage's rest current three times, while the Miller capacitors stay: the pairs' gm and
* slew rise about four times, and the cascodes' and the output stage's gm lift the poles above the
* higher crossover. Six-times tails gave 49.4 deg at fast_hot (loop bench in range 2, DN alone at
* VDD - 0.4 V; row pm_fol_r2, 50 deg). Simulated (extracted core): loop bench in range 2 at fast_hot,
* follower 57.3 to 71.2 deg, UGF 8.6 to 15.9 MHz; X 71.7 mV behind OUT at most in a 50 ns UP pulse
* from 0.4 V at fast_hot (x_peak_r2 missed: docs/failures.md F24); range 1 is as above, every branch
* here being off. In the whole sign-off of .ci/run on a clean clone of c2d5e2b, every bench at the
* four corners with this section: pm_fol_r2 at least 57.3 deg (fast_hot), x_peak_r2 61.0 to 70.1 mV,
* pm_fol at least 61.2 deg (fast_hot), pd_idd at most 1.46 uA (fast_hot). Every branch here is cut by its own
* switch while RG is low (range 1, power-down, waking: cp_mode's gated range line) and is fed from VBN
* or VBP, which power-down takes to the rails as well. The switches sit on the tails' common nodes and
* on both legs of each folded pair alike: no matched pair gains a device its twin lacks.
* n tail +15 uA (six VBN units), switched on its drain
XMRTN tn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMRTNS tn RG tn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p tail +15 uA (six VBP units), switched on its drain
XMRTP tp2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=5 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMRTPS tp RGB tp2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* top folding sources +37.5 uA each (fifteen VBP units): the n pair's 7.5 more a side and 30 more in
* each summing branch (40 uA: the cascodes' gm and their pole rise with it)
XMR5 ta5 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=225 l=5 ad=65.25 as=65.25 pd=450.58 ps=450.58
XMR5S ta RGB ta5 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the same on the output side, as XMR5
XMR6 tb6 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=225 l=5 ad=65.25 as=65.25 pd=450.58 ps=450.58
XMR6S tb RGB tb6 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* class-AB bias stacks +5 uA each (two units): the replicas at three times their current set the
* output stage's rest current at about three times range 1's, at the floating pair's four-times branch
XMRS1 s1b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRS1S vbp2 RG s1b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n-side stack's source, as XMRS1
XMRS2 s2b VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMRS2S vbn2 RGB s2b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire-load estimates (schematic only, removed once drawn)
Cw_tb tb VSS 10f
Cw_bb bb VSS 10f
Cw_gp gp VSS 15f
Cw_gn gn VSS 15f
Cw_gm gm VSS 10f
Cw_x X VSS 30f
.ends cp_follower
