"""Each Liberty entry of a plan against its measured value: the verdict rows.

Limits (the issue's): delay, transition and pin capacitance within 10 %; internal power, leakage
within 25 %; setup, hold and minimum pulse width within 25 % or 20 ps, whichever is larger. The
error is taken relative to the bench's own value. A leakage also passes within ``ABSTOL`` x VDD: a
current under ngspice's default absolute tolerance (1 pA) is not told from zero (a fill cell, with
no transistor, measures 0 and its file says 4e-14 pW). An energy also passes within
``ENERGY_FLOOR`` (0.25 fJ): a flip-flop's D edge with the clock high moves only D's input stage
(sl_dff_1: -0.11 to 0.66 fJ over the three corners, the sign a matter of which gate charge is the
larger), and the bench's own value moves by 0.02 fJ with its wait doubled or its time step
quartered. The floor decides only energies under 1 fJ (at typ every other energy of the library
is above 2.1 fJ, where 25 % is 0.53 fJ; at slow a NOR's rise under its heaviest loads, where the
load's C VDD^2 / 2 nearly cancels the supply's charge, falls under it). A fact (function,
three_state, the ff group, timing_sense, timing_type, a flip-flop clock pin's 0 where Q's arc
carries the energy) holds when the simulation shows what the file states. A spec row (the cell's
kind as the file's groups make it, its signal pins with their directions, its timing arcs) holds
when the file's equals the cell's spec (no simulation: the plan carries the spec's).

An entry measured at one slew (a flip-flop's pin energy or pulse width) is read at its table's
point only if the table is of one variable and its index there is the slew the bench simulated.

The Liberty is read again here, from the text given (a committed file or a damaged copy), by the
plans' selectors: a group that cannot be found, a table point that is missing, a measured value
that is absent or an entry the plan had no table to measure at is a failed row (its ``why`` says
which), never a pass.
"""

from __future__ import annotations

import math
import statistics
from dataclasses import dataclass

from siloop.errors import SiloopError

from . import logic
from .liberty import Group, table
from .plan import Check, CellPlan, Probe, kind_of, leakage, pin_power, power, timing
from .setup import Conventions

ABSTOL = 1e-12
ENERGY_FLOOR = 0.25e-15
# (relative, absolute in SI: s for a constraint, J for an energy; a leakage's is ABSTOL x VDD)
LIMITS = {"delay": (0.10, 0.0), "transition": (0.10, 0.0), "capacitance": (0.10, 0.0),
          "power": (0.25, ENERGY_FLOOR), "leakage": (0.25, 0.0), "constraint": (0.25, 20e-12)}
SLEW_PROBES = ("ffpower", "pulse")       # measured at one slew: the Probe's last argument


@dataclass
class Row:
    cell: str
    entry: str
    where: str
    point: str
    liberty: float | str | None
    measured: float | str | None
    error: float | None          # relative to the measured value (numbers only)
    ok: bool
    why: str = ""
    fact: bool = False           # a simulated fact, not a number held to a limit


def floor(kind: str, conv: Conventions) -> float:
    """The absolute allowance of ``kind`` in Liberty units (0 where the limit is relative only)."""
    if kind == "constraint":
        return LIMITS[kind][1] / conv.time
    if kind == "leakage":
        return ABSTOL * conv.vdd / conv.leakage
    if kind == "power":
        return LIMITS[kind][1] / conv.energy
    return 0.0


def within(kind: str, lib: float, meas: float, allowance: float = 0.0) -> tuple[bool, float]:
    """(the Liberty value lies within ``kind``'s limit of the measured one, the relative error);
    ``allowance``: the absolute limit in Liberty units (``floor``)."""
    rel = LIMITS[kind][0]
    diff = abs(lib - meas)
    err = diff / abs(meas) if meas else (0.0 if diff == 0 else float("inf"))
    return err <= rel or diff <= allowance, err


