"""Bohem at the crossings: python3 -m bohem.crossings [CORNER ...] > docs/crossings.md

Runs the shortest bench of each block once at each crossing of crossings/crossings.toml (the
corners that the specification's ranges allow besides the four locked ones), through
`signoff sim`, and writes a Markdown record of what signoff said: for each crossing and bench,
signoff's own line for each row (met or not, worst figure), or the reason the bench failed. It
judges nothing itself. Rows that the configuration limits to the typical corner (the mismatch
samples, power) are left out, since a crossing is not that corner.

The benches run side by side, one worker a bench, each in its own run folder; the crossings of one
bench run one after another, since a second sim of a bench empties the first one's folder.
"""
from __future__ import annotations

import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
BENCHES = ["window", "loop", "charge", "pump", "follower", "recovery", "pdleak", "pdwake", "range"]
TIMEOUT_S = 3600
LOCKED = {"tt", "slow_cold", "slow_hot", "fast_hot"}
_ROW = re.compile(r"^row (\S+?), (.*)$")


def crossing_corners(config: Path = ROOT / CONFIG) -> list[dict]:
    """The crossings: the corners of the configuration that are not the locked four."""
    data = tomllib.loads(config.read_text())
    return [c for c in data.get("corner", []) if c["name"] not in LOCKED]


def tt_only_rows() -> set[str]:
    """Rows that the configurations limit to the typical corner."""
    out = set()
    for f in (ROOT / "signoff" / "bohem.toml", ROOT / "signoff" / "bohem.limits.toml"):
        for s in tomllib.loads(f.read_text()).get("spec", []):
            if s.get("corners") == ["tt"]:
                out.add(s["name"])
    return out


def benches_present() -> list[str]:
    names = {b["name"] for b in
             tomllib.loads((ROOT / "signoff" / "bohem.toml").read_text()).get("bench", [])}
    return [b for b in BENCHES if b in names]


def parse_rows(text: str, skip: set[str]) -> list[tuple[str, str]]:
    """signoff's row lines, as (row, what signoff said), leaving out the rows in `skip`."""
    out = []
    for ln in text.splitlines():
        m = _ROW.match(ln.strip())
        if m and m.group(1) not in skip:
            out.append((m.group(1), m.group(2)))
    return out


def from_root(text: str, root: Path = ROOT) -> str:
    """signoff's words with every path inside the project given from the project's root, so that
    the record names no machine's folder."""
    return text.replace(str(root) + "/", "").replace(str(root), ".")


def run_bench(bench: str, corners: list[str], skip: set[str]) -> dict[str, list[tuple[str, str]]]:
    """One bench at each crossing in turn; a sim that exits non-zero, times out or prints no row
    is recorded as a failure with its last lines."""
    res = {}
    for corner in corners:
        try:
            proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                                  cwd=ROOT, text=True, capture_output=True, timeout=TIMEOUT_S)
            text = from_root(proc.stdout + proc.stderr)
            rows = parse_rows(text, skip)
            if proc.returncode != 0 or not rows:
                tail = " / ".join(ln.strip() for ln in text.strip().splitlines()[-3:])
                rows = rows or [("(bench)", f"failed, exit {proc.returncode}: {tail}")]
        except subprocess.TimeoutExpired:
            rows = [("(bench)", f"failed: timed out after {TIMEOUT_S} s")]
        res[corner] = rows
        print(f"crossings: {bench} at {corner} done", file=sys.stderr)
    return res


def commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                             capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "bohem",
                                "signoff", "crossings"], cwd=ROOT, text=True,
                               capture_output=True, check=True).stdout.strip()
        return out + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv: list[str]) -> int:
    corners = crossing_corners()
    by_name = {c["name"]: c for c in corners}
    names = argv or list(by_name)
    for n in names:
        if n not in by_name:
            print(f"crossings: no crossing {n} in {CONFIG}", file=sys.stderr)
            return 2
    skip = tt_only_rows()
    benches = benches_present()
    made_on = commit()
    with ThreadPoolExecutor(max_workers=len(benches)) as pool:
        futs = {b: pool.submit(run_bench, b, names, skip) for b in benches}
        results = {b: f.result() for b, f in futs.items()}
    misses = 0
    lines = ["# Bohem at the crossings",
             "",
             "Generated by `make crossings` (bohem/crossings.py); do not edit. Run of "
             f"{datetime.date.today().isoformat()} on commit {made_on}, the core extracted from its "
             "layout and the other blocks (bias, DAC, follower, mode gates, booster) as schematics "
             "(signoff prints 'on the "
             "schematic' for such a mix): each "
             "bench of signoff/bohem.toml through `signoff sim crossings/crossings.toml BENCH "
             "--corner NAME`, once at each crossing. Each line is signoff's own verdict on the "
             "row there; rows limited to the typical corner (" + ", ".join(sorted(skip)) +
             ") are not run here. Benches: " + ", ".join(benches) + ".",
             ""]
    for n in names:
        c = by_name[n]
        extra = f", res {c['res']}, cap {c['cap']}" if "res" in c else ""
        lines += [f"## {n}: {c['process']}, {c['vdd']} V, {c['temp']} C{extra}", "",
                  "| bench | row | signoff |", "|---|---|---|"]
        for b in benches:
            for row, said in results[b][n]:
                if not said.startswith("met"):
                    misses += 1
                lines.append(f"| {b} | {row} | {said.replace('|', '/')} |")
        lines.append("")
    lines.append(f"Lines that are not 'met': {misses}.")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
