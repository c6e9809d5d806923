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
- The passives crossings (crossings/crossings.toml): node d 0.140 V (ss -20 C 1.62 V, passives low)
  and 0.209 V (ff 85 C 1.98 V, passives high) from its rail (loop bench, extracted core,
  docs/crossings.md), held at targets of 0.1416 and 0.2064 V. Analysis: a target I x R with I
  fixed by the process and temperature cannot do it, since slow_cold and ss -20 C 1.62 V passives
  low differ only in the resistor corner, whose ratio on this target is 0.1891 / 0.1416 = 1.335,
  more than the band's 0.2 / 0.15. Three attempts, whole macro op at VDD/2 with UP high (block deck,
  schematic core, the cells of commit 1e1121d), Up d from VDD, tt / slow_cold / slow_hot /
  fast_hot / passives low / passives high:
  1. The target sinks degenerated by a high-res poly resistor in their sources (l=40; target
     resistor l=262 to keep 0.172 V at tt), so that the target current falls as the sheet
     resistance rises (I x R_s = n UT ln(I0 / I)): 0.172 / 0.173 / 0.198 / 0.167 / 0.146 / 0.202 V.
     The resistor corner is mostly gone; what is left follows UT (proportional to temperature).
     (The Up side only: the Down target was not re-centred in 1 and 2.)
  2. The same, degenerated more (l=80, target l=354): 0.172 / 0.170 / 0.197 / 0.172 / 0.147 /
     0.200 V. The spread now runs with temperature: cold and low 0.147, hot 0.197 to 0.200.
  3. The target resistors in n-diffusion (res_generic_nd w=1 l=583, whose corners span +-10%
     against high-res poly's +-14%): 0.172 / 0.170 / 0.197 / 0.176 / 0.139 / 0.216 V: its
     temperature coefficient (1.4e-3/K against 0.5e-3/K) outweighs the narrower corner.
  A target that holds 0.15 to 0.2 V at all ten corners needs a voltage whose temperature and
  process drift cancel (a reference of the bandgap kind), which this macro does not have; the
  passives crossings stay in signoff/pending at 0.140 and 0.209 V.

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

- Seen: recovery bench (each mirror switched onto OUT, OUT held 0.05 V from its rail for 5 us, then
  back to VDD/2 in 10 ns and at 1 V/us), first cut, schematic: peaks of 3.3 to 13.2 x Icp over the
  four corners, settling up to 3.1 us after OUT is back inside the window.
- Cause: out of headroom, node A (the loop's integrator) winds to its rail, d follows PU, the
  shifter drives c past its level and M2 starves; on return c slews at IBS/Cc while A climbs back
  ~0.8 V, and the current bursts. Holding c alone cannot help: any offset of c integrates on A.
- Attempts (recovery bench, peaks x Icp): a hold of A at its own sample taken on entry (tt Up 13.6:
  a bench that starts at the rail has no sample); A held at an M3 replica's level (slow_cold Up
  7.85, the hold's drop on XRL moved the Up copy path; the Down hold through c oscillated); the
  Up copy switched to VBN in windup, the Down hold moved to A (slow_cold Up 2.46); on the drawn
  core a faster Up detector (slow_hot up_fast 1.619) and c held a fixed 70 to 80 mV above its
  replica (fast_hot up_fast 1.248, too close to the limit).
- Fix (cells/cp_bias.sp): a comparator on OUT a side, ~0.27 V from the rail, enables two holds
  per side, each a loop with one dominant pole: c (at the IBS pin) held at its replica's c, and
  A held at an M3 replica's level by current into or out of A; both carry no current inside the
  window. The Up holds stand above their levels by what a fast return takes before the detector
  lets go: c through a ~2 kOhm resistor (XRCS) that carries the sink's own current, A ~25 mV high.
- After (recovery bench, extracted core; up_fast, up_slow, dn_fast, dn_slow): peaks 1.062, 1.008,
  1.200, 1.039 at tt; 1.188, 1.012, 1.219, 1.070 at slow_cold; 1.040, 1.003, 1.212, 1.048 at
  slow_hot; 1.101, 1.042, 1.144, 1.064 at fast_hot; settling at most 0.80 us. Against the cell
  without the holds, pump and window currents within 8.5 nA, loop margins within 0.4 deg.
- Left: the Up detector released at ~VDD - 0.20 V, above its entry level (~VDD - 0.27 V): with
  OUT parked between the two the holds chattered (OUT held at VDD - 0.235 V, tt, extracted core:
  ~120 toggles in 2.5 us, Iup 14.8 to 16.6 uA), outside the window (design review C7).

## F15. The Up shifter's current ran off both ends of the Up servo's range (second review, B2; third review, C4)

- Seen: whole macro, operating point at VDD/2 with UP high (block deck outside the project,
  schematic core, commit f84aab0): the Up servo's shifter current 1.2 uA (fast_hot) to 60 uA
  (slow_cold) at the locked corners, 0.08 uA (fs) to 79 uA (ss -20 C 1.98 V) at the crossings; at
  sf node d sat 0.248 V from VDD, the servo at its top; window mismatch +2.20% at ss -20 C 1.62 V
  passives low (window bench, extracted core).
- Cause: the shift from d to c is VSG(M4) - VSD(M4), and the nfet_01v8_lvt follower made all of it
  with its VGS, so its current moved exponentially with the drop and with the n/p skew.
- First step (commit 9524ecd): a series poly resistor XRS (~7.9 kOhm) from c to the shifter's
  source and the shifter at w=400, one-to-one in the replica: 1.7 to 9.9 uA at the locked corners,
  18.9 uA at sf (op as above). Left fs: the drop there is 0.25 V, less than the follower's VGS at
  any usable current (0.28 V at 0.3 uA), so the shifter ran at 0.14 uA, node c's pole fell under
  the loop's unity gain and pm_up was 44.0 deg (loop bench at fs, extracted core, the crossings
  run of commit aa02ba5). Three attempts at fs (loop bench at fs, extracted core): 1, the series
  resistor itself: 22.6 to 44.3 deg; 2, the Up compensation at ~10 pF: 41.4 to 43.0 deg; 3, at ~5 pF:
  44.3 to 45.3 deg. A resistor only adds to the drop, and the compensation does not move that pole.
- Fix (commits 1e1121d, 0739f9a): a larger VSG(M4). M2, M4A, M4B and the replica's M2 at w=50 l=6
  (were w=100 l=3: the same 300 um2 each): VSG(M4) at 10 uA is 0.60 V at fs (was 0.42) and 0.71 V
  at tt (0.56; device run at VSD 0.17 V). The shifter back at w=200, XRS and XRRUS at l=24
  (~11.8 kOhm), so the servo's current spans 3.1 uA (fs) to 22 uA (op at VDD/2, schematic core,
  commit 1e1121d; w=400 and l=16 gave 3.8 to 30 uA). The Up compensation XCC is ~4.6 pF (48 x 48
  um, was ~7.3): M2's lower gm slowed the loop (UGF 0.41 MHz at fast_hot) and its recovery from
  VDD (below).
