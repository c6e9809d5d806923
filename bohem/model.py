"""Bohem's behavioural model (architecture, Model) and its lock-and-ripple record.

The pump, with its parameters from block runs at one corner (bohem.modelbench makes them):

    Iup(V, k) = Iup(V, 16) * (1 + s * (k - 16))     s a fraction per code, about 0.005
    Idn(V)                                          the trim acts on the Up reference only
    Q(event)  = Iup * t_up - Idn * t_dn + Qx(V)     charge into OUT of one phase-detector event
    Qx(V)     = Qnet(V) - (Iup(V, 16) - Idn(V)) * t_overlap
                                                    the coincident event's charge beyond its
                                                    mismatch (Qnet measured with 1 ns coincident
                                                    pulses at code 16, which already hold the
                                                    mismatch over the overlap)

Iup(V, 16), Idn(V) and Qnet(V) are tables over the window, read between their points along straight
lines; the model has no figure outside its tables and raises there.

The loop around it (the lock-and-ripple record): an ideal tri-state phase-frequency detector whose
reset follows the later edge by T_RESET; an ideal oscillator f = F(V3) with gain KVCO at the loop
filter's last node V3, and an ideal divider by N; the benches' third-order loop filter (C1 at OUT,
R2 + C2 from OUT, R3 from OUT to C3 at V3). Between events the currents are constant (taken at
V(OUT) at the event that starts each interval) and the filter and the oscillator's phase are
linear, so each interval is integrated exactly by a matrix exponential; the divider's edge is
found inside an interval by Newton's method on that exact solution. The coincident event's charge
beyond its mismatch, Qx, enters OUT at the reset. In lock the net charge per period is zero:

    Iup * (T_RESET + dt) - Idn * T_RESET + Qx = 0   (reference leading by dt > 0)
    dt = ((Idn - Iup) * T_RESET - Qx) / Iup          and with Idn in place of Iup when dt < 0

which is the static phase offset (mismatch times reset delay plus Qx, over the current).

The synthesizer: reference 1 MHz, divider N = 402 to 405 (402 to 405 MHz in 1 MHz steps, the
implant band), oscillator gain 150 MHz/V at V3. With Icp = 20 uA the open loop
Icp / (2 pi) * Z(f) * KVCO / (N f) crosses 0 dB near 52 kHz, next to where the filter's phase lead
is largest (48 kHz, between the zero of R2 C2 at 15.9 kHz and the pole of R2 and C1 with C2 in
series near 150 kHz), with a phase margin of about 51 degrees; the crossover is a twentieth of the
reference, so the sampled loop behaves as the continuous one, and R3 C3 (1.6 MHz) takes the
reference's harmonics down before V3.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import linalg

from . import bench, measure

T_OVERLAP = 1e-9     # coincident pulses of the charge bench: 0.9 ns flat plus 100 ps edges, at 50%
S_MAX = 0.05         # |s| above this is a percent given as a fraction (0.5 would be 50% a code)

# the synthesizer of the record
F_REF = 1e6          # reference, Hz
N_BAND = (402, 405)  # divider range: 402 to 405 MHz
KVCO = 150e6         # oscillator gain at V3, Hz/V
T_RESET = 1e-9       # phase-frequency detector's reset delay, s
LOCK_TOL_HZ = 1e3    # locked: every later divider period's mean frequency within this of N F_REF
LOCK_LEFT = 0.2      # a record must stay locked over at least this share of its periods


class ModelError(measure.MeasureError):
    """A model parameter is missing or garbled, or the model was asked outside its tables."""


def _table(name: str, v, y, vname: str = "v") -> tuple[np.ndarray, np.ndarray]:
    v = np.asarray(v, float)
    y = np.asarray(y, float)
    if v.ndim != 1 or v.shape != y.shape or v.size < 2:
        raise ModelError(f"{name}: need two or more points and one value a point")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name}: a value that is not finite")
    if np.any(np.diff(v) <= 0):
        raise ModelError(f"{name}: the {vname} points do not rise")
    return v, y


@dataclass
class PumpModel:
    """The pump at one corner: tables at code 16 over V(OUT), the trim step s (a fraction per
    code) and Qnet(V), the net charge of one coincident T_OVERLAP event at code 16."""
    v: np.ndarray
    iup16: np.ndarray
    idn: np.ndarray
    s: float
    vq: np.ndarray
    qnet: np.ndarray
    t_overlap: float = T_OVERLAP

    def __post_init__(self) -> None:
        self.v, self.iup16 = _table("Iup table", self.v, self.iup16)
        _, self.idn = _table("Idn table", self.v, self.idn)
        self.vq, self.qnet = _table("Qnet table", self.vq, self.qnet)
        if np.any(self.iup16 <= 0) or np.any(self.idn <= 0):
            raise ModelError("a table current that is not positive (currents are magnitudes)")
        if np.any(self.iup16 > 1e-3) or np.any(self.idn > 1e-3):
            raise ModelError("a table current above 1 mA: currents are in amperes")
        if np.any(np.abs(self.qnet) > 1e-12):
            raise ModelError("a net charge above 1 pC: charges are in coulombs")
        if not (isinstance(self.s, (int, float)) and math.isfinite(self.s)):
            raise ModelError(f"trim step s = {self.s!r} is not a number")
        if not 0 < self.s <= S_MAX:
            raise ModelError(f"trim step s = {self.s}: a fraction per code, about 0.005, is "
                             f"asked for (above {S_MAX} it is a percent, at or below 0 the DAC "
                             f"does not trim)")
        if not 0 < self.t_overlap < 1e-6:
            raise ModelError(f"overlap {self.t_overlap} s")
        if self.vq[0] > self.v[0] or self.vq[-1] < self.v[-1]:
            raise ModelError("the Qnet table does not span the current tables")

    # ---- the equations
    def _check(self, v: float) -> None:
        if not self.v[0] <= v <= self.v[-1]:
            raise ModelError(f"V(OUT) = {v:.4f} V lies outside the model's tables "
                             f"({self.v[0]:.4f} to {self.v[-1]:.4f} V)")

    def iup(self, v: float, code: int) -> float:
        """Iup(V, k) = Iup(V, 16) * (1 + s * (k - 16))."""
        if not 0 <= code <= measure.CODE_MAX:
            raise ModelError(f"code {code} does not exist")
        self._check(v)
        return float(np.interp(v, self.v, self.iup16)) * (1 + self.s * (code - measure.CODE_MID))

    def idn_at(self, v: float) -> float:
        self._check(v)
        return float(np.interp(v, self.v, self.idn))

    def qx(self, v: float) -> float:
        """Qx(V) = Qnet(V) - (Iup(V, 16) - Idn(V)) * t_overlap."""
        return (float(np.interp(v, self.vq, self.qnet))
                - (self.iup(v, measure.CODE_MID) - self.idn_at(v)) * self.t_overlap)

    def event_charge(self, v: float, code: int, t_up: float, t_dn: float) -> float:
        """Q(event) = Iup * t_up - Idn * t_dn + Qx(V)."""
        return self.iup(v, code) * t_up - self.idn_at(v) * t_dn + self.qx(v)

    def static_offset(self, v: float, code: int, t_reset: float = T_RESET) -> float:
        """The static phase offset in lock, s (reference leading > 0): the dt at which one
        period's event carries no net charge."""
        iu, idn, qx = self.iup(v, code), self.idn_at(v), self.qx(v)
        num = (idn - iu) * t_reset - qx
        return num / iu if num >= 0 else num / idn


