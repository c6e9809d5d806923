* cp_top: the Bohem charge pump macro.
* Ports:
*   VDD, VSS            supply, 1.62 to 1.98 V, -20 to 85 C
*   IREF                10 uA reference current input, sunk into an NMOS diode (pin near 0.7 V)
*   UP, DN              CMOS inputs from the phase detector
*   TRIM0 .. TRIM4      static CMOS trim code, offset binary, TRIM4 the MSB: code 16 = 0,
*                       code 0 = -8% of Iup, code 31 = +7.5% of Iup; LSB 0.5% of Icp
*   PD                  static CMOS: high powers the macro down, OUT three-stated, UP and DN
*                       ignored; a running IREF is sunk to VSS at its pin
*   RANGE               static CMOS: high selects the second current range, Icp2 = 80 uA (the
*                       20 uA pump with its trim, plus cp_boost's 60 uA)
*   OUT                 to the loop filter, window 0.4 V to VDD - 0.4 V
* Leaf cells are defined in their own files; cp_core in cells/cp_core.sp.
.subckt cp_top VDD VSS IREF UP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD RANGE OUT
* mode inputs: the power-down line; UP and DN gated by the late power-down line (cp_bias)
XMODE VDD VSS PD RANGE UP DN pdlb pdi pdbi upg dng rgi rgbi cp_mode
* bias generator: cascode biases, Down reference source, cascode replicas, level-shifter currents,
* and the anti-windup, which reads OUT and node A of the Up mirror (iin_up)
XBIAS VDD VSS IREF vbn vcn vbp vcp iin_dn vcasn vcasp ibs_n ibs_p iin_up OUT pdi pdbi pdl pdlb cp_bias
* trim DAC: sinks the Up reference, 0.92 + code/200 of 10 uA
XTRIM VDD VSS vbn vcn TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 iin_up cp_trim
* core: both mirrors and the steering switches
XCORE VDD VSS iin_up iin_dn vcasp vcasn ibs_n ibs_p upg dng OUT x cp_core
* the second range's booster: 60 uA more each way in range 2, steered as the core's
XBOOST VDD VSS vbn vcn vbp vcp rgi rgbi upg dng OUT x cp_boost
* dummy-node follower: holds x at V(OUT) (in power-down its tracker does)
XFOL VDD VSS vbn vcn vbp vcp OUT x pdl pdlb rgi rgbi cp_follower
* wire-load estimates (schematic only): bias nets run across the macro
Cw_vbn vbn VSS 30f
Cw_vcn vcn VSS 30f
Cw_vbp vbp VSS 30f
Cw_vcp vcp VSS 30f
Cw_iin_up iin_up VSS 20f
Cw_iin_dn iin_dn VSS 20f
Cw_vcasn vcasn VSS 20f
Cw_vcasp vcasp VSS 20f
Cw_ibs_n ibs_n VSS 20f
Cw_ibs_p ibs_p VSS 20f
.ends cp_top
