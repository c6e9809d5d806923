"""The recovery bench's figures (bohem.post.recovery) on synthetic runs with known answers, and the
deck's timing against the post's."""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from bohem import measure, post

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
T = np.linspace(0, post.REC_T_STOP, 20001)          # 0.5 ns steps


def _out(kind, tfall):
    """V(OUT): at the rail side until the return, then a ramp to VDD/2 over tfall."""
    hold = VDD - 0.05 if kind == "up" else 0.05
    x = np.clip((T - post.REC_T_RETURN) / tfall, 0, 1)
    return hold + (VDD / 2 - hold) * x


def _burst(peak_ratio, t_peak=5.1e-6, tau=0.2e-6, final=20e-6):
    """3 uA while wound up, a linear rise to the peak at t_peak, then an exponential decay to
    final: the 2% band is reached tau * ln((peak - final) / (0.02 final)) after t_peak."""
    i = np.full_like(T, 3e-6)
    rise = (T >= post.REC_T_RETURN) & (T < t_peak)
    i[rise] = 3e-6 + (peak_ratio * 20e-6 - 3e-6) * (T[rise] - post.REC_T_RETURN) \
        / (t_peak - post.REC_T_RETURN)
    tail = T >= t_peak
    i[tail] = final + (peak_ratio * 20e-6 - final) * np.exp(-(T[tail] - t_peak) / tau)
    return i


def _t_in(kind, tfall):
    edge = VDD - post.REC_EDGE if kind == "up" else post.REC_EDGE
    hold = VDD - 0.05 if kind == "up" else 0.05
    return post.REC_T_RETURN + tfall * (edge - hold) / (VDD / 2 - hold)


def _settle_known(peak_ratio, t_peak=5.1e-6, tau=0.2e-6):
    return t_peak + tau * np.log((peak_ratio - 1) / 0.02)


def test_up_fast_known_answer():
    i = _burst(1.5)
    peak, settle, final = post.recovery_run(T, i, _out("up", 10e-9), "up", VDD)
    assert peak == pytest.approx(1.5, rel=1e-3)
    assert final == pytest.approx(20e-6, rel=1e-6)
    assert settle == pytest.approx(_settle_known(1.5) - _t_in("up", 10e-9), abs=2e-9)


def test_dn_slow_known_answer():
    # Down: the source's current is negative (the mirror sinks from OUT); OUT rises at 1 V/us
    tfall = (VDD / 2 - 0.05) * 1e-6
    i = -_burst(1.2, t_peak=5.6e-6, tau=0.1e-6)
    peak, settle, final = post.recovery_run(T, i, _out("dn", tfall), "dn", VDD)
    assert peak == pytest.approx(1.2, rel=1e-3)
    assert _t_in("dn", tfall) == pytest.approx(5.35e-6, rel=1e-9)
    assert settle == pytest.approx(_settle_known(1.2, 5.6e-6, 0.1e-6) - 5.35e-6, abs=2e-9)


