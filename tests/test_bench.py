"""The decks and the Python benches share one timing; the post-processing of each deck on
synthetic files with known answers; and a missing file must fail."""
import re
from pathlib import Path

import numpy as np
import pytest

from bohem import bench, measure, post, spice

ROOT = Path(__file__).resolve().parent.parent


def _deck(name):
    return (ROOT / "benches" / name).read_text()


def test_pump_deck_timing_matches_bench():
    text = _deck("pump.sp")
    assert f"du={bench.interval_shift():.6g}" in text
    t_src = bench.T_EDGE - bench.EDGE / 2
    assert f"{t_src * 1e9:.2f}n" in text                       # 199.95n
    assert f"wup={(bench.WIDTH - bench.EDGE) * 1e9:.1f}n" in text   # 49.9n flat top
    assert f"tran 0.05n {bench.T_STOP * 1e9:.0f}n 0 {bench.T_MAX_FINE * 1e9:.1f}n" in text


def test_charge_and_power_deck_timing_matches_post():
    for name in ("charge.sp", "power.sp"):
        text = _deck(name)
        assert f"{(post.EVENT_T - bench.EDGE / 2) * 1e9:.2f}n" in text
    assert f"per={post.PERIOD * 1e9:.0f}n" in _deck("charge.sp")


def test_startup_deck_timing_matches_post():
    text = _deck("startup.sp")
    assert f"tup={(post.SU_FIRST_UP - bench.EDGE / 2) * 1e6:.5f}u" in text
    assert f"tdn={(post.SU_FIRST_UP + post.SU_DN_DELAY - bench.EDGE / 2) * 1e6:.5f}u" in text
    assert f"per={post.SU_PERIOD * 1e9:.0f}n" in text
    assert "PWL(0 0 10n 0 1.01u {vdd})" in text
    last_dn_end = post.SU_FIRST_UP + (post.SU_PULSES - 1) * post.SU_PERIOD + post.SU_DN_DELAY \
        + bench.WIDTH
    stop = float(re.search(r"tran \S+ ([0-9.]+)u", text).group(1)) * 1e-6
    assert last_dn_end < stop < last_dn_end + post.SU_PERIOD


def test_interval_shift_is_the_filter_response():
    # a 20 uA pulse into 20 pF alone would rise 1 V/us; the filter's other branches take part of
    # it: the interval mean lies between the C1-alone and the all-capacitance bounds
    du = bench.interval_shift()
    t_mid = 0.5 * (bench.SKIP + bench.WIDTH - bench.GUARD)
    assert 20e-6 * t_mid / 225e-12 < du < 20e-6 * t_mid / 20e-12
    assert du == pytest.approx(0.0326, abs=0.001)
    assert bench.interval_shift(10e-6) == pytest.approx(du / 2, rel=1e-9)


