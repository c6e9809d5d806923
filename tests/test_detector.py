"""The detector bench's levels (bohem.post.detector) on synthetic sweeps with known answers, and
the deck's timing against the post's."""
import re
from pathlib import Path

import numpy as np
import pytest

from bohem import measure, post

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
T = np.linspace(0, 22e-6, 22001)                   # 1 ns steps


def _out():
    """V(OUT) as the deck drives it: the Up legs, then the Down legs."""
    pts_t = [0, 1e-6, 6e-6, 11e-6, 11.5e-6, 12e-6, 17e-6, 22e-6]
    pts_v = [VDD - 0.45, VDD - 0.45, VDD - 0.1, VDD - 0.45, 0.45, 0.45, 0.1, 0.45]
    return np.interp(T, pts_t, pts_v)


def _detector(v, side, enter, leave):
    """A detector with hysteresis: high from where OUT passes `enter` (from its rail) toward the
    rail until it comes back past `leave`; Up levels from VDD, Down levels from VSS."""
    w = np.zeros_like(T)
    state = False
    for k, x in enumerate(v):
        dist = VDD - x if side == "up" else x
        if not state and dist < enter:
            state = True
        elif state and dist > leave:
            state = False
        w[k] = VDD if state else 0.0
    return w


def test_levels_of_a_known_detector_pair():
    v = _out()
    f = post.detector_levels(T, v, _detector(v, "up", 0.21, 0.28), _detector(v, "dn", 0.24, 0.26),
                             VDD)
    assert f["det_up_in_v"] == pytest.approx(0.21, abs=1e-3)
    assert f["det_up_out_v"] == pytest.approx(0.28, abs=1e-3)
    assert f["det_dn_in_v"] == pytest.approx(0.24, abs=1e-3)
    assert f["det_dn_out_v"] == pytest.approx(0.26, abs=1e-3)
    # the level nearest the window is the Up release, 0.28 V: 367 - 280 mV
    assert f["det_clear_mv"] == pytest.approx(87, abs=1)
    assert f["det_up_changes"] == 0 and f["det_dn_changes"] == 0


def test_clearance_takes_the_worst_side_in_either_order():
    v = _out()
    a = post.detector_levels(T, v, _detector(v, "up", 0.2, 0.35), _detector(v, "dn", 0.2, 0.25),
                             VDD)
    b = post.detector_levels(T, v, _detector(v, "up", 0.2, 0.25), _detector(v, "dn", 0.2, 0.35),
                             VDD)
    assert a["det_clear_mv"] == pytest.approx(17, abs=1)
    assert b["det_clear_mv"] == pytest.approx(17, abs=1)
    # a level inside the edge pulses' reach reads negative
    c = post.detector_levels(T, v, _detector(v, "up", 0.2, 0.38), _detector(v, "dn", 0.2, 0.25),
                             VDD)
    assert c["det_clear_mv"] == pytest.approx(-13, abs=1)


def test_chatter_is_counted_on_its_side():
    v = _out()
    wu = _detector(v, "up", 0.21, 0.28)
    wd = _detector(v, "dn", 0.24, 0.24)
    # the Down detector flips back and forth three times (six extra changes) after it enters
    k = int(np.argmax(wd > VDD / 2))
    for j in range(3):
        wd[k + 10 + 20 * j:k + 20 + 20 * j] = 0.0
    f = post.detector_levels(T, v, wu, wd, VDD)
    assert f["det_dn_changes"] == 6 and f["det_up_changes"] == 0
    assert f["det_dn_in_v"] == pytest.approx(0.24, abs=1e-3)


def test_a_detector_that_never_trips_or_trips_backwards_fails():
    v = _out()
    wd = _detector(v, "dn", 0.24, 0.26)
    with pytest.raises(measure.MeasureError, match="never changes state"):
        post.detector_levels(T, v, np.zeros_like(T), wd, VDD)
    # an inverted output: high inside the window, low at the rail
    wu = VDD - _detector(v, "up", 0.21, 0.28)
    with pytest.raises(measure.MeasureError, match="wrong way"):
        post.detector_levels(T, v, wu, wd, VDD)


def test_short_or_missing_record_fails(tmp_path):
    v = _out()
    n = len(T) * 3 // 4
    with pytest.raises(measure.MeasureError):
        post.detector_levels(T[:n], v[:n], _detector(v, "up", 0.21, 0.28)[:n],
                             _detector(v, "dn", 0.24, 0.26)[:n], VDD)
    with pytest.raises(measure.MeasureError):
        post.detector(tmp_path, VDD)


def test_detector_file(tmp_path):
    v = _out()
    rows = zip(T, v, _detector(v, "up", 0.21, 0.28), _detector(v, "dn", 0.24, 0.26))
    (tmp_path / "detector.dat").write_text(
        " time v(out) wu wd\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")
    f = post.detector(tmp_path, VDD)
    assert f["det_up_out_v"] == pytest.approx(0.28, abs=1e-3)


def test_detector_deck_timing_matches_post():
    text = (ROOT / "benches" / "detector.sp").read_text()
    assert "1u {vdd - 0.45} 6u {vdd - 0.1} 11u {vdd - 0.45}" in text
    assert "12u 0.45\n+ 17u 0.1 22u 0.45)" in text
    stop = re.findall(r"tran \S+ ([0-9.]+)u", text)
    assert stop == ["22"] and post.DET_LEGS["dn_out"][1] == pytest.approx(22e-6)
    assert post.DET_LEGS == {"up_in": (1e-6, 6e-6), "up_out": (6e-6, 11e-6),
                             "dn_in": (12e-6, 17e-6), "dn_out": (17e-6, 22e-6)}
    assert post.DET_REACH == pytest.approx(0.367)
