"""Bohem's pulse benches, written for the command benches (window, trim).

Each pulse run is its own ngspice process in its own folder; run_pulses() runs them side by side
(bohem.spice.cores: BOHEM_WORKERS at once, or under a whole sign-off the run's own core and the
machine's idle ones): one netlist read a run and no reset between runs (a run is one sample: the
header's seed draws the same mismatch in every process, which the trim's agreement check holds to).

The pulse timing here is also the timing of the plain decks benches/pump.sp and benches/startup.sp,
which carry the same numbers as .param lines; tests/test_bench.py holds the two equal.

One pulse run: the circuit starts from its operating point with OUT set by the loop filter's initial
charge v0, idles (both mirrors steered to X) until T_EDGE, then one UP or one DN pulse of its width
(at 50%) drives the filter. The current is averaged over the pulse's settled part, from T_EDGE + skip
to T_EDGE + width - GUARD, skip being that width's (SETTLED).

Widths: WIDTH (50 ns) for every range-1 pulse and for range 2's X runs; WIDTH_R2, range 1's charge at
Icp2 (a quarter of WIDTH), for the range-2 current rows, so that OUT moves no further than in range 1
and an edge point's pulse stays near the window (architecture, the range-2 current rows).

The idle lead-in also lets the slow loops settle from the operating point, which ngspice finds
only to its tolerance: a shorter one moves the currents by up to 0.02% of Icp (docs/failures.md
F28). The pulse runs take time steps up to T_MAX scaled with the pulse's width (1 ns for 50 ns;
ngspice's error control keeps them short at the edges): the range-1 figures move by under 0.01% of
Icp against steps of at most 0.1 ns, less than the operating point's own tolerance moves them
(F28), at a ninth of the time points. The plain pump deck keeps 0.1 ns for its settling times. The
operating point skips gmin stepping (gminsteps=0): in the pulse states it fails every time before
source stepping finds the point (F20), and it cost about 10 s of a 28 s run; source stepping then
finds the same solution (the same waveforms to the last digit, tt).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import measure, spice

# pulse timing, s
T_EDGE = 200e-9      # 50% point of the pulse's rising edge at the source
WIDTH = 50e-9        # pulse width at 50%
SKIP = 20e-9         # settled part starts this long after the edge
GUARD = 1e-9         # and ends this long before the falling edge
TAIL = 5e-9          # each run stops this long after its pulse's end
T_STOP = T_EDGE + WIDTH + TAIL
T_MAX = 1e-9         # largest time step of a 50 ns pulse run (scaled with a pulse's width)
T_MAX_FINE = 0.1e-9  # the pump deck's, whose settling times need the edge resolved to 0.1 ns
EDGE = 100e-12       # rise and fall time of UP and DN at the source
# the range-2 current rows' pulse: range 1's charge at Icp2, a quarter of WIDTH
WIDTH_R2 = WIDTH * measure.ICP / measure.ICP2
# Its settled part starts a quarter of SKIP after the edge. In range 2 (window bench, the range-2
# follower, extracted core) the current is within 0.5% of its settled value from 5 ns after the
# edge at slow_hot (at 2 ns: Up -0.43%, Down -1.34%); the bench prints where the part lies.
SKIP_R2 = SKIP * WIDTH_R2 / WIDTH
SETTLED = {WIDTH: SKIP, WIDTH_R2: SKIP_R2}   # a pulse width -> the start of its settled part


def skip_of(width: float) -> float:
    """The start of the settled part, after the edge, of a pulse of `width`: only the widths of
    SETTLED have one."""
    for w, skip in SETTLED.items():
        if abs(width - w) < 1e-12:
            return skip
    raise ValueError(f"no settled part is set for a {width * 1e9:.4g} ns pulse")


def t_stop(width: float) -> float:
    """The end of a run whose pulse is `width` wide."""
    return T_EDGE + width + TAIL


def width_of(rng: int) -> float:
    """The width of the current rows' pulses in range rng: WIDTH, or WIDTH_R2 in range 2."""
    if rng not in (1, 2):
        raise ValueError(f"range {rng} does not exist")
    return WIDTH_R2 if rng == 2 else WIDTH

