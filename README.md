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
| cp_follower | cells/cp_follower.sp | two-stage class-AB rail-to-rail follower holding X at V(OUT), 5 pF MIM on X; a ~0.1 uA tracker (diamond buffer) that holds X near V(OUT) in power-down |
| cp_trim | cells/cp_trim.sp | 5-bit offset-binary DAC, 9.2 uA + code x 0.05 uA, bits switched in true polarity |
| cp_mode | cells/cp_mode.sp | PD buffered; UP and DN gated by the late power-down line; RANGE gated by it for cp_boost |
| cp_boost | cells/cp_boost.sp | the second range: 60 uA Up and Down sources at the bias units' density, with their own steering, on only in range 2 |
| cp_core, cp_top | cells/cp_core.sp, cells/cp_top.sp | the core (both mirrors and the switches) and the macro |

Pins of cp_top: VDD VSS IREF UP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PD RANGE OUT (TRIM4 the MSB; code
16 is mid-scale). PD high: power-down, everything off, OUT three-stated, UP and DN ignored, a running
IREF sunk to VSS at its pin; the macro wakes within the pd_wake row's time after PD falls. RANGE
high: the second range, Icp2 = 80 uA (the trimmed 20 uA pump plus cp_boost's 60 uA), the range-1
trim code kept; with R2 of the user's filter halved the loop's bandwidth doubles at the same
damping.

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
commit bcd57da (2026-12-26, an empty HOME, 8 cores; the table is the same to the last digit as a
whole run of commit e986106, the same cells): the worst figure over the
locked corners tt, slow_cold (ss, -20 C, 1.62 V), slow_hot (ss, 85 C, 1.62 V) and fast_hot (ff,
85 C, 1.98 V), and where it falls. Source "extracted core": the core (both mirrors and the switch
quad, layout/cp_core.py) is simulated as Magic extracted it from the layout, with capacitance;
cp_bias, cp_trim, cp_follower, cp_mode and cp_boost are their schematics with wire-load estimates
(signoff prints every row "on the schematic" and notes that these have no layout). Source "model":
the behavioural model (bohem/model.py) built by the model bench from its own block runs of the
same netlist at each corner. The noise figure is an estimate from .noise on a static state (UP and
DN held high, OUT held at VDD/2). The whole run's table is build/signoff/bohem/spec/table.md after
`make check`; the datasheet, docs/datasheet.md, is generated from this run (`make datasheet`).

| row | limit | worst figure | where | source | state |
|---|---|---|---|---|---|
| icp_tt: Iup, Idn at mid-rail against 20 uA | at most 3% | 0.76% | tt | extracted core | met |
| icp: the same at every corner | at most 5% | 1.41% | fast_hot | extracted core | met |
| mismatch_window: after trim, 0.4 V to VDD - 0.4 V | -2 to 2% | -1.44% | fast_hot | extracted core | met |
| flatness: Iup, Idn against their mid-rail value | at most 2% | 0.54% | slow_hot | extracted core | met |
| trim_samples: 30 samples after the production trim | -1 to 1% | 0.27% | tt, sample 8 | extracted core | met |
| net_charge: coincident 1 ns UP and DN | -15 to 15 fC | 2.30 fC | fast_hot | extracted core | met |
| pm_up: Up mirror's local loop | at least 50 deg | 60.6 deg | fast_hot | extracted core | met |
| pm_dn: Down mirror's local loop | at least 50 deg | 61.3 deg | slow_cold | extracted core | met |
| pm_fol: dummy-node follower | at least 50 deg | 61.2 deg | fast_hot | extracted core | met |
| power: supply power, reference included | at most 500 uW | 470 uW | tt | extracted core | met |
| startup: from the supply ramp | at most 10 us | 5.89 us | slow_hot | extracted core | met |
| model_agreement: model against transistors, Iup - Idn | at most 0.1 uA | 0.0258 uA | slow_cold | model | met |
| trim_lsb: trim step from the model | 0.45 to 0.55% | 0.499 to 0.509% | four corners | model | met |
| untrimmed_sigma (stretch) | at most 1.5% | 1.34% | tt, 30 samples | extracted core | met |
| settle_up (stretch) | at most 3 ns | 1.43 ns | slow_cold | extracted core | met |

The project's own rows (signoff/bohem.toml), the same run:

| row | limit | worst figure | where | source | state |
|---|---|---|---|---|---|
| startup_final: last Iup, Idn after the ramp | at most 5% | 1.33% | fast_hot | extracted core | met |
| x_peak: peak \|X - OUT\| on events | at most 50 mV | 20.5 mV | fast_hot | extracted core | met |
| stagger_charge: beyond Icp * dt, 1 and 5 ns | -5 to 5 fC | 3.93 fC | fast_hot | extracted core | met |
| trim_edges_lo: trimmed samples at 0.4 V | -2 to 2% | 0.87% | tt, sample 8 | extracted core | met |
| trim_edges_hi: trimmed samples at VDD - 0.4 V | -2 to 2% | -1.09% | tt, sample 28 | extracted core | met |
| dac_monotonic, dac_lsb, dac_dnl | 1; 0.45 to 0.55%; 0.5 LSB | 1; 0.509%; 0.003 LSB | every corner | extracted core | met |
| pm_srv: the level-shifter servos | at least 50 deg | 76.9 deg | fast_hot | extracted core | met |
| node_d: M4's drain from its rail | 0.15 to 0.2 V | 0.198 V (0.153 V at fast_hot) | slow_hot | extracted core | met |
| follower_track: \|X - OUT\| over the window (DC) | at most 20 mV | not measured at fast_hot (a sweep point needs the transient fallback); 5.56 mV elsewhere | fast_hot | extracted core | pending |
| recovery: peak after OUT returns from a rail | at most 1.25 x Icp | 1.234 | slow_cold | extracted core | met |
| recovery_settle: within 2% after OUT is back | at most 1 us | 0.52 us | fast_hot | extracted core | met |
| recovery_park: detector changes with OUT parked at VDD - 0.23 V | 0 | 0 | every corner | extracted core | met |
| det_clear: detector levels outside the edge pulses | at least 0 mV | 83.9 mV | slow_hot | extracted core | met |
| noise_10k: output current noise at 10 kHz (estimate) | at most 10 pA/rtHz | 37.5 pA/rtHz (19.8 to 23.8 at the other corners) | fast_hot | extracted core | pending |
| pd_idd_tt, pd_idd: VDD current in power-down, IREF running | 500 nA at tt; 2 uA | 120 nA; 1.45 uA | tt; fast_hot | extracted core | met |
| pd_leak_tt, pd_leak: \|I(OUT)\| in power-down | 100 pA at tt; 1 nA | 2.0 pA; 45.7 pA | tt; fast_hot | extracted core | met |
| pd_kick: charge into OUT at each PD edge | at most 100 fC | 52.2 fC | slow_hot | extracted core | met |
| pd_wake: from PD falling to within 1% | at most 10 us | 6.46 us | slow_cold | extracted core | met |
| icp_r2: range 2, Iup and Idn at mid-rail against 80 uA | at most 5% | 0.65% | fast_hot | extracted core | met |
| mismatch_r2: range 2, 0.4 V to VDD - 0.4 V, against 80 uA | -5 to 5% | 5.03% | tt, at 0.4 V | extracted core | pending |
| flatness_r2: range 2, each current against mid-rail | at most 10% | 3.70% | slow_cold | extracted core | met |
| pm_r2: range 2, each mirror's loop | at least 50 deg | 60.7 deg | fast_hot | extracted core | met |
| pm_fol_r2: range 2, the follower, 80 uA into X | at least 50 deg | 68.6 deg | fast_hot | extracted core | met |
| x_peak_r2: range 2, peak \|X - OUT\| | at most 50 mV | 190 mV | fast_hot | extracted core | pending |
| range_settle: from RANGE falling to within 1% | at most 2 us | 0.69 us | slow_hot | extracted core | met |
| range_kick: charge into OUT at each RANGE edge | at most 100 fC | 0.07 fC | slow_cold | extracted core | met |
| power_r2: supply power in range 2 | at most 1000 uW | 623 uW | tt | extracted core | met |

Rows on signoff/pending, each with its reason there: follower_track at fast_hot, noise_10k,
mismatch_r2, x_peak_r2, and, outside CI, the crossings' pd_kick (ff 85 C 1.62 V and fs),
follower_track and node_d. The verdict of that run for bohem.toml is SIGNOFF OPEN (everything
that failed is on signoff/pending), the four planted faults caught (the Down reference slip by
icp; the trim DAC slip by trim_lsb; the power-down line left off by pd_idd; the layout slip by
LVS).

The drawn core alone (`signoff run signoff/cp_core.toml`, the same CI run): zero DRC errors in
Magic and KLayout, LVS match, area 16,424 um2 (104.8 x 156.8 um), core_icp at most 1.69% (fast_hot), row core_icp (Iup and Idn of the extracted core fed
by bench sources, within 5% of 20 uA) met at its three corners, the planted layout fault caught;
verdict SIGNOFF PASS.

Time: `make` on a fresh clone (a clean venv, an empty HOME, 8 cores) took 1 min 40 s in all
(pip, the layout, the pump bench, the window bench with its pulses side by side); the window
bench alone with one worker (BOHEM_WORKERS=1) took 4 min 18 s in the same clone. `.ci/run` on the
clean clone took 54 min 55 s on 8 cores (make check 3293 s: the spec group 2257 s, the faults
1017 s, most of them the model bench at four corners for the trim DAC fault), over the 30-minute
aim; a 2-core machine would need about four times as long, past CI's 120 minutes. The model
bench, the trim samples and the range-2 benches are the long poles, and cutting them is open
(signoff/pending, ci-time).

The model's lock-and-ripple record is docs/lock-record.md (`make lock-record` from the same run).

![lock-and-ripple record](docs/lock_record.png)

The crossings (six corners besides the locked four, `make crossings`, extracted core) are recorded
in docs/crossings.md: every locked row holds at each of them (pm_up 57.9 deg at fs); of the
project rows, pd_kick misses at ff 85 C 1.62 V (1575 fC) and fs (553 fC), follower_track is not
measured at three of them (the operating point of a sweep point), and node_d misses at the two
passives crossings (0.140 and 0.209 V); all of them are on signoff/pending.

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
