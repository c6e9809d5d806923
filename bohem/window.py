"""Window bench of Bohem: python3 -m bohem.window, run by signoff at each corner.

First the production trim (bohem.trim) at 27 C and 1.8 V of this corner's process chooses the code;
then, at the corner's own supply and temperature with that code held, an UP pulse and a DN pulse at
each of 9 points from 0.4 V to VDD - 0.4 V, each averaging interval centred on its point (the UP
pulse starts bench.interval_shift() below it, the DN pulse as far above). Prints:
  mismatch_pct        signed (Iup - Idn) / 20 uA at each point, one line a point
  flatness_pct        the larger of |Iup(V)/Iup(mid) - 1| and |Idn(V)/Idn(mid) - 1|
  window_code         the code the trim chose
and, as lines that are not figures, each point's currents with its intervals' mean V(OUT). Each
pulse runs as its own ngspice process in its own folder (bohem.bench.run_pulses), BOHEM_WORKERS of
them side by side. With the argument 2 (python3 -m bohem.window 2) the pulses run in range 2
(RANGE high) with the range-1 code held, mismatch_pct is in percent of Icp2 = 80 uA, and it also
prints icp_err_pct (Iup and Idn at the middle point against 80 uA) and x_peak_mv (peak |X - OUT|
over every pulse: the idle side's 80 uA steps into X).
"""
from __future__ import annotations

import sys

import numpy as np

from . import bench, measure, spice, trim

POINTS = 9


def points(vdd: float) -> list[float]:
    return [float(v) for v in np.linspace(0.4, vdd - 0.4, POINTS)]


def main(argv: list[str] | None = None) -> int:
    rng = spice.range_arg(sys.argv[1:] if argv is None else argv)
    corner = spice.Corner.from_env()
    chosen = trim.production_trim(corner, 1.8, True, "wtrim")
    code = chosen["code"]
    runs: list[bench.PulseRun] = []
    vpts = points(corner.vdd)
    for k, v in enumerate(vpts):
        runs += bench.runs_for_point(v, code, f"w{k}", rng)
    res = bench.run_pulses(corner, runs, "bohem window")
    iup, idn, xpk = [], [], []
    for k, v in enumerate(vpts):
        iu, vu, xu = res[runs[2 * k].name]
        idd, vd, xd = res[runs[2 * k + 1].name]
        iup.append(iu)
        idn.append(idd)
        xpk += [xu, xd]
        print(f"# point {v:.3f} V: Iup {iu * 1e6:.4f} uA at mean V(OUT) {vu:.4f} V, "
              f"Idn {idd * 1e6:.4f} uA at mean V(OUT) {vd:.4f} V")
    fig = measure.window_figures(vpts, iup, idn, measure.icp_of(rng))
    for m in fig["mismatch_pct"]:
        print(f"mismatch_pct = {m:.5f}")
    print(f"flatness_pct = {fig['flatness_pct']:.5f}")
    print(f"window_code = {code}")
    if rng == 2:
        mid = len(vpts) // 2
        icp = measure.pump_figures(iup[mid], idn[mid], measure.ICP2)
        print(f"icp_err_pct = {icp['icp_err_pct']:.5f}")
        print(f"x_peak_mv = {1e3 * max(xpk):.4f}")
    return 0


if __name__ == "__main__":
    spice.command(main, "bohem.window")
