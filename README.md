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

## Block diagram

```
 IREF 10 uA -> cp_bias -- vbn,vcn --> cp_trim <- TRIM[4:0]
                  |                    '- IIN_UP: sinks 10 uA * (0.92 + code/200) --.
                  |-- VCASP, IBS_N ------------------------------> cp_mirror_up <-' -- PU --.
                  |-- VCASN, IBS_P, IIN_DN (sources 10 uA) ------> cp_mirror_dn ---- PN ---|
                  '-- vbn,vcn,vbp,vcp --> cp_follower                                     v
 UP, DN ----------------------------------------------------------------------> cp_switch --> OUT -> loop filter
                    cp_follower holds X, the dummy branches' node (5 pF MIM), at V(OUT)
 cp_bias also reads OUT (anti-windup detectors) and IIN_UP (node A of the Up mirror; IIN_DN is its own)
 core (drawn, layout/cp_core.py) = cp_mirror_up + cp_mirror_dn + cp_switch = cp_core;  macro = cp_top
```

| block | file | what |
|---|---|---|
| cp_bias | cells/cp_bias.sp | wide-swing cascode bias from IREF; Down reference source; M1 cascode biases from replicas of each mirror's sampling node; level-shifter currents set by a servo a side that holds the replica's sampling node at a target; anti-windup: while OUT is beyond ~0.27 V of a rail, holds a side keep that mirror's node c at its replica's c and node A at an M3 replica's level (off inside the window) |
| cp_mirror_up | cells/cp_mirror_up.sp | pfet_01v8_lvt enhanced high-swing super-Wilson mirror, K = 2, sources 20 uA |
| cp_mirror_dn | cells/cp_mirror_dn.sp | nfet_01v8 enhanced high-swing super-Wilson mirror, K = 2, sinks 20 uA |
| cp_switch | cells/cp_switch.sp | current steering to OUT or to X, with make-before-break local drivers |
| cp_follower | cells/cp_follower.sp | two-stage class-AB rail-to-rail follower holding X at V(OUT), 5 pF MIM on X |
| cp_trim | cells/cp_trim.sp | 5-bit offset-binary DAC, 9.2 uA + code x 0.05 uA, bits switched in true polarity |
| cp_core, cp_top | cells/cp_core.sp, cells/cp_top.sp | the core (both mirrors and the switches) and the macro |

Pins of cp_top: VDD VSS IREF UP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT (TRIM4 the MSB; code 16 is
mid-scale).

Bohem has no digital logic: the trim code is on static pins and the switch drivers are transistors
in cp_switch. The specification's logic clauses (a self-checking bench, an Icarus reset test, the
OpenROAD flow, a logic fault) have nothing to act on.

## Results

Figures from the whole `signoff run signoff/bohem.toml` of a clean clone of commit e154f57
(2026-12-25), all on the schematic (no layout is drawn yet): the worst figure over the locked
corners tt, slow_cold (ss, -20 C, 1.62 V), slow_hot (ss, 85 C, 1.62 V) and fast_hot (ff, 85 C,
1.98 V), and where it falls. The model rows have no bench yet. The whole run's table is
build/signoff/bohem/spec/table.md after `make check`.

| row | limit | worst figure | where | source | state |
|---|---|---|---|---|---|
| icp_tt: Iup, Idn at mid-rail against 20 uA | at most 3% | 0.72% | tt | schematic | met |
| icp: the same at every corner | at most 5% | 1.21% | slow_cold | schematic | met |
| mismatch_window: after trim, 0.4 V to VDD - 0.4 V | -2 to 2% | -1.30% | slow_cold | schematic | met |
| flatness: Iup, Idn against their mid-rail value | at most 2% | 1.11% | slow_cold | schematic | met |
| trim_samples: 30 samples after the production trim | -1 to 1% | -0.25% | tt, sample 28 | schematic | met |
| net_charge: coincident 1 ns UP and DN | -15 to 15 fC | -0.58 fC | slow_cold | schematic | met |
| pm_up: Up mirror's local loop | at least 50 deg | 56.8 deg | fast_hot | schematic | met |
| pm_dn: Down mirror's local loop | at least 50 deg | 56.1 deg | slow_cold | schematic | met |
| pm_fol: dummy-node follower | at least 50 deg | 52.6 deg | fast_hot | schematic | met |
| power: supply power, reference included | at most 500 uW | 367 uW | tt | schematic | met |
| startup: from the supply ramp | at most 10 us | 4.69 us | slow_cold | schematic | met |
| model_agreement: model against transistors | at most 0.1 uA | none | | model | pending: no model yet |
| trim_lsb: trim step from the model | 0.45 to 0.55% | none | | model | pending: no model yet |
| untrimmed_sigma (stretch) | at most 1.5% | 1.42% | tt, 30 samples | schematic | met |
| settle_up (stretch) | at most 3 ns | 0.49 ns | slow_hot | schematic | met |

