"""Bohem's datasheet from a sign-off run: docs/datasheet.md and its plots.

    python3 -m bohem.datasheet RUN_FOLDER --run "NAME OF THE RUN" --out docs/datasheet.md \\
        --png-dir docs/ [--config signoff/bohem.toml] [--lock-png docs/lock_record.png] \\
        [--lock-md docs/lock-record.md] [--layout-png docs/cp_core_layout.png]

`make datasheet` runs it on build/signoff/bohem, the folder that `signoff run signoff/bohem.toml`
leaves. It quotes figures and draws curves; it judges nothing (signoff's verdict on each row is in
the run's spec/table.md). From the run folder it reads:
  report.json                 signoff's verdict on the run
  spec/values.csv             one line a figure a corner or sample: row,where,value,unit,netlist
  spec/window/CORNER/         command.log: 9 points of Iup and Idn against OUT at the held code
  spec/trim/tt_sample_N/      command.log: the production trim on mismatch sample N
  spec/dac/CORNER/            dac.txt: Iup at trim codes 0 to 31 (bohem.post.dac_currents)
  spec/pump/tt/               pump_up.dat, pump_dn.dat: one 50 ns UP and one DN pulse
  spec/recovery/tt/           recovery_{up,dn}_{fast,slow}.dat: the current after OUT leaves a rail
and the limits from the configuration (its [[spec]] rows and those of the file it includes). The
lock-and-ripple record (plot and figures) and the layout picture are made by other targets and
are inputs here. Every input must be there and parse: a missing or garbled one stops the script
with a message and a non-zero exit, before anything is written.

The plots are 600 x 400 px PNGs (matplotlib, Agg), stored with a palette through Pillow, which
matplotlib itself requires, so that each stays well under 60 kB.
"""
from __future__ import annotations

import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, measure, post, window

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "`make datasheet` (bohem/datasheet.py)"
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
PNG_COLOURS = 96
# the window bench prints each point's currents to 4 decimals of a uA and the mismatch from the
# unrounded currents: the two agree within this (percent of Icp)
MISMATCH_AGREE_PCT = 0.002
TRIM_KEYS = ("untrimmed_pct", "trimmed_pct", "code", "trimmed_lo_pct", "trimmed_hi_pct",
             "trim_clamped")
SRC_EXTRACTED = "extracted core (other blocks schematic)"
SRC_SCHEMATIC = "schematic"

# each mean V(OUT) may be followed by the span of V(OUT) over the pulse's settled part
_SPAN = r"(?: \(settled part \S+ to \S+ V\))?"
_POINT = re.compile(r"^# point (\S+) V: Iup (\S+) uA at mean V\(OUT\) (\S+) V" + _SPAN + ", "
                    r"Idn (\S+) uA at mean V\(OUT\) (\S+) V" + _SPAN + "$")


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or garbled."""


# ---------------------------------------------------------------- configuration

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    lo: float | None
    hi: float | None
    locked: bool
    stretch: bool
    samples: int
    corners: list[str] | None
    statistic: str


@dataclass
class Config:
    corners: list[dict]
    rows: list[Row]
    core_drawn: bool

    def corner(self, name: str) -> dict:
        for c in self.corners:
            if c["name"] == name:
                return c
        raise DatasheetError(f"the configuration has no corner {name!r}")


def _read_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: does not parse: {exc}") from None


def _limit(spec: dict, key: str, path: Path) -> float | None:
    if key not in spec:
        return None
    val = spec[key]
    if isinstance(val, bool) or not isinstance(val, (int, float)) or not math.isfinite(val):
        raise DatasheetError(f"{path}: row {spec.get('name')!r}: {key} = {val!r} is not a number")
    return float(val)


def _rows(data: dict, path: Path, locked: bool) -> list[Row]:
    out = []
    for spec in data.get("spec", []):
        name, figure = spec.get("name"), spec.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise DatasheetError(f"{path}: a [[spec]] entry without a name or a BENCH.NAME figure")
        lo, hi = _limit(spec, "min", path), _limit(spec, "max", path)
        if lo is None and hi is None:
            raise DatasheetError(f"{path}: row {name}: neither min nor max")
        out.append(Row(name=name, figure=figure, about=str(spec.get("about", "")),
                       unit=str(spec.get("unit", "")), lo=lo, hi=hi, locked=locked,
                       stretch=bool(spec.get("stretch", False)),
                       samples=int(spec.get("samples", 0)), corners=spec.get("corners"),
                       statistic=str(spec.get("statistic", ""))))
    return out


def load_config(path: Path, root: Path | None = None) -> Config:
    """The corners and rows of a configuration and of the files it includes (paths relative to the
    project's root, by default the folder above the configuration's). Rows of an included file are
    the locked ones."""
    root = root or path.resolve().parent.parent
    data = _read_toml(path)
    inc = data.get("include", [])
    includes = [inc] if isinstance(inc, str) else list(inc)
    corners: list[dict] = list(data.get("corner", []))
    rows: list[Row] = []
    for name in includes:
        ipath = root / name
        idata = _read_toml(ipath)
        corners += idata.get("corner", [])
        rows += _rows(idata, ipath, True)
    rows += _rows(data, path, False)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    for c in corners:
        if not {"name", "process", "vdd", "temp"} <= set(c):
            raise DatasheetError(f"{path}: a corner lacks name, process, vdd or temp: {c}")
    names = [r.name for r in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row is named twice")
    core_drawn = any(c.get("name") == "cp_core" and c.get("layout") for c in data.get("cell", []))
    lib = data.get("library", {})
    core_drawn = core_drawn or bool(lib.get("layout") and "cp_core" in lib.get("cells", []))
    return Config(corners=corners, rows=rows, core_drawn=core_drawn)


def bench_source(cfg: Config) -> str:
    """Where a transistor bench's figures come from. signoff prints every row of this kind-models
    configuration 'on the schematic'; the core is simulated extracted when the configuration
    draws it (a layout key), the other blocks as their schematics."""
    return SRC_EXTRACTED if cfg.core_drawn else SRC_SCHEMATIC


def source_of(row: Row, cfg: Config) -> str:
    """Where a row's figure comes from: the model's rows (figure model.*) or a transistor bench."""
    if row.figure.startswith("model."):
        return ("model, from block runs of the extracted core" if cfg.core_drawn
                else "model, from block runs of the schematic")
    return bench_source(cfg)


# ---------------------------------------------------------------- values.csv

@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


def read_values(run: Path, cfg: Config) -> dict[str, list[Value]]:
    """Every line of the run's spec/values.csv, by row. A line that does not parse, a row that the
    configuration does not have, or a unit other than the row's fails."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (is {run} a whole sign-off run?)")
    with path.open(newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = {r.name: r for r in cfg.rows}
    out: dict[str, list[Value]] = {}
    for k, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {k}: {len(fields)} fields, not 5: {fields}")
        name, where, text, unit, netlist = (x.strip() for x in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {k}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {k}: value {text!r} is not finite")
        if not name or not where or not netlist:
            raise DatasheetError(f"{path}, line {k}: an empty row, where or netlist field")
        if name not in rows:
            raise DatasheetError(f"{path}, line {k}: row {name!r} is not in the configuration")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}, line {k}: unit {unit!r}, the row's is "
                                 f"{rows[name].unit!r}")
        out.setdefault(name, []).append(Value(where, value, unit, netlist))
    return out


