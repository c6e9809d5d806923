"""Figures of Bohem's plain decks, read from the files each deck writes in $SIGNOFF_DIR.

    python3 -m bohem.post pump | charge | power | startup | dac | recovery | pdwake | range |
                          noise | detector | log

signoff runs this after each run of the deck (the bench's `post`); `log` only reads the deck's
ngspice log, for a deck that prints its own figures. Each figure is printed as
"name = number"; a missing or garbled file, or a figure that cannot be measured, exits non-zero.
The timing constants are the decks' own (tests/test_bench.py holds them equal).
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, spice

# charge and power decks
EVENT_T = 200e-9
PERIOD = 100e-9
EVENTS = 4
STAGGER = {"s1": 1e-9, "s5": 5e-9, "r1": -1e-9, "r5": -5e-9}   # + : UP leads
# startup deck
RAMP_T90 = 10e-9 + 0.9 * 1.0e-6
SU_FIRST_UP = 1.2e-6
SU_DN_DELAY = 200e-9
SU_PERIOD = 400e-9
SU_PULSES = 29
# recovery deck
REC_RUNS = ("up_fast", "up_slow", "dn_fast", "dn_slow")
REC_T_RETURN = 5e-6      # OUT leaves the rail side
REC_T_STOP = 10e-6
REC_SKIP = 20e-9         # the peak is read from this long after the return starts: the 10 ns
                         # return's edge drives OUT's own capacitance at 85 V/us (bench.SKIP alike)
REC_FINAL = 0.5e-6       # the settled value: mean over the run's last 0.5 us
REC_EDGE = 0.4           # the window's edge from each rail, V
REC_FINAL_TOL = 0.10     # a settled current this far from Icp is no recovery to measure
# power-down transient deck
PD_EDGE = 1e-6           # PD changes here in every run
PD_RUNS = {"pd_rise": 5e-6, "pd_fall": 15e-6, "wake_up": 15e-6, "wake_dn": 15e-6}  # run: stop
PD_FINAL = 1e-6          # the settled current: mean over the run's last 1 us
PD_WAKE_TOL = 0.01       # wake-up: within 1% of the settled current
# range deck
RG_EDGE = 1e-6           # RANGE changes here in every run
RG_STOP = 4e-6
RG_RUNS = ("settle_up", "settle_dn", "kick_fall", "kick_rise")
RG_FINAL = 0.5e-6        # the settled current: mean over the run's last 0.5 us
RG_TOL = 0.01            # range_settle: within 1% of the settled current
REC_PARK = 0.23          # up_park: OUT parked this far below VDD after the move
REC_PARK_SKIP = 1e-6     # up_park: read from this long after the move starts
REC_PARK_TOL = 5e-3      # up_park: OUT must sit this close to its park level while read
# detector deck: the legs of OUT's ramp (s), and the reach of the window bench's edge pulses
DET_LEGS = {"up_in": (1e-6, 6e-6), "up_out": (6e-6, 11e-6), "dn_in": (12e-6, 17e-6),
            "dn_out": (17e-6, 22e-6)}
DET_REACH = 0.4 - 0.033  # V from a rail: where the window bench's edge pulses start at most
# noise deck: the densities printed, and the architecture's in-band phase-noise estimate
NOISE_AT = {"noise_10k_pa": 1e4, "noise_100k_pa": 1e5, "noise_1m_pa": 1e6}
PN_AT = 1e5              # the white-noise form takes the density here
PN_N = 402               # divider
PN_D = 1e-3              # reset overlap duty: 1 ns at 1 MHz


def _folder() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(d)


def _vdd() -> float:
    v = os.environ.get("SIGNOFF_VDD")
    if not v:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(v)


def check_log(folder: Path) -> None:
    """The deck's own ngspice log (run.log, which signoff writes in the run folder) must exist and
    show no operating point found only by ngspice's transient fallback."""
    path = folder / "run.log"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file (the deck's ngspice log)")
    fallback = spice.op_fallback(path.read_text(errors="replace"))
    if fallback:
        raise measure.MeasureError(f"{path}: the operating point needed ngspice's transient "
                                   f"fallback ('{fallback}')")


def pump_trace(folder: Path, kind: str) -> dict[str, np.ndarray]:
    """One run of the pump deck (kind 'up' or 'dn'): time, i (the current into the loop filter,
    positive on an UP pulse), V(OUT) and V(X)."""
    return measure.read_wrdata(folder / f"pump_{kind}.dat", ["i", "v", "x"])


def pump(folder: Path) -> dict[str, float]:
    res = {}
    xpeak = 0.0
    for kind in ("up", "dn"):
        d = pump_trace(folder, kind)
        t, i, v = d["scale"], d["i"], d["v"]
        sign = 1 if kind == "up" else -1
        iavg, vavg = measure.pulse_current(t, sign * i, v, bench.T_EDGE, bench.WIDTH, bench.SKIP,
                                           bench.GUARD)
        if iavg <= 0:
            raise measure.MeasureError(f"pump: {kind} current {iavg:.3g} A flows the wrong way")
        settle = measure.settle_time(t, sign * i, bench.T_EDGE,
                                     bench.T_EDGE + bench.WIDTH - bench.GUARD, 0.02, final=iavg)
        xpeak = max(xpeak, bench.x_peak(t, d["x"], v))
        res[kind] = (iavg, vavg, settle)
    out = measure.pump_figures(res["up"][0], res["dn"][0])
    out["settle_up_ns"] = res["up"][2] * 1e9
    out["settle_dn_ns"] = res["dn"][2] * 1e9
    out["vout_up_v"] = res["up"][1]
    out["vout_dn_v"] = res["dn"][1]
    out["x_peak_mv"] = xpeak * 1e3
    return out


def net_charge(folder: Path, run: str) -> tuple[float, float]:
    """Net charge per event (C) over the whole periods, and the peak |X - OUT| (V)."""
    d = measure.read_wrdata(folder / f"charge_{run}.dat", ["i", "v", "x"])
    t0 = EVENT_T - PERIOD / 2
    q = measure.integral(d["scale"], d["i"], t0, t0 + EVENTS * PERIOD) / EVENTS
    sel = (d["scale"] >= t0) & (d["scale"] <= t0 + EVENTS * PERIOD)
    return q, float(np.max(np.abs(d["x"][sel] - d["v"][sel])))


def charge(folder: Path) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {"net_fc": [], "stagger_excess_fc": [], "x_peak_mv": []}
    for run in ("c0", "c1", "c2"):
        q, xp = net_charge(folder, run)
        out["net_fc"].append(q * 1e15)
        out["x_peak_mv"].append(xp * 1e3)
    for run, dt in STAGGER.items():
        q, xp = net_charge(folder, run)
        out["stagger_excess_fc"].append((q - measure.ICP * dt) * 1e15)
        out["x_peak_mv"].append(xp * 1e3)
    return out


def power_of(folder: Path, name: str) -> float:
    """VDD power (W) over the period around the event, from one run of the power deck."""
    d = measure.read_wrdata(folder / name, ["i", "v"])
    t0, t1 = EVENT_T - PERIOD / 2, EVENT_T + PERIOD / 2
    p = -measure.mean(d["scale"], d["i"] * d["v"], t0, t1)
    if p <= 0:
        raise measure.MeasureError(f"power: {p:.3g} W drawn from VDD ({name})")
    return p


def power(folder: Path) -> dict[str, float]:
    """supply_uw in range 1 (power.dat) and supply_r2_uw in range 2 (power_r2.dat)."""
    return {"supply_uw": power_of(folder, "power.dat") * 1e6,
            "supply_r2_uw": power_of(folder, "power_r2.dat") * 1e6}


def startup(folder: Path, vdd: float) -> dict[str, float]:
    d = measure.read_wrdata(folder / "startup.dat", ["i", "v"])
    t, i, v = d["scale"], d["i"], d["v"]
    ups, dns = [], []
    for k in range(SU_PULSES):
        tu = SU_FIRST_UP + k * SU_PERIOD
        td = tu + SU_DN_DELAY
        iu, vu = measure.pulse_current(t, i, v, tu, bench.WIDTH, bench.SKIP, bench.GUARD)
        idd, vd = measure.pulse_current(t, -i, v, td, bench.WIDTH, bench.SKIP, bench.GUARD)
        ups.append((tu, iu, vu))
        dns.append((td, idd, vd))
    for name, seq in (("Up", ups), ("Down", dns)):
        if not 0.4 <= seq[-1][2] <= vdd - 0.4:
            raise measure.MeasureError(f"start-up: OUT at {seq[-1][2]:.3f} V on the last {name} "
                                       f"pulse, outside the window")
    settle = max(measure.startup_settle([(p[0], p[1]) for p in ups], RAMP_T90),
                 measure.startup_settle([(p[0], p[1]) for p in dns], RAMP_T90))
    err = 100 * max(abs(ups[-1][1] / measure.ICP - 1), abs(dns[-1][1] / measure.ICP - 1))
    return {"settle_us": settle * 1e6, "final_err_pct": err}


def recovery_run(t: np.ndarray, i: np.ndarray, v: np.ndarray, kind: str,
                 vdd: float) -> tuple[float, float, float]:
    """One run of the recovery deck: the source's current i (positive into the source's + side, so
    the Up mirror's current reads positive) and V(OUT) against t. Returns the peak output current
    after the return as a ratio to Icp, the time (s) from OUT crossing back into the window to the
    moment from which the current stays within 2% of its settled value (0 if it never leaves the
    band), and the settled current (A), the mean over the run's last REC_FINAL. The peak is read
    from REC_SKIP after the return starts, past the fast return's edge."""
    if kind not in ("up", "dn"):
        raise measure.MeasureError(f"recovery: run kind {kind!r}")
    t = np.asarray(t, float)
    if t[0] > 0 or t[-1] < REC_T_STOP * (1 - 1e-6):
        raise measure.MeasureError(f"recovery {kind}: the record {t[0]:.4g} to {t[-1]:.4g} s does "
                                   f"not span the run")
    sign = 1 if kind == "up" else -1
    iout = sign * np.asarray(i, float)
    v = np.asarray(v, float)
    final = measure.mean(t, iout, t[-1] - REC_FINAL, t[-1])
    if abs(final / measure.ICP - 1) > REC_FINAL_TOL:
        raise measure.MeasureError(f"recovery {kind}: settled current {final * 1e6:.3g} uA is not "
                                   f"within {REC_FINAL_TOL:.0%} of Icp")
    # OUT back inside the window: the first crossing of the edge after the return starts, going
    # down (Up, from VDD - 0.05 V) or up (Down, from 0.05 V)
    edge = vdd - REC_EDGE if kind == "up" else REC_EDGE
    after = t >= REC_T_RETURN
    ta, va = t[after], sign * (edge - v[after])      # positive once inside the window
    if va.size < 2 or va[0] >= 0:
        raise measure.MeasureError(f"recovery {kind}: OUT is not outside the window when the "
                                   f"return starts")
    inside = np.nonzero(va > 0)[0]
    if inside.size == 0:
        raise measure.MeasureError(f"recovery {kind}: OUT never comes back inside the window")
    k = int(inside[0])
    t_in = float(ta[k - 1] + va[k - 1] / (va[k - 1] - va[k]) * (ta[k] - ta[k - 1]))
    peak = float(np.max(iout[t >= REC_T_RETURN + REC_SKIP]))
    settle = measure.settle_time(t, iout, t_in, t[-1], 0.02, final=final)
    return peak / measure.ICP, settle, final


def recovery_park(t: np.ndarray, i: np.ndarray, v: np.ndarray, wu: np.ndarray,
                  vdd: float) -> tuple[int, float]:
    """The up_park run of the recovery deck: the source's current i (the Up mirror's, positive),
    V(OUT) and the Up detector's output wu against t. From REC_PARK_SKIP after the move to the end
    of the run: the number of times wu changes state (its level against VDD/2), and the
    peak-to-peak of the current against its mean, in percent. Raises unless OUT sits within
    REC_PARK_TOL of VDD - REC_PARK over that interval and the current there is positive."""
    t = np.asarray(t, float)
    if t[0] > 0 or t[-1] < REC_T_STOP * (1 - 1e-6):
        raise measure.MeasureError(f"recovery up_park: the record {t[0]:.4g} to {t[-1]:.4g} s "
                                   f"does not span the run")
    sel = t >= REC_T_RETURN + REC_PARK_SKIP
    if np.count_nonzero(sel) < 2:
        raise measure.MeasureError("recovery up_park: no samples after the move")
    v = np.asarray(v, float)[sel]
    level = vdd - REC_PARK
    if np.max(np.abs(v - level)) > REC_PARK_TOL:
        raise measure.MeasureError(f"recovery up_park: OUT between {v.min():.4f} and "
                                   f"{v.max():.4f} V, not parked at {level:.4f} V")
    high = np.asarray(wu, float)[sel] > vdd / 2
    toggles = int(np.count_nonzero(high[1:] != high[:-1]))
    iout = np.asarray(i, float)[sel]
    mean = measure.mean(t[sel], iout, t[sel][0], t[sel][-1])
    if mean <= 0:
        raise measure.MeasureError(f"recovery up_park: mean current {mean * 1e6:.3g} uA")
    return toggles, float(100 * (iout.max() - iout.min()) / mean)


def detector_levels(t: np.ndarray, v: np.ndarray, wu: np.ndarray, wd: np.ndarray,
                    vdd: float) -> dict[str, float]:
    """The detector deck's levels against t: on each leg of DET_LEGS, V(OUT) where the detector's
    output changes state (its first change on that leg), as a distance from the detector's rail
    (VDD for the Up detector, VSS for the Down); det_clear_mv, DET_REACH less the largest of those
    distances, in mV; and on each side the number of changes beyond the one a leg expects. Raises
    when a leg has no change of state, or when a change goes the wrong way (wu or wd falling while
    OUT goes toward its rail)."""
    t = np.asarray(t, float)
    if t[0] > 0 or t[-1] < DET_LEGS["dn_out"][1] * (1 - 1e-6):
        raise measure.MeasureError(f"detector: the record {t[0]:.4g} to {t[-1]:.4g} s does not "
                                   f"span the run")
    v = np.asarray(v, float)
    out: dict[str, float] = {}
    extra = {"up": 0, "dn": 0}
    for leg, (t0, t1) in DET_LEGS.items():
        side = leg[:2]
        w = np.asarray(wu if side == "up" else wd, float)
        sel = (t >= t0) & (t <= t1)
        high = w[sel] > vdd / 2
        k = np.nonzero(high[1:] != high[:-1])[0]
        if k.size == 0:
            raise measure.MeasureError(f"detector {leg}: the detector never changes state")
        entering = leg.endswith("_in")
        if bool(high[k[0] + 1]) != entering:
            raise measure.MeasureError(f"detector {leg}: the first change goes the wrong way")
        vk = float(v[sel][k[0] + 1])
        out[f"det_{leg}_v"] = vdd - vk if side == "up" else vk
        extra[side] += int(k.size) - 1
    out["det_clear_mv"] = 1e3 * (DET_REACH - max(out[f"det_{leg}_v"] for leg in DET_LEGS))
    out["det_up_changes"] = float(extra["up"])
    out["det_dn_changes"] = float(extra["dn"])
    return out


def detector(folder: Path, vdd: float) -> dict[str, float]:
    """The detector deck's figures from detector.dat (time, V(OUT), wu, wd)."""
    d = measure.read_wrdata(folder / "detector.dat", ["v", "wu", "wd"])
    return detector_levels(d["scale"], d["v"], d["wu"], d["wd"], vdd)


def recovery_trace(folder: Path, run: str) -> dict[str, np.ndarray]:
    """One run of the recovery deck (one of REC_RUNS): time, i (the holding source's current,
    positive when the Up mirror sources) and V(OUT)."""
    return measure.read_wrdata(folder / f"recovery_{run}.dat", ["i", "v"])


def recovery(folder: Path, vdd: float) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {"peak_ratio": [], "settle_us": [], "final_ua": []}
    for run in REC_RUNS:
        d = recovery_trace(folder, run)
        peak, settle, final = recovery_run(d["scale"], d["i"], d["v"], run[:2], vdd)
        out["peak_ratio"].append(peak)
        out["settle_us"].append(settle * 1e6)
        out["final_ua"].append(final * 1e6)
    d = measure.read_wrdata(folder / "recovery_up_park.dat", ["i", "v", "wu"])
    toggles, pp = recovery_park(d["scale"], d["i"], d["v"], d["wu"], vdd)
    out["park_toggles"] = [float(toggles)]
    out["park_pp_pct"] = [pp]
    return out


def noise_density(f: np.ndarray, i_n: np.ndarray, at: float) -> float:
    """The current noise density (A/rtHz) at frequency `at`, interpolated in log-log between the
    two points of the sweep around it; `at` outside the sweep raises."""
    f = np.asarray(f, float)
    i_n = np.asarray(i_n, float)
    if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("noise: the frequencies are not a rising positive sweep")
    if np.any(i_n <= 0):
        raise measure.MeasureError("noise: a density that is not positive")
    if not f[0] <= at <= f[-1]:
        raise measure.MeasureError(f"noise: {at:g} Hz is outside the sweep {f[0]:g} to "
                                   f"{f[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(f), np.log(i_n))))


def phase_noise(i_n: float, n: int = PN_N, d: float = PN_D, icp: float = measure.ICP) -> float:
    """S_phi (rad^2/Hz) of the white-noise form, (2 pi)^2 N^2 i_n^2 d / Icp^2."""
    return (2 * np.pi) ** 2 * n ** 2 * i_n ** 2 * d / icp ** 2


def noise(folder: Path) -> dict[str, float]:
    """The noise deck's figures from noise.dat (frequency, onoise_spectrum in A/rtHz): the density
    at 10 kHz, 100 kHz and 1 MHz in pA/rtHz, and the phase noise of the white-noise form from the
    density at 100 kHz, as S_phi (dB rad^2/Hz) and L = S_phi / 2 (dBc/Hz)."""
    d = measure.read_wrdata(folder / "noise.dat", ["i_n"])
    out = {name: noise_density(d["scale"], d["i_n"], f) * 1e12 for name, f in NOISE_AT.items()}
    s_phi = phase_noise(noise_density(d["scale"], d["i_n"], PN_AT))
    out["pn_sphi_db"] = float(10 * np.log10(s_phi))
    out["pn_l_dbc"] = float(10 * np.log10(s_phi / 2))
    return out


def pd_trace(folder: Path, run: str) -> dict[str, np.ndarray]:
    """One run of the power-down transient deck: time and i, the current the pump puts into OUT
    (OUT held at VDD/2 by the bench source)."""
    d = measure.read_wrdata(folder / f"pdwake_{run}.dat", ["i"])
    t = d["scale"]
    if t[0] > 0 or t[-1] < PD_RUNS[run] * (1 - 1e-6):
        raise measure.MeasureError(f"pdwake {run}: the record {t[0]:.4g} to {t[-1]:.4g} s does "
                                   f"not cover 0 to {PD_RUNS[run]:.4g} s")
    return d


def pd_kick(t: np.ndarray, i: np.ndarray) -> float:
    """Charge (C, signed) put into OUT from the PD edge to the end of the record."""
    return measure.integral(t, i, PD_EDGE, t[-1])


def settle_to_icp(t: np.ndarray, i: np.ndarray, sign: int, edge: float, final_span: float,
                  tol: float, what: str) -> tuple[float, float]:
    """(time from `edge` until the current, taken with `sign` (+1 Iup, -1 Idn), stays within `tol`
    of its settled value, the mean over the record's last `final_span`; that settled value). A
    settled current that is not near Icp (a pump that did not wake, the wrong side, range 2 still
    on) fails, naming `what`."""
    iout = sign * np.asarray(i, float)
    final = measure.mean(t, iout, t[-1] - final_span, t[-1])
    if abs(final / measure.ICP - 1) > REC_FINAL_TOL:
        raise measure.MeasureError(f"{what}: settled current {final * 1e6:.3g} uA is not near Icp")
    return measure.settle_time(t, iout, edge, t[-1], tol, final=final), final


def pd_wake(t: np.ndarray, i: np.ndarray, sign: int) -> tuple[float, float]:
    """Wake-up after PD falls: (time until the current stays within 1% of its settled value,
    settled current)."""
    return settle_to_icp(t, i, sign, PD_EDGE, PD_FINAL, PD_WAKE_TOL, "pdwake, after PD falls")


def pdwake(folder: Path) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {"pd_kick_fc": [], "pd_wake_us": []}
    for run in ("pd_rise", "pd_fall"):
        d = pd_trace(folder, run)
        out["pd_kick_fc"].append(abs(pd_kick(d["scale"], d["i"])) * 1e15)
    for run, sign in (("wake_up", 1), ("wake_dn", -1)):
        d = pd_trace(folder, run)
        out["pd_wake_us"].append(pd_wake(d["scale"], d["i"], sign)[0] * 1e6)
    return out


def range_trace(folder: Path, run: str) -> dict[str, np.ndarray]:
    """One run of the range deck: time and i, the current the pump puts into OUT (held at
    VDD/2)."""
    d = measure.read_wrdata(folder / f"range_{run}.dat", ["i"])
    if d["scale"][0] > 0 or d["scale"][-1] < RG_STOP * (1 - 1e-6):
        raise measure.MeasureError(f"range {run}: the record does not cover 0 to {RG_STOP:.3g} s")
    return d


def range_settle(t: np.ndarray, i: np.ndarray, sign: int) -> float:
    """Time from RANGE falling until the current stays within 1% of its settled value, which must
    be the range-1 current (near Icp, not Icp2)."""
    return settle_to_icp(t, i, sign, RG_EDGE, RG_FINAL, RG_TOL, "range, after RANGE falls")[0]


def range_figures(folder: Path) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {"range_settle_us": [], "range_kick_fc": []}
    for run, sign in (("settle_up", 1), ("settle_dn", -1)):
        d = range_trace(folder, run)
        out["range_settle_us"].append(range_settle(d["scale"], d["i"], sign) * 1e6)
    for run in ("kick_fall", "kick_rise"):
        d = range_trace(folder, run)
        out["range_kick_fc"].append(abs(measure.integral(d["scale"], d["i"], RG_EDGE,
                                                         d["scale"][-1])) * 1e15)
    return out


def dac_currents(folder: Path) -> np.ndarray:
    """Iup (A) at codes 0 to 31 from the DAC bench's dac.txt: a header 'code iup', then one line a
    code, 'code current'. The current is i(Vhold), which the Up mirror's output current enters at
    its + side, so Iup reads positive as printed."""
    path = folder / "dac.txt"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["code", "iup"]:
        raise measure.MeasureError(f"{path}: header is not 'code iup'")
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    try:
        codes = [int(float(r[0])) for r in rows]
        iup = np.array([float(r[1]) for r in rows])
    except (ValueError, IndexError) as exc:
        raise measure.MeasureError(f"{path}: unparsed row: {exc}") from None
    if codes != list(range(measure.CODE_MAX + 1)) or not np.all(np.isfinite(iup)):
        raise measure.MeasureError(f"{path}: codes {codes} are not 0 to 31 once each")
    return iup


def dac(folder: Path) -> dict[str, float]:
    """The DAC bench's figures from dac.txt."""
    return measure.dac_figures(dac_currents(folder))


def _noise_figures(folder: Path) -> dict[str, float]:
    figs = noise(folder)
    print(f"phase noise: white-noise form, (2 pi)^2 N^2 i_n^2 d / Icp^2 with i_n at "
          f"{PN_AT / 1e3:g} kHz, N {PN_N}, d {PN_D:g}, Icp {measure.ICP * 1e6:g} uA; L is "
          f"S_phi / 2 (flicker gated at d, which folds as d^2 near DC, is not counted)")
    return figs


# each deck's post: its figures from its run folder ('log' only checks the deck's own log)
POSTS = {
    "pump": pump,
    "charge": charge,
    "power": power,
    "startup": lambda folder: startup(folder, _vdd()),
    "dac": dac,
    "recovery": lambda folder: recovery(folder, _vdd()),
    "pdwake": pdwake,
    "range": range_figures,
    "detector": lambda folder: detector(folder, _vdd()),
    "noise": _noise_figures,
    "log": lambda folder: {},
}


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in POSTS:
        print("usage: python3 -m bohem.post " + "|".join(POSTS), file=sys.stderr)
        return 2
    folder = _folder()
    check_log(folder)
    figs = POSTS[argv[0]](folder)
    for name, val in figs.items():
        for x in (val if isinstance(val, list) else [val]):
            print(f"{name} = {x:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except measure.MeasureError as exc:
        print(f"bohem.post: {exc}", file=sys.stderr)
        sys.exit(1)
