"""The datasheet generator (bohem.datasheet) on a small synthetic run folder: the least, typical
and greatest figure of a row in both orders, the whole datasheet written, and a missing or
garbled input that must stop it before anything is written."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from bohem import bench, datasheet, post, window

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = CASES / "signoff" / "bohem.toml"
VDD = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
SAMPLES = 3


def _wrdata(path, t, *cols):
    header = " time " + " ".join(f"c{k}" for k in range(len(cols)))
    rows = [" ".join(f"{x:.9e}" for x in row) for row in zip(t, *cols)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def _folder(run, bench_name, corner):
    d = run / "spec" / bench_name / corner
    d.mkdir(parents=True)
    return d


def make_run(root: Path) -> Path:
    """A run folder with every input the datasheet reads, at the stand-in configuration's three
    corners and three samples."""
    run = root / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    for corner, vdd in VDD.items():
        lines, mism = [], []
        for k, v in enumerate(window.points(vdd)):
            iu, idn = 20.1 - 0.02 * k, 19.9 + 0.02 * k
            # as the window bench prints it: each mean with its settled part's span of V(OUT)
            lines.append(f"# point {v:.3f} V: Iup {iu:.4f} uA at mean V(OUT) {v:.4f} V "
                         f"(settled part {v - 0.013:.4f} to {v + 0.012:.4f} V), "
                         f"Idn {idn:.4f} uA at mean V(OUT) {v + 0.001:.4f} V "
                         f"(settled part {v + 0.013:.4f} to {v - 0.012:.4f} V)")
            mism.append(f"mismatch_pct = {100 * (iu - idn) / 20:.5f}")
        text = "\n".join(lines + mism + ["flatness_pct = 0.5", "window_code = 17"]) + "\n"
        (_folder(run, "window", corner) / "command.log").write_text(text)
        dac = ["code iup"] + [f"{c} {20e-6 * (0.92 + c / 200):.6e}" for c in range(32)]
        (_folder(run, "dac", corner) / "dac.txt").write_text("\n".join(dac) + "\n")
    for n in range(1, SAMPLES + 1):
        (_folder(run, "trim", f"tt_sample_{n}") / "command.log").write_text(
            f"untrimmed_pct = {n - 2.5}\ntrimmed_pct = 0.1\ncode = {18 - n}\n"
            f"trimmed_lo_pct = 1.0\ntrimmed_hi_pct = -0.4\ntrim_clamped = 0\n")
    # one UP and one DN pulse of 20 uA, rising with a 1 ns time constant
    pump = _folder(run, "pump", "tt")
    t = np.linspace(0, bench.T_STOP, 5101)
    on = (t >= bench.T_EDGE) & (t < bench.T_EDGE + bench.WIDTH)
    i = np.where(on, 20e-6 * (1 - np.exp(-(t - bench.T_EDGE) / 1e-9)), 0.0)
    v = np.full_like(t, 0.9)
    _wrdata(pump / "pump_up.dat", t, i, v, v)
    _wrdata(pump / "pump_dn.dat", t, -i, v, v)
    # OUT at a rail for 5 us, back to VDD/2 (10 ns or 1 V/us), the current 8 uA while wound up,
    # then 1.1 x Icp decaying to Icp
    rec = _folder(run, "recovery", "tt")
    t = np.linspace(0, post.REC_T_STOP, 4001)
    after = t >= post.REC_T_RETURN
    i = np.where(after, 20e-6 * (1 + 0.1 * np.exp(-(t - post.REC_T_RETURN) / 0.1e-6)), 8e-6)
    for name in post.REC_RUNS:
        hold = VDD["tt"] - 0.05 if name.startswith("up") else 0.05
        tfall = (VDD["tt"] / 2 - 0.05) * 1e-6 if name.endswith("slow") else 10e-9
        x = np.clip((t - post.REC_T_RETURN) / tfall, 0, 1)
        sign = 1 if name.startswith("up") else -1
        _wrdata(rec / f"recovery_{name}.dat", t, sign * i, hold + (VDD["tt"] / 2 - hold) * x)
    return run


def _build(tmp_path, run):
    """The datasheet into tmp_path/out, with stand-ins for the other targets' pictures."""
    out = tmp_path / "out"
    extra = tmp_path / "extra"
    extra.mkdir(exist_ok=True)
    for name in ("lock_record.png", "layout.png"):
        (extra / name).write_bytes(datasheet.PNG_MAGIC + b"stand-in")
    (extra / "lock-record.md").write_text("# stand-in\n")
    datasheet.build(run, "test run", out / "datasheet.md", out, CONFIG, extra / "lock_record.png",
                    extra / "lock-record.md", extra / "layout.png")
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_both_orders(order):
    vals = [datasheet.Value(w, x, "%", "schematic")
            for w, x in [("tt", 1.0), ("slow_cold", 3.0), ("fast_hot", -2.0)]][::order]
    s = datasheet.summarize(vals)
    assert (s.lo, s.lo_where) == (-2.0, "fast_hot")
    assert (s.hi, s.hi_where) == (3.0, "slow_cold")
    assert s.typ == [1.0] and s.count == 3
    # samples are not the typical value; a statistic at tt is
    s = datasheet.summarize([datasheet.Value("tt sample 1", 0.2, "%", "schematic"),
                             datasheet.Value("tt, sigma of 30 samples", 1.2, "%", "schematic")])
    assert s.typ == [1.2]