- Cost: M4 at VSD 0.17 V has gds/Id 1.9/V at tt and 2.6/V at fast_hot (0.8 and 1.1 before), so
  the M4:M2 ratio follows VSD(M4) - VSD(M2), which the replica's current sets: with the copy
  XMCP2 at exactly a quarter of M2 the ratio read -0.80% at tt and -2.12% at fast_hot; the copy at a
  quarter less 1.2% gives -0.26 and -0.90% (op, extracted core, cp_bias XMCP2). Start-up is slower
  at fast_hot (8.69 us, was 4.69 at the CI run of 96ba645) and the supply current at tt is ~16 uA
  more (op: 257.8 against 242.1 uA).
- After (signoff sim, extracted core, commit 0739f9a and these cells): loop bench pm_up 57.8 deg
  at fs (`signoff sim crossings/crossings.toml loop --corner fs`, was 44.0), 66.0 at sf (was
  77.9), 64.7 at tt, 65.8 slow_cold, 65.8 slow_hot, 60.4 fast_hot (was 63.3); pm_srv at least
  76.9 deg (fast_hot), 78.2 at fs; node_d 0.153 to 0.198 V at the four corners, 0.168 to 0.176 V
  at fs and sf. Startup (with XRAU at l=73, below) 5.09 us tt, 5.49 slow_cold and slow_hot, 8.69
  fast_hot.
  Pump bench at tt: Iup 19.80, Idn 19.99 uA (icp 1.01%); power bench at tt 448.3 uW; charge bench
  at tt: net -0.85 to 0.66 fC, staggered excess -1.33 to 2.38 fC, x_peak 14.9 mV. Window bench,
  mismatch / flatness: -0.38 to +1.11% / 0.67% at tt, -0.28 to +1.14% / 0.65% slow_cold, -0.44 to
  +1.21% / 0.62% slow_hot, -0.94 to +0.30% / 0.56% fast_hot. Not run on this change: trim,
  trim_edges, dac, follower, model, charge off tt, and window at the crossings.
- The recovery from VDD at fast_hot then settled in 1.30 us (up_slow, the 1 V/us return; row
  recovery_settle, 1 us): OUT entered the window with Iup 21% low, because the Up A hold, set ~25 mV
  above A's level for the fast return (F14, XRAU l=64), left A too high for the slower loop, and
  the loop overshot +6% while OUT still ramped. Tried first (recovery bench at fast_hot, extracted
  core): XCC ~7.3 pF: 1.68 us; the c hold's offset resistor XRCS at ~1 kOhm: 1.69; the Up servo's
  XCSU at ~2 pF: 1.94 (with XRCF ~200 or ~50 kOhm: 2.10, 1.81); XCC ~4.6 pF: 1.30; XCC ~3.5 pF:
  1.12 (pm_up 54.8 deg at fs). Fix: the A hold's level resistor XRAU at l=73 (A held near its own
  level). Recovery bench, extracted core, slowest settling and highest peak: 0.78 us / 1.199 x Icp
  at tt, 0.70 / 1.218 slow_cold, 0.90 / 1.211 slow_hot, 0.91 / 1.149 fast_hot, 0.78 / 1.188 at fs
  (was 1.57 us at fs); l=76 gave 0.94 us at slow_hot, l=70 1.06 us at fast_hot.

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

## F17. The output current noise at 10 kHz is two to four times the noise_10k row