# ---------------------------------------------------------------- parameters from block runs

def trim_step(iup_codes) -> float:
    """s from Iup at codes 0 to 31 (one run): the least-squares slope per code over the 32 codes,
    as a fraction of the Iup at code 16 of the same run."""
    i = np.asarray(iup_codes, float)
    if i.shape != (measure.CODE_MAX + 1,) or not np.all(np.isfinite(i)):
        raise ModelError("trim step: need Iup at the 32 codes, each finite")
    if i[measure.CODE_MID] <= 0:
        raise ModelError("trim step: Iup at code 16 is not positive")
    k = np.arange(measure.CODE_MAX + 1, dtype=float)
    slope = float(np.polyfit(k, i, 1)[0])
    return slope / float(i[measure.CODE_MID])


def param_lines(pump: PumpModel, code: int, vdd: float) -> list[str]:
    """The model's parameters as the model bench prints them ('# param' lines)."""
    out = [f"# param vdd {vdd:.6g}", f"# param code {code}", f"# param s {pump.s:.8g}"]
    out += [f"# param table {v:.6g} {iu:.8g} {idd:.8g}"
            for v, iu, idd in zip(pump.v, pump.iup16, pump.idn)]
    out += [f"# param qnet {v:.6g} {q:.8g}" for v, q in zip(pump.vq, pump.qnet)]
    return out


