* cp_switch: current-steering switches with dummy branches and local drivers (Bohem charge pump)
*
* Ports (order fixed):
*   VDD, VSS  supply, 1.62 to 1.98 V / 0 V
*   UP, DN    inputs, CMOS levels from the phase detector; UP high steers PU to OUT,
*             DN high steers PN to OUT; low steers each to X
*   PU        input current node: Up mirror output, 20 uA sourced in
*   PN        input current node: Down mirror output, 20 uA sunk out
*   OUT       output to the loop filter, window 0.4 V to VDD - 0.4 V
*   X         dummy-branch node, held at V(OUT) by cp_follower
* Currents: PU and PN always conduct (20 uA each, to OUT or X); VDD draws only the drivers'
* switching current (no static current).
*
* Topology: PMOS main switch PU->OUT and PMOS twin PU->X; NMOS main PN->OUT and twin PN->X.
* Each input makes its true and complement gate signals through two matched two-stage paths,
* inverter-inverter and transmission gate-inverter, so both come out after about the same delay.
* The last stages of the PMOS pair are skewed (strong pull-down, weak pull-up) so the pair's
* gates cross low and both switches are on at the crossing; the NMOS pair's last stages are
* skewed the other way (crossing high). PU and PN never float (make before break).
* Driver sizes: each stage is 2.5 times the minimum inverter (stage 1 nfet w=1.05, pfet w=2.1), so
* that the last stages swing the switch gates, which carry about 20 fF of the drawn core's wiring
* each (extracted), within a fraction of a 1 ns event at ss, -20 C, 1.62 V; the skew ratios of
* the last stages set the crossing, their absolute width the speed.
* Where gate drive runs short (PMOS near OUT = 0.4 V, NMOS near VDD - 0.4 V) the switch saturates:
* PU rides 0.30 V (tt, 1.62 V) to 0.47 V (ss) above OUT at 0.4 V, PN 0.51 V (tt) to 0.60 V (ss)
* below OUT at VDD - 0.4 V; both mirrors keep ample headroom there.
* Simulated (schematic; ideal 20 uA bench sources into PU and out of PN, each with 1 pF and
* 10 MOhm to its rail; the project loop filter on OUT; X held at V(OUT) through 1 kOhm, 5 pF;
* UP/DN through 500 Ohm with 100 ps edges):
*   tt 27 C: drops 27 mV (PMOS at w=5, OUT = 1.22 V) and 21 mV (NMOS, OUT = 0.4 V) at 1.62 V;
*   net charge per coincident 1 ns event -0.07 fC (VDD/2), -0.47 fC (0.4 V), +0.19 fC (1.4 V);
*   UP-only / DN-only 1 ns pulses +20.00 / -20.13 fC; PU and PN move under 8 mV at any edge;
*   input load 5 to 7 fF; drivers draw about 2.8 uW from VDD at one coincident event per 40 ns.
*   Nominal corners (ss/ff/sf/fs, -20/27/85 C, 1.62/1.8/1.98 V): net charge within -1.04..+0.51 fC,
*   edge drops at most 34 mV (ss, 85 C, 1.62 V). Mismatch, extracted layout and real mirrors
*   on PU/PN were not simulated. Those block figures are from the PMOS pair at w=5, the NMOS pair
*   at nfet_01v8 w=1.5 and drivers of the minimum size.
* In the whole macro with the PMOS pair at w=10 (schematic, DC with UP held high, OUT at
* VDD - 0.4 V): PU - OUT 11 mV at tt, 16 mV at slow_hot (33 mV at w=5), which M3 of cp_mirror_up
* keeps as headroom at the window's top edge. Charge bench, extracted core, drivers at 2.5 x:
* net charge -0.89 to 0.64 fC (tt), -0.73 to 1.16 (slow_cold), -0.65 to 0.76 (slow_hot), 0.33 to
* 1.65 (fast_hot); staggered events within -1.3 to 3.7 fC beyond Icp * dt. With the NMOS pair at
* nfet_01v8_lvt w=3 (charge bench, extracted core, commit d4b7945): net charge -0.64 to 0.44 fC
* (tt), -0.58 to 1.59 (slow_cold), -0.27 to 0.58 (slow_hot), 0.70 to 1.59 (fast_hot); staggered
* events within -2.1 to 3.4 fC; x_peak at most 21.2 mV (fast_hot).
.subckt cp_switch VDD VSS UP DN PU PN OUT X
*
* ---- steering switches ----
* PMOS main switch, on while UP is high: lvt (pfet_01v8 needs VSG near 1.24 V); w=10 l=0.35 drops 16 mV at 20 uA at OUT = VDD - 0.4 V (slow_hot): the Up output stack's headroom at the top edge
XMPM OUT gpmain PU VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=5.0 as=5.0 pd=21.0 ps=21.0
* PMOS twin to X, on while UP is low: same size as the main switch, so PU sits at the same level in both states
XMPD X gptwin PU VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=5.0 as=5.0 pd=21.0 ps=21.0
* NMOS main switch, on while DN is high: lvt w=3 l=0.15 stays in triode up to mid-rail, so PN follows
* OUT there as PU does and the two sides' slew losses can match at mid-rail (nfet_01v8 w=1.5 saturates
* near mid-rail and PN lags OUT there; docs/failures.md F25); gate 0.45 um2 for low injection
XMNM OUT gnmain PN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.5 as=1.5 pd=7.0 ps=7.0
* NMOS twin to X, on while DN is low: same size as the main switch, so PN sits at the same level in both states
XMND X gntwin PN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.5 as=1.5 pd=7.0 ps=7.0
*
* ---- UP driver: gptwin follows UP, gpmain is its complement ----
* UP path a, stage 1 NMOS: 2.5 x the minimum inverter; input load about 15 fF
XMNup1 upb UP VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* UP path a, stage 1 PMOS: twice the NMOS width, threshold near mid-supply
XMPup1 upb UP VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* UP path a, stage 2 NMOS -> gptwin: strong pull-down, weak pull-up: falling edges lead, the PMOS pair's gates cross low
XMNup2 gptwin upb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* UP path a, stage 2 PMOS: the other half of that skew
XMPup2 gptwin upb VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* UP path b, stage 1 NMOS of a transmission gate held on: l=0.2 sets its delay to path a's stage 1 (tuned on the crossing, tt)
XMNupt upt VDD UP VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* UP path b, stage 1 PMOS of the transmission gate (gate at VSS), same length
XMPupt upt VSS UP VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.2 ad=0.609 as=0.609 pd=4.78 ps=4.78
* UP path b, stage 2 NMOS -> gpmain: same skewed inverter as path a's stage 2
XMNup3 gpmain upt VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* UP path b, stage 2 PMOS: as path a's
XMPup3 gpmain upt VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* ---- DN driver: gnmain follows DN, gntwin is its complement ----
* DN path a, stage 1 NMOS: 2.5 x the minimum inverter; input load about 15 fF
XMNdn1 dnb DN VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* DN path a, stage 1 PMOS: twice the NMOS width, threshold near mid-supply
XMPdn1 dnb DN VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* DN path a, stage 2 NMOS -> gnmain: strong pull-up, weak pull-down: rising edges lead, the NMOS pair's gates cross high
XMNdn2 gnmain dnb VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.3 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* DN path a, stage 2 PMOS: the other half of that skew
XMPdn2 gnmain dnb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* DN path b, stage 1 NMOS of a transmission gate held on: l=0.2 sets its delay to path a's stage 1 (tuned on the crossing, tt)
XMNdnt dnt VDD DN VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* DN path b, stage 1 PMOS of the transmission gate (gate at VSS), same length
XMPdnt dnt VSS DN VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.2 ad=0.609 as=0.609 pd=4.78 ps=4.78
* DN path b, stage 2 NMOS -> gntwin: same skewed inverter as path a's stage 2
XMNdn3 gntwin dnt VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.3 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* DN path b, stage 2 PMOS: as path a's
XMPdn3 gntwin dnt VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
*
.ends cp_switch
