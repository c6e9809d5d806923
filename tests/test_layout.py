"""The core's layout script: common-centroid order of the matched rows, the drawn gates against the
device table, the port labels, and the picture script refusing a missing GDS."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_script():
    spec = importlib.util.spec_from_file_location("cp_core_layout", ROOT / "layout" / "cp_core.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def centroids(rows):
    """mean finger position of each unit over all rows, and the array's centre"""
    pos = {}
    for row in rows:
        for i, u in enumerate(row):
            pos.setdefault(u, []).append(i)
    centre = (len(rows[0]) - 1) / 2
    return {u: sum(p) / len(p) for u, p in pos.items()}, centre


@pytest.mark.parametrize("nfr", [2, 4])
def test_matched_rows_share_one_centroid(nfr):
    rows = load_script().cc_rows(nfr)
    assert len(rows) == 2
    for row in rows:
        assert row[0] == "D" and row[-1] == "D"
        assert [row.count(u) for u in "AMB"] == [nfr] * 3
    c, centre = centroids(rows)
    for u in "AMBD":
        assert c[u] == pytest.approx(centre, abs=1e-12)


def test_centroid_check_sees_rows_in_the_same_order():
    # the same order in both rows puts A left of centre and B right, by nfr fingers
    nfr = 2
    row = ["D"] + ["A"] * nfr + ["M"] * nfr + ["B"] * nfr + ["D"]
    c, centre = centroids([row, row])
    assert c["A"] == pytest.approx(centre - nfr)
    assert c["B"] == pytest.approx(centre + nfr)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "cp_core.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "cp_core.py"), str(out)], check=True,
                   cwd=ROOT, capture_output=True)
    ly = db.Layout()
    ly.read(str(out))
    return ly


def gates(ly, l_um):
    """(width along x, height) of each transistor gate (poly over diffusion) of length l_um"""
    top = ly.cell("cp_core")
    poly = db.Region(top.begin_shapes_rec(ly.find_layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(ly.find_layer(65, 20)))
    out = []
    for p in (poly & diff).each():
        b = p.bbox()
        if abs(b.width() * ly.dbu - l_um) < 1e-6:
            out.append((round(b.width() * ly.dbu, 3), round(b.height() * ly.dbu, 3)))
    return out


def test_matched_fingers_follow_the_table(gds):
    mod = load_script()
    for side in (mod.UP, mod.DN):
        d = side["m24"]
        g = gates(gds, d["l"])
        w = d["w"] / (2 * d["nfr"])
        # two rows, each 3 units of nfr fingers and a dummy at each end; every finger w wide
        assert len(g) == 2 * (3 * d["nfr"] + 2)
        assert all(h == pytest.approx(w) for _, h in g)
        # the active fingers add up to M2 + M4A + M4B
        assert (len(g) - 4) * w == pytest.approx(3 * d["w"])


def test_every_port_is_labelled_in_the_top_cell(gds):
    top = gds.cell("cp_core")
    names = set()
    for layer in ((68, 5), (69, 5)):
        li = gds.find_layer(*layer)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                names.add(s.text_string)
    assert names == set(load_script().PORTS)


def test_plot_refuses_a_missing_gds(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"), str(tmp_path / "none.gds"),
                        str(tmp_path / "x.png")], cwd=ROOT, capture_output=True)
    assert r.returncode != 0
    assert not (tmp_path / "x.png").exists()
