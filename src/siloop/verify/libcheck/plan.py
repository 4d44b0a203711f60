"""What the bench simulates for one cell: read from the Liberty under test, before any damage.

A cell is read as one of five kinds, from its groups: a flip-flop (an ``ff`` group), a tristate
cell (an output with ``three_state``), a combinational cell (an output with timing), a cell whose
outputs are constants (a tie: outputs, no timing), or a cell without pins (fill, decap).

The plan holds ``Probe``s (each one simulation job, its result cached by input hash) and, for each
Liberty entry to judge, a ``Check``: where the entry stands (a selector that finds the group again
in a copy of the file, damaged or not), which point, and which measured value it is held to.

By default (the CI set) the plan takes ONE arc of every cell at the two ends of its table (the first and
the last index of both variables; a pin's capacitance at nine points: ``_spread``): a combinational cell's arc with a ``when`` if it has one (a
multiplexer's select: its internal power per state), else its first; a tristate cell's data arc
plus its enable and disable arcs; a flip-flop's clock arc, setup and hold (data rising and
falling). Every cell also gets its DC (or stored-state) run: function, three_state, leakage per
state. With ``every`` it takes every arc of the cell instead.

A flip-flop's pin entries are planned from what a D flip-flop has, not from the groups the file
happens to hold (a group left out is a failed row, never a check skipped): its clock pin's
``internal_power`` in each of the four (D, Q) states and its data pin's at each clock level (no
related_pin; found by a ``when`` true in that state alone), and its clock pin's
``min_pulse_width`` (rise_constraint: the high pulse, fall_constraint: the low one), each at the
first and the last slew of the clock's axes (the energies: the clock arc's input transition, Q
loaded with that arc's first load; the pulse widths: the setup constraint's related pin
transition); the judge holds the entry's own index to the slew measured. Where D != Q a rising
clock edge changes Q: the clock pin's ``rise_power`` there is a fact (the file writes 0, its
energy is Q's arc; the run shows Q changing).
"""

from __future__ import annotations

from dataclasses import dataclass, field

from siloop.errors import SiloopError

from . import logic
from .liberty import Group, floats


@dataclass(frozen=True)
class Probe:
    """One simulation job: ``kind`` in dc | states | edges | charge | enable | disable | clock |
    constraint | ffpower | pulse (the last two: a slew, in Liberty units, last)."""

    kind: str
    args: tuple                  # hashable, JSON-able: see run.py for each kind

    @property
    def label(self) -> str:
        return self.kind + "(" + ", ".join(str(a) for a in self.args) + ")"


@dataclass(frozen=True)
class Check:
    """One Liberty entry held to one measured value (or one simulated fact)."""

    entry: str                   # cell_rise, rise_power, rise_capacitance, leakage_power, setup ...
    limit: str                   # delay | transition | capacitance | power | leakage | constraint | fact
    where: tuple                 # the selector: ("timing", out, related, type, when), ("pinpower",
                                 # pin, ((name, 0/1), ...)) ...
    point: tuple                 # (i, j) in the table, or () for a scalar
    probe: Probe | None          # the simulation that gives the measured value
    pick: tuple                  # the path inside the probe's result to the measured value


@dataclass
class CellPlan:
    cell: str
    kind: str
    probes: list[Probe] = field(default_factory=list)
    checks: list[Check] = field(default_factory=list)


def pins(cell: Group, direction: str) -> list[str]:
    return [p.name for p in cell.sub("pin") if p.value("direction") == direction]


def kind_of(cell: Group) -> str:
    if cell.sub("ff"):
        return "flipflop"
    outs = [p for p in cell.sub("pin") if p.value("direction") == "output"]
    if any(p.value("three_state") for p in outs):
        return "tristate"
    if any(p.sub("timing") for p in outs):
        return "combinational"
    return "constant" if outs else "nopins"


def timing(cell: Group, out: str, related: str, ttype: str, when: str | None) -> Group:
    found = [g for g in cell.one("pin", out).sub("timing") if g.value("related_pin") == related
             and g.value("timing_type", "combinational") == ttype and (g.value("when") or None) == when]
    if len(found) != 1:
        raise SiloopError(f"libcheck: {cell.name}: {len(found)} timing groups {out} <- {related} "
                          f"({ttype}, when {when!r}), not 1")
    return found[0]


