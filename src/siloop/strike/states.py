"""The stable states a cell is struck in, and the stimulus that puts it there.

Combinational cell: every combination of its inputs (held constant); the expected outputs from
its function; a tristate cell only in the states that enable it (disabled, its output is the
bus's, held by another driver, not a state of this cell). Sequential cell (D flip-flop, rising edge): both stored values and both clock
levels: D = the value, one rising clock edge at T_EDGE stores it, and for the clock-low state
the clock falls again at T_FALL. Asynchronous pins stay tied inactive. The strike comes at
T_STRIKE, when every node has settled; the cell is watched until T_STRIKE + T_WATCH.
"""

from __future__ import annotations

from dataclasses import dataclass

from ..verify.function import evaluate, vectors
from .cellsrc import CellInfo

T_EDGE = 0.1e-9
T_FALL = 0.4e-9
T_STRIKE_SEQ = 0.7e-9
T_STRIKE_COMB = 0.1e-9
T_WATCH = 1.4e-9         # 7 x the longest tau_fall: the pulse current is below 0.1 % of its peak
RAMP = 30e-12


@dataclass(frozen=True)
class State:
    label: str
    levels: dict[str, int]          # input pin -> 0/1 (for the clock: its level at the strike)
    expected: dict[str, int]        # output -> 0/1 at the strike (sequential: Q only)
    sequential: bool

    @property
    def t_strike(self) -> float:
        return T_STRIKE_SEQ if self.sequential else T_STRIKE_COMB

    @property
    def t_end(self) -> float:
        return self.t_strike + T_WATCH

    def sources(self, info: CellInfo, vdd: float, suffix: str = "") -> list[str]:
        """Voltage sources driving the inputs (nets named PIN+suffix)."""
        lines = []
        for pin in info.inputs:
            net = pin + suffix
            if self.sequential and pin == info.clock:
                pts = [(0, 0), (T_EDGE, 0), (T_EDGE + RAMP, vdd)]
                if self.levels[pin] == 0:
                    pts += [(T_FALL, vdd), (T_FALL + RAMP, 0)]
                pwl = " ".join(f"{t:.4g} {v:.4g}" for t, v in pts)
                lines.append(f"V{net} {net} 0 PWL({pwl})")
            else:
                lines.append(f"V{net} {net} 0 {self.levels[pin] * vdd:.4g}")
        return lines


def states(info: CellInfo) -> list[State]:
    if info.sequential:
        out = []
        for s in (0, 1):
            for c in (0, 1):
                lv = {info.data: s, info.clock: c, **info.ties}
                out.append(State(f"{info.q}={s} {info.clock}={c}", lv, {info.q: s}, True))
        return out
    res = []
    for v in vectors(info.driven):
        lv = {**v, **info.ties}
        if info.disabled and evaluate(info.disabled, lv):
            continue
        exp = {o: evaluate(f, lv) for o, f in info.function.items()}
        label = " ".join(f"{p}={b}" for p, b in v.items()) or "const"
        res.append(State(label, lv, exp, False))
    return res