- Seen: noise bench (benches/noise.sp, UP and DN high, OUT held at VDD/2 through a noiseless 10
  kOhm; `signoff sim signoff/bohem.toml noise` at each corner, extracted core, commit 3f50fda):
  noise_10k_pa 18.2 (tt), 18.8 (slow_cold), 17.5 (slow_hot), 19.2 (fast_hot) against 10 pA/rtHz; at
  100 kHz 12.0 to 13.8, at 1 MHz 18.6 to 20.9 pA/rtHz (the loops' peaking). On the merged design
  (the same bench, extracted core, commit 61d8843): 23.8 (tt), 19.8 (slow_cold), 21.0 (slow_hot),
  37.5 (fast_hot) at 10 kHz; 15.8, 12.3, 14.8 and 27.4 at 100 kHz, the white floor at fast_hot twice
  what it was.
- Cause: .noise with a contribution summary at 10 and 100 kHz (a copy of the noise deck, extracted
  core, commit 61d8843), by share of the output noise power at 10 kHz, tt / fast_hot: the Up copy
  path and replica feed (XMCP2, XMNCD, XRCF, XMNR) 27 / 63% (the copy diode XMNCD alone 15 / 34%,
  XRCF's thermal noise 8 / 18%; 68% of the power at 100 kHz at fast_hot), the Up shifter line's
  sinks (XMNB, XMNRS) 18 / 16%, the Down mirror's M2/M4 21 / 8%, the NMOS feed of the Down reference
  14 / 5%, the trim DAC's base 13 / 5%. The IREF diode's noise is common to Iup and Idn and cancels
  at OUT (1% or less of the power). The copy path matters because the replica's current sets VCASP
  and VCASP sets the Up M2's VSD: the Up M2 and M4 (l=6, W/L 8.3, F15) run in triode at every corner
  (one w=12.5 finger at 2.5 uA, op: VSD 0.173 V against vdsat 0.211 V, gds 5.3 uS against gm 17.2 uS
  at tt; 0.156 against 0.270 V, gds 9.4 against gm 12.5 uS at fast_hot), so that Iup follows M2's
  VSD. A current injected into VCASP reaches OUT 1.00 times at tt and 2.54 times at fast_hot (ac at
  10 kHz, same copy), and the copy diode's noise reaches the replica four times over (it copies
  I(M2)/4). The Up shifter's sinks act through the same M4 conductance: their current times XRS
  moves node d against c. That is the fast_hot floor: the long Up M2/M4 that the merge brought sit
  in triode, with gds near gm there. It follows from their W/L and node d's 0.15 to 0.2 V, not from
  a device biased against its cell's intent.
- Fix (cp_bias, partial): the Up shifter line's diode and sinks at l=8 (XMNSD w=14.4, XMNB and XMNRS
  w=32, the sinks' W/L kept; the diode's current stays under what the l=2 one drew at the four
  corners, op). After (`signoff sim signoff/bohem.toml noise`, extracted core, the commit that made
  it): 21.8 (tt), 19.1 (slow_cold), 19.7 (slow_hot), 34.9 (fast_hot) pA/rtHz at 10 kHz; 15.4, 12.1,
  14.5, 26.9 at 100 kHz; 20.4, 20.1, 21.9, 22.6 at 1 MHz (was 19.8, 19.0, 21.4, 22.1). Rows re-run
  with it (signoff sim, extracted core): recovery at fast_hot met (peak 1.17 x Icp, settling 0.53
  us), startup at slow_hot 5.49 us (was 5.89), power at tt 469.7 uW (was 469.9), pump at tt mismatch
  -0.35% (was -0.29%) and at fast_hot -1.19% (was -1.17%), loop at tt met (pm_up 66.5 to 68.1 deg,
  pm_srv 69.0 to 81.2: the Up servo lost ~12 deg to the longer line's gate capacitance, node_d 0.172
  V); not re-run: window, dac, loop, startup and recovery at the other corners, the crossings. The
  sinks were ~18% of the power at tt, so the noise falls little.
- Attempt 1: the copy chain at lower gm, XMNCD and XMNSX w=10 l=20 (W/L 0.5) and XMNR w=40 l=20,
  XMCP2 w=12.41 (the replica's current within 0.2% of what it was, op, four corners), the copy
  path's 4 pF MIM dropped (XMNR's gate, ~4.5 pF, with XRCF's ~100 kOhm keeps the pole near 0.35
  MHz), with the fix: 19.1 (tt), 18.7 (slow_cold), 18.1 (slow_hot), 24.2 (fast_hot) pA/rtHz at 10
  kHz, 13.9, 12.0, 13.7, 21.2 at 100 kHz (signoff sim, extracted core). Power 469.7 uW (was 469.9),
  pump at tt as before, startup 4.29 us (tt) and 6.29 us (slow_hot, was 5.89), loop at tt met (pm_up
  68.8 to 70.5 deg, pm_srv 70.0 to 81.2). Its first form, XRCF ~50 kOhm with the MIM kept, read
  18.9, 18.7, 18.0, 23.4 but started ~1 us later at tt (6.29 us against 5.09): the copy's I(M2)/4
  slews vcpf, then carrying XMNR's gate beside the MIM, to a higher level. The recovery bench at
  fast_hot failed: peak 2.29 x Icp, settling 3.10 us (rows 1.25 x Icp and 1 us; 1.23 and 0.52
  before): in windup XMNR's gate goes to vbw, VBN's level from an l=5 N-unit diode, which at W/L 0.5
  gives the replica a fraction of I(M2). Dropped.
- Attempt 2: the copy chain at l=10 with the N unit's W/L (XMNCD and XMNSX w=20, XMNR w=80),
  otherwise as attempt 1: 20.4 (tt), 18.8 (slow_cold), 18.9 (slow_hot), 30.1 (fast_hot) pA/rtHz
  (signoff sim, extracted core); recovery at fast_hot peaked at 1.17 x Icp but settled in 2.14 us.
  vbw's l=5 diode still does not give the l=10 chain its own level, so after windup vcpf walks back
  through XRCF and the copy loop. Scratch copies of the recovery deck at fast_hot: the original copy
  chain with the l=8 shifter line settles within 0.53 us, the l=10 chain with the l=2 line in 2.06
  us. Dropped; a long copy chain needs the windup level made by a diode of its own geometry (vbw's
  diode, with the hold tails that share it re-checked, or a line of its own within the power
  budget).
- Attempt 3: the matched N chain longer, IREF diode, NMOS feed and the trim DAC's base at w=20 l=10
  (same W/L, 4x the area; scratch copy of the deck, extracted core, with attempt 1's first form):
  18.3 (tt), 16.3 (slow_cold), 17.1 (slow_hot), 26.1 (fast_hot) pA/rtHz against 18.9, 18.7, 18.0,
  23.3. The longer diode sets VBN lower: every w=10 l=5 N unit still on it carries less, the Up d
  target's sink among them (~10% at fast_hot: Up d's target 0.139 V from VDD, out of row node_d), M2
  sits deeper in triode and the copy path's gain rises. Dropped.