def power(cell: Group, out: str, related: str, when: str | None) -> Group:
    found = [g for g in cell.one("pin", out).sub("internal_power") if g.value("related_pin") == related
             and (g.value("when") or None) == when]
    if len(found) != 1:
        raise SiloopError(f"libcheck: {cell.name}: {len(found)} internal_power groups {out} <- {related} "
                          f"(when {when!r}), not 1")
    return found[0]


def pin_power(cell: Group, pin: str, state: tuple) -> Group:
    """The ``internal_power`` group of ``pin`` without a related_pin whose ``when`` holds in the
    state ``((name, 0/1), ...)`` and in no other state of those names."""
    st = dict(state)
    found = [g for g in cell.one("pin", pin).sub("internal_power") if not g.value("related_pin")
             and g.value("when") and logic.holds_only_in(g.value("when"), st)]
    if len(found) != 1:
        raise SiloopError(f"libcheck: {cell.name}: {len(found)} internal_power groups of pin {pin} "
                          f"when {logic.term(st)}, not 1")
    return found[0]


def axes(lib: Group, table: Group) -> dict[str, list[float]]:
    """The table's index values named by its template's variables (in Liberty units)."""
    tmpl = next((g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")
                 and g.name == table.name), None)
    if tmpl is None:
        raise SiloopError(f"libcheck: Liberty line {table.line}: template {table.name!r} not found")
    out = {}
    for k in ("1", "2"):
        var = tmpl.value(f"variable_{k}")
        idx = table.attr(f"index_{k}") or tmpl.attr(f"index_{k}")
        if var is None:
            continue
        if idx is None:
            raise SiloopError(f"libcheck: Liberty line {table.line}: no index_{k}")
        out[var] = floats(idx.values[0])
    return out


def side_vector(function: str, inputs: list[str], pin: str, when: str | None,
                extra: str | None = None) -> dict[str, int]:
    """The first vector of the other inputs (binary order) under which the output follows ``pin``
    (``when`` true; ``extra``, e.g. the output enabled, true)."""
    f, _ = logic.parse(function)
    others = [p for p in inputs if p != pin]
    for vec in logic.vectors(others):
        full0, full1 = {**vec, pin: 0}, {**vec, pin: 1}
        if when and not (logic.evaluate(when, full0) and logic.evaluate(when, full1)):
            continue
        if extra and not (logic.evaluate(extra, full0) and logic.evaluate(extra, full1)):
            continue
        if f(full0) != f(full1):
            return vec
    raise SiloopError(f"libcheck: no side inputs make {function!r} follow {pin} (when {when!r})")


def _ends(n: int, m: int) -> list[tuple[int, int]]:
    return [(0, 0), (n - 1, m - 1)]