def from_param_lines(text: str) -> tuple[PumpModel, int, float]:
    """The pump model, the held code and VDD back from a model bench's output. Every '# param'
    line must parse; vdd, code and s once each, two or more table and qnet lines."""
    one: dict[str, str] = {}
    table, qnet = [], []
    for ln in text.splitlines():
        if not ln.startswith("# param "):
            continue
        f = ln.split()[2:]
        try:
            if f[0] in ("vdd", "code", "s") and len(f) == 2:
                if f[0] in one:
                    raise ModelError(f"parameter {f[0]} given twice")
                one[f[0]] = f[1]
            elif f[0] == "table" and len(f) == 4:
                table.append([float(x) for x in f[1:]])
            elif f[0] == "qnet" and len(f) == 3:
                qnet.append([float(x) for x in f[1:]])
            else:
                raise ValueError(ln)
        except (ValueError, IndexError):
            raise ModelError(f"unparsed parameter line: {ln!r}") from None
    missing = [k for k in ("vdd", "code", "s") if k not in one]
    if missing or len(table) < 2 or len(qnet) < 2:
        raise ModelError("missing parameters: " + ", ".join(
            missing + (["table"] if len(table) < 2 else []) + (["qnet"] if len(qnet) < 2 else [])))
    try:
        vdd, code, s = float(one["vdd"]), int(one["code"]), float(one["s"])
    except ValueError:
        raise ModelError("vdd, code or s does not parse") from None
    t, q = np.array(table), np.array(qnet)
    return PumpModel(t[:, 0], t[:, 1], t[:, 2], s, q[:, 0], q[:, 1]), code, vdd


@dataclass
class Check:
    """One transistor measurement that the model did not use: V(OUT), code, Iup, Idn (A)."""
    v: float
    code: int
    iup: float
    idn: float


def agreement(model: PumpModel, checks: list[Check]) -> tuple[float, Check]:
    """The largest |(Iup - Idn) model - (Iup - Idn) transistors| over the checks (A), and the
    check where it falls."""
    if not checks:
        raise ModelError("agreement: no check points")
    worst, where = -1.0, checks[0]
    for c in checks:
        if not (math.isfinite(c.iup) and math.isfinite(c.idn)):
            raise ModelError(f"agreement: a transistor current at {c.v} V is not finite")
        err = abs((model.iup(c.v, c.code) - model.idn_at(c.v)) - (c.iup - c.idn))
        if err > worst:
            worst, where = err, c
    return worst, where


# ---------------------------------------------------------------- the loop

@dataclass
class Synth:
    """The synthesizer around the pump: reference, oscillator gain at V3, reset delay and the
    loop filter of the benches (bohem.bench)."""
    f_ref: float = F_REF
    kvco: float = KVCO
    t_reset: float = T_RESET
    c1: float = bench.C1
    r2: float = bench.R2
    c2: float = bench.C2
    r3: float = bench.R3
    c3: float = bench.C3

    def z_vco(self, f: np.ndarray) -> np.ndarray:
        """Transimpedance from the pump's current into OUT to V3, ohm."""
        s = 2j * np.pi * np.asarray(f, float)
        y = s * self.c1 + s * self.c2 / (1 + s * self.r2 * self.c2) \
            + s * self.c3 / (1 + s * self.r3 * self.c3)
        return 1 / y / (1 + s * self.r3 * self.c3)

    def open_loop(self, f: np.ndarray, icp: float, n: float) -> np.ndarray:
        """Icp / (2 pi) * Z(f) * KVCO / (N f) (phase in cycles, current per cycle)."""
        f = np.asarray(f, float)
        return icp / (2 * np.pi) * self.z_vco(f) * 2 * np.pi * self.kvco / (n * 2j * np.pi * f)

    def crossover(self, icp: float, n: float) -> tuple[float, float]:
        """The open loop's 0 dB frequency (Hz) and its phase margin (deg), continuous-time."""
        f = np.logspace(2, 7, 20001)
        t = self.open_loop(f, icp, n)
        k = np.nonzero(np.abs(t) < 1)[0]
        if k.size == 0 or k[0] == 0:
            raise ModelError("the open loop does not cross 0 dB in 100 Hz to 10 MHz")
        fc = float(f[k[0]])
        return fc, 180 + float(np.degrees(np.angle(t[k[0]])))

    def matrices(self) -> tuple[np.ndarray, np.ndarray]:
        """z = [V1, V2, V3, phi, 1]: dz/dt = (M0 + i Mi) z, with i the pump's current into OUT,
        phi the oscillator's cycles and f = KVCO * V3 + (the centre term in column 4, set by
        the caller)."""
        m0 = np.zeros((5, 5))
        g2, g3 = 1 / self.r2, 1 / self.r3
        m0[0, :3] = [-(g2 + g3) / self.c1, g2 / self.c1, g3 / self.c1]
        m0[1, :2] = [g2 / self.c2, -g2 / self.c2]
        m0[2, [0, 2]] = [g3 / self.c3, -g3 / self.c3]
        m0[3, 2] = self.kvco
        mi = np.zeros((5, 5))
        mi[0, 4] = 1 / self.c1
        return m0, mi