def label(w: tuple) -> str:
    if w[0] == "timing":
        return f"{w[1]} <- {w[2]} {w[3]}" + (f" when {w[4]}" if w[4] else "")
    if w[0] == "power":
        return f"internal_power {w[1]} <- {w[2]}" + (f" when {w[3]}" if w[3] else "")
    if w[0] == "leakage":
        return f"leakage when {logic.term(dict(w[1]))}"
    if w[0] == "pinpower":
        return f"internal_power {w[1]} when {logic.term(dict(w[2]))}"
    return " ".join(str(x) for x in w if x)


def group_of(cell: Group, w: tuple) -> Group:
    if w[0] == "timing":
        return timing(cell, w[1], w[2], w[3], w[4])
    if w[0] == "power":
        return power(cell, w[1], w[2], w[3])
    if w[0] == "pinpower":
        return pin_power(cell, w[1], w[2])
    if w[0] == "pin":
        return cell.one("pin", w[1])
    if w[0] == "leakage":
        return leakage(cell, w[1], w[2])
    if w[0] == "ff":
        return cell.one("ff")
    if w[0] == "cell":
        return cell
    raise SiloopError(f"unknown selector {w!r}")


def _edge_value(kind: str, res: dict, entry: str, conv: Conventions) -> float:
    """A delay, transition or energy of one output edge from a probe's result, in Liberty units."""
    d = "rise" if entry.startswith(("cell_rise", "rise_")) else "fall"
    if kind == "disable":
        key = "cell_rise" if d == "rise" else "cell_fall"
        r = res[key]
        return (r["delay"] if entry.startswith("cell_") else r["transition"]) / conv.time
    if kind == "edges":
        r = next(v for k, v in res.items() if k in ("rise", "fall") and v["out"] == (1 if d == "rise" else -1))
    else:                                    # enable, clock: keyed by the output's edge
        r = res[d]
    if entry.startswith("cell_"):
        return r["delay"] / conv.time
    if entry.endswith("_transition"):
        return r["transition"] / conv.time
    return r["energy"] / conv.energy


def at_slew(tab: Group, point: tuple, slew: float) -> float:
    """The value of a table of one variable at ``point`` (i, 0), whose index there must be
    ``slew`` (Liberty units; the slew the bench measured at)."""
    if tab.attr("index_1") is None:
        raise SiloopError(f"Liberty line {tab.line}: {tab.kind} has no index_1 of its own (a scalar where "
                          f"a table over the slew belongs, or an index left to its template)")
    i1, i2, rows = table(tab)
    if len(i2) != 1 or tab.attr("index_2") is not None:
        raise SiloopError(f"Liberty line {tab.line}: {tab.kind} is not a table of one variable")
    i = point[0]
    if not math.isclose(i1[i], slew, rel_tol=1e-6, abs_tol=0.0):
        raise SiloopError(f"Liberty line {tab.line}: {tab.kind} index_1 point {i} is {i1[i]:g}, the bench "
                          f"measured at {slew:g}")
    return rows[i][0]


def _slew_value(c: Check, res: dict, conv: Conventions) -> float:
    """What a one-slew probe measured for ``c``, in Liberty units."""
    if c.probe.kind == "pulse":
        return res["value"] / conv.time
    pin, edge, state = c.pick
    r = res[pin][edge][state]
    if r["q_changed"]:
        raise SiloopError(f"Q changed on the {edge} of {pin} when {state}: not an energy of the pin")
    return r["energy"] / conv.energy


def _zero_fact(g: Group, c: Check, res: dict) -> tuple[str, str, bool]:
    """A clock pin's entry where its edge changes Q: the file writes 0 (Q's arc carries the
    energy) and the run shows Q changing on that edge."""
    _, _, rows = table(g.one(c.entry))
    vals = [v for r in rows for v in r]
    stated = "0" if vals and all(v == 0 for v in vals) else ", ".join(f"{v:g}" for v in vals) or "none"
    pin, edge, state = c.pick
    changed = res[pin][edge][state]["q_changed"]
    shown = f"Q {'changes' if changed else 'does not change'} on the {edge} of {pin} (the energy is Q's arc)"
    return stated, shown, stated == "0" and changed


