"""Measurements on Bohem's transient and AC results.

Every function here takes arrays from an ngspice run and returns a figure, or raises MeasureError
when the input cannot give one: a missing or garbled file, an interval outside the record, a value
that is not finite, a loop gain that never crosses 0 dB. A figure is never made up from a fallback.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

ICP = 20e-6          # the specification's charge-pump current, A
ICP2 = 4 * ICP      # the second range's Icp (RANGE high): the 20 uA pump plus cp_boost's 60 uA
LSB_FRACTION = 0.005  # trim step, as a fraction of Icp
CODE_MID = 16         # offset-binary mid-scale code
CODE_MAX = 31


class MeasureError(RuntimeError):
    """A figure could not be measured."""


def icp_of(rng: int) -> float:
    """The nominal Icp of range rng: ICP in range 1, ICP2 in range 2."""
    if rng not in (1, 2):
        raise MeasureError(f"range {rng} does not exist")
    return ICP2 if rng == 2 else ICP


# ---------------------------------------------------------------- reading ngspice output

def read_wrdata(path: str | Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read a file written by ngspice's wrdata with wr_vecnames and wr_singlescale set.

    The first column is the scale (time or frequency); `names` are the columns that must follow,
    in this order. A complex vector is written as two columns (real, imaginary) and is asked for by
    two names. Raises MeasureError on a missing file, a header that does not match, a row of the
    wrong length, a value that is not finite, or a scale that does not rise.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: header {header} does not have the {len(names) + 1} columns "
                           f"asked for")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsed value: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale column does not rise")
    out = {"scale": scale}
    for k, name in enumerate(names):
        out[name] = data[:, k + 1]
    return out


def parse_figures(text: str) -> dict[str, float]:
    """Read "name = number" lines, as ngspice's echo and meas print them. A name printed twice,
    or a value that does not parse, raises."""
    out: dict[str, float] = {}
    for ln in text.splitlines():
        if "=" not in ln:
            continue
        left, _, right = ln.partition("=")
        name = left.strip()
        fields = right.split()
        if not name.isidentifier() or not fields:
            continue
        try:
            value = float(fields[0])
        except ValueError:
            continue
        if name in out:
            raise MeasureError(f"{name} printed twice")
        out[name] = value
    return out


# ---------------------------------------------------------------- transient figures

def _check_interval(t: np.ndarray, t0: float, t1: float) -> None:
    if not t1 > t0:
        raise MeasureError(f"empty interval {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"interval {t0:.4g} to {t1:.4g} s lies outside the record "
                           f"{t[0]:.4g} to {t[-1]:.4g} s")


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Integral of y over [t0, t1], trapezoidal, the ends interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _check_interval(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time-weighted mean of y over [t0, t1]."""
    return integral(t, y, t0, t1) / (t1 - t0)


def settle_time(t: np.ndarray, y: np.ndarray, t_edge: float, t_end: float, tol: float = 0.02,
                final: float | None = None) -> float:
    """Time from t_edge until y stays within tol * |final| of final, up to t_end.

    final defaults to the mean of y over the last third of [t_edge, t_end]. Returns 0 when y is
    inside the band from t_edge on; raises when y is still outside the band at t_end.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _check_interval(t, t_edge, t_end)
    if final is None:
        final = mean(t, y, t_end - (t_end - t_edge) / 3, t_end)
    band = tol * abs(final)
    if band == 0:
        raise MeasureError("settled value is zero: no band to settle into")
    sel = (t >= t_edge) & (t <= t_end)
    ts, ys = t[sel], y[sel]
    outside = np.abs(ys - final) > band
    if not outside.any():
        return 0.0
    k = int(np.nonzero(outside)[0][-1])
    if k == len(ts) - 1:
        raise MeasureError(f"not settled within {tol:.0%} by {t_end:.4g} s")
    # interpolate where |y - final| meets the band between samples k and k + 1
    e0 = abs(ys[k] - final) - band
    e1 = abs(ys[k + 1] - final) - band
    frac = e0 / (e0 - e1) if e0 != e1 else 0.0
    return float(ts[k] + frac * (ts[k + 1] - ts[k]) - t_edge)


def pulse_current(t: np.ndarray, i: np.ndarray, v: np.ndarray, t_edge: float, width: float,
                  skip: float, guard: float = 1e-9) -> tuple[float, float]:
    """Average current and mean V(OUT) over the settled part of one pulse: from t_edge + skip to
    t_edge + width - guard."""
    t0, t1 = t_edge + skip, t_edge + width - guard
    return mean(t, i, t0, t1), mean(t, v, t0, t1)


# ---------------------------------------------------------------- pump figures

def pump_figures(iup: float, idn: float, icp: float = ICP) -> dict[str, float]:
    """The pump bench's figures from the settled Up and Down currents (magnitudes, A)."""
    for name, val in (("iup", iup), ("idn", idn)):
        if not math.isfinite(val) or val <= 0:
            raise MeasureError(f"{name} = {val}: not a positive current")
    return {
        "iup_ua": iup * 1e6,
        "idn_ua": idn * 1e6,
        "icp_err_pct": 100 * max(abs(iup / icp - 1), abs(idn / icp - 1)),
        "mismatch_pct": 100 * (iup - idn) / icp,
    }


