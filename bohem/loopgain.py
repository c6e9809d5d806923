"""Loop bench of Bohem: python3 -m bohem.loopgain, run by signoff at each corner.

Tian's method on a copy of $SIGNOFF_NETLIST in which one loop is cut. Each cut is found by nets,
not by instance names (an extracted netlist renumbers its devices):
  up   the Up mirror's local loop, at the gate of its output device M3: every device whose gate is
       node A (IIN_UP) and whose drain is the mirror's output (pu), in the schematic cp_mirror_up
       or in the extracted, flat cp_core,
  dn   the Down mirror's, the same way (IIN_DN, pn),
  fol  the follower's feedback, at the gates on X of its inverting-input devices,
  srv_up, srv_dn  the servos in cp_bias that set each level shifter's current, at the gate of
       their output devices (gate suo, drain vbsn; gate sdo, drain vbsp).
At the cut a voltage source (+ on the cut gate side, - on the driving net) and a current source
into the gate side are inserted; two AC runs give the loop gain (measure.tian_loop_gain).
OUT is held at each point through a 1 H inductor from a DC source, with the loop filter on it.
Each mirror is measured steered to OUT and steered to X at OUT = 0.4 V, VDD/2 and VDD - 0.4 V; the
follower in the three steering states (idle, UP alone, DN alone) at 0.4 V, 0.7 V, VDD/2 and
VDD - 0.4 V. A case fails (the command exits non-zero) unless its operating point is the one asked
for: V(OUT) within 1 mV of the point; for a mirror, node A 100 mV from both rails and the mirror's
output current within 5% of 20 uA; for the follower, X within 50 mV of OUT; and |T| crosses 0 dB.
The servos do not see OUT or the steering: they are measured once, idle at VDD/2, and each also
prints its low-frequency loop gain (srv_gain_db). A servo pinned at a range end, below 0 dB at
every frequency, fails the run like any loop that does not cross 0 dB.
Prints pm_up_deg, pm_dn_deg, pm_fol_deg, pm_srv_deg, one line a case, the unity-gain
frequencies, and node_d_v: in each mirror case, M4's drain (node d) from its own rail.
With the argument 2 (python3 -m bohem.loopgain 2) it runs in range 2 (RANGE high) the cases of
cases(vdd, 2) and prints pm_r2_deg (both mirrors) and pm_fol_r2_deg.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass

from . import bench, measure, spice

AC = "ac dec 20 0.01 10g"   # from far below the dominant poles, so T starts near 0 deg


class CutError(measure.MeasureError):
    """The netlist could not be cut as asked."""


def logical_lines(text: str) -> list[str]:
    """The netlist's lines with SPICE continuation lines ('+ ...') joined onto the line before,
    so that one device is one line."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.lstrip().startswith("+") and out:
            out[-1] = out[-1] + " " + ln.lstrip()[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_span(lines: list[str], name: str) -> tuple[int, int] | None:
    """First and .ends line of subcircuit `name` (any case), or None if it is not defined; a
    subcircuit defined twice raises."""
    start = end = None
    for k, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            if start is not None:
                raise CutError(f"subcircuit {name} defined twice")
            start = k
        elif start is not None and end is None and tok and tok[0].lower() == ".ends":
            end = k
    if start is None:
        return None
    if end is None:
        raise CutError(f"subcircuit {name} has no .ends")
    return start, end


def _is_mos(tok: list[str]) -> bool:
    """A MOS device line: M name d g s b model, or an X instance of a kit fet (d g s b model)."""
    if len(tok) < 6:
        return False
    if tok[0][0].lower() == "m":
        return True
    return tok[0][0].lower() == "x" and "fet" in tok[5].lower()


def cut_loop(text: str, subckt: str, gate: str, drain: str | None) -> str:
    """Cut, inside `subckt`, the gate of every MOS device whose gate is net `gate` (and, when
    `drain` is given, one of whose channel ends is net `drain`), and insert Tian's sources Vtian
    (+ tian_r, - the gate net, AC {tian_v}) and Itian (into tian_r, AC {tian_i}). With `drain`,
    each cut device's channel end on that net goes through its own 0 V source Vtian_dK (+ the
    device's pin, - the net), whose currents add up to the devices' current. Devices are found by
    their nets, not by their names, so that an extracted, renumbered netlist is cut as the
    schematic is. Returns the new text and the number of devices cut."""
    lines = logical_lines(text)
    span = subckt_span(lines, subckt)
    if span is None:
        raise CutError(f"subcircuit {subckt} not found")
    start, end = span
    hits = 0
    extra = []
    for k in range(start + 1, end):
        tok = lines[k].split()
        if not _is_mos(tok) or tok[2].lower() != gate.lower():
            continue
        if drain is not None:
            ends = [j for j in (1, 3) if tok[j].lower() == drain.lower()]
            if not ends:
                continue
            tok[ends[0]] = f"tian_d{hits}"
            extra.append(f"Vtian_d{hits} tian_d{hits} {drain} 0")
        tok[2] = "tian_r"
        lines[k] = " ".join(tok)
        hits += 1
    if hits == 0:
        what = f"gate {gate}" + (f" and drain {drain}" if drain else "")
        raise CutError(f"no device in {subckt} with {what}")
    extra = [f"Vtian tian_r {gate} DC 0 AC {{tian_v}}", "Itian 0 tian_r DC 0 AC {tian_i}"] + extra
    lines[end:end] = extra
    return "\n".join(lines) + "\n", hits


@dataclass(frozen=True)
class Case:
    loop: str      # up, dn, fol
    vpt: float
    ul: int
    dl: int

    @property
    def tag(self) -> str:
        return f"{self.loop}_{self.vpt:.3f}_u{self.ul}d{self.dl}".replace(".", "p")


@dataclass(frozen=True)
class Cut:
    """Where one loop is cut: the subcircuit, the gate net, the net of the cut devices' drain
    (only for the mirrors, whose output current is read there), the hierarchy path of that
    subcircuit's instance in the bench, and the probe of the mirror's node d."""
    subckt: str
    gate: str
    drain: str | None
    path: str
    node_d: str | None = None


CORE = "xfx.xdut.xcore"
FIGURE = {"up": "pm_up", "dn": "pm_dn", "fol": "pm_fol", "srv_up": "pm_srv", "srv_dn": "pm_srv"}
# in range 2 (python3 -m bohem.loopgain 2): both mirrors under one figure, and the follower's
FIGURE_R2 = {"up": "pm_r2", "dn": "pm_r2", "fol": "pm_fol_r2"}
NODE_A = {"up": "xfx.xdut.iin_up", "dn": "xfx.xdut.iin_dn"}


def core_is_flat(text: str) -> bool:
    """True when the netlist holds cp_core as one flat subcircuit (the extracted core), False
    when the mirrors are subcircuits of their own (the schematic: cp_core instantiates
    cp_mirror_up, or cp_core comes from cells/cp_core.sp and is not in the netlist at all)."""
    lines = logical_lines(text)
    span = subckt_span(lines, "cp_core")
    if span is None:
        if subckt_span(lines, "cp_mirror_up") is None or subckt_span(lines, "cp_mirror_dn") is None:
            raise CutError("the netlist holds neither cp_core nor both mirrors")
        return False
    start, end = span
    for ln in lines[start + 1:end]:
        tok = [t for t in ln.split() if "=" not in t]
        if tok and tok[0][0].lower() == "x" and tok[-1].lower() in ("cp_mirror_up",
                                                                     "cp_mirror_dn"):
            return False
    return True


def cuts(text: str) -> dict[str, Cut]:
    """The cut of each loop in this netlist. Each mirror is cut at its output device M3, the
    device whose gate is node A (IIN) and whose drain is the mirror's output (pu or pn): in the
    schematic inside cp_mirror_up/dn, in the extracted core inside the flat cp_core, whose nets
    carry the flat names (xmup/d becomes xmup_d). The follower is cut at the gates on X, each servo
    at its output device's gate."""
    if core_is_flat(text):
        up = Cut("cp_core", "IIN_UP", "pu", CORE, f"{CORE}.xmup_d")
        dn = Cut("cp_core", "IIN_DN", "pn", CORE, f"{CORE}.xmdn_d")
    else:
        up = Cut("cp_mirror_up", "IIN", "OUT", f"{CORE}.xmup", f"{CORE}.xmup.d")
        dn = Cut("cp_mirror_dn", "IIN", "OUT", f"{CORE}.xmdn", f"{CORE}.xmdn.d")
    return {"up": up, "dn": dn,
            "fol": Cut("cp_follower", "X", None, "xfx.xdut.xfol"),
            "srv_up": Cut("cp_bias", "suo", "vbsn", "xfx.xdut.xbias"),
            "srv_dn": Cut("cp_bias", "sdo", "vbsp", "xfx.xdut.xbias")}


def cases(vdd: float, rng: int = 1) -> list[Case]:
    """Range 1: each mirror steered to OUT and to X at three points, the follower in three
    steering states at four, each servo once. Range 2 (RANGE high): each mirror steered to OUT and
    the follower with UP alone and with DN alone (the idle side's 80 uA into X) at 0.4 V, VDD/2
    and VDD - 0.4 V; the servos do not see the range."""
    out = []
    if rng == 2:
        for v in (0.4, vdd / 2, vdd - 0.4):
            out += [Case("up", v, 1, 0), Case("dn", v, 0, 1),
                    Case("fol", v, 1, 0), Case("fol", v, 0, 1)]
        return out
    for v in (0.4, vdd / 2, vdd - 0.4):
        out += [Case("up", v, 1, 0), Case("up", v, 0, 0)]
        out += [Case("dn", v, 0, 1), Case("dn", v, 0, 0)]
    for v in (0.4, 0.7, vdd / 2, vdd - 0.4):
        out += [Case("fol", v, 0, 0), Case("fol", v, 1, 0), Case("fol", v, 0, 1)]
    out += [Case("srv_up", vdd / 2, 0, 0), Case("srv_dn", vdd / 2, 0, 0)]
    return out


def body(loop: str, todo: list[Case], cut: Cut, probes: int, rng: int = 1) -> str:
    """The loop deck's netlist and .control block; `probes` is the number of drain probes that
    cut_loop inserted (the mirrors' output current is their sum); rng the range."""
    path = cut.path
    lines = [".param vpt=0.9 ul=0 dl=0 tian_v=1 tian_i=0",
             "Vdd vdd 0 {vdd}",
             "Xfx vdd out pump_fixture vnom={vdd} tup=1 tdn=1 ul={ul} dl={dl} per=1 b4=1"
             f" rg={int(rng == 2)}",
             "Vm out lf 0",
             "Xlf lf 0 loopfilter",
             "Lhold out hold 1",
             "Vhold hold 0 {vpt}",
             # gmin stepping fails at every loop-bench point before source stepping finds it
             # (docs/failures.md F20), at ~3 s an operating point: skipped
             ".options gminsteps=0",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for n, c in enumerate(todo):
        for run, (tv, ti) in enumerate(((1, 0), (0, 1))):
            lines += [f"alterparam vpt={c.vpt:.6g}", f"alterparam ul={c.ul}",
                      f"alterparam dl={c.dl}", f"alterparam tian_v={tv}",
                      f"alterparam tian_i={ti}", "reset"]
            if run == 0:
                lines += ["op", "let g_out = v(out)", "let g_x = v(xfx.xdut.x)",
                          f'echo "c{n}_vout = $&g_out"', f'echo "c{n}_vx = $&g_x"']
                if loop in NODE_A:
                    isum = " + ".join(f"i(v.{path}.vtian_d{k})" for k in range(probes))
                    lines += [f"let g_a = v({NODE_A[loop]})",
                              f"let g_i = {isum}", f"let g_d = v({cut.node_d})",
                              f'echo "c{n}_va = $&g_a"', f'echo "c{n}_iout = $&g_i"',
                              f'echo "c{n}_vd = $&g_d"']
                elif loop.startswith("srv"):
                    lines += [f"let g_s = v({path}.{cut.gate})", f'echo "c{n}_vsrv = $&g_s"']
            lines += [AC, f"let vr = real(v({path}.tian_r))", f"let vi = imag(v({path}.tian_r))",
                      f"let ir = real(i(v.{path}.vtian))", f"let ii = imag(i(v.{path}.vtian))",
                      f"wrdata {c.tag}_{run + 1}.dat vr vi ir ii"]
    lines.append(".endc")
    return "\n".join(lines)


def check_op(c: Case, n: int, g: dict[str, float], vdd: float) -> None:
    """The guards of the loop bench; raises unless the case sits at its operating point."""
    try:
        vout, vx = g[f"c{n}_vout"], g[f"c{n}_vx"]
    except KeyError as exc:
        raise measure.MeasureError(f"{c.tag}: operating point not printed ({exc})") from None
    if abs(vout - c.vpt) > 1e-3:
        raise measure.MeasureError(f"{c.tag}: V(OUT) {vout:.4f} V, not {c.vpt:.4f} V")
    if c.loop in NODE_A:
        va, iout = g[f"c{n}_va"], abs(g[f"c{n}_iout"])
        if not 0.1 < va < vdd - 0.1:
            raise measure.MeasureError(f"{c.tag}: node A at {va:.3f} V, within 100 mV of a rail")
        if abs(iout / measure.ICP - 1) > 0.05:
            raise measure.MeasureError(f"{c.tag}: output current {iout * 1e6:.2f} uA, not "
                                       f"within 5% of 20 uA")
    elif c.loop.startswith("srv"):
        # a servo's output is printed for the record; a pinned servo fails at its phase margin
        if f"c{n}_vsrv" not in g:
            raise measure.MeasureError(f"{c.tag}: servo output not printed")
    elif abs(vx - vout) > 0.05:
        raise measure.MeasureError(f"{c.tag}: X at {vx:.4f} V, {1e3 * (vx - vout):.0f} mV "
                                   f"from OUT")


def main(argv: list[str] | None = None) -> int:
    rng = spice.range_arg(sys.argv[1:] if argv is None else argv)
    figure = FIGURE_R2 if rng == 2 else FIGURE
    corner = spice.Corner.from_env()
    original = corner.netlist.read_text()
    bench.spiceinit(corner.folder)
    results = {}
    gains = {}
    node_d = []
    servo_out = {}
    plan = []
    for loop, cut in cuts(original).items():
        todo = [c for c in cases(corner.vdd, rng) if c.loop == loop]
        if not todo:
            continue
        path = corner.folder / f"cut_{loop}.spice"
        text, probes = cut_loop(original, cut.subckt, cut.gate, cut.drain)
        if cut.drain is None:
            probes = 0
        path.write_text(text)
        for c in todo:
            deck = spice.deck(corner, body(loop, [c], cut, probes, rng),
                              f"bohem loop {loop}: {c.tag}", netlist=path)
            plan.append(([c], deck, f"loop_{c.tag}"))
    # one ngspice process a case, side by side (bohem.bench.side_by_side)
    outs = bench.side_by_side([lambda d=d, n=n: spice.run(corner.folder, d, n)
                               for _, d, n in plan])
    for (todo, _, _), out in zip(plan, outs):
        g = measure.parse_figures(out)
        for n, c in enumerate(todo):
            check_op(c, n, g, corner.vdd)
            if c.loop.startswith("srv"):
                servo_out[c] = g[f"c{n}_vsrv"]
            if c.loop in NODE_A:
                vd = g[f"c{n}_vd"]
                node_d.append(corner.vdd - vd if c.loop == "up" else vd)
            names = ["vr", "vi", "ir", "ii"]
            r1 = measure.read_wrdata(corner.folder / f"{c.tag}_1.dat", names)
            r2 = measure.read_wrdata(corner.folder / f"{c.tag}_2.dat", names)
            t = measure.tian_loop_gain(r1["vr"] + 1j * r1["vi"], r1["ir"] + 1j * r1["ii"],
                                       r2["vr"] + 1j * r2["vi"], r2["ir"] + 1j * r2["ii"])
            if c.loop.startswith("srv"):
                gains[c] = 20 * math.log10(abs(t[0]))
            try:
                pm, ugf = measure.phase_margin(r1["scale"], t)
            except measure.MeasureError as exc:
                raise measure.MeasureError(f"{c.tag}: {exc}") from None
            results[c] = (pm, ugf)
    for c, (pm, ugf) in results.items():
        print(f"# {c.loop} at {c.vpt:.3f} V, UP={c.ul} DN={c.dl}: PM {pm:.1f} deg, "
              f"UGF {ugf / 1e6:.3f} MHz")
    if rng == 1:
        for v in node_d:
            print(f"node_d_v = {v:.5f}")
    for c, g in gains.items():
        print(f"# {c.loop}: loop gain {g:.1f} dB at {AC.split()[3]} Hz, amplifier output at "
              f"{servo_out[c]:.3f} V")
        print(f"srv_gain_db = {g:.3f}")
    for fig in dict.fromkeys(figure.values()):
        for c, (pm, ugf) in results.items():
            if figure[c.loop] == fig:
                print(f"{fig}_deg = {pm:.3f}")
        for c, (pm, ugf) in results.items():
            if figure[c.loop] == fig:
                print(f"ugf_{fig[3:]}_mhz = {ugf / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    spice.command(main, "bohem.loopgain")