@dataclass
class Summary:
    count: int
    lo: float
    lo_where: str
    hi: float
    hi_where: str
    typ: list[float] = field(default_factory=list)


def summarize(values: list[Value], typical: str = TYPICAL) -> Summary:
    """Least and greatest value with where each falls (the first, on a tie), and the values at
    the typical corner: 'tt', or a statistic at it ('tt, sigma of 30 samples'), not a sample."""
    if not values:
        raise DatasheetError("no values to summarize")
    lo = hi = values[0]
    for v in values[1:]:
        if v.value < lo.value:
            lo = v
        if v.value > hi.value:
            hi = v
    typ = [v.value for v in values if v.where == typical or v.where.startswith(typical + ",")]
    return Summary(len(values), lo.value, lo.where, hi.value, hi.where, typ)


# ---------------------------------------------------------------- bench folders

def _bench_folder(run: Path, bench_name: str, corner: str) -> Path:
    folder = run / "spec" / bench_name / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such bench folder (bench {bench_name} at {corner} "
                             f"did not run)")
    return folder


def _log(folder: Path) -> str:
    path = folder / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text()


def _figures(text: str, where: Path) -> dict[str, float]:
    try:
        return measure.parse_figures(text)
    except measure.MeasureError as exc:
        raise DatasheetError(f"{where}: {exc}") from None


@dataclass
class WindowCorner:
    corner: str
    points: list[float]
    v_up: list[float]
    i_up: list[float]     # A
    v_dn: list[float]
    i_dn: list[float]
    mismatch_pct: list[float]     # as the bench printed it, from the unrounded currents
    code: int
    flatness_pct: float


def read_window(run: Path, corner: dict) -> WindowCorner:
    """The window bench's log at one corner: each point's currents with the mean V(OUT) of their
    intervals, the printed mismatch (which must agree with the currents), flatness and code."""
    folder = _bench_folder(run, "window", corner["name"])
    text = _log(folder)
    where = folder / "command.log"
    pts, vu, iu, vd, idn, mism, rest = [], [], [], [], [], [], []
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("# point"):
            m = _POINT.match(s)
            if not m:
                raise DatasheetError(f"{where}: unparsed point line: {s!r}")
            try:
                p, a, b, c, d = (float(x) for x in m.groups())
            except ValueError:
                raise DatasheetError(f"{where}: unparsed point line: {s!r}") from None
            pts.append(p)
            iu.append(a * 1e-6)
            vu.append(b)
            idn.append(c * 1e-6)
            vd.append(d)
        elif s.startswith("mismatch_pct"):
            mism.append(_figures(s, where).get("mismatch_pct"))
        else:
            rest.append(s)
    figs = _figures("\n".join(rest), where)
    want = window.points(float(corner["vdd"]))
    if len(pts) != len(want) or any(abs(p - w) > 5e-4 for p, w in zip(pts, want)):
        raise DatasheetError(f"{where}: points {pts} are not the window's {len(want)} points "
                             f"from 0.4 V to VDD - 0.4 V at VDD = {corner['vdd']} V")
    if any(not (math.isfinite(x) and x > 0) for x in iu + idn):
        raise DatasheetError(f"{where}: a current that is not positive")
    if len(mism) != len(pts) or None in mism:
        raise DatasheetError(f"{where}: {len(mism)} mismatch_pct lines for {len(pts)} points")
    wc = WindowCorner(corner["name"], pts, vu, iu, vd, idn, mism, 0, 0.0)
    for printed, computed in zip(mism, [100 * (u - d) / measure.ICP for u, d in zip(iu, idn)]):
        if abs(printed - computed) > MISMATCH_AGREE_PCT:
            raise DatasheetError(f"{where}: mismatch_pct = {printed} does not agree with the "
                                 f"point's currents ({computed:.5f})")
    for key in ("window_code", "flatness_pct"):
        if key not in figs:
            raise DatasheetError(f"{where}: no {key} line")
    code = figs["window_code"]
    if code != int(code) or not 0 <= code <= measure.CODE_MAX:
        raise DatasheetError(f"{where}: window_code = {code} is not a code")
    wc.code, wc.flatness_pct = int(code), figs["flatness_pct"]
    return wc


