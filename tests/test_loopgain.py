"""Tests of the loop bench's netlist cut and of Tian's method as bohem.loopgain wires it."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bohem import loopgain, measure

CASES = Path(__file__).parent / "cases"


def test_cut_mirror_gate_and_drain():
    text = (CASES / "cut_mirror.spice").read_text()
    out, hits = loopgain.cut_loop(text, "cp_mirror_up", "IIN", "OUT")
    assert hits == 1
    lines = out.splitlines()
    assert "XM3 tian_d0 tian_r d VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1" in lines
    assert "Vtian tian_r IIN DC 0 AC {tian_v}" in lines
    assert "Itian 0 tian_r DC 0 AC {tian_i}" in lines
    assert "Vtian_d0 tian_d0 OUT 0" in lines
    # inside the subcircuit, before its .ends; the compensation cap stays on node A
    assert lines.index("Vtian_d0 tian_d0 OUT 0") < lines.index(".ends cp_mirror_up")
    assert "XC1 IIN VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in lines
    # the other subcircuit is untouched
    assert "XMINVN n1 X tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1" in lines


def test_cut_follower_all_inverting_gates():
    text = (CASES / "cut_mirror.spice").read_text()
    out, hits = loopgain.cut_loop(text, "cp_follower", "X", None)
    assert hits == 2
    assert "XMINVN n1 tian_r tail VSS sky130_fd_pr__nfet_01v8 w=10 l=1" in out
    assert "XMINVP p1 tian_r ptail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1" in out
    assert "XMNONN n2 OUT tail VSS" in out          # the non-inverting input is not cut
    assert "Vtian tian_r X DC 0 AC {tian_v}" in out
    assert "Vtian_d" not in out


@pytest.mark.parametrize("subckt,gate,drain", [
    ("cp_mirror_dn", "IIN", "OUT"),         # no such subcircuit
    ("cp_mirror_up", "VCAS", "OUT"),        # no device with that gate
    ("cp_mirror_up", "IIN", "VDD"),         # M3's body is VDD, not a channel end
    ("cp_follower", "OUT", "X"),            # gates on OUT, but no channel end on X
])
def test_cut_refuses(subckt, gate, drain):
    text = (CASES / "cut_mirror.spice").read_text()
    with pytest.raises(loopgain.CutError):
        loopgain.cut_loop(text, subckt, gate, drain)


def test_cut_flat_renumbered_core():
    """The extracted core: one flat cp_core, devices renamed, M3 in two fingers (one with its
    channel ends swapped, one on a continuation line), nets with flat names."""
    text = (CASES / "flat_core.spice").read_text()
    assert loopgain.core_is_flat(text)
    cs = loopgain.cuts(text)
    assert (cs["up"].subckt, cs["up"].gate, cs["up"].drain) == ("cp_core", "IIN_UP", "pu")
    assert cs["up"].node_d == "xfx.xdut.xcore.xmup_d"
    assert cs["dn"].node_d == "xfx.xdut.xcore.xmdn_d"
    out, hits = loopgain.cut_loop(text, "cp_core", "IIN_UP", "pu")
    assert hits == 2
    lines = out.splitlines()
    assert "X1 tian_d0 tian_r xmup_d VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=1" \
        in lines
    assert ("X2 xmup_d tian_r tian_d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 "
            "w=10 l=1") in lines
    assert "Vtian_d0 tian_d0 pu 0" in lines and "Vtian_d1 tian_d1 pu 0" in lines
    # M1 (gate VCASP, drain IIN_UP), the switch on pu, the MIM and the resistor are not cut
    assert "X3 IIN_UP VCASP xmup_b VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=40 l=2" \
        in lines
    assert "X6 OUT gpmain pu VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.35" \
        in lines
    assert "X5 IIN_UP VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50" in lines
    out, hits = loopgain.cut_loop(text, "cp_core", "IIN_DN", "pn")
    assert hits == 1 and "X4 tian_d0 tian_r xmdn_d VSS" in out


def test_core_hierarchical_when_mirrors_are_subcircuits():
    text = (CASES / "cut_mirror.spice").read_text()
    hier = text + ".subckt cp_mirror_dn VDD VSS IIN VCAS IBS OUT\n.ends cp_mirror_dn\n"
    assert not loopgain.core_is_flat(hier)
    assert loopgain.cuts(hier)["up"].node_d == "xfx.xdut.xcore.xmup.d"
    core = hier + (".subckt cp_core VDD VSS IIN_UP IIN_DN VCASP VCASN IBS_N IBS_P UP DN OUT X\n"
                   "XMUP VDD VSS IIN_UP VCASP IBS_N pu cp_mirror_up\n.ends cp_core\n")
    assert not loopgain.core_is_flat(core)
    with pytest.raises(loopgain.CutError):
        loopgain.core_is_flat("* nothing\n")


def test_cases_cover_states_and_points():
    cs = loopgain.cases(1.8)
    assert {(c.ul, c.dl) for c in cs if c.loop == "up"} == {(1, 0), (0, 0)}
    assert {(c.ul, c.dl) for c in cs if c.loop == "dn"} == {(0, 1), (0, 0)}
    assert {(c.ul, c.dl) for c in cs if c.loop == "fol"} == {(0, 0), (1, 0), (0, 1)}
    assert sorted({round(c.vpt, 3) for c in cs if c.loop == "fol"}) == [0.4, 0.7, 0.9, 1.4]
    assert sorted({round(c.vpt, 3) for c in cs if c.loop == "dn"}) == [0.4, 0.9, 1.4]
    assert [c.loop for c in cs if c.loop.startswith("srv")] == ["srv_up", "srv_dn"]


def test_check_op_guards():
    c = loopgain.Case("up", 0.4, 1, 0)
    good = {"c0_vout": 0.4002, "c0_vx": 0.4, "c0_va": 0.9, "c0_iout": 19.8e-6}
    loopgain.check_op(c, 0, good, 1.8)
    for key, bad in (("c0_vout", 0.402), ("c0_va", 1.75), ("c0_va", 0.05),
                     ("c0_iout", 18.5e-6), ("c0_iout", 21.5e-6)):
        g = dict(good, **{key: bad})
        with pytest.raises(measure.MeasureError):
            loopgain.check_op(c, 0, g, 1.8)
    with pytest.raises(measure.MeasureError):
        loopgain.check_op(c, 0, {"c0_vout": 0.4}, 1.8)
    s = loopgain.Case("srv_dn", 0.9, 0, 0)
    loopgain.check_op(s, 0, {"c0_vout": 0.9, "c0_vx": 0.9, "c0_vsrv": 0.8}, 1.8)
    with pytest.raises(measure.MeasureError):
        loopgain.check_op(s, 0, {"c0_vout": 0.9, "c0_vx": 0.9}, 1.8)
    f = loopgain.Case("fol", 0.7, 0, 0)
    loopgain.check_op(f, 0, {"c0_vout": 0.7, "c0_vx": 0.71}, 1.8)
    with pytest.raises(measure.MeasureError):
        loopgain.check_op(f, 0, {"c0_vout": 0.7, "c0_vx": 0.8}, 1.8)


DECK = """tian orientation
* driver: gm = 1 mS into RL = 100 kOhm || CL = 1 pF, inverting; load: Rin = 1 MOhm at r
.param tian_v=1 tian_i=0
G1 l 0 r 0 1m
RL l 0 100k
CL l 0 1p
Rin r 0 1meg
Vtian r l DC 0 AC {tian_v}
Itian 0 r DC 0 AC {tian_i}
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1g
let vr = real(v(r))
let vi = imag(v(r))
let ir = real(i(vtian))
let ii = imag(i(vtian))
wrdata t1.dat vr vi ir ii
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 10 1k 1g
let vr = real(v(r))
let vi = imag(v(r))
let ir = real(i(vtian))
let ii = imag(i(vtian))
wrdata t2.dat vr vi ir ii
.endc
.end
"""


def test_tian_orientation_in_ngspice(tmp_path):
    (tmp_path / "t.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True,
                   timeout=60)
    names = ["vr", "vi", "ir", "ii"]
    r1 = measure.read_wrdata(tmp_path / "t1.dat", names)
    r2 = measure.read_wrdata(tmp_path / "t2.dat", names)
    t = measure.tian_loop_gain(r1["vr"] + 1j * r1["vi"], r1["ir"] + 1j * r1["ii"],
                               r2["vr"] + 1j * r2["vi"], r2["ir"] + 1j * r2["ii"])
    # T = gm * (RL || CL) * Rin / (Rin + RL || CL): 90.9 at low frequency, one pole at
    # 1 / (2 pi (RL || Rin) CL) = 1.75 MHz
    assert t[0].real == pytest.approx(1e-3 * 1e5 * 1e6 / 1.1e6, rel=1e-3)
    assert abs(np.angle(t[0], deg=True)) < 1
    f = r1["scale"]
    k = int(np.argmin(np.abs(f - 1.75e6)))
    assert abs(t[k]) == pytest.approx(90.9 / np.sqrt(1 + (f[k] / 1.75e6) ** 2), rel=0.02)
    pm, ugf = measure.phase_margin(f, t)
    assert pm == pytest.approx(90, abs=2)
    assert ugf == pytest.approx(90.9 * 1.75e6, rel=0.05)
