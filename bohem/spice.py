"""Running ngspice for Bohem's command benches.

A command bench is started by signoff in the project's root with SIGNOFF_HEADER (models, corner,
temperature, seed), SIGNOFF_NETLIST (the leaf cells, schematic or extracted) and SIGNOFF_DIR (its
run folder) set. Every deck written here includes those two files, then this level's cells from
cells/, then the bench pieces from benches/. A simulation that fails, prints an error or leaves an
output missing raises SimError, and the command exits non-zero.
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import re
import tempfile
import threading
import time
import tomllib
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORE_LEVEL = "cells/cp_core.sp"
TOP_LEVEL = "cells/cp_top.sp"
CONFIG = ROOT / "signoff" / "bohem.toml"
BENCH_PIECES = ["benches/fixture.sp", "benches/loopfilter.sp"]
TIMEOUT_S = 1200

_ERROR = re.compile(r"^\s*(error|fatal)|simulation interrupted|doAnalyses|"
                    r"timestep too small|singular matrix|no convergence|could not find",
                    re.IGNORECASE | re.MULTILINE)
# ngspice's last resort for an operating point: after Newton iteration, gmin stepping and source
# stepping have failed it runs a transient from zero ("Transient op started"), which can leave the
# macro in any state the ramp reaches; an operating point found only that way is a failed one
_FALLBACK = re.compile(r"^.*(transient op started|source stepping failed).*$",
                       re.IGNORECASE | re.MULTILINE)


class SimError(RuntimeError):
    """An ngspice run failed."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_env(cls) -> "Corner":
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise SimError("not started by signoff: " + ", ".join(missing) + " unset")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for p in (header, netlist):
            if not p.is_file():
                raise SimError(f"{p}: no such file")
        return cls(name=os.environ["SIGNOFF_CORNER"],
                   process=os.environ.get("SIGNOFF_PROCESS", ""),
                   vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                   header=header, netlist=netlist, folder=Path(os.environ["SIGNOFF_DIR"]))


def defines(text: str, name: str) -> bool:
    """True when the netlist text defines subcircuit `name` (any case)."""
    pat = re.compile(r"^\s*\.subckt\s+" + re.escape(name) + r"\s", re.IGNORECASE | re.MULTILINE)
    return bool(pat.search(text))