def trim_plan(cfg: Config) -> tuple[str, int]:
    """The corner and the number of mismatch samples of the trim bench's rows."""
    plans = {((r.corners or [TYPICAL])[0], r.samples) for r in cfg.rows
             if r.figure.startswith("trim.") and r.samples > 0}
    if len(plans) != 1:
        raise DatasheetError(f"the configuration's trim rows give no single corner and sample "
                             f"count: {sorted(plans)}")
    return plans.pop()


def read_trim(run: Path, corner: str, samples: int) -> list[dict[str, float]]:
    """The production trim's figures of each mismatch sample, 1 to `samples`."""
    out = []
    for n in range(1, samples + 1):
        folder = _bench_folder(run, "trim", f"{corner}_sample_{n}")
        figs = _figures(_log(folder), folder / "command.log")
        missing = [k for k in TRIM_KEYS if k not in figs]
        if missing:
            raise DatasheetError(f"{folder / 'command.log'}: no {', '.join(missing)} line")
        code = figs["code"]
        if code != int(code) or not 0 <= code <= measure.CODE_MAX:
            raise DatasheetError(f"{folder / 'command.log'}: code = {code} is not a code")
        if figs["trim_clamped"] not in (0.0, 1.0):
            raise DatasheetError(f"{folder / 'command.log'}: trim_clamped = "
                                 f"{figs['trim_clamped']} is not 0 or 1")
        out.append({k: figs[k] for k in TRIM_KEYS} | {"sample": n})
    return out


def read_dac(run: Path, corner: str) -> np.ndarray:
    folder = _bench_folder(run, "dac", corner)
    try:
        return post.dac_currents(folder)
    except measure.MeasureError as exc:
        raise DatasheetError(str(exc)) from None


def read_pump(run: Path, corner: str) -> dict[str, object]:
    """The pump deck's two runs at a corner, with post's figures of them."""
    folder = _bench_folder(run, "pump", corner)
    try:
        traces = {kind: post.pump_trace(folder, kind) for kind in ("up", "dn")}
        figs = post.pump(folder)
    except measure.MeasureError as exc:
        raise DatasheetError(str(exc)) from None
    return {"traces": traces, "figures": figs}


def read_recovery(run: Path, corner: dict) -> dict[str, tuple[dict, tuple[float, float, float]]]:
    """The recovery deck's four runs at a corner, each with post's (peak ratio, settle s, final)."""
    folder = _bench_folder(run, "recovery", corner["name"])
    out = {}
    try:
        for name in post.REC_RUNS:
            d = post.recovery_trace(folder, name)
            out[name] = (d, post.recovery_run(d["scale"], d["i"], d["v"], name[:2],
                                              float(corner["vdd"])))
    except measure.MeasureError as exc:
        raise DatasheetError(str(exc)) from None
    return out


def read_verdict(run: Path) -> str:
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (is {run} a whole sign-off run?)")
    try:
        verdict = json.loads(path.read_text())["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: no verdict: {exc}") from None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: verdict {verdict!r}")
    return verdict


def check_png(path: Path, what: str) -> None:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({what})")
    with path.open("rb") as f:
        if f.read(8) != PNG_MAGIC:
            raise DatasheetError(f"{path}: not a PNG file ({what})")


def check_text(path: Path, what: str) -> None:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({what})")
    if not path.read_text().strip():
        raise DatasheetError(f"{path}: empty ({what})")


# ---------------------------------------------------------------- everything read

@dataclass
class RunData:
    run: Path
    name: str
    cfg: Config
    verdict: str
    values: dict[str, list[Value]]
    window: dict[str, WindowCorner]
    trim_corner: str
    trim: list[dict[str, float]]
    dac: dict[str, np.ndarray]
    pump: dict[str, object]
    recovery: dict[str, tuple[dict, tuple[float, float, float]]]


def collect(run: Path, name: str, cfg: Config) -> RunData:
    """Read and check every input from the run folder; nothing is written before this returns."""
    if not name.strip():
        raise DatasheetError("the run has no name (--run)")
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    tt = cfg.corner(TYPICAL)
    values = read_values(run, cfg)
    verdict = read_verdict(run)
    win = {c["name"]: read_window(run, c) for c in cfg.corners}
    trim_corner, samples = trim_plan(cfg)
    trim = read_trim(run, trim_corner, samples)
    dac = {c["name"]: read_dac(run, c["name"]) for c in cfg.corners}
    pump = read_pump(run, TYPICAL)
    rec = read_recovery(run, tt)
    return RunData(run, name.strip(), cfg, verdict, values, win, trim_corner, trim, dac, pump,
                   rec)


# ---------------------------------------------------------------- plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def _colours(cfg: Config) -> dict[str, str]:
    palette = ["tab:green", "tab:blue", "tab:red", "tab:orange", "tab:purple", "tab:brown"]
    return {c["name"]: palette[k % len(palette)] for k, c in enumerate(cfg.corners)}


def _save(plt, fig, path: Path, d: RunData, source: str) -> None:
    """600 x 400 px; a palette of PNG_COLOURS keeps a plot of a few curves well under 60 kB."""
    from PIL import Image, PngImagePlugin
    fig.text(0.01, 0.005, f"run \"{d.name}\"; {source}", ha="left", va="bottom", fontsize=6,
             color="0.35")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    plt.close(fig)
    buf.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"Generated by make datasheet (bohem/datasheet.py) from run "
                                 f"{d.name}; do not edit")
    with Image.open(buf) as img:
        img.convert("RGB").quantize(colors=PNG_COLOURS).save(path, optimize=True, pnginfo=info)


