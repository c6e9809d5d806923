"""Where a whole sign-off run's time went: python3 -m bohem.runtimes [RUN]

Reads the folder of one `signoff run signoff/bohem.toml` (default build/signoff/bohem), in which
signoff writes, for every tool it starts, NAME.log.cmd when it starts it and NAME.log as it runs.
A bench run at a corner (or a sample, or under a planted fault) is one folder holding such a pair:
its time is from the .cmd file's to the .log file's modification time. Prints one line a bench
(grouped by the run folder's path under the run, corner and sample left out): its runs, the sum of
their times (what it cost the machine's cores), the longest run, and its span from the first start
to the last end. A command's own ngspice processes are inside its run's time.
"""
from __future__ import annotations

import sys
from collections import defaultdict
from pathlib import Path

from .measure import MeasureError


def run_times(root: Path) -> list[tuple[str, float, float, float]]:
    """(run folder relative to root, start, end, seconds) of every tool run under root."""
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root}: no run folder")
    out = []
    for cmd in sorted(root.rglob("*.log.cmd")):
        log = cmd.with_name(cmd.name[:-len(".cmd")])
        if not log.is_file():
            raise MeasureError(f"{cmd.relative_to(root)}: its log is missing (a run that never "
                               "ended)")
        start, end = cmd.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise MeasureError(f"{log.relative_to(root)}: ends before it starts")
        rel = str(cmd.parent.relative_to(root) / log.stem)
        out.append((rel, start, end, end - start))
    if not out:
        raise MeasureError(f"{root}: no tool run in it")
    return out


def group(rel: str, corners: set[str]) -> str:
    """The bench a run belongs to: its path with the log's own name and the point's folder left
    out (signoff names it after the corner, then any sample or condition: tt, tt_sample_3)."""
    parts = rel.split("/")[:-1]
    keep = [p for p in parts if not any(p == c or p.startswith(c + "_") for c in corners)]
    return "/".join(keep) or rel


def table(root: Path, corners: set[str]) -> list[tuple[str, int, float, float, float]]:
    """(bench, runs, summed seconds, longest, span) a bench, the costliest first."""
    by = defaultdict(list)
    for rel, start, end, sec in run_times(root):
        by[group(rel, corners)].append((start, end, sec))
    rows = []
    for name, runs in by.items():
        span = max(e for _, e, _ in runs) - min(s for s, _, _ in runs)
        rows.append((name, len(runs), sum(r[2] for r in runs), max(r[2] for r in runs), span))
    return sorted(rows, key=lambda r: -r[2])


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0] if argv else "build/signoff/bohem")
    corners = {"tt", "slow_cold", "slow_hot", "fast_hot"}
    print("| runs of | runs | summed (s) | longest (s) | first start to last end (s) |")
    print("|---|---|---|---|---|")
    for name, n, total, longest, span in table(root, corners):
        print(f"| {name} | {n} | {total:.0f} | {longest:.0f} | {span:.0f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as exc:
        print(f"bohem.runtimes: {exc}", file=sys.stderr)
        sys.exit(1)
