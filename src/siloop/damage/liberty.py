"""Damages to a copy of a committed Liberty file, judged by the independent bench (verify/libcheck).

Each damage edits one cell's group in a copy of ``lib/siloop_<corner>.lib``, on the arc the bench
simulates for that cell (its plan's first timing group: a combinational cell's checked arc, a
tristate cell's data arc, a flip-flop's clock arc):

- ``liberty_delay_halved``: the arc's ``cell_fall`` table halved (CI contract 8), at typ and slow;
- ``liberty_rise_fall_swapped``: ``cell_rise`` with ``cell_fall`` and ``rise_transition`` with
  ``fall_transition`` exchanged;
- ``liberty_sense_flipped``: the arc's ``timing_sense`` positive <-> negative (non_unate ->
  positive_unate);
- ``liberty_setup_for_hold``: a flip-flop's ``hold_rising`` tables replaced by its
  ``setup_rising`` ones (a min given for a max);
- ``liberty_pin_cap_doubled``: the arc's related pin's ``capacitance``, ``rise_capacitance`` and
  ``fall_capacitance`` doubled;
- ``liberty_power_doubled``: the arc's ``internal_power`` (rise and fall) doubled;
- ``liberty_enable_disable_swapped``: a tristate output's ``three_state_enable`` and
  ``three_state_disable`` timing types exchanged;
- ``liberty_clock_power_doubled`` / ``_halved`` (sl_dff_1): every ``internal_power`` table of the
  clock pin (no related_pin: its energy per (D, Q) state) doubled / halved;
- ``liberty_pulse_width_doubled`` / ``_halved`` (sl_dff_1): the clock pin's ``min_pulse_width``
  tables (high and low pulse) doubled / halved.

A damaged copy is judged as a library of its one cell (header + the edited group): the bench's
rows of that copy against the rows of the undamaged file. A damage is caught when a row fails
that passes on the undamaged file (so a listed miss of the committed file cannot count as a
catch); ``EXPECT`` names the entry an aimed damage must fail.
"""

from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from siloop.errors import SiloopError
from siloop.verify.libcheck import liberty
from siloop.verify.libcheck.liberty import Attr, Group
from siloop.verify.libcheck.plan import CellPlan, power, timing

from .mutations import NotApplicable

EXPECT = {"liberty_delay_halved": "cell_fall", "liberty_rise_fall_swapped": "",
          "liberty_sense_flipped": "timing_sense", "liberty_setup_for_hold": "rise_constraint",
          "liberty_pin_cap_doubled": "rise_capacitance", "liberty_power_doubled": "rise_power",
          "liberty_enable_disable_swapped": "timing_type",
          "liberty_clock_power_doubled": "rise_power", "liberty_clock_power_halved": "fall_power",
          "liberty_pulse_width_doubled": "rise_constraint", "liberty_pulse_width_halved": "fall_constraint"}
CORNERS = {"liberty_delay_halved": ("typ", "slow")}      # the others at typ
CELLS = {d: ("sl_dff_1",) for d in ("liberty_clock_power_doubled", "liberty_clock_power_halved",
                                    "liberty_pulse_width_doubled", "liberty_pulse_width_halved")}
SCALE = {"liberty_clock_power_doubled": 2.0, "liberty_clock_power_halved": 0.5,
         "liberty_pulse_width_doubled": 2.0, "liberty_pulse_width_halved": 0.5}


@lru_cache(maxsize=None)
def committed(path: Path) -> tuple[str, Group]:
    """(text, parsed) of a committed Liberty file, read once per process."""
    path = Path(path)
    if not path.is_file():
        raise SiloopError(f"committed Liberty missing: {path}")
    text = path.read_text()
    return text, liberty.parse(text)


def _arc(cell: Group, cp: CellPlan) -> tuple:
    c = next((c for c in cp.checks if c.entry == "cell_rise"), None)
    if c is None:
        raise NotApplicable(f"{cp.cell} has no timing arc")
    return c.where