The project's own rows (signoff/bohem.toml):

| row | limit | worst figure | where | source | state |
|---|---|---|---|---|---|
| startup_final: last Iup, Idn after the ramp | at most 5% | 1.26% | slow_cold | schematic | met |
| x_peak: peak \|X - OUT\| on events | at most 50 mV | 21.2 mV | fast_hot | schematic | met |
| stagger_charge: beyond Icp * dt, 1 and 5 ns | -5 to 5 fC | -1.34 fC | fast_hot | schematic | met |
| trim_edges_lo: trimmed samples at 0.4 V | -2 to 2% | 1.01% | tt, sample 16 | schematic | met |
| trim_edges_hi: trimmed samples at VDD - 0.4 V | -2 to 2% | -0.83% | tt, sample 4 | schematic | met |
| dac_monotonic: Iup rises at every code | 1 | 1 | every corner | schematic | met |
| dac_lsb: trim step seen at Iup | 0.45 to 0.55% | 0.509% | slow_hot | schematic | met |
| dac_dnl | at most 0.5 LSB | 0.005 LSB | slow_cold | schematic | met |
| pm_srv: the level-shifter servos | at least 50 deg | 73.9 deg | fast_hot | schematic | met |
| node_d: M4's drain from its rail | 0.15 to 0.2 V | 0.198 V (0.152 V at fast_hot) | slow_hot | schematic | met |

The recovery rows were added after that run; their figures come from `signoff sim signoff/bohem.toml
recovery --corner NAME` at each of the four corners (cp_bias schematic with the extracted core,
2026-12-25; docs/failures.md F14):

| row | limit | worst figure | where | source | state |
|---|---|---|---|---|---|
| recovery: peak after OUT returns from a rail, 10 ns and 1 V/us returns | at most 1.25 x Icp | 1.219 | slow_cold, dn_fast | extracted core | met |
| recovery_settle: within 2% after OUT is back inside the window | at most 1 us | 0.80 us | fast_hot, up_fast | extracted core | met |

The run's verdict is SIGNOFF OPEN: the two model rows, which have no bench yet, are the items that
fail, and both are on signoff/pending with their reason.

## On a fresh machine

The project needs `signoff`, the sign-off tool of this workplace, on the PATH (read `signoff help`);
only a run whose last line is SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending). It also needs ngspice, the sky130A kit under
$PDK_ROOT, and Python 3 with the packages of requirements.txt (`make deps`).

    make          # the whole pump at typical through signoff sim: Iup and Idn at mid-rail (pump),
                  # then Iup, Idn and mismatch at 9 points against V(OUT) (window)
    make check    # the tests (pytest), then signoff run on each configuration in signoff/

`make test` runs the tests alone; `make pair-run` renews docs/pair-run.md (outside CI);
`make layout` builds the core's GDS (build/layout/cp_core.gds) with $PYTHON_EXE or another Python
that has the klayout module, and `make layout-png` its picture in docs/. CI
(.ci/run) installs what it uses, runs `make check` and prints signoff/pending.

## Layout of the project

- cells/: one block a file, hand-written SPICE; every device with ad/as/pd/ps and the reason for
  its size; wire-load estimates at the end of each cell until it is drawn (the core's cells have
  none now).
- benches/: plain ngspice decks (pump, charge, power, startup, dac, recovery, follower), the shared
  sources (fixture.sp) and loop-filter load (loopfilter.sp).
- bohem/: Python measurement (measure.py), the pulse benches (bench.py), the commands
  `python3 -m bohem.window`, `bohem.trim` (production trim), `bohem.loopgain` (Tian's method), and
  post.py, which reads what each deck wrote.
- layout/: cp_core.py, the klayout.db script that draws the core (docs/layout.md), and plot.py,
  which draws its picture.
- signoff/: bohem.toml (kind models: cells, benches, project rows), bohem.limits.toml (the locked
  corners and limits, an unchanged copy), cp_core.toml (kind analog: the drawn core's DRC, LVS and
  its own row from benches/core.sp at three corners), pending (open items).
- tests/: pytest; cases/ holds the inputs the project wrote.
- docs/: failures.md (each design failure met, its cause and fix), review.md (each review finding
  and what answers it), pair-run.md (the matching budget's 40-seed pair run, generated by
  `make pair-run`), layout.md (the drawn core, its checks and how to resize it).
