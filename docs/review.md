# Bohem: review table

Each finding of the plan's design review (R1 to R12), and each case of its second review (S1, S2),
with the test or run that answers it now, or the part of the work it waits for. "Run" names a
bench of signoff/bohem.toml; the first round's runs were on the schematic, the second round's on
the extracted core.

## Design review

| id | finding | answered by | state |
|---|---|---|---|
| R1 | The trim DAC's bits were inverted | cp_trim drives each bit switch through two inverters (true polarity); bench `dac` (benches/dac.sp) prints dac_monotonic (Iup rises at every code 0 to 31) and dac_i16_ua, with the project rows dac_monotonic and dac_dnl | answered on the schematic |
| R2 | The loop bench had no operating point | bohem.loopgain holds OUT through 1 H from a DC source and fails a case unless V(OUT) is within 1 mV, node A is 100 mV from both rails, the mirror's current is within 5% of 20 uA and \|T\| crosses 0 dB; both steering states; tests/test_loopgain.py::test_check_op_guards shows each guard failing, test_phase_margin_refuses_bad_loops a loop that never crosses 0 dB | answered |
| R3 | The level shifter had no bias | cp_mirror_up/dn: the shifter is a follower of the opposite type whose current comes in on IBS from cp_bias (set by a servo) and does not pass through M4; the power bench counts it | answered; its drift over corners is case S1 |
| R4 | Edge points were measured outside the window | bohem.bench.interval_shift: each pulse starts that far below (UP) or above (DN) its point, so its averaging interval is centred on the point; bohem.window prints each current with its interval's mean V(OUT). At the edges the inward pulse starts 33 mV outside the window: centring and starting inside cannot both hold there, and centring is what the locked row defines | answered |
| R5 | The follower's input pairs may leave a dead band | cp_follower: complementary pairs in weak inversion; loop bench at 0.4, 0.7, VDD/2 and VDD - 0.4 V in three steering states; bench `follower` (benches/follower.sp) sweeps OUT across the whole window (DC, 21 points) in the three steering states and prints the largest \|X - OUT\|, project row follower_track (20 mV), at every corner. The whole run of CI (commit 96ba645, extracted core, 41 points then): at most 5.56 mV (fast_hot); 0.14 mV at slow_cold with 21 points (`signoff sim`) | answered |
| R6 | X droops on every single-sided event | C_X of 5 pF MIM or more in cp_follower, two-stage class-AB output; charge bench prints stagger_excess_fc (1 and 5 ns either way) and x_peak_mv, rows stagger_charge and x_peak | answered on the schematic |
| R7 | The follower's stability was gated by nothing | locked row pm_fol, from the loop bench in all three steering states at each point | answered |
| R8 | Headroom was budgeted at the wrong temperature | the locked corner slow_hot is run by every row; the six crossings (ff at 85 C and 1.62 V, sf, fs, ss with passives low, ff with passives high, ss at -20 C and 1.98 V) ran the shortest benches on the extracted core (`make crossings`, docs/crossings.md): window mismatch and flatness hold at each; the misses there (pm_up and recovery_settle at fs, node_d at the two passives crossings) are in signoff/pending | answered for headroom; crossing misses pending |
| R9 | The matching budget missed a ratio | matched devices of 200 um2 (nfet) and 300 um2 (pfet_01v8_lvt) in all five ratios; the trim bench's untrimmed sigma over 30 samples (1.42%, stretch row met); the 40-seed pair run (make pair-run, docs/pair-run.md): the cells' ratios come to 0.47% (Down M2:M4), 0.88% (Up M2:M4), 0.56% (each N-unit group ratio), 0.75% (the P-unit group ratio), about 1.5% together; the Up mirror's pair and the P units are over the 0.6% a ratio of the budget | answered; the Up pair and the P units are the ratios to enlarge if the stretch row's margin is to grow |
| R10 | Node C's capacitance was understated | level shifters near 5 uA a mirror at tt (set by the servos); the loop bench prints ugf_up_mhz and ugf_dn_mhz; the mirrors always conduct, and every pulse bench idles 200 ns after its operating point before its pulse. The recovery bench (OUT 5 us at a rail, then back): rows recovery (1.217 x Icp, slow_cold) and recovery_settle (0.66 us, slow_cold) met at the four corners in the sign-off of .ci/run on a clean clone of 49ea87e (extracted core); recovery_settle misses at the fs crossing (1.57 us, signoff/pending) | answered at the locked corners; fs pending |
| R11 | The trim's confirmation asked for codes that don't exist | bohem.measure.confirm_codes keeps only codes 0 to 31; a clamped sample is printed (trim_clamped = 1) and kept; tests test_trim_code_clamps_and_reports, test_confirm_codes_only_existing | answered |
| R12 | The LSB's reference was undefined | the model bench takes lsb_pct as 100 s, s the least-squares step of its own DAC sweep over the 32 codes against that sweep's Iup at code 16; the dac bench's dac_lsb_pct likewise: 0.508 to 0.510% in the sign-off of .ci/run on a clean clone of 49ea87e (model, from block runs of the extracted core) | answered |

