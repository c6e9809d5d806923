"""Tests of bohem.model: known answers of the pump's equations and of the lock-and-ripple record,
worst-picking in both orders, and parameters that are missing or garbled, which must fail."""
import numpy as np
import pytest

from bohem import model, modelbench, spice
from bohem.model import ModelError

V = np.linspace(0.4, 1.4, 5)
ICP = 20e-6


def pump(up=1.0, qx=0.0, s=0.005, slope_up=0.0):
    """A pump with Iup = up * Icp (plus a slope in A/V), Idn = Icp, and Qnet chosen so that the
    coincident event's charge beyond its mismatch is qx."""
    iup = up * ICP + slope_up * (V - 0.9)
    idn = np.full(5, ICP)
    qnet = (iup - idn) * model.T_OVERLAP + qx
    return model.PumpModel(V, iup, idn, s, V, qnet)


def record(p, code=16, periods=1500):
    return model.lock_figures(model.Loop(p, code).run(0.9, 402, 405, periods, 100))


# ---------------------------------------------------------------- the pump's equations

def test_trim_law_is_a_fraction():
    p = pump()
    assert p.iup(0.9, 17) == pytest.approx(ICP * 1.005)
    assert p.iup(0.9, 0) == pytest.approx(ICP * 0.92)
    assert p.iup(0.9, 31) == pytest.approx(ICP * 1.075)


def test_qx_removes_the_mismatch_over_the_overlap():
    p = pump(up=1.01, qx=0.3e-15)
    assert p.qx(0.9) == pytest.approx(0.3e-15, rel=1e-9)
    # Q(event) = Iup t_up - Idn t_dn + Qx, coincident 1 ns: the mismatch counted once
    assert p.event_charge(0.9, 16, 1e-9, 1e-9) == pytest.approx(0.2e-6 * 1e-9 + 0.3e-15)


def test_static_offset_equation_signs():
    assert pump().static_offset(0.9, 16) == 0
    # Up 1% weak: the reference must lead (UP wider) by 1% of Idn over Iup times the reset delay
    assert pump(up=0.99).static_offset(0.9, 16) == pytest.approx(0.01 / 0.99 * 1e-9)
    # charge pushed into OUT at each event: the divider leads
    assert pump(qx=1e-15).static_offset(0.9, 16) == pytest.approx(-1e-15 / ICP)


def test_trim_step_known_and_a_doubled_bit():
    k = np.arange(32)
    assert model.trim_step(ICP * (0.92 + 0.005 * k)) == pytest.approx(0.005, rel=1e-9)
    # bit 4 (16 units) drawn twice as wide: a step of 16 LSB at code 16, whose least-squares
    # slope over codes 0 to 31 is 16 * cov(k, k >= 16) / var(k) = 16 * 4 / 85.25 LSB a code
    dbl = ICP * (0.92 + 0.005 * (k + 16 * (k >= 16)))
    assert model.trim_step(dbl) == pytest.approx(0.005 * (1 + 64 / 85.25) / 1.08, rel=1e-9)


def test_agreement_picks_the_worst_in_both_orders():
    p = pump()
    a = model.Check(0.65, 16, ICP + 0.05e-6, ICP)   # 0.05 uA off
    b = model.Check(1.15, 0, ICP * 0.92 - 0.2e-6, ICP)   # 0.2 uA off, at code 0
    for checks in ([a, b], [b, a]):
        err, where = model.agreement(p, checks)
        assert err == pytest.approx(0.2e-6, rel=1e-6)
        assert where is b


# ---------------------------------------------------------------- the record

def test_matched_pump_locks_with_no_offset():
    f = record(pump())
    assert abs(f["spo_s"]) < 0.01e-12
    assert 10e-6 < f["lock_s"] < 200e-6


def test_weak_up_offset_as_the_equation_says():
    p = pump(up=0.99)
    f = record(p)
    assert f["spo_s"] == pytest.approx(p.static_offset(0.9, 16), rel=0.01)
    assert f["spo_s"] > 9e-12


def test_event_charge_offset_and_ripple():
    f = record(pump(qx=1e-15))
    assert f["spo_s"] == pytest.approx(-50e-12, rel=0.01)
    # the charge lands on C1 = 20 pF at once: 50 uV, then spreads into C2 and C3
    assert f["ripple_v"] == pytest.approx(1e-15 / 20e-12, rel=0.05)
    assert -130 < f["spur_dbc"] < -80


