"""The command benches refuse to run outside signoff, and a deck that ngspice rejects fails."""
import pytest

from bohem import spice


def test_corner_needs_signoff_environment(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(spice.SimError):
        spice.Corner.from_env()


def test_corner_missing_files_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(spice.SimError):
        spice.Corner.from_env()


def test_run_fails_on_ngspice_error(tmp_path):
    with pytest.raises(spice.SimError):
        spice.run(tmp_path, "bad deck\nR1 a 0 1k\nX1 a b no_such_subckt\n.op\n.end\n", "bad")


def test_run_passes_a_good_deck(tmp_path):
    out = spice.run(tmp_path, "good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                            "echo \"ia = $&i(v1)\"\n.endc\n.end\n", "good")
    assert "ia = -0.001" in out


def _config(tmp_path, body):
    p = tmp_path / "bohem.toml"
    p.write_text(body)
    return p


def test_levels_add_the_schematic_core_only_when_the_netlist_has_none(tmp_path):
    cfg = _config(tmp_path, '[library]\ncells = ["cp_bias"]\nschematic = "cells/{cell}.sp"\n')
    assert spice.levels("* cells\n.subckt cp_bias a b\n.ends\n", cfg) == \
        ["cells/cp_core.sp", "cells/cp_top.sp"]
    assert spice.levels("* cells\n.SUBCKT cp_core VDD VSS\n.ends\n", cfg) == ["cells/cp_top.sp"]


def test_levels_fail_when_a_drawn_core_is_missing(tmp_path):
    cfg = _config(tmp_path, '[library]\ncells = ["cp_bias"]\nschematic = "cells/{cell}.sp"\n'
                            '[[cell]]\nname = "cp_core"\nlayout = "build/layout/cp_core.gds"\n')
    assert spice.levels(".subckt cp_core VDD VSS\n.ends\n", cfg) == ["cells/cp_top.sp"]
    with pytest.raises(spice.SimError):
        spice.levels(".subckt cp_core_x VDD VSS\n.ends\n", cfg)


def test_levels_fail_on_a_garbled_configuration(tmp_path):
    with pytest.raises(spice.SimError):
        spice.levels("* cells\n", _config(tmp_path, "[library\ncells = \n"))
    with pytest.raises(spice.SimError):
        spice.levels("* cells\n", tmp_path / "missing.toml")