def _charges(kind: str, res: dict, pin: str, d: str, vdd: float) -> list[float]:
    """The pin's capacitances (F) for edge ``d`` that one probe measured."""
    if kind in ("edges", "charge"):
        return [res[d]["charge"] / vdd]
    if kind == "enable":
        on = "rise" if res["en_level"] == 1 else "fall"
        key = "charge" if d == on else "charge_off"
        return [res[e][key] / vdd for e in ("rise", "fall")]
    if kind == "clock":
        return list(res["caps"][pin][d])
    raise SiloopError(f"no pin charge in a {kind} probe")


def _sense_dc(rows: list[dict], out: str, rel: str, when: str | None) -> str:
    """Unateness of ``out`` in ``rel`` over the simulated DC table (vectors under ``when``; a
    vector where the simulation found the output released, high-impedance, left out)."""
    if rows is None:
        raise SiloopError("no DC table was measured")
    table_ = {tuple(sorted(r["in"].items())): r for r in rows}
    dirs = set()
    for r in rows:
        if r["in"][rel] != 0:
            continue
        hi = table_[tuple(sorted({**r["in"], rel: 1}.items()))]
        if when and not (logic.evaluate(when, r["in"]) and logic.evaluate(when, hi["in"])):
            continue
        if r["z"].get(out) or hi["z"].get(out):
            continue
        a, b = r["out"][out], hi["out"][out]
        if a is None or b is None:
            raise SiloopError(f"undecided DC level of {out}")
        if a != b:
            dirs.add(b - a)
    return {frozenset({1}): "positive_unate", frozenset({-1}): "negative_unate"}.get(frozenset(dirs), "non_unate")


def _fact(cell: Group, c: Check, results: dict[Probe, dict], dc_rows: list[dict] | None) -> tuple[str, str, bool]:
    """(what the file states, what the simulation shows, they agree) for a fact check."""
    g = group_of(cell, c.where)
    res = results[c.probe]
    if c.where[0] == "pinpower":
        return _zero_fact(g, c, res)
    if c.entry == "function":
        out = c.where[1]
        func = g.value("function")
        if func is None:
            return "none", "a function", False
        if c.probe.kind == "states":
            bad = [r for r in res["rows"] if not r["q_ok"]
                   or logic.evaluate(func, {"IQ": r["in"][out], "IQN": 1 - r["in"][out]}) != r["in"][out]]
            return func, f"{len(res['rows']) - len(bad)} of {len(res['rows'])} stored states shown", not bad
        bad = []
        for r in res["rows"]:
            if r["z"].get(out):
                continue
            if r["out"][out] is None or r["out"][out] != logic.evaluate(func, r["in"]):
                bad.append(r)
        n = len([r for r in res["rows"] if not r["z"].get(out)])
        return func, f"{n - len(bad)} of {n} vectors", not bad and n > 0
    if c.entry == "three_state":
        out, ts = c.where[1], g.value("three_state")
        bad = [r for r in res["rows"] if r["z"][out] is None or r["z"][out] != bool(logic.evaluate(ts, r["in"]))]
        n = len(res["rows"])
        return ts, f"{n - len(bad)} of {n} vectors", not bad
    if c.entry == "ff":
        nxt, clk = g.value("next_state"), (g.value("clocked_on") or "").strip()
        rows = res["rows"]
        want_clk = c.probe.args[0]
        d = c.probe.args[1]
        good = [r for r in rows if r["captured"] and r["q_ok"]]
        takes = all(logic.evaluate(nxt, {d: r["in"][c.probe.args[2]]}) == r["in"][c.probe.args[2]] for r in rows)
        shown = (f"{len(good)} of {len(rows)} states captured on the rising {want_clk} and held through "
                 f"D and a falling edge; next state {'D' if takes else 'not D'}")
        stated = f"next_state {nxt}, clocked_on {clk}"
        return stated, shown, len(good) == len(rows) and takes and clk == want_clk
    if c.entry == "timing_sense":
        stated = g.value("timing_sense") or ""
        if c.probe.kind == "edges":
            rel, out = c.where[2], c.where[1]
            sim = _sense_dc(dc_rows, out, rel, c.where[4])
            edge = res["rise"]["out"]
            if (sim == "positive_unate" and edge != 1) or (sim == "negative_unate" and edge != -1):
                sim += f" (but the measured edge went {edge:+d})"
            return stated, sim, stated == sim
        if c.probe.kind in ("enable", "disable"):
            lvl = res["en_level"]
            enabling_rise = lvl == 1
            en = c.where[3] == "three_state_enable"
            rises = enabling_rise if en else not enabling_rise
            sim = "positive_unate" if rises else "negative_unate"
            return stated, sim, stated == sim
        if c.probe.kind == "clock":
            sim = "non_unate" if res["rise"]["delay"] > 0 and res["fall"]["delay"] > 0 else "one edge"
            return stated, sim, stated == sim
    if c.entry == "timing_type":
        stated = g.value("timing_type", "combinational")
        if c.probe.kind == "edges":
            both = {res["rise"]["out"], res["fall"]["out"]} == {1, -1}
            sim = "combinational" if both else "not combinational"
            return stated, sim, stated == sim
        if c.probe.kind in ("enable", "disable"):
            # the group's sense names the pin's edge; the simulation says whether that edge enables
            sense = g.value("timing_sense")
            if sense not in ("positive_unate", "negative_unate"):
                return stated, f"undecided (sense {sense})", False
            enabling_rise = res["en_level"] == 1
            sim = "three_state_enable" if (sense == "positive_unate") == enabling_rise else "three_state_disable"
            return stated, sim, stated == sim
        if c.probe.kind == "clock":
            return stated, "rising_edge", stated == "rising_edge"
        if c.probe.kind == "states":
            rows = res["rows"]
            edge = "rising" if all(r["captured"] and r["q_ok"] for r in rows) else "none"
            sim = f"{c.pick[1]}_{edge}"
            return stated, sim, stated == sim
    raise SiloopError(f"no fact {c.entry} from a {c.probe.kind} probe")


