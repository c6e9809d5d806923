"""cp_core layout: both super-Wilson mirrors and the switch quad, drawn with klayout.db.

Run with $PYTHON_EXE (it has the klayout module):  $PYTHON_EXE layout/cp_core.py [out.gds]
Writes build/layout/cp_core.gds, top cell cp_core, in um on the sky130 layers.

Plan, bottom to top: VSS rail; Down mirror (two common-centroid rows of M2/M4A/M4B, then a row
with XRL, the shifters in their own n-well on s, M1, XRS and M3); the switch band (an NMOS row and
a PMOS row of drivers and the switch twins); the Up mirror (a row with XRL, the shifter in an
isolated p-well on its source s, XRS, M1 and M3, then the two common-centroid rows); VDD rail.
Each mirror's MIM lies over it. Every row brings its source/drain contacts down to met2 buses
below it (one level a net) and its gates up to met2 buses above it; met1 trunks at the left (ports and nets that join
rows) and at the right (rails, PU, PN, OUT, X) join the buses. Ports IIN_UP, IIN_DN, VCASP, VCASN,
IBS_N, IBS_P, UP and DN leave at the left edge, OUT and X at the right edge.
"""
import os
import sys
from collections import defaultdict

import klayout.db as db

# ---- device sizes (from cells/*.sp); the drawing follows these, so resize here ----
# w: total width of one unit; nfr: fingers of each unit in each of the two matched rows;
# nf: fingers of a plain device. Finger width = w / (2 nfr) or w / nf (7 um or more keeps
# the mirror fingers in the kit's widest model bin). nfr and nf are even, so that every device
# starts and ends on its source.
UP = dict(m24=dict(w=50, l=6, nfr=2),       # M2, M4A, M4B pfet_01v8_lvt (300 um2 each)
          m1=dict(w=40, l=2, nf=4),          # cascode pfet_01v8_lvt
          m3=dict(w=100, l=1.5, nf=8),       # output pfet_01v8_lvt
          ls=dict(w=200, l=0.5, nf=16),      # shifter nfet_01v8_lvt, isolated p-well on s
          rs=dict(w=0.69, l=24),             # XRS res_high_po, node c to the shifter's source s
          rl=dict(w=1, l=2),                 # XRL res_generic_po
          cc=dict(w=48, l=48))               # XCC cap_mim_m3_1, node A to VDD
DN = dict(m24=dict(w=40, l=5, nfr=2),       # M2, M4A, M4B nfet_01v8 (200 um2 each)
          m1=dict(w=20, l=2, nf=2),          # cascode nfet_01v8
          m3=dict(w=40, l=1, nf=4),          # output nfet_01v8
          ls=dict(w=20, l=0.35, nf=2),       # each of XMLSA, XMLSB pfet_01v8_lvt, n-well on s
          rs=dict(w=0.69, l=25),             # XRS res_high_po
          rl=dict(w=1, l=2),                 # XRL res_generic_po
          cc=dict(w=57, l=57),               # XCC cap_mim_m3_1, node A to VSS
          cpn=dict(w=5, l=5))                # XCPN cap_mim_m3_1, PN to VSS (PU's capacitance matched)
# switch band: name: (kind, w, l, drain/source nets left to right, gate)
# kind p = pfet_01v8, pl = pfet_01v8_lvt, n = nfet_01v8, nl = nfet_01v8_lvt
SW_P = [("MPup1", "p", 2.1, 0.15, ["VDD", "upb"], "UP"),
        ("MPupt", "p", 2.1, 0.2, ["UP", "upt"], "VSS"),
        ("MPup2", "p", 1.05, 0.15, ["VDD", "gptwin"], "upb"),
        ("MPup3", "p", 1.05, 0.15, ["VDD", "gpmain"], "upt"),
        ("MPdn1", "p", 2.1, 0.15, ["VDD", "dnb"], "DN"),
        ("MPdnt", "p", 2.1, 0.2, ["DN", "dnt"], "VSS"),
        ("MPdn2", "p", 5, 0.15, ["VDD", "gnmain"], "dnb"),
        ("MPdn3", "p", 5, 0.15, ["VDD", "gntwin"], "dnt"),
        ("XMPM", "pl", 10.0, 0.35, ["pu", "OUT"], "gpmain"),   # twins: alike, same orientation
        ("XMPD", "pl", 10.0, 0.35, ["pu", "X"], "gptwin")]
