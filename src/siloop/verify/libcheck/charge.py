"""A pin's capacitance at one table point: the charge its source delivers during its own ramp.

The library's definition (charlib/measure.py's docstring, read, not imported): a pin's
capacitance for an edge is the charge its source delivers while its ramp lasts, over VDD; the
file's value is the mean over every point of the arc's table, its range the least and the most.
That charge varies over the table with how far the output moves during the ramp (the coupling
to the output counts twice when the output swings within it), so the bench measures it at
several points of the table (plan.py's ``_spread``), each here.

Each edge is a run of its own from the DC operating point of the side inputs with the pin at the
edge's start level: the pin ramps (linear over the slew's 0-100 % time) at ``T0`` and the run stops
``AFTER`` the ramp's end, with the output loaded by the point's load. Nothing after the ramp is
needed, so no run waits for the output to settle (a 2.4 pF load would hold an edge run 145 ns).
``points`` runs every edge of several points of one pin in one ngspice process, the drive's PWL and
the load altered between runs (the kit's models, most of so short a run, are read once). ``point``
(one point, its two edges in one process) gives the charges of two decks of their own byte for
byte; in ``points`` a run after the load was altered differs from its own deck by at most 2.3e-12
of its charge (bench/charge_runs.py, five cells at typ and slow).
"""

from __future__ import annotations

from pathlib import Path

from . import waves
from .edges import T0, step_for
from .setup import Dut
from .spice import Deck, Rerun, node, pwl, run_transients

AFTER = 10e-12


def point(dut: Dut, pin: str, out: str, side: dict[str, int], slew: float, load: float, work: Path) -> dict:
    """{'rise'/'fall' (the pin's edge): {'charge': C delivered during the ramp (positive)}}."""
    return points(dut, pin, out, side, [(slew, load)], work)[0]


def points(dut: Dut, pin: str, out: str, side: dict[str, int], at: list[tuple[float, float]],
           work: Path) -> list[dict]:
    """``point`` at each (slew s, load F) of ``at``, every edge a run of one ngspice process."""
    c, vdd = dut.conv, dut.vdd
    runs = []                           # (edge, ramp, stop, PWL text, load)
    for slew, load in at:
        ramp = c.ramp(slew)
        stop = T0 + ramp + AFTER
        for edge, (a, b) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            runs.append((edge, ramp, stop, pwl([(0, a), (T0, a), (T0 + ramp, b), (stop, b)]), load))
    deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
    deck.drives = {p: f"DC {v * vdd:g}" for p, v in side.items()}
    _, ramp0, stop0, text0, load0 = runs[0]
    deck.drives[pin] = text0
    deck.loads = {out: load0}
    then = tuple(Rerun(stop, step_for(ramp), {pin: text}, {out: load} if load != before[-1] else {})
                 for (_, ramp, stop, text, load), before in zip(runs[1:], runs))
    waves_ = run_transients(deck.transient(stop0, step_for(ramp0), [f"v({node(pin)})", f"i(v{pin.lower()})"], then),
                            Path(work), len(runs))
    res: list[dict] = [{} for _ in at]
    for k, ((edge, ramp, *_), w) in enumerate(zip(runs, waves_)):
        q = -waves.integral(w["time"], w[f"i(v{pin.lower()})"], T0, T0 + ramp)
        res[k // 2][edge] = {"charge": q if edge == "rise" else -q}
    return res
