"""The second range: the range deck's figures (bohem.post.range_figures) on synthetic runs with
known answers, the pulse benches' range argument and X peak, the loop bench's range-2 cases, and a
missing or garbled input that must fail."""
import re
from pathlib import Path

import numpy as np
import pytest

from bohem import bench, loopgain, measure, post, spice

ROOT = Path(__file__).resolve().parent.parent
T = np.linspace(0, post.RG_STOP, int(post.RG_STOP / 2e-9) + 1)      # 2 ns steps


def _write(folder, run, i):
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(T, i))
    (folder / f"range_{run}.dat").write_text(" time i\n" + rows + "\n")


def _fall(tau, sign):
    """80 uA before RANGE falls, then an exponential decay to 20 uA: within 1% of 20 uA
    tau * ln(60 / 0.2) after the edge."""
    dt = np.clip(T - post.RG_EDGE, 0, None)
    return sign * (measure.ICP + (measure.ICP2 - measure.ICP) * np.exp(-dt / tau))


def _runs(tmp_path, tau_up, tau_dn, q_fall, q_rise):
    _write(tmp_path, "settle_up", _fall(tau_up, 1))
    _write(tmp_path, "settle_dn", _fall(tau_dn, -1))
    for run, q in (("kick_fall", q_fall), ("kick_rise", q_rise)):
        on = (T >= post.RG_EDGE + 50e-9) & (T < post.RG_EDGE + 250e-9)
        _write(tmp_path, run, np.where(on, q / 200e-9, 0.0))


def test_known_settling_and_kicks(tmp_path):
    _runs(tmp_path, 50e-9, 100e-9, -40e-15, 15e-15)
    figs = post.range_figures(tmp_path)
    assert figs["range_settle_us"] == pytest.approx([0.05 * np.log(300), 0.1 * np.log(300)],
                                                    rel=2e-2)
    assert figs["range_kick_fc"] == pytest.approx([40.0, 15.0], rel=1e-2)


def test_unequal_settling_in_both_orders(tmp_path):
    _runs(tmp_path, 30e-9, 120e-9, 1e-15, 1e-15)
    a = post.range_figures(tmp_path)["range_settle_us"]
    _runs(tmp_path, 120e-9, 30e-9, 1e-15, 1e-15)
    b = post.range_figures(tmp_path)["range_settle_us"]
    assert a == pytest.approx(b[::-1], rel=1e-3) and a[1] > 3 * a[0]


def test_a_range_that_stays_up_or_a_wrong_sign_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.range_settle(T, np.full_like(T, measure.ICP2), 1)      # still 80 uA: never fell
    with pytest.raises(measure.MeasureError):
        post.range_settle(T, _fall(50e-9, -1), 1)                   # Idn read as Iup


def test_missing_or_short_record_fails(tmp_path):
    _runs(tmp_path, 50e-9, 50e-9, 1e-15, 1e-15)
    (tmp_path / "range_kick_rise.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.range_figures(tmp_path)
    rows = "\n".join(f"{a:.9e} 0" for a in T[:500])                 # stops at 1 us
    (tmp_path / "range_kick_rise.dat").write_text(" time i\n" + rows + "\n")
    with pytest.raises(measure.MeasureError):
        post.range_trace(tmp_path, "kick_rise")


def test_range_deck_timing_matches_post():
    text = (ROOT / "benches" / "range.sp").read_text()
    assert "trg=1u" in text and post.RG_EDGE == pytest.approx(1e-6)
    stops = re.findall(r"^tran \S+ (\S+) ", text, re.MULTILINE)
    assert stops == ["4u"] * 4 and post.RG_STOP == pytest.approx(4e-6)
    assert re.findall(r"^wrdata range_(\w+)\.dat", text, re.MULTILINE) == list(post.RG_RUNS)


def test_range_argument():
    assert spice.range_arg([]) == 1 and spice.range_arg(["2"]) == 2
    for bad in (["3"], ["2", "2"], ["two"]):
        with pytest.raises(spice.SimError):
            spice.range_arg(bad)


def test_icp_of_each_range():
    assert measure.icp_of(1) == pytest.approx(20e-6) and measure.icp_of(2) == pytest.approx(80e-6)
    with pytest.raises(measure.MeasureError):
        measure.icp_of(3)


def test_pulse_runs_in_range_2():
    up, dn = bench.runs_for_point(0.9, 16, "p", rng=2)
    assert up.params()["rg"] == 1.0 and bench.PulseRun("q", "up", 0.9, 16).params()["rg"] == 0.0
    # the current rows' pulse carries range 1's charge: a quarter of the width at 80 uA
    assert up.width == dn.width == pytest.approx(bench.WIDTH / 4)
    # the interval is centred with the range-2 current over the short pulse's settled part
    du = bench.interval_shift(80e-6, bench.WIDTH / 4)
    assert 0.9 - up.v0 == pytest.approx(du, rel=1e-9)
    assert dn.v0 - 0.9 == pytest.approx(du, rel=1e-9)
    # range 1 keeps its 50 ns pulse and its shift
    r1 = bench.runs_for_point(0.9, 16, "p")[0]
    assert r1.width == bench.WIDTH and 0.9 - r1.v0 == pytest.approx(bench.interval_shift())
    with pytest.raises(ValueError):
        bench.PulseRun("q", "up", 0.9, 16, 3).params()


def test_x_peak_around_the_pulse():
    t = np.linspace(0, bench.T_STOP, 5101)
    v = np.full_like(t, 0.9)
    x = v.copy()
    x[(t > bench.T_EDGE + 10e-9) & (t < bench.T_EDGE + 12e-9)] += 0.03       # inside: counted
    x[t < bench.T_EDGE - 20e-9] -= 0.2                                     # before: not counted
    assert bench.x_peak(t, x, v) == pytest.approx(0.03)


def test_loop_cases_in_range_2():
    c2 = loopgain.cases(1.8, 2)
    assert {c.loop for c in c2} == {"up", "dn", "fol"}
    assert all((c.ul, c.dl) in ((1, 0), (0, 1)) for c in c2)
    assert len([c for c in c2 if c.loop == "fol"]) == 6
    assert {c.loop for c in loopgain.cases(1.8)} >= {"srv_up", "srv_dn"}


def test_x_peak_runs_stay_inside_the_window():
    from bohem import window
    for vdd in (1.62, 1.8, 1.98):
        runs = window.x_peak_runs(vdd, 17)
        assert [r.kind for r in runs] == ["up", "up", "dn", "dn"]
        assert all(r.width == bench.WIDTH and r.rng == 2 and r.code == 17 for r in runs)
        _, rise = bench.filter_rise(80e-6, bench.WIDTH)
        for r in runs:
            end = r.v0 + rise[-1] if r.kind == "up" else r.v0 - rise[-1]
            assert 0.4 <= min(r.v0, end) and max(r.v0, end) <= vdd - 0.4
            # UP from the lower half, DN from the upper half
            assert (r.v0 <= vdd / 2) if r.kind == "up" else (r.v0 >= vdd / 2)
        assert min(r.v0 for r in runs) == pytest.approx(0.4)
        assert max(r.v0 for r in runs) == pytest.approx(vdd - 0.4)
        assert len({r.name for r in runs}) == 4


def test_x_run_outside_the_window_fails():
    from bohem import window
    window.check_inside("x", (0.395, 0.59), 1.8)                 # within 10 mV: accepted
    for span in ((0.38, 0.59), (1.2, 1.42), (0.38, 1.42)):        # below, above, both
        with pytest.raises(measure.MeasureError):
            window.check_inside("x", span, 1.8)
