"""Production trim of Bohem (architecture, Budgets, Trim).

Measure Iup and Idn at mid-rail at code 16; set code = 16 + round((Idn - Iup) / (0.005 * 20 uA)),
clamped to 0..31; measure the codes among code - 1, code, code + 1 that exist and keep the one with
the least |Iup - Idn|. A clamped sample is reported (trim_clamped = 1), never dropped.

As a command bench (python3 -m bohem.trim) it runs the procedure on this run's sample at the
corner's own supply and temperature and prints, as percent of 20 uA, signed (Iup - Idn):
  untrimmed_pct      at code 16, mid-rail
  trimmed_pct        at the chosen code, mid-rail
  code               the chosen code
  trimmed_lo_pct     at the chosen code, OUT = 0.4 V    (project figure)
  trimmed_hi_pct     at the chosen code, OUT = VDD - 0.4 V (project figure)
  trim_clamped       1 if the computed code was clamped to 0 or 31
The three stages (code 16; the confirmation; the edges at the chosen code) run each pulse as its
own ngspice process on the same netlist and header, so the same mismatch draw; the confirmation
measures code 16 again, and the command fails unless the two agree within 1e-4 of Icp.
"""
from __future__ import annotations

from . import bench, measure, spice

AGREE = 1e-4 * measure.ICP


def _agree(a: tuple[float, float], b: tuple[float, float], code: int) -> None:
    """Two sessions measured the same code: they must hold the same sample."""
    if abs(a[0] - b[0]) > AGREE or abs(a[1] - b[1]) > AGREE:
        raise measure.MeasureError(
            f"trim: code {code} measured {a[0]:.6g}/{a[1]:.6g} A, then {b[0]:.6g}/{b[1]:.6g} A: "
            f"the sessions do not hold the same sample")


def measure_codes(corner: spice.Corner, codes: list[int], vmid: float, tag: str,
                  at_trim_conditions: bool, extra_points: list[float] | None = None,
                  extra_code: int | None = None):
    """Iup and Idn at mid-rail for each code (and, for extra_code, at extra_points), each pulse
    its own ngspice process (bohem.bench.run_pulses). Returns ({code: (iup, idn)},
    {point: (iup, idn)})."""
    runs: list[bench.PulseRun] = []
    for c in codes:
        runs += bench.runs_for_point(vmid, c, f"{tag}_c{c}")
    if extra_points and extra_code is None:
        raise ValueError("points to measure at no code")
    for k, v in enumerate(extra_points or []):
        runs += bench.runs_for_point(v, extra_code, f"{tag}_p{k}")
    res = bench.run_pulses(corner, runs, f"bohem trim {tag}", at_trim_conditions)
    by_code = {c: (res[f"{tag}_c{c}_up"][0], res[f"{tag}_c{c}_dn"][0]) for c in codes}
    by_point = {v: (res[f"{tag}_p{k}_up"][0], res[f"{tag}_p{k}_dn"][0])
                for k, v in enumerate(extra_points or [])}
    return by_code, by_point


def production_trim(corner: spice.Corner, vdd: float, at_trim_conditions: bool, tag: str,
                    edges: list[float] | None = None) -> dict[str, object]:
    """The procedure on this run's sample. vdd is the supply the trim runs at (mid-rail is
    vdd/2). Returns the figures and the currents."""
    vmid = vdd / 2
    first, _ = measure_codes(corner, [measure.CODE_MID], vmid, f"{tag}a", at_trim_conditions)
    iup16, idn16 = first[measure.CODE_MID]
    code, clamped = measure.trim_code(iup16, idn16)
    codes = measure.confirm_codes(code)
    # code 16 first (the agreement check), the confirmation codes after it
    order = [measure.CODE_MID] + [c for c in codes if c != measure.CODE_MID]
    second, _ = measure_codes(corner, order, vmid, f"{tag}b", at_trim_conditions)
    _agree(first[measure.CODE_MID], second[measure.CODE_MID], measure.CODE_MID)
    confirm = {c: second[c] for c in codes}
    best = measure.best_code(confirm, code)
    out = {"code": best, "computed": code, "clamped": clamped, "i16": (iup16, idn16),
           "ibest": confirm[best]}
    if edges:
        _, pts = measure_codes(corner, [], vmid, f"{tag}c", at_trim_conditions, edges, best)
        out["edges"] = pts
    return out


def main() -> int:
    corner = spice.Corner.from_env()
    vdd = corner.vdd
    res = production_trim(corner, vdd, False, "trim", edges=[0.4, vdd - 0.4])
    iu16, id16 = res["i16"]
    iub, idb = res["ibest"]
    lo = res["edges"][0.4]
    hi = res["edges"][vdd - 0.4]
    print(f"untrimmed_pct = {100 * (iu16 - id16) / measure.ICP:.5f}")
    print(f"trimmed_pct = {100 * (iub - idb) / measure.ICP:.5f}")
    print(f"code = {res['code']}")
    print(f"trimmed_lo_pct = {100 * (lo[0] - lo[1]) / measure.ICP:.5f}")
    print(f"trimmed_hi_pct = {100 * (hi[0] - hi[1]) / measure.ICP:.5f}")
    print(f"trim_clamped = {int(res['clamped'])}")
    return 0


if __name__ == "__main__":
    spice.command(main, "bohem.trim")
