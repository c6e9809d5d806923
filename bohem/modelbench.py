"""The model bench of Bohem: python3 -m bohem.model, run by signoff at each corner.

It builds the behavioural model (bohem.model) from block runs of this run's netlist at this corner
(the extracted core included), checks it against transistor runs that it did not use, and runs a
short lock-and-ripple record. Nothing is shared with the other benches or kept between runs.

Block runs: first step 1, then steps 2, 3 and 4 side by side (bohem.bench.side_by_side):
  1. the production trim (bohem.trim) at 27 C and 1.8 V of this corner's process: the held code;
  2. the trim DAC's sweep (the netlist of benches/dac.sp: UP held high, OUT held at VDD/2, an
     operating point at each code 0 to 31): s, the least-squares step per code over the 32
     codes as a fraction of Iup at code 16 of that sweep;
  3. UP and DN pulses (bohem.bench) at code 16 at the TABLE points (the tables Iup(V, 16), Idn(V));
     then, not used by the model, at code 16 at the CHECK points between the table points, and at
     codes 0, 31 and the held code at the outermost check points (the agreement);
  4. coincident 1 ns UP and DN events (the netlist of benches/charge.sp) at 0.4 V, VDD/2 and
     VDD - 0.4 V, code 16: Qnet(V).
Prints
  err_ua      the largest |(Iup - Idn) model - (Iup - Idn) transistors| over the checks
  lsb_pct     100 s
  held_code   the code of step 1
  lock_us, spo_ps, spo_eq_ps, ripple_uv, spur_dbc
              the short record at the held code: divider 402 -> 405 with the oscillator reaching
              405 MHz at V3 = VDD/2, 1500 reference periods, the step after period 100: lock time,
              static phase offset (and the equation's), OUT ripple, reference spur
and the model's parameters as '# param' lines (bohem.lockrecord reads them back).
"""
from __future__ import annotations

import numpy as np

from . import bench, measure, model, post, spice, trim

TABLE_POINTS = 5
RECORD = {"periods": 1500, "step_at": 100, "n_from": 402, "n_to": 405}
CHARGE_RUNS = {"c0": 0, "c1": 1, "c2": 2}   # run name: the charge deck's pt (0.4 V, mid, top)


def table_points(vdd: float) -> list[float]:
    return [float(v) for v in np.linspace(0.4, vdd - 0.4, TABLE_POINTS)]


def check_points(vdd: float) -> list[float]:
    t = table_points(vdd)
    return [0.5 * (a + b) for a, b in zip(t[:-1], t[1:])]


def check_plan(vdd: float, held: int) -> list[tuple[float, int]]:
    """(point, code) of every check: code 16 at each check point; codes 0, 31 and the held code
    at the outermost two."""
    c = check_points(vdd)
    plan = [(v, measure.CODE_MID) for v in c]
    for code in (0, measure.CODE_MAX, held):
        plan += [(c[0], code), (c[-1], code)]
    return plan


def dac_sweep(corner: spice.Corner) -> np.ndarray:
    body = spice.plain_body(spice.ROOT / "benches" / "dac.sp")
    spice.run(corner.folder, spice.deck(corner, body, "bohem model: trim DAC sweep"), "mdac")
    return post.dac_currents(corner.folder)


def pulses(corner: spice.Corner, plan: list[tuple[str, float, int]]) -> dict[str, tuple]:
    """UP and DN pulse pairs, each pulse its own ngspice process (bohem.bench.run_pulses):
    {tag: (v, code, iup, idn)}."""
    runs: list[bench.PulseRun] = []
    for tag, v, code in plan:
        runs += bench.runs_for_point(v, code, tag)
    res = bench.run_pulses(corner, runs, "bohem model: pulses")
    out = {}
    for k, (tag, v, code) in enumerate(plan):
        out[tag] = (v, code, res[runs[2 * k].name][0], res[runs[2 * k + 1].name][0])
    return out


def charges(corner: spice.Corner) -> list[float]:
    """Qnet (C) at 0.4 V, VDD/2 and VDD - 0.4 V."""
    lines = [spice.plain_body(spice.ROOT / "benches" / "charge.sp", netlist_only=True),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for run, pt in CHARGE_RUNS.items():
        lines += [f"alterparam pt={pt}", "reset", "tran 0.05n 560n 0 0.1n",
                  f"wrdata charge_{run}.dat vm#branch v(out) v(xfx.xdut.x)"]
    lines.append(".endc")
    spice.run(corner.folder, spice.deck(corner, "\n".join(lines), "bohem model: Qnet"),
              "mcharge")
    return [post.net_charge(corner.folder, run)[0] for run in CHARGE_RUNS]


def main() -> int:
    corner = spice.Corner.from_env()
    vdd = corner.vdd
    bench.spiceinit(corner.folder)
    held = trim.production_trim(corner, 1.8, True, "mtrim")["code"]
    tpts = table_points(vdd)
    plan = [(f"t{k}", v, measure.CODE_MID) for k, v in enumerate(tpts)]
    plan += [(f"k{k}", v, code) for k, (v, code) in enumerate(check_plan(vdd, held))]
    # the DAC sweep, the charge runs and the pulses are independent runs: side by side
    idac, qnet, res = bench.side_by_side([lambda: dac_sweep(corner), lambda: charges(corner),
                                          lambda: pulses(corner, plan)])
    s = model.trim_step(idac)
    tab = [res[f"t{k}"] for k in range(len(tpts))]
    vq = [0.4, vdd / 2, vdd - 0.4]
    pump = model.PumpModel(np.array(tpts), np.array([r[2] for r in tab]),
                           np.array([r[3] for r in tab]), s, np.array(vq), np.array(qnet))
    checks = [model.Check(v, code, iu, idd) for tag, (v, code, iu, idd) in res.items()
              if tag.startswith("k")]
    err, worst = model.agreement(pump, checks)
    for line in model.param_lines(pump, held, vdd):
        print(line)
    for c in checks:
        dm = (pump.iup(c.v, c.code) - pump.idn_at(c.v)) * 1e6
        print(f"# check {c.v:.4f} V code {c.code}: Iup - Idn transistors "
              f"{(c.iup - c.idn) * 1e6:.4f} uA, model {dm:.4f} uA")
    print(f"# worst at {worst.v:.4f} V, code {worst.code}")
    loop = model.Loop(pump, held)
    rec = loop.run(vdd / 2, RECORD["n_from"], RECORD["n_to"], RECORD["periods"],
                   RECORD["step_at"])
    fig = model.lock_figures(rec)
    print(f"err_ua = {err * 1e6:.5f}")
    print(f"lsb_pct = {100 * s:.5f}")
    print(f"held_code = {held}")
    print(f"icp16_ua = {idac[measure.CODE_MID] * 1e6:.5f}")
    print(f"lock_us = {fig['lock_s'] * 1e6:.4f}")
    print(f"spo_ps = {fig['spo_s'] * 1e12:.4f}")
    print(f"spo_eq_ps = {pump.static_offset(vdd / 2, held) * 1e12:.4f}")
    print(f"ripple_uv = {fig['ripple_v'] * 1e6:.4f}")
    print(f"spur_dbc = {fig['spur_dbc']:.3f}")
    return 0
