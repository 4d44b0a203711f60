"""Characterise kit cells with our engine and compare with the kit's own Liberty.

The kit cell goes through exactly the path ours do (Magic RC extraction, same benches); only
the grid comes from the kit Liberty so that every table entry is compared at the kit's own
index point. The kit tabulates a tristate output's loads as external load + the output pin's
own (rise/fall) capacitance; we simulate the external part (index - that pin capacitance).
Errors are (ours - kit) / kit per table entry; setup/hold, whose values cross zero, are
compared in absolute picoseconds. Writes docs/reports/lib_vs_kit.md.
"""

from __future__ import annotations

import statistics
from pathlib import Path

import numpy as np

from siloop.charlib.boolexpr import evaluate, support
from siloop.charlib.characterise import Task, characterise
from siloop.charlib.corners import CORNERS
from siloop.charlib.kit_cells import _s, kit_cell_group, kit_model
from siloop.charlib.nldm import Grid
from siloop.charlib.thresholds import from_kit

NS, PF, PJ = 1e-9, 1e-12, 1e-12
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_mux2_1", "sg13g2_dfrbpq_1", "sg13g2_ebufn_2")
REPORT = Path(__file__).resolve().parents[3] / "docs" / "reports" / "lib_vs_kit.md"   # committed
FRESH = Path(__file__).resolve().parents[3] / "build" / "reports" / "lib_vs_kit.md"   # what a run gives


def _arr(group, name):
    return np.array(group.get_array(name), dtype=float)


def _timings(cell):
    for pin in cell.get_groups("pin"):
        for t in pin.get_groups("timing"):
            yield _s(pin.args[0]), t


def kit_grid(name: str) -> tuple[Grid, tuple[float, ...]]:
    cell = kit_cell_group(name)
    slews = loads = None
    cgrid: tuple[float, ...] = ()
    for pname, t in _timings(cell):
        ttype = _s(t["timing_type"])
        if slews is None and t.get_groups("cell_rise"):
            g = t.get_groups("cell_rise")[0]
            slews = tuple(float(x) * NS for x in g.get_array("index_1")[0])
            idx2 = [float(x) for x in g.get_array("index_2")[0]]
            pin = cell.get_group("pin", pname)
            off = float(pin["rise_capacitance"] or 0.0)
            loads = tuple((x - off) * PF for x in idx2)
        if ttype.startswith("setup") and not cgrid:
            g = t.get_groups("rise_constraint")[0]
            cgrid = tuple(float(x) * NS for x in g.get_array("index_1")[0])
    return Grid(slews, loads), cgrid


def _when_ok(kit_when: str, side: dict[str, int]) -> bool:
    if not kit_when:
        return True
    if not support(kit_when) <= set(side):
        return False
    return evaluate(kit_when, side) == 1


def _match(cell, arc: dict, side: dict[str, int]):
    """The kit timing/internal_power group of our arc."""
    best = None
    for pname, t in _timings(cell):
        if pname != arc["out"] or _s(t["related_pin"]) != arc["pin"]:
            continue
        if (_s(t["timing_type"]) or "combinational") != arc["type"]:
            continue
        when = _s(t["when"])
        if arc["when"] and not when:
            continue
        if _when_ok(when, side):
            best = t
            if when or not arc["when"]:
                break
    return best


def _power_group(cell, arc: dict, side: dict[str, int]):
    pin = cell.get_group("pin", arc["out"])
    for g in pin.get_groups("internal_power"):
        if _s(g["related_pin"]) != arc["pin"]:
            continue
        when = _s(g["when"])
        if arc["when"] and not when:
            continue
        if _when_ok(when, side):
            return g
    return None


def _rel(ours, kit) -> list[float]:
    o, k = np.asarray(ours, float), np.asarray(kit, float)
    if o.shape != k.shape:
        return []
    return list(((o - k) / np.abs(k)).ravel())


def compare(rec: dict, model) -> dict[str, list[float]]:
    """{quantity: [relative errors]} (setup/hold: absolute errors in s)."""
    cell = kit_cell_group(rec["cell"])
    errs: dict[str, list[float]] = {"delay": [], "transition": [], "pin_cap": [], "internal_power": [],
                                    "setup_hold": []}
    from siloop.charlib.arcs import all_arcs
    sides = {(a.pin, a.out, a.ttype, a.when): a.side_dict for a in all_arcs(model)}
    for arc in rec["arcs"]:
        side = sides.get((arc["pin"], arc["out"], arc["type"], arc["when"]), {})
        t = _match(cell, arc, side if arc["type"] == "combinational" else {})
        if t is not None:
            for k, q in (("cell_rise", "delay"), ("cell_fall", "delay"),
                         ("rise_transition", "transition"), ("fall_transition", "transition")):
                # a disable arc's "transition" is a convention (the kit repeats its delay there;
                # we give the output current's release time): not compared
                released = q == "transition" and arc["type"] == "three_state_disable"
                if k in arc["tables"] and t.get_groups(k) and not released:
                    kit = _arr(t.get_groups(k)[0], "values") * NS
                    errs[q] += _rel(arc["tables"][k], kit)
        g = _power_group(cell, arc, side if arc["type"] == "combinational" else {})
        if g is not None:
            for k in ("rise_power", "fall_power"):
                if k in arc["tables"] and g.get_groups(k):
                    kit = _arr(g.get_groups(k)[0], "values") * PJ
                    if kit.shape == np.asarray(arc["tables"][k]).shape:
                        errs["internal_power"] += _rel(arc["tables"][k], kit)
    for p, caps in rec["pin_caps"].items():
        pin = cell.get_group("pin", p)
        for d in ("rise", "fall"):
            kv = pin[f"{d}_capacitance"]
            if kv is not None:
                errs["pin_cap"].append((caps[d][0] - float(kv) * PF) / (float(kv) * PF))
    ff = rec.get("ff")
    if ff and rec["constraints"]:
        d_pin = cell.get_group("pin", ff["next_state"])
        for t in d_pin.get_groups("timing"):
            kind = _s(t["timing_type"]).split("_")[0]
            if kind in rec["constraints"]:
                for d in ("rise", "fall"):
                    kit = _arr(t.get_groups(f"{d}_constraint")[0], "values") * NS
                    ours = np.asarray(rec["constraints"][kind][d])
                    errs["setup_hold"] += list((ours - kit).ravel())
    return errs