@dataclass
class Plot:
    file: str
    caption: str


def plot_all(d: RunData, png_dir: Path) -> list[Plot]:
    plt = _plt()
    png_dir.mkdir(parents=True, exist_ok=True)
    cfg = d.cfg
    col = _colours(cfg)
    src = bench_source(cfg)
    corners = [c["name"] for c in cfg.corners]
    all_corners = ", ".join(corners)
    plots = []

    # (a) Iup and Idn against OUT at each corner, the code held
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in corners:
        w = d.window[c]
        ax.plot(w.v_up, np.array(w.i_up) * 1e6, "-o", ms=3, color=col[c],
                label=f"{c} (code {w.code})")
        ax.plot(w.v_dn, np.array(w.i_dn) * 1e6, "--s", ms=3, color=col[c], mfc="none")
    ax.plot([], [], "k-o", ms=3, label="Iup")
    ax.plot([], [], "k--s", ms=3, mfc="none", label="Idn")
    ax.set_xlabel("V(OUT), mean over each averaging interval (V)")
    ax.set_ylabel("current (uA)")
    ax.set_title("Iup and Idn against OUT, trim code held (window bench)")
    ax.legend(ncol=3)
    _save(plt, fig, png_dir / "ds_window_currents.png", d, src)
    plots.append(Plot("ds_window_currents.png",
                      f"Iup (solid) and Idn (dashed) against V(OUT) at the 9 points from 0.4 V "
                      f"to VDD - 0.4 V, each corner at the code the production trim chose for "
                      f"its process at 27 C and 1.8 V, held. Window bench, corners {all_corners}; "
                      f"{src}; run \"{d.name}\"."))

    # (b) trimmed mismatch against OUT, the +-2% limit
    row = _row_by_figure(cfg, "window.mismatch_pct")
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in corners:
        w = d.window[c]
        vmid = [0.5 * (a + b) for a, b in zip(w.v_up, w.v_dn)]
        ax.plot(vmid, w.mismatch_pct, "-o", ms=3, color=col[c], label=f"{c} (code {w.code})")
    _limit_lines(ax, row, "limit")
    ax.set_xlabel("V(OUT) (V)")
    ax.set_ylabel("(Iup - Idn) / 20 uA (%)")
    ax.set_title("Up/Down mismatch after trim against OUT (window bench)")
    ax.legend(ncol=3, loc="lower left")
    _save(plt, fig, png_dir / "ds_window_mismatch.png", d, src)
    plots.append(Plot("ds_window_mismatch.png",
                      f"Trimmed mismatch (Iup - Idn) / 20 uA against V(OUT), the code held, with "
                      f"the limit of row {row.name} ({_limit_text(row)}). Window bench, corners "
                      f"{all_corners}; {src}; run \"{d.name}\"."))

    # (c) the trim transfer
    fig, ax = plt.subplots(figsize=(6, 4))
    codes = np.arange(measure.CODE_MAX + 1)
    for c in corners:
        ax.plot(codes, d.dac[c] * 1e6, "-o", ms=2.5, color=col[c], label=c)
    ax.axvline(measure.CODE_MID, color="0.5", lw=0.8, ls=":")
    ax.set_xlabel("trim code (TRIM4..TRIM0)")
    ax.set_ylabel("Iup (uA)")
    ax.set_title("Trim transfer: Iup against code at mid-rail (dac bench)")
    ax.legend()
    _save(plt, fig, png_dir / "ds_trim_transfer.png", d, src)
    plots.append(Plot("ds_trim_transfer.png",
                      f"Iup against the trim code, OUT held at VDD/2, operating point (code 16 "
                      f"dotted). DAC bench, corners {all_corners}; {src}; run \"{d.name}\"."))

    # (d) mismatch before and after trim over the samples
    row = _row_by_figure(cfg, "trim.trimmed_pct")
    fig, ax = plt.subplots(figsize=(6, 4))
    n = np.array([s["sample"] for s in d.trim])
    before = np.array([s["untrimmed_pct"] for s in d.trim])
    after = np.array([s["trimmed_pct"] for s in d.trim])
    ax.vlines(n, np.minimum(before, after), np.maximum(before, after), color="0.8", lw=0.8)
    ax.plot(n, before, "o", ms=4, mfc="none", color="tab:gray", label="untrimmed, code 16")
    ax.plot(n, after, "o", ms=4, color="tab:blue", label="trimmed, chosen code")
    _limit_lines(ax, row, "limit after trim")
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("(Iup - Idn) / 20 uA at mid-rail (%)")
    ax.set_title(f"Production trim on {len(d.trim)} mismatch samples at {d.trim_corner} "
                 f"(trim bench)")
    ax.legend(loc="lower right")
    _save(plt, fig, png_dir / "ds_trim_samples.png", d, src)
    plots.append(Plot("ds_trim_samples.png",
                      f"Mismatch at mid-rail of each of the {len(d.trim)} mismatch samples before "
                      f"the trim (code 16) and after it (the code the procedure kept), with the "
                      f"limit of row {row.name} ({_limit_text(row)}). Trim bench, corner "
                      f"{d.trim_corner}, samples 1 to {len(d.trim)}; {src}; run \"{d.name}\"."))

    # (e) one UP and one DN pulse at tt
    fig, ax = plt.subplots(figsize=(6, 4))
    tr = d.pump["traces"]
    figs = d.pump["figures"]
    for kind, colour, label in (("up", "tab:red", "UP pulse"), ("dn", "tab:blue", "DN pulse")):
        t, i = tr[kind]["scale"], tr[kind]["i"]
        sel = (t >= bench.T_EDGE - 10e-9) & (t <= bench.T_STOP)
        avg = figs["iup_ua"] if kind == "up" else figs["idn_ua"]
        ax.plot(t[sel] * 1e9, i[sel] * 1e6, color=colour, lw=1,
                label=f"{label}: {'+' if kind == 'up' else '-'}{avg:.3f} uA averaged")
    ax.axvspan((bench.T_EDGE + bench.SKIP) * 1e9,
               (bench.T_EDGE + bench.WIDTH - bench.GUARD) * 1e9, color="0.9", zorder=0,
               label="averaging interval")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("current into the loop filter (uA)")
    ax.set_title(f"One 50 ns UP and one 50 ns DN pulse at mid-rail, code 16, {TYPICAL} "
                 f"(pump bench)")
    ax.legend(loc="center right")
    _save(plt, fig, png_dir / "ds_pump_pulses.png", d, src)
    plots.append(Plot("ds_pump_pulses.png",
                      f"The current from OUT into the loop filter during one 50 ns UP pulse and, "
                      f"in a second run, one 50 ns DN pulse, OUT starting where each averaging "
                      f"interval (shaded, {bench.SKIP * 1e9:.0f} ns after the edge to "
                      f"{bench.GUARD * 1e9:.0f} ns before its end) is centred on VDD/2; code 16. "
                      f"Pump bench, corner {TYPICAL}; {src}; run \"{d.name}\"."))

    # (f) rail recovery at tt
    row = _row_by_figure(cfg, "recovery.peak_ratio")
    fig, ax = plt.subplots(figsize=(6, 4))
    styles = {"up_fast": ("tab:red", "-"), "up_slow": ("tab:red", "--"),
              "dn_fast": ("tab:blue", "-"), "dn_slow": ("tab:blue", "--")}
    t_lo, t_hi = post.REC_T_RETURN - 0.3e-6, post.REC_T_RETURN + 2.0e-6
    for name, (trace, (peak, settle, _)) in d.recovery.items():
        t = trace["scale"]
        sign = 1 if name.startswith("up") else -1
        sel = (t >= t_lo) & (t <= t_hi)
        colour, ls = styles[name]
        ax.plot((t[sel] - post.REC_T_RETURN) * 1e6, sign * trace["i"][sel] * 1e6, ls=ls,
                color=colour, lw=1,
                label=f"{name.replace('_', ', ')}: peak {peak:.3f} x Icp, "
                      f"settles in {settle * 1e6:.2f} us")
    ax.axhline(row.hi * measure.ICP * 1e6, color="k", lw=0.8, ls="-.",
               label=f"{row.hi:g} x Icp (row {row.name})")
    ax.axvspan(0, post.REC_SKIP * 1e6, color="0.85", zorder=0, label="return edge, not counted")
    ax.set_ylim(0, 1.6 * measure.ICP * 1e6)
    ax.set_xlabel("time from the start of the return (us)")
    ax.set_ylabel("mirror output current (uA)")
    ax.set_title(f"Recovery after 5 us at a rail, {TYPICAL} (recovery bench)")
    ax.legend(loc="lower right")
    _save(plt, fig, png_dir / "ds_recovery.png", d, src)
    plots.append(Plot("ds_recovery.png",
                      f"The mirror's output current while OUT sits 0.05 V from the rail its "
                      f"switch drives towards (Up: VDD, Down: VSS) and after OUT returns to VDD/2 "
                      f"in 10 ns (fast) or at 1 V/us (slow), with the limit of row {row.name}; "
                      f"the peak is read from {post.REC_SKIP * 1e9:.0f} ns after the return "
                      f"starts (shaded: the fast return's edge charging OUT's own "
                      f"capacitance, its spike off the scale), "
                      f"the settling from OUT back inside the window. Recovery bench, corner "
                      f"{TYPICAL}; {src}; run \"{d.name}\"."))
    return plots