## Second review

| id | case | answered by | state |
|---|---|---|---|
| S1 | The level shifters cannot hold M4's drain at 0.15 to 0.2 V over the corners: VDS(M4) = VGS(M4) - VGS(shifter) with devices of opposite type | held: both mirrors with cp_bias, operating point at nine process, supply and temperature points, showed node d at 0.05 to 0.34 V from its rail and current errors of 1.4 to 5.9% (docs/failures.md F5). Now a servo a side in cp_bias sets the shifter current from a replica toward a resistor-made target, the Down shifter carries a series poly resistor so that its current range stays narrow, and the loop bench prints node d in every mirror case against the project row node_d (0.15 to 0.2 V) | fixed at the four locked corners (about 2 mV of margin at slow_hot and fast_hot); sf and fs wait for the crossings |
| S2 | The start-up row passes a pump that starts into a wrong, steady current | benches/startup.sp prints final_err_pct, the larger error of the last Iup and Idn against 20 uA, and bohem.post fails unless OUT is inside the window on the last pulses; project row startup_final (5%); tests/test_measure.py::test_startup_settle_wrong_steady_state_passes_settle_only and tests/test_bench.py::test_post_startup_known | fixed |

## Second round of the review: the built first cut, and the plan for layout, recovery and model

"Extracted core" means the core as Magic extracted it from layout/cp_core.py, with the bias, DAC
and follower as schematics.