@dataclass
class Record:
    """What one lock-and-ripple record leaves: the reference and divider edges (s), each divider
    period's modulus, the step's time, and one settled period sampled densely."""
    t_ref: np.ndarray
    t_div: np.ndarray
    n_div: np.ndarray
    t_step: float
    period_t: np.ndarray = field(default_factory=lambda: np.zeros(0))
    period_v1: np.ndarray = field(default_factory=lambda: np.zeros(0))
    period_v3: np.ndarray = field(default_factory=lambda: np.zeros(0))
    event_t: np.ndarray = field(default_factory=lambda: np.zeros(0))
    event_v1: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def out_trace(self) -> tuple[np.ndarray, np.ndarray]:
        """V(OUT) over the sampled period: the uniform samples and the values on both sides of
        each event in it, in time order (an event's spike is shorter than the samples' step)."""
        t = np.concatenate((self.period_t, self.event_t))
        v = np.concatenate((self.period_v1, self.event_v1))
        k = np.argsort(t, kind="stable")
        return t[k], v[k]

    def frequencies(self) -> tuple[np.ndarray, np.ndarray]:
        """Each divider period after the step: its end (s) and the oscillator's mean frequency
        over it (its modulus over its length, Hz)."""
        after = self.t_div[:-1] >= self.t_step
        return (self.t_div[1:][after],
                self.n_div[1:][after] / np.diff(self.t_div)[after])


class Loop:
    """The phase-locked loop of the record around one pump model at one trim code."""

    SAMPLES = 2000   # points of the densely sampled settled period

    def __init__(self, pump: PumpModel, code: int, synth: Synth | None = None):
        self.pump = pump
        self.code = code
        self.syn = synth or Synth()
        self.m0, self.mi = self.syn.matrices()

    def _prop(self, i: float, h: float) -> np.ndarray:
        return linalg.expm((self.m0 + i * self.mi) * h)

    def _current(self, up: bool, dn: bool, v1: float) -> float:
        i = 0.0
        if up:
            i += self.pump.iup(v1, self.code)
        if dn:
            i -= self.pump.idn_at(v1)
        return i

    def run(self, v_lock: float, n_from: int, n_to: int, periods: int, step_at: int) -> Record:
        """A record of `periods` reference periods. The oscillator reaches n_to * F_REF at
        V3 = v_lock; the loop starts locked at n_from (V1 = V2 = V3, divider and reference edges
        together) and the divider's modulus changes to n_to at its first edge after reference
        period step_at. The last reference period is sampled densely."""
        syn = self.syn
        if not 0 < step_at < periods:
            raise ModelError("the step must fall inside the record")
        tp = 1 / syn.f_ref
        # f(V3) = n_to F_REF + KVCO (V3 - v_lock)
        f_off = n_to * syn.f_ref - syn.kvco * v_lock
        self.m0[3, 4] = f_off
        v_start = (n_from * syn.f_ref - f_off) / syn.kvco
        z = np.array([v_start, v_start, v_start, 0.0, 1.0])
        t, i = 0.0, 0.0
        n_div = n_from
        up = dn = False
        reset_at = math.inf
        k_ref = 0
        t_end = (periods + 0.5) * tp
        grid = (periods - 1) * tp + np.arange(self.SAMPLES) * tp / self.SAMPLES
        t_refs, t_divs, n_divs = [], [], []
        samples_t, samples_z = [], []
        ev_t, ev_v = [], []
        t_step, step_pending = math.nan, False
        while True:
            next_ref = (k_ref + 1) * tp
            t_known = min(next_ref, reset_at, t_end)
            h = t_known - t
            zk = self._prop(i, h) @ z
            event = "ref" if t_known == next_ref else ("reset" if t_known == reset_at else "end")
            if zk[3] >= n_div:
                h = self._divider_edge(z, i, h, zk, n_div)
                zk = self._prop(i, h) @ z
                event = "div"
            if grid[0] < t + h and t < grid[-1] + tp:
                for tg in grid[(grid >= t) & (grid < t + h)]:
                    samples_t.append(tg)
                    samples_z.append(self._prop(i, tg - t) @ z)
            t += h
            z = zk
            in_period = grid[0] <= t < grid[0] + tp
            if in_period:
                ev_t.append(t)
                ev_v.append(z[0])
            if event == "end":
                break
            if event == "div":
                z[3] -= n_div
                t_divs.append(t)
                n_divs.append(n_div)
                if step_pending:
                    n_div, t_step, step_pending = n_to, t, False
                dn = True
            elif event == "reset":
                up = dn = False
                reset_at = math.inf
                z[0] += self.pump.qx(z[0]) / syn.c1
            else:
                k_ref += 1
                t_refs.append(t)
                up = True
                if k_ref == step_at:
                    step_pending = True
            if up and dn and reset_at == math.inf:
                reset_at = t + syn.t_reset
            if in_period:
                ev_t.append(t)
                ev_v.append(z[0])
            i = self._current(up, dn, z[0])
        sz = np.array(samples_z).reshape(-1, 5)
        return Record(np.array(t_refs), np.array(t_divs), np.array(n_divs), t_step,
                      np.array(samples_t), sz[:, 0], sz[:, 2], np.array(ev_t), np.array(ev_v))

    def _divider_edge(self, z: np.ndarray, i: float, h: float, zh: np.ndarray,
                      n_div: int) -> float:
        """The time x in (0, h] at which the oscillator's cycles reach n_div: Newton's method on
        the exact solution, kept inside a bracket."""
        lo, hi = 0.0, h
        x = h * (n_div - z[3]) / (zh[3] - z[3])
        for _ in range(60):
            zx = self._prop(i, x) @ z
            g = zx[3] - n_div
            if g >= 0:
                hi = x
            else:
                lo = x
            fx = self.syn.kvco * zx[2] + self.m0[3, 4]
            if fx <= 0:
                raise ModelError("the oscillator's frequency fell to zero")
            xn = x - g / fx
            if not lo <= xn <= hi:
                xn = 0.5 * (lo + hi)
            if abs(xn - x) < 1e-17:
                return max(xn, 0.0)
            x = xn
        raise ModelError("the divider's edge was not found in 60 iterations")


