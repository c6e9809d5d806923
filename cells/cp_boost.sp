* cp_boost: the second current range's booster of the Bohem charge pump: 60 uA Up and Down sources
* with their own steering switches, in parallel with the 20 uA pump, on only in range 2.
*
* Ports (order fixed):
*   VDD, VSS  supply, 1.62 to 1.98 V / 0 V
*   VBN, VCN  in, N-unit bias from cp_bias (nfet_01v8 w=10 l=5 under w=10 l=1 sinks 2.5 uA); gates only
*   VBP, VCP  in, P-unit bias from cp_bias (pfet_01v8_lvt w=15 l=5 under w=15 l=1 sources 2.5 uA);
*             gates only
*   RG, RGB   in, range 2 enabled (cp_mode: RANGE high and the macro awake) and its complement
*   UP, DN    in, the gated UP and DN (cp_mode UPG, DNG), as cp_core's switches get them
*   OUT       out, to the loop filter: 60 uA sourced on UP, sunk on DN, in range 2
*   X         out, the dummy branches' node (cp_follower): the boosters' current while idle
* Currents: in range 1 none but leakage (the sources' gates at their rails, the feeds cut, the
* switches frozen with the twins on); in range 2 the feeds' 2 x 10 uA and the two 60 uA sources.
*
* Why a booster, not the 20 uA mirrors scaled: range 2 asks Icp2 = 80 uA within 5%, mismatch
* within 5% of 80 uA and each current within 10% of its mid-rail value across the window, not a
* match of 1%. Four times the current through the enhanced mirrors needs ~0.74 V of stack at each
* window edge against 0.4 V, and leaves the replicas, the M3 replicas and the shifter lines at their
* range-1 levels; slices of the mirrors switched onto node c would triple its capacitance and cut
* the loops' margin (~40 deg). Plain sources at the bias units' own density carry 60 uA with
* ~0.15 V of headroom each, need no loop, and leave the 20 uA path, its trim and every range-1 row
* as they were: range 2 is 20 uA of the trimmed pump plus 60 uA of these.
*
* Sources: 24 units' worth each, at the units' W/L (P unit w=15 l=5, N unit w=10 l=5), mirrored
* 6:1 from a diode of 4 units fed 10 uA by 4 cascoded units of the other kind, so that the ratio
* is the units' and the diode's 10 uA charges the sources' gates (~15 pF on the Up side) within a
* microsecond. No cascode: at l=5 the sources' output resistance keeps each current within a few
* percent over the window, and the headroom stays ~0.37 V at each edge.
* Simulated: in the whole macro, the benches window_r2, loop_r2, range and power (range 2) at the
* four sign-off corners in the sign-off run named in README.md (Results), range at the crossings,
* and every range-1 bench with the boosters off. Range-2 rows missed there: mismatch_r2 at tt and
* x_peak_r2 (signoff/pending). Not simulated: mismatch in range 2, its layout.
.subckt cp_boost VDD VSS VBN VCN VBP VCP RG RGB UP DN OUT X
* Logic pfets at l=0.18, as in cp_mode (leakage at ff/85 C).
* ---- Up source: 60 uA out of pu2 ----
* feed: 4 N units (10 uA) under a 4-unit cascode, then the enable switch (on in range 2)
XMUF1 uf0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMUFC uf1 VCN uf0 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMUFE gbu RG uf1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode: 4 P units (w=60 l=5) at 10 uA
XMUD gbu gbu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* gate line to VDD in range 1 (sources off); l=0.5 for pA of leakage in range 2
XMUOF gbu RG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the source, 4 x 6 P units (w=90 l=5 each, 15 uA each): 6 x the diode
XMUS1 pu2 gbu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=5 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMUS2 pu2 gbu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=5 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMUS3 pu2 gbu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=5 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMUS4 pu2 gbu VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=5 ad=26.1 as=26.1 pd=180.58 ps=180.58
* ---- Down source: 60 uA into pn2 ----
* feed: 4 P units (10 uA) under a 4-unit cascode, then the enable switch (on in range 2)
XMDF1 df0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMDFC df1 VCP df0 VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMDFE gbd RGB df1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode: 4 N units (w=40 l=5) at 10 uA
XMDD gbd gbd VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gate line to VSS in range 1
XMDOF gbd RGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the sink, 4 x 6 N units (w=60 l=5 each, 15 uA each)
XMDS1 pn2 gbd VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMDS2 pn2 gbd VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMDS3 pn2 gbd VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMDS4 pn2 gbd VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* ---- steering: pu2 and pn2 to OUT or X, as cp_switch steers PU and PN, switches 3 x wider ----
* UP and DN are taken only in range 2 (RG): in range 1 the switches rest with the twins on and
* inject nothing into OUT on the pump's events. NANDs: uen = not (UP and RG), den = not (DN and RG),
* high while idle
XMNue1 uen UP ue0 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNue2 ue0 RG VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPue1 uen UP VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPue2 uen RG VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNde1 den DN de0 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNde2 de0 RG VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPde1 den DN VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPde2 den RG VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
* PMOS main switch pu2 -> OUT (on while UP): lvt, 3 x cp_switch's (w=30 l=0.35) for 60 uA
XMPM2 OUT gpm2 pu2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* PMOS twin pu2 -> X, the same size
XMPD2 X gpt2 pu2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* NMOS main switch pn2 -> OUT (on while DN): 3 x cp_switch's (w=4.5 l=0.15)
XMNM2 OUT gnm2 pn2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* NMOS twin pn2 -> X, the same size
XMND2 X gnt2 pn2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* Drivers as cp_switch's: from uen (and den), two matched two-stage paths, an inverter pair and a
* transmission gate then an inverter; the last stages skewed as cp_switch's, so that the PMOS
* pair's gates cross low and the NMOS pair's cross high: make before break.
* gpt2 = UP (twin off while UP): transmission gate held on (l=0.2, as cp_switch's), then a
* skewed inverter (strong pull-down)
XMNut uet VDD uen VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMPut uet VSS uen VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNua gpt2 uet VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPua gpt2 uet VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
* gpm2 = not UP (main on while UP): an inverter, then the same skewed inverter
XMNub upe uen VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMPub upe uen VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNuc gpm2 upe VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPuc gpm2 upe VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
* gnm2 = DN (main on while DN): transmission gate, then a skewed inverter (strong pull-up)
XMNdt det VDD den VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMPdt det VSS den VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNda gnm2 det VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.3 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPda gnm2 det VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gnt2 = not DN (twin on while idle): an inverter, then the same skewed inverter
XMNdb dne den VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMPdb dne den VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNdc gnt2 dne VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.3 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPdc gnt2 dne VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire-load estimates (schematic only, removed once drawn)
Cw_gbu gbu VSS 30f
Cw_gbd gbd VSS 30f
Cw_pu2 pu2 VSS 20f
Cw_pn2 pn2 VSS 20f
.ends cp_boost