| id | finding | answered by | state |
|---|---|---|---|
| B1 | Each mirror's local loop winds up at a rail | bench `recovery` (benches/recovery.sp, bohem.post recovery; tests/test_recovery.py): each mirror switched onto OUT, OUT held 0.05 V from its rail for 5 us, then back to VDD/2 in 10 ns and at 1 V/us; project rows recovery (peak at most 1.25 x Icp) and recovery_settle (within 2% 1 us after OUT is back inside the window), every corner. Anti-windup in cp_bias (docs/failures.md F14). The whole `signoff run` of CI, commit 96ba645, extracted core: peak at most 1.217 x Icp (slow_cold), settling at most 0.66 us; the first cut burst to 2.9 to 13.2 x Icp on this bench (schematic) | answered |
| B2 | The Up mirror's top edge has the least headroom | PMOS switch pair at w=10 and M3 at w=300 l=1.5 (F13), M3 at w=100 since F25 (window at slow_hot, extracted core, commit d4b7945: mismatch -1.08 to +0.51%, flatness 0.51%); the Up shifter in series with a ~7.9 kOhm poly resistor, so the Up servo's current spans 0.14 to 18.9 uA over the four corners and six crossings, not 0.08 to 79 uA (F15). The whole `signoff run` of CI, commit 96ba645, extracted core: window mismatch within -0.59 to +1.25% and flatness at most 0.72% at the four corners; at the six crossings (make crossings, docs/crossings.md) within -0.70 to +1.27% and at most 0.78% | answered at the four corners and at the six crossings |
| B3 | A ring rides on every edge | the follower's edge transient carried onto OUT by its OUT-side input gates, not a mirror loop (F12): the input pairs at a quarter of the gate area; on the drawn core the switch drivers were too weak for the wiring on the switch gates (F16): drivers 2.5 x wider. The whole `signoff run` of CI, commit 96ba645, extracted core: settle_up at most 1.80 ns (slow_cold), net charge at most 1.65 fC, staggered events within -1.28 to 3.65 fC | answered on the extracted core |
| B4 | Loop margins leave nothing for extraction | Up compensation ~7.3 pF, Down ~6.6 pF, follower Miller caps ~1.5 pF, Up servo ~6 pF. The whole `signoff run` of CI, commit 96ba645, extracted core: pm_up at least 63.1 deg (fast_hot), pm_dn 61.2 (slow_cold), pm_fol 61.5 (fast_hot), pm_srv 76.9 (fast_hot). At the crossing fs pm_up is 44.3 deg (three recorded attempts, F15) | answered at the four locked corners on the extracted core; fs open (signoff/pending) |
| B5 | A fresh machine needs a third command | the Makefile's sim, test, signoff and layout targets depend on a stamp that runs `pip install -r requirements.txt` for the interpreter in use; run in a clean clone with a fresh venv lacking numpy and an empty HOME: `make test` installed the packages and passed | answered |
| L1 | The loop bench cannot cut the extracted core | bohem.loopgain finds each cut by its nets (every MOS device whose gate is node A, IIN_UP or IIN_DN, with a channel end on the mirror's output, pu or pn; the follower's gates on X; each servo's output device by its gate and drain), in the schematic mirror or in the flat extracted cp_core, and probes node d by its flat name (xmup_d) there; a 0 V source on each cut finger's drain, their currents summed. tests/test_loopgain.py::test_cut_flat_renumbered_core cuts a flat, renumbered netlist with M3 in two fingers (one with its channel ends swapped, one on a continuation line); the loop bench runs on the extracted core in `signoff run` | answered |
| L2 | The drawn core's configuration | signoff/bohem.toml: cp_core is a [[cell]] with layout = build/layout/cp_core.gds and schematic = cells/cp_core.sp and its three children, the library lists cp_bias, cp_follower and cp_trim; the command benches list cp_core; bohem.spice.levels adds cells/cp_core.sp only when the netlist holds no cp_core and fails when the configuration draws cp_core and the netlist lacks it (tests/test_spice.py); the run's netlists hold cp_core "extracted by Magic" | answered |
| L3 | Dummies on the c line fail LVS or sink the loops | layout/cp_core.py: each matched row's dummies have gate, drain and source on their rail, the c bar touches active fingers only (docs/layout.md); LVS matches in `signoff run signoff/cp_core.toml`; the planted layout fault dummy_gate_on_c (dummies' gates on c) is caught by LVS there | answered |
| L4 | A clamp on A or on d cannot meet the recovery budget | no clamp on d; A and c are held only while a comparator on OUT sees OUT beyond ~0.27 V of a rail, so nothing flows into A or c inside the window (pump bench currents within 3 nA of the cell without anti-windup, four corners). Each side holds c at its replica's c (the Up side through ~2 kOhm, so that c lands at its level when the hold lets go) through the IBS pin and A at an M3 replica's level through current into or out of A; all of it in cp_bias, nothing added inside cp_core. Left: the Up detector enters at about VDD - 0.27 V and lets go at about VDD - 0.20 V, so with OUT parked between the two (outside the window) the holds switch on and off (F14) | answered for the recovery rows; the detector's hysteresis is noted, not mended |
| L5 | The model's agreement check could not fail on the trim law | the model bench (bohem/modelbench.py) builds Iup(V, 16) and Idn(V) from pulses at five points, 0.4 V to VDD - 0.4 V, and compares at the four points halfway between them (code 16) and at codes 0, 31 and the corner's held code at the outer two of those: no check shares a point or a code with the tables; s is a fraction, the least-squares step over the 32 codes of its own DAC sweep against that sweep's Iup at code 16, and a value above 0.05 (a percent given as a fraction) raises; Qx = Qnet - (Iup - Idn) x overlap, so the coincident event counts the mismatch once (tests/test_model.py). The whole sign-off in .ci/run on a clean clone of commit 49ea87e (model bench, extracted core): err_ua 0.0176 (tt), 0.0145 (slow_cold), 0.0150 (slow_hot), 0.0189 uA (fast_hot), lsb_pct 0.508 to 0.510%; its fault run of dac_msb_units_doubled (bit 4's units drawn w=2): lsb_pct 0.89 to 0.97% and err_ua 1.43 to 1.74 uA at the four corners, trim_lsb failed as the fault asks | answered |