def _row_by_figure(cfg: Config, figure: str) -> Row:
    for r in cfg.rows:
        if r.figure == figure and not r.statistic:
            return r
    raise DatasheetError(f"the configuration has no row of figure {figure}")


def _limit_lines(ax, row: Row, label: str) -> None:
    first = True
    for lim in (row.lo, row.hi):
        if lim is not None:
            ax.axhline(lim, color="k", lw=0.8, ls="-.", label=label if first else None)
            first = False


# ---------------------------------------------------------------- Markdown

def fmt(x: float) -> str:
    """A figure to 4 significant digits, plain ASCII."""
    s = f"{x:.4g}"
    return "0" if s in ("-0", "0") else s


def _limit_text(row: Row) -> str:
    unit = f" {row.unit}" if row.unit else ""
    if row.lo is not None and row.hi is not None:
        return f"{fmt(row.lo)} to {fmt(row.hi)}{unit}"
    if row.hi is not None:
        return f"at most {fmt(row.hi)}{unit}"
    return f"at least {fmt(row.lo)}{unit}"


def _conditions(values: list[Value], corner_names: list[str]) -> str:
    wheres = [v.where for v in values]
    if all(w in corner_names for w in wheres):
        seen = [c for c in corner_names if c in wheres]
        what = seen[0] if len(seen) == 1 else f"{len(seen)} corners"
        return what if len(wheres) == len(seen) else f"{what}, {len(wheres)} values"
    samples = [w for w in wheres if re.fullmatch(r"\S+ sample \d+", w)]
    if len(samples) == len(wheres):
        corners = sorted({w.split()[0] for w in samples})
        return f"{len(samples)} samples at {', '.join(corners)}"
    if len(wheres) == 1:
        return wheres[0]
    return f"{len(wheres)} values"


def _md_cell(s: str) -> str:
    return s.replace("|", "\\|")


