"""docs/reports/libcheck.md: the committed Liberty beside the independent bench, and the bench's
own calibration on kit cells beside the kit Liberty.

Per corner one row per cell: its kind, the arcs simulated, how many entries were judged, the
worst error of each entry type (relative to the bench; a flip-flop's minimum pulse widths apart
from its setup and hold), the facts (function, three_state, ff, timing_sense, timing_type, a
flip-flop clock pin's 0 where Q's arc carries the energy; the file's kind, pins and arcs beside
the spec's) that agree, and the verdict; then every failing entry in full.
"""

from __future__ import annotations

from collections import defaultdict

from .judge import LIMITS, Row

PULSE = "min_pulse_width"
# (column, entries, a row's where must (not) name the pulse width: True / False / None: either)
TYPES = (("delay", ("cell_rise", "cell_fall"), None), ("transition", ("rise_transition", "fall_transition"), None),
         ("pin cap", ("rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range"), None),
         ("power", ("rise_power", "fall_power"), None), ("leakage", ("leakage_power", "cell_leakage_power"), None),
         ("setup/hold", ("rise_constraint", "fall_constraint"), False),
         ("pulse width", ("rise_constraint", "fall_constraint"), True))
FACTS = ("function", "three_state", "ff", "timing_sense", "timing_type")


def of_type(r: Row, entries: tuple, pulse: bool | None) -> bool:
    return r.entry in entries and (pulse is None or (PULSE in r.where) == pulse)


def is_fact(r: Row) -> bool:
    return r.fact or r.entry in FACTS


def _pct(x: float | None) -> str:
    if x is None:
        return "-"
    return "inf" if x == float("inf") else f"{100 * x:.1f} %"


def _num(x) -> str:
    return f"{x:.4g}" if isinstance(x, float) else str(x)


def cell_table(measured, rows: list[Row]) -> list[str]:
    by = defaultdict(list)
    for r in rows:
        by[r.cell].append(r)
    out = ["| cell | kind | arcs simulated | entries | " + " | ".join(t for t, *_ in TYPES) + " | facts | verdict |",
           "|" + "---|" * (len(TYPES) + 6)]
    for cp in measured.plans:
        rs = by[cp.cell]
        arcs = sorted({r.where for r in rs if r.where.count("<-") and not r.where.startswith("internal_power")})
        worst = []
        for _, entries, pulse in TYPES:
            # a value judged by its absolute allowance (a leakage under 1 pA) has no finite error
            errs = [r.error for r in rs if of_type(r, entries, pulse) and r.error is not None
                    and not (r.ok and r.error == float("inf"))]
            worst.append(_pct(max(errs)) if errs else "-")
        facts = [r for r in rs if is_fact(r)]
        good = sum(r.ok for r in facts)
        bad = sum(not r.ok for r in rs)
        out.append(f"| {cp.cell} | {cp.kind} | {'; '.join(arcs) or '-'} | {len(rs)} | " + " | ".join(worst)
                   + f" | {good} of {len(facts)} | {'pass' if not bad else f'{bad} failing'} |")
    return out


def failing(rows: list[Row]) -> list[str]:
    bad = [r for r in rows if not r.ok]
    if not bad:
        return ["No entry fails."]
    out = ["| cell | entry | where | point | Liberty | bench | error | why |", "|---|---|---|---|---|---|---|---|"]
    for r in bad:
        out.append(f"| {r.cell} | {r.entry} | {r.where} | {r.point or '-'} | {_num(r.liberty)} | {_num(r.measured)} | "
                   f"{_pct(r.error)} | {r.why or 'outside the limit'} |")
    return out


def markdown(ours: dict, kit: dict | None = None) -> str:
    """``ours``: {corner: (Measured, rows)} of our Liberty; ``kit``: the same for the kit cells."""
    unit = {"constraint": (1e12, "ps"), "power": (1e15, "fJ")}
    lim = ", ".join(f"{k} {100 * v[0]:.0f} %" + (f" or {v[1] * unit[k][0]:.3g} {unit[k][1]}" if v[1] else "")
                    for k, v in LIMITS.items())
    lines = ["# The Liberty beside an independent bench", "",
             "Written by `siloop libcheck` (tests/test_libcheck.py writes it to build/reports/ and compares).",
             "The bench (`src/siloop/verify/libcheck/`) shares no code with the characteriser: its own",
             "Liberty reader, decks, stimulus (linear ramps of slew / 0.6), Gear integration and",
             "measurement in Python, on each cell's Magic C-only extraction (every capacitor once; the",
             "characteriser's R+C netlist is not shared). It plans from the cell specs, not from the file:",
             "per cell it simulates every arc of the spec at the two ends of its table (each `when` of a",
             "multiplexer's select, per state; a tristate cell's data, enable and disable arcs; a",
             "flip-flop's clock arc, setup and hold, its clock pin's energy per (D, Q) state and its data",
             "pin's per clock level, its minimum high and low clock pulse), every input pin's capacitance",
             "over every arc from it, and every input state (DC, or stored states held 2 us) for function,",
             "three_state and leakage; and it holds the file's kind, signal pins and arcs to the spec's (an",
             "arc the file lacks is a failed row). The fast corner is not benched (see README).", "",
             f"Limits, relative to the bench: {lim} (a leakage also within 1 pA x VDD: below ngspice's",
             "absolute current tolerance a leakage is not told from zero; an energy within 0.25 fJ: a",
             "flip-flop's data edge with the clock high is a fraction of a fJ, of either sign).", ""]
    for corner, (m, rows) in ours.items():
        bad = {r.cell for r in rows if not r.ok}
        lines += [f"## {corner}", "",
                  f"{len(m.plans) - len(bad)} of {len(m.plans)} cells pass; {len(rows)} entries judged, "
                  f"{sum(not r.ok for r in rows)} failing.", ""]
        lines += cell_table(m, rows) + [""]
        lines += ["Failing entries:", ""] + failing(rows) + [""]
    if kit:
        lines += ["## Calibration: the same bench on kit cells, against the kit Liberty", "",
                  "Reported beside, not asserted as ours: the kit's tables come from another characteriser",
                  "(its own extraction, stimulus and definitions; its internal power is not ours).", ""]
        for corner, (m, rows) in kit.items():
            lines += [f"### {corner}", ""] + cell_table(m, rows) + [""]
            lines += ["Entries outside our limits:", ""] + failing(rows) + [""]
    return "\n".join(lines) + "\n"
