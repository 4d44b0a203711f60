"""One datasheet record per cell (json): our numbers and the kit cell's, from the build.

Nothing here is typed in: size from the built layout, the kit's area from its Liberty, delay,
transition, energy, leakage and input capacitance from the engine records (point.py), the kit
Liberty delay interpolated at the same point (kitlib.py), critical charge from the strike
campaigns (qcrit.py). Ratios are ours / kit (the kit measured by the same engine).
"""

from __future__ import annotations

import json
import statistics

from ..build import cell_dir
from ..cells import get
from ..charlib.kit_cells import kit_cell_group
from ..template import HEIGHT
from . import kitlib, point
from .pairs import characterised, kit_pin

DATA_TYPES = ("combinational", "rising_edge")       # the arcs the delay summary takes
EDGES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _arc_values(rec: dict) -> dict[tuple[str, str, str], dict[str, float]]:
    """{(pin, out, type): {table: value}}, the worst over the arc's ``when`` groups."""
    out: dict[tuple[str, str, str], dict[str, float]] = {}
    for a in rec["arcs"]:
        d = out.setdefault((a["pin"], a["out"], a["type"]), {})
        for k in EDGES:
            if k in a["tables"]:
                v = float(a["tables"][k][0][0])
                d[k] = max(d.get(k, v), v)
    return out


def _ratio(a, b):
    return None if a is None or b in (None, 0) else a / b


def _cap(rec: dict, pin: str):
    """Mean of the pin's rise and fall capacitance (F), None if the cell has no such pin."""
    c = rec["pin_caps"].get(pin)
    return None if c is None else (c["rise"][0] + c["fall"][0]) / 2


def _worst_delay(arcs: list[dict], who: str):
    vals = [v for a in arcs if a["type"] in DATA_TYPES
            for k, v in a[who].items() if k in ("cell_rise", "cell_fall")]
    return max(vals) if vals else None


def corner_block(ours: dict, kit: dict, kit_name: str, corner: str) -> dict:
    oa, ka = _arc_values(ours), _arc_values(kit)
    arcs = []
    for (pin, out, ttype), vals in sorted(oa.items()):
        kv = ka.get((kit_pin(pin), out, ttype), {})
        lib = kitlib.arc_delays(kit_name, corner, kit_pin(pin), out, ttype, point.SLEW, point.LOAD) if kv else {}
        arcs.append({"pin": pin, "out": out, "type": ttype, "ours": vals, "kit": kv, "kit_liberty": lib})
    caps = {p: {"ours": _cap(ours, p), "kit": _cap(kit, kit_pin(p))} for p in ours["inputs"]}
    leak = {"ours": statistics.mean(p for _, p in ours["leakage"]),
            "kit": statistics.mean(p for _, p in kit["leakage"])}
    return {"arcs": arcs, "pin_caps": caps, "leakage": leak,
            "worst_delay": {"ours": _worst_delay(arcs, "ours"), "kit": _worst_delay(arcs, "kit")}}


def record(name: str, engine: dict | None, q_ours: list[dict] | None, q_kit: list[dict] | None,
           image: str | None, pending: dict[str, int] | None = None) -> dict:
    """The datasheet record of one cell; `engine` is point.measure's output (None for cells
    without inputs), q_* the per-node critical charges (qcrit.per_node)."""
    from .qcrit import minimum
    spec = get(name)
    width = json.loads((cell_dir(name) / "layout.json").read_text())["width"]
    area = round(width * HEIGHT, 4)
    kit_area = float(kit_cell_group(spec.kit_ref)["area"])
    rec = {"cell": name, "kit": spec.kit_ref, "description": spec.description, "kind": spec.kind,
           "inputs": list(spec.inputs), "outputs": list(spec.outputs), "function": dict(spec.function),
           "enable": spec.enable if spec.kind == "tristate" else None,
           "width_um": width, "height_um": HEIGHT, "area_um2": area, "kit_area_um2": kit_area,
           "image": image, "point": {"slew_ps": point.SLEW * 1e12, "load_fF": point.LOAD * 1e15},
           "corners": {}, "qcrit": None}
    if characterised(spec) and engine is not None:
        for c in point.CORNER_NAMES:
            rec["corners"][c] = corner_block(engine[(name, c)], engine[(spec.kit_ref, c)], spec.kit_ref, c)
        if pending:
            rec["qcrit"] = {"corner": "typ", "pending_cases": pending}
        else:
            rec["qcrit"] = {"corner": "typ", "ours": q_ours, "kit": q_kit,
                            "ours_min_fC": minimum(q_ours), "kit_min_fC": minimum(q_kit)}
    typ = rec["corners"].get("typ")
    rec["summary"] = {
        "area_ratio": _ratio(area, kit_area),
        "qcrit_ratio": _ratio(rec["qcrit"]["ours_min_fC"], rec["qcrit"]["kit_min_fC"])
        if rec["qcrit"] and "pending_cases" not in rec["qcrit"] else None,
        "delay_ratio": _ratio(typ["worst_delay"]["ours"], typ["worst_delay"]["kit"]) if typ else None,
    }
    return rec