SW_N = [("MNup1", "n", 1.05, 0.15, ["VSS", "upb"], "UP"),
        ("MNupt", "n", 1.05, 0.2, ["UP", "upt"], "VDD"),
        ("MNup2", "n", 2.5, 0.15, ["VSS", "gptwin"], "upb"),
        ("MNup3", "n", 2.5, 0.15, ["VSS", "gpmain"], "upt"),
        ("MNdn1", "n", 1.05, 0.15, ["VSS", "dnb"], "DN"),
        ("MNdnt", "n", 1.05, 0.2, ["DN", "dnt"], "VDD"),
        ("MNdn2", "n", 1.05, 0.3, ["VSS", "gnmain"], "dnb"),
        ("MNdn3", "n", 1.05, 0.3, ["VSS", "gntwin"], "dnt"),
        ("XMNM", "nl", 3, 0.15, ["pn", "OUT"], "gnmain"),
        ("XMND", "nl", 3, 0.15, ["pn", "X"], "gntwin")]
PORTS = "VDD VSS IIN_UP IIN_DN VCASP VCASN IBS_N IBS_P UP DN OUT X".split()

# ---- layers and drawing rules (um) ----
LY = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20),
          licon=(66, 44), npc=(95, 20), li=(67, 20), mcon=(67, 44), met1=(68, 20),
          via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20), via3=(70, 44),
          met4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44),
          rpm=(86, 20), polyres=(66, 13))
LABEL = dict(met1=(68, 5), met2=(69, 5))
SD = 0.5      # source/drain column between gates
CUT = 0.17    # licon and mcon
LP = 0.52     # pitch of bus levels
BW = 0.34     # met2 bus width
SW = 0.32     # met1 strip width (via1 0.15 with 0.085 each side)
TAPGAP = 0.4  # diffusion to tap column

G = defaultdict(db.Region)   # layer name -> shapes
LABELS = []


def snap(v):
    return round(v * 200) / 200