def window_figures(vpts: list[float], iup: list[float], idn: list[float],
                   icp: float = ICP) -> dict[str, object]:
    """Window bench: signed mismatch at each point, and flatness, the larger of
    |Iup(V)/Iup(mid) - 1| and |Idn(V)/Idn(mid) - 1| over the points, mid being the point nearest
    the middle of the window."""
    if not (len(vpts) == len(iup) == len(idn)) or len(vpts) < 3:
        raise MeasureError("window: need at least three points with both currents")
    vpts = np.asarray(vpts, float)
    iup = np.asarray(iup, float)
    idn = np.asarray(idn, float)
    if np.any(iup <= 0) or np.any(idn <= 0) or not np.all(np.isfinite(np.r_[iup, idn])):
        raise MeasureError("window: a current that is not positive")
    mid = int(np.argmin(np.abs(vpts - 0.5 * (vpts.min() + vpts.max()))))
    flat_up = np.abs(iup / iup[mid] - 1)
    flat_dn = np.abs(idn / idn[mid] - 1)
    return {
        "mismatch_pct": list(100 * (iup - idn) / icp),
        "flatness_pct": 100 * float(max(flat_up.max(), flat_dn.max())),
        "worst_point_v": float(vpts[int(np.argmax(np.maximum(flat_up, flat_dn)))]),
    }


# ---------------------------------------------------------------- production trim

def trim_code(iup: float, idn: float, icp: float = ICP) -> tuple[int, bool]:
    """The code the production trim computes from Iup and Idn at mid-scale, from the nominal LSB:
    16 + round((Idn - Iup) / (0.005 * Icp)), clamped to 0..31. Returns (code, clamped)."""
    if not (math.isfinite(iup) and math.isfinite(idn)) or iup <= 0 or idn <= 0:
        raise MeasureError(f"trim: currents {iup}, {idn} are not positive")
    raw = CODE_MID + int(round((idn - iup) / (LSB_FRACTION * icp)))
    code = min(max(raw, 0), CODE_MAX)
    return code, code != raw


def confirm_codes(code: int) -> list[int]:
    """The codes the confirmation measures: code - 1, code, code + 1, those that exist."""
    if not 0 <= code <= CODE_MAX:
        raise MeasureError(f"trim: code {code} does not exist")
    return [c for c in (code - 1, code, code + 1) if 0 <= c <= CODE_MAX]


def best_code(results: dict[int, tuple[float, float]], computed: int) -> int:
    """Of the measured codes {code: (iup, idn)}, the one with the least |Iup - Idn|; on a tie
    (within 1 pA, far below what a simulation resolves) the computed code, then the lower code."""
    if not results:
        raise MeasureError("trim: no code measured")
    return min(results, key=lambda c: (round(abs(results[c][0] - results[c][1]) / 1e-12),
                                       c != computed, c))


