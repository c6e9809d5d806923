* cp_mode: the mode inputs of the Bohem charge pump: the power-down line and the gating of UP and DN.
*
* Ports (order fixed):
*   VDD, VSS  supply, 1.62 to 1.98 V / 0 V
*   PD        input, static CMOS (bench: through 1 kOhm): high powers the macro down
*   RANGE     input, static CMOS (bench: through 1 kOhm): high selects the second current range
*   UP, DN    inputs, CMOS levels from the phase detector (bench: 500 Ohm, 100 ps edges)
*   PDLB      input, the late power-down line's complement from cp_bias: low in power-down and
*             until the bias is up after PD falls
*   PDI       output, PD buffered (high in power-down), to cp_bias's power-down section
*   PDBI      output, its complement
*   UPG, DNG  outputs, UP and DN gated by PDLB (low in power-down and while the macro wakes), to
*             cp_core's UP and DN and cp_boost's
*   RGI, RGBI outputs, RANGE and PDLB (range 2, the macro awake), and its complement, to cp_boost
*             and cp_follower
* Currents: static CMOS, no static current but leakage. Every pfet here is at l=0.18: off at
* ff/85 C/1.98 V a pfet_01v8 leaks ~40 nA per um of width at l=0.15 and ~0.15 nA at l=0.18 (device
* run), and in power-down half of them are off.
*
* UP and DN pass through the same two stages each (a NAND with PDLB, then an inverter), so their
* delays stay equal: the net charge of a coincident event depends on the skew of UP and DN at the
* switch drivers, not on their delay. Each stage is sized as cp_switch's first driver stage (nfet
* w=1.05, pfet w=2.1 at l=0.15, 2.5 x the minimum inverter), which drives cp_switch's input (about
* 15 fF a path, two paths) within ~50 ps.
* PD is buffered by two inverters (true polarity); PDI and PDBI each drive about 60 gates of PD
* switches, all static: speed does not matter here, and stage 2 is 4 x the minimum inverter.
* Simulated: in the whole macro, every bench of signoff/bohem.toml at the four sign-off corners in
* the sign-off run named in README.md (Results) and the crossings of docs/crossings.md (the last
* inverter's width: docs/failures.md F23). Not simulated: this cell alone, its layout.
.subckt cp_mode VDD VSS PD RANGE UP DN PDLB PDI PDBI UPG DNG RGI RGBI
* ---- PD buffer ----
* stage 1 nfet: minimum inverter (the pin sees ~3 fF)
XMNP1 PDBI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 1 pfet: twice the nfet width, threshold near mid-supply
XMPP1 PDBI PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2 nfet: 4 x the minimum, for the PD lines' gates
XMNP2 PDI PDBI VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.00 ps=4.00
* stage 2 pfet
XMPP2 PDI PDBI VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.36 ps=7.36
* ---- RANGE: RGI = RANGE and PDLB, so the booster stays off in power-down and while the macro wakes
* NAND, series nfet on RANGE (minimum sizes: RGI drives ~10 gates, static)
XMNR1 RGBI RANGE rn0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND, series nfet on PDLB
XMNR2 rn0 PDLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND, parallel pfets (l=0.5: static, pA of leakage at ff/85 C)
XMPR1 RGBI RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR2 RGBI PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RGI, the NAND's output RGBI inverted
XMNR3 RGI RGBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR3 RGI RGBI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.00 ps=4.00
* ---- UP gate: UPG = UP and PDLB ----
* NAND, series nfet on UP: stacked nfets twice the inverter's width for the same pull-down
XMNU1 upn UP un VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* NAND, series nfet on PDLB
XMNU2 un PDLB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* NAND, parallel pfet on UP
XMPU1 upn UP VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
* NAND, parallel pfet on PDLB
XMPU2 upn PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
* inverter to UPG, 4 x cp_switch's first stage
XMNU3 UPG upn VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPU3 UPG upn VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.18 ad=2.436 as=2.436 pd=17.78 ps=17.78
* ---- DN gate: DNG = DN and PDLB, the same devices as the UP gate ----
XMND1 dnn DN dn1 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMND2 dn1 PDLB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPD1 dnn DN VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPD2 dnn PDLB VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.18 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMND3 DNG dnn VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPD3 DNG dnn VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.18 ad=2.436 as=2.436 pd=17.78 ps=17.78
* wire-load estimates (schematic only, removed once drawn): the PD lines run across the macro
Cw_pdi PDI VSS 60f
Cw_pdbi PDBI VSS 60f
Cw_upg UPG VSS 10f
Cw_dng DNG VSS 10f
Cw_rgi RGI VSS 10f
Cw_rgbi RGBI VSS 10f
.ends cp_mode
