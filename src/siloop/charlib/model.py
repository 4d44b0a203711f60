"""What the engine characterises: a cell as a netlist plus a function description.

`CellModel` holds the pins, each output's function (or the flip-flop state it shows), each
tristate output's disable condition, the flip-flop (`FF`) if any, the area and the RC netlist.
Our cells come in through `from_spec` (CellSpec); kit cells through `kit_cells`. Both then go
through exactly the same characterisation code.
"""

from __future__ import annotations

import hashlib
from dataclasses import dataclass, field
from pathlib import Path

from siloop.errors import SiloopError
from siloop.charlib.boolexpr import support


@dataclass(frozen=True)
class FF:
    """A D flip-flop as Liberty's ff group: state names, clock, next state, async clear/preset."""
    iq: str = "IQ"
    iqn: str = "IQN"
    clocked_on: str = "CLK"          # a pin, or !pin for a falling-edge flip-flop
    next_state: str = "D"            # a single data pin
    clear: str = ""                  # e.g. "!RESET_B"
    preset: str = ""

    @staticmethod
    def _pin(expr: str) -> tuple[str, int]:
        """'!RESET_B' -> ('RESET_B', 0): the pin and the level at which the condition is true."""
        e = expr.replace(" ", "").strip('"')
        neg = e.startswith("!") or e.startswith("~")
        name = e.lstrip("!~").strip("()")
        if not name.replace("_", "").isalnum():
            raise SiloopError(f"flip-flop condition {expr!r}: only a pin or its negation is supported")
        return name, 0 if neg else 1

    @property
    def clock(self) -> tuple[str, int]:
        """(pin, 1 for rising edge / 0 for falling edge)."""
        return self._pin(self.clocked_on)

    @property
    def data(self) -> str:
        return self._pin(self.next_state)[0]

    def async_pins(self) -> list[tuple[str, int, int]]:
        """[(pin, active level, state it forces)] for clear (state 0) and preset (state 1)."""
        out = []
        if self.clear:
            out.append((*self._pin(self.clear), 0))
        if self.preset:
            out.append((*self._pin(self.preset), 1))
        return out


@dataclass(frozen=True)
class CellModel:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict[str, str]                         # output -> expression (or FF state name)
    netlist: Path                                     # prepared RC netlist (.subckt name ...)
    ports: tuple[str, ...]                            # port order of that .subckt
    area: float = 0.0                                 # um^2
    three_state: dict[str, str] = field(default_factory=dict)   # output -> disable condition
    ff: FF | None = None
    clock_pins: tuple[str, ...] = ()

    @property
    def kind(self) -> str:
        if self.ff is not None:
            return "seq"
        if self.three_state:
            return "tristate"
        return "logic"

    def state_function(self, out: str) -> int | None:
        """For a flip-flop output: 0 if it shows the state, 1 if the inverted state; else None."""
        if self.ff is None:
            return None
        f = self.functions[out].replace(" ", "").strip('"')
        if f in (self.ff.iq, f"!{self.ff.iqn}"):
            return 0
        if f in (self.ff.iqn, f"!{self.ff.iq}"):
            return 1
        return None

    def related(self, out: str) -> list[str]:
        """Inputs the output's combinational function reads, in input order."""
        if self.state_function(out) is not None:
            return []
        used = support(self.functions[out])
        return [p for p in self.inputs if p in used]

    def check(self) -> None:
        for p in self.inputs + self.outputs:
            if p.upper() not in {q.upper() for q in self.ports}:
                raise SiloopError(f"{self.name}: pin {p} is not a port of the netlist {list(self.ports)}")
        for rail in ("VDD", "VSS"):
            if rail not in {q.upper() for q in self.ports}:
                raise SiloopError(f"{self.name}: netlist has no {rail} port")

    def digest(self) -> str:
        """Hash of everything characterisation depends on in this cell."""
        h = hashlib.sha256(repr((self.name, self.inputs, self.outputs, sorted(self.functions.items()),
                                 sorted(self.three_state.items()), self.ff, self.area,
                                 self.ports)).encode())
        h.update(Path(self.netlist).read_bytes())
        return h.hexdigest()[:16]
