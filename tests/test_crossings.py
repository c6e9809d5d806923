"""The crossings record quotes signoff's row lines; it judges nothing itself."""
import subprocess

from bohem import crossings

SIM_OUT = """window ff_hot_low: mismatch_pct=-0.5..2.3, flatness_pct=2.6
row mismatch_window, missed on the schematic: 2.3 % (at least -2, at most 2) at ff_hot_low
row flatness, met on the schematic: 1.6 % (at most 2) at ff_hot_low
row power, met on the schematic: 300 uW (at most 500) at ff_hot_low
Not a sign-off. Schematic of cp_bias
"""


def test_parse_rows_keeps_order_and_skips_typical_only_rows():
    rows = crossings.parse_rows(SIM_OUT, {"power"})
    assert rows == [("mismatch_window", "missed on the schematic: 2.3 % (at least -2, at most 2) "
                                        "at ff_hot_low"),
                    ("flatness", "met on the schematic: 1.6 % (at most 2) at ff_hot_low")]


def test_parse_rows_of_garbled_output_is_empty():
    assert crossings.parse_rows("rows mismatch_window met\nrow\n", set()) == []


def test_crossings_are_not_the_locked_corners():
    names = [c["name"] for c in crossings.crossing_corners()]
    assert not set(names) & crossings.LOCKED
    assert {"sf", "fs", "ff_hot_low", "ss_cold_low_plow", "ff_hot_high_phigh",
            "ss_cold_high"} <= set(names)


def test_typical_only_rows_are_known():
    skip = crossings.tt_only_rows()
    assert {"icp_tt", "power", "trim_samples"} <= skip
    assert "flatness" not in skip


def _fake(stdout, code):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, code, stdout=stdout, stderr="")
    return run


def test_failed_or_silent_bench_is_recorded_as_failure(monkeypatch):
    monkeypatch.setattr(subprocess, "run", _fake("window sf: crashed\n", 1))
    res = crossings.run_bench("window", ["sf"], set())
    assert res["sf"][0][0] == "(bench)" and res["sf"][0][1].startswith("failed, exit 1")
    monkeypatch.setattr(subprocess, "run", _fake("nothing at all\n", 0))
    res = crossings.run_bench("window", ["sf"], set())
    assert res["sf"][0][1].startswith("failed, exit 0")
    monkeypatch.setattr(subprocess, "run", _fake(SIM_OUT, 0))
    res = crossings.run_bench("window", ["sf"], {"power"})
    assert [r for r, _ in res["sf"]] == ["mismatch_window", "flatness"]


def test_timeout_is_a_failure(monkeypatch):
    def run(*args, **kwargs):
        raise subprocess.TimeoutExpired(args, 1)
    monkeypatch.setattr(subprocess, "run", run)
    res = crossings.run_bench("loop", ["fs"], set())
    assert res["fs"][0][1].startswith("failed: timed out")


def test_record_names_paths_from_the_project_root(monkeypatch):
    where = str(crossings.ROOT)
    said = (f"follower ff_hot_low: bohem.post: no operating point; see {where}/build/signoff/"
            "crossings.sim.follower/spec/follower/ff_hot_low/run.log\n")
    monkeypatch.setattr(subprocess, "run", _fake(said, 1))
    res = crossings.run_bench("follower", ["ff_hot_low"], set())
    text = res["ff_hot_low"][0][1]
    assert where not in text
    assert "see build/signoff/crossings.sim.follower/spec/follower/ff_hot_low/run.log" in text
    assert crossings.from_root(f"in {where}", crossings.ROOT) == "in ."
