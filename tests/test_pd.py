"""The power-down benches: the transient deck's figures (bohem.post.pdwake) on synthetic runs with
known answers, a missing or short record that must fail, and both decks' timing and names against
the post's."""
import re
from pathlib import Path

import numpy as np
import pytest

from bohem import measure, post

ROOT = Path(__file__).resolve().parent.parent


def _t(run):
    return np.linspace(0, post.PD_RUNS[run], int(post.PD_RUNS[run] / 2e-9) + 1)   # 2 ns steps


def _write(folder, run, t, i):
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, i))
    (folder / f"pdwake_{run}.dat").write_text(" time i\n" + rows + "\n")


def _wake(t, tau, sign):
    """The OUT current after PD falls: 0 until the edge, then Icp (1 - exp(-dt / tau)); it enters
    the 1% band tau * ln(100) after the edge."""
    dt = np.clip(t - post.PD_EDGE, 0, None)
    return sign * measure.ICP * (1 - np.exp(-dt / tau)) * (t >= post.PD_EDGE)


def _kick(t, q, width=0.5e-6, start=0.1e-6):
    """A square current pulse carrying charge q, starting `start` after the PD edge."""
    on = (t >= post.PD_EDGE + start) & (t < post.PD_EDGE + start + width)
    return np.where(on, q / width, 0.0)


def _runs(tmp_path, q_rise, q_fall, tau_up, tau_dn):
    for run, q in (("pd_rise", q_rise), ("pd_fall", q_fall)):
        t = _t(run)
        _write(tmp_path, run, t, _kick(t, q))
    for run, tau, sign in (("wake_up", tau_up, 1), ("wake_dn", tau_dn, -1)):
        t = _t(run)
        _write(tmp_path, run, t, _wake(t, tau, sign))


def test_known_kicks_and_wake_times(tmp_path):
    _runs(tmp_path, 30e-15, -12e-15, 1.0e-6, 0.5e-6)
    figs = post.pdwake(tmp_path)
    assert figs["pd_kick_fc"] == pytest.approx([30.0, 12.0], rel=1e-2)
    # the 1% band is reached tau * ln(100) after the edge
    assert figs["pd_wake_us"] == pytest.approx([1.0 * np.log(100), 0.5 * np.log(100)], rel=1e-2)


def test_unequal_wake_times_in_both_orders(tmp_path):
    _runs(tmp_path, 1e-15, 1e-15, 0.4e-6, 1.6e-6)
    a = post.pdwake(tmp_path)["pd_wake_us"]
    _runs(tmp_path, 1e-15, 1e-15, 1.6e-6, 0.4e-6)
    b = post.pdwake(tmp_path)["pd_wake_us"]
    assert a == pytest.approx(b[::-1], rel=1e-3) and a[1] > 3.5 * a[0]


def test_a_current_of_the_wrong_sign_or_no_wake_fails(tmp_path):
    t = _t("wake_up")
    with pytest.raises(measure.MeasureError):
        post.pd_wake(t, _wake(t, 1e-6, -1), 1)          # Idn read as Iup
    with pytest.raises(measure.MeasureError):
        post.pd_wake(t, np.zeros_like(t), 1)            # the pump never woke
    # a current still ringing 3% at the end reads as not awake until the last swing
    ringing = measure.ICP * (1 + 0.03 * np.sin(2 * np.pi * t / 1e-6))
    assert post.pd_wake(t, ringing, 1)[0] > 13e-6


def test_missing_or_short_record_fails(tmp_path):
    _runs(tmp_path, 1e-15, 1e-15, 1e-6, 1e-6)
    (tmp_path / "pdwake_wake_dn.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.pdwake(tmp_path)
    t = _t("pd_fall")[:1000]                             # stops at 2 us, not 15
    _write(tmp_path, "pd_fall", t, np.zeros_like(t))
    with pytest.raises(measure.MeasureError):
        post.pd_trace(tmp_path, "pd_fall")


def test_deck_timing_matches_post():
    text = (ROOT / "benches" / "pdwake.sp").read_text()
    assert "tpd=1u" in text and post.PD_EDGE == pytest.approx(1e-6)
    stops = re.findall(r"^tran \S+ (\S+) ", text, re.MULTILINE)
    files = re.findall(r"^wrdata pdwake_(\w+)\.dat", text, re.MULTILINE)
    assert files == list(post.PD_RUNS)
    units = {"u": 1e-6}
    assert [float(s[:-1]) * units[s[-1]] for s in stops] == pytest.approx(list(post.PD_RUNS.values()))


def test_static_deck_holds_pd_high_and_prints_its_figures():
    text = (ROOT / "benches" / "pdleak.sp").read_text()
    assert "pd0=1 pd1=1" in text and "ul=1 dl=1" in text
    assert 'echo "pd_idd_na = $&idd"' in text and 'echo "pd_leak_pa = $&leak"' in text