# loop filter (benches/loopfilter.sp)
C1, R2, C2, R3, C3 = 20e-12, 50e3, 200e-12, 20e3, 5e-12


def filter_rise(current: float, width: float) -> tuple[np.ndarray, np.ndarray]:
    """(t, rise of V(OUT)) from a pulse's edge to its end, for `current` into the loop filter
    alone, from the filter's own impedance."""
    if not width > 0:
        raise ValueError(f"pulse width {width}")
    # Z(s) = 1 / (s C1 + 1 / (R2 + 1/(s C2)) + 1 / (R3 + 1/(s C3)))
    # each series branch R + 1/(sC) has admittance s C / (1 + s R C)
    y_num = np.polyadd(np.polymul([C1, 0], np.polymul([R2 * C2, 1], [R3 * C3, 1])),
                       np.polyadd(np.polymul([C2, 0], [R3 * C3, 1]),
                                  np.polymul([C3, 0], [R2 * C2, 1])))
    y_den = np.polymul([R2 * C2, 1], [R3 * C3, 1])
    z = signal.lti(y_den, y_num)
    t = np.linspace(0, width, 2001)
    _, v = signal.step(z, T=t)
    return t, current * v


def interval_shift(current: float = measure.ICP, width: float = WIDTH) -> float:
    """Mean rise of V(OUT) over the settled part of a pulse of `current` and `width` into the loop
    filter: an edge point's pulse starts this far below (UP) or above (DN) the point, so that its
    interval is centred on it."""
    t, v = filter_rise(current, width)
    return measure.mean(t, v, skip_of(width), width - GUARD)


@dataclass
class PulseRun:
    """One transient of a pulse bench: kind 'up' or 'dn', OUT's start v0, trim code, range (1 or
    2: RANGE low or high), pulse width at 50% (one of SETTLED's)."""
    name: str
    kind: str
    v0: float
    code: int
    rng: int = 1
    width: float = WIDTH

    @property
    def skip(self) -> float:
        return skip_of(self.width)

    @property
    def t_stop(self) -> float:
        return t_stop(self.width)

    def params(self) -> dict[str, float]:
        if self.kind not in ("up", "dn"):
            raise ValueError(f"pulse kind {self.kind!r}")
        if not 0 <= self.code <= measure.CODE_MAX:
            raise ValueError(f"code {self.code} does not exist")
        if self.rng not in (1, 2):
            raise ValueError(f"range {self.rng} does not exist")
        self.skip  # a width without a settled part raises
        tfar = 1.0  # a pulse that never comes within the run
        p = {"v0": self.v0,
             "tup": T_EDGE - EDGE / 2 if self.kind == "up" else tfar,
             "tdn": T_EDGE - EDGE / 2 if self.kind == "dn" else tfar}
        for bit in range(5):
            p[f"b{bit}"] = float((self.code >> bit) & 1)
        p["rg"] = float(self.rng == 2)
        p["wflat"] = self.width - EDGE
        return p


def runs_for_point(v: float, code: int, tag: str, rng: int = 1) -> list[PulseRun]:
    """An UP run and a DN run whose averaging intervals are centred on OUT = v, in range rng,
    with that range's current-row width (width_of)."""
    width = width_of(rng)
    du = interval_shift(measure.icp_of(rng), width)
    return [PulseRun(f"{tag}_up", "up", v - du, code, rng, width),
            PulseRun(f"{tag}_dn", "dn", v + du, code, rng, width)]


def pulse_body(run: PulseRun) -> str:
    """The bench netlist and .control block of one pulse run: its parameters on a .param line, one
    transient, its current and V(OUT) written to run.name.dat."""
    lines = [".param " + " ".join(f"{k}={v:.6g}" for k, v in run.params().items()),
             "Vdd vdd 0 {vdd}",
             "Xfx vdd out pump_fixture vnom={vdd} tup={tup} tdn={tdn} wup={wflat} wdn={wflat} per=1",
             "+ b0={b0} b1={b1} b2={b2} b3={b3} b4={b4} rg={rg}",
             "Vm out lf 0",
             "Xlf lf 0 loopfilter",
             ".ic v(lf)={v0} v(xlf.n2)={v0} v(xlf.n3)={v0}",
             ".save vm#branch v(out) v(xfx.xdut.x)",
             ".options gminsteps=0",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 0.05n {run.t_stop:.6g} 0 {T_MAX * run.width / WIDTH:.6g}",
             f"wrdata {run.name}.dat vm#branch v(out) v(xfx.xdut.x)",
             ".endc"]
    return "\n".join(lines)