def _write(path, t, *cols):
    header = " time " + " ".join(f"c{k}" for k in range(len(cols)))
    rows = [" ".join(f"{x:.9e}" for x in row) for row in zip(t, *cols)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def _pulse(t, edge, width, amp, tau):
    on = (t >= edge) & (t < edge + width)
    y = np.where(on, amp * (1 - np.exp(-(t - edge) / tau)), 0.0)
    return y


def test_post_pump_known(tmp_path):
    t = np.linspace(0, bench.T_STOP, 25501)
    iu = _pulse(t, bench.T_EDGE, bench.WIDTH, 20.4e-6, 1e-9)
    idn = -_pulse(t, bench.T_EDGE, bench.WIDTH, 19.6e-6, 0.5e-9)
    v = np.full_like(t, 0.9)
    x = v + np.where(np.abs(t - bench.T_EDGE - 2e-9) < 1e-9, 0.012, 0.0)
    _write(tmp_path / "pump_up.dat", t, iu, v, x)
    _write(tmp_path / "pump_dn.dat", t, idn, v, v)
    f = post.pump(tmp_path)
    assert f["iup_ua"] == pytest.approx(20.4, rel=1e-3)
    assert f["idn_ua"] == pytest.approx(19.6, rel=1e-3)
    assert f["mismatch_pct"] == pytest.approx(4.0, abs=0.01)
    assert f["icp_err_pct"] == pytest.approx(2.0, abs=0.01)
    assert f["settle_up_ns"] == pytest.approx(np.log(50), rel=0.01)         # tau ln 50
    assert f["settle_dn_ns"] == pytest.approx(0.5 * np.log(50), rel=0.01)
    assert f["x_peak_mv"] == pytest.approx(12, rel=1e-6)
    # swapped: an UP file whose current flows out of OUT is refused
    _write(tmp_path / "pump_up.dat", t, -iu, v, x)
    with pytest.raises(measure.MeasureError):
        post.pump(tmp_path)


def test_post_charge_known(tmp_path):
    t = np.linspace(0, 560e-9, 56001)
    v = np.full_like(t, 0.9)
    # each event: +3 fC as a 1 ns, 3 uA square, then -1 fC later in the period: net 2 fC
    i = np.zeros_like(t)
    for k in range(post.EVENTS):
        e = post.EVENT_T + k * post.PERIOD
        i += np.where((t >= e) & (t < e + 1e-9), 3e-6, 0.0)
        i -= np.where((t >= e + 10e-9) & (t < e + 11e-9), 1e-6, 0.0)
    for run in ("c0", "c1", "c2"):
        _write(tmp_path / f"charge_{run}.dat", t, i, v, v)
    for run, dt in post.STAGGER.items():
        _write(tmp_path / f"charge_{run}.dat", t, i, v, v)
    f = post.charge(tmp_path)
    assert f["net_fc"] == pytest.approx([2.0, 2.0, 2.0], abs=0.02)
    # the stagger files carry 2 fC with no Icp * dt: excess = 2 fC - Icp * dt
    assert f["stagger_excess_fc"][0] == pytest.approx(2.0 - 20.0, abs=0.05)
    assert f["stagger_excess_fc"][2] == pytest.approx(2.0 + 20.0, abs=0.05)


def test_post_power_known(tmp_path):
    t = np.linspace(0, 260e-9, 2601)
    _write(tmp_path / "power.dat", t, np.full_like(t, -150e-6), np.full_like(t, 1.8))
    _write(tmp_path / "power_r2.dat", t, np.full_like(t, -300e-6), np.full_like(t, 1.8))
    figs = post.power(tmp_path)
    assert figs["supply_uw"] == pytest.approx(270.0)
    assert figs["supply_r2_uw"] == pytest.approx(540.0)
    _write(tmp_path / "power.dat", t, np.full_like(t, 150e-6), np.full_like(t, 1.8))
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path)
    _write(tmp_path / "power.dat", t, np.full_like(t, -150e-6), np.full_like(t, 1.8))
    (tmp_path / "power_r2.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.power(tmp_path)


def test_post_startup_known(tmp_path):
    t = np.linspace(0, 12.8e-6, 128001)
    i = np.zeros_like(t)
    for k in range(post.SU_PULSES):
        tu = post.SU_FIRST_UP + k * post.SU_PERIOD
        amp_u = 20e-6 if k >= 5 else 10e-6     # Up reaches its current from the sixth pulse
        amp_d = 19e-6                          # Down steady but 5% low
        i += np.where((t >= tu) & (t < tu + bench.WIDTH), amp_u, 0.0)
        td = tu + post.SU_DN_DELAY
        i -= np.where((t >= td) & (t < td + bench.WIDTH), amp_d, 0.0)
    v = np.full_like(t, 0.9)
    _write(tmp_path / "startup.dat", t, i, v)
    f = post.startup(tmp_path, 1.8)
    assert f["settle_us"] == pytest.approx((post.SU_FIRST_UP + 5 * post.SU_PERIOD
                                            - post.RAMP_T90) * 1e6, rel=1e-6)
    assert f["final_err_pct"] == pytest.approx(5.0, rel=1e-3)
    _write(tmp_path / "startup.dat", t, i, np.full_like(t, 0.2))   # OUT outside the window
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path, 1.8)


def test_post_missing_file_fails(tmp_path):
    for fn in (post.pump, post.charge, post.power):
        with pytest.raises(measure.MeasureError):
            fn(tmp_path)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path, 1.8)


def test_pulse_run_params():
    r = bench.PulseRun("x", "up", 0.5, 19)
    p = r.params()
    assert (p["b0"], p["b1"], p["b2"], p["b3"], p["b4"]) == (1, 1, 0, 0, 1)
    assert p["tup"] == pytest.approx(bench.T_EDGE - bench.EDGE / 2) and p["tdn"] == 1.0
    with pytest.raises(ValueError):
        bench.PulseRun("x", "sideways", 0.5, 16).params()
    with pytest.raises(ValueError):
        bench.PulseRun("x", "dn", 0.5, 32).params()


def test_pulse_body_is_one_run_without_reset():
    body = bench.pulse_body(bench.PulseRun("w3_dn", "dn", 0.7123, 18))
    assert body.count("tran ") == 1 and "reset" not in body and "alterparam" not in body
    params = dict(kv.split("=") for kv in body.splitlines()[0].split()[1:])
    assert float(params["v0"]) == pytest.approx(0.7123)
    assert float(params["tdn"]) == pytest.approx(bench.T_EDGE - bench.EDGE / 2)
    assert float(params["tup"]) == 1.0
    assert (params["b1"], params["b4"], params["b0"]) == ("1", "1", "0")
    assert "wrdata w3_dn.dat vm#branch v(out)" in body