def _values(g: Group, table: str) -> Attr:
    v = g.one(table).attr("values")
    if v is None:
        raise SiloopError(f"{table} has no values")
    return v


def _rows_text(rows: list[list[str]]) -> str:
    """A ``values`` attribute's text from its rows of number texts."""
    return ", \\\n            ".join('"' + ", ".join(r) + '"' for r in rows)


def scaled(a: Attr, k: float) -> str:
    """A ``values`` attribute's text with every number times ``k``."""
    return _rows_text([[f"{k * x:.6g}" for x in liberty.floats(r)] for r in a.values])


def _scalar(a: Attr, k: float) -> str:
    return f"{k * float(a.values[0]):.6g}"


def _clock(cell: Group) -> str:
    """A flip-flop's clock pin (its ff group's clocked_on)."""
    if not cell.sub("ff"):
        raise NotApplicable("no flip-flop")
    clk = (cell.one("ff").value("clocked_on") or "").strip()
    if not clk.isidentifier():
        raise SiloopError(f"{cell.name}: clocked_on {clk!r} is not a pin")
    return clk


def edits(damage: str, text: str, cell: Group, cp: CellPlan) -> tuple[str, list[tuple[int, int, str]]]:
    """(what was done, [(start, end, new text)] in ``text``) for ``damage`` on ``cell``."""
    w = _arc(cell, cp)
    g = timing(cell, w[1], w[2], w[3], w[4])
    label = f"{w[1]} <- {w[2]}" + (f" when {w[4]}" if w[4] else "")
    if damage == "liberty_delay_halved":
        a = _values(g, "cell_fall")
        return f"cell_fall of {label} halved", [(*a.span, scaled(a, 0.5))]
    if damage == "liberty_rise_fall_swapped":
        out = []
        for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            a, b = _values(g, x), _values(g, y)
            out += [(*a.span, text[b.span[0]:b.span[1]]), (*b.span, text[a.span[0]:a.span[1]])]
        return f"rise and fall tables of {label} exchanged", out
    if damage == "liberty_sense_flipped":
        a = g.attr("timing_sense")
        new = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(a.values[0], "positive_unate")
        return f"timing_sense of {label}: {a.values[0]} -> {new}", [(*a.span, new)]
    if damage == "liberty_setup_for_hold":
        if not cell.sub("ff"):
            raise NotApplicable("no flip-flop")
        d = next(p for p in cell.sub("pin") if any(t.value("timing_type") == "hold_rising" for t in p.sub("timing")))
        hold = next(t for t in d.sub("timing") if t.value("timing_type") == "hold_rising")
        setup = next(t for t in d.sub("timing") if t.value("timing_type") == "setup_rising")
        out = []
        for k in ("rise_constraint", "fall_constraint"):
            a, b = _values(hold, k), _values(setup, k)
            out.append((*a.span, text[b.span[0]:b.span[1]]))
        return f"hold_rising of {d.name} given the setup_rising tables", out
    if damage == "liberty_pin_cap_doubled":
        pin = cell.one("pin", w[2])
        out = [(*pin.attr(k).span, _scalar(pin.attr(k), 2.0)) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
               if pin.attr(k) is not None]
        return f"capacitance of pin {w[2]} doubled", out
    if damage == "liberty_power_doubled":
        if w[3].startswith("three_state_disable"):
            raise NotApplicable("a disable arc has no power group")
        p = power(cell, w[1], w[2], w[4])
        return f"internal_power of {label} doubled", [(*_values(p, k).span, scaled(_values(p, k), 2.0))
                                                    for k in ("rise_power", "fall_power")]
    if damage in ("liberty_clock_power_doubled", "liberty_clock_power_halved"):
        k, clk = SCALE[damage], _clock(cell)
        groups = [p for p in cell.one("pin", clk).sub("internal_power") if not p.value("related_pin")]
        if not groups:
            raise SiloopError(f"{cell.name}: no internal_power group of its clock pin {clk} to damage")
        out = [(*_values(p, t).span, scaled(_values(p, t), k)) for p in groups for t in ("rise_power", "fall_power")]
        return f"internal_power of pin {clk} (every state) x {k:g}", out
    if damage in ("liberty_pulse_width_doubled", "liberty_pulse_width_halved"):
        k, clk = SCALE[damage], _clock(cell)
        g = timing(cell, clk, clk, "min_pulse_width", None)
        return f"min_pulse_width of pin {clk} x {k:g}", [(*_values(g, t).span, scaled(_values(g, t), k))
                                                       for t in ("rise_constraint", "fall_constraint")]
    if damage == "liberty_enable_disable_swapped":
        tri = [t for p in cell.sub("pin") for t in p.sub("timing")
               if (t.value("timing_type") or "").startswith("three_state_")]
        if not tri:
            raise NotApplicable("no tristate arc")
        swap = {"three_state_enable": "three_state_disable", "three_state_disable": "three_state_enable"}
        return "three_state_enable and three_state_disable exchanged", \
            [(*t.attr("timing_type").span, swap[t.value("timing_type")]) for t in tri]
    raise SiloopError(f"unknown Liberty damage {damage!r}")