def test_datasheet_of_a_synthetic_run(tmp_path):
    out = _build(tmp_path, make_run(tmp_path))
    text = (out / "datasheet.md").read_text()
    assert text.startswith("# Bohem charge pump: datasheet\n\nGenerated by `make datasheet`")
    # the run is named, not the folder it ran in (a clone's temporary folder means nothing later)
    assert str(tmp_path) not in text
    rows = {ln.split(" | ")[0].lstrip("| "): ln for ln in text.splitlines()
            if ln.startswith("| ") and " | " in ln}
    # values.csv lists icp as slow_cold 3.0, tt 1.0, fast_hot 0.5
    assert "| 0.5 % (fast_hot) | 1 % | 3 % (slow_cold) | at most 5 % |" in rows["icp"]
    assert "extracted core (other blocks schematic)" in rows["icp"]
    assert "no figure in this run" in rows["model_agreement"]
    assert "model, from block runs of the extracted core" in rows["model_agreement"]
    assert "| 3 samples at tt | -0.25 % (tt sample 2) | - | 0.1 % (tt sample 1) |" \
        in rows["trim_samples"]
    assert "| 0.45 to 0.55 % |" in rows["dac_lsb"]
    # the window bench's code, mismatch range (+1% at 0.4 V, -0.6% at VDD - 0.4 V) and flatness
    assert "| slow_cold | 17 | -0.6 to 1 | 0.5 |" in text
    # the trim samples before (-1.5, -0.5, 0.5) and after (0.1 each) the trim, codes 17, 16, 15
    assert "from -1.5 to 0.5 % before the trim" in text and "from 0.1 to 0.1 % after it" in text
    assert "codes kept 15 to 17; no sample clamped." in text
    for name in ("ds_window_currents", "ds_window_mismatch", "ds_trim_transfer",
                 "ds_trim_samples", "ds_pump_pulses", "ds_recovery"):
        png = out / f"{name}.png"
        assert f"]({name}.png)" in text
        assert png.read_bytes()[:8] == datasheet.PNG_MAGIC and png.stat().st_size < 60_000


def test_missing_values_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv: no such file"):
        _build(tmp_path, run)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("line", ["icp,tt,1.0x,%,schematic", "icp,tt,1.0,%",
                                  "icq,tt,1.0,%,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    run = make_run(tmp_path)
    with (run / "spec" / "values.csv").open("a") as f:
        f.write(line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 18"):
        _build(tmp_path, run)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("bench_name, corner", [("window", "fast_hot"), ("trim", "tt_sample_3"),
                                                ("recovery", "tt")])
def test_missing_bench_folder_fails(tmp_path, bench_name, corner):
    run = make_run(tmp_path)
    shutil.rmtree(run / "spec" / bench_name / corner)
    with pytest.raises(datasheet.DatasheetError, match=f"{bench_name}/{corner}: no such bench"):
        _build(tmp_path, run)
    assert not (tmp_path / "out").exists()


def test_garbled_logs_limits_and_missing_pictures_fail(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "window" / "tt" / "command.log"
    good = log.read_text()
    # a point's current that no longer agrees with its printed mismatch
    log.write_text(good.replace("Iup 20.1000 uA", "Iup 21.1000 uA", 1))
    with pytest.raises(datasheet.DatasheetError, match="does not agree"):
        _build(tmp_path, run)
    log.write_text(good)
    (run / "spec" / "pump" / "tt" / "pump_dn.dat").unlink()
    with pytest.raises(datasheet.DatasheetError, match="pump_dn.dat: no such file"):
        _build(tmp_path, run)
    # a limits file that does not parse
    cfg = tmp_path / "cfg"
    shutil.copytree(CASES / "signoff", cfg / "signoff")
    lim = cfg / "signoff" / "bohem.limits.toml"
    lim.write_text(lim.read_text().replace("max = 5\n", "max = = 5\n"))
    with pytest.raises(datasheet.DatasheetError, match="does not parse"):
        datasheet.load_config(cfg / "signoff" / "bohem.toml")
    # the lock record, made by another target, is missing
    with pytest.raises(datasheet.DatasheetError, match="lock-and-ripple"):
        datasheet.build(run, "test run", tmp_path / "o" / "d.md", tmp_path / "o", CONFIG,
                        tmp_path / "none.png", tmp_path / "none.md", tmp_path / "none.png")
    assert not (tmp_path / "out").exists() and not (tmp_path / "o").exists()


def test_window_point_line_with_a_garbled_span_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "window" / "tt" / "command.log"
    if not log.exists():
        log = next((run / "spec" / "window").glob("*/command.log"))
    text = log.read_text().replace("(settled part", "(settled prt", 1)
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="unparsed point line"):
        datasheet.read_window(run, {"name": log.parent.name})
