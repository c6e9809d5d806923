"""The noise bench's arithmetic (bohem.post.noise): densities read from a known spectrum, the
white-noise phase-noise estimate against a hand figure, and missing or garbled inputs."""
import numpy as np
import pytest

from bohem import measure, post

F = np.logspace(3, 7, 81)          # 1 kHz to 10 MHz, 20 points a decade, as the deck sweeps


def _flicker_plus_white(f, white=10e-12, corner=1e5):
    """A density with a known value at each frequency: white above corner, 1/f in power below."""
    return white * np.sqrt(1 + corner / f)


def _write(path, f, i_n):
    lines = ["frequency onoise_spectrum"] + [f"{a:.10e} {b:.10e}" for a, b in zip(f, i_n)]
    path.write_text("\n".join(lines) + "\n")


def test_density_at_points_of_a_known_spectrum():
    i_n = _flicker_plus_white(F)
    for at in (1e4, 1e5, 1e6):
        assert post.noise_density(F, i_n, at) == pytest.approx(float(_flicker_plus_white(at)),
                                                               rel=1e-3)


def test_density_between_sweep_points_is_log_log():
    # a pure power law is a straight line in log-log: exact between points
    f = np.array([1e3, 1e5])
    i_n = np.array([100e-12, 10e-12])              # f^-0.5
    assert post.noise_density(f, i_n, 1e4) == pytest.approx(100e-12 / np.sqrt(10), rel=1e-9)


def test_phase_noise_white_form_against_a_hand_figure():
    # (2 pi)^2 x 402^2 x (10 pA)^2 x 1e-3 / (20 uA)^2 = 1.5949e-9 rad^2/Hz: -87.97 dB, L -90.98 dBc
    s = post.phase_noise(10e-12)
    assert s == pytest.approx(1.5949e-9, rel=1e-4)
    assert post.phase_noise(20e-12) == pytest.approx(4 * s)         # a factor 2 in i_n is 6 dB
    assert post.phase_noise(10e-12, d=2e-3) == pytest.approx(2 * s)  # linear in d, not d^2


def test_noise_figures_from_the_deck_file(tmp_path):
    i_n = _flicker_plus_white(F)
    _write(tmp_path / "noise.dat", F, i_n)
    figs = post.noise(tmp_path)
    assert figs["noise_10k_pa"] == pytest.approx(10 * np.sqrt(11), rel=1e-3)
    assert figs["noise_100k_pa"] == pytest.approx(10 * np.sqrt(2), rel=1e-3)
    assert figs["noise_1m_pa"] == pytest.approx(10 * np.sqrt(1.1), rel=1e-3)
    s = post.phase_noise(10e-12 * np.sqrt(2))
    assert figs["pn_sphi_db"] == pytest.approx(10 * np.log10(s), abs=0.01)
    assert figs["pn_l_dbc"] == pytest.approx(figs["pn_sphi_db"] - 10 * np.log10(2), abs=1e-9)


def test_the_density_is_read_where_asked_not_at_its_neighbour(tmp_path):
    # a spectrum falling tenfold a decade: 10 kHz and 100 kHz differ tenfold
    i_n = 1e-9 * (1e3 / F)
    _write(tmp_path / "noise.dat", F, i_n)
    figs = post.noise(tmp_path)
    assert figs["noise_10k_pa"] == pytest.approx(100, rel=1e-3)
    assert figs["noise_100k_pa"] == pytest.approx(10, rel=1e-3)
    assert figs["noise_1m_pa"] == pytest.approx(1, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.noise(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "noise.dat").write_text("frequency onoise_spectrum\n1e3 4e-11\n1e4 x\n1e5 1e-11\n")
    with pytest.raises(measure.MeasureError):
        post.noise(tmp_path)


def test_sweep_that_misses_a_point_fails(tmp_path):
    f = np.logspace(3, 5.5, 30)                  # stops below 1 MHz
    _write(tmp_path / "noise.dat", f, _flicker_plus_white(f))
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        post.noise(tmp_path)


def test_density_that_is_not_positive_fails():
    i_n = _flicker_plus_white(F)
    i_n[10] = 0.0
    with pytest.raises(measure.MeasureError):
        post.noise_density(F, i_n, 1e5)