def test_workers_from_the_environment(monkeypatch):
    monkeypatch.delenv("BOHEM_WORKERS", raising=False)
    assert spice.workers() is None
    monkeypatch.setenv("BOHEM_WORKERS", "6")
    assert spice.workers() == 6
    for bad in ("0", "-2", "four", ""):
        monkeypatch.setenv("BOHEM_WORKERS", bad)
        with pytest.raises(ValueError):
            spice.workers()


class _Proc:
    """Stands in for a started ngspice process."""


def _start_all(cores, n):
    """Starts n processes through cores from n threads; returns how many ran at most at once."""
    import threading
    import time
    state = {"now": 0, "most": 0}
    guard = threading.Lock()

    def job():
        def launch():
            with guard:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            return _Proc()
        _, release = cores.start(launch)
        time.sleep(0.05)
        with guard:
            state["now"] -= 1
        release()

    threads = [threading.Thread(target=job) for _ in range(n)]
    for t in threads:
        t.start()
    for t in threads:
        t.join(10)
    return state["most"]


def test_cores_fixed_count_runs_that_many():
    assert _start_all(spice.Cores(3, ncpu=8, busy=lambda: 0), 9) == 3


def test_cores_without_idle_cores_run_one(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.Cores, "LOCK", tmp_path / "lock")
    monkeypatch.setattr(spice.Cores, "POLL_S", 0.01)
    # a machine whose eight cores all run ngspice: only the run's own core is used
    assert _start_all(spice.Cores(None, ncpu=8, busy=lambda: 8), 4) == 1


def test_cores_take_idle_cores_as_counted(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.Cores, "LOCK", tmp_path / "lock")
    monkeypatch.setattr(spice.Cores, "POLL_S", 0.01)
    running = {"n": 5}          # five ngspice processes of other runs
    import threading
    guard = threading.Lock()

    class Counting(spice.Cores):
        def start(self, launch):
            def counted():
                with guard:
                    running["n"] += 1
                return launch()
            proc, release = super().start(counted)

            def done():
                with guard:
                    running["n"] -= 1
                release()
            return proc, done

    most = _start_all(Counting(None, ncpu=8, busy=lambda: running["n"]), 6)
    # the own core, then extra ones only while fewer than 8 run: 5 + own + 2 idle = 8
    assert most == 3


def test_busy_cores_counts_processes():
    assert spice.busy_cores() >= 0


def test_run_pulses_needs_distinct_names(tmp_path):
    r = bench.PulseRun("same", "up", 0.9, 16)
    with pytest.raises(ValueError):
        bench.run_pulses(None, [r, bench.PulseRun("same", "dn", 0.9, 16)], "t")
    with pytest.raises(ValueError):
        bench.run_pulses(None, [], "t")