- Attempt 4: the Down mirror's M2/M4 at w=80 l=10 (4x the area, same W/L) on the schematic core,
  with attempt 1's first form (scratch copies): 17.2 (tt), 16.5 (slow_cold), 16.4 (slow_hot), 22.3
  (fast_hot) against 18.9, 18.7, 18.0, 23.4 on the schematic core without it. Their flicker falls;
  their thermal noise (gm fixed by node d's ~0.17 V of headroom) stays, 7% of the power at tt. Not
  kept: not enough alone, and the core is drawn (it needs layout/cp_core.py's Down matched row at
  l=10 with twice each finger's width, ~4x its gate area; node c's capacitance 4x, so pm_dn,
  recovery and the window to re-run).
- Attempt 5: the matched N chain on a gate line of its own, VBR: IREF diode, NMOS feed, the DAC's
  base and its sub-reference feed at w=10 l=20 (W/L 0.5), every other N unit left on VBN, now a
  one-unit diode fed by a P unit (VBN within 1 mV of its level, op at tt). With attempt 1's first
  form, extracted core: 15.3 pA/rtHz at tt; with attempt 4 too, schematic core: 13.1 (tt), 11.6
  (slow_cold), 12.6 (slow_hot), 19.4 (fast_hot). Not kept: the new diode costs 2.5 uA (~4.5 uW at
  tt, and the power bench may not rise), and cp_trim and cp_top gain a port.
- Attempt 6: the Up M2/M4, the replica's M2 and the copy at twice their width (W/L 16.7, closer to
  saturation; schematic core, with attempt 1's first form): 17.9 (tt), 18.7 (fast_hot) pA/rtHz; the
  copy path's part at fast_hot falls from 14.7 to 6.8 pA/rtHz and the 100 kHz floor from 20.3 to
  14.6. Not kept: a core change (layout/cp_core.py's Up matched row at 8 fingers of 12.5 um a device
  instead of 4), and a wider M4's lower VSG leaves the Up shifter less drop at fs (F15); pm_up at fs
  and sf not run.
- Attempts 4, 5 and 6 with attempt 1's first form (scratch copies, schematic core, no other row
  run): 11.6 (tt), 11.4 (slow_cold), 11.7 (slow_hot), 13.7 (fast_hot) pA/rtHz, 63% of it thermal at
  tt, the Down M2/M4 39% of the power.
