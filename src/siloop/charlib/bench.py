"""ngspice test benches: one copy of the cell, many points in one ngspice run.

The deck holds the cell once, with its own supplies (``Vx_VDD``, ``Vx_VSS``), a PWL source on
every input, a capacitor on every output (and optionally a voltage source holding an output,
for tristate disable). A ``.control`` script then runs one short transient per point:
``alter`` sets the point's input waveforms and loads, ``tran`` runs, ``meas`` measures, and
the plot is dropped. One process per table keeps the models loaded once and every point's
time window its own. Pins are bound by name to the subcircuit's port order. Only the vectors
the measures read are kept (``save``): the same solution, less to store per time point.

``klu`` runs the deck on ngspice's KLU sparse solver (``option klu``), which the kit's
.spiceinit leaves off ("does not work correctly for every simulation" yet). On our cells'
RC netlists it gives the measures to 1e-4 and less (a mux4 arc's and a flip-flop's setup
trials' to all 7 printed digits) at 9-16 % less CPU, so the tables and the setup/hold trials
use it (the tests hold both to the first engine's numbers); leakage keeps the default solver.
``gear`` integrates with Gear instead of the trapezoidal rule (a quiet cell's supply current
rings under the latter: charlib/leakage.py).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib.corners import Corner
from siloop.charlib.model import CellModel
from siloop.spice.ngspice import model_lib_line, run_ngspice

KEY = "x"
RUNS = [0]              # ngspice runs started by this process (a job's count is the difference)
STEPS = 2000            # tran step = window / STEPS, at most MAX_STEP: ngspice also caps its
MAX_STEP = 10e-12       # internal step at this; at edges its truncation-error control sets
                        # much smaller steps


def node(pin: str) -> str:
    return f"{KEY}_{pin}".lower()


def src(pin: str) -> str:
    """Name of the voltage source on an input pin (or VDD / VSS)."""
    return f"v{KEY}_{pin}".lower()


Wave = list[tuple[float, float]]


def const(v: float) -> Wave:
    return [(0.0, v)]


@dataclass
class Point:
    waves: dict[str, Wave]                    # every input pin -> PWL points (t, V)
    loads: dict[str, float]                   # every output pin -> capacitance (F)
    t_stop: float
    meas: list[str] = field(default_factory=list)    # control-mode `meas tran ...` lines
    t_step: float | None = None               # override the step (long quiet points)


def step_for(t_stop: float) -> float:
    """The transient step (and ngspice's largest internal step) of a point ``t_stop`` long."""
    return min(t_stop / STEPS, MAX_STEP)


_VECTOR = re.compile(r"\b([vi])\(([^()]+)\)", re.IGNORECASE)


def saved(points: list[Point]) -> list[str]:
    """The vectors (``v(node)``, ``i(source)``) the points' measures read, in first-use order."""
    seen: dict[str, None] = {}
    for pt in points:
        for line in pt.meas:
            for kind, name in _VECTOR.findall(line):
                seen.setdefault(f"{kind.lower()}({name.strip().lower()})")
    return list(seen)


def _pwl_vec(w: Wave) -> str:
    if len(w) == 1:
        w = [w[0], (1e-9, w[0][1])]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in w)


def deck(model: CellModel, corner: Corner, points: list[Point], title: str,
         holds: dict[str, float] | None = None, klu: bool = False, gear: bool = False) -> str:
    holds = holds or {}
    vdd = corner.vdd
    lines = [f"* siloop lib: {model.name} {title} ({corner.name})",
             model_lib_line(corner.mos),
             f".include {model.netlist}",
             f".temp {corner.temp:g}",
             *([".options method=gear"] if gear else []),
             f"{src('VDD')} {node('VDD')} 0 {vdd}",
             f"{src('VSS')} {node('VSS')} 0 0"]
    first = points[0]
    for pin in model.inputs:
        lines.append(f"{src(pin)} {node(pin)} 0 PWL({_pwl_vec(first.waves[pin])})")
    by_upper = {p.upper(): p for p in model.inputs + model.outputs + ("VDD", "VSS")}
    conns = [node(by_upper[p.upper()]) if p.upper() in by_upper else node(f"nc_{p}")
             for p in model.ports]
    lines.append(f"X{KEY} {' '.join(conns)} {model.name}")
    for pin in model.outputs:
        lines.append(f"c{KEY}_{pin} {node(pin)} 0 {first.loads.get(pin, 1e-15):.6g}".lower())
        if pin in holds:
            lines.append(f"vh{KEY}_{pin} {node(pin)} 0 {holds[pin]:.6g}".lower())
    lines.append(".control")
    if klu:
        lines.append("option klu")
    keep = saved(points)
    if keep:
        lines.append("save " + " ".join(keep))
    for pt in points:
        for pin in model.inputs:
            lines.append(f"alter @{src(pin)}[pwl] = [ {_pwl_vec(pt.waves[pin])} ]")
        for pin in model.outputs:
            lines.append(f"alter c{KEY}_{pin} = {pt.loads.get(pin, 1e-15):.6g}".lower())
        lines.append(f"tran {pt.t_step or step_for(pt.t_stop):.4g} {pt.t_stop:.7g}")
        lines += pt.meas
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(model: CellModel, corner: Corner, points: list[Point], work: Path, name: str,
             holds: dict[str, float] | None = None, klu: bool = False,
             gear: bool = False) -> dict[str, float | None]:
    """Run all points in one ngspice process; returns the measures (lower-case names)."""
    text = deck(model, corner, points, name, holds, klu, gear)
    RUNS[0] += 1
    try:
        return run_ngspice(text, work, name=name)
    except SiloopError as exc:
        raise SiloopError(f"{model.name} ({corner.name}) {name}: {exc}") from None
