"""Characterise kit cells with our engine and compare with the kit's own Liberty.

The kit cell goes through exactly the path ours do (Magic RC extraction, same benches); only
the grid comes from the kit Liberty so that every table entry is compared at the kit's own
index point. The kit tabulates a tristate output's loads as external load + the output pin's
own (rise/fall) capacitance; we simulate the external part (index - that pin capacitance).
Errors are (ours - kit) / kit per table entry; setup/hold, whose values cross zero, are
compared in absolute picoseconds. A flip-flop's input-pin energies with Q held (clock_power:
the clock's and the data pin's internal_power per state) are compared with the kit's group
whose ``when`` holds in the same state (D, Q and the asynchronous pins inactive; the clock's
level for the data pin); min_pulse_width high and low in absolute picoseconds. The report is
rendered from the record `kit_record` stores (docs/reports/lib_vs_kit.md and .json).
"""

from __future__ import annotations

import statistics

import numpy as np

from siloop.charlib.boolexpr import evaluate, support
from siloop.charlib.characterise import Task, characterise
from siloop.charlib.corners import CORNERS
from siloop.charlib.kit_cells import _s, kit_cell_group, kit_model
from siloop.charlib.nldm import Grid
from siloop.charlib.thresholds import from_kit

NS, PF, PJ = 1e-9, 1e-12, 1e-12
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_mux2_1", "sg13g2_dfrbpq_1", "sg13g2_ebufn_2")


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
                                    "clock_power": [], "setup_hold": [], "min_pulse_width": []}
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
    if ff:
        errs["clock_power"] += _passive_errors(cell, rec)
        errs["min_pulse_width"] += _mpw_errors(cell, rec)
    return errs


def _state(when: str) -> dict[str, int]:
    """The pin values a conjunction of our own ``when`` (``D&!Q&RESET_B``) names."""
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in when.split("&")}


def _passive_errors(cell, rec: dict) -> list[float]:
    """Relative errors of our input-pin energies with Q held against the kit group whose ``when``
    holds in the same state (skipped where the kit writes a scalar or has no such group)."""
    out: list[float] = []
    for pin, groups in rec.get("passive_power", {}).items():
        kit_pin = cell.get_group("pin", pin)
        kit_groups = [g for g in kit_pin.get_groups("internal_power") if not _s(g["related_pin"])]
        for when, ent in groups.items():
            st = _state(when)
            match = [g for g in kit_groups if _s(g["when"]) and support(_s(g["when"])) <= set(st)
                     and evaluate(_s(g["when"]), st) == 1]
            if len(match) != 1:
                continue
            for k in ("rise_power", "fall_power"):
                kt = match[0].get_groups(k)
                if ent[k] is None or not kt or kt[0].get_array("index_1") is None:
                    continue
                kit = _arr(kt[0], "values").ravel() * PJ
                out += _rel(ent[k], kit)
    return out


def _mpw_errors(cell, rec: dict) -> list[float]:
    """Our min_pulse_width (high: the active pulse of a rising-edge flip-flop) less the kit's (s)."""
    ff = rec["ff"]
    clk = ff["clocked_on"].lstrip("!")
    high, low = ("active", "inactive") if not ff["clocked_on"].startswith("!") else ("inactive", "active")
    mpw = rec.get("min_pulse_width") or {}
    out: list[float] = []
    for t in cell.get_group("pin", clk).get_groups("timing"):
        if _s(t["timing_type"]) != "min_pulse_width" or not mpw:
            continue
        for k, level in (("rise_constraint", high), ("fall_constraint", low)):
            kit = _arr(t.get_groups(k)[0], "values").ravel() * NS
            ours = np.asarray(mpw[level])
            if kit.shape == ours.shape:
                out += list(ours - kit)
    return out


def tasks(cells=KIT_CELLS) -> list[Task]:
    """The characterisation task of each kit cell at typ, on the kit Liberty's own grid."""
    thr = from_kit(CORNERS["typ"].kit_lib)
    out = []
    for name in cells:
        g, cg = kit_grid(name)
        out.append(Task(kit_model(name), CORNERS["typ"], thr, g, cg))
    return out


def run_kit(cells=KIT_CELLS, jobs: int | None = None, quiet: bool = True) -> dict[str, dict]:
    """{cell: {'record': rec, 'errors': {...}}} at typ against the kit's typ Liberty."""
    ts = tasks(cells)
    recs = characterise(ts, jobs=jobs, quiet=quiet)
    return {t.model.name: {"record": recs[(t.model.name, "typ")], "errors": compare(recs[(t.model.name, "typ")], t.model)}
            for t in ts}


def summary(errs: list[float]) -> tuple[float, float] | None:
    if not errs:
        return None
    a = [abs(e) for e in errs]
    return statistics.median(a), max(a)