- Left: row noise_10k on signoff/pending. Under 10 pA/rtHz at every corner needs the thermal noise
  down as well as the flicker: the Down M2/M4 and the Down reference's feed and P units at a lower
  gm for their current (source degeneration, or more VDS than node d's ~0.17 V gives M2/M4), the
  matched chain on a line of its own within the power budget, a long copy chain with a windup level
  of its own geometry, and the Up M2/M4 out of triode (a lower-VSG M4 with a shifter that still
  works at fs); each re-runs the matching, headroom and loop rows, and two of them the drawn core.

## F18. A detector changing state kicked the shared bias lines (review C10)

- Seen: a deck outside the project (the macro with its fixture, tt, extracted core; DN high, UP
  low, OUT swept by a source through 100 Ohm from VDD - 0.12 V down to VDD - 0.45 V at 0.1 V/us):
  when the Up holds let go (OUT near VDD - 0.29 V) Idn fell from 20.07 to 19.03 uA (-5.2%) and was
  still 0.5% low at VDD - 0.37 V, where the window bench's top-edge Down pulse starts; VBN fell
  16 mV, VBP and VCP rose 9.5 and 28 mV for ~0.5 us.
- Cause: the anti-windup's switched tails (XMAUT, XMACT, 4 N units each), the detector's second
  stage (XMDU2L) and its loads sat on VBN and VBP; when their drains fell to a rail their gate
  capacitance, a few pF, pulled the shared gate lines, and the Down reference (NMOS feed, P units)
  with them.
- Fix (cells/cp_bias.sp): three bias lines for the anti-windup, each a unit diode fed by a unit
  of the other type (2.5 uA each, 7.5 uA in all): vbw for the hold tails and XMFRB, vbd and vpd for
  the detectors' loads and second stages. One line for all of them was tried first: the tails'
  kick then moved the Down detector's load and it chattered about 50 times as it let go on a
  35 mV/us ramp (tt). After, the same sweep (with F19's detector): Idn within 20.032 to
  20.074 uA over the whole sweep, the release included. Power bench at tt 434.3 uW (was ~420).

## F19. The Up detector's hysteresis ran the wrong way (review C7)

- Seen: with OUT parked between its levels (VDD - 0.235 V, Up on, tt, extracted core) the Up
  detector's output changed state ~120 times in 2.5 us and Iup jumped between 14.8 and 16.6 uA
  (F14); a slow ramp (35 mV/us, tt, a deck outside the project) showed ~30 changes of state
  between VDD - 0.29 V and VDD - 0.22 V each way.
- Cause: XMHYU shorted the second reference resistor in windup, which moved the level toward the
  rail once entered: the detector entered at ~VDD - 0.27 V and let go at ~VDD - 0.20 V, further
  out than it entered.
- First fix: XMHYU's gate on wu, so that it shorted the resistor inside the window: it entered at
  VDD - 0.210 V and let go at VDD - 0.280 V (tt), 0.185 to 0.242 and 0.251 to 0.318 V over the
  four corners (detector bench); the new recovery run up_park (OUT moved from VDD - 0.05 V to
  VDD - 0.23 V and parked) showed no change of state at any corner. But a level switched by the
  detector's own state is a latch: with OUT held by a source that does not follow the supply
  (the follower bench's B source) at VDD - 0.6 to VDD - 0.4 V, source stepping ramped the supply
  past the latch's fold, failed, and ngspice fell back to a transient on the top five of the 21
  points in each of the three states (follower bench, tt, `signoff sim`); with the original
  cell the top point (idle, tt, a deck outside the project) was found by source stepping.
- Fix: one reference level at DC (XRDU2 l=29, rfu ~VDD - 0.245 V at tt) and a hysteresis that
  acts in time only: XCHU (~0.14 pF) couples wub onto rfu, ~60 mV, and XCRU (~4 pF to VDD) holds
  that step for ~0.4 us with the reference resistors, further in on entering windup, further out
  on letting go. The detector has one DC solution whatever OUT, and OUT passing the level cannot
  flip it back at once. Detector bench (70 mV/us ramps; `signoff sim`, each corner): enters at
  VDD - 0.237 and lets go at VDD - 0.244 V at tt, 0.260 / 0.266 slow_cold, 0.269 / 0.277
  slow_hot, 0.211 / 0.218 V fast_hot, one change of state each way; 5 mismatch samples at tt
  0.235 to 0.253 V. Recovery bench up_park: no change of state at any corner (row
  recovery_park). The follower point at VDD - 0.4 V (idle, tt, a deck outside the project) is
  found by source stepping again.
- Recovery bench with both fixes (this one and F18; `signoff sim`, extracted core), peak x Icp
  and settling in us, up_fast, up_slow, dn_fast, dn_slow:

  | corner | peak | settling |
  |---|---|---|
  | tt | 1.040, 1.026, 1.213, 1.040 | 0.04, 0.50, 0.26, 0.29 |
  | slow_cold | 1.093, 1.018, 1.231, 1.079 | 0.04, 0.12, 0.27, 0.10 |
  | slow_hot | 1.039, 1.048, 1.223, 1.055 | 0.06, 0.19, 0.33, 0.34 |
  | fast_hot | 1.105, 1.038, 1.168, 1.048 | 0.12, 0.59, 0.33, 0.32 |

  Against F14's last table the Up side is as good or better; dn_fast is 0.012 to 0.024 higher
  at every corner (1.231 at slow_cold, under the 1.25 row): with its own bias lines the Down
  holds' letting go no longer pulls the Down reference down for the first half microsecond.
- Other rows re-run (`signoff sim`, extracted core; with commit 75885ac unless marked (b), the
  bias lines with the switched level of the first fix, commit 40a26bf, which differ only in the
  Up detector's level): pump icp_err 0.947% and mismatch -0.900% at tt, within 1 nA of the cell
  before at the four corners (b); window mismatch -0.34 to +1.20% and flatness 0.68% at tt (b),
  -0.42 to +1.14% and 0.72% at slow_cold, -0.46 to +1.26% and 0.64% at slow_hot, -0.62 to +0.60%
  and 0.53% at fast_hot; loop pm_up 74.6, pm_dn 68.7, pm_fol 72.8, pm_srv 81.2 deg and node d
  0.171 to 0.172 V at tt, pm_up 77.9, pm_dn 61.3, pm_fol 76.3, pm_srv 82.9 deg and node d 0.187 V
  at slow_cold, pm_up 74.0, pm_dn 69.7, pm_fol 69.3, pm_srv 82.3 deg and node d 0.197 to 0.198 V
  at slow_hot, pm_up 63.1 deg and node d 0.153 to 0.159 V at fast_hot (b); startup 2.69, 5.09, 4.69, 3.89 us at tt, slow_cold,
  slow_hot, fast_hot, final error at most 0.95%; charge net -0.73 to +1.65 fC, staggered -0.83 to
  +3.65 fC, x_peak at most 21.2 mV at slow_cold, slow_hot and fast_hot; net -0.89 to +0.64 fC
  and staggered -1.27 to +2.39 fC at tt (b);
  follower at most 0.14, 0.54, 1.17, 5.56 mV at slow_cold, tt, slow_hot, fast_hot, with its log
  checked; power 434.3 uW at tt. Not re-run: trim, dac, model, and the crossings.

## F20. Newton iteration does not find the macro's operating point (review C3)

- Seen: op of the macro with its fixture (block decks outside the project, extracted core, with
  cp_bias before this round's changes and with commit 75885ac: the same outcome) in ten states (UP and DN low, each alone, both high; OUT held at VDD/2, 0.4 V,
  VDD - 0.4 V, and at VDD - 0.05 V or 0.05 V with its mirror on) at the four corners: Newton
  iteration and dynamic gmin stepping fail in all 40, true gmin stepping in 36, and source
  stepping (or gmin stepping, the Up rail states) finds the point: about 3.7 s of ngspice time an
  op. No state needed the transient fallback, and .noise runs (noise bench, four corners). Each
  point of a DC sweep fails Newton again from its neighbour's solution (5 mV away) and needs gmin
  stepping: that is what makes the follower bench's DC points slow. While the Up detector had a
  level switched by its own state, the follower bench's top points needed the fallback (F19);
  with commit 75885ac the follower bench at tt passes its log check.
- Cause: not a second state. The transient fallback's solution (forced with `noopiter
  gminsteps=0 srcsteps=0`) matches source stepping's at every node that carries current; the 20
  nodes that differ (0.1 to 0.36 V) are the internal nodes of the off hold amplifiers and the
  off trim bits' cascode sources, defined only by leakage; tying each to its value through
  10 MOhm did not help Newton. Bisecting the circuit brought it down to two devices: the VCN
  branch's P unit and its cascode (pfet_01v8_lvt w=15 l=5 under w=15 l=1, gates at VBP and VCP)
  into a 200 kOhm load fails Newton on each of five DC-sweep points (tt), and converges on all
  five with VCP at 0.6 or 1.0 V instead of 0.795 V, with 20 kOhm, or with the cascode at l=5
  (outside ngspice's hsa compatibility mode, which signoff sets, it fails on one of the five): a
  Newton cycle of the kit's lvt pfet model near some bias points, which the macro's dozens of
  such pairs always meet somewhere. The fixture's IREF source, whose current follows V(VDD) (a B
  source), also stops Newton on a reduced deck where a plain current source does not.
- Fix: none in the circuit; the rule is kept that no bench passes on the fallback (bohem.spice.run
  and bohem.post read the logs). Left: Newton failing costs ~3 s an operating point.
- Seen again after the modes and the merged core (whole signoff run of commit e986106, follower
  bench at fast_hot): one point of the DC sweep, OUT at 1.226 V with UP high, fails gmin and source
  stepping and needs the transient fallback, also solved from scratch; swept downwards, three
  other points do. The bench fails there, as it must (signoff/pending, op-convergence and
  follower_track); analysed in F27 (the bench's OUT source, which source stepping did not scale).

## F21. The power-down line was shorted to the PD pin by a net name

- Seen: pdleak bench at fast_hot (signoff sim, schematic cells, extracted core), first cut of the
  power-down: 2.6 to 2.8 uA of VDD current in power-down, and cp_mode's first inverter drawing
  37 nA with both its devices on.
- Cause: cp_top named the buffered power-down net `pd`, which SPICE reads as the pin `PD`: the
  buffer's output was tied back to its input through the bench's 1 kOhm.
- Fix: the nets are pdi, pdbi (and pdl, pdlb, rgi, rgbi): no net of cp_top differs from a port
  only in case. Left over after it (the same run): 1.45 to 1.65 uA, then see F22.

## F22. Waking from power-down drove X to a rail and OUT took 0.7 pC

- Seen: pdwake bench at fast_hot (signoff sim, schematic cells, extracted core): pd_kick 715 fC at
  PD falling (row 100 fC); a copy of the deck with the inner nets saved showed VBN up 1 us after PD
  fell while VBP was still at VDD for another 1.5 us, the follower half biased drove X first to
  0.13 V and then to VDD, and the off PMOS main switch, its source PU at VDD, passed ~1 uA into
  OUT for 0.7 us. Releasing every node together, the mirrors and the follower woke on a bias that
  was not there yet.
- Fix: two power-down lines. PD releases the bias generator alone (the IREF pin, VCN, VBP, VCP);
  the rest (mirror nodes, cascode gates, servos, detectors, the follower's output stage, UP and DN
  at cp_mode) waits on the late line PDL, which falls when one P unit has charged a ~1.6 pF release
  capacitor, so only once VBP is up. Held by a w=0.42 pfet, the follower's output gate gp still
  fell to 1.0 V under its folding branches' ~12 uA as the biases came up: the output holds are
  now w=2 l=0.5 (pfet) and w=1 l=0.5 (nfet). The tracker that holds X in power-down runs always,
  so X is never handed over while the follower cannot hold it. After (same bench, fast_hot):
  pd_kick 1.9 and 42.3 fC, pd_wake 3.3 and 5.1 us.

## F23. The UP and DN gate upset the switch drivers' crossing at slow_cold

- Seen: charge bench at slow_cold (signoff sim, schematic cells, extracted core), with UP and DN
  gated by the power-down line in cp_mode (a NAND, then an inverter of cp_switch's first-stage
  size): net charge 5.3 to 10.7 fC and staggered excess 3.0 to 11.2 fC (row stagger_charge, -5 to
  5 fC), against -0.73 to 1.16 and 0.28 to 1.79 fC without the gate.
- Cause: cp_switch's two paths per input (an inverter pair, and a transmission gate then an
  inverter) were tuned for the bench's drive, 100 ps edges through 500 Ohm; the small inverter's
  edge at ss, -20 C, 1.62 V is about three times slower and the passive and active paths slow
  unequally, so the pair's crossing moved.
- Fix: the gate's last inverter 4 x wider (nfet w=4.2, pfet w=8.4), which brings its edge back
  near the bench's. After (same bench): slow_cold net charge 0.10 to 1.42 fC, staggered 0.97 to
  2.66 fC; tt -0.73 to 0.67 fC and -1.62 to 2.11 fC.

## F24. In range 2 X lags OUT's slope by up to 0.17 V (row x_peak_r2)

- Seen: window bench in range 2 (`signoff sim signoff/bohem.toml window_r2 --corner slow_hot`,
  schematic cells, extracted core): x_peak_mv 171 mV against the 50 mV row; mismatch -2.3 to
  +4.0% and flatness 3.8% met. Through an 80 uA UP pulse at mid-rail OUT rises 183 mV in 50 ns
  (3.7 mV/ns); X rises 51 mV, steadily, and X - OUT reaches -133 mV at the pulse's end.
- Cause: the follower slews. Its Miller capacitors (2 x 1.5 pF) are charged by its input pairs'
  5 uA tails: ~1.7 mV/ns, under OUT's range-2 slope (range 1: ~0.9 mV/ns, peak 26 to 34 mV).
- Attempt 1: the boosters' idle currents into a node x2 of their own (~10 pF MIM) joined to X by
  ~20 kOhm, so that the idle booster's 60 uA reaches X only as a slow ramp: 166 mV (same bench and
  corner). The boosters' step was not the cause; dropped.
- Attempt 2: in range 2, each tail of the follower +15 uA and each top folding source +7.5 uA,
  switched in on their drains: 97.7 mV at slow_hot, but the follower's loop fell to 42.8 deg at
  fast_hot with UP alone (loop bench in range 2, pm_fol_r2, row 50 deg): the input pairs' gm rose
  four times with the cascode and output poles where they were. Dropped.
- Attempt 3: a faster follower in range 2, switched in by cp_mode's gated range line (low in
  power-down): larger tails, summing branches four times range 1's (40 uA, for the cascodes' pole),
  the class-AB replicas three times (output stage ~75 uA at rest), the Miller capacitors kept (scaled
  with the tails they give back range 1's crossover, and the lag is OUT's slope over the crossover).
  Window bench in range 2 with its 50 ns X runs (signoff sim, extracted core), tails six times range
  1's (commits a4adcbc and a4f69ef): x_peak_mv 51.8 mV at tt, 60.0 at slow_hot, 67.1 at fast_hot,
  each from the UP run starting at 0.4 V (the other three starts 28.0 to 45.3 mV); but pm_fol_r2
  49.4 deg at fast_hot (loop_r2, DN alone at VDD - 0.4 V; 50.8 with UP alone at mid-rail). With the
  tails four times range 1's (commit 37070ec, kept): pm_fol_r2 57.3 deg at fast_hot (UGF 8.6 to 15.9
  MHz); x_peak_mv 70.0 mV at slow_cold (window bench in range 2; UP from 0.4 V; DN from VDD - 0.4 V
  53.5, from mid-rail 35.7 and 36.2), and X 71.7 mV at fast_hot in the UP run from 0.4 V (the
  window's pulse body run alone, working tree at 37070ec). Sizes tried on the way (single 50 ns pulses at 80 uA with the project's
  pulse body, and the loop bench's follower cases in range 2, working tree): tails four times with
  branches and rest current doubled, 66 mV (slow_hot, UP from 0.4 V) and 56.0 deg (fast_hot); tails
  six times with branches and rest doubled, 57.2 mV (slow_hot), 83.9 mV (fast_hot) and 48.4 deg
  (fast_hot, UP alone at mid-rail); C_X doubled in range 2: 59.2 mV against 57.2 (worse: X droops
  slower but the loop answers slower); a capacitive kick from UP and DN into the output gates (~38
  fF each): X first overshoots by up to +56 mV, then lags as before (72 to 80 mV at fast_hot), the
  loop taking the kick back within 2 ns.
- Cause left: at the window's edges one input pair carries the loop (near 0.4 V the n pair is
  off), so the crossover there is about half the mid-window one (fast_hot, UP alone: 8.6 MHz at
  0.4 V against 15.2 MHz at mid-rail), and the idle side's 80 uA step into X recovers with that
  slower time constant (peak 15 to 20 ns after the edge; the lag at the pulse's end is ~20 mV). The
  mid-window crossover is held down by the phase margin there (six-times tails: 19.5 MHz, 50.8 deg).
- Also seen with attempt 3 (signoff sim range, extracted core, commit 37070ec): range_settle 1.23 us
  (tt), 1.12 (slow_cold), 1.40 (slow_hot), 1.60 (fast_hot) against 0.69 us at most before (row
  2 us): the range-2 branches are cut as RANGE falls; not analysed yet (the gates of their sources
  on VBN and VBP are the first suspect).
- Left: x_peak_r2 on signoff/pending. Next (attempt 4): a constant-gm input stage in range 2 (the
  range-2 tail current steered to the pair that works, so that the edges get the mid-window
  crossover without raising it in the middle).
## F25. The production trim's code followed OUT's slew (third review, C9)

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

## F26. Waking from power-down put 0.55 to 1.6 pC into OUT at two crossings (fourth review, D2)

- Seen: pdwake bench at ff 85 C 1.62 V and at fs (`signoff sim crossings/crossings.toml pdwake`,
  schematic cells, extracted core, commit 61d8843): pd_kick 1574.5 fC and 553 fC at PD falling (row
  100 fC; 0.5 to 52 fC at the four sign-off corners). A copy of the deck with the inner nets saved
  (ff 85 C 1.62 V): after PD fell, IREF's 10 uA charged the pin and VBN to 1.2 V for ~0.8 us, while
  VCN, pulled up only by the start-up device XMSU from the pin's own rise, lagged (0.4 V at 1 us
  after PD). Every N unit then ran at several times its current against the holds on PDL: the
  follower's class-AB sink XMS1 pulled vbp2 from VDD to 0.55 V through its w=2 hold, XMB1 opened
  from gp to gn, gp fell to 1.05 V and XMPO took X to VDD; the trim DAC pulled the Up node A to
  1.2 V through its w=0.42 hold. PU followed X through the twin, PN rose to 1.33 V, and the off main
  switches passed ~3 uA into OUT for ~0.5 us, all before PDL fell.
- Cause: the bias woke with an overshoot, not in order: PDL holds only against currents at their
  settled level, and the IREF diode's cascode gate VCN had no drive of its own until the P units
  were up. At 1.62 V the pfet holds' VSG is least; at fs (not traced node by node) the pfet holds
  are slow and the nfet sinks fast.
- Fix: VCN pulled up while the bias wakes: two nfets in series from VDD to VCN (w=1 l=0.15), gates
  on PDL and PDB, on only with PD low and PDL high (also after the supply ramp), off to leakage in
  normal operation and in PD. The IREF diode's cascode conducts as soon as IREF flows, and the pin
  and VBN rise to their level and no further (0.58 V at ff 85 C 1.62 V). After (pdwake, schematic
  cells, extracted core, cells of commit df053a5): pd_kick 0.99 to 1.48 fC and pd_wake
  2.71 to 5.80 us at ff 85 C 1.62 V; 4.33 to 7.90 fC and 2.86 to 6.03 us at fs; at the four corners
  pd_kick 1.39 to 7.97 fC (tt), 0.56 to 13.95 (slow_cold), 1.47 to 6.49 (slow_hot), 0.55 to 0.82
  (fast_hot), pd_wake 2.62 to 6.62 us; at the other crossings pd_kick at most 8.29 fC (sf), 14.02
  (ss -20 C 1.62 V passives low), 0.86 (ff 85 C 1.98 V passives high), 15.43 (ss -20 C 1.98 V),
  pd_wake at most 6.78 us. pdleak: pd_idd 116.3 to 119.6 nA at tt, 51.0 to 64.2 (slow_cold), 82.2 to
  82.9 (slow_hot), 1250 to 1448 nA (fast_hot); pd_leak at most 2.0 pA at tt and 45.7 pA (fast_hot),
  as before. startup 5.09 us and final error 0.69% at tt, 5.49 us and 0.54% at slow_cold; pump at
  tt icp error 0.759%, mismatch -0.290%; charge net -0.41 to 0.31 fC, staggered -2.11 to 1.67 fC,
  x_peak 14.59 mV at tt, and 0.12 to 2.30 fC, -1.26 to 3.93 fC, 20.53 mV at fast_hot. Not re-run:
  pump at the other corners, loop, window, recovery, power, the model and trim benches.

## F27. The follower bench fell to the transient fallback at fast_hot and three crossings (C3)

- Seen: follower bench (`signoff sim signoff/bohem.toml follower --corner fast_hot`, and the
  crossings ff 85 C 1.62 V, fs, ff 85 C 1.98 V passives high; schematic cells, extracted core): a
  point of the DC sweep needs ngspice's transient fallback, and the post fails the run. A copy of
  the deck at fast_hot (cells of commit 61d8843): idle, OUT at 1.226 and 1.285 V ("source stepping
  failed", then "Transient op started"); UP high passes at all 21 points (the whole run of commit
  e986106 met it there instead, F20); DN high was stopped after five points. The same points pass
  when the sweep starts at 0.65 V, and an op from scratch at 1.226 V (idle with OUT by the B source,
  UP high with OUT by a V source) passes by source stepping: only the sweep from 0.4 V meets it.
  Against the source-stepping solution from scratch, the fallback's differs by up to 90 mV at the
  tracker's bias string and followers (ts1 to ts20, tg1, tg2), the off hold amplifiers' tails and
  the off trim bits' cascode sources, nodes that carry nA or leakage only.
- Bisection on copies (fast_hot, idle, a sweep at 0, 0.35 and 0.7 of the window, which meets the
  fallback at its third point): without the tracker (cp_follower), all three points pass; with its
  bias string replaced by an ideal 40 nA source, the third point still falls back; without its
  output pair (XMTQ3, XMTQ4) alone, it passes, by gmin stepping.
- Attempt 1: the tracker's output pair cut once the macro is awake (its gates clamped, tg1 to VSS
  and tg2 to VDD, by two w=0.42 l=0.5 switches on the late power-down line), so that X has one
  driver in normal operation: 1.226 and 1.285 V passed, but the whole bench at fast_hot then fell
  back at OUT = 1.521 V, idle. Not kept.
- Cause: the bench. OUT was held by a B source, V = 0.4 + v(frac) * (VDD - 0.8). ngspice's source
  stepping scales the independent sources (VDD, Vfrac) but a B source's own expression only in a
  transient's operating point, so while VDD was stepped up from 0, OUT started at 0.4 V and stayed
  above VDD until VDD had reached 0.35 (OUT at 1.226 V) to 0.47 (1.521 V) of its value: a path
  through forward-biased junctions on OUT and, near the top, the Up detector's windup side (not
  traced node by node), that the macro never meets, and which gmin and source stepping then lost at
  whichever point the numbers fell worst (the tracker's weak-inversion pull on X against the
  follower was one).
- Fix: OUT made of an independent source and a linear controlled one, Vlo (0.4 V) and Ehold (VDD -
  0.8 V times V(frac)): the same 21 points in the three states, the same log check (a fallback
  still fails the run), and source stepping now scales OUT with VDD. The circuit is unchanged.
  A test (tests/test_oplog.py) fails the bench if a B source holds OUT again.
- After (follower bench, `signoff sim`, schematic cells, extracted core, cells of commit df053a5
  and this bench): no point needs the fallback, and the log check passes; follower_track 3.50 to
  5.55 mV at fast_hot, 3.51 to 6.67 mV at ff 85 C 1.62 V, 2.01 to 3.93 mV at fs, 3.51 to 5.55 mV
  at ff 85 C 1.98 V passives high (row 20 mV). Not re-run with the bench: tt, slow_cold, slow_hot
  (which passed with the B source) and the other crossings.

## F28. CI took 55 minutes, most of it in failed gmin stepping and fine time steps (reviews C2, D4, D10)

- Seen: .ci/run on a clean clone of bcd57da took 54 min 55 s on 8 cores. One window pulse run at tt
  (extracted core, ngspice alone): 28 s, of which about 10 s in dynamic and true gmin stepping that
  fail before source stepping finds the point, and 2,600 time points, 2,000 of them in the 200 ns
  idle lead-in at steps of at most 0.1 ns. `signoff sim` at tt, one bench at a time beside other
  simulations (BOHEM_WORKERS=1): loop 1,037 s (26 cases in five processes, three operating points
  a case, each about 6 s), charge 448 s, startup 404 s, window_r2 399 s, recovery 210 s.
- Cause: gmin stepping fails at every operating point of the pulse, loop, charge, range and power
  benches (their logs: "True gmin stepping failed", then "Source stepping completed"), and the
  pulse runs' 0.1 ns step limit was set for the pump deck's settling times, not for the averaged
  currents.
- Fix:
  - gminsteps=0 in those decks: source stepping finds the same solution (a window pulse at tt: the
    same waveform to the last digit). The recovery deck keeps gmin stepping, which finds its rail
    states. The follower's DC sweep keeps it too: skipping it there (63 points, gmin stepping failing
    at 62 of them at fast_hot and at all 63 at tt) gave the same fol_track_mv to the microvolt at
    fast_hot in 130 s, and every point by source stepping at the four corners in a whole run, but
    at the crossing ss -20 C 1.98 V source stepping then failed at one point and the transient
    fallback ran (make crossings on commit c7aa68e, docs/crossings.md). With the failed gmin
    stepping before it, source stepping finds all 63 points there (`signoff sim
    crossings/crossings.toml follower --corner ss_cold_high` after the change back: follower_track
    0.236 mV, 14 min 45 s), so the deck keeps it.
  - The pulse runs take steps up to 1 ns (ngspice's error control shortens them at the edges): the
    window bench at tt read every current within 0.0004 uA of the 0.1 ns run, mismatch within
    0.0013% of Icp, flatness 0.43919% against 0.43987%, code 17 at both. The start-up deck takes
    up to 2 ns (was 0.5): settle_us 5.09 us at both, final_err_pct 0.6788% against 0.6758%. The
    pump deck keeps 0.1 ns (its settling times); the charge deck keeps 0.1 ns, since at 0.5 ns its
    net charge moved by up to 0.16 fC (tt).
  - The idle lead-in stays at 200 ns. At 50 ns the 1.275 V point's Iup read 3.6 nA (0.018%) higher
    and flatness 0.457% against 0.440% (window bench, tt): ngspice finds the operating point only
    to its tolerance, and the slow loops settle from it for microseconds (Iup after 50, 100, 200
    and 400 ns of idle: 19.92346, 19.92200, 19.91990, 19.91807 uA). With reltol=1e-5 the 50 and
    200 ns runs agree within 0.01 nA, but take longer than the 200 ns run at the default tolerance.
  - Each command bench runs its ngspice processes side by side (bohem.spice.Cores): its own core,
    and more while the machine has cores with no ngspice process on them; the loop bench one
    process a case, the model bench its DAC sweep, charge runs and pulses together.
  - The trim's edge stage no longer measures the chosen code again; the confirmation stage still
    measures code 16 again and fails unless it agrees with the first stage.
  - Loop bench at tt after the change (three workers): every phase margin within 0.01 deg and
    every unity-gain frequency within 0.1% of the serial run, node d the same.
- After: `.ci/run` on a clean clone of c2d5e2b, alone on 8 cores: 2,621 s (make check 2,618 s,
  spec group 2,265 s, faults 311 s), every figure the same as the run on 1171e58. The spec group is
  bound by the cores: its runs add up to about 17,900 core seconds (`make run-times`): trim 3,630,
  follower 3,070 (gmin stepping kept), model 2,270, window_r2 1,440 (its four 50 ns X runs added),
  charge 1,270, loop 1,070. The aim of about 25 minutes is not reached (signoff/pending, ci-time).