def run_kit(cells=KIT_CELLS, jobs: int | None = None, quiet: bool = True) -> dict[str, dict]:
    """{cell: {'record': rec, 'errors': {...}}} at typ against the kit's typ Liberty."""
    thr = from_kit(CORNERS["typ"].kit_lib)
    tasks, models = [], {}
    for name in cells:
        m = kit_model(name)
        models[name] = m
        g, cg = kit_grid(name)
        tasks.append(Task(m, CORNERS["typ"], thr, g, cg))
    recs = characterise(tasks, jobs=jobs, quiet=quiet)
    return {n: {"record": recs[(n, "typ")], "errors": compare(recs[(n, "typ")], models[n])} for n in cells}


def summary(errs: list[float]) -> tuple[float, float] | None:
    if not errs:
        return None
    a = [abs(e) for e in errs]
    return statistics.median(a), max(a)


def report(results: dict[str, dict]) -> str:
    qs = ("delay", "transition", "pin_cap", "internal_power", "setup_hold")
    L = ["# siloop lib vs the kit's own Liberty (typ, 1.20 V, 25 C)", "",
         "Kit cells extracted from `sg13g2_stdcell.gds` by Magic (R and C) and characterised by "
         "`siloop lib`'s engine (the code path our cells take), compared entry by entry with "
         "`sg13g2_stdcell_typ_1p20V_25C.lib` at the kit's own index points. Generated by "
         "`tests/test_lib_kit.py`; relative error |ours - kit| / |kit|, setup/hold in ps.", "",
         "| cell | " + " | ".join(f"{q} median / worst" for q in qs) + " | ngspice runs |",
         "|---|" + "---|" * (len(qs) + 1)]
    allerr: dict[str, list[float]] = {q: [] for q in qs}
    for name, r in results.items():
        row = [name]
        for q in qs:
            e = r["errors"][q]
            allerr[q] += e
            s = summary(e)
            row.append("-" if s is None else (f"{s[0] * 1e12:.1f} / {s[1] * 1e12:.1f} ps" if q == "setup_hold"
                                              else f"{s[0] * 100:.1f} % / {s[1] * 100:.1f} %"))
        row += [str(r["record"].get("simulations", ""))]
        L.append("| " + " | ".join(row) + " |")
    row = ["**all**"]
    for q in qs:
        s = summary(allerr[q])
        row.append("-" if s is None else (f"{s[0] * 1e12:.1f} / {s[1] * 1e12:.1f} ps" if q == "setup_hold"
                                          else f"{s[0] * 100:.1f} % / {s[1] * 100:.1f} %"))
    L.append("| " + " | ".join(row) + " | |")
    L += ["", "Aims (issue 7): delay and transition median within 5 %, pin capacitance within 5 %.",
          "Methods: input ramps linear (Liberty slew / (0.8 - 0.2)); delay 50 %-50 %; transition at "
          "the kit file's slew thresholds; internal energy = VDD (Q_VDD + Q_VSS) / 2 - C_load VDD^2 / 2 "
          "less leakage; pin capacitance = input charge during the input ramp / VDD, averaged over the "
          "grid; setup/hold = smallest margin with clock->Q at most 10 % above its ample-margin value; "
          "tristate disable = enable pin 50 % to output current below 10 % (output held at VDD/2).",
          "", NOTES]
    return "\n".join(L) + "\n"


NOTES = """## Where we differ from the kit, and why we did not tune it away

- **Pin capacitance** is within 5 % on inv_1, nor2_1 and the flip-flop's D, but not on mux2_1
  (A1 +33 %), ebufn_2 (A +9 %, TE_B -18..+11 %) and dfrbpq_1 (RESET_B +42 %, CLK fall +19 %).
  `bench/lib_pincap_netlists.py` measures the same pins from three netlists with the same bench:
  the Magic RC extraction, the kit's schematic netlist with the PSP model's estimated layout
  parasitics (pre_layout=1) and without them (pre_layout=0). The kit Liberty matches none of
  them consistently (e.g. mux2_1 A1: extraction 3.90 fF, schematic 3.25 / 2.35 fF, kit 2.93 fF;
  dfrbpq_1 RESET_B: 7.25, 4.26 / 3.05, kit 5.10 fF): the extraction sees the long A1 and RESET_B
  wires that the kit's numbers do not. The aim is not met for these cells: docs/unmet.md lists them.
- **Clock->Q** of dfrbpq_1 is ~20 ps below the kit's at every point (an offset, not a slope):
  the kit's delay median for that cell is 7.4 %.
- **Setup** is larger than the kit's, by up to ~170 ps at the slowest data slew: our criterion
  (clock->Q no more than 10 % above its ample-margin value, data 50 % to clock 50 %) is stricter
  than whatever the kit used; hold agrees within ~50 ps except at slow slews.
- **Internal power** follows one convention for every arc (rails averaged, load's C V^2/2 removed,
  leakage removed); the kit's tristate and slow-slew entries differ most (small numbers).
"""