def apply(text: str, lib: Group, cell_name: str, changes: list[tuple[int, int, str]]) -> str:
    """The one-cell library of ``cell_name`` with ``changes`` (spans in ``text``) applied."""
    g = lib.one("cell", cell_name)
    start, end = g.span
    body = text[start:end]
    for a, b, new in sorted(changes, reverse=True):
        if not (start <= a <= b <= end):
            raise SiloopError(f"Liberty damage outside cell {cell_name}")
        body = body[:a - start] + new + body[b - start:]
    return liberty.cell_library(text, lib, cell_name, body)


KINDS = {"liberty_setup_for_hold": ("flipflop",), "liberty_enable_disable_swapped": ("tristate",),
         **{d: ("flipflop",) for d in CELLS}}
WITH_ARCS = ("combinational", "tristate", "flipflop")


def damages_for(corner: str, kind: str | None = None, cell: str | None = None) -> list[str]:
    """The damages made at ``corner`` (on a cell of ``kind``, as the bench plans it from the spec; on
    ``cell``, where a damage names its cells in ``CELLS``)."""
    return [d for d in EXPECT if corner in CORNERS.get(d, ("typ",))
            and (kind is None or kind in KINDS.get(d, WITH_ARCS))
            and (cell is None or d not in CELLS or cell in CELLS[d])]


class LibChecks:
    """The bench's verdict on every damaged Liberty copy, against the undamaged file's rows.

    ``measured``: {corner: verify.libcheck.bench.Measured} of the committed files. The verdict on
    the undamaged target is a pass by construction (a copy is judged by the rows it adds to the
    undamaged file's failures); the undamaged file's own failures are the bench's test's."""

    def __init__(self, measured: dict):
        self.measured = measured
        self._base: dict[tuple[str, str], set] = {}

    def _failing(self, corner: str, cell: str, text: str) -> tuple[set, list]:
        rows = self.measured[corner].judge_cell(cell, text)
        return {(r.entry, r.where, r.point) for r in rows if not r.ok}, rows

    def baseline(self, corner: str, cell: str) -> set:
        if (corner, cell) not in self._base:
            text, lib = committed(Path(self.measured[corner].path))
            self._base[(corner, cell)] = self._failing(corner, cell, liberty.cell_library(text, lib, cell))[0]
        return self._base[(corner, cell)]

    def judge(self, target: str, member: str, made_liberty: tuple[str, str]):
        from collections import Counter
        from siloop.batch.verdict import MemberVerdict
        corner, text = made_liberty
        base = self.baseline(corner, target)
        try:
            bad, rows = self._failing(corner, target, text)
        except SiloopError as exc:
            return MemberVerdict("lib", member, True, f"unreadable: {exc}"[:200], {"unreadable": 1}), \
                MemberVerdict("lib", target)
        new = [r for r in rows if not r.ok and (r.entry, r.where, r.point) not in base]
        detail = "; ".join(f"{r.entry} {r.point or r.where}".strip() for r in new[:3])
        return MemberVerdict("lib", member, bool(new), detail[:200], dict(Counter(r.entry for r in new))), \
            MemberVerdict("lib", target)


