"""A pin's capacitance at one table point: the charge its source delivers during its own ramp.

The library's definition (charlib/measure.py's docstring, read, not imported): a pin's
capacitance for an edge is the charge its source delivers while its ramp lasts, over VDD; the
file's value is the mean over every point of the arc's table, its range the least and the most.
That charge varies over the table with how far the output moves during the ramp (the coupling
to the output counts twice when the output swings within it), so the bench measures it at
several points of the table (plan.py's ``_spread``), each here.

Each edge is its own run from the DC operating point of the side inputs with the pin at the
edge's start level: the pin ramps (linear over the slew's 0-100 % time) at ``T0`` and the run
stops ``AFTER`` the ramp's end, with the output loaded by the point's load. Nothing after the
ramp is needed, so no run waits for the output to settle (a 2.4 pF load would hold an edge run
145 ns).
"""

from __future__ import annotations

from pathlib import Path

from . import waves
from .edges import T0, step_for
from .setup import Dut
from .spice import Deck, node, pwl, run_transient

AFTER = 10e-12


def point(dut: Dut, pin: str, out: str, side: dict[str, int], slew: float, load: float, work: Path) -> dict:
    """{'rise'/'fall' (the pin's edge): {'charge': C delivered during the ramp (positive)}}."""
    c, vdd = dut.conv, dut.vdd
    ramp = c.ramp(slew)
    stop = T0 + ramp + AFTER
    res = {}
    for edge, (a, b) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
        deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, c.temp)
        deck.drives = {p: f"DC {v * vdd:g}" for p, v in side.items()}
        deck.drives[pin] = pwl([(0, a), (T0, a), (T0 + ramp, b), (stop, b)])
        deck.loads = {out: load}
        w = run_transient(deck.transient(stop, step_for(ramp), [f"v({node(pin)})", f"i(v{pin.lower()})"]),
                          Path(work) / edge)
        q = -waves.integral(w["time"], w[f"i(v{pin.lower()})"], T0, T0 + ramp)
        res[edge] = {"charge": q if edge == "rise" else -q}
    return res