def drawn_cells(config: Path = CONFIG) -> set[str]:
    """The cells that the configuration lists with a layout (drawn, simulated extracted)."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SimError(f"{config}: {exc}") from None
    out = {c["name"] for c in data.get("cell", []) if c.get("layout")}
    if data.get("library", {}).get("layout"):
        out |= set(data["library"].get("cells", []))
    return out


def levels(netlist_text: str, config: Path = CONFIG) -> list[str]:
    """The levels above the leaf cells that a command bench's deck includes: cells/cp_core.sp only
    when the netlist holds no cp_core (the schematic core, its three children being leaf cells),
    then cells/cp_top.sp. A cp_core that the configuration draws must be in the netlist (its
    extraction): else the rows would run on the schematic while labelled extracted."""
    has_core = defines(netlist_text, "cp_core")
    if "cp_core" in drawn_cells(config) and not has_core:
        raise SimError("cp_core is drawn, but the netlist holds no cp_core: the extracted core "
                       "is missing")
    return ([] if has_core else [CORE_LEVEL]) + [TOP_LEVEL]


def plain_body(path: Path, netlist_only: bool = False) -> str:
    """The body of one of the project's plain decks (benches/*.sp), for a command bench's deck:
    without its title line, its .include lines (spice.deck includes the cells and bench pieces)
    and its .end; with netlist_only, also without its .control block, for the command bench's
    own. Raises SimError on a deck that has no .end, or no .control where one is dropped."""
    try:
        lines = Path(path).read_text().splitlines()[1:]
    except OSError as exc:
        raise SimError(f"{path}: {exc}") from None
    words = [ln.strip().lower() for ln in lines]
    if ".end" not in words:
        raise SimError(f"{path}: no .end line")
    lines = lines[:words.index(".end")]
    if netlist_only:
        if ".control" not in words[:len(lines)]:
            raise SimError(f"{path}: no .control block")
        lines = lines[:words.index(".control")]
    return "\n".join(ln for ln in lines if not ln.strip().lower().startswith(".include"))


def deck(corner: Corner, body: str, title: str, at_trim_conditions: bool = False,
         netlist: Path | None = None) -> str:
    """A whole deck: title, the corner's header, optionally the trim conditions (27 C, 1.8 V,
    after the header so that they win), the cells, the bench pieces and the body."""
    lines = [f"* {title}", f".include {corner.header}"]
    if at_trim_conditions:
        lines += [".temp 27", ".param vdd=1.8"]
    cells = netlist or corner.netlist
    lines.append(f".include {cells}")
    lines += [f".include {ROOT / p}" for p in levels(Path(cells).read_text()) + BENCH_PIECES]
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def op_fallback(log: str) -> str | None:
    """The first line of an ngspice log that shows its operating point was not found by Newton
    iteration, gmin stepping or source stepping (source stepping failed, or the transient
    fallback ran), else None."""
    m = _FALLBACK.search(log)
    return m.group(0).strip() if m else None


def workers() -> int | None:
    """How many ngspice processes a command bench runs side by side: BOHEM_WORKERS when it is set
    (the Makefile sets it to the machine's cores for `make`, one bench at one corner); None when it
    is not (a whole `signoff run`): then the run's own core, and more only while the machine has
    idle ones (Cores)."""
    raw = os.environ.get("BOHEM_WORKERS")
    if raw is None:
        return None
    try:
        n = int(raw)
    except ValueError:
        raise ValueError(f"BOHEM_WORKERS={raw!r} is not a count") from None
    if n < 1:
        raise ValueError(f"BOHEM_WORKERS={n}: at least one worker")
    return n


def busy_cores() -> int:
    """The ngspice processes running on this machine now (each keeps one core busy: one thread a
    run)."""
    n = 0
    for p in Path("/proc").iterdir():
        if p.name.isdigit():
            with contextlib.suppress(OSError):
                if (p / "comm").read_text().strip() == "ngspice":
                    n += 1
    return n


class Cores:
    """The cores a command bench's ngspice processes start on. With a fixed count (BOHEM_WORKERS)
    that many run at once. Without one, a whole `signoff run` has given this bench one core: one
    process runs on it, and a further one starts only while fewer ngspice processes run on the
    machine than it has cores, checked and started under a lock file that every bench of the
    machine shares, so two benches never take the same idle core. A run's result never depends on
    where or when it ran: each is its own process on the same netlist and seed."""

    LOCK = Path(tempfile.gettempdir()) / "bohem-cores.lock"
    POLL_S = 0.5

    def __init__(self, fixed: int | None, ncpu: int | None = None,
                 busy: Callable[[], int] = busy_cores):
        self.fixed = fixed
        self.ncpu = ncpu or os.cpu_count() or 1
        self.busy = busy
        self.own = threading.Semaphore(fixed or 1)

    def width(self) -> int:
        """How many processes may run at once at most."""
        return self.fixed or self.ncpu

    def start(self, launch: Callable[[], subprocess.Popen]):
        """launch() on a core; returns (process, release), release() to call once it has ended."""
        if self.fixed:
            self.own.acquire()
            return self._launched(launch, self.own.release)
        while True:
            if self.own.acquire(blocking=False):
                return self._launched(launch, self.own.release)
            with open(self.LOCK, "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                if self.busy() < self.ncpu:
                    # started while the lock is held: the next bench's count includes it
                    return launch(), (lambda: None)
            time.sleep(self.POLL_S)

    @staticmethod
    def _launched(launch, release):
        try:
            return launch(), release
        except BaseException:
            release()
            raise


_CORES: Cores | None = None
_CORES_LOCK = threading.Lock()


def cores() -> Cores:
    """This process's Cores, made on first use from BOHEM_WORKERS."""
    global _CORES
    with _CORES_LOCK:
        if _CORES is None:
            _CORES = Cores(workers())
        return _CORES


def run(folder: Path, text: str, name: str) -> str:
    """Run one deck as folder/name.sp, in that folder, on a core of cores(); return its output.
    Raises SimError on a non-zero exit, a time-out, an error line or an operating point that
    needed the transient fallback."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    proc, release = cores().start(lambda: subprocess.Popen(
        ["ngspice", "-b", path.name], cwd=folder, text=True, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.PIPE))
    try:
        stdout, stderr = proc.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.communicate()
        raise SimError(f"{name}: ngspice timed out after {TIMEOUT_S} s") from None
    finally:
        release()
    out = stdout + stderr
    (folder / f"{name}.log").write_text(out)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exited {proc.returncode}; see {name}.log")
    m = _ERROR.search(out)
    if m:
        raise SimError(f"{name}: ngspice said '{m.group(0).strip()}'; see {name}.log")
    fallback = op_fallback(out)
    if fallback:
        raise SimError(f"{name}: no operating point without the transient fallback "
                       f"('{fallback}'); see {name}.log")
    return out


def range_arg(argv: list[str]) -> int:
    """The range a command bench runs in: no argument for range 1, '2' for range 2."""
    if not argv:
        return 1
    if argv == ["2"]:
        return 2
    raise SimError(f"arguments {argv}: give none (range 1) or 2 (range 2)")


def command(main: Callable[[], int], name: str) -> None:
    """Run a command bench's main: a failed simulation or measurement prints its reason and exits
    1, so that signoff counts the run as failed."""
    try:
        sys.exit(main())
    except (SimError, MeasureError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)