def _spread(n: int, m: int) -> list[tuple[int, int]]:
    """The first, middle and last index of both variables (3 x 3 points): where a pin's
    capacitance is measured (a ``charge`` probe each; a flip-flop's clock and data pins in its
    clock probes). The file's value is its mean over every point of the table, and the
    charge a pin takes during its ramp varies over the table with how far the output moves
    meanwhile (the coupling to the output counts twice when it swings within the ramp): on
    sl_buf_4's A at typ, from 2.78 fF (18.6 ps, 1 fF) to 4.03 fF; the mean of the two ends lies
    9 % under the table's mean, of these nine points 4 %."""
    rows, cols = sorted({0, (n - 1) // 2, n - 1}), sorted({0, (m - 1) // 2, m - 1})
    return [(i, j) for i in rows for j in cols]


def _arc_checks(cp: CellPlan, g: Group, out: str, probe_of, pts, kind: str):
    """Checks of a timing group's delay/transition tables and its power group, at ``pts``."""
    rel, ttype, when = g.value("related_pin"), g.value("timing_type", "combinational"), g.value("when") or None
    where = ("timing", out, rel, ttype, when)
    for (i, j) in pts:
        pr = probe_of(i, j)
        for entry, lim in (("cell_rise", "delay"), ("cell_fall", "delay"),
                           ("rise_transition", "transition"), ("fall_transition", "transition")):
            cp.checks.append(Check(entry, lim, where, (i, j), pr, (entry,)))
        if kind != "disable":
            for entry in ("rise_power", "fall_power"):
                cp.checks.append(Check(entry, "power", ("power", out, rel, when), (i, j), pr, (entry,)))
    cp.checks.append(Check("timing_sense", "fact", where, (), probe_of(*pts[0]), ("sense",)))
    cp.checks.append(Check("timing_type", "fact", where, (), probe_of(*pts[0]), ("type",)))


def plan_cell(lib: Group, name: str, every: bool = False) -> CellPlan:
    cell = lib.one("cell", name)
    kind = kind_of(cell)
    cp = CellPlan(name, kind)
    ins, outs = pins(cell, "input"), pins(cell, "output")
    if kind == "flipflop":
        return _plan_ff(lib, cell, cp, every)
    dc = Probe("dc", (tuple(ins), tuple(outs), tuple(p.name for p in cell.sub("pin")
                                                     if p.value("direction") == "output" and p.value("three_state"))))
    cp.probes.append(dc)
    for o in outs:
        cp.checks.append(Check("function", "fact", ("pin", o), (), dc, ("function", o)))
        if cell.one("pin", o).value("three_state"):
            cp.checks.append(Check("three_state", "fact", ("pin", o), (), dc, ("three_state", o)))
    for g in cell.sub("leakage_power"):
        cp.checks.append(Check("leakage_power", "leakage", ("leakage", g.value("when") or None), (), dc,
                               ("leakage", g.value("when") or "")))
    if cell.attr("cell_leakage_power") is not None:
        cp.checks.append(Check("cell_leakage_power", "leakage", ("cell",), (), dc, ("cell_leakage",)))
    for o in outs:
        pin = cell.one("pin", o)
        groups = pin.sub("timing")
        data = [g for g in groups if g.value("timing_type", "combinational") == "combinational"]
        tri = [g for g in groups if g.value("timing_type", "").startswith("three_state")]
        function, ts = pin.value("function"), pin.value("three_state")

        def data_probes(g, o=o, function=function, ts=ts):
            rel, when = g.value("related_pin"), g.value("when") or None
            side = side_vector(function, ins, rel, when, f"!({ts})" if ts else None)
            idx = axes(lib, g.one("cell_rise"))
            slews, loads = idx["input_net_transition"], idx["total_output_net_capacitance"]

            def probe_of(i, j):
                return Probe("edges", (rel, o, tuple(sorted(side.items())), slews[i], loads[j]))

            def charge_of(i, j):
                return Probe("charge", (rel, o, tuple(sorted(side.items())), slews[i], loads[j]))
            return probe_of, _ends(len(slews), len(loads)), [charge_of(i, j) for i, j in _spread(len(slews), len(loads))]

        with_when = [g for g in data if g.value("when")]
        checked = data if every else ([with_when[0] if with_when else data[0]] if data else [])
        for g in checked:
            probe_of, pts, _ = data_probes(g)
            cp.probes += [probe_of(i, j) for i, j in pts]
            _arc_checks(cp, g, o, probe_of, pts, "data")
        # a pin's capacitance is every arc's from it (a select's differs by state): all of them
        for rel in dict.fromkeys(g.value("related_pin") for g in checked):
            probes = []
            for g in data:
                if g.value("related_pin") == rel:
                    probes += data_probes(g)[2]
            cp.probes += probes
            _cap_checks(cp, rel, probes)
        for g in tri:
            ttype, rel = g.value("timing_type"), g.value("related_pin")
            sides = _tristate_sides(function, ts, ins, rel)
            idx = axes(lib, g.one("cell_rise"))
            slews, loads = idx["input_net_transition"], idx["total_output_net_capacitance"]
            pts = _ends(len(slews), len(loads))
            kind_ = "enable" if ttype == "three_state_enable" else "disable"

            def probe_of(i, j, rel=rel, o=o, sides=sides, slews=slews, loads=loads, kind_=kind_):
                sd = tuple((v, tuple(sorted(s.items()))) for v, s in sorted(sides.items()))
                if kind_ == "disable":
                    return Probe("disable", (rel, o, sd, ts, slews[i]))
                return Probe("enable", (rel, o, sd, ts, slews[i], loads[j]))
            for i, j in pts:
                cp.probes.append(probe_of(i, j))
            _arc_checks(cp, g, o, probe_of, pts, kind_)
            if kind_ == "enable":               # the pin's charge with the output driven to each level
                spread = [Probe("charge", (rel, o, tuple(sorted(sides[v].items())), slews[i], loads[j]))
                          for v in sorted(sides) for i, j in _spread(len(slews), len(loads))]
                cp.probes += spread
                _cap_checks(cp, rel, spread)
    cp.probes = list(dict.fromkeys(cp.probes))
    return cp


def _cap_checks(cp: CellPlan, pin: str, probes: list[Probe]) -> None:
    """A pin's rise and fall capacitance (the mean of what ``probes`` measured) and their ranges
    (every measured value inside the file's (min, max))."""
    for d in ("rise", "fall"):
        for entry, lim in ((f"{d}_capacitance", "capacitance"), (f"{d}_capacitance_range", "range")):
            cp.checks.append(Check(entry, lim, ("pin", pin), (), None, ("capacitance", pin, d, tuple(probes))))


def _tristate_sides(function: str, three_state: str, inputs: list[str], en: str) -> dict[int, dict[str, int]]:
    """{output value v: the data inputs (all but ``en``) that drive it to v while enabled}."""
    f, _ = logic.parse(function)
    z, _ = logic.parse(three_state)
    others = [p for p in inputs if p != en]
    out: dict[int, dict[str, int]] = {}
    for vec in logic.vectors(others):
        for e in (0, 1):
            full = {**vec, en: e}
            on = {**vec, en: 1 - e}
            if not z(full) and z(on):          # enabled at e, released at 1 - e
                out.setdefault(f(full), vec)
    if set(out) != {0, 1}:
        raise SiloopError(f"libcheck: no data inputs drive {function!r} to both levels through {en}")
    return out


def _plan_ff(lib: Group, cell: Group, cp: CellPlan, every) -> CellPlan:
    ff = cell.one("ff")
    clk_expr, nxt = ff.value("clocked_on"), ff.value("next_state")
    if not clk_expr or not nxt:
        raise SiloopError(f"libcheck: {cell.name}: ff group without clocked_on or next_state")
    clk = clk_expr.strip()
    if not clk.isidentifier():
        raise SiloopError(f"libcheck: {cell.name}: clocked_on {clk_expr!r}: only a plain pin is supported")
    data = [p for p in pins(cell, "input") if p != clk]
    outs = pins(cell, "output")
    if len(data) != 1 or len(outs) != 1:
        raise SiloopError(f"libcheck: {cell.name}: only a D flip-flop with one data input and one output is supported")
    d, q = data[0], outs[0]
    st = Probe("states", (clk, d, q))
    cp.probes.append(st)
    cp.checks.append(Check("function", "fact", ("pin", q), (), st, ("function", q)))
    cp.checks.append(Check("ff", "fact", ("ff",), (), st, ("ff",)))
    for g in cell.sub("leakage_power"):
        cp.checks.append(Check("leakage_power", "leakage", ("leakage", g.value("when") or None), (), st,
                               ("leakage", g.value("when") or "")))
    cp.checks.append(Check("cell_leakage_power", "leakage", ("cell",), (), st, ("cell_leakage",)))
    pin = cell.one("pin", q)
    for g in pin.sub("timing"):
        if g.value("related_pin") != clk:
            continue
        idx = axes(lib, g.one("cell_rise"))
        slews, loads = idx["input_net_transition"], idx["total_output_net_capacitance"]
        pts = _ends(len(slews), len(loads))

        def probe_of(i, j, slews=slews, loads=loads):
            return Probe("clock", (clk, d, q, slews[i], loads[j]))
        for i, j in pts:
            cp.probes.append(probe_of(i, j))
        _arc_checks(cp, g, q, probe_of, pts, "clock")
        spread = [probe_of(i, j) for i, j in _spread(len(slews), len(loads))]
        cp.probes += spread
        for p in (clk, d):
            _cap_checks(cp, p, spread)
    _plan_ff_pins(lib, cell, cp, clk, d, q)
    for g in cell.one("pin", d).sub("timing"):
        ttype = g.value("timing_type", "")
        kind = ttype.split("_")[0]
        if kind not in ("setup", "hold"):
            continue
        for key, rise in (("rise_constraint", True), ("fall_constraint", False)):
            idx = axes(lib, g.one(key))
            ds, cs = idx["constrained_pin_transition"], idx["related_pin_transition"]
            for i, j in _ends(len(ds), len(cs)):
                pr = Probe("constraint", (clk, d, q, kind, rise, ds[i], cs[j]))
                cp.probes.append(pr)
                cp.checks.append(Check(key, "constraint", ("timing", d, clk, ttype, None), (i, j), pr, ("value",)))
        cp.checks.append(Check("timing_type", "fact", ("timing", d, clk, ttype, None), (), st, ("edge_type", kind)))
    cp.probes = list(dict.fromkeys(cp.probes))
    return cp


def _clock_axes(lib: Group, cell: Group, clk: str, d: str, q: str) -> tuple[list[float], float, list[float]]:
    """(the clock arc's input transitions, its first load, the setup constraint's related pin
    transitions): the slews and the load the flip-flop's pin entries are measured at."""
    arcs = [g for g in cell.one("pin", q).sub("timing") if g.value("related_pin") == clk]
    setups = [g for g in cell.one("pin", d).sub("timing") if g.value("related_pin") == clk
              and g.value("timing_type", "").startswith("setup")]
    if len(arcs) != 1 or len(setups) != 1:
        raise SiloopError(f"libcheck: {cell.name}: {len(arcs)} timing groups {q} <- {clk} and {len(setups)} "
                          f"setup groups {d} <- {clk}, not 1 and 1: no clock slews to measure at")
    idx = axes(lib, arcs[0].one("cell_rise"))
    cons = axes(lib, setups[0].one("rise_constraint"))
    return idx["input_net_transition"], idx["total_output_net_capacitance"][0], cons["related_pin_transition"]


def _plan_ff_pins(lib: Group, cell: Group, cp: CellPlan, clk: str, d: str, q: str) -> None:
    """The clock and data pins' internal power and the clock's minimum pulse widths (module doc)."""
    slews, load, cslews = _clock_axes(lib, cell, clk, d, q)
    ends = [0, len(slews) - 1]
    probes = {i: Probe("ffpower", (clk, d, q, load, slews[i])) for i in ends}
    cp.probes += list(probes.values())
    for st in logic.vectors([d, q]):
        state = tuple(st.items())
        where = ("pinpower", clk, state)
        for edge in ("rise", "fall"):
            entry = f"{edge}_power"
            if edge == "rise" and st[d] != st[q]:
                cp.checks.append(Check(entry, "fact", where, (), probes[0], (clk, edge, logic.term(st))))
                continue
            for i in ends:
                cp.checks.append(Check(entry, "power", where, (i, 0), probes[i], (clk, edge, logic.term(st))))
    for level in (0, 1):
        st = {clk: level}
        for edge in ("rise", "fall"):
            for i in ends:
                cp.checks.append(Check(f"{edge}_power", "power", ("pinpower", d, tuple(st.items())), (i, 0),
                                       probes[i], (d, edge, logic.term(st))))
    where = ("timing", clk, clk, "min_pulse_width", None)
    for entry, high in (("rise_constraint", True), ("fall_constraint", False)):
        for i in (0, len(cslews) - 1):
            pr = Probe("pulse", (clk, d, q, high, cslews[i]))
            cp.probes.append(pr)
            cp.checks.append(Check(entry, "constraint", where, (i, 0), pr, ("value",)))


def plan(lib: Group, cells: list[str] | None = None, every: bool = False) -> list[CellPlan]:
    names = [c.name for c in lib.sub("cell")] if cells is None else cells
    return [plan_cell(lib, n, every) for n in names]
