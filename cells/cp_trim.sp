* cp_trim: 5-bit offset-binary trim DAC on the Up reference branch (Bohem charge pump)
*
* Ports (order fixed):
*   VDD, VSS     supply, 1.62 to 1.98 V / 0 V
*   VBN, VCN     inputs, N-unit bias from cp_bias (nfet_01v8 w=10 l=5 under w=10 l=1 sinks 2.5 uA)
*   TRIM0..4     inputs, static CMOS levels, TRIM0 = LSB; high adds the bit
*   IOUT         output, sinks the Up reference current out of cp_mirror_up's IIN:
*                I = 9.2 uA + code * 0.05 uA (code 0: 9.2 uA, 16: 10.0 uA, 31: 10.75 uA)
* Currents: IOUT as above (from the Up mirror); from VDD about 9.2 uA at tt for the LSB
* sub-reference: 2.5 uA feed, 2.5 uA VBL pull-up, 0.5 uA sense diode, 2.5 uA sense copies,
* 1.0 uA kick threshold; the bit drivers are static CMOS.
*
* Topology: the base is four N-unit legs scaled to w=9.2 (0.92 x 4 x 2.5 uA), cascoded by VCN,
* always on (like the 4-unit IREF diode in cp_bias). The bits use a lower-density sub-reference:
* one N unit feeds 2.5 uA into a 5-unit PMOS diode (pg). The bit bus VBL (gates of 41 units of
* w=1 l=20, a few pF) is set by a current-gain loop instead of a plain diode, so that it charges
* in about half a microsecond: 5 PMOS units from pg source 2.5 uA into VBL; a cascoded diode of
* 10 bit units (gate VBL) carries the sub-diode current into a small PMOS sense diode (sd),
* whose 5 copies feed an NMOS 1:1 return mirror that sinks 5 x the sub-diode current from VBL.
* VBL settles where the sub-diode carries 0.5 uA, so each bit unit carries 0.05 uA (loop gain
* 47 dB, phase margin 55 to 58 deg: ac, broken at the return sink's gate, ideal bias, the four
* sign-off corners). A start-up kick (an NMOS follower from VDD into VBL) is on
* only while the sub-diode carries under about 40% of its current, and off (kd near VSS) at
* balance. Bit k is 2^k separate bit units, switched under its VCN cascode by an NMOS whose
* gate follows TRIMk through two inverters (true polarity). The sub-diode branch copies a bit
* branch (switch held on, cascode at the same W/L per uA) so its units see the bits' drain voltage.
* Simulated (schematic; ideal bench VBN/VCN trimmed so a bench N unit sinks 2.5 uA, TRIM pins
* through 1 kOhm, IOUT held at 1.0 V and 0.55 V, codes 0..31 by operating point):
*   tt 27 C 1.8 V: code 16 = 10.003 uA (1.0002 x four N units), code 0 = -8.14%, code 31 = +7.64%,
*   LSB 0.509% of I(code 16), max |DNL| 0.002 LSB, monotonic; within 0.03% at IOUT = 0.55 V.
*   ss -20 C 1.62 V: code 16 = 9.995 uA (9.992 at IOUT = 0.55 V), LSB 0.511%; ss 85 C 1.62 V:
*   LSB 0.511%; ff 85 C 1.98 V: code 16 = 10.014 uA, LSB 0.510%. Supply 9.1 to 9.4 uA.
*   Mismatch, 8 seeds at tt: LSB 0.477 to 0.534%, max |DNL| 0.15 LSB, all monotonic; the kick
*   off in every seed (kd 0.048 to 0.051 V).
*   Start-up, code 16, VDD ramped from 0 in 1 us, IOUT held 0.8 V below VDD: with ideal VBN/VCN
*   following the ramp, IOUT within 1% of its final value 0.41 to 0.59 us after VDD's 90% point
*   (tt, ss -20 C, ss 85 C, ff 85 C); behind the real cp_bias 0.77 to 1.03 us, set there by
*   cp_bias's own VBN overshoot at start-up. In the macro (project start-up bench, code 16):
*   settle_us 1.49 (tt) and 1.69 (ss -20 C 1.62 V); a plain diode on VBL took about 4 us (the
*   gates of 41 long bit units charged by 0.5 uA), which is why VBL has a current-gain loop.
* Not simulated: TRIM pins switching during operation, mismatch at corners other than tt,
* start-up under mismatch.
.subckt cp_trim VDD VSS VBN VCN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT
*
* ---- base: 9.2 uA ----
* base leg 1 of 4: N unit scaled in W only (10 -> 9.2, 0.92 x 2.5 uA), same L as the IREF diode; 4 legs, 184 um2, sized for the 0.6% ratio budget against the IREF diode (pair run, docs/pair-run.md)
XMB1 nb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=5 ad=2.668 as=2.668 pd=18.98 ps=18.98
* base leg 2 of 4: N unit scaled in W only (10 -> 9.2, 0.92 x 2.5 uA), same L as the IREF diode; 4 legs, 184 um2, sized for the 0.6% ratio budget against the IREF diode (pair run, docs/pair-run.md)
XMB2 nb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=5 ad=2.668 as=2.668 pd=18.98 ps=18.98
* base leg 3 of 4: N unit scaled in W only (10 -> 9.2, 0.92 x 2.5 uA), same L as the IREF diode; 4 legs, 184 um2, sized for the 0.6% ratio budget against the IREF diode (pair run, docs/pair-run.md)
XMB3 nb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=5 ad=2.668 as=2.668 pd=18.98 ps=18.98
* base leg 4 of 4: N unit scaled in W only (10 -> 9.2, 0.92 x 2.5 uA), same L as the IREF diode; 4 legs, 184 um2, sized for the 0.6% ratio budget against the IREF diode (pair run, docs/pair-run.md)
XMB4 nb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=5 ad=2.668 as=2.668 pd=18.98 ps=18.98
* base cascode: same density as the N-unit cascode (w=10 l=1 per 2.5 uA), 4 legs
XMBC IOUT VCN nb VSS sky130_fd_pr__nfet_01v8 w=9.2 l=1 ad=2.668 as=2.668 pd=18.98 ps=18.98 m=4
*
* ---- LSB sub-reference: the bit bus VBL is set by a current-gain loop ----
* feed: one N unit exactly as cp_bias defines it, 2.5 uA
XMF fm VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* feed cascode: the N unit's w=10 l=1 cascode
XMFC pg VCN fm VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS diode unit 1 of 5 (0.5 uA each): lvt for headroom at ss/cold; long L for low lambda and matching
XMPD1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode unit 2 of 5 (0.5 uA each): lvt for headroom at ss/cold; long L for low lambda and matching
XMPD2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode unit 3 of 5 (0.5 uA each): lvt for headroom at ss/cold; long L for low lambda and matching
XMPD3 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode unit 4 of 5 (0.5 uA each): lvt for headroom at ss/cold; long L for low lambda and matching
XMPD4 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode unit 5 of 5 (0.5 uA each): lvt for headroom at ss/cold; long L for low lambda and matching
XMPD5 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBL pull-up unit 1 of 5: a PMOS diode unit, 0.5 uA; the 5 together source 2.5 uA into VBL (G = 5 times the sub-diode's 0.5 uA), which slews the bit bus at start-up
XMPO1 VBL pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBL pull-up unit 2 of 5: a PMOS diode unit, 0.5 uA; the 5 together source 2.5 uA into VBL (G = 5 times the sub-diode's 0.5 uA), which slews the bit bus at start-up
XMPO2 VBL pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBL pull-up unit 3 of 5: a PMOS diode unit, 0.5 uA; the 5 together source 2.5 uA into VBL (G = 5 times the sub-diode's 0.5 uA), which slews the bit bus at start-up
XMPO3 VBL pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBL pull-up unit 4 of 5: a PMOS diode unit, 0.5 uA; the 5 together source 2.5 uA into VBL (G = 5 times the sub-diode's 0.5 uA), which slews the bit bus at start-up
XMPO4 VBL pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBL pull-up unit 5 of 5: a PMOS diode unit, 0.5 uA; the 5 together source 2.5 uA into VBL (G = 5 times the sub-diode's 0.5 uA), which slews the bit bus at start-up
XMPO5 VBL pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sub-diode unit 1 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR1 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 2 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR2 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 3 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR3 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 4 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR4 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 5 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR5 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 6 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR6 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 7 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR7 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 8 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR8 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 9 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR9 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode unit 10 of 10: bit unit, 0.05 uA each (low density, long L), gate on VBL
XMR10 sr VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode switch replica, held on: copies a bit switch
XMRS cr VDD sr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sub-diode cascode: one w=2 l=1, the bit cascodes' W/L per uA (w=1 l=5 per 0.05 uA) at 0.5 uA, short so its source node stays fast inside the VBL loop; its drain is the sense node sd
XMRC sd VCN cr VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sense diode: carries the sub-diode current (0.5 uA at balance); small (0.42/3) so the sense node stays fast against the VBL pole, in strong inversion so the 1:5 ratio matches (it sets the LSB)
XMSA sd sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense copy 1 of 5: as the sense diode; the 5 copies carry G x the sub-diode current into the return mirror
XMSB1 nd sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense copy 2 of 5: as the sense diode; the 5 copies carry G x the sub-diode current into the return mirror
XMSB2 nd sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense copy 3 of 5: as the sense diode; the 5 copies carry G x the sub-diode current into the return mirror
XMSB3 nd sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense copy 4 of 5: as the sense diode; the 5 copies carry G x the sub-diode current into the return mirror
XMSB4 nd sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense copy 5 of 5: as the sense diode; the 5 copies carry G x the sub-diode current into the return mirror
XMSB5 nd sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* return diode: takes G x the sub-diode current (2.5 uA at balance)
XMRD nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* return sink: as the return diode; sinks G x the sub-diode current from VBL, against the 5 pull-up units, so VBL settles where the sub-diode carries 0.5 uA
XMRK VBL nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick detector: a copy of the return diode, sinks G x the sub-diode current (2.5 uA at balance) from kd
XMKN kd nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kick threshold source 1 of 2: a PMOS diode unit (0.5 uA); kd rises, and the kick turns on, while the detector sinks less than 1 uA (sub-diode below 40% of its current)
XMKP1 kd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kick threshold source 2 of 2: a PMOS diode unit (0.5 uA); kd rises, and the kick turns on, while the detector sinks less than 1 uA (sub-diode below 40% of its current)
XMKP2 kd pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up kick: NMOS follower from VDD into VBL, on while kd is high (bit bus far below its level); off with kd near VSS at balance
XMKK VDD kd VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- bits ----
* bit 0: weight 1 LSB = 0.05 uA
* bit 0 unit 1 of 1: separate instance (own mismatch draw)
XMU0_1 s0 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 0 switch under the cascode: small, drop under 2 mV at 0.05 uA
XMS0 c0 g0 s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 0 cascode (VCN): bit cascode density x1, keeps IOUT compliance near the base's
XMC0 IOUT VCN c0 VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 0 driver 1: minimum inverter, TRIM0 -> t0
XMN0a t0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP0a t0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 0 driver 2: minimum inverter, t0 -> g0 (true polarity, review R1)
XMN0b g0 t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP0b g0 t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 1: weight 2 LSB = 0.10 uA
* bit 1 unit 1 of 2: separate instance (own mismatch draw)
XMU1_1 s1 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1 unit 2 of 2: separate instance (own mismatch draw)
XMU1_2 s1 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1 switch under the cascode: small, drop under 2 mV at 0.10 uA
XMS1 c1 g1 s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1 cascode (VCN): bit cascode density x2, keeps IOUT compliance near the base's
XMC1 IOUT VCN c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* bit 1 driver 1: minimum inverter, TRIM1 -> t1
XMN1a t1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP1a t1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 1 driver 2: minimum inverter, t1 -> g1 (true polarity, review R1)
XMN1b g1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP1b g1 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 2: weight 4 LSB = 0.20 uA
* bit 2 unit 1 of 4: separate instance (own mismatch draw)
XMU2_1 s2 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2 unit 2 of 4: separate instance (own mismatch draw)
XMU2_2 s2 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2 unit 3 of 4: separate instance (own mismatch draw)
XMU2_3 s2 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2 unit 4 of 4: separate instance (own mismatch draw)
XMU2_4 s2 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2 switch under the cascode: small, drop under 2 mV at 0.20 uA
XMS2 c2 g2 s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2 cascode (VCN): bit cascode density x4, keeps IOUT compliance near the base's
XMC2 IOUT VCN c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* bit 2 driver 1: minimum inverter, TRIM2 -> t2
XMN2a t2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP2a t2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 2 driver 2: minimum inverter, t2 -> g2 (true polarity, review R1)
XMN2b g2 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP2b g2 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 3: weight 8 LSB = 0.40 uA
* bit 3 unit 1 of 8: separate instance (own mismatch draw)
XMU3_1 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 unit 2 of 8: separate instance (own mismatch draw)
XMU3_2 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 unit 3 of 8: separate instance (own mismatch draw)
XMU3_3 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 unit 4 of 8: separate instance (own mismatch draw)
XMU3_4 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 unit 5 of 8: separate instance (own mismatch draw)
XMU3_5 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 unit 6 of 8: separate instance (own mismatch draw)
XMU3_6 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 unit 7 of 8: separate instance (own mismatch draw)
XMU3_7 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 unit 8 of 8: separate instance (own mismatch draw)
XMU3_8 s3 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 switch under the cascode: small, drop under 2 mV at 0.40 uA
XMS3 c3 g3 s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3 cascode (VCN): bit cascode density x8, keeps IOUT compliance near the base's
XMC3 IOUT VCN c3 VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* bit 3 driver 1: minimum inverter, TRIM3 -> t3
XMN3a t3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP3a t3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 3 driver 2: minimum inverter, t3 -> g3 (true polarity, review R1)
XMN3b g3 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP3b g3 t3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 4: weight 16 LSB = 0.80 uA
* bit 4 unit 1 of 16: separate instance (own mismatch draw)
XMU4_1 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 2 of 16: separate instance (own mismatch draw)
XMU4_2 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 3 of 16: separate instance (own mismatch draw)
XMU4_3 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 4 of 16: separate instance (own mismatch draw)
XMU4_4 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 5 of 16: separate instance (own mismatch draw)
XMU4_5 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 6 of 16: separate instance (own mismatch draw)
XMU4_6 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 7 of 16: separate instance (own mismatch draw)
XMU4_7 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 8 of 16: separate instance (own mismatch draw)
XMU4_8 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 9 of 16: separate instance (own mismatch draw)
XMU4_9 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 10 of 16: separate instance (own mismatch draw)
XMU4_10 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 11 of 16: separate instance (own mismatch draw)
XMU4_11 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 12 of 16: separate instance (own mismatch draw)
XMU4_12 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 13 of 16: separate instance (own mismatch draw)
XMU4_13 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 14 of 16: separate instance (own mismatch draw)
XMU4_14 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 15 of 16: separate instance (own mismatch draw)
XMU4_15 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 unit 16 of 16: separate instance (own mismatch draw)
XMU4_16 s4 VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 switch under the cascode: small, drop under 2 mV at 0.80 uA
XMS4 c4 g4 s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4 cascode (VCN): bit cascode density x16, keeps IOUT compliance near the base's
XMC4 IOUT VCN c4 VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
* bit 4 driver 1: minimum inverter, TRIM4 -> t4
XMN4a t4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP4a t4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 4 driver 2: minimum inverter, t4 -> g4 (true polarity, review R1)
XMN4b g4 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (its PMOS)
XMP4b g4 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* wire-load estimates (schematic only, removed once drawn)
Cw_vbl VBL VSS 30f
Cw_nb nb VSS 10f
Cw_pg pg VSS 10f
Cw_sd sd VSS 5f
Cw_nd nd VSS 5f
Cw_kd kd VSS 2f
Cw_iout IOUT VSS 20f
.ends cp_trim