def test_the_code_moves_the_offset():
    # at code 14 a pump matched at code 16 is 1% weak on Up
    f = record(pump(), code=14)
    assert f["spo_s"] == pytest.approx(pump().static_offset(0.9, 14), rel=0.01)
    assert f["spo_s"] > 0


def test_loop_crossover():
    fc, pm = model.Synth().crossover(ICP, 403.5)
    assert 40e3 < fc < 60e3
    assert 48 < pm < 56


def test_short_record_is_undecided():
    with pytest.raises(ModelError):
        record(pump(), periods=130)


# ---------------------------------------------------------------- parameters that must fail

def test_s_in_percent_fails():
    with pytest.raises(ModelError):
        pump(s=0.5)


@pytest.mark.parametrize("bad", ["nan", "fall", "negative", "short", "units"])
def test_garbled_tables_fail(bad):
    iup, idn, v = np.full(5, ICP), np.full(5, ICP), V.copy()
    if bad == "nan":
        iup[2] = np.nan
    elif bad == "fall":
        v = v[::-1].copy()
    elif bad == "negative":
        idn = -idn
    elif bad == "short":
        iup = iup[:4]
    else:
        iup = iup * 1e6   # microamperes given as amperes
    with pytest.raises(ModelError):
        model.PumpModel(v, iup, idn, 0.005, V, np.zeros(5))


def test_outside_the_tables_fails():
    with pytest.raises(ModelError):
        pump().iup(1.5, 16)
    with pytest.raises(ModelError):
        pump().iup(0.9, 32)


def test_parameters_round_trip_and_fail_when_missing():
    p = pump(up=1.003, qx=0.4e-15)
    text = "\n".join(model.param_lines(p, 19, 1.8))
    q, code, vdd = model.from_param_lines(text)
    assert code == 19 and vdd == 1.8
    assert q.iup(0.77, 19) == pytest.approx(p.iup(0.77, 19), rel=1e-7)
    assert q.qx(1.2) == pytest.approx(p.qx(1.2), rel=1e-6)
    no_s = "\n".join(ln for ln in text.splitlines() if not ln.startswith("# param s "))
    with pytest.raises(ModelError):
        model.from_param_lines(no_s)
    with pytest.raises(ModelError):
        model.from_param_lines(text.replace("# param code 19", "# param code nineteen"))
    with pytest.raises(ModelError):
        model.from_param_lines(text + "\n# param table 1.5 2e-05")


# ---------------------------------------------------------------- the bench's plan

def test_checks_are_not_table_points():
    for vdd in (1.62, 1.8, 1.98):
        t = modelbench.table_points(vdd)
        plan = modelbench.check_plan(vdd, 18)
        assert all(min(abs(v - x) for x in t) > 0.05 for v, _ in plan)
        assert {c for _, c in plan} == {0, 16, 18, 31}
        assert t[0] == pytest.approx(0.4) and t[-1] == pytest.approx(vdd - 0.4)


def test_plain_body(tmp_path):
    body = spice.plain_body(spice.ROOT / "benches" / "dac.sp")
    assert ".include" not in body and ".control" in body and ".end\n" not in body + "\n"
    net = spice.plain_body(spice.ROOT / "benches" / "charge.sp", netlist_only=True)
    assert ".control" not in net and "Xlf lf 0 loopfilter" in net
    bad = tmp_path / "bad.sp"
    bad.write_text("title\nR1 a 0 1k\n")
    with pytest.raises(spice.SimError):
        spice.plain_body(bad)


# ---------------------------------------------------------------- the long record

def test_long_record_of_a_corner(tmp_path):
    from bohem import lockrecord
    log = tmp_path / "command.log"
    with pytest.raises(ModelError):
        lockrecord.run_corner(log)
    p = pump(up=0.995, slope_up=-0.2e-6)
    log.write_text("err_ua = 0.01\n" + "\n".join(model.param_lines(p, 16, 1.8)) + "\n")
    res = lockrecord.run_corner(log)
    assert [r[0] for r in res["rows"]] == pytest.approx([0.45, 0.9, 1.35])
    for v, _, _, f in res["rows"]:
        assert f["spo_s"] == pytest.approx(p.static_offset(v, 16), rel=0.01)