def characteristics(d: RunData, locked: bool) -> list[str]:
    corner_names = [c["name"] for c in d.cfg.corners]
    out = ["| row | what | where | min | typ | max | limit | source |",
           "|---|---|---|---|---|---|---|---|"]
    for r in d.cfg.rows:
        if r.locked != locked:
            continue
        name = r.name + (" (stretch)" if r.stretch else "")
        unit = f" {r.unit}" if r.unit else ""
        vals = d.values.get(r.name, [])
        if not vals:
            cells = ["no figure in this run", "no figure in this run", "-", "-"]
        else:
            s = summarize(vals)
            if not s.typ:
                typ = "-"
            elif len(s.typ) == 1:
                typ = fmt(s.typ[0]) + unit
            else:
                typ = f"{fmt(min(s.typ))} to {fmt(max(s.typ))}{unit} ({len(s.typ)} values)"
            if s.count == 1:
                cells = [_conditions(vals, corner_names), fmt(s.lo) + unit, typ,
                         fmt(s.hi) + unit]
            else:
                cells = [_conditions(vals, corner_names), f"{fmt(s.lo)}{unit} ({s.lo_where})",
                         typ, f"{fmt(s.hi)}{unit} ({s.hi_where})"]
        cells = [name, r.about] + cells + [_limit_text(r), source_of(r, d.cfg)]
        out.append("| " + " | ".join(_md_cell(x) for x in cells) + " |")
    return out


def _rel(path: Path, start: Path) -> str:
    return Path(os.path.relpath(path.resolve(), start.resolve())).as_posix()


