"""bohem.runtimes on run folders made here with known start and end times."""
import os

import pytest

from bohem import runtimes
from bohem.measure import MeasureError

CORNERS = {"tt", "fast_hot"}


def _run(root, rel, start, end):
    folder = root / rel
    folder.mkdir(parents=True, exist_ok=True)
    cmd, log = folder / "command.log.cmd", folder / "command.log"
    cmd.write_text("cd x && y\n")
    log.write_text("")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_table_sums_groups_and_orders(tmp_path):
    _run(tmp_path, "spec/window/tt", 1000, 1060)
    _run(tmp_path, "spec/window/fast_hot", 1000, 1090)
    _run(tmp_path, "spec/trim/tt_sample_1", 1100, 1120)
    _run(tmp_path, "spec/trim/tt_sample_2", 1120, 1300)
    rows = {r[0]: r[1:] for r in runtimes.table(tmp_path, CORNERS)}
    assert rows["spec/window"] == (2, 150, 90, 90)
    assert rows["spec/trim"] == (2, 200, 180, 200)
    # the costliest first, whichever order the folders come in
    assert [r[0] for r in runtimes.table(tmp_path, CORNERS)] == ["spec/trim", "spec/window"]


def test_longest_is_the_longest_in_either_order(tmp_path):
    _run(tmp_path, "spec/loop/tt", 0, 10)
    _run(tmp_path, "spec/loop/fast_hot", 0, 30)
    assert runtimes.table(tmp_path, CORNERS)[0][3] == 30
    _run(tmp_path / "b", "spec/loop/tt", 0, 30)
    _run(tmp_path / "b", "spec/loop/fast_hot", 0, 10)
    assert runtimes.table(tmp_path / "b", CORNERS)[0][3] == 30


def test_missing_log_empty_or_absent_folder_fail(tmp_path):
    _run(tmp_path, "spec/pump/tt", 0, 5)
    (tmp_path / "spec/pump/tt/command.log").unlink()
    with pytest.raises(MeasureError):
        runtimes.table(tmp_path, CORNERS)
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError):
        runtimes.table(tmp_path / "empty", CORNERS)
    with pytest.raises(MeasureError):
        runtimes.table(tmp_path / "nowhere", CORNERS)


def test_end_before_start_fails(tmp_path):
    _run(tmp_path, "spec/pump/tt", 50, 10)
    with pytest.raises(MeasureError):
        runtimes.table(tmp_path, CORNERS)
