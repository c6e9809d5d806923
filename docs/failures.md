# Bohem: design failures met, with cause and fix

Each entry names the run that showed it (a bench of signoff/bohem.toml through `signoff sim`, or a
block deck outside the project) and whether it was on the schematic. All of them so far are.

## F1. The OUT current read +-2 uA of ringing after every pulse

- Seen: pump bench at tt, first run: after the UP pulse the current through the bench's 0 V source
  read 2.1 uA into the filter while the filter's capacitors showed no charge arriving; during the
  pulse the settling figure never settled within 2%.
- Cause: ngspice's trapezoidal integration rang point to point (+2.1, -2.1 uA on alternate time
  steps) on the capacitor currents; the mean was right, each sample was not.
- Fix: `[spice] options = "method=gear"` in signoff/bohem.toml for every bench; the command benches
  take it from the same header.

## F2. X rang on every single-sided event; the OUT current wobbled with it

- Seen: pump bench at tt with the first follower: X - OUT swung from -40 mV to +2 mV and back with
  a period of 25 to 30 ns over the whole 50 ns pulse; the OUT current followed by +-2% (the
  follower's input gates sit on OUT and couple its internal swings through their Cgs);
  x_peak_mv 41.7, settle_dn_ns 21.1. The loop bench read pm_fol 67 to 83 deg, a pass.
- Cause: an inner loop that the loop bench's cut does not open: X, the cascoded Miller capacitors
  into the folding nodes, the cascodes, the output gates, the output devices, X. With the cascodes
  at 2.5 uA their gm/Cc sat near 4 MHz, below that loop's crossover; the impedance at X peaked at
  +75.6 dBOhm near 21 MHz (a block AC deck outside the project).
- Fix: cascodes and folding sources at 10 uA (gm/Cc near 21 MHz), output devices at l = 0.5 with
  25 uA at rest, Miller capacitors 1.09 pF. After: x_peak_mv 20.6, settle_dn_ns 0.27 (pump, tt);
  pm_fol at least 52.8 deg at every corner; supply power 256 to 305 uW (power, tt). The pump
  bench's settling figures, not the loop bench, are what catch this loop.

## F3. The trim DAC took 4 us to reach its current after the supply ramp

- Seen: startup bench at tt: settle_us 3.89; the Up current sat 8% low after the ramp and crept up
  over 4 us.
- Cause: the bits' sub-reference node VBL carried the gates of 41 long bit units (a few pF) and was
  charged by the 0.5 uA of the sub-diode alone.
- Fix: VBL driven by a current loop of gain 5 (2.5 uA) with a start-up kick that acts only while
  the sub-diode is far below its current. After: settle_us 1.69 at tt (startup bench); the DAC
  alone reaches its current 0.4 to 0.6 us after VDD's 90% point at the four corners (block deck).

## F4. The trim step seen at Iup was 12% large

- Seen: dac bench at tt: dac_lsb_pct 0.561 (row dac_lsb, 0.45 to 0.55), while the DAC alone gives
  0.51% (block deck).
- Cause: the Up mirror's ratio moved with its reference current: at code 0, M4A carried 9.128 uA for
  M2's 9.211 uA (-0.9%), at code 16 -0.08%. VSD(M2) - VSD(M4) grew from 1.2 mV to 14 mV because the
  VCASP replica stayed at 10 uA while the mirror's M1 and M4 moved with the code, and M4 sat barely
  saturated (VSD 0.18 V, vdsat 0.12 V, gds/Id 0.68/V).
- Fix: the Up replica now runs at the mirror's own current: cp_bias reads the Up mirror's node c
  at the IBS_N pin (a gate, no current) with a quarter-size copy of M2 (and of M1 on VCASP), and
  feeds the replica from a diode of that copy through a 0.3 MHz low-pass (F8). After: the Up
  mirror's ratio error at codes 0, 16, 31 is -0.15, -0.17, -0.20% (block deck); dac_lsb_pct 0.507
  at tt, 0.506 to 0.509 at the four corners (dac bench, whole run).

## F5. Node d, M4's drain, drifted with the corners (second review, S1)

- Seen: both mirrors with cp_bias, operating point at mid-rail, nine process, supply and
  temperature points (block deck, first cut): Down d 0.172 V at tt, 0.056 V at ss/-20 C/1.62 V, 0.317 V at
  ff/85 C/1.98 V, 0.046 V at sf; Up VDD - d 0.183, 0.274, 0.104, 0.061 V (fs). Current errors 1.4%
  to 5.9% where M4 fell into triode. window bench: flatness 2.26% at slow_cold, mismatch 3.68% and
  flatness 2.83% at fast_hot.
- Cause: VDS(M4) = VGS(M4) - VGS(shifter), with the shifter of the opposite type (it must be, so
  that its current does not pass through M4); n and p thresholds and their temperature slopes do
  not track.
- First step: a servo a side in cp_bias (a five-transistor amplifier, output device XMSRVN or
  XMSRVP) sets the level-shifter current, in a replica of M2 with its shifter and, mirrored, in the
  mirror's IBS, so that the replica's sampling node sits at a target made by 2.5 uA in a poly
  resistor (0.175 V at tt). After (loop bench, whole run): node d 0.172 to 0.173 V at tt, 0.199 V
  at slow_hot, 0.146 to 0.159 V at fast_hot, 0.103 to 0.186 V at slow_cold; flatness at most
  1.10% and window mismatch within -1.15 to +0.86% at every corner (window bench).
- Second step: the Down shifter is now two pfet_01v8_lvt units of w=20 l=0.35 in series with a
  12.3 kOhm poly resistor, so that the resistor's drop, not the shifter's VGS, carries most of the
  shift: the current the servo asks spans 3.5 uA (slow_cold) to 23 uA (fast_hot), 11.6 uA at tt,
  instead of 0.27 to 35 uA, and the floor of F7 is gone (the Down servo has 41 dB of loop gain at
  slow_cold). The Up servo's loads were widened (w=64 l=4) so that its load no longer falls into
  triode at fast_hot (loop gain 13 to 27 dB there); both mirrors' compensation is 5 pF; the Down
  replica is at half size (power). After (loop bench, whole run): node d 0.172 V at tt, 0.186 to
  0.187 V at slow_cold, 0.198 V at slow_hot, 0.152 to 0.158 V at fast_hot, inside the 0.15 to 0.2 V
  of row node_d; flatness at most 1.11% and window mismatch within -1.30 to +0.80% at every corner
  (window bench); supply power 367 uW at tt (power bench).
- Left: the margin is about 2 mV at each end of the band, because the resistor-made target itself
  moves with the resistor corner and temperature (0.155 V at fast_hot, 0.200 V at slow_hot); the Up
  servo has 10 dB of loop gain at slow_cold. A target that does not hang on the sheet resistance is
  the next step; sf and fs are not run yet (crossings).

## F6. The Up side never started after the supply ramp

- Seen: startup bench at tt with the first servos: the Up current was 0 for the whole run
  ("only the last pulse is within the band").
- Cause: an all-off state held itself: mirror off, so the copy of M2 off, so the replica off, so
  VCASP near VDD, which cuts off M1 and the copy's cascode, and the servo holds the shifter off.
- Fix: a detector in cp_bias (a 0.5 uA pull-up against a twin of the copy's diode) that, while the
  copy carries under about 0.5 uA, pulls VCASP and node c down; once biased its node sits at 12 to
  17 mV and the pull-downs leak under 5 pA at nine process, supply and temperature points (block
  deck). After: settle_us 3.89 at tt, 4.69 at slow_cold and slow_hot, 2.69 at fast_hot; final
  currents within 1.26% of 20 uA (startup bench, whole run, with F5's second step).

## F7. The Down mirror's phase margin fell to 39 deg at slow_cold

- Seen: loop bench at slow_cold with the first servos, read from the bench's own files (the run had
  stopped on a follower case, F9): pm_dn 38.8 deg (75.9 before the servos).
- Cause: at ss, -20 C the servo asked only 0.27 uA of the Down shifter; its low gm put the node-c
  pole near the loop's crossover. The Down servo's own margin was 46 deg there (40 at sf), its second
  pole on the low-current shifter line.
- Fix: the shifter lines shortened from l = 5 to l = 2 at the same density (servo margin 72 and 67
  deg), and a floor of about 1 uA on the Down shifter line, so the Down shifters never carry less
  than about 1.6 uA. After: pm_dn 55.8 to 56.1 deg at slow_cold. Cost: at slow_cold the Down servo
  sat at that floor, with no loop gain (srv_gain_db -134.5), and node d was not held (0.103 V).
  Replaced since by the resistor-assisted shifter of F5's second step, which needs no floor.

## F8. The Up mirror's phase margin fell to 40 deg at fast_hot

- Seen: loop bench at fast_hot with the replica following the mirror's current (F4): pm_up 40.0.
- Cause: a second, fast path around the Up loop: node c, the copy of M2, the replica, VCASP, M1.
- Fix: a 0.3 MHz low-pass (100 kOhm poly, 4 pF MIM) between the copy's diode and the replica's
  feed, and the Up mirror's compensation raised from 2.45 to 4.05 pF. After: pm_up 55.6 to 57.0 deg
  at fast_hot; the Up loop's unity gain at tt falls from 3.0 to 1.9 MHz. With F5's second step
  (wider Up servo loads, 53.4 deg) the compensation went to 5 pF: pm_up 56.8 to 58.4 deg at fast_hot
  (loop bench, whole run).

## F9. The loop bench stopped on the follower at slow_cold

- Seen: loop bench at slow_cold: "loop phase -61 deg at 10 Hz: not negative feedback" on the
  follower at 0.4 V with UP high; 107 dB of gain there.
- Cause: the bench's sweep began at 10 Hz, above the follower's dominant pole (about 5 Hz at that
  point), and the guard took the low-frequency phase for a sign error.
- Fix: the sweep begins at 0.01 Hz, where every loop's phase is near 0 deg; the guard is kept.

## F10. The first drawn core failed Magic's latch-up rules

- Seen: `signoff run signoff/cp_core.toml --only drc` on the first layout: Magic reported LU.2
  (18 N-diffusions, Down rows and NMOS band), LU.3 (34 P-diffusions, Up rows and PMOS band) and
  LU.2.1 (3 in the Up shifter's isolated p-well), each more than 15 um from a tap; KLayout's deck
  had no error.
- Cause: each row had one tap column at its right end, and the matched rows are 45 to 50 um long.
- Fix: a tap strip under every row's diffusion, joined to the row's tap column through li (the
  Up shifter's deep n-well grown by 0.6 um to keep the strip inside the isolated p-well). After:
  zero errors in both decks.

## F11. A narrower MIM left met3 specks on its rail

- Seen: a resize trial of layout/cp_core.py (Up MIM 45 x 52 um, not committed): Magic met3.6 and
  KLayout m3.6 (met3 area under 0.24 um2) on the VDD rail beyond the Up MIM.
- Cause: the via2s that tie each bottom plate to its rail were placed over the wider of the two
  MIMs for both, each with its own 0.4 um met3 square.
- Fix: each MIM places its rail via2s within its own plate (mim()). The trial then passed DRC, LVS
  and the core_icp row.

## F12. The OUT current rang for 20 ns after every UP or DN edge (second review, B3)

- Seen: pump bench at tt (schematic, commit 06d1e55): from 1 ns after the UP edge the OUT current
  dipped to 19.57 uA, rose to 19.90 uA at 9 ns, fell to 19.82 uA at 15 ns and settled at 19.86 uA
  after about 20 ns: a 1.49% dip and a ring of period about 14 ns (near 70 MHz); the DN pulse the
  same, 1.61%. The settle figures passed (0.28 ns) only because the ring stayed inside 2%.
- Cause: not a loop of the mirrors. A copy of the pump bench at tt with more nodes saved (block
  deck outside the project) showed each mirror's nodes A, c and d moving under 0.2 mV over the
  event, and with a 0 V source in series with the follower's OUT input, the OUT current plus the
  current into that input stayed constant within 0.02 uA: the whole dip and ring was current drawn
  by the follower's OUT-side input gates (XMNONN, XMNONP). On a single-sided event the idle mirror's
  20 uA steps into X, X falls at 20 uA / 5 pF until the follower's output stage takes the load (its
  gate node gp swings 50 mV and rings at about 70 MHz), the input pairs' tails follow X - OUT, and
  the OUT-side devices' gate-source capacitance (about 0.2 pF, 60 um2 of gate in weak inversion)
  carries that movement onto OUT.
- Fix: the input pairs at the same W/L and a quarter of the gate area (nfet_01v8_lvt w=10 l=0.5,
  pfet_01v8_lvt w=20 l=0.5): the same gm in weak inversion, a quarter of the coupling. No device
  added. After (pump bench, tt, schematic, commit aac1a69): from 1 ns after the edge the current
  stays within 0.31% (UP) and 0.40% (DN) of its settled value, and within 0.13% and 0.09% from 5 ns;
  pm_fol rose 1.1 deg at fast_hot (loop bench). What is left in the first 0.5 ns is the switches'
  own edge charge (+0.8% for 0.5 ns, UP).

## F13. The Up side lost 2% flatness at the window's top edge at sf (second review, B2)

- Seen: window bench on the crossing sf (27 C, 1.8 V, nominal passives; a configuration outside
  signoff/, schematic, commit 06d1e55): flatness 2.04%, Iup 2% low at VDD - 0.4 V. At slow_hot,
  Iup -0.93% at VDD - 0.4 V (window bench).
- Cause: within a 50 ns pulse the mirror's local loop (UGF near 1 MHz) barely acts, so the current
  over the pulse follows M3's own output resistance as OUT ramps; at the top edge M3 is near triode.
  At DC with the loop settled the Up current holds to 0.1% up to VDD - 0.24 V at slow_hot and
  VDD - 0.28 V at sf (block deck). The stack at the top edge: node d 0.198 V from VDD at slow_hot and 0.248 V at sf,
  where the Up servo sits at its largest shifter current (about 60 uA) and cannot hold d at its
  target; the PMOS switch dropped 33 mV at slow_hot; M3 (w=100 l=1) had 0.17 V at slow_hot and
  0.13 V at sf.
- Fix: the PMOS switch pair at w=10 (drop 16 mV at slow_hot, 11 mV at tt) and M3 at w=300 l=1.5
  (W/L 200 for a lower vdsat, the longer channel for its output resistance). After (window bench,
  schematic, commit 8c5f514 and its two successors): flatness 0.79% at tt, 0.85% slow_cold, 0.72%
  slow_hot, 0.59% fast_hot; crossings sf 1.20%, fs 0.56%, ff 85 C 1.62 V 0.48%, ss -20 C 1.62 V
  passives low 0.84%, ff 85 C 1.98 V passives high 0.57%, ss -20 C 1.98 V 0.93%.
- Cost: the larger PU junction (M3's drain, the wider switches) takes ramp current: the Up pulse
  current fell 0.3% at tt (taken by the trim) and rises about 0.5% toward the bottom edge against
  mid-rail, so the window mismatch's worst point moved to 0.4 V: +1.30% at slow_hot (was +0.80%);
  trim bench at tt, 30 samples: trimmed mismatch at 0.4 V 0.84 to 1.41% (was at most 1.01%),
  at VDD - 0.4 V -0.78 to -0.22%, at mid-rail -0.27 to +0.22%, untrimmed sigma 1.41%.
- Left open: at the crossing ss -20 C 1.62 V with passives low the window mismatch reaches +2.25%
  (+1.75% before; trim code 21 against 20). Most of it is an offset over the whole window (+1.25%
  at mid-rail): the code chosen at 27 C, 1.8 V drifts at -20 C, 1.62 V. There the Up servo again sits
  at its largest current (70 uA; the target resistor is low, 0.142 V) and node d is 0.181 V from VDD
  (block op). The Up shifter's current spans more than the servo reaches off the locked corners:
  0.08 uA at fs (pm_up 22.6 deg, pm_srv 45.1 deg there; 26.9 and 32.8 deg before these changes) and
  more than 60 uA at sf (the loop bench stops: the Up servo has no loop gain). The Down side had the
  same spread and was cured with a series resistor in its shifter (F5); the Up side needs the like,
  a device added to the core, not made here.

## F14. Each mirror's local loop wound up with OUT at a rail (review B1, L4)

- Seen: recovery bench (benches/recovery.sp: each mirror switched onto OUT, OUT held 0.05 V from
  its rail for 5 us by a bench source, then back to VDD/2 in 10 ns and at 1 V/us), first cut,
  schematic. Peak output current against Icp, runs up_fast, up_slow, dn_fast, dn_slow: 6.85, 3.98,
  9.44, 4.72 at tt; 8.45, 5.56, 4.99, 4.02 at slow_cold; 4.94, 2.88, 5.36, 3.55 at slow_hot; 3.37,
  3.30, 13.24, 5.41 at fast_hot. Settling after OUT is back inside the window: 0.49 to 1.13 us at
  tt, up to 3.13 us (up_fast, fast_hot).
- Cause: with the output stack out of headroom, node A, the loop's 5 pF integrator, winds to its
  rail (Up A at 0.014 V, Down A at 1.79 V, tt); d follows PU, the shifter drives c about 0.11 V
  past its level and M2 starves; on the Up side the copy of M2 starves too and the start-up
  detector pulls on c and VCASP. On return M3 is fully on, d follows PU, the shifter lets go of c,
  which slews at IBS/Cc past its level while A climbs back 0.8 V: the current bursts. A clamp on c
  alone does not help (the recovery deck at tt with an ideal clamp 5 or 20 mV above c's level added:
  4.4 to 9.3 x Icp): any offset of c integrates on A for the 5 us. Node A must be held, and
  current into A changes the M2:M4 ratio unless nothing flows inside the window.
- Attempt 1: a comparator on OUT a side enables, beyond ~0.32 V from the rail, a hold amplifier
  that compares A with its own value sampled on entry and sinks (Up) or sources (Down) current at
  c; the Up copy path frozen meanwhile. Failed (recovery, tt: Up 13.6 and 7.9 x Icp): the bench
  starts at its operating point with OUT at the rail, as a supply ramp with the filter at a rail
  would, and there the sample and the frozen copy hold no defined value.
- Attempt 2: A's reference from an M3 replica (1/4 size, same current density) under a resistor
  target for d, in place of the sample. tt: 1.30, 1.05, 1.03, 1.03 x Icp, settled within 0.90 us.
  slow_cold Up 7.85 and 4.23 (the Up shifter, at 60 uA of servo current, drives more than the
  hold sink's 400 uA into c); fast_hot Up 1.91 and 1.89 (the hold current's drop on the mirror's
  XRL lowers IBS_N, which the Up copy reads: copy, replica and VCASP moved for microseconds);
  slow_hot up_fast 1.63; the Down hold, through c, oscillated during the hold at slow_hot (below).
- Attempt 3: in windup the Up replica's feed gate is switched from the copy to VBN; the Up hold
  amplifier's current also sources into A where the c sink falls short; the Up detector lets go at
  ~VDD - 0.20 V (hysteresis); the Down hold sinks from A instead of sourcing into c, because the
  Down c sits behind the mirror's 12.3 kOhm XRS and ~5 pF (a pole near 2.6 MHz) and the hold
  through it oscillated (slow_hot: A between 0.07 and 0.96 V, about a 1 us period). Peaks (up_fast,
  up_slow, dn_fast, dn_slow): 1.28, 1.05, 1.56, 1.03 at tt; 2.46, 1.42, 2.02, 1.06 at slow_cold;
  1.48, 1.05, 1.61, 1.04 at slow_hot; 1.25, 1.13, 1.40, 1.04 at fast_hot; settling within 0.55 us.
  Left over: the Down c sagged ~0.11 V in the hold and overshot on a fast return; at slow_cold the
  Up amplifier saturated (A held ~160 mV low); at fast_hot the Up hold, whose gain through c goes as
  1/gm of a shifter at 1.2 uA, oscillated during the hold (0 to 15 uA). Dropped on the way: a 20 uA
  Up tail (fast_hot Up 2.15), 1 to 5 pF on the Down amplifier's output (still oscillating).
- Fix (cells/cp_bias.sp): each side holds its two nodes with two loops, each with one dominant
  pole. Node c: an OTA compares c (at the IBS_N or IBS_P pin) with its replica's c (ruc, fixed in
  windup by the VBN switch; rdc) and sinks (Up; ~2 pF on the sink's gate, c's own pole is high
  while the shifter conducts hard) or sources (Down; diode output, c's XRS pole dominant) at c.
  Node A: an OTA compares A with an M3 replica's level (sau, sad) and sources into (Up, x3, up to
  30 uA) or sinks from (Down, x2) A what M2 lacks. The Up detector runs at 10 uA (tail) and 5 uA
  (load) so that it lets go ~4 ns after OUT passes ~VDD - 0.20 V; a wide pull-off empties the c
  hold's 2 pF. The detectors engage ~0.27 V from the rail at tt: set first at ~0.32 V, the
  resistor corner put them at ~0.37 V at slow_hot, inside the window bench's edge pulses (which
  reach 33 mV outside the window), and the window bench failed there (mismatch 2.89%, flatness
  3.83%, slow_hot). Figures (recovery bench, schematic), peak x Icp and settling in us, up_fast,
  up_slow, dn_fast, dn_slow:

  | corner | peak | settling |
  |---|---|---|
  | tt | 1.157, 1.134, 1.197, 1.044 | 0.45, 0.15, 0.47, 0.22 |
  | slow_cold | 1.132, 1.183, 1.212, 1.071 | 0.30, 0.07, 0.43, 0.23 |
  | slow_hot | 1.372, 1.152, 1.209, 1.051 | 0.56, 0.22, 0.52, 0.41 |
  | fast_hot | 1.113, 1.061, 1.143, 1.030 | 0.42, 0.59, 0.54, 0.25 |

  (In the recovery runs the 10 ns return's edge drives OUT's own capacitance at about 85 V/us: a
  spike inside the 20 ns before the peak is read.)
  Inside the window everything but the two detectors (12.5 and 7.5 uA) and the two M3 replicas
  (5 uA each) is off. Against the cell without anti-windup, same benches and corners: pump Iup and
  Idn within 3 nA; window mismatch figures within 0.043% (fast_hot), flatness within 0.007%, and
  each point's current within 8.5 nA (tt; the largest at the window edges); net and staggered
  charge within 0.02 fC; loop margins within 0.4 deg (pm_dn 55.90 against 56.15 deg at slow_cold,
  pm_up 56.64 against 56.78 at fast_hot), node_d unchanged; start-up 4.69 us worst as before (tt
  now 4.69 for 3.89, fast_hot 4.69 for 2.69: with the filter at the final VDD/2 the Up detector
  sees OUT near VDD during the ramp and the holds act while the biases come up); supply power
  421.9 uW at tt (366.5 before: the detectors and the M3 replicas).
- Left (signoff/pending, bohem:spec:recovery): up_fast at slow_hot, 1.372 x Icp: on a 10 ns
  return d falls with PU within ~2 ns, before the detector lets go, and the c hold keeps sinking
  meanwhile. A release that does not wait for OUT to cross the detector's level (for instance one
  keyed to the shifter's current collapsing) is the next step. Tried on up_fast at slow_hot
  (recovery deck, detectors then at ~0.32 V) without help: a faster detector (20 uA tail: 1.374),
  a smaller or a Miller c-hold capacitor (1.370, 1.621), an earlier release level (~VDD - 0.12 V:
  1.379, and up_slow 1.203 at tt).
- Seen again on the merged design (Up XM3 w=300 l=1.5, PMOS switches w=10, compensation MIMs ~7.3
  and ~6.6 pF, XMRAU w=75 l=1.5), recovery bench on the extracted core (signoff/bohem.toml), peak
  x Icp for up_fast, up_slow, dn_fast, dn_slow: 1.401, 1.158, 1.200, 1.039 at tt; up_fast 1.664
  at slow_hot. Cause (the recovery deck's up_fast run with A, c, d, PU, the detector and the holds'
  nodes saved, extracted core, tt and slow_hot): in the hold c sits at ruc while the shifter, with
  d at PU + 5 mV (M3 in triode), drives ~150 uA into c, which the c hold sinks. On a 10 ns return
  d falls ~0.13 V within 2 to 4 ns as M3 leaves triode and the shifter lets go of c, but the sink
  pulls on until wu falls, ~8 ns after the return starts: c falls ~90 mV (tt 1.239 to 1.149 V,
  slow_hot 1.091 to 0.992 V) and climbs back at the shifter's gm/Cc (~15 ns). d's fall also pulls
  A ~20 mV down through M3's gate, now ~450 um2 against 100: A 1.083 V against 1.12 V after the
  return (tt). 20 ns into the return c is still 20 mV and A 26 mV low: 28 uA (tt).
- Measured, the same deck, extracted core, up_fast only, what each part is worth: the c hold
  forced off at the return's start (a bench-only conductance on gcu, not a circuit): 1.133 at tt,
  c then overshoots up and A's low start is left. A held ~25 mV higher (XRAU l=64 for 72.5): 1.167
  at tt, 1.427 at slow_hot. Neither is enough alone.
- Attempt 4: a faster Up detector (load XMDUL w=6 l=1 and wu pull-down XMDU2L w=8 l=1 for the
  long units; release ~2 ns sooner): 1.400 at tt, 1.619 at slow_hot; c has fallen ~35 mV within
  4 ns of the return already. A w=3 l=0.5 load outran the tail and the detector never engaged.
  Dropped.
- Attempt 5: A ~25 mV higher and c held at a fixed ~70 to 80 mV above ruc (c input of the c hold
  a quarter of the ruc input, w=5 against w=20). Recovery bench, extracted core, up_fast, up_slow,
  dn_fast, dn_slow: 1.057, 1.009, 1.200, 1.039 at tt; 1.073, 1.007, 1.219, 1.070 at slow_cold;
  1.056, 1.002, 1.212, 1.048 at slow_hot; 1.248, 1.076, 1.144, 1.064 at fast_hot. At fast_hot the
  shifter runs at 1.2 uA: c, let go ~70 mV above its level, comes down at IBS/Cc for ~300 ns while
  A winds down, and the current overshoots 0.38 us after the return. Too close to the limit.
- Fix (cells/cp_bias.sp, merged design): the Up holds stand above their levels by what a fast
  return takes away before the detector lets go. The c hold's OTA reads c through a ~2 kOhm
  high-res poly resistor (XRCS) that carries the hold's own sink current, so it holds c at ruc +
  I(sink) x 2 kOhm: the sink pulls c down by about I(sink) x t / Cc after d falls, with t ~6 ns
  and Cc ~3 pF, so the offset follows the current, and it is small where the shifter runs light
  (fast_hot). c held 63, 68, 137, 17 mV above ruc at tt, slow_hot, slow_cold, fast_hot (recovery
  deck, extracted core). A is held ~25 mV higher (XRAU l=64, was 72.5). Recovery bench, extracted
  core, peak x Icp and settling in us, up_fast, up_slow, dn_fast, dn_slow (the Down side is
  unchanged):

  | corner | peak | settling |
  |---|---|---|
  | tt | 1.062, 1.008, 1.200, 1.039 | 0.47, 0.19, 0.54, 0.25 |
  | slow_cold | 1.188, 1.012, 1.219, 1.070 | 0.32, 0.18, 0.50, 0.23 |
  | slow_hot | 1.040, 1.003, 1.212, 1.048 | 0.65, 0.41, 0.58, 0.42 |
  | fast_hot | 1.101, 1.042, 1.144, 1.064 | 0.80, 0.26, 0.59, 0.30 |

  Before (merged design, extracted core, the cell before this fix, same bench): 1.401, 1.158,
  1.200, 1.039 at tt; 1.236, 1.144, 1.219, 1.070 at slow_cold; 1.664, 1.221, 1.212, 1.048 at
  slow_hot; 1.186, 1.025, 1.144, 1.064 at fast_hot. The left-over item above (up_fast at
  slow_hot) is closed by this fix.
  Inside the window the changed parts carry no current. Against the cell before the fix, same
  benches, extracted core: pump Iup and Idn the same to the printed nA, mismatch within 0.0003%
  (four corners); window mismatch within 0.001% at each of the nine points, flatness 0.75362
  against 0.75364% (tt); pm_up 59.997 against 60.002 deg (fast_hot, the lowest); startup 5.09 us
  at tt either way. After the fix, every row these benches feed is met: loop pm_up 82.0, 87.8,
  80.5, 60.0 deg and pm_dn 68.4, 61.2, 69.6, 71.7 deg at tt, slow_cold, slow_hot, fast_hot, node_d
  0.152 to 0.198 V; window mismatch -1.14 to 1.21%, flatness at most 0.85%; startup 5.09, 4.49,
  5.09, 4.69 us (final error at most 1.48%); charge at tt: net -2.49 fC, staggered excess -2.30
  fC, x_peak 14.7 mV; power 428.4 uW at tt. Not run: trim, trim_edges, dac, follower, and charge
  and power off tt.
- Left (not a row): the Up detector's release level (~VDD - 0.20 V) sits above its entry level
  (~VDD - 0.27 V), so with OUT parked between the two the holds chatter: recovery deck with OUT
  held at VDD - 0.235 V, Up on, tt, extracted core: wu toggles ~120 times in 2.5 us and Iup reads
  14.8 to 16.6 uA (17.6 to 18.5 uA with the cell before this fix, which chatters alike). This is
  outside the window, where no row judges the current; a release below the entry level would let
  go later on a return, which XRCS would then have to follow.

## F15. The Up shifter's current ran off both ends of the Up servo's range (second review, B2)

- Seen: whole macro, operating point at VDD/2 with UP high (block deck outside the project,
  schematic core, commit f84aab0): the Up servo's shifter current 1.2 uA (fast_hot) to 60 uA
  (slow_cold) at the locked corners, and at the crossings of crossings/crossings.toml 0.08 uA (fs),
  0.34 (ff 85 C 1.98 V passives high), 0.61 (ff 85 C 1.62 V), 59 (sf), 70 (ss -20 C 1.62 V passives
  low) and 79 uA (ss -20 C 1.98 V). At sf node d sat 0.248 V from VDD, the servo at its top. On the
  extracted core (commit f84aab0, `signoff sim`): window bench at ss -20 C 1.62 V passives low,
  mismatch +2.20% (trim code 21); loop bench pm_up 82.0 deg at tt and 60.2 at fast_hot; F13 gives
  the schematic's fs figures (pm_up 22.6 deg, pm_srv 45.1).
- Cause: the shift from d to c is VSG(M4) - VSD(M4), 0.17 to 0.58 V over the corners, and the
  nfet_01v8_lvt follower alone made all of it with its VGS, so its current moved exponentially
  with the drop and with the n/p skew.
- Fix: the Down side's cure. The shifter is nfet_01v8_lvt w=400 l=0.5 (was w=200 l=0.5), body on
  its own source s in the isolated p-well, in series with XRS, res_high_po w=0.69 l=16 (~7.9 kOhm)
  from node c to s; the cp_bias replica (XMRULS, XRRUS) is the same one-to-one. The resistor's I*R
  takes the part of the drop that grows, so the top of the range falls; the wider shifter lifts the
  bottom. The Up servo's compensation XCSU is ~6 pF (was ~2 pF) for its phase margin where the
  shifter runs at its least.
- After: operating point as above (schematic core, commit 9524ecd): 1.7 uA (fast_hot) to 9.9 uA
  (slow_cold) at the locked corners, 4.9 at tt; 0.14 (fs), 0.57, 0.98, 18.9 (sf), 17.6 and 13.1 uA
  at the crossings; node d within 1.9 mV of its target, 3.2 mV at ff 85 C 1.98 V passives high
  and 5.8 mV at fs.
  Loop bench, extracted core, commit 3a647a8 (every case of each corner; pm_up / pm_srv / node d
  of both mirrors / the servos' srv_gain_db): tt 74.7 deg / 81.2 / 0.171 to 0.172 V / 40.0 dB or
  more; slow_cold 77.9 / 82.9 / 0.187 / 41.4; slow_hot 74.1 / 82.1 / 0.197 to 0.198 / 40.0;
  fast_hot 63.3 / 76.9 / 0.153 to 0.159 / 31.3; sf 78.0 / 81.4 / 0.169 to 0.173 / 40.3 (the servo
  was pinned there before); ss -20 C 1.62 V passives low 77.6 / 81.6 / 0.140 / 39.8; ss -20 C
  1.98 V 77.9 / 82.2 / 0.164 / 42.3; ff 85 C 1.62 V 58.5 / 79.0 / 0.179 to 0.184 / 28.7; ff 85 C
  1.98 V passives high 53.8 / 78.5 / 0.203 to 0.209 / 24.7; fs 44.3 / 60.0 / 0.166 to 0.176 /
  22.5. Window bench,
  extracted core (commit 9524ecd; ss -20 C 1.62 V passives low and tt again at 3a647a8, the same):
  mismatch within -0.72 to +1.28% and flatness at most 0.79% at all ten corners; ss -20 C 1.62 V
  passives low +1.28% (code 19), was +2.20% (code 21) on the same extracted flow. Power bench at
  tt 364 uW. Startup at most 5.09 us (slow_cold, slow_hot; 4.69 with the ~2 pF servo capacitor).
  Cost: pm_up at tt 74.7 deg, was 82.0 (node c now sees R + 1/gm); the core is 144.8 x 155.3 um,
  was 107.1 x 154.8 um (the 32-finger shifter and XRS lengthen the Up shifter row).
- Left: fs. There the drop VSG(M4) - VSD(M4) is 0.25 V, less than the follower's VGS at any usable
  current (0.28 V at 0.3 uA for w=400, and l=0.15 is worse at slow nfet), so the shifter runs at
  0.14 uA whatever the resistor and pm_up is 44.3 deg, under the 50 deg row (32.7 deg with the
  wider shifter and the ~2 pF servo capacitor; the ~6 pF one lifted it). A resistor can only add to
  the drop; fs needs a shift that can fall below the follower's VGS (for instance a fixed current
  sourced into c with the shifter's source sunk apart, a new bias line to the core) or a larger
  VSG(M4). Node d at ss -20 C 1.62 V passives low (0.140 V) and ff 85 C 1.98 V passives high
  (0.209 V Down, 0.203 V Up) is held at its target, which there lies outside 0.15 to 0.2 V: the
  resistor-made target itself (F5). The staggered-event charge that failed at slow_cold and
  slow_hot on this flow was the switch drivers (F16).
- Attempts at fs, recorded (loop bench at the crossing fs, `signoff sim crossings/crossings.toml
  loop --corner fs`, extracted core, each with its layout rebuilt): 1, the series resistor above:
  pm_up 22.6 to 44.3 deg. 2, the Up compensation at ~10 pF (72 x 72 um): 41.4 to 43.0 deg, UGF
  0.33 MHz, worse. 3, the Up compensation at ~5 pF (50 x 50 um): 44.3 to 45.3 deg, UGF 0.53 MHz,
  the same as at ~7.3 pF: the margin there does not follow the dominant pole, so it is set by the
  node-c pole of the starved shifter (about 4 uS at 0.14 uA against several pF) together with the
  slow Up servo and copy path, not by node A. The compensation stays at ~7.3 pF. fs stays in
  signoff/pending with pm_up 44.3 deg; the cure needs the shift to fall below the follower's VGS
  (a larger VSG(M4), or a shifter whose current does not set the drop), a change to the core's
  matched devices or its ports.

## F16. Staggered events carried 16 fC at slow_cold on the drawn core

- Seen: charge bench on the extracted core (signoff sim, commit 3a647a8 and its merge): at
  slow_cold stagger_excess_fc 16.0 and 16.8 fC with UP leading DN by 1 and 5 ns (row
  stagger_charge, -5 to 5 fC) and net charge 4.2 to 10.1 fC on coincident 1 ns events; 5.8 fC
  staggered at slow_hot. On the schematic the same cells gave under 3 fC.
- Cause: the twin of the NMOS main switch stayed on through the whole 1 ns event. A copy of the
  charge deck at slow_cold with the driver nets saved showed gntwin at 1.6 V throughout while
  gnmain rose: the Down current split between OUT and X, and OUT took about 20 uA of Up current
  alone for 0.5 ns. The drawn core puts about 20 fF of wiring on each switch gate net (extracted;
  the schematic's estimate was 2 fF) and 30 fF on the drivers' inner nets; the weak half of each
  skewed last stage (nfet w=0.42 l=0.3 on the NMOS pair, pfet w=0.42 on the PMOS pair) could not
  swing that in 1 ns at ss, -20 C, 1.62 V.
- Fix: every driver device in cp_switch 2.5 times wider (same lengths, same ratios, so the same
  crossing), in the cell and in the layout script. After (charge bench, extracted core):
  stagger_excess_fc 0.28 to 1.79 fC and net charge -0.73 to 1.16 fC at slow_cold; stagger -1.28 to
  3.65 fC and net charge -0.89 to 1.65 fC over tt, slow_hot and fast_hot; pump bench at tt
  settle_dn 0.98 ns (was 1.74). signoff run signoff/cp_core.toml: DRC and LVS still clean.

## F17. The production trim's code followed OUT's slew (third review, C9)

- Seen: window bench at tt on the extracted core (`signoff sim signoff/bohem.toml window --corner
  tt`, commit ad36771), as it stands and on a copy with the loop filter's C1 at 200 pF instead of 20
  pF (benches/loopfilter.sp and bohem/bench.py's C1 changed together, so that OUT slews ten times
  slower): trim code 18 against 16, mismatch -0.33 to +1.19% against -0.28 to -0.10%, flatness 0.67%
  against 0.07%. Taken at the same code, the 50 ns pulses at C1 = 20 pF lost 0.19 uA (Up) and 0.06
  uA (Down) at mid-rail, 0.26 and 0.05 uA at VDD - 0.4 V, 0.07 and 0.13 uA at 0.4 V.
- Cause: during a pulse OUT slews ~0.9 mV/ns and PU (or PN) follows it through its switch; the
  charge for the node's capacitance, and M3's output conductance within the pulse, come out of the
  pulse's current. PU carried the Up M3's 24 fingers (w=300 l=1.5: 75 um2 of drain junction in the
  extracted core, and the gate overlap of 300 um of width); PN the Down M3 (w=40), and its switch
  (nfet_01v8 w=1.5) saturates near mid-rail, so PN lags OUT there. The trim reads pulses at
  mid-rail, so it set Iup 2 LSB high for lock, where events are 1 ns and PU does not move.
- Fix: the Up M3 w=100 l=1.5 (8 fingers of 12.5 um, 25 um2 of drain junction on PU), with cp_bias's
  M3 replica at w=25; the NMOS switch pair nfet_01v8_lvt w=3, which stays in triode to mid-rail as
  the PMOS pair does; a 5 x 5 um MIM (cp_mirror_dn XCPN) from PN to VSS, so that PN carries PU's
  capacitance at mid-rail. A first try (not committed) matched PN with the Down M3 at w=100 instead:
  window figures within 0.02% of these, but its larger gate-drain overlap kicked node A on the fast
  return from the rail (recovery bench at slow_cold, dn_fast: peak 1.281 x Icp against the row's
  1.25).
- After (the same two runs, commit d4b7945, extracted core): code 16 at both; losses at mid-rail
  0.119 uA (Up) and 0.119 uA (Down); mismatch -0.95 to +0.43% against -0.28 to -0.11%, flatness
  0.44% against 0.05%. Left: the edges. Each switch saturates toward the far rail (the PMOS pair
  toward 0.4 V, the NMOS pair toward VDD - 0.4 V), so each side loses most at its own edge (Up 0.18
  uA at 1.4 V, Down 0.17 uA at 0.4 V) and little at the other (0.06 and 0.05 uA): against the 200 pF
  run the 20 pF mismatch is +0.55% at 0.4 V and -0.67% at 1.4 V (+1.30 and -0.04% before, at a code
  2 LSB apart). What PU still carries is M3, the PMOS switch pair and the wiring, and the top edge's
  headroom at slow_hot holds M3's and the switch's widths; the edges would agree only with much less
  capacitance on both nodes.
- The other rows with the change (signoff sim, extracted core, commit d4b7945): window at slow_cold,
  slow_hot and fast_hot, code 16 at each, mismatch within -1.08 to +0.51% (slow_hot; -0.45 to +1.25%
  before) and flatness at most 0.61% (slow_cold); recovery at most 1.221 x Icp (slow_cold) and 0.61
  us; loop pm_up at least 64.1 deg (fast_hot), pm_dn 61.1 deg (slow_cold), node_d 0.153 to 0.198 V;
  charge net -0.64 to 1.59 fC, staggered -2.1 to 3.4 fC, x_peak 21.2 mV; pump icp error 0.59% (tt)
  and 0.66% (slow_hot), settle_up 0.95 ns (slow_hot); startup 5.49 us (slow_cold); power 420 uW
  (tt); follower_track 5.56 mV (fast_hot); dac at slow_cold LSB 0.510%, DNL 0.001 LSB; core bench
  (signoff/cp_core.toml) within 0.44% at its three corners, LVS and its layout fault caught, DRC
  clean, area 17,679 um2. Not run with it: the trim samples, the model bench, the crossings, and the
  benches above at the corners not named.