def _leak(c: Check, results: dict[Probe, dict], conv: Conventions) -> float:
    rows = results[c.probe]["rows"]
    if c.pick[0] == "cell_leakage":
        vals = [r["leakage"] for r in rows]
    else:
        state = dict(c.pick[1])
        vals = [r["leakage"] for r in rows if all(r["in"].get(k) == v for k, v in state.items())]
    if not vals:
        raise SiloopError(f"no simulated state {logic.term(dict(c.pick[1]))}")
    return statistics.mean(vals) / conv.leakage


def _arc_text(arcs) -> str:
    return "; ".join(f"{p} <- {r} {t}" for p, r, t in arcs) or "none"


def _spec(cell: Group, c: Check) -> tuple[str, str, bool, str]:
    """(what the file holds, what the spec states, they agree, why not) for a ``spec`` row."""
    if c.entry == "kind":
        stated = kind_of(cell)
        ok = stated == c.pick[0]
        return stated, c.pick[0], ok, "" if ok else f"the file's groups make a {stated} cell; the spec's is {c.pick[0]}"
    if c.entry == "pins":
        have = {p.name: p.value("direction") or "none" for p in cell.sub("pin")}
        want = dict(c.pick)
        text = lambda d: ", ".join(f"{k} {v}" for k, v in sorted(d.items())) or "none"
        return text(have), text(want), have == want, "" if have == want else "the file's signal pins are not the spec's"
    if c.entry == "arcs":
        have = {(p.name, g.value("related_pin"), g.value("timing_type", "combinational"))
                for p in cell.sub("pin") for g in p.sub("timing")}
        want = set(c.pick)
        missing, extra = [a for a in c.pick if a not in have], sorted(have - want, key=str)
        why = "; ".join(x for x in (f"missing: {_arc_text(missing)}" if missing else "",
                                     f"not in the spec: {_arc_text(extra)}" if extra else "") if x)
        return _arc_text(sorted(have, key=str)), _arc_text(c.pick), not missing and not extra, why
    raise SiloopError(f"no spec row {c.entry}")