def test_post_dac_file(tmp_path):
    rows = ["code iup"] + [f"{k} {20e-6 * (0.92 + k / 200):.6e}" for k in range(32)]
    (tmp_path / "dac.txt").write_text("\n".join(rows) + "\n")
    f = post.dac(tmp_path)
    assert f["dac_lsb_pct"] == pytest.approx(0.5, rel=1e-5)
    assert f["dac_monotonic"] == 1.0
    (tmp_path / "dac.txt").write_text("\n".join(rows[:-1]) + "\n")          # code 31 missing
    with pytest.raises(measure.MeasureError):
        post.dac(tmp_path)
    (tmp_path / "dac.txt").write_text("\n".join(["code i"] + rows[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.dac(tmp_path)
    (tmp_path / "dac.txt").write_text("\n".join(rows[:5] + ["5 1.0e-05x"] + rows[7:]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.dac(tmp_path)
    (tmp_path / "dac.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.dac(tmp_path)


def test_settled_part_of_each_width():
    assert bench.skip_of(bench.WIDTH) == bench.SKIP                 # range 1 unchanged: 20 ns
    assert bench.WIDTH_R2 == pytest.approx(12.5e-9)                 # 50 ns x 20 uA / 80 uA
    assert bench.skip_of(bench.WIDTH_R2) == pytest.approx(5e-9)     # a quarter of range 1's skip
    assert bench.width_of(1) == bench.WIDTH and bench.width_of(2) == bench.WIDTH_R2
    for bad in (25e-9, 0.0):
        with pytest.raises(ValueError):
            bench.skip_of(bad)
    with pytest.raises(ValueError):
        bench.width_of(3)
    with pytest.raises(ValueError):
        bench.PulseRun("x", "up", 0.9, 16, 2, 30e-9).params()


def test_interval_shift_of_the_short_pulse():
    # range 1's charge at four times the current: the filter's C1 takes most of it early, so the
    # short pulse's mean rise over 5 to 11.5 ns is near (not equal to) range 1's over 20 to 49 ns
    du2 = bench.interval_shift(80e-6, bench.WIDTH_R2)
    t_mid = 0.5 * (5e-9 + 11.5e-9)
    assert 80e-6 * t_mid / 225e-12 < du2 < 80e-6 * t_mid / 20e-12
    assert du2 == pytest.approx(0.0325, abs=0.001)
    assert bench.interval_shift(40e-6, bench.WIDTH_R2) == pytest.approx(du2 / 2, rel=1e-9)
    # a 50 ns pulse at 80 uA moves OUT about 0.185 V by its end (architecture: 184 mV)
    t, v = bench.filter_rise(80e-6, bench.WIDTH)
    assert v[-1] == pytest.approx(0.184, abs=0.003) and t[-1] == pytest.approx(bench.WIDTH)
    with pytest.raises(ValueError):
        bench.filter_rise(80e-6, -1e-9)


def test_pulse_body_of_the_short_pulse():
    r = bench.PulseRun("w0_up", "up", 0.4, 16, 2, bench.WIDTH_R2)
    body = bench.pulse_body(r)
    params = dict(kv.split("=") for kv in body.splitlines()[0].split()[1:])
    assert float(params["wflat"]) == pytest.approx(bench.WIDTH_R2 - bench.EDGE)
    assert float(params["rg"]) == 1.0
    assert f"tran 0.05n {bench.T_EDGE + bench.WIDTH_R2 + bench.TAIL:.6g} " in body
    # the largest step scales with the width: a quarter of range 1's for the quarter-width pulse
    assert body.count(f" 0 {bench.T_MAX / 4:.6g}\n") == 1
    assert f" 0 {bench.T_MAX:.6g}\n" in bench.pulse_body(bench.PulseRun("p", "up", 0.9, 16))
    # range 1's run keeps the pump deck's flat top and stop
    p1 = bench.PulseRun("p", "up", 0.9, 16).params()
    assert p1["wflat"] == pytest.approx(49.9e-9)
    assert bench.PulseRun("p", "up", 0.9, 16).t_stop == bench.T_STOP


def test_pulse_result_of_the_short_pulse(tmp_path):
    w = bench.WIDTH_R2
    r = bench.PulseRun("s_dn", "dn", 0.93, 16, 2, w)
    t = np.linspace(0, r.t_stop, 8001)
    # a current that is 2% high for the first 4 ns after the edge, then settled at 79 uA: the
    # settled part (5 to 11.5 ns) must read the settled value, not the early one
    on = (t >= bench.T_EDGE) & (t < bench.T_EDGE + w)
    early = (t >= bench.T_EDGE) & (t < bench.T_EDGE + 4e-9)
    i = -np.where(on, 79e-6, 0.0) - np.where(early, 1.58e-6, 0.0)
    v = 0.93 - np.clip(t - bench.T_EDGE, 0, None) * 4e6              # falls 4 mV/ns
    (tmp_path / "s_dn").mkdir()
    _write(tmp_path / "s_dn" / "s_dn.dat", t, i, v, v + 0.02)
    iset, vmean, xpk = bench.pulse_result(tmp_path / "s_dn", r)
    assert iset == pytest.approx(79e-6, rel=1e-3)
    assert vmean == pytest.approx(0.93 - 4e6 * 0.5 * (5e-9 + 11.5e-9), abs=2e-4)
    assert xpk == pytest.approx(0.02, rel=1e-6)
    sp = bench.spans(tmp_path / "s_dn", r)
    assert sp["settled"] == pytest.approx((0.93 - 0.046, 0.93 - 0.020), abs=2e-4)
    assert sp["pulse"][0] == pytest.approx(0.93 - 0.05, abs=2e-4)
    # an Up run reading this file flows the wrong way
    with pytest.raises(measure.MeasureError):
        bench.pulse_result(tmp_path / "s_dn", bench.PulseRun("s_dn", "up", 0.93, 16, 2, w))
    # a missing file fails
    with pytest.raises(measure.MeasureError):
        bench.spans(tmp_path, r)


def test_out_span_known_and_bad():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 0.3, 0.7)
    assert bench.out_span(t, v, 0.4e-6, 0.6e-6) == (0.3, 0.7)
    assert bench.out_span(t, v[::-1], 0.4e-6, 0.6e-6) == (0.3, 0.7)      # either order
    with pytest.raises(measure.MeasureError):
        bench.out_span(t, v, 0.6e-6, 0.4e-6)
    with pytest.raises(measure.MeasureError):
        bench.out_span(t, v, 2e-6, 3e-6)
