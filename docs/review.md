# Bohem: review table

Each finding of the plan's design review (R1 to R12), and each case of its second review (S1, S2),
with the test or run that answers it now, or the part of the work it waits for. "Run" names a
bench of signoff/bohem.toml; all runs so far are on the schematic.

## Design review

| id | finding | answered by | state |
|---|---|---|---|
| R1 | The trim DAC's bits were inverted | cp_trim drives each bit switch through two inverters (true polarity); bench `dac` (benches/dac.sp) prints dac_monotonic (Iup rises at every code 0 to 31) and dac_i16_ua, with the project rows dac_monotonic and dac_dnl | answered on the schematic |
| R2 | The loop bench had no operating point | bohem.loopgain holds OUT through 1 H from a DC source and fails a case unless V(OUT) is within 1 mV, node A is 100 mV from both rails, the mirror's current is within 5% of 20 uA and \|T\| crosses 0 dB; both steering states; tests/test_loopgain.py::test_check_op_guards shows each guard failing, test_phase_margin_refuses_bad_loops a loop that never crosses 0 dB | answered |
| R3 | The level shifter had no bias | cp_mirror_up/dn: the shifter is a follower of the opposite type whose current comes in on IBS from cp_bias (set by a servo) and does not pass through M4; the power bench counts it | answered; its drift over corners is case S1 |
| R4 | Edge points were measured outside the window | bohem.bench.interval_shift: each pulse starts that far below (UP) or above (DN) its point, so its averaging interval is centred on the point; bohem.window prints each current with its interval's mean V(OUT). At the edges the inward pulse starts 33 mV outside the window: centring and starting inside cannot both hold there, and centring is what the locked row defines | answered |
| R5 | The follower's input pairs may leave a dead band | cp_follower: complementary pairs in weak inversion; loop bench at 0.4, 0.7, VDD/2 and VDD - 0.4 V in three steering states. The sweep of X - OUT across the window at slow_cold and slow_hot waits for the corners | partly; the sweep is pending (bohem:follower-sweep) |
| R6 | X droops on every single-sided event | C_X of 5 pF MIM or more in cp_follower, two-stage class-AB output; charge bench prints stagger_excess_fc (1 and 5 ns either way) and x_peak_mv, rows stagger_charge and x_peak | answered on the schematic |
| R7 | The follower's stability was gated by nothing | locked row pm_fol, from the loop bench in all three steering states at each point | answered |
| R8 | Headroom was budgeted at the wrong temperature | the locked corner slow_hot is run by every row; the crossings (sf, fs, ff at 85 C and 1.62 V, passives against transistors, ss at -20 C and 1.98 V) are not run yet | partly; crossings pending |
| R9 | The matching budget missed a ratio | matched devices of 200 um2 (nfet) and 300 um2 (pfet_01v8_lvt) in all five ratios; the trim bench's untrimmed sigma over 30 samples (1.42%, stretch row met); the 40-seed pair run (make pair-run, docs/pair-run.md): the cells' ratios come to 0.47% (Down M2:M4), 0.88% (Up M2:M4), 0.56% (each N-unit group ratio), 0.75% (the P-unit group ratio), about 1.5% together; the Up mirror's pair and the P units are over the 0.6% a ratio of the budget | answered; the Up pair and the P units are the ratios to enlarge if the stretch row's margin is to grow |
| R10 | Node C's capacitance was understated | level shifters near 5 uA a mirror at tt (set by the servos); the loop bench prints ugf_up_mhz (1.9 MHz at tt) and ugf_dn_mhz (2.6 MHz); the mirrors always conduct, and every pulse bench idles 200 ns after its operating point before its pulse. The recovery row (OUT at a rail) is pending | partly; recovery-row pending |
| R11 | The trim's confirmation asked for codes that don't exist | bohem.measure.confirm_codes keeps only codes 0 to 31; a clamped sample is printed (trim_clamped = 1) and kept; tests test_trim_code_clamps_and_reports, test_confirm_codes_only_existing | answered |
| R12 | The LSB's reference was undefined | the model bench will take lsb_pct against the Iup at code 16 of the same run; the dac bench's dac_lsb_pct already does | waits for the model |

## Second review

| id | case | answered by | state |
|---|---|---|---|
| S1 | The level shifters cannot hold M4's drain at 0.15 to 0.2 V over the corners: VDS(M4) = VGS(M4) - VGS(shifter) with devices of opposite type | held: both mirrors with cp_bias, operating point at nine process, supply and temperature points, showed node d at 0.05 to 0.34 V from its rail and current errors of 1.4 to 5.9% (docs/failures.md F5). Now a servo a side in cp_bias sets the shifter current from a replica toward a resistor-made target, the Down shifter carries a series poly resistor so that its current range stays narrow, and the loop bench prints node d in every mirror case against the project row node_d (0.15 to 0.2 V) | fixed at the four locked corners (about 2 mV of margin at slow_hot and fast_hot); sf and fs wait for the crossings |
| S2 | The start-up row passes a pump that starts into a wrong, steady current | benches/startup.sp prints final_err_pct, the larger error of the last Iup and Idn against 20 uA, and bohem.post fails unless OUT is inside the window on the last pulses; project row startup_final (5%); tests/test_measure.py::test_startup_settle_wrong_steady_state_passes_settle_only and tests/test_bench.py::test_post_startup_known | fixed |

## Review of the built pump

| id | finding | answered by | state |
|---|---|---|---|
| B1 | Each mirror's local loop winds up at a rail | bench `recovery` (benches/recovery.sp, bohem.post recovery; tests/test_recovery.py) at every corner, both mirrors, 10 ns and 1 V/us returns; project rows recovery (peak at most 1.25 x Icp) and recovery_settle (within 2% 1 us after OUT is back inside the window); anti-windup in cp_bias (docs/failures.md F10): peak 1.03 to 1.21 x Icp in 15 of the 16 runs, up_fast at slow_hot 1.372; settling 0.07 to 0.59 us in all 16 | partly: settling met at the four corners, peak open for one run (signoff/pending) |
| L4 | A clamp on A or on d cannot meet the recovery budget | no clamp on d; A and c are held only while a comparator on OUT sees OUT beyond ~0.27 V of a rail, so nothing flows into A or c inside the window (pump bench currents within 3 nA of the cell without anti-windup, four corners). Each side holds c at its replica's c (ruc, rdc) through the IBS pin and A at an M3 replica's level through current into or out of A, each with a loop of one dominant pole; all of it in cp_bias, nothing added inside cp_core | partly, as B1 |