# ---------------------------------------------------------------- figures of a record

def lock_figures(rec: Record, synth: Synth | None = None) -> dict[str, float]:
    """Lock time after the step (s), static phase offset (s, reference leading > 0, the mean over
    the record's last quarter), OUT ripple over the settled period (V, peak to peak) and the
    reference spur it implies (dBc: V3's fundamental a1 modulates the oscillator by KVCO a1, an
    index KVCO a1 / F_REF, each sideband half of it)."""
    syn = synth or Synth()
    if not math.isfinite(rec.t_step):
        raise ModelError("the record holds no step")
    n_to = rec.n_div[-1]
    td = rec.t_div
    if td.size < 8 or rec.t_ref.size < 8:
        raise ModelError("the record is too short")
    tt, fr = rec.frequencies()
    if fr.size == 0:
        raise ModelError("no divider period after the step")
    bad = np.nonzero(np.abs(fr - n_to * syn.f_ref) > LOCK_TOL_HZ)[0]
    if bad.size and bad[-1] == fr.size - 1:
        raise ModelError("not locked at the record's end")
    first_good = int(bad[-1]) + 1 if bad.size else 0
    if fr.size - first_good < LOCK_LEFT * fr.size:
        raise ModelError(f"locked for only {fr.size - first_good} of {fr.size} periods after "
                         f"the step: the record is too short to decide")
    lock = float(tt[first_good - 1] - rec.t_step) if first_good > 0 else 0.0
    # static phase offset over the last quarter: each reference edge against the divider edge
    # nearest it (reference leading > 0)
    q = rec.t_ref[rec.t_ref.size - rec.t_ref.size // 4:]
    j = np.clip(np.searchsorted(td, q), 1, td.size - 1)
    near = np.where(np.abs(td[j] - q) < np.abs(td[j - 1] - q), td[j], td[j - 1])
    err = near - q
    if np.any(np.abs(err) > 0.25 / syn.f_ref):
        raise ModelError("reference and divider edges are a quarter period apart in the last "
                         "quarter: not in lock")
    spo = float(np.mean(err))
    if rec.period_v1.size < 16:
        raise ModelError("the settled period was not sampled")
    _, v_out = rec.out_trace()
    ripple = float(np.max(v_out) - np.min(v_out))
    w = 2 * np.pi * syn.f_ref
    a1 = 2 * abs(np.mean(rec.period_v3 * np.exp(-1j * w * rec.period_t)))
    beta = syn.kvco * a1 / syn.f_ref
    spur = 20 * math.log10(max(beta / 2, 1e-15))
    return {"lock_s": lock, "spo_s": spo, "ripple_v": ripple, "spur_dbc": spur}


if __name__ == "__main__":
    from . import modelbench, spice
    spice.command(modelbench.main, "bohem.model")