def um(v):
    return int(round(v * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    G[layer].insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def sq(layer, xc, yc, s):
    xc, yc = snap(xc), snap(yc)
    rect(layer, xc - s / 2, yc - s / 2, xc + s / 2, yc + s / 2)


def cuts(layer, xc, y0, y1, s=CUT, pitch=None):
    """a column of square cuts centred on xc, inside y0..y1; returns (first, last) edges"""
    pitch = pitch or (0.34 if layer == "licon" else 0.36)
    n = max(1, int((y1 - y0 - s) / pitch + 1e-6) + 1)
    start = snap((y0 + y1) / 2 - ((n - 1) * pitch + s) / 2)
    for i in range(n):
        rect(layer, xc - s / 2, start + i * pitch, xc + s / 2, start + i * pitch + s)
    return start, start + (n - 1) * pitch + s


def via1(x, y):
    sq("via1", x, y, 0.15)


def via2(x, y):
    sq("via2", x, y, 0.2)
    sq("met2", x, y, 0.4)
    sq("met3", x, y, 0.4)


def contact_column(xc, y0, y1):
    """licons, li, mcons on a diffusion or tap column from y0 to y1; returns the mcon span"""
    a, b = cuts("licon", xc, y0 + 0.1, y1 - 0.1)
    rect("li", xc - 0.125, a - 0.08, xc + 0.125, b + 0.08)
    return cuts("mcon", xc, a - 0.08, b + 0.08)


class Row:
    """a physical row: devices with their diffusion from y0 up; buses below (drain/source,
    taps, resistor ends) and above (gates), one level for each net"""

    def __init__(self, name, y0, w, sd_nets, g_nets):
        self.name, self.y0, self.w = name, y0, w
        self.sl = {n: i for i, n in enumerate(sd_nets)}
        self.gl = {n: i for i, n in enumerate(g_nets)}
        self.xs = defaultdict(list)   # (net, 's'|'g') -> x of each via or bus end

    def ys(self, net):
        return self.y0 - 1.6 - self.sl[net] * LP

    def yg(self, net):
        return self.y0 + self.w + 1.25 + self.gl[net] * LP

    def bottom(self):
        return self.y0 - 1.6 - (len(self.sl) - 1) * LP - BW / 2

    def top(self):
        return self.y0 + self.w + 1.25 + (len(self.gl) - 1) * LP + BW / 2

    def strip_down(self, net, xc, ytop):
        """met1 from ytop down to the net's bus, with its via"""
        y = self.ys(net)
        rect("met1", xc - SW / 2, y - 0.16, xc + SW / 2, ytop)
        via1(xc, y)
        self.xs[(net, "s")].append(xc)

    def mos(self, x0, kind, w, l, sds, gates, tap=None, lvt=False, strip=True):
        """one diffusion strip with len(gates) fingers of width w; sds: the len(gates)+1
        source/drain nets; gate 'DUM' is a dummy tied to its outer neighbour (a rail);
        tap: (side 'L'|'R', net) adds a well tap column. Returns the x extent."""
        y0, n = self.y0, len(gates)
        x1 = x0 + n * l + (n + 1) * SD
        rect("diff", x0, y0, x1, y0 + w)
        imp, timp = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
        rect(imp, x0 - TAPGAP / 2, y0 - 0.2, x1 + TAPGAP / 2, y0 + w + 0.2)
        if lvt:
            rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)
        sdx = [x0 + SD / 2 + j * (l + SD) for j in range(n + 1)]
        gx = [x0 + SD + i * (l + SD) for i in range(n)]
        for j, xc in enumerate(sdx):
            a, b = contact_column(xc, y0, y0 + w)
            self.strip_down(sds[j], xc, b + 0.06)
        yb0, yb1 = y0 + w + 0.3, y0 + w + 0.75          # poly bar for gate contacts
        ycut = (yb0 + yb1) / 2
        pad = max(0.0, (0.45 - l) / 2)
        for i, g in enumerate(gates):
            rect("poly", gx[i], y0 - 0.15, gx[i] + l, yb0 + 0.01)
        i = 0
        while i < n:                                   # runs of gates on one net share a bar
            k = i
            while k + 1 < n and gates[k + 1] == gates[i] and gates[i] != "DUM":
                k += 1
            if gates[i] == "DUM":                      # tie to the outer source column
                j = 0 if i == 0 else n
                xo = sdx[j]
                rect("poly", min(xo - 0.225, gx[i]), yb0, max(xo + 0.225, gx[i] + l), yb1)
                sq("licon", xo, ycut, CUT)
                rect("li", xo - 0.125, ycut - 0.165, xo + 0.125, ycut + 0.165)
                sq("mcon", xo, ycut, CUT)
                rect("met1", xo - SW / 2, y0 + w - 0.5, xo + SW / 2, yb1 + 0.05)
                rect("npc", xo - 0.3, ycut - 0.2, xo + 0.3, ycut + 0.2)
            else:
                rect("poly", gx[i] - pad, yb0, gx[k] + l + pad, yb1)
                yg = self.yg(gates[i])
                for m in range(i, k + 1):
                    xc = gx[m] + l / 2
                    sq("licon", xc, ycut, CUT)
                    rect("li", xc - 0.125, ycut - 0.165, xc + 0.125, ycut + 0.165)
                    sq("mcon", xc, ycut, CUT)
                    rect("met1", xc - SW / 2, yb0, xc + SW / 2, yg + 0.16)
                    via1(xc, yg)
                    self.xs[(gates[i], "g")].append(xc)
                rect("npc", gx[i] + l / 2 - 0.3, ycut - 0.2, gx[k] + l / 2 + 0.3, ycut + 0.2)
            i = k + 1
        xa, xb = x0, x1
        if tap:
            side, net = tap
            t0 = x1 + TAPGAP if side == "R" else x0 - TAPGAP - 0.5
            self.tapcol(t0, timp, net, w)
            xa, xb = min(xa, t0), max(xb, t0 + 0.5)
            if strip:
                self.tapstrip(xa, xb, timp, side)
        return xa, xb

    def tapstrip(self, xa, xb, imp, join="R"):
        """a tap strip under the row's diffusion from xa to xb (keeps every finger within the
        latch-up distance of a tap); it joins the tap column at xb or xa through li"""
        y0 = self.y0
        rect("tap", xa, y0 - 1.02, xb, y0 - 0.6)
        rect(imp, xa - 0.2, y0 - 1.22, xb + 0.2, y0 - 0.2)
        rect("li", xa + 0.05, y0 - 0.935, xb - 0.05, y0 - 0.685)
        x = xa + 0.2
        while x + 0.17 < xb - 0.12:
            rect("licon", x, y0 - 0.895, x + 0.17, y0 - 0.725)
            x += 0.5
        xt = xb - 0.25 if join == "R" else xa + 0.25
        rect("li", xt - 0.125, y0 - 0.935, xt + 0.125, y0 + 0.45)

    def tapcol(self, t0, imp, net, w):
        """a well or substrate tap column 0.5 wide from t0, tied down to the net's bus"""
        y0 = self.y0
        rect("tap", t0, y0, t0 + 0.5, y0 + w)
        rect(imp, t0 - TAPGAP / 2, y0 - 0.2, t0 + 0.5 + TAPGAP / 2, y0 + w + 0.2)
        a, b = contact_column(t0 + 0.25, y0, y0 + w)
        self.strip_down(net, t0 + 0.25, b + 0.06)
        return t0 + 0.5

    def res(self, x0, yc, kind, w, l, nets):
        """a straight poly resistor along x from x0, body centred on yc; its two ends go down
        to the buses of nets (left end, right end). Drawn as Magic's kit generator draws it."""
        h = l / 2
        xm = x0 + h + (2.28 if kind == "high" else 2.15)

        def r(layer, u0, v0, u1, v1):
            rect(layer, xm + u0, yc + v0, xm + u1, yc + v1)

        for s in (-1, 1):
            def e(layer, a, v0, b, v1):
                r(layer, s * a, v0, s * b, v1)
            if kind == "high":      # res_high_po: p+ poly in rpm, slot licons at each end
                e("licon", h, -0.095, h + 2.0, 0.095)
                e("li", h - 0.08, -w / 2, h + 2.08, w / 2)
                e("met1", h - 0.055, -0.295, h + 2.05, 0.295)
                mc = [h + 0.01 + 0.36 * k for k in range(6)]
                vs = (-0.18, 0.18)
            else:                    # res_generic_po: n+ poly, contacts 1.9 from the body
                for v in (-0.17, 0.17):
                    e("licon", h + 1.9, v - 0.085, h + 2.07, v + 0.085)
                e("li", h + 0.085, -0.42, h + 2.15, 0.42)
                e("npc", h + 1.8, -0.355, h + 2.17, 0.355)
                e("met1", h + 0.025, -0.45, h + 2.13, 0.45)
                mc = [h + 0.09 + 0.36 * k for k in range(6)]
                vs = (-0.18, 0.18)
            for u in mc:
                for v in vs:
                    e("mcon", u, v - 0.085, u + 0.17, v + 0.085)
        ext = 2.08 if kind == "high" else 2.15
        r("poly", -h - ext, -w / 2, h + ext, w / 2)
        r("polyres", -h, -w / 2, h, w / 2)
        if kind == "high":
            r("rpm", -h - 2.28, -0.635, h + 2.28, 0.635)
            r("psdm", -h - 2.19, -0.455, h + 2.19, 0.455)
            r("npc", -h - 2.175, -0.44, h + 2.175, 0.44)
        mid = h + 1.05
        self.strip_down(nets[0], xm - mid, yc)
        self.strip_down(nets[1], xm + mid, yc)
        return xm - h - ext - 0.3, xm + h + ext + 0.3

    def finish(self, xmin=None, xmax=None):
        for (net, k), xs in self.xs.items():
            y = self.ys(net) if k == "s" else self.yg(net)
            rect("met2", min(xs) - 0.25, y - BW / 2, max(xs) + 0.25, y + BW / 2)


def trunk(net, x, rows, ports=()):
    """met1 trunk at x joining the net's buses in rows; ports: (row, x_edge) bus extensions"""
    ys = []
    for row in rows:
        for k, lv in (("s", row.sl), ("g", row.gl)):
            if net in lv:
                y = row.ys(net) if k == "s" else row.yg(net)
                ys.append(y)
                via1(x, y)
                row.xs[(net, k)].append(x)
    if len(ys) > 1:
        rect("met1", x - SW / 2, min(ys) - 0.16, x + SW / 2, max(ys) + 0.16)
    elif ys:
        sq("met1", x, ys[0], 0.4)


def port(net, row, x_edge, kind="s"):
    row.xs[(net, kind)].append(x_edge)
    y = row.ys(net) if kind == "s" else row.yg(net)
    LABELS.append((net, "met2", x_edge, y))


def mim(x0, y0, w, l, plate_to, island):
    """cap_mim_m3_1: met3 bottom plate (extended to plate_to = (y_a, y_b) over a rail), capm,
    met4 top plate; via3 on capm; the top plate reaches a met3 island at island = (x, y)."""
    rect("capm", x0, y0, x0 + w, y0 + l)
    rect("met3", x0 - 0.2, min(y0 - 0.2, plate_to[0]), x0 + w + 0.2, max(y0 + l + 0.2, plate_to[1]))
    rect("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    nx, ny = int((w - 0.8) / 2.0) + 1, int((l - 0.8) / 2.0) + 1
    for i in range(nx):
        for j in range(ny):
            sq("via3", x0 + 0.5 + i * (w - 1.0) / max(1, nx - 1), y0 + 0.5 + j * (l - 1.0) / max(1, ny - 1), 0.2)
    xv = x0                                   # bottom plate onto the rail
    while xv <= x0 + w:
        via2(xv, (plate_to[0] + plate_to[1]) / 2)
        xv += 1.0
    xi, yi = island
    ym = min(max(yi, y0 + 1.0), y0 + l - 1.0)
    rect("met4", xi - 0.4, min(yi, ym) - 0.4, xi + 0.4, max(yi, ym) + 0.4)
    rect("met4", xi - 0.4, ym - 0.4, x0 + 1.0, ym + 0.4)
    sq("met3", xi, yi, 0.8)
    sq("via3", xi + 0.15, yi, 0.2)
    sq("via2", xi - 0.15, yi, 0.2)
    sq("met2", xi - 0.15, yi, 0.4)


def rail(net, y0, y1, x0, x1, kind):
    """supply rail: met1 and met2 with via1s, over a tap strip"""
    rect("met1", x0, y0, x1, y1)
    rect("met2", x0, y0, x1, y1)
    ym = (y0 + y1) / 2
    x = x0 + 0.5
    while x < x1 - 0.5:
        via1(x, y0 + 0.4), via1(x, y1 - 0.4)
        x += 1.0
    rect("tap", x0 + 0.3, ym - 0.3, x1 - 0.3, ym + 0.3)
    rect("psdm" if kind == "p" else "nsdm", x0 + 0.1, ym - 0.5, x1 - 0.1, ym + 0.5)
    xs = x0 + 0.5
    while xs < x1 - 0.6:
        sq("licon", xs, ym, CUT)
        sq("mcon", xs, ym, CUT)
        xs += 0.5
    rect("li", x0 + 0.3, ym - 0.2, x1 - 0.3, ym + 0.2)
    LABELS.append((net, "met1", (x0 + x1) / 2, ym))


def cc_rows(nfr):
    """unit order of the two matched rows, finger by finger: D A.. M.. B.. D over D B.. M.. A.. D
    (nfr fingers of each unit in each row), so A, M and B share one centroid"""
    return [["D"] + [u for u in order for _ in range(nfr)] + ["D"] for order in ("AMB", "BMA")]


def matched_rows(rows, x0, kind, d, lvt, rail_net, side):
    """M2 (M), M4A (A), M4B (B) in the cc_rows order, with sources (the rail) at both ends of
    each unit: every finger's source runs the same way to the rail bus; node c reaches the active
    gates only; each dummy has gate, drain and source on the rail."""
    nfr, w, l = d["nfr"], d["w"] / (2 * d["nfr"]), d["l"]
    assert nfr % 2 == 0, "an even finger count puts the rail at both ends of each unit"
    unit = {"A": "d_" + side, "B": "d_" + side, "M": "b_" + side}
    ext = 0
    for row, order in zip(rows, cc_rows(nfr)):
        gates, sds = [], [rail_net]
        for f, un in enumerate(order):
            if un == "D":
                gates.append("DUM")
                sds.append(rail_net)
            else:
                k = order.index(un)          # first finger of this unit in the row
                gates.append("c_" + side)
                sds.append(unit[un] if (f - k) % 2 == 0 else rail_net)
        ext = row.mos(x0, kind, w, l, sds, gates, tap=("R", rail_net), lvt=lvt)
    return ext


def build():
    u, d = UP, DN
    for side in (u, d):
        for k in ("m1", "m3", "ls"):
            assert side[k]["nf"] % 2 == 0, f"{k}: an even finger count"
    # ---------- row stack, bottom up ----------
    VSS_RAIL = (0.0, 2.0)
    stack = []

    def new_row(name, w, sds, gs, gap=0.8):
        top = stack[-1].top() if stack else VSS_RAIL[1]
        r = Row(name, 0, w, sds, gs)
        r.y0 = top + gap + (r.y0 - r.bottom())
        stack.append(r)
        return r

    wdm = d["m24"]["w"] / (2 * d["m24"]["nfr"])
    dm1 = new_row("dm1", wdm, ["VSS", "d_dn", "b_dn"], ["c_dn"])
    dm2 = new_row("dm2", wdm, ["VSS", "d_dn", "b_dn"], ["c_dn"])
    wd3 = max(d["m1"]["w"] / d["m1"]["nf"], d["m3"]["w"] / d["m3"]["nf"], d["ls"]["w"] / d["ls"]["nf"], 4.0)
    d3 = new_row("d3", wd3, ["VSS", "c_dn", "s_dn", "d_dn", "b_dn", "IIN_DN", "pn", "IBS_P"],
                 ["d_dn", "VCASN", "IIN_DN"])
    wsn = max(t[2] for t in SW_N)
    sn = new_row("sn", wsn, ["pn", "OUT", "X", "VSS", "UP", "upb", "upt", "gptwin", "gpmain", "DN",
                             "dnb", "dnt", "gnmain", "gntwin"],
                 ["gnmain", "gntwin", "UP", "VDD", "upb", "upt", "DN", "dnb", "dnt"], gap=1.5)
    wsp = max(t[2] for t in SW_P)
    sp = new_row("sp", wsp, ["pu", "OUT", "X", "VDD", "UP", "upb", "upt", "gptwin", "gpmain", "DN",
                             "dnb", "dnt", "gnmain", "gntwin"],
                 ["gpmain", "gptwin", "UP", "VSS", "upb", "upt", "DN", "dnb", "dnt"], gap=1.5)
    wu3 = max(u["m1"]["w"] / u["m1"]["nf"], u["m3"]["w"] / u["m3"]["nf"], u["ls"]["w"] / u["ls"]["nf"])
    u3 = new_row("u3", wu3, ["VDD", "c_up", "s_up", "d_up", "b_up", "IIN_UP", "pu", "IBS_N"],
                 ["d_up", "VCASP", "IIN_UP"], gap=3.0)
    wum = u["m24"]["w"] / (2 * u["m24"]["nfr"])
    um1 = new_row("um1", wum, ["VDD", "d_up", "b_up"], ["c_up"])
    um2 = new_row("um2", wum, ["VDD", "d_up", "b_up"], ["c_up"])
    VDD_RAIL = (um2.top() + 0.8, um2.top() + 2.8)

    # ---------- Down mirror ----------
    xr = [matched_rows([dm1, dm2], 0.5, "n", d["m24"], False, "VSS", "dn")[1]]
    x = 0.5
    x = d3.res(x, d3.y0 + wd3 - 1.0, "generic", d["rl"]["w"], d["rl"]["l"], ["IBS_P", "c_dn"])[1] + 0.7
    nw0 = x
    ls = d["ls"]
    x0 = x + 0.8
    xa, xb = d3.mos(x0, "p", ls["w"] / ls["nf"], ls["l"], ["VSS", "s_dn"] * ls["nf"] + ["VSS"],
                    ["d_dn"] * (2 * ls["nf"]), tap=("R", "s_dn"), lvt=True)
    rect("nwell", nw0, d3.y0 - 1.6, xb + 0.6, d3.y0 + ls["w"] / ls["nf"] + 0.6)
    x = xb + 2.2
    m = d["m1"]
    x = d3.mos(x, "n", m["w"] / m["nf"], m["l"], ["b_dn", "IIN_DN"] * (m["nf"] // 2) + ["b_dn"],
               ["VCASN"] * m["nf"], tap=("R", "VSS"))[1] + 1.5
    x = d3.res(x, d3.y0 + wd3 / 2, "high", d["rs"]["w"], d["rs"]["l"], ["c_dn", "s_dn"])[1] + 1.0
    m = d["m3"]
    x = d3.mos(x, "n", m["w"] / m["nf"], m["l"], ["d_dn", "pn"] * (m["nf"] // 2) + ["d_dn"],
               ["IIN_DN"] * m["nf"], tap=("R", "VSS"))[1]
    xr.append(x)

    # ---------- switch band: columns of drivers, then the switch twins ----------
    x = 0.5
    for (pn_, pp) in zip(SW_N, SW_P):
        _, kn, wn, ln, sdn, gn = pn_
        _, kp, wp, lp, sdp, gp = pp
        if pp[0] == "XMPM":
            x += 4.0
        xn = sn.mos(x, "n", wn, ln, sdn, [gn], lvt=(kn == "nl"))[1]
        xp = sp.mos(x, "p", wp, lp, sdp, [gp], lvt=(kp == "pl"))[1]
        x = max(xn, xp) + 1.2
    sn_tap = sn.tapcol(x, "psdm", "VSS", wsn)
    sp_tap = sp.tapcol(x, "nsdm", "VDD", wsp)
    sn.tapstrip(0.3, sn_tap, "psdm")
    sp.tapstrip(0.3, sp_tap, "nsdm")
    xr += [sn_tap, sp_tap]

    # ---------- Up mirror ----------
    x = 0.5
    x = u3.res(x, u3.y0 + wu3 / 2, "generic", u["rl"]["w"], u["rl"]["l"], ["IBS_N", "c_up"])[1] + 0.5
    dnw0 = x
    ls = u["ls"]
    x0 = dnw0 + 2.0
    xa, xb = u3.mos(x0, "n", ls["w"] / ls["nf"], ls["l"], ["VDD", "s_up"] * (ls["nf"] // 2) + ["VDD"],
                    ["d_up"] * ls["nf"], tap=("R", "s_up"), lvt=True)
    dnw = (dnw0, u3.y0 - 2.6, xb + 2.0, u3.y0 + ls["w"] / ls["nf"] + 2.0)
    rect("dnwell", *dnw)
    x = dnw[2] + 1.2
    x = u3.res(x, u3.y0 + wu3 / 2, "high", u["rs"]["w"], u["rs"]["l"], ["c_up", "s_up"])[1] + 1.0
    m = u["m1"]
    x = u3.mos(x, "p", m["w"] / m["nf"], m["l"], ["b_up", "IIN_UP"] * (m["nf"] // 2) + ["b_up"],
               ["VCASP"] * m["nf"], tap=("R", "VDD"), lvt=True)[1] + 1.2
    m = u["m3"]
    x = u3.mos(x, "p", m["w"] / m["nf"], m["l"], ["d_up", "pu"] * (m["nf"] // 2) + ["d_up"],
               ["IIN_UP"] * m["nf"], tap=("R", "VDD"), lvt=True)[1]
    xr.append(x)
    xr.append(matched_rows([um1, um2], 0.5, "p", u["m24"], True, "VDD", "up")[1])
    xmax = max(xr)

    # n-well over the Up mirror and the PMOS band, less the isolated p-well of the Up shifter
    nw = db.Region(db.Box(um(-0.2), um(sp.y0 - 1.6), um(xmax + 0.6), um(VDD_RAIL[1] - 0.2)))
    nw -= db.Region(db.Box(um(dnw[0] + 1.1), um(dnw[1] + 1.1), um(dnw[2] - 1.1), um(dnw[3] - 1.1)))
    G["nwell"] += nw

    # ---------- trunks ----------
    XL = [-1.0 - 0.8 * k for k in range(11)]
    xedge = XL[-1] - 0.5
    for k, net in enumerate(["IIN_UP", "c_up", "d_up", "b_up"]):
        trunk(net, XL[k], [u3, um1, um2])
    for k, net in enumerate(["UP", "DN", "upb", "upt", "gptwin", "gpmain", "gnmain", "gntwin",
                             "dnb", "dnt"]):
        trunk(net, XL[k], [sn, sp])
    for k, net in enumerate(["IIN_DN", "c_dn", "d_dn", "b_dn"]):
        trunk(net, XL[k], [dm1, dm2, d3])
    # each mirror's rail bus fed from both ends: at the left to its rail here, at the right below
    trunk("VDD", XL[4], [u3, um1, um2])
    rect("met1", XL[4] - SW / 2, u3.ys("VDD"), XL[4] + SW / 2, VDD_RAIL[1] - 0.5)
    trunk("VSS", XL[4], [dm1, dm2, d3])
    rect("met1", XL[4] - SW / 2, VSS_RAIL[0] + 0.5, XL[4] + SW / 2, d3.ys("VSS"))
    for net, row, kind in (("IIN_UP", u3, "s"), ("VCASP", u3, "g"), ("IBS_N", u3, "s"),
                           ("IIN_DN", d3, "s"), ("VCASN", d3, "g"), ("IBS_P", d3, "s"),
                           ("UP", sn, "s"), ("DN", sn, "s")):
        port(net, row, xedge, kind)
    XR = [xmax + 1.2 + 0.8 * k for k in range(5)]
    xredge = XR[-1] + 0.5
    rows = [dm1, dm2, d3, sn, sp, u3, um1, um2]
    trunk("VSS", XR[0], rows)
    trunk("VDD", XR[1], rows)
    trunk("pu", XR[2], rows)
    trunk("pn", XR[2], rows)
    trunk("OUT", XR[3], rows)
    trunk("X", XR[4], rows)
    rect("met1", XR[0] - SW / 2, VSS_RAIL[0] + 0.5, XR[0] + SW / 2, dm1.ys("VSS"))
    rect("met1", XR[1] - SW / 2, um2.ys("VDD"), XR[1] + SW / 2, VDD_RAIL[1] - 0.5)
    port("OUT", sn, xredge)
    port("X", sn, xredge)
    rail("VSS", VSS_RAIL[0], VSS_RAIL[1], xedge, xredge, "p")
    rail("VDD", VDD_RAIL[0], VDD_RAIL[1], xedge, xredge, "n")
    rect("nwell", xedge - 0.2, VDD_RAIL[0] - 0.6, xredge + 0.2, VDD_RAIL[1] + 0.6)
    for row in rows:
        row.finish()

    # ---------- MIMs over their mirrors ----------
    cu, cd = u["cc"], d["cc"]
    mim(0.5, VDD_RAIL[0] - 0.6 - cu["l"], cu["w"], cu["l"], VDD_RAIL,
        (-1.5, u3.ys("IIN_UP")))
    mim(0.5, VSS_RAIL[1] + 0.6, cd["w"], cd["l"], VSS_RAIL, (-1.5, d3.ys("IIN_DN")))
    # PN's matching MIM right of the Down MIM: bottom plate on the VSS rail, top plate reaching a
    # met3 island on the pn bus of the Down mirror's M3 row
    cp = d["cpn"]
    xi, yi = 0.5 + cd["w"] + 2.2, d3.ys("pn")
    xs_pn = d3.xs[("pn", "s")]
    assert min(xs_pn) <= xi - 0.4 and xi <= max(xs_pn), "the PN MIM's island must land on the pn bus"
    mim(xi + 2.0, yi - cp["l"] / 2, cp["w"], cp["l"], VSS_RAIL, (xi, yi))


def write(path):
    build()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("cp_core")
    for name, reg in G.items():
        li = ly.layer(*LY[name])
        top.shapes(li).insert(reg.merged())
    for net, layer, x, y in LABELS:
        li = ly.layer(*LABEL[layer])
        top.shapes(li).insert(db.Text(net, db.Trans(um(x), um(y))))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    bb = top.dbbox()
    print(f"wrote {path}: {bb.width():.2f} x {bb.height():.2f} um")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cp_core.gds")