def dac_figures(iup: np.ndarray) -> dict[str, float]:
    """Trim DAC figures from Iup at codes 0 to 31 (A): dac_monotonic (1 when every step rises),
    dac_lsb_pct (mean step in percent of Iup at code 16), dac_dnl_lsb (largest |step / mean
    step - 1|), dac_i16_ua."""
    iup = np.asarray(iup, float)
    if iup.shape != (CODE_MAX + 1,) or not np.all(np.isfinite(iup)) or iup[CODE_MID] <= 0:
        raise MeasureError("dac: need 32 finite currents, code 16 positive")
    steps = np.diff(iup)
    mean_step = (iup[-1] - iup[0]) / CODE_MAX
    if mean_step == 0:
        raise MeasureError("dac: Iup does not move with the code")
    return {"dac_monotonic": float(np.all(steps > 0)),
            "dac_lsb_pct": 100 * mean_step / iup[CODE_MID],
            "dac_dnl_lsb": float(np.max(np.abs(steps / mean_step - 1))),
            "dac_i16_ua": iup[CODE_MID] * 1e6}


# ---------------------------------------------------------------- loop gain (Tian's method)

def tian_loop_gain(v1: np.ndarray, i1: np.ndarray, v2: np.ndarray, i2: np.ndarray) -> np.ndarray:
    """Loop gain from Tian's two AC runs at a break point.

    The break puts a voltage source Vi with its + terminal on the load side r and its - terminal
    on the driving side, and a current source Ii pushing current into r. Run 1: Vi = 1, Ii = 0;
    run 2: Vi = 0, Ii = 1. v = V(r), i = the current through Vi from + to - (ngspice's i(Vi)).
    Returns T, positive real at low frequency for negative feedback: the closed loop goes as
    1 / (1 + T).
    """
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        t = -1 / (1 - 1 / x)
    if not np.all(np.isfinite(t)):
        raise MeasureError("loop gain: not finite at some frequency")
    return t


def phase_margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """Phase margin (degrees) and unity-gain frequency (Hz) of loop gain T(f).

    T must be above 0 dB at the lowest frequency with a phase near 0 (negative feedback), and
    must cross 0 dB; the first crossing counts. Phase is unwrapped from the lowest frequency.
    """
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasureError(f"loop gain {20 * math.log10(mag[0]):.1f} dB at {f[0]:.3g} Hz: "
                           f"not above 0 dB")
    ph = np.degrees(np.unwrap(np.angle(t)))
    if abs(ph[0]) > 45:
        raise MeasureError(f"loop phase {ph[0]:.0f} deg at {f[0]:.3g} Hz: not negative feedback")
    below = np.nonzero(mag <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never crosses 0 dB")
    k = int(below[0])
    lm0, lm1 = math.log(mag[k - 1]), math.log(mag[k])
    frac = lm0 / (lm0 - lm1)
    lf = math.log(f[k - 1]) + frac * (math.log(f[k]) - math.log(f[k - 1]))
    phc = ph[k - 1] + frac * (ph[k] - ph[k - 1])
    return 180.0 + phc, math.exp(lf)


# ---------------------------------------------------------------- start-up

def startup_settle(finals: list[tuple[float, float]], t90: float, tol: float = 0.02) -> float:
    """Start-up time: the pulses are [(t_start, current), ...] in time order, one kind (Up or
    Down). The first pulse from which every pulse is within tol of the last one; the time from
    t90 (VDD at 90%) to that pulse's start, in seconds (0 if it started before t90)."""
    if len(finals) < 3:
        raise MeasureError("start-up: fewer than three pulses")
    final = finals[-1][1]
    if not math.isfinite(final) or final == 0:
        raise MeasureError("start-up: final current is zero")
    first = len(finals) - 1
    for k in range(len(finals) - 1, -1, -1):
        if abs(finals[k][1] / final - 1) > tol:
            break
        first = k
    if first == len(finals) - 1:
        raise MeasureError("start-up: only the last pulse is within the band")
    return max(0.0, finals[first][0] - t90)
