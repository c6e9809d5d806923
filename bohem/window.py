"""Window bench of Bohem: python3 -m bohem.window, run by signoff at each corner.

First the production trim (bohem.trim) at 27 C and 1.8 V of this corner's process chooses the code;
then, at the corner's own supply and temperature with that code held, an UP pulse and a DN pulse at
each of 9 points from 0.4 V to VDD - 0.4 V, each averaging interval centred on its point (the UP
pulse starts bench.interval_shift() below it, the DN pulse as far above). Prints:
  mismatch_pct        signed (Iup - Idn) / 20 uA at each point, one line a point
  flatness_pct        the larger of |Iup(V)/Iup(mid) - 1| and |Idn(V)/Idn(mid) - 1|
  window_code         the code the trim chose
and, as lines that are not figures, where each pulse's settled part lies (its time after the edge)
and each point's currents with its intervals' mean V(OUT). Each pulse runs as its own ngspice
process in its own folder (bohem.bench.run_pulses), side by side as bohem.spice.cores allows
(BOHEM_WORKERS at once, or the run's own core and the machine's idle ones).

With the argument 2 (python3 -m bohem.window 2) the pulses run in range 2 (RANGE high) with the
range-1 code held, mismatch_pct is in percent of Icp2 = 80 uA, and it also prints icp_err_pct (Iup
and Idn at the middle point against 80 uA) and x_peak_mv. The current rows take pulses of range 1's
charge (bench.WIDTH_R2, a quarter of range 1's width at four times the current), so that OUT moves
no further than in range 1. x_peak_mv is the peak |X - OUT| over four pulses of the full 50 ns at
80 uA (x_peak_runs), the idle side's 80 uA stepping into X, each starting where OUT stays inside the
window: fast lock is when the phase detector's pulses are long, and X's lag grows through a pulse.
The current rows' short pulses do not count toward it: the edge points' pulses start outside the
window, to centre their settled part on the point.
"""
from __future__ import annotations

import sys

import numpy as np

from . import bench, measure, spice, trim

POINTS = 9


EDGE_V = 0.4        # the window's edges lie this far from the rails


def points(vdd: float) -> list[float]:
    return [float(v) for v in np.linspace(EDGE_V, vdd - EDGE_V, POINTS)]


def x_peak_runs(vdd: float, code: int) -> list[bench.PulseRun]:
    """Range 2's long pulses for x_peak_mv: 50 ns at 80 uA, UP starting at the window's lower
    edge and at its middle, DN at its upper edge and at its middle. OUT moves ~0.19 V in such a
    pulse, so each stays inside the window, UP rising through the lower half and DN falling through
    the upper half. X's lag is largest at the end of a pulse; these four cover the window's two
    ends, where one of the follower's input pairs runs out of headroom and the idle mirror on X is
    nearest its compliance (UP from the lower edge: the Down mirror with X below OUT), and the
    middle, from which a pulse reaches the farthest into the window that its side's pulses can
    (the output device that carries the idle 80 uA then has the least headroom)."""
    lo, mid, hi = EDGE_V, vdd / 2, vdd - EDGE_V
    return [bench.PulseRun("x_up_lo", "up", lo, code, 2),
            bench.PulseRun("x_up_mid", "up", mid, code, 2),
            bench.PulseRun("x_dn_hi", "dn", hi, code, 2),
            bench.PulseRun("x_dn_mid", "dn", mid, code, 2)]


def check_inside(name: str, span: tuple[float, float], vdd: float, tol: float = 0.01) -> None:
    """An X run's OUT must stay inside the window (to within tol): else it reads X outside the
    row's conditions."""
    lo, hi = span
    if lo < EDGE_V - tol or hi > vdd - EDGE_V + tol:
        raise measure.MeasureError(f"{name}: OUT runs from {lo:.3f} to {hi:.3f} V, outside the "
                                   f"window {EDGE_V} to {vdd - EDGE_V:.2f} V")


def main(argv: list[str] | None = None) -> int:
    rng = spice.range_arg(sys.argv[1:] if argv is None else argv)
    corner = spice.Corner.from_env()
    chosen = trim.production_trim(corner, 1.8, True, "wtrim")
    code = chosen["code"]
    runs: list[bench.PulseRun] = []
    vpts = points(corner.vdd)
    for k, v in enumerate(vpts):
        runs += bench.runs_for_point(v, code, f"w{k}", rng)
    xruns = x_peak_runs(corner.vdd, code) if rng == 2 else []
    res = bench.run_pulses(corner, runs + xruns, "bohem window")
    w = runs[0]
    print(f"# settled part: {w.skip * 1e9:.3g} to {(w.width - bench.GUARD) * 1e9:.3g} ns after the "
          f"edge of each current row's {w.width * 1e9:.3g} ns pulse")
    iup, idn = [], []
    for k, v in enumerate(vpts):
        iu, vu, _ = res[runs[2 * k].name]
        idd, vd, _ = res[runs[2 * k + 1].name]
        iup.append(iu)
        idn.append(idd)
        su = bench.spans(corner.folder / runs[2 * k].name, runs[2 * k])["settled"]
        sd = bench.spans(corner.folder / runs[2 * k + 1].name, runs[2 * k + 1])["settled"]
        print(f"# point {v:.3f} V: Iup {iu * 1e6:.4f} uA at mean V(OUT) {vu:.4f} V "
              f"(settled part {su[0]:.4f} to {su[1]:.4f} V), Idn {idd * 1e6:.4f} uA at mean "
              f"V(OUT) {vd:.4f} V (settled part {sd[0]:.4f} to {sd[1]:.4f} V)")
    fig = measure.window_figures(vpts, iup, idn, measure.icp_of(rng))
    for m in fig["mismatch_pct"]:
        print(f"mismatch_pct = {m:.5f}")
    print(f"flatness_pct = {fig['flatness_pct']:.5f}")
    print(f"window_code = {code}")
    if rng == 2:
        mid = len(vpts) // 2
        icp = measure.pump_figures(iup[mid], idn[mid], measure.ICP2)
        xpk = []
        for r in xruns:
            span = bench.spans(corner.folder / r.name, r)["pulse"]
            check_inside(r.name, span, corner.vdd)
            xpk.append(res[r.name][2])
            print(f"# X run {r.name}: {r.width * 1e9:.3g} ns, OUT {span[0]:.4f} to {span[1]:.4f} V, "
                  f"peak |X - OUT| {1e3 * res[r.name][2]:.2f} mV")
        print(f"icp_err_pct = {icp['icp_err_pct']:.5f}")
        print(f"x_peak_mv = {1e3 * max(xpk):.4f}")
    return 0


if __name__ == "__main__":
    spice.command(main, "bohem.window")
