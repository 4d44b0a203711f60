"""The bench's own ngspice decks and runs: one deck per simulation, waveforms back as arrays.

Nothing here comes from the characteriser (``siloop.charlib``) or its ngspice runner: a deck is
written from scratch (the kit's ``cornerMOSlv.lib`` section of the corner, the cell's extracted
netlist, supplies ``Vvdd``/``Vvss``, one source per driven pin, a capacitor per loaded output),
run as ``ngspice -b`` in its own folder beside a copy of the kit's ``.spiceinit`` (it loads the
PSP103 OSDI models), one thread per run, and its vectors come back from ``wrdata`` on one time
scale, for ``waves.py`` to measure in Python. A ``.op`` loop (``op_loop``) gives DC values per
input vector. ``Wave`` builds a piecewise-linear drive edge by edge.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from siloop.errors import SiloopError
from siloop.kit import kit_file, tool_env

MOS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}     # the corner's models


def node(pin: str) -> str:
    return f"n_{pin.lower()}"


def pwl(points: list[tuple[float, float]]) -> str:
    """A PWL source text; repeated times are nudged by 1 fs so ngspice keeps their order."""
    out, last = [], -1.0
    for t, v in points:
        t = max(t, last + 1e-15)
        out.append(f"{t:.6e} {v:.6g}")
        last = t
    return "PWL(" + " ".join(out) + ")"


def _pwl_values(text: str) -> str:
    """The time-value list of a ``pwl`` text, for ngspice's ``alter @v...[pwl]``."""
    m = re.fullmatch(r"PWL\(([^()]*)\)", text.strip())
    if not m:
        raise SiloopError(f"libcheck: not a PWL source text: {text!r}")
    return m.group(1)


class Wave:
    """A piecewise-linear drive built edge by edge: ``move`` ramps linearly to a new level."""

    def __init__(self, v0: float):
        self.pts, self.v = [(0.0, v0)], v0

    def move(self, t: float, ramp: float, v: float) -> None:
        if v != self.v:
            self.pts += [(t, self.v), (t + ramp, v)]
            self.v = v

    def follow(self, pts: list[tuple[float, float]]) -> None:
        """Points of a shape of its own (a pulse) appended as they are; the first must be the
        present level."""
        if pts[0][1] != self.v:
            raise SiloopError(f"libcheck: a drive at {self.v:g} V cannot follow a shape from {pts[0][1]:g} V")
        self.pts += list(pts)
        self.v = pts[-1][1]

    def text(self, stop: float) -> str:
        return pwl(self.pts + [(stop, self.v)])


@dataclass(frozen=True)
class Rerun:
    """One more transient of a ``Deck`` in the same ngspice run: PWL drives and load capacitors
    altered, its own stop time and step."""

    stop: float
    step: float
    drives: dict[str, str] = field(default_factory=dict)      # pin -> PWL source text
    loads: dict[str, float] = field(default_factory=dict)     # pin -> F


