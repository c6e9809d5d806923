"""An operating point that only ngspice's transient fallback found fails a bench: in a command
bench's run (bohem.spice.run) and in a plain deck's post (bohem.post reads the deck's run.log)."""
import shutil
from pathlib import Path

import pytest

from bohem import measure, post, spice

CASES = Path(__file__).resolve().parent / "cases" / "oplog"


@pytest.mark.parametrize("case", ["newton", "source_stepping"])
def test_operating_point_found_by_newton_or_stepping_passes(case):
    assert spice.op_fallback((CASES / f"{case}.log").read_text()) is None


@pytest.mark.parametrize("case,line", [("transient", "Warning: source stepping failed"),
                                       ("transient_only", "Note: Transient op started"),
                                       ("source_failed", "Warning: source stepping failed")])
def test_transient_fallback_is_found(case, line):
    assert spice.op_fallback((CASES / f"{case}.log").read_text()) == line


def test_run_fails_when_ngspice_falls_back_to_a_transient(tmp_path):
    # Newton iteration, gmin and source stepping switched off: ngspice goes straight to its
    # transient operating point, which must fail the run although ngspice reports success
    deck = ("fallback\nV1 a 0 1\nR1 a b 1k\nD1 b 0 dmod\n.model dmod d\n"
            ".option noopiter gminsteps=0 srcsteps=0\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimError, match="transient fallback"):
        spice.run(tmp_path, deck, "fallback")
    # the same deck with Newton iteration passes
    spice.run(tmp_path, deck.replace(".option noopiter gminsteps=0 srcsteps=0\n", ""), "newton")


def _folder(tmp_path, case):
    shutil.copy(CASES / f"{case}.log", tmp_path / "run.log")
    return tmp_path


@pytest.mark.parametrize("case", ["newton", "source_stepping"])
def test_post_accepts_a_clean_log(tmp_path, case):
    post.check_log(_folder(tmp_path, case))


@pytest.mark.parametrize("case", ["transient", "transient_only", "source_failed"])
def test_post_fails_on_the_fallback(tmp_path, case):
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        post.check_log(_folder(tmp_path, case))


def test_post_fails_without_the_log(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        post.check_log(tmp_path)


def test_post_main_stops_on_the_fallback_before_reading_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(_folder(tmp_path, "transient")))
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        post.main(["pump"])


def test_post_log_mode_checks_the_log_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(_folder(tmp_path, "source_stepping")))
    assert post.main(["log"]) == 0
    monkeypatch.setenv("SIGNOFF_DIR", str(_folder(tmp_path, "transient")))
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        post.main(["log"])



def _sources_on_out(text: str) -> list[list[str]]:
    """The V, E and B elements of a deck's top level with OUT as one of their two nodes, split into
    fields (comments, dot lines, continuations and control text left out)."""
    rows, control = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            control = True
        if low.startswith(".endc"):
            control = False
            continue
        if control or not low or low[0] in "*.+":
            continue
        fields = low.split()
        if fields[0][0] in "veb" and "out" in fields[1:3]:
            rows.append(fields)
    return rows


def test_follower_bench_holds_out_with_sources_that_source_stepping_scales():
    # ngspice's source stepping scales independent sources (and with them linear controlled ones),
    # a B source only in a transient's operating point: a B source holding OUT kept it above VDD
    # while VDD was stepped up, and points of the sweep fell to the transient fallback (F27)
    text = (Path(__file__).resolve().parents[1] / "benches" / "follower.sp").read_text()
    held = _sources_on_out(text)
    assert held and not [r for r in held if r[0].startswith("b")], held
    # the guard sees a B source on OUT when there is one
    bad = text.replace("Ehold out lo frac 0 {vdd - 0.8}", "Bhold out lo V = v(frac) * ({vdd} - 0.8)")
    assert bad != text
    assert [r for r in _sources_on_out(bad) if r[0] == "bhold"]