def run_pulses(corner: spice.Corner, runs: list[PulseRun], title: str,
               at_trim_conditions: bool = False) -> dict[str, tuple[float, float, float]]:
    """Each pulse run as its own ngspice process in its own folder, corner.folder / run.name,
    side by side (side_by_side). Returns {run name: (settled current magnitude, mean V(OUT), peak
    |X - OUT|)}; the first failed run raises once all have ended."""
    names = [r.name for r in runs]
    if not runs or len(set(names)) != len(names):
        raise ValueError(f"pulse runs need distinct names: {names}")

    def one(run: PulseRun) -> tuple[float, float, float]:
        folder = corner.folder / run.name
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        text = spice.deck(corner, pulse_body(run), f"{title}: {run.name}", at_trim_conditions)
        spice.run(folder, text, "run")
        return pulse_result(folder, run)

    return dict(zip(names, side_by_side([lambda r=r: one(r) for r in runs])))


def side_by_side(jobs: list) -> list:
    """Each job (a function that runs ngspice through bohem.spice.run) in its own thread; as many
    run at once as bohem.spice.cores() lets ngspice processes start. Returns their results in
    order; the first failed job raises once all have ended."""
    with ThreadPoolExecutor(max(1, min(spice.cores().width(), len(jobs)))) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [f.result() for f in futures]


def x_peak(t: np.ndarray, x: np.ndarray, v: np.ndarray, width: float = WIDTH) -> float:
    """Peak |V(X) - V(OUT)| around a pulse of `width`, from 5 ns before its edge to 4 ns after
    its end."""
    t = np.asarray(t, float)
    sel = (t >= T_EDGE - 5e-9) & (t <= T_EDGE + width + 4e-9)
    if not sel.any():
        raise measure.MeasureError("no samples around the pulse")
    return float(np.max(np.abs(np.asarray(x)[sel] - np.asarray(v)[sel])))


def pulse_result(folder, run: PulseRun) -> tuple[float, float, float]:
    """Settled current magnitude, mean V(OUT) and peak |X - OUT| of one pulse run's file."""
    d = measure.read_wrdata(folder / f"{run.name}.dat", ["i", "v", "x"])
    i, v = measure.pulse_current(d["scale"], d["i"], d["v"], T_EDGE, run.width, run.skip, GUARD)
    sign = 1 if run.kind == "up" else -1
    if sign * i <= 0:
        raise measure.MeasureError(f"{run.name}: current {i:.3g} A flows the wrong way")
    return sign * i, v, x_peak(d["scale"], d["x"], d["v"], run.width)


def out_span(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> tuple[float, float]:
    """Lowest and highest V(OUT) from t0 to t1."""
    t = np.asarray(t, float)
    if not t1 > t0:
        raise measure.MeasureError(f"empty interval {t0} to {t1}")
    sel = (t >= t0) & (t <= t1)
    if not sel.any():
        raise measure.MeasureError(f"no samples from {t0:.4g} to {t1:.4g} s")
    vs = np.asarray(v, float)[sel]
    return float(vs.min()), float(vs.max())


def spans(folder, run: PulseRun) -> dict[str, tuple[float, float]]:
    """V(OUT)'s span through one pulse run's whole pulse ('pulse') and through its settled part
    ('settled'), from its file in folder."""
    d = measure.read_wrdata(folder / f"{run.name}.dat", ["i", "v", "x"])
    t, v = d["scale"], d["v"]
    return {"pulse": out_span(t, v, T_EDGE, T_EDGE + run.width),
            "settled": out_span(t, v, T_EDGE + run.skip, T_EDGE + run.width - GUARD)}


def spiceinit(folder) -> None:
    """ngspice settings for a command bench's folder, the same as the plain decks run with:
    one thread, the kit's model-check off, no reference-value printing, ten digits, and HSPICE
    compatibility for the kit's models."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                      "set numdgt=10\nset ngbehavior=hsa\n")