def markdown(d: RunData, plots: list[Plot], out: Path, png_dir: Path, lock_png: Path,
             lock_md: Path, layout_png: Path, config_path: Path) -> str:
    cfg = d.cfg
    here = out.parent
    L: list[str] = []
    a = L.append
    a("# Bohem charge pump: datasheet")
    a("")
    a(f"Generated by {GENERATOR} from the sign-off run \"{d.name}\" (`signoff run "
      f"{_rel(config_path, ROOT)}`); do not edit. Every figure below is "
      f"from that run unless its caption says "
      f"otherwise. signoff's verdict on the run: SIGNOFF {d.verdict}"
      + (" (every item that failed is an open item of signoff/pending)."
         if d.verdict == "OPEN" else "."))
    a("")
    a("## What Bohem is")
    a("")
    a("Bohem is a hard-macro charge pump on SKY130 1.8 V devices for the low-power frequency "
      "synthesizer of an implantable medical radio. It sources and sinks Icp = 20 uA into the "
      "loop filter, Up and Down matched within 1% at mid-rail after a production trim and within "
      "2% from OUT = 0.4 V to VDD - 0.4 V, over a supply of 1.62 to 1.98 V and -20 to 85 C.")
    a("")
    a("- Enhanced high-swing super-Wilson mirrors (Tanguay, Sawan, Savaria, \"A very-high output "
      "impedance charge pump for low-voltage low-power PLLs\", section 2.1): a low-voltage mirror "
      "samples the output current and a local loop forces it to the reference; the super-Wilson's "
      "diode is replaced by a cascode, for a further gm*ro of loop gain and output resistance.")
    a("- Current steering with dummy branches: both mirrors always conduct, to OUT or to the "
      "dummy node X, which a class-AB follower (5 pF MIM on X) holds at V(OUT), so that the "
      "mirrors' outputs do not jump when steered.")
    a("- A 5-bit offset-binary DAC on the Up reference trims the match in steps of 0.5% of Icp, "
      "from -8% (code 0) to +7.5% (code 31); the code is on static pins.")
    a("- Anti-windup in the bias block: while OUT is beyond about 0.27 V of a rail, each mirror's "
      "internal nodes are held near their replicas' levels, which limits the burst of current "
      "when OUT comes back (row recovery); the hold is off inside the window.")
    a("- Power-down (PD): everything off, OUT three-stated (a ~0.1 uA tracker holds the dummy "
      "node at V(OUT), so that the off output switches leak little), UP and DN ignored, a running "
      "IREF sunk at its pin; on waking, the bias comes up first and the rest is released once it "
      "is there (rows pd_idd, pd_leak, pd_wake, pd_kick). Hold UP and DN low until the pd_wake "
      "row's time has passed after PD falls: until then the mirrors are still settling, and the "
      "first pulses after release can carry several times Icp.")
    a("- A second current range (RANGE): Icp2 = 80 uA, the trimmed 20 uA pump plus 60 uA "
      "boosters with their own steering, for fast lock (rows icp_r2 to power_r2).")
    a("- Output current noise: an estimate from .noise on a static state (UP and DN held high, "
      "OUT held at VDD/2), not a periodic noise analysis, which ngspice does not have (row "
      "noise_10k and the noise bench's 100 kHz and 1 MHz figures).")
    a("- No digital logic beyond the mode gates: the switch drivers are transistors in the "
      "switch block.")
    a("")
    a("| block | what |")
    a("|---|---|")
    a("| cp_bias | wide-swing cascode bias from IREF; the Down reference source; the mirrors' "
      "cascode and level-shifter biases with their servos; the anti-windup detectors |")
    a("| cp_mirror_up | pfet_01v8_lvt enhanced high-swing super-Wilson mirror, K = 2, sources "
      "20 uA |")
    a("| cp_mirror_dn | nfet_01v8 enhanced high-swing super-Wilson mirror, K = 2, sinks 20 uA |")
    a("| cp_switch | current steering to OUT or to X, make-before-break local drivers |")
    a("| cp_follower | two-stage class-AB rail-to-rail follower holding X at V(OUT); a tracker "
      "that holds X in power-down |")
    a("| cp_mode | PD buffered; UP, DN and RANGE gated by the late power-down line |")
    a("| cp_boost | the second range's 60 uA Up and Down sources with their own steering |")
    a("| cp_trim | 5-bit offset-binary DAC, 9.2 uA + code x 0.05 uA into the Up reference |")
    a("")
    a("The core, cp_core, is both mirrors and the switches; it is drawn (layout/cp_core.py) with "
      "each mirror's matched devices in common centroid. The macro is cp_top.")
    a("")
    a("## Pins")
    a("")
    a("| pin | kind | level |")
    a("|---|---|---|")
    a("| VDD | supply | 1.62 to 1.98 V |")
    a("| VSS | ground | 0 V |")
    a("| IREF | current input | 10 uA sunk into an NMOS diode; the pin sits near 0.7 V |")
    a("| UP | CMOS input | from the phase detector, 0 V or VDD; high turns the Up source onto "
      "OUT (else onto X) |")
    a("| DN | CMOS input | from the phase detector, 0 V or VDD; high turns the Down sink onto "
      "OUT (else onto X) |")
    a("| TRIM0 to TRIM4 | static CMOS inputs | trim code, offset binary, TRIM4 the MSB: code 16 "
      "nominal, 0 = -8%, 31 = +7.5% of Iup; 0 V or VDD, held |")
    a("| PD | static CMOS input | high: power-down, OUT three-stated, UP and DN ignored; after PD "
      "falls, hold UP and DN low for the pd_wake row's time, while the mirrors settle |")
    a("| RANGE | static CMOS input | high: the second range, 80 uA, the trim code kept |")
    a("| OUT | analog output | to the loop filter; figures hold from 0.4 V to VDD - 0.4 V |")
    a("")
    a("## Operating conditions")
    a("")
    a("| parameter | condition |")
    a("|---|---|")
    a("| supply VDD | 1.62 to 1.98 V |")
    a("| temperature | -20 to 85 C |")
    a("| OUT window | 0.4 V to VDD - 0.4 V |")
    a("| IREF | 10 uA; on the benches an ideal 10 uA from VDD with 50 MOhm and 0.5 pF across it |")
    a("| UP, DN drive | on the benches 0 V to VDD with 100 ps edges through 500 Ohm |")
    a("| TRIM, PD, RANGE drive | static; on the benches through 1 kOhm |")
    a(f"| load | the benches' third-order loop filter: C1 = {bench.C1 * 1e12:g} pF shunt, "
      f"R2 = {bench.R2 * 1e-3:g} kOhm in series with C2 = {bench.C2 * 1e12:g} pF, "
      f"R3 = {bench.R3 * 1e-3:g} kOhm to C3 = {bench.C3 * 1e12:g} pF |")
    a("")
    a("The corners of the sign-off run:")
    a("")
    a("| corner | process | VDD (V) | temperature (C) | passives |")
    a("|---|---|---|---|---|")
    for c in cfg.corners:
        passives = c.get("res", "typical") if c.get("res") == c.get("cap") else \
            f"res {c.get('res')}, cap {c.get('cap')}"
        a(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {passives} |")
    a("")
    a("## Electrical characteristics")
    a("")
    a(f"Figures of the run \"{d.name}\". For each row: min and max over the corners or the "
      f"mismatch samples it is judged at, each with where it falls; typ, the value at "
      f"{TYPICAL} (a range where the bench prints several values there, one per window point "
      f"or loop state; - for rows taken on mismatch samples alone); the limit from the "
      f"configuration. signoff's own verdict on each row is in the run's table "
      f"(spec/table.md).")
    a("")
    if cfg.core_drawn:
        a(f"Source: signoff prints every row \"on the schematic\", since the configuration is of "
          f"kind models; but the core (cp_core: both mirrors and the switches) is drawn and every "
          f"transistor bench simulates it as extracted from its layout, with the bias, the trim "
          f"DAC, the follower, the mode gates and the boosters as their schematics: "
          f"\"{SRC_EXTRACTED}\". Rows whose figure is "
          f"the model's are marked \"model, from block runs of the extracted core\".")
    else:
        a("Source: every transistor bench simulates the schematic of every block.")
    a("")
    a("Rows of the specification (locked):")
    a("")
    L += characteristics(d, True)
    a("")
    a("Rows of the project:")
    a("")
    L += characteristics(d, False)
    a("")
    empty = [r.name for r in cfg.rows if not d.values.get(r.name)]
    if empty:
        a(f"No figure in this run: {', '.join(empty)}. Such rows are open items of the project "
          f"(signoff/pending).")
    else:
        a("Every row has a figure in this run.")
    a("")
    L += trim_section(d, plots, png_dir, here)
    a("## Curves")
    a("")
    a(f"Figures 1 to {len(plots)} are drawn by {GENERATOR} from the run's bench folders "
      f"(spec/BENCH/CORNER); the lock-and-ripple record and the layout picture are made by their "
      f"own targets.")
    a("")
    k = 2
    for p in plots:
        if p.file == "ds_trim_samples.png":
            continue
        a(f"![{p.file[:-4]}]({_rel(png_dir / p.file, here)})")
        a("")
        a(f"*Figure {k}. {p.caption}*")
        a("")
        k += 1
    a(f"![lock-and-ripple record]({_rel(lock_png, here)})")
    a("")
    a(f"*Figure {k}. The lock-and-ripple record of the behavioural model (model, parameters from "
      f"block runs of the {'extracted core' if cfg.core_drawn else 'schematic'}), with an ideal "
      f"phase detector and oscillator; made by its own target, not by this run: its figures and "
      f"the run that made them are in [the lock record]({_rel(lock_md, here)}).*")
    a("")
    a(f"![cp_core layout]({_rel(layout_png, here)})")
    a("")
    a(f"*Figure {k + 1}. The drawn core, cp_core (layout/cp_core.py, drawn by `make layout-png` "
      f"from build/layout/cp_core.gds): the Down mirror at the bottom along VSS, the switch band, "
      f"the Up mirror along VDD at the top. Layout, not a figure of this run; its checks are "
      f"described in [the layout notes]({_rel(ROOT / 'docs' / 'layout.md', here)}).*")
    a("")
    return "\n".join(L)


def trim_section(d: RunData, plots: list[Plot], png_dir: Path, here: Path) -> list[str]:
    cfg = d.cfg
    src = bench_source(cfg)
    L: list[str] = []
    a = L.append
    a("## Production trim")
    a("")
    a("The trim code sets Iup; it is chosen once, at 27 C and 1.8 V, and held:")
    a("")
    a("1. With the code at 16 (mid-scale), measure Iup and Idn at mid-rail (OUT = VDD/2), each "
      "averaged over the settled part of a 50 ns pulse into the loop filter.")
    a("2. Set code = 16 + round((Idn - Iup) / (0.005 x 20 uA)), clamped to 0..31.")
    a("3. Measure again at the codes among code - 1, code and code + 1 that exist, and keep the "
      "one with the least |Iup - Idn|.")
    a("4. A sample whose computed code was clamped is reported (trim_clamped = 1), never "
      "dropped.")
    a("")
    a(f"Code held at each corner (window bench: the procedure at 27 C and 1.8 V of the corner's "
      f"process, then the 9 window points at the corner's own supply and temperature; {src}; "
      f"run \"{d.name}\"):")
    a("")
    a("| corner | code held | trimmed mismatch over the window (%) | flatness (%) |")
    a("|---|---|---|---|")
    for c in cfg.corners:
        w = d.window[c["name"]]
        m = w.mismatch_pct
        a(f"| {c['name']} | {w.code} | {fmt(min(m))} to {fmt(max(m))} | {fmt(w.flatness_pct)} |")
    a("")
    before = [s["untrimmed_pct"] for s in d.trim]
    after = [s["trimmed_pct"] for s in d.trim]
    codes = [int(s["code"]) for s in d.trim]
    clamped = [s["sample"] for s in d.trim if s["trim_clamped"] == 1.0]
    sigma_rows = [r for r in cfg.rows
                  if r.figure == "trim.untrimmed_pct" and r.statistic == "sigma"]
    sigma = "no figure in this run"
    if sigma_rows and d.values.get(sigma_rows[0].name):
        sigma = f"{fmt(d.values[sigma_rows[0].name][0].value)} %, row {sigma_rows[0].name}"
    n = len(d.trim)
    a(f"The procedure on {n} mismatch samples at {d.trim_corner} (trim bench, fixed seeds, at "
      f"the corner's own supply and temperature; {src}; run \"{d.name}\"): mismatch at "
      f"mid-rail from {fmt(min(before))} to {fmt(max(before))} % before the trim (sigma "
      f"{sigma}) and from {fmt(min(after))} to {fmt(max(after))} % after it; codes kept "
      f"{min(codes)} to {max(codes)}; "
      + (f"clamped: sample {', '.join(map(str, clamped))}." if clamped else "no sample clamped.")
      )
    a("")
    p = next(p for p in plots if p.file == "ds_trim_samples.png")
    a(f"![{p.file[:-4]}]({_rel(png_dir / p.file, here)})")
    a("")
    a(f"*Figure 1. {p.caption}*")
    a("")
    a("| sample | untrimmed, code 16 (%) | code kept | trimmed (%) | trimmed at OUT = 0.4 V (%) "
      "| trimmed at OUT = VDD - 0.4 V (%) | clamped |")
    a("|---|---|---|---|---|---|---|")
    for s in d.trim:
        a(f"| {s['sample']} | {fmt(s['untrimmed_pct'])} | {int(s['code'])} | "
          f"{fmt(s['trimmed_pct'])} | {fmt(s['trimmed_lo_pct'])} | {fmt(s['trimmed_hi_pct'])} | "
          f"{'yes' if s['trim_clamped'] == 1.0 else 'no'} |")
    a("")
    return L


# ---------------------------------------------------------------- command

def build(run: Path, name: str, out: Path, png_dir: Path, config: Path, lock_png: Path,
          lock_md: Path, layout_png: Path) -> None:
    cfg = load_config(config)
    check_png(lock_png, "the lock-and-ripple record's plot")
    check_text(lock_md, "the lock-and-ripple record's figures")
    check_png(layout_png, "the layout picture")
    d = collect(run, name, cfg)
    plots = plot_all(d, png_dir)
    text = markdown(d, plots, out, png_dir, lock_png, lock_md, layout_png, config)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m bohem.datasheet",
                                 description="Bohem's datasheet from a sign-off run.")
    ap.add_argument("run_folder", type=Path, help="the run folder, e.g. build/signoff/bohem")
    ap.add_argument("--run", required=True, help="the name of the run, quoted in the datasheet")
    ap.add_argument("--out", type=Path, default=Path("docs/datasheet.md"))
    ap.add_argument("--png-dir", type=Path, default=Path("docs"))
    ap.add_argument("--config", type=Path, default=Path("signoff/bohem.toml"))
    ap.add_argument("--lock-png", type=Path, default=Path("docs/lock_record.png"))
    ap.add_argument("--lock-md", type=Path, default=Path("docs/lock-record.md"))
    ap.add_argument("--layout-png", type=Path, default=Path("docs/cp_core_layout.png"))
    args = ap.parse_args(argv)
    build(args.run_folder, args.run, args.out, args.png_dir, args.config, args.lock_png,
          args.lock_md, args.layout_png)
    print(f"bohem.datasheet: wrote {args.out} and its plots in {args.png_dir}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DatasheetError, measure.MeasureError) as exc:
        print(f"bohem.datasheet: {exc}", file=sys.stderr)
        sys.exit(1)
