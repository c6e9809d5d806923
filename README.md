# Bohem

Bohem is a hard-macro charge pump on SKY130 1.8 V devices for the low-power frequency synthesizer
of an implantable medical radio. It sources and sinks Icp = 20 uA, Up and Down matched within 1% at
mid-rail after a production trim and within 2% from OUT = 0.4 V to VDD - 0.4 V, over a supply of
1.62 to 1.98 V and -20 to 85 C. Its mirrors are enhanced high-swing super-Wilson mirrors (Tanguay,
Sawan, Savaria, "A very-high output impedance charge pump for low-voltage low-power PLLs",
section 2.1): the output current is sampled by a low-voltage mirror and a local loop forces it to
the reference, with the super-Wilson's diode replaced by a cascode for a further gm*ro of loop gain
and output resistance. Current steering with dummy branches keeps both mirrors conducting; a
class-AB follower holds the dummy node at V(OUT); a 5-bit DAC on the Up reference trims the match.
For a duty-cycled radio it has a power-down (PD) with a three-stated output, and a second current
range of 80 uA (RANGE) for fast lock.

## Block diagram

```
 IREF 10 uA -> cp_bias -- vbn,vcn --> cp_trim <- TRIM[4:0]
                  |                    '- IIN_UP: sinks 10 uA * (0.92 + code/200) --.
                  |-- VCASP, IBS_N ------------------------------> cp_mirror_up <-' -- PU --.
                  |-- VCASN, IBS_P, IIN_DN (sources 10 uA) ------> cp_mirror_dn ---- PN ---|
                  |-- vbn,vcn,vbp,vcp --> cp_follower (X at V(OUT); tracker in PD)         v
 UP, DN --> cp_mode (gated by PD) ------ upg, dng -----------------------------> cp_switch --> OUT -> loop filter
 PD ------> cp_mode -- pdi --> cp_bias -- pdl (late PD) --> cp_follower, cp_mode, all holds
 RANGE ---> cp_mode -- rgi --> cp_boost (60 uA Up and Down, own steering to OUT or X) ----------> OUT, X
                              '-> cp_follower (range-2 branches: faster, for the 80 uA steps into X)
                    cp_follower holds X, the dummy branches' node (5 pF MIM), at V(OUT)
 cp_bias also reads OUT (anti-windup detectors) and IIN_UP (node A of the Up mirror; IIN_DN is its own)
 core (drawn, layout/cp_core.py) = cp_mirror_up + cp_mirror_dn + cp_switch = cp_core;  macro = cp_top
```

| block | file | what |
|---|---|---|
| cp_bias | cells/cp_bias.sp | wide-swing cascode bias from IREF; Down reference source; M1 cascode biases from replicas of each mirror's sampling node; level-shifter currents set by a servo a side that holds the replica's sampling node at a target; anti-windup: while OUT is beyond ~0.27 V of a rail, holds a side keep that mirror's node c at its replica's c and node A at an M3 replica's level (off inside the window); the power-down lines: PD releases the bias generator, the late line PDL the rest once the P units are up |
| cp_mirror_up | cells/cp_mirror_up.sp | pfet_01v8_lvt enhanced high-swing super-Wilson mirror, K = 2, sources 20 uA |
| cp_mirror_dn | cells/cp_mirror_dn.sp | nfet_01v8 enhanced high-swing super-Wilson mirror, K = 2, sinks 20 uA |
| cp_switch | cells/cp_switch.sp | current steering to OUT or to X, with make-before-break local drivers |
| cp_follower | cells/cp_follower.sp | two-stage class-AB rail-to-rail follower holding X at V(OUT), 5 pF MIM on X; in range 2 its tails, summing branches and output rest current switched up, for the 80 uA steps into X; a ~0.1 uA tracker (diamond buffer) that holds X near V(OUT) in power-down |
| cp_trim | cells/cp_trim.sp | 5-bit offset-binary DAC, 9.2 uA + code x 0.05 uA, bits switched in true polarity |
| cp_mode | cells/cp_mode.sp | PD buffered; UP and DN gated by the late power-down line; RANGE gated by it for cp_boost |
| cp_boost | cells/cp_boost.sp | the second range: 60 uA Up and Down sources at the bias units' density, with their own steering, on only in range 2 |
| cp_core, cp_top | cells/cp_core.sp, cells/cp_top.sp | the core (both mirrors and the switches) and the macro |

