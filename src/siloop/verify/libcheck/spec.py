"""What a cell must be, as the bench plans it: from the cell's specification, never from the
Liberty file under test.

A ``Duty`` holds a cell's kind (flipflop | tristate | combinational | constant | nopins), its input
and output pins, each output's function and three-state condition (Liberty expressions, read by
``logic``), a flip-flop's clock pin, and the arcs it must carry: (output or constrained pin,
related pin, timing_type). Every input that its output's function reads has an arc to it (a
tristate output's data inputs while enabled, and its enable pin's three_state_enable and
three_state_disable arcs); a D flip-flop has its clock-to-Q arc, setup and hold on D and its
clock's minimum pulse width. A tie's output and a fill cell have no arc.

``ours`` reads the duties of the catalogue's cells from their ``CellSpec`` (the one source the
layout, the CDL and the Verilog are drawn from); the kit cells of the bench's calibration state
theirs in ``command.KIT_DUTIES``.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

from siloop.errors import SiloopError

from . import logic

KINDS = {"logic": "combinational", "seq": "flipflop", "tristate": "tristate", "tie": "constant",
         "fill": "nopins", "decap": "nopins"}


@dataclass(frozen=True)
class Duty:
    name: str
    kind: str                                  # flipflop | tristate | combinational | constant | nopins
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: tuple[tuple[str, str], ...]      # (output, Liberty expression of the inputs)
    three_state: tuple[tuple[str, str], ...] = ()   # (output, expression true when it is released)
    clock: str = ""                            # a flip-flop's clock pin

    def function_of(self, out: str) -> str:
        return dict(self.function)[out]

    def three_state_of(self, out: str) -> str | None:
        return dict(self.three_state).get(out)

    def pins(self) -> dict[str, str]:
        """{signal pin: direction}."""
        return {**{p: "input" for p in self.inputs}, **{p: "output" for p in self.outputs}}

    def reads(self, out: str, pin: str) -> bool:
        """``out`` follows ``pin`` in some state of the other inputs (while driven)."""
        f, _ = logic.parse(self.function_of(out))
        ts = self.three_state_of(out)
        z = logic.parse(ts)[0] if ts else (lambda v: 0)
        others = [p for p in self.inputs if p != pin]
        for vec in logic.vectors(others):
            lo, hi = {**vec, pin: 0}, {**vec, pin: 1}
            if not z(lo) and not z(hi) and f(lo) != f(hi):
                return True
        return False

    def arcs(self) -> list[tuple[str, str, str]]:
        """(pin, related pin, timing_type) of every timing group the cell must carry, in the
        spec's pin order."""
        if self.kind == "flipflop":
            d, q = self.ff_pins()
            return [(q, self.clock, "rising_edge"), (d, self.clock, "setup_rising"), (d, self.clock, "hold_rising"),
                    (self.clock, self.clock, "min_pulse_width")]
        out = []
        for o in self.outputs:
            if self.kind == "constant":
                continue
            out += [(o, i, "combinational") for i in self.inputs if self.reads(o, i)]
            ts = self.three_state_of(o)
            if ts:
                for en in logic.parse(ts)[1]:
                    out += [(o, en, "three_state_enable"), (o, en, "three_state_disable")]
        return out

    def ff_pins(self) -> tuple[str, str]:
        """(data pin, output) of a D flip-flop."""
        data = [p for p in self.inputs if p != self.clock]
        if self.kind != "flipflop" or not self.clock or len(data) != 1 or len(self.outputs) != 1:
            raise SiloopError(f"libcheck: {self.name}: only a D flip-flop with a clock, one data input "
                              f"and one output is supported")
        return data[0], self.outputs[0]


def expression(verilog: str) -> str:
    """A Verilog expression of the catalogue (``~``, ``&``, ``|``, ``^``, ``1'b0/1``) in Liberty
    syntax."""
    text = re.sub(r"1'b([01])", r"\1", verilog).replace("~", "!")
    logic.parse(text)                          # unreadable: a one-line error here
    return text


def from_cell_spec(spec) -> Duty:
    """The duty of a catalogue ``CellSpec`` (a tristate cell's output released while its enable
    pin is low: the catalogue's tristates are enabled high)."""
    if spec.kind not in KINDS:
        raise SiloopError(f"libcheck: {spec.name}: cell kind {spec.kind!r} is not one the bench plans")
    ts = tuple((o, f"!{spec.enable}") for o in spec.outputs) if spec.kind == "tristate" else ()
    return Duty(spec.name, KINDS[spec.kind], tuple(spec.inputs), tuple(spec.outputs),
                tuple((o, expression(spec.function[o])) for o in spec.outputs), ts, spec.clock)


def ours(names: list[str] | None = None) -> dict[str, Duty]:
    """{cell: its duty} of the catalogue's cells (``names``: only these; an unknown name is an error)."""
    from siloop.cells import catalogue
    cat = catalogue()
    unknown = [n for n in (names or []) if n not in cat]
    if unknown:
        raise SiloopError(f"libcheck: {unknown[0]} is not a catalogue cell; known cells: {', '.join(cat)}")
    return {n: from_cell_spec(cat[n]) for n in (names if names is not None else cat)}
