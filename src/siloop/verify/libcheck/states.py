"""Every input vector of a cell without storage at DC: its outputs, its leakage, and for a
tristate output whether it is driven.

One ngspice run holds the inputs at each vector in turn (``.op``, so every floating internal node
has reached its DC value): each output's level (a logic 1 above ``HIGH`` of VDD, a 0 below
``LOW``, else undecided) and the supply current (leakage = VDD x the current drawn from VDD).
A tristate output gets a second run with the output held at VDD / 2 by a source: the output
is high-impedance at a vector when that source's current is below ``Z_RATIO`` of the largest
current any vector drives into it, and driven when it is above ``DRIVEN_RATIO`` of it; a current
between the two is undecided, never read as either.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError

from .logic import vectors
from .setup import Dut
from .spice import Deck, node, run_op_loop

HIGH, LOW = 0.9, 0.1
Z_RATIO, DRIVEN_RATIO = 1e-3, 0.05


def dc_table(dut: Dut, inputs: list[str], outputs: list[str], work: Path,
             tristate: tuple[str, ...] = ()) -> list[dict]:
    """Per input vector (first input most significant): {'in': {pin: 0/1}, 'out': {pin: 0/1/None},
    'leakage': W, 'z': {pin: True/False/None} for the ``tristate`` outputs}."""
    vecs = list(vectors(inputs))
    vdd = dut.vdd
    deck = Deck(dut.cell, dut.netlist, list(dut.ports), dut.corner, vdd, dut.conv.temp)
    deck.drives = {p: "DC 0" for p in inputs}
    volts = [{p: v * vdd for p, v in vec.items()} for vec in vecs]
    prints = ["i(vvdd)"] + [f"v({node(o)})" for o in outputs]
    states = run_op_loop(deck.op_loop(volts, prints), Path(work) / "dc", len(vecs))
    rows = []
    for vec, st in zip(vecs, states):
        outs = {}
        for o in outputs:
            v = st.get(f"v({node(o)})")
            if v is None:
                raise SiloopError(f"libcheck: {dut.cell}: no DC level of {o} printed")
            outs[o] = 1 if v > HIGH * vdd else 0 if v < LOW * vdd else None
        if "i(vvdd)" not in st:
            raise SiloopError(f"libcheck: {dut.cell}: no supply current printed")
        rows.append({"in": vec, "out": outs, "leakage": -st["i(vvdd)"] * vdd, "z": {}})
    for o in tristate:
        deck.holds = {o: vdd / 2}
        held = run_op_loop(deck.op_loop(volts, [f"i(vh{o.lower()})"]), Path(work) / f"z_{o}", len(vecs))
        cur = [abs(st[f"i(vh{o.lower()})"]) for st in held]
        top = max(cur)
        for row, i in zip(rows, cur):
            row["z"][o] = True if i < Z_RATIO * top else False if i > DRIVEN_RATIO * top else None
        deck.holds = {}
    return rows