Pins of cp_top: VDD VSS IREF UP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD RANGE OUT (TRIM4 the MSB; code
16 is mid-scale). PD high: power-down, everything off, OUT three-stated, UP and DN ignored, a running
IREF sunk to VSS at its pin; the macro wakes within the pd_wake row's time after PD falls. Hold UP
and DN low until that time has passed: until then the mirrors are still settling, and the first
pulses after release can carry several times Icp. RANGE high: the second range, Icp2 = 80 uA (the
trimmed 20 uA pump plus cp_boost's 60 uA), the range-1 trim code kept; with R2 of the user's filter
halved the loop's bandwidth doubles at the same damping.

Why a booster for range 2: range 2 asks 80 uA within 5%, mismatch within 5% of 80 uA and each
current within 10% of its mid-rail value, for fast lock, not a 1% match. Scaling the reference four
times through the enhanced mirrors needs ~0.74 V of stack at each window edge (0.4 V there) and
leaves the replicas and shifter lines at their range-1 levels; slices of the mirrors on node c would
triple its capacitance and cut the loops' margin near 40 deg. Plain 60 uA sources at the bias units'
own density keep ~0.37 V of headroom, need no loop, and leave the range-1 path and every range-1 row
as they were.

Bohem has no digital logic beyond the mode gates: the trim code is on static pins, PD and RANGE are
static pins, and the switch drivers are transistors in cp_switch. The specification's logic clauses
(a self-checking bench, an Icarus reset test, the OpenROAD flow, a logic fault) have nothing to act
on.

## Results

Figures from the whole `signoff run signoff/bohem.toml` that `.ci/run` made in a clean clone of
commit 1171e58 (2026-12-26, an empty HOME, 8 cores; `make crossings` ran beside it on the same
machine, so its time below is not the design's): the worst figure over the
locked corners tt, slow_cold (ss, -20 C, 1.62 V), slow_hot (ss, 85 C, 1.62 V) and fast_hot (ff,
85 C, 1.98 V), and where it falls. The cells of that commit are the cells of this README's commit;
the follower deck there skipped gmin stepping, which it no longer does (docs/failures.md F28:
every point of its sweep was found by source stepping at the four corners, the same solution).
Source "extracted core": the core (both mirrors and the switch
quad, layout/cp_core.py) is simulated as Magic extracted it from the layout, with capacitance;
cp_bias, cp_trim, cp_follower, cp_mode and cp_boost are their schematics with wire-load estimates
(signoff prints every row "on the schematic" and notes that these have no layout). Source "model":
the behavioural model (bohem/model.py) built by the model bench from its own block runs of the
same netlist at each corner. The noise figure is an estimate from .noise on a static state (UP and
DN held high, OUT held at VDD/2). The whole run's table is build/signoff/bohem/spec/table.md after
`make check`; the datasheet, docs/datasheet.md, is generated from this run (`make datasheet`).

| row | limit | worst figure | where | source | state |
|---|---|---|---|---|---|
| icp_tt: Iup, Idn at mid-rail against 20 uA | at most 3% | 0.81% | tt | extracted core | met |
| icp: the same at every corner | at most 5% | 1.43% | fast_hot | extracted core | met |
| mismatch_window: after trim, 0.4 V to VDD - 0.4 V | -2 to 2% | -1.50% | fast_hot | extracted core | met |
| flatness: Iup, Idn against their mid-rail value | at most 2% | 0.54% | slow_hot | extracted core | met |
| trim_samples: 30 samples after the production trim | -1 to 1% | 0.24% | tt, sample 25 | extracted core | met |
| net_charge: coincident 1 ns UP and DN | -15 to 15 fC | 2.30 fC | fast_hot | extracted core | met |
| pm_up: Up mirror's local loop | at least 50 deg | 61.8 deg | fast_hot | extracted core | met |
| pm_dn: Down mirror's local loop | at least 50 deg | 61.3 deg | slow_cold | extracted core | met |
| pm_fol: dummy-node follower | at least 50 deg | 61.2 deg | fast_hot | extracted core | met |
| power: supply power, reference included | at most 500 uW | 470 uW | tt | extracted core | met |
| startup: from the supply ramp | at most 10 us | 6.29 us | slow_cold | extracted core | met |
| model_agreement: model against transistors, Iup - Idn | at most 0.1 uA | 0.0260 uA | slow_cold | model | met |
| trim_lsb: trim step from the model | 0.45 to 0.55% | 0.499 to 0.509% | four corners | model | met |
| untrimmed_sigma (stretch) | at most 1.5% | 1.39% | tt, 30 samples | extracted core | met |
| settle_up (stretch) | at most 3 ns | 1.43 ns | slow_cold | extracted core | met |

The project's own rows (signoff/bohem.toml), the same run:

| row | limit | worst figure | where | source | state |
|---|---|---|---|---|---|
| startup_final: last Iup, Idn after the ramp | at most 5% | 1.36% | fast_hot | extracted core | met |
| x_peak: peak \|X - OUT\| on events | at most 50 mV | 20.5 mV | fast_hot | extracted core | met |
| stagger_charge: beyond Icp * dt, 1 and 5 ns | -5 to 5 fC | 3.92 fC | fast_hot | extracted core | met |
| trim_edges_lo: trimmed samples at 0.4 V | -2 to 2% | 0.82% | tt, sample 18 | extracted core | met |
| trim_edges_hi: trimmed samples at VDD - 0.4 V | -2 to 2% | -1.02% | tt, sample 6 | extracted core | met |
| dac_monotonic, dac_lsb, dac_dnl | 1; 0.45 to 0.55%; 0.5 LSB | 1; 0.509%; 0.004 LSB | every corner | extracted core | met |
| pm_srv: the level-shifter servos | at least 50 deg | 64.2 deg | slow_cold | extracted core | met |
| node_d: M4's drain from its rail | 0.15 to 0.2 V | 0.198 V (0.153 V at fast_hot) | slow_hot | extracted core | met |
| follower_track: \|X - OUT\| over the window (DC) | at most 20 mV | 5.52 mV | fast_hot | extracted core | met |
| recovery: peak after OUT returns from a rail | at most 1.25 x Icp | 1.232 | slow_cold | extracted core | met |
| recovery_settle: within 2% after OUT is back | at most 1 us | 0.55 us | fast_hot | extracted core | met |
| recovery_park: detector changes with OUT parked at VDD - 0.23 V | 0 | 0 | every corner | extracted core | met |
| det_clear: detector levels outside the edge pulses | at least 0 mV | 83.9 mV | slow_hot | extracted core | met |
| noise_10k: output current noise at 10 kHz (estimate) | at most 10 pA/rtHz | 34.9 pA/rtHz (19.1 to 21.8 at the other corners) | fast_hot | extracted core | pending |
| pd_idd_tt, pd_idd: VDD current in power-down, IREF running | 500 nA at tt; 2 uA | 120 nA; 1.46 uA | tt; fast_hot | extracted core | met |
| pd_leak_tt, pd_leak: \|I(OUT)\| in power-down | 100 pA at tt; 1 nA | 2.0 pA; 45.7 pA | tt; fast_hot | extracted core | met |
| pd_kick: charge into OUT at each PD edge | at most 100 fC | 7.0 fC | tt | extracted core | met |
| pd_wake: from PD falling to within 1% | at most 10 us | 7.12 us | slow_cold | extracted core | met |
| icp_r2: range 2, Iup and Idn at mid-rail against 80 uA | at most 5% | 0.71% | fast_hot | extracted core | met |
| mismatch_r2: range 2, 0.4 V to VDD - 0.4 V, against 80 uA (12.5 ns pulses) | -5 to 5% | -4.38% | fast_hot | extracted core | met |
| flatness_r2: range 2, each current against mid-rail | at most 10% | 3.07% | slow_cold | extracted core | met |
| pm_r2: range 2, each mirror's loop | at least 50 deg | 61.2 deg | slow_cold | extracted core | met |
| pm_fol_r2: range 2, the follower, 80 uA into X | at least 50 deg | 57.3 deg | fast_hot | extracted core | met |
| x_peak_r2: range 2, peak \|X - OUT\| over four 50 ns pulses | at most 50 mV | 70.1 mV | slow_hot | extracted core | pending |
| range_settle: from RANGE falling to within 1% | at most 2 us | 1.71 us | fast_hot | extracted core | met |
| range_kick: charge into OUT at each RANGE edge | at most 100 fC | 3.7 fC | fast_hot | extracted core | met |
| power_r2: supply power in range 2 | at most 1000 uW | 853 uW | tt | extracted core | met |

Rows on signoff/pending, each with its reason there: noise_10k (six recorded attempts,
docs/failures.md F17) and x_peak_r2 (three, F24), and, outside CI, node_d at the two passives
crossings, and CI's time. The verdict of that
run for bohem.toml is SIGNOFF OPEN (everything that failed is on signoff/pending; 42 of its 44
spec items passed), the four planted faults caught (the Down reference slip by icp; the trim DAC
slip by trim_lsb; the power-down line left off by pd_idd; the layout slip by LVS). range_settle
came from 0.69 to 1.71 us with the range-2 follower (its faster branches switch out as RANGE
falls); not analysed yet.

The drawn core alone (`signoff run signoff/cp_core.toml`, the same CI run): zero DRC errors in
Magic and KLayout, LVS match, area 16,424 um2 (104.8 x 156.8 um), core_icp at most 1.69% (fast_hot), row core_icp (Iup and Idn of the extracted core fed
by bench sources, within 5% of 20 uA) met at its three corners, the planted layout fault caught;
verdict SIGNOFF PASS.

Time: `.ci/run` on a clean clone of commit c2d5e2b (the cells, benches and figures of this
README: the same spec table to the last digit as the run above), alone on the 8-core machine with
an empty HOME, took 2,621 s (43.7 min): make check 2,618 s, the spec group 2,265 s, the faults
311 s (the previous landing's clean clone: 54 min 55 s, spec 2,257 s, faults 1,017 s). The run
above, with `make crossings` beside it, took 4,252 s. The spec group is bound by the cores: its
bench runs add up to about 17,900 s, over 8 cores 2,240 s (`make run-times` on that run; core
seconds a bench over its four corners or 30 samples): trim 3,630, follower 3,070 (818 at its
slowest corner, gmin stepping failing at each of its 63 points before source stepping),
model 2,270, window_r2 1,440, charge 1,270, loop 1,070, recovery 960, window 940, startup 760,
loop_r2 600, dac 530, pdwake 440, range 310, detector 220, pump 220, noise 80, power 60, pdleak 30.
What was cut (docs/failures.md F28): gmin stepping where it fails at every operating point, longer
time steps where the figures stay within 0.01%, the loop bench one process a case, and each command
bench's processes side by side on the cores the rest of the run leaves idle; what the cuts won went
partly to range 2's X runs and faster follower. About 25 minutes on 8 cores is not reached
(signoff/pending, ci-time). `make` on a fresh clone (a clean venv, an empty HOME) took 2 min 4 s
(pip, the layout, the pump bench, the window bench with its pulses side by side).

The model's lock-and-ripple record is docs/lock-record.md (`make lock-record` from the same run).

![lock-and-ripple record](docs/lock_record.png)

The crossings (six corners besides the locked four, `make crossings` on commit c7aa68e, the cells
of this commit, extracted core) are recorded in docs/crossings.md: every locked row holds at each
of them (pm_up 59.4 deg at fs), and so do pd_kick (the wake-up burst mended, F26) and
follower_track at ff 85 C 1.62 V, fs and ff 85 C 1.98 V passives high (the bench's OUT source
mended, F27). node_d misses at the two passives crossings (0.140 and 0.209 V, three recorded
attempts, F5). In that run the follower deck skipped gmin stepping, and one point of its sweep at
ss -20 C 1.98 V needed the transient fallback; with gmin stepping kept (it fails, but source
stepping then finds every point) the follower bench there reads follower_track 0.236 mV (`signoff
sim crossings/crossings.toml follower --corner ss_cold_high`, F28).

## On a fresh machine

The project needs `signoff`, the sign-off tool of this workplace, on the PATH (read `signoff help`);
only a run whose last line is SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending). It also needs ngspice, Magic, netgen and KLayout
(which signoff drives), the sky130A kit under $PDK_ROOT, and Python 3; `make` and `make check`
install the packages of requirements.txt for that Python themselves (klayout among them, for the
layout script).

    make          # builds the core's layout, then the whole pump at typical through signoff sim:
                  # Iup and Idn at mid-rail (pump), then Iup, Idn and mismatch at 9 points
                  # against V(OUT) (window), its pulses side by side on the machine's cores
    make check    # the tests (pytest), then signoff run on each configuration in signoff/

`make test` runs the tests alone; `make pair-run` renews docs/pair-run.md (outside CI);
`make layout` builds the core's GDS (build/layout/cp_core.gds) with $PYTHON_EXE or another Python
that has the klayout module, and `make layout-png` its picture in docs/; `make crossings` runs the
shortest benches at the six crossings of crossings/crossings.toml and renews docs/crossings.md
(outside CI, about 45 minutes on 8 cores). After `make check`, `make lock-record RUN_NAME='...'`
runs the model's long lock-and-ripple record (about a minute) from the model bench's parameters in
the run folder RUN (default build/signoff/bohem) and renews docs/lock-record.md and
docs/lock_record.png; `make datasheet RUN_NAME='...'` then renews docs/datasheet.md and its plots
from the same run. CI (.ci/run) installs what it uses, runs `make check` (which builds the layout
first) and prints signoff/pending.

## Layout of the project

- cells/: one block a file, hand-written SPICE; every device with ad/as/pd/ps and the reason for
  its size; wire-load estimates at the end of each cell until it is drawn (the core's cells have
  none now).
- benches/: plain ngspice decks (pump, charge, power, startup, dac, recovery, follower, noise,
  detector, pdleak, pdwake, range), the shared sources (fixture.sp) and loop-filter load
  (loopfilter.sp).
- bohem/: Python measurement (measure.py), the pulse benches (bench.py), the commands
  `python3 -m bohem.window` (with the argument 2: in range 2), `bohem.trim` (production trim),
  `bohem.loopgain` (Tian's method; 2: in range 2),
  `bohem.model` (the model bench, modelbench.py, around the behavioural model of model.py), and
  post.py, which reads what each deck wrote; lockrecord.py (the long lock-and-ripple record) and
  datasheet.py (the datasheet from a run).
- layout/: cp_core.py, the klayout.db script that draws the core (docs/layout.md), and plot.py,
  which draws its picture (below).
- crossings/: crossings.toml, the six crossings added to the locked corners; bohem/crossings.py
  runs them (make crossings).
- signoff/: bohem.toml (kind models: cells, benches, project rows), bohem.limits.toml (the locked
  corners and limits, an unchanged copy), cp_core.toml (kind analog: the drawn core's DRC, LVS and
  its own row from benches/core.sp at three corners), pending (open items).
- tests/: pytest; cases/ holds the inputs the project wrote, faults/ the planted faults (patches
  that signoff applies to a copy: a circuit slip caught by the icp row, a trim DAC slip caught by
  the model's trim_lsb row, a power-down line left off caught by pd_idd, a layout slip caught by
  LVS).
- docs/: failures.md (each design failure met, its cause and fix), review.md (each review finding
  and what answers it), pair-run.md (the matching budget's 40-seed pair run, generated by
  `make pair-run`), layout.md (the drawn core, its checks and how to resize it), crossings.md
  (the crossings' record, generated by `make crossings`), lock-record.md (generated by
  `make lock-record`) and datasheet.md with its plots (generated by `make datasheet`).

The drawn core (build/layout/cp_core.gds, drawn by `make layout-png` into docs/cp_core_layout.png):
Down mirror at the bottom along VSS, the switch band, the Up mirror along VDD at the top.

![cp_core layout](docs/cp_core_layout.png)