## Third round: review of the built specification

| id | finding | answered by | state |
|---|---|---|---|
| C3 | The macro's operating point needs ngspice's transient fallback | a bench fails when its log shows the fallback ("source stepping failed", "Transient op started"): bohem.spice.run for the command benches, bohem.post for every plain deck (the follower deck through `bohem.post log`); tests/test_oplog.py on small log cases and on a deck forced into the fallback. Op of the macro in ten states (UP and DN low, each, both high; OUT at VDD/2, 0.4 V, VDD - 0.4 V, 0.05 V from a rail) at the four corners: found by source stepping (gmin stepping at the Up rail), never by the fallback; the fallback's solution matches at every node that carries current (docs/failures.md F20). Bench `noise` (benches/noise.sp) runs .noise at the four corners: 17.5 to 19.2 pA/rtHz at 10 kHz, row noise_10k (10 pA/rtHz) missed (F17, signoff/pending) | answered: the follower sweep's fallback at fast_hot and three crossings came from the bench's OUT source, a B source that source stepping does not scale (F27): with an independent and a linear controlled source every bench passes its log check at the four corners (the whole sign-off of .ci/run on a clean clone of 1171e58) and the crossings (make crossings, docs/crossings.md; the follower at ss -20 C 1.98 V re-run, F28); Newton iteration still fails (F20); noise_10k pending (F17, six attempts) |
| C7 | The Up anti-windup detector's hysteresis runs the wrong way | the Up detector has one level at DC (~VDD - 0.245 V at tt) and a hysteresis that acts in time: XCHU couples its output onto the reference, ~60 mV for ~0.4 us, further in on entering windup, further out on letting go; a level switched by the detector's state in the right sense was tried first and chattered no more, but is a latch, whose fold sent the follower bench's top points to ngspice's transient fallback (docs/failures.md F19). Recovery bench run up_park (OUT moved from VDD - 0.05 V to VDD - 0.23 V and parked): no change of state at the four corners, row recovery_park | answered |
| C10 | The Up detector sits close above the window's top edge, and its hold disturbs the Down side | bench `detector` (benches/detector.sp) sweeps OUT through both detectors, row det_clear: every level at least 84 mV (slow_hot) outside the 0.367 V from a rail that the window bench's edge pulses reach, 114 to 124 mV over 5 mismatch samples at tt (`signoff sim signoff/bohem.toml detector --corner tt --samples 5`), one change of state each way. The detectors and the holds draw from their own bias lines (vbw, vbd, vpd): with OUT swept down through the Up level at 0.1 V/us and DN high, Idn stays within 20.032 to 20.074 uA (tt), was down to 19.03 uA (-5.2%) with the shared lines (F18) | answered at the four corners (nominal) and 5 samples at tt |
| C4 | The Up loop's margin is missed at fs | the Up mirror's M2, M4A, M4B and the replica's M2 at w=50 l=6 (same 300 um2), so that VSG(M4) at fs (0.60 V, was 0.42) leaves the shifter 3.1 uA (was 0.14); the shifter at w=200 with XRS and XRRUS at ~11.8 kOhm; the copy XMCP2 a quarter less 1.2% for the M4:M2 ratio; XCC ~4.6 pF; the Up A hold's level XRAU at l=73 for the slower loop's recovery (docs/failures.md F15). Extracted core, `signoff sim`, commit 0739f9a and cp_bias as committed with this line: pm_up 57.8 deg at fs (was 44.0), 66.0 at sf, 60.4 to 65.8 at the four corners; recovery_settle at most 0.91 us at the four corners and 0.78 us at fs (was 1.57). Cost: startup 8.69 us at fast_hot (was 4.69); power 448 uW at tt | answered at fs and sf on the loop bench; make crossings not rerun |
| C9 | The window's edge figures, and the production trim's code, came from OUT's slew, not from the currents | Up M3 w=100 l=1.5 (was w=300), the NMOS switch pair nfet_01v8_lvt w=3 (PN follows OUT to mid-rail as PU does), a 5 x 5 um MIM from PN to VSS (docs/failures.md F25). Window bench at tt, extracted core, commit d4b7945, C1 at 20 pF and on a copy at 200 pF: trim code 16 at both (18 against 16 before); pulse losses at mid-rail 0.119 uA each side (0.19 and 0.06 uA before); mismatch -0.95 to +0.43% against -0.28 to -0.11%, flatness 0.44% against 0.05% (-0.33 to +1.19% and 0.67% against 0.07% before) | the code answered; the edges still differ by +0.55% (0.4 V) and -0.67% (VDD - 0.4 V), each switch saturating toward the far rail |
| C1 | The README's first command fails on a fresh clone | `make` builds the core's layout before it simulates (the Makefile's sim target depends on layout); run as a new user in a clean clone with a clean venv and an empty HOME (see README, Results: the run named there) | answered |
| C2 | The main command and CI are slow | each pulse of the window, trim and model benches is its own ngspice process in its own folder, with no `reset` between runs (bohem.bench.run_pulses), BOHEM_WORKERS side by side (the Makefile sets the machine's cores for `make`; a whole `signoff run` gives each run one core); operating points by source stepping, with no transient fallback (C3, F20: Newton iteration still fails, ~3 s an operating point); the timings of `make` against the serial window bench and of .ci/run are in README.md (Results) | answered; the later cuts (gmin stepping skipped where it fails at every point, longer time steps, the loop bench a process a case, idle cores) are D4 and D10 below |
| C5 | The datasheet names a machine's temporary folder | bohem.datasheet and bohem.lockrecord name the run only; tests/test_datasheet.py checks that the run folder's path is not in the datasheet | answered |
| C6 | Statements that are no longer true | cp_mirror_dn's and cp_mirror_up's headers say what the last runs simulated; docs/layout.md's "Not done" no longer says that the core is simulated as a schematic; F14 cut to its cause, attempts and fix | answered |
| C8 | Power goes mostly to helpers | power bench at tt with the modes added (the whole run named in README.md, Results): the locked 500 uW row met; the new branches (the tracker ~0.1 uA, the late power-down line, the anti-windup's own bias lines 7.5 uA, the longer Up shifter's current) named in the cell headers | answered for the limit; no cut below it |
| M1 | A three-stated OUT leaks through the main switches | a ~0.1 uA tracker in cp_follower (a diamond buffer, self-biased by a string of long pfets) holds X, and through the twins PU and PN, near V(OUT) in power-down; its current counted in pd_idd; bench pdleak, rows pd_leak_tt (100 pA) and pd_leak (1 nA) at every corner (cells/cp_follower.sp, tracker section) | answered |
| M2 | PD as first planned could not fail, and start-up devices undo it | pd_idd taken with IREF's source running (bench pdleak); a PD line on every node of cp_bias that could wake from leakage (the IREF pin, VCN, VBP, VCP, the shifter lines, the servos' outputs, the copy line, the start-up detector, VCASP, VCASN, each mirror's A and c, both detectors), the follower's output stage and class-AB pair; the rest released on a late line once the P units are up (F22); rows pd_idd_tt, pd_idd, pd_wake, pd_kick at every corner; planted fault pd_classab_pair_left_on caught by pd_idd | answered |
| M3 | Range 2 costed wrongly | a booster (cells/cp_boost.sp): 60 uA Up and Down sources at the bias units' density, with their own steering, on only in range 2; the 20 uA path and its trim untouched (why: README.md, Block diagram; cp_boost's header); rows icp_r2, mismatch_r2, flatness_r2, pm_r2, pm_fol_r2, x_peak_r2, range_settle, range_kick, power_r2 at every corner (power_r2 at tt); x_peak_r2 missed (F24, signoff/pending) | answered but x_peak_r2 |
| M4 | A 300 uW power target did not add up | no power row beyond the locked 500 uW; the power bench prints range 1 and range 2 (power_r2) | answered |
| M5 | Assembling the macro as planned breaks sign-off | not started: cp_ref, cp_follower and cp_top are not drawn yet; the modes' new blocks (cp_mode, cp_boost) are schematics with wire-load estimates, to be drawn with them | open (later work) |

## Fourth round: review of the modes as built

| id | finding | answered by | state |
|---|---|---|---|
| D1 | The range-2 window bench measured outside the window | the range-2 current rows (icp_r2, mismatch_r2, flatness_r2) take pulses of range 1's charge, 12.5 ns at 80 uA, each averaged over its settled part, 5 to 11.5 ns after the edge (a quarter of range 1's 20 ns: from 5 ns the current stays within 0.34% of its settled value, window bench in range 2 at slow_hot), each interval centred on its point; the bench prints the settled part's time and its span of V(OUT) (within 13 mV of the point); bohem/bench.py WIDTH_R2, SKIP_R2, tests/test_bench.py, tests/test_range.py. Window bench in range 2 (extracted core, limits unchanged): mismatch -3.36 to +4.34% at tt (was +5.03%), -2.71 to +4.29% at slow_hot, -4.40 to +3.80% at fast_hot, -2.41 to +4.26% at slow_cold; flatness at most 3.07%; icp error at most 0.64% | answered |
| D9 | Quarter-width pulses would let x_peak_r2 pass with the follower unchanged | x_peak_r2 keeps four 50 ns pulses at 80 uA inside the window: UP from 0.4 V and from mid-rail, DN from VDD - 0.4 V and from mid-rail (bohem/window.py x_peak_runs; the run fails if OUT leaves the window); the short pulses do not count toward it. A faster follower in range 2 (failure note F24, attempt 3): 70.0 mV at slow_cold and 71.7 mV at fast_hot against 154 to 190, pm_fol_r2 57.3 deg at fast_hot | open: x_peak_r2 missed (signoff/pending) |
| D2 | Waking from power-down put 0.5 to 1.6 pC into OUT at two crossings | the burst's path (pdwake deck copy with inner nets, ff 85 C 1.62 V): IREF's 10 uA took the IREF pin and VBN to 1.2 V for ~0.8 us after PD fell, VCN lagging behind the start-up device, every N unit ran against the PDL holds, the follower drove X to VDD and the off main switches passed ~3 uA into OUT. Fix: two nfets in series from VDD to VCN, on only while PD is low and PDL high (cp_bias XMPVCA, XMPVCB; docs/failures.md F26). pdwake, extracted core: pd_kick 2.6 fC at ff 85 C 1.62 V (was 1575) and 7.4 fC at fs (was 553), at most 7.4 fC at the six crossings (make crossings on c7aa68e, docs/crossings.md), at most 7.0 fC and pd_wake at most 7.12 us at the four corners (the whole sign-off of .ci/run on a clean clone of c2d5e2b) | answered at the four corners and the six crossings |
| D5 | The crossings record named a machine's folder | bohem.crossings gives every path of signoff's words from the project's root (from_root); tests/test_crossings.py::test_record_names_paths_from_the_project_root | answered |
| D4, D10 | CI took twice its aim | gmin stepping skipped where it fails at every operating point (pulse runs, loop, charge, range, power; the follower sweep keeps it, F28); the pulse runs' largest step 1 ns, the start-up deck's 2 ns, each shown equal on its figures at tt; the lead-in kept at 200 ns, since 50 ns moved a current by 0.018% (the operating point's tolerance settling through the slow loops); the loop bench one process a case; the model bench's DAC sweep, charge runs and pulses side by side; a command bench's processes on its own core and the machine's idle ones (bohem.spice.Cores); the trim's edge stage without a second measurement of the chosen code (docs/failures.md F28). `make run-times` prints where a run's time went | partly: the CI time is in README.md, Results, against the 25-minute aim (signoff/pending, ci-time) |
| D13 | Pulses during the wake from power-down were not documented | datasheet (pin PD, power-down paragraph) and README: hold UP and DN low until the pd_wake time has passed after PD falls | answered |