def _range(cell: str, c: Check, where: str, pin: Group, vals: list[float]) -> Row:
    """A capacitance range (min, max) holds every measured value within the capacitance limit:
    min / (1 + limit) <= each value <= max x (1 + limit), and min <= max."""
    a = pin.attr(c.entry)
    if a is None or len(a.values) != 2:
        return Row(cell, c.entry, where, "", None, None, None, False, f"no {c.entry} (min, max)")
    lo, hi = float(a.values[0]), float(a.values[1])
    rel = LIMITS["capacitance"][0]
    below = max(0.0, (lo - min(vals)) / min(vals)) if min(vals) > 0 else float("inf")
    above = max(0.0, (max(vals) - hi) / max(vals)) if max(vals) > 0 else float("inf")
    err = max(below, above)
    ok = lo <= hi and err <= rel
    return Row(cell, c.entry, where, "", f"({lo:.4g}, {hi:.4g})", f"({min(vals):.4g}, {max(vals):.4g})", err, ok,
               "" if lo <= hi else "min above max")


def judge(lib: Group, plans: list[CellPlan], results: dict[str, dict[Probe, dict]], conv: Conventions) -> list[Row]:
    rows: list[Row] = []
    for cp in plans:
        try:
            cell = lib.one("cell", cp.cell)
        except SiloopError as exc:
            rows.append(Row(cp.cell, "cell", "", "", None, None, None, False, str(exc)))
            continue
        res = results.get(cp.cell, {})
        dc = next((r["rows"] for p, r in res.items() if p.kind == "dc"), None)
        for c in cp.checks:
            where = label(c.where)
            pt = f"({c.point[0]},{c.point[1]})" if c.point else ""
            try:
                if c.limit == "spec":
                    stated, shown, ok, why = _spec(cell, c)
                    rows.append(Row(cp.cell, c.entry, where, pt, stated, shown, None, ok, why, fact=True))
                    continue
                if c.probe is None and c.limit not in ("capacitance", "range"):
                    group_of(cell, c.where)
                    raise SiloopError("not measured: the file the bench planned from had no table to "
                                      "measure this entry at")
                if c.limit == "fact":
                    stated, shown, ok = _fact(cell, c, res, dc)
                    rows.append(Row(cp.cell, c.entry, where, pt, stated, shown, None, ok, fact=True))
                    continue
                g = group_of(cell, c.where)
                if c.limit in ("capacitance", "range"):
                    _, pin, d, probes = c.pick
                    vals = [x / conv.cap for p in probes for x in _charges(p.kind, res[p], pin, d, conv.vdd)]
                    if not vals:
                        raise SiloopError(f"not measured: the file the bench planned from had no arc from "
                                          f"pin {pin} to measure its charge on")
                    if c.limit == "range":
                        rows.append(_range(cp.cell, c, where, g, vals))
                        continue
                    meas = statistics.mean(vals)
                    lib_v = g.number(c.entry)
                elif c.probe is not None and c.probe.kind in SLEW_PROBES:
                    meas = _slew_value(c, res[c.probe], conv)
                    lib_v = at_slew(g.one(c.entry), c.point, c.probe.args[-1])
                elif c.limit == "leakage":
                    meas = _leak(c, res, conv)
                    lib_v = g.number("value" if c.where[0] == "leakage" else "cell_leakage_power")
                elif c.limit == "constraint":
                    meas = res[c.probe]["value"] / conv.time
                    lib_v = table(g.one(c.entry))[2][c.point[0]][c.point[1]]
                else:
                    meas = _edge_value(c.probe.kind, res[c.probe], c.entry, conv)
                    lib_v = table(g.one(c.entry))[2][c.point[0]][c.point[1]]
                ok, err = within(c.limit, lib_v, meas, floor(c.limit, conv))
                rows.append(Row(cp.cell, c.entry, where, pt, lib_v, meas, err, ok))
            except (SiloopError, KeyError, IndexError, StopIteration) as exc:
                rows.append(Row(cp.cell, c.entry, where, pt, None, None, None, False, f"{type(exc).__name__}: {exc}",
                                fact=c.limit == "fact"))
    return rows