def report(results: dict[str, dict]) -> str:
    qs = ("delay", "transition", "pin_cap", "internal_power", "clock_power", "setup_hold", "min_pulse_width")
    ps = ("setup_hold", "min_pulse_width")                   # absolute, in ps
    L = ["# siloop lib vs the kit's own Liberty (typ, 1.20 V, 25 C)", "",
         "Kit cells extracted from `sg13g2_stdcell.gds` by Magic (R and C, every capacitor once) and characterised by "
         "`siloop lib`'s engine (the code path our cells take), compared entry by entry with "
         "`sg13g2_stdcell_typ_1p20V_25C.lib` at the kit's own index points. Made by "
         "`siloop kitcompare` (with docs/reports/lib_vs_kit.json, the record the tests judge); relative error |ours - kit| / |kit|, setup/hold and min_pulse_width "
         "|ours - kit| in ps.", "",
         "| cell | " + " | ".join(f"{q} median / worst" for q in qs) + " | ngspice runs |",
         "|---|" + "---|" * (len(qs) + 1)]
    allerr: dict[str, list[float]] = {q: [] for q in qs}
    for name, r in results.items():
        row = [name]
        for q in qs:
            e = r["errors"][q]
            allerr[q] += e
            s = summary(e)
            row.append("-" if s is None else (f"{s[0] * 1e12:.1f} / {s[1] * 1e12:.1f} ps" if q in ps
                                              else f"{s[0] * 100:.1f} % / {s[1] * 100:.1f} %"))
        row += [str(r["record"].get("simulations", ""))]
        L.append("| " + " | ".join(row) + " |")
    row = ["**all**"]
    for q in qs:
        s = summary(allerr[q])
        row.append("-" if s is None else (f"{s[0] * 1e12:.1f} / {s[1] * 1e12:.1f} ps" if q in ps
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


NOTES = """## The extraction: every capacitor once (issue 20)

Magic 8.3.629's R+C output (`extresist`, `ext2spice extresist on`) counts a port net's coupling
capacitors twice: it moves each to ground on both nets and still writes it as a coupling where
the net keeps its name; an internal net's couplings become ground. On sl_inv_1, net A is 1.092 fF
in all in that netlist against 0.669 fF in Magic's C-only netlist of the same `.ext`; on sl_dff_1
the ports gain 9-27 % and the internal nets lose up to 21 % (`tests/test_rcmerge.py`). The
characteriser now takes Magic's resistors and its C-only capacitors, each once
(`src/siloop/verify/rcmerge.py`): every net's total is the C-only extraction's. Pin capacitance
from the engine on the kit cells (`bench/lib_pincap_netlists.py`, 2026-12-18), ratio to the kit
Liberty:

| netlist | sg13g2_inv_1 A | sg13g2_nand2_1 A, B |
|---|---|---|
| R+C, every capacitor once (used) | 0.91-0.94 | 0.91-0.98 |
| R+C as Magic writes it (before) | 0.98-1.00 | 1.00-1.10 |
| Magic C-only | 0.92-0.94 | 0.91-0.98 |
| kit schematic, pre_layout=1 (the model's estimated parasitics) | 1.11-1.12 | 1.04-1.11 |
| kit schematic, pre_layout=0 | 0.78-0.80 | 0.73-0.79 |

The double count brought inv_1 and nor2_1 within 5 % of the kit by an error; counted once they
read 7-12 % under it. The kit Liberty lies between the extraction and the schematic with the
model's own estimated parasitics; the extraction with those on as well (pre_layout=1) reads
17-26 % over it. We keep the netlist that counts each capacitor once and do not tune it toward
the kit; the misses stand in docs/unmet.md.

## Where we differ from the kit, and why we did not tune it away

- **Pin capacitance** misses the 5 % aim on every cell here (the table above for inv_1; mux2_1,
  dfrbpq_1 and ebufn_2 most, up to 32 %, 23 % and 21 %): on mux2_1 and dfrbpq_1 the extraction
  sees the long A1 and RESET_B wires that the kit's numbers do not. docs/unmet.md lists them.
- **Clock->Q** of dfrbpq_1 lies below the kit's at every point (an offset, not a slope).
- **Setup** is larger than the kit's, most at the slowest data slew: our criterion (clock->Q no
  more than 10 % above its ample-margin value, data 50 % to clock 50 %, to 2 ps) is stricter than
  whatever the kit used.
- **Clock power** (dfrbpq_1's clock and data pin energies with Q held, per state): the rising
  clock edges and the falling edge with D = Q = 0 lie within 4 % of the kit's (10.8-11.2 fJ at the
  fastest slew). The kit's falling edge with D = Q = 1 (21.1 fJ) equals its D = 1, Q = 0 one (20.7
  fJ), an edge on which the master flips, which with D = Q it cannot; ours is 11.6 fJ, the D = Q = 0
  edge's twin, and the independent bench (docs/reports/libcheck.md) measures the same on our own
  flip-flops. The data pin's energies are 25-30 % above the kit's with the clock low, and 2.5 to 3 times
  its 1.1-1.5 fJ with the clock high (2.7-4.4 fJ: D's input stage alone).
- **min_pulse_width**: at the fastest clock slew 81 / 165 ps (high / low) against the kit's 93 /
  131 ps; at the slower slews the kit gives 0.99 x the clock's ramp time (a pulse that reaches the
  rail), ours the criterion's width (a pulse of the same edge rate that turns back before the rail
  still captures): 284-574 ps against 852-4138 ps.
- **Internal power** follows one convention for every arc (rails averaged, load's C V^2/2 removed,
  leakage removed); the kit's tristate and slow-slew entries differ most (small numbers).
"""