def test_factor_of_two_is_seen():
    # twice the burst reads twice the excess; a mirror settled at twice its current is no recovery
    p1 = post.recovery_run(T, _burst(1.5), _out("up", 10e-9), "up", VDD)[0]
    p2 = post.recovery_run(T, _burst(2.0), _out("up", 10e-9), "up", VDD)[0]
    assert p2 - 1 == pytest.approx(2 * (p1 - 1), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        post.recovery_run(T, 2 * _burst(1.5), _out("up", 10e-9), "up", VDD)
    with pytest.raises(measure.MeasureError):
        post.recovery_run(T, 0.5 * _burst(1.5), _out("up", 10e-9), "up", VDD)


def test_swapped_direction_fails():
    # an Up run read as Down: the current flows the wrong way
    with pytest.raises(measure.MeasureError):
        post.recovery_run(T, _burst(1.5), _out("up", 10e-9), "dn", VDD)
    # the Up current with OUT returning from the bottom rail: OUT was never outside the top edge
    with pytest.raises(measure.MeasureError):
        post.recovery_run(T, _burst(1.5), _out("dn", 10e-9), "up", VDD)
    # OUT that never comes back inside the window
    with pytest.raises(measure.MeasureError):
        post.recovery_run(T, _burst(1.5), np.full_like(T, VDD - 0.05), "up", VDD)


def test_peak_is_the_larger_burst_in_either_order():
    v = _out("up", 10e-9)
    early = 20e-6 * np.where(np.abs(T - 5.3e-6) < 5e-9, 1.4, 1.0)
    late = 20e-6 * np.where(np.abs(T - 6.0e-6) < 5e-9, 1.1, 1.0)
    both_a = np.maximum(early, late)
    early_b = 20e-6 * np.where(np.abs(T - 5.3e-6) < 5e-9, 1.1, 1.0)
    late_b = 20e-6 * np.where(np.abs(T - 6.0e-6) < 5e-9, 1.4, 1.0)
    both_b = np.maximum(early_b, late_b)
    pa, sa, _ = post.recovery_run(T, both_a, v, "up", VDD)
    pb, sb, _ = post.recovery_run(T, both_b, v, "up", VDD)
    assert pa == pytest.approx(1.4, rel=1e-6) and pb == pytest.approx(1.4, rel=1e-6)
    # settling counts to the last excursion out of the band, whichever is the larger
    t_in = _t_in("up", 10e-9)
    assert sa == pytest.approx(6.005e-6 - t_in, abs=1e-9)
    assert sb == pytest.approx(6.005e-6 - t_in, abs=1e-9)


def test_edge_of_fast_return_is_not_the_peak():
    # a spike inside the first 20 ns of the return (OUT's own capacitance at 85 V/us) is not read
    # as the peak; the same spike 30 ns after the return is
    i = 20e-6 * np.ones_like(T)
    i[T < post.REC_T_RETURN] = 3e-6
    spike = i.copy()
    spike[np.abs(T - 5.005e-6) < 2e-9] = 100e-6
    assert post.recovery_run(T, spike, _out("up", 10e-9), "up", VDD)[0] == pytest.approx(1.0)
    later = i.copy()
    later[np.abs(T - 5.030e-6) < 2e-9] = 100e-6
    assert post.recovery_run(T, later, _out("up", 10e-9), "up", VDD)[0] == pytest.approx(5.0)


def test_not_settled_by_the_end_fails():
    i = _burst(1.5, tau=3e-6)
    with pytest.raises(measure.MeasureError):
        post.recovery_run(T, i, _out("up", 10e-9), "up", VDD)


def test_short_record_fails():
    n = len(T) * 3 // 4
    with pytest.raises(measure.MeasureError):
        post.recovery_run(T[:n], _burst(1.5)[:n], _out("up", 10e-9)[:n], "up", VDD)


def _write(path, t, *cols):
    header = " time " + " ".join(f"c{k}" for k in range(len(cols)))
    rows = [" ".join(f"{x:.9e}" for x in row) for row in zip(t, *cols)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def _park_out():
    """V(OUT) of the up_park run: VDD - 0.05 V, then in 10 ns to the park level."""
    x = np.clip((T - post.REC_T_RETURN) / 10e-9, 0, 1)
    return (VDD - 0.05) + (post.REC_PARK - 0.05) * -x


def _park_wu(times):
    """wu: high (in windup) from the start, changing state at each of `times`."""
    wu = np.full_like(T, VDD)
    for k, tk in enumerate(times):
        wu[T >= tk] = 0.0 if k % 2 == 0 else VDD
    return wu


def _write_all(folder):
    _write(folder / "recovery_up_park.dat", T, np.full_like(T, 16e-6), _park_out(),
           _park_wu([]))
    tslow = (VDD / 2 - 0.05) * 1e-6
    _write(folder / "recovery_up_fast.dat", T, _burst(1.5), _out("up", 10e-9))
    _write(folder / "recovery_up_slow.dat", T, _burst(1.1, t_peak=5.7e-6), _out("up", tslow))
    _write(folder / "recovery_dn_fast.dat", T, -_burst(1.3), _out("dn", 10e-9))
    _write(folder / "recovery_dn_slow.dat", T, -_burst(1.2, t_peak=5.6e-6), _out("dn", tslow))


def test_post_recovery_files(tmp_path):
    _write_all(tmp_path)
    f = post.recovery(tmp_path, VDD)
    assert f["peak_ratio"] == pytest.approx([1.5, 1.1, 1.3, 1.2], rel=1e-3)
    assert len(f["settle_us"]) == 4 and f["final_ua"] == pytest.approx([20.0] * 4, rel=1e-6)
    assert f["park_toggles"] == [0.0] and f["park_pp_pct"] == pytest.approx([0.0], abs=1e-9)


def test_park_counts_each_change_of_the_detector_after_the_move():
    v = _park_out()
    i = np.full_like(T, 16e-6)
    # a change before the read interval (during the move) is not counted
    assert post.recovery_park(T, i, v, _park_wu([5.005e-6]), VDD) == (0, pytest.approx(0.0))
    assert post.recovery_park(T, i, v, _park_wu([7e-6]), VDD)[0] == 1
    assert post.recovery_park(T, i, v, _park_wu([6.5e-6, 7e-6, 8e-6]), VDD)[0] == 3
    # wu held low the whole time (never in windup) is no chatter either
    assert post.recovery_park(T, i, v, np.zeros_like(T), VDD)[0] == 0


def test_park_ripple_is_peak_to_peak_over_the_mean():
    v = _park_out()
    i = np.full_like(T, 16e-6)
    i[(T > 7e-6) & (T < 7.5e-6)] = 17.6e-6          # a 1.6 uA step for 0.5 us of 4 us
    mean = (16 * 3.5 + 17.6 * 0.5) / 4
    pp = post.recovery_park(T, i, v, _park_wu([]), VDD)[1]
    assert pp == pytest.approx(100 * 1.6 / mean, rel=2e-3)
    # a current swing before the read interval does not count
    j = np.full_like(T, 16e-6)
    j[(T > 5.2e-6) & (T < 5.8e-6)] = 30e-6
    assert post.recovery_park(T, j, v, _park_wu([]), VDD)[1] == pytest.approx(0.0)


def test_park_fails_when_out_is_not_parked_or_the_current_is_gone():
    i = np.full_like(T, 16e-6)
    with pytest.raises(measure.MeasureError, match="not parked"):
        post.recovery_park(T, i, _out("up", 10e-9), _park_wu([]), VDD)    # back to mid-rail
    with pytest.raises(measure.MeasureError, match="mean current"):
        post.recovery_park(T, -i, _park_out(), _park_wu([]), VDD)
    n = len(T) * 3 // 4
    with pytest.raises(measure.MeasureError):
        post.recovery_park(T[:n], i[:n], _park_out()[:n], _park_wu([])[:n], VDD)


def test_post_recovery_missing_or_garbled_fails(tmp_path):
    _write_all(tmp_path)
    (tmp_path / "recovery_dn_slow.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.recovery(tmp_path, VDD)
    _write_all(tmp_path)
    (tmp_path / "recovery_up_park.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.recovery(tmp_path, VDD)
    _write_all(tmp_path)
    shutil.copy(CASES / "wr_garbled.dat", tmp_path / "recovery_up_slow.dat")
    with pytest.raises(measure.MeasureError):
        post.recovery(tmp_path, VDD)


def test_recovery_deck_timing_matches_post():
    text = (ROOT / "benches" / "recovery.sp").read_text()
    assert f"tret={post.REC_T_RETURN * 1e6:.0f}u" in text
    assert "(vdd/2 - 0.05) * 1u : 10n" in text
    assert "vdd - 0.05 : 0.05" in text
    for run in post.REC_RUNS:
        assert f"wrdata recovery_{run}.dat vs#branch v(out)\n" in text
    assert "wrdata recovery_up_park.dat vs#branch v(out) v(xfx.xdut.xbias.wu)" in text
    assert f"vdd - {post.REC_PARK:g} : vdd/2" in text
    stops = re.findall(r"tran \S+ ([0-9.]+)u", text)
    assert len(stops) == 5
    assert all(float(s) * 1e-6 == pytest.approx(post.REC_T_STOP) for s in stops)
    assert "10u {vend}" in text
