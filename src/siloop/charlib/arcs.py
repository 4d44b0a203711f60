"""Timing arcs of a cell derived from its function: which input moves which output, with which
side inputs held where (sensitisation), and the Liberty timing type and sense.

- combinational: for each output and each input its function reads, the side-input vectors that
  make the output follow the input; grouped by unateness, the first vector of each sense is
  simulated (both senses present: two timing groups with ``when`` conditions, as for a mux's S).
  Tristate outputs are sensitised with the output enabled.
- tristate: for each pin of the disable condition, enable arcs (output from Z to the function's
  value, rise and fall) and disable arcs (output from driven to Z).
- sequential: clock to output (rising_edge / falling_edge), async clear/preset arcs.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from siloop.errors import SiloopError
from siloop.charlib.boolexpr import evaluate, support
from siloop.charlib.model import CellModel


@dataclass(frozen=True)
class Arc:
    pin: str                       # related (moving) input
    out: str
    ttype: str                     # combinational | three_state_enable | three_state_disable | rising_edge | falling_edge | clear | preset
    sense: str                     # positive_unate | negative_unate | non_unate
    side: tuple[tuple[str, int], ...]   # other inputs held at these values
    when: str = ""                 # Liberty condition when more than one group of this pin

    @property
    def side_dict(self) -> dict[str, int]:
        return dict(self.side)

    @property
    def label(self) -> str:
        s = "".join(f"{p}{v}" for p, v in self.side)
        return f"{self.pin}->{self.out}:{self.ttype}" + (f"[{s}]" if s else "")


def _vectors(pins: list[str]):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def _cond(side: dict[str, int]) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in side.items())


def disabled(model: CellModel, out: str, values: dict[str, int]) -> bool:
    cond = model.three_state.get(out)
    return bool(cond) and evaluate(cond, values) == 1


def combinational(model: CellModel) -> list[Arc]:
    arcs: list[Arc] = []
    for out in model.outputs:
        if model.state_function(out) is not None:
            continue
        for pin in model.related(out):
            others = [p for p in model.inputs if p != pin]
            found: dict[str, dict[str, int]] = {}
            for side in _vectors(others):
                lo, hi = {**side, pin: 0}, {**side, pin: 1}
                if disabled(model, out, lo) or disabled(model, out, hi):
                    continue
                f0, f1 = evaluate(model.functions[out], lo), evaluate(model.functions[out], hi)
                if f0 != f1:
                    found.setdefault("positive_unate" if f1 else "negative_unate", side)
            if not found:
                raise SiloopError(f"{model.name}: no side-input vector lets {pin} move {out}")
            for sense, side in found.items():
                when = _cond(side) if len(found) > 1 else ""
                arcs.append(Arc(pin, out, "combinational", sense, tuple(side.items()), when))
    return arcs


def tristate(model: CellModel) -> list[Arc]:
    """Enable and disable arcs: side inputs chosen so the enabled output can end high or low."""
    arcs: list[Arc] = []
    for out, cond in model.three_state.items():
        for pin in [p for p in model.inputs if p in support(cond)]:
            others = [p for p in model.inputs if p != pin]
            for side in _vectors(others):
                d0, d1 = disabled(model, out, {**side, pin: 0}), disabled(model, out, {**side, pin: 1})
                if d0 == d1:
                    continue
                en_level = 0 if d1 else 1          # pin level that enables the output
                # enabling happens when pin moves to en_level: rising pin -> positive sense
                en_sense = "positive_unate" if en_level == 1 else "negative_unate"
                dis_sense = "negative_unate" if en_level == 1 else "positive_unate"
                arcs.append(Arc(pin, out, "three_state_enable", en_sense, tuple(side.items())))
                arcs.append(Arc(pin, out, "three_state_disable", dis_sense, tuple(side.items())))
                break
    return arcs


def tristate_data_sides(model: CellModel, arc: Arc) -> dict[int, dict[str, int]]:
    """For an enable/disable arc: {output value: full side vector} giving each driven value."""
    others = [p for p in model.inputs if p != arc.pin]
    found: dict[int, dict[str, int]] = {}
    for side in _vectors(others):
        d1 = disabled(model, arc.out, {**side, arc.pin: 1})
        if d1 == disabled(model, arc.out, {**side, arc.pin: 0}):
            continue
        en = 0 if d1 else 1
        found.setdefault(evaluate(model.functions[arc.out], {**side, arc.pin: en}), side)
    if set(found) != {0, 1}:
        raise SiloopError(f"{model.name}: cannot drive {arc.out} both ways around {arc.pin}")
    return found


def sequential(model: CellModel) -> list[Arc]:
    if model.ff is None:
        return []
    arcs: list[Arc] = []
    clk, edge = model.ff.clock
    for out in model.outputs:
        inv = model.state_function(out)
        if inv is None:
            raise SiloopError(f"{model.name}: output {out} of a flip-flop must show its state")
        arcs.append(Arc(clk, out, "rising_edge" if edge else "falling_edge", "non_unate", ()))
        for pin, active, state in model.ff.async_pins():
            shown = state ^ inv
            # output moves to `shown` when pin moves to `active`
            sense = "positive_unate" if active == shown else "negative_unate"
            arcs.append(Arc(pin, out, "clear" if state == 0 else "preset", sense, ()))
    return arcs


def all_arcs(model: CellModel) -> list[Arc]:
    return combinational(model) + tristate(model) + sequential(model)