def value_edit(text: str, cell: Group, where: tuple, entry: str, point: tuple, value: float) -> list[tuple[int, int, str]]:
    """The change that sets one entry of ``cell`` (found by a bench selector ``where``) to
    ``value``: a table point (``point`` = (i, j)) or a scalar (``point`` = ())."""
    from siloop.verify.libcheck.judge import group_of
    g = group_of(cell, where)
    if not point:
        a = g.attr(entry) if g.attr(entry) is not None else g.attr("value")
        if a is None:
            raise SiloopError(f"no {entry} in {where}")
        return [(*a.span, f"{value:.6g}")]
    a = _values(g, entry)
    rows = [[x.strip() for x in r.split(",")] for r in a.values]     # every other number as written
    i1, i2, _ = liberty.table(g.one(entry))
    i, j = point
    if len(rows) == 1 and len(i1) > 1:            # one row of every value (a table of one variable)
        rows[0][i * len(i2) + j] = f"{value:.6g}"
    else:
        rows[i][j] = f"{value:.6g}"
    return [(*a.span, _rows_text(rows))]


# One entry per limit kind, planted just past its limit (a damage) and just inside it (a control),
# on each side of the bench's value: (cell, corner, entry, where label, point).
PLANTED = (
    ("sl_inv_1", "typ", "cell_fall", "Y <- A combinational", "(0,0)"),
    ("sl_inv_1", "typ", "rise_transition", "Y <- A combinational", "(6,6)"),
    ("sl_inv_1", "typ", "rise_capacitance", "pin A", ""),
    ("sl_inv_1", "typ", "rise_power", "internal_power Y <- A", "(0,0)"),
    ("sl_inv_1", "typ", "leakage_power", "leakage when A", ""),
    ("sl_dff_1", "typ", "rise_constraint", "D <- CLK hold_rising", "(0,0)"),     # the 20 ps decides
    ("sl_dff_1", "slow", "fall_constraint", "D <- CLK setup_rising", "(3,3)"),   # the 25 % decides
    ("sl_ebuf_2", "slow", "cell_rise", "Z <- E three_state_enable", "(6,6)"),
    ("sl_dff_1", "typ", "rise_power", "internal_power CLK when D&Q", "(6,0)"),        # a clock pin's energy
    ("sl_dff_1", "typ", "fall_constraint", "CLK <- CLK min_pulse_width", "(3,0)"),    # the low pulse
)
PAST, INSIDE = 1.1, 0.9            # times the limit


def planted_copy(measured, case: tuple, side: int, k: float) -> tuple[str, str]:
    """(what, the one-cell library) with ``case``'s entry set ``k`` times its limit above
    (``side`` 1) or below (-1) the bench's value; ``measured``: {corner: Measured}."""
    from siloop.verify.libcheck.judge import LIMITS, floor, label
    cell, corner, entry, where, point = case
    m = measured[corner]
    text, lib = committed(Path(m.path))
    rows = [r for r in m.judge_cell(cell, liberty.cell_library(text, lib, cell))
            if r.entry == entry and r.where == where and r.point == point]
    cp = next(p for p in m.plans if p.cell == cell)
    pt = tuple(int(x) for x in point.strip("()").split(",")) if point else ()
    c = next(c for c in cp.checks if c.entry == entry and label(c.where) == where and c.point == pt)
    if len(rows) != 1 or not isinstance(rows[0].measured, float):
        raise SiloopError(f"planted {case}: the bench has no measured value")
    meas = rows[0].measured
    limit = max(LIMITS[c.limit][0] * abs(meas), floor(c.limit, m.conv))
    change = value_edit(text, lib.one("cell", cell), c.where, entry, c.point, meas + side * k * limit)
    what = (f"{entry} of {where}{' ' + point if point else ''} set {k:g} x its {c.limit} limit "
            f"{'above' if side > 0 else 'below'} the bench ({corner})")
    return what, apply(text, lib, cell, change)
