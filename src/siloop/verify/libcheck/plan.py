"""What the bench checks of one cell: planned from the cell's spec (``spec.Duty``: its kind, pins,
functions and arcs), never from the groups the Liberty file under test happens to hold.

The file gives only where each table's points lie (its index values), so that the bench
simulates at the points the file states values for. A cell, pin, arc or group the spec has and
the file lacks is a failed row, never a check left out: the spec's ``kind``, ``pins`` and ``arcs``
rows hold the file's kind (as ``kind_of`` reads it from its groups), signal pins and timing
groups to the spec's; every input state's leakage_power is looked for by a ``when`` true in that
state alone; an arc whose table the file lacks has no point to simulate at, and fails as the
``arcs`` row (a flip-flop's pin entries, planned without their axes, fail each).

The plan holds ``Probe``s (each one simulation job, its result cached by input hash) and, for each
Liberty entry to judge, a ``Check``: where the entry stands (a selector that finds the group again
in a copy of the file, damaged or not), which point, and which measured value it is held to.

Every arc of the spec is simulated at the two ends of its table (the first and the last index of
both variables), each ``when`` group of it (a multiplexer's select: its internal power per state);
a pin's capacitance at nine points of every arc from it (``_spread``): every input of a
combinational cell, a tristate cell's data and enable pins, a flip-flop's clock and data pins
(on its clock arc). A tristate cell's enable and disable arcs; a flip-flop's clock arc, setup and
hold (data rising and falling). Every cell also gets its DC (or stored-state) run: function,
three_state, leakage per state. The first arc planned (a combinational cell's arc with a
``when`` if it has one, else its first; a tristate cell's data arc; a flip-flop's clock arc) is
the one the Liberty damages edit.

A flip-flop's pin entries are planned from what a D flip-flop has: its clock pin's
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
from .spec import Duty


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
                                 # | spec (the spec's kind, pins or arcs beside the file's; no probe)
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


def kind_of(cell: Group) -> str:
    """The kind the file's groups make of a cell (held to the spec's by the ``kind`` row)."""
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


def leakage(cell: Group, state: tuple, funcs: tuple) -> Group:
    """The ``leakage_power`` group whose ``when`` holds in ``state`` ((name, 0/1), ...) and in no
    other state of those names; a ``when`` may name an output too (the kit's ``A&!Y``), valued by
    ``funcs`` ((output, expression of the state's names), ...)."""
    st = dict(state)
    fs = [(o, logic.parse(e)[0]) for o, e in funcs]
    found = []
    for g in cell.sub("leakage_power"):
        w = g.value("when")
        if not w:
            continue
        f = logic.parse(w)[0]
        if all(bool(f({**v, **{o: fo(v) for o, fo in fs}})) == (v == st) for v in logic.vectors(list(st))):
            found.append(g)
    if len(found) != 1:
        raise SiloopError(f"libcheck: {cell.name}: {len(found)} leakage_power groups when {logic.term(st)}, not 1")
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


def _spec_checks(cp: CellPlan, duty: Duty) -> None:
    """The cell's kind, its signal pins with their directions and its arcs as the spec states them:
    each held to the file's (no simulation; ``judge`` reads the file's)."""
    cp.checks.append(Check("kind", "spec", ("cell",), (), None, (duty.kind,)))
    cp.checks.append(Check("pins", "spec", ("cell",), (), None, tuple(sorted(duty.pins().items()))))
    cp.checks.append(Check("arcs", "spec", ("cell",), (), None, tuple(duty.arcs())))


def _groups(cell: Group | None, pin: str, related: str, ttype: str) -> list[Group]:
    """The file's timing groups of one arc of the spec (any ``when``; those with one first)."""
    if cell is None or not cell.sub("pin", pin):
        return []
    found = [g for g in cell.one("pin", pin).sub("timing") if g.value("related_pin") == related
             and g.value("timing_type", "combinational") == ttype]
    return [g for g in found if g.value("when")] + [g for g in found if not g.value("when")]


def _leakage_checks(cp: CellPlan, pins: list[str], funcs: tuple, probe: Probe) -> None:
    """A leakage_power entry per state of ``pins`` (found by a ``when`` true in that state alone,
    outputs valued by ``funcs``) and the cell's leakage."""
    for st in (logic.vectors(pins) if pins else []):
        state = tuple(st.items())
        cp.checks.append(Check("leakage_power", "leakage", ("leakage", state, funcs), (), probe, ("leakage", state)))
    cp.checks.append(Check("cell_leakage_power", "leakage", ("cell",), (), probe, ("cell_leakage",)))


def plan_cell(lib: Group, duty: Duty) -> CellPlan:
    """Every check of one cell, planned from its spec (``duty``); the file gives only where each
    table's points lie. A cell, pin or arc the file lacks has its checks planned all the same
    (their rows fail), or, where nothing can be measured without its table, fails as the spec's
    ``arcs`` row."""
    found = lib.sub("cell", duty.name)
    cell = found[0] if len(found) == 1 else None
    cp = CellPlan(duty.name, duty.kind)
    _spec_checks(cp, duty)
    if duty.kind == "flipflop":
        return _plan_ff(lib, cell, cp, duty)
    ins, outs = list(duty.inputs), list(duty.outputs)
    tri = tuple(o for o in outs if duty.three_state_of(o))
    dc = Probe("dc", (tuple(ins), tuple(outs), tri))
    cp.probes.append(dc)
    for o in outs:
        cp.checks.append(Check("function", "fact", ("pin", o), (), dc, ("function", o)))
        if o in tri:
            cp.checks.append(Check("three_state", "fact", ("pin", o), (), dc, ("three_state", o)))
    _leakage_checks(cp, ins, duty.function, dc)
    arcs = duty.arcs()
    for o in outs:
        function, ts = duty.function_of(o), duty.three_state_of(o)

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

        data = {rel: _groups(cell, o, rel, t) for (p, rel, t) in arcs if p == o and t == "combinational"}
        # the arc with a when first (a multiplexer's select: its power per state), as the damages take it
        order = sorted(data, key=lambda r: not any(g.value("when") for g in data[r]))
        made = {rel: [data_probes(g) for g in data[rel]] for rel in order}
        for rel in order:
            for g, (probe_of, pts, _) in zip(data[rel], made[rel]):
                cp.probes += [probe_of(i, j) for i, j in pts]
                _arc_checks(cp, g, o, probe_of, pts, "data")
        # a pin's capacitance is every arc's from it (a select's differs by state)
        for rel in order:
            probes = [p for _, _, charges in made[rel] for p in charges]
            cp.probes += probes
            _cap_checks(cp, rel, probes)
        for (p, rel, ttype) in arcs:
            if p != o or not ttype.startswith("three_state"):
                continue
            kind_ = "enable" if ttype == "three_state_enable" else "disable"
            sides = _tristate_sides(function, ts, ins, rel)
            spread = []
            for g in _groups(cell, o, rel, ttype):
                idx = axes(lib, g.one("cell_rise"))
                slews, loads = idx["input_net_transition"], idx["total_output_net_capacitance"]
                pts = _ends(len(slews), len(loads))

                def probe_of(i, j, rel=rel, o=o, sides=sides, slews=slews, loads=loads, kind_=kind_, ts=ts):
                    sd = tuple((v, tuple(sorted(s.items()))) for v, s in sorted(sides.items()))
                    if kind_ == "disable":
                        return Probe("disable", (rel, o, sd, ts, slews[i]))
                    return Probe("enable", (rel, o, sd, ts, slews[i], loads[j]))
                for i, j in pts:
                    cp.probes.append(probe_of(i, j))
                _arc_checks(cp, g, o, probe_of, pts, kind_)
                if kind_ == "enable":           # the pin's charge with the output driven to each level
                    spread += [Probe("charge", (rel, o, tuple(sorted(sides[v].items())), slews[i], loads[j]))
                               for v in sorted(sides) for i, j in _spread(len(slews), len(loads))]
            if kind_ == "enable":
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


def _plan_ff(lib: Group, cell: Group | None, cp: CellPlan, duty: Duty) -> CellPlan:
    clk = duty.clock
    d, q = duty.ff_pins()
    st = Probe("states", (clk, d, q))
    cp.probes.append(st)
    cp.checks.append(Check("function", "fact", ("pin", q), (), st, ("function", q)))
    cp.checks.append(Check("ff", "fact", ("ff",), (), st, ("ff",)))
    _leakage_checks(cp, [d, clk, q], (), st)
    spread = []
    for g in _groups(cell, q, clk, "rising_edge"):
        idx = axes(lib, g.one("cell_rise"))
        slews, loads = idx["input_net_transition"], idx["total_output_net_capacitance"]
        pts = _ends(len(slews), len(loads))

        def probe_of(i, j, slews=slews, loads=loads):
            return Probe("clock", (clk, d, q, slews[i], loads[j]))
        for i, j in pts:
            cp.probes.append(probe_of(i, j))
        _arc_checks(cp, g, q, probe_of, pts, "clock")
        spread += [probe_of(i, j) for i, j in _spread(len(slews), len(loads))]
    cp.probes += spread
    for p in (clk, d):
        _cap_checks(cp, p, spread)
    _plan_ff_pins(lib, cell, cp, clk, d, q)
    for ttype in ("setup_rising", "hold_rising"):
        kind = ttype.split("_")[0]
        for g in _groups(cell, d, clk, ttype):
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


def _clock_axes(lib: Group, cell: Group | None, clk: str, d: str, q: str):
    """(the clock arc's input transitions, its first load, the setup constraint's related pin
    transitions): the slews and the load the flip-flop's pin entries are measured at; None when
    the file lacks either group (the spec's ``arcs`` row fails, and these entries with it)."""
    arcs, setups = _groups(cell, q, clk, "rising_edge"), _groups(cell, d, clk, "setup_rising")
    if len(arcs) != 1 or len(setups) != 1:
        return None
    idx = axes(lib, arcs[0].one("cell_rise"))
    cons = axes(lib, setups[0].one("rise_constraint"))
    return idx["input_net_transition"], idx["total_output_net_capacitance"][0], cons["related_pin_transition"]


def _plan_ff_pins(lib: Group, cell: Group | None, cp: CellPlan, clk: str, d: str, q: str) -> None:
    """The clock and data pins' internal power and the clock's minimum pulse widths (module doc);
    without the clock's axes in the file, planned all the same with nothing to measure at (the
    rows fail, never a check left out)."""
    got = _clock_axes(lib, cell, clk, d, q)
    slews, load, cslews = got if got else ([None, None], None, [None, None])
    ends = [0, len(slews) - 1]
    probes = {i: Probe("ffpower", (clk, d, q, load, slews[i])) if got else None for i in ends}
    cp.probes += [p for p in probes.values() if p is not None]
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
            pr = Probe("pulse", (clk, d, q, high, cslews[i])) if got else None
            if pr is not None:
                cp.probes.append(pr)
            cp.checks.append(Check(entry, "constraint", where, (i, 0), pr, ("value",)))


def plan(lib: Group, duties: list[Duty]) -> list[CellPlan]:
    return [plan_cell(lib, d) for d in duties]