@dataclass
class Deck:
    """One simulation of one cell (its extracted netlist bound by port name)."""

    cell: str
    netlist: Path
    ports: list[str]                    # the .subckt port order of the netlist
    corner: str
    vdd: float
    temp: float
    drives: dict[str, str] = field(default_factory=dict)      # pin -> source text (DC v / PWL)
    loads: dict[str, float] = field(default_factory=dict)     # pin -> F
    holds: dict[str, float] = field(default_factory=dict)     # output pin -> V held by a source
    options: str = "method=gear"        # a .options line's text

    def body(self) -> list[str]:
        if self.corner not in MOS:
            raise SiloopError(f"libcheck: no MOS models for corner {self.corner!r}")
        lib = kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib")
        lines = [f"* siloop libcheck: {self.cell} ({self.corner})",
                 f'.lib "{lib}" {MOS[self.corner]}', f'.include "{self.netlist}"', f".temp {self.temp:g}",
                 *([f".options {self.options}"] if self.options else []),
                 f"Vvdd {node('VDD')} 0 DC {self.vdd:g}", f"Vvss {node('VSS')} 0 DC 0"]
        for pin, src in self.drives.items():
            lines.append(f"V{pin.lower()} {node(pin)} 0 {src}")
        for pin, c in self.loads.items():
            lines.append(f"Cl{pin.lower()} {node(pin)} 0 {c:.6e}")
        for pin, v in self.holds.items():
            lines.append(f"Vh{pin.lower()} {node(pin)} 0 DC {v:g}")
        missing = [p for p in {*self.drives, *self.loads, *self.holds} if p not in self.ports]
        if missing:
            raise SiloopError(f"libcheck: {self.cell} has no port {missing[0]} in {self.netlist.name}")
        lines.append("Xdut " + " ".join(node(p) for p in self.ports) + f" {self.cell}")
        return lines

    def transient(self, stop: float, step: float, vectors: list[str], then: tuple["Rerun", ...] = ()) -> str:
        """One ``.tran``; then, in the same ngspice run (the kit's models read once), one more for
        each ``Rerun`` of ``then``, each from its own DC operating point as a deck of its own
        would be. Run k's vectors go to ``waves.txt`` (k = 0), else ``waves_<k>.txt``."""
        ctl = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12", "run", "wrdata waves.txt " + " ".join(vectors)]
        for k, r in enumerate(then, 1):
            for pin, text in r.drives.items():
                if not self.drives.get(pin, "").startswith("PWL("):
                    raise SiloopError(f"libcheck: {self.cell} pin {pin} has no PWL drive to alter")
                ctl.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl_values(text)} ]")
            for pin, c in r.loads.items():
                if pin not in self.loads:
                    raise SiloopError(f"libcheck: {self.cell} pin {pin} has no load to alter")
                ctl.append(f"alter cl{pin.lower()} = {c:.6e}")
            ctl += [f"tran {r.step:.4e} {r.stop:.6e} 0 {r.step:.4e}", f"wrdata waves_{k}.txt " + " ".join(vectors)]
        return "\n".join(self.body() + [f".tran {step:.4e} {stop:.6e} 0 {step:.4e}"] + ctl
                         + [".endc", ".end"]) + "\n"

    def op_loop(self, vectors: list[dict[str, float]], prints: list[str]) -> str:
        """``.op`` at each input vector (the DC sources of ``drives`` altered in turn)."""
        ctl = [".control", "set num_threads=1"]
        for k, vec in enumerate(vectors):
            ctl += [f"alter V{p.lower()} dc = {v:g}" for p, v in vec.items()]
            ctl += ["op", f"echo libcheck_state {k}"] + [f"print {p}" for p in prints]
        return "\n".join(self.body() + ctl + [".endc", ".end"]) + "\n"


def _run(text: str, work: Path) -> subprocess.CompletedProcess:
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copyfile(kit_file("libs.tech", "ngspice", ".spiceinit"), work / ".spiceinit")
    (work / "deck.cir").write_text(text)
    if shutil.which("ngspice") is None:
        raise SiloopError("program not found: ngspice")
    # stdout and stderr apart: ngspice's notes on stderr ("Starting dynamic gmin stepping") land
    # inside a printed line when the two share a pipe (a value then unread)
    proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work, env=tool_env(), text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    (work / "ngspice.log").write_text(proc.stdout + "\n* stderr:\n" + proc.stderr)
    bad = [l for l in (proc.stdout + "\n" + proc.stderr).splitlines() if re.match(r"\s*(Error|Fatal)\b", l, re.I)
           or "simulation(s) aborted" in l or "Timestep too small" in l]
    if proc.returncode != 0 or bad:
        why = bad[0].strip() if bad else f"exit {proc.returncode}"
        raise SiloopError(f"libcheck: ngspice failed in {work}: {why}")
    return proc


def run_transient(text: str, work: Path) -> dict[str, np.ndarray]:
    """Run a ``Deck.transient`` text; {vector name (lower case): values}, ``time`` included."""
    return run_transients(text, work, 1)[0]


def run_transients(text: str, work: Path, n: int) -> list[dict[str, np.ndarray]]:
    """Run a ``Deck.transient`` text of ``n`` runs (``then`` held n - 1); each run's vectors."""
    _run(text, work)
    return [_waves(Path(work) / ("waves.txt" if k == 0 else f"waves_{k}.txt"), work) for k in range(n)]


def _waves(out: Path, work: Path) -> dict[str, np.ndarray]:
    if not out.is_file():
        raise SiloopError(f"libcheck: ngspice wrote no waveforms in {work}")
    with out.open() as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 3:
        raise SiloopError(f"libcheck: waveforms of {work} not understood ({data.shape})")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


def run_op_loop(text: str, work: Path, n: int) -> list[dict[str, float]]:
    """Run a ``Deck.op_loop`` text; per state {printed vector (lower case): value}."""
    proc = _run(text, work)
    states: list[dict[str, float]] = []
    for line in proc.stdout.splitlines():
        if m := re.match(r"\s*libcheck_state\s+(\d+)", line):
            if int(m.group(1)) != len(states):
                raise SiloopError(f"libcheck: op loop in {work} out of order")
            states.append({})
        elif states and (m := re.match(r"\s*([\w().#:\-]+)\s*=\s*([-+0-9.eE]+)\s*$", line)):
            states[-1][m.group(1).lower()] = float(m.group(2))
    if len(states) != n:
        raise SiloopError(f"libcheck: op loop in {work} gave {len(states)} of {n} states")
    return states
