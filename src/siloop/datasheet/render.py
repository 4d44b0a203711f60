"""Datasheet markdown from a datasheet record (json), and the index of all cells.

Rendering is a pure function of the record, so a committed datasheet can be checked against
the json it came from (tests/test_datasheet.py). Units: ps, fF, fJ, nW, um, fC; ratios are
ours / kit (the kit cell measured by the same engine), in the last column.
"""

from __future__ import annotations

KIND = {"combinational": "comb.", "rising_edge": "clock -> Q", "three_state_enable": "enable",
        "three_state_disable": "disable"}


def corners(rec: dict) -> list[str]:
    return [c for c in ("typ", "slow", "fast") if c in rec["corners"]]


def f(v, scale: float = 1.0, nd: int = 1) -> str:
    return "-" if v is None else f"{v * scale:.{nd}f}"


def ratio(a, b) -> str:
    return "-" if a is None or not b else f"{a / b:.2f}"


def _pins(rec: dict) -> list[str]:
    L = ["| pin | direction | function |", "|---|---|---|"]
    for p in rec["inputs"]:
        role = "enable (active high; the kit's TE_B is active low)" if p == rec.get("enable") else ""
        L.append(f"| {p} | input | {role} |")
    for o in rec["outputs"]:
        fn = rec["function"].get(o, "")
        if rec["kind"] == "seq":
            fn = f"Q takes {fn} at the rising edge of CLK"
        elif rec["kind"] == "tristate":
            fn = f"{fn} when {rec['enable']}=1, else high impedance"
        L.append(f"| {o} | output | `{fn}` |")
    return L


def _timing(rec: dict, corner: str) -> list[str]:
    blk = rec["corners"][corner]
    L = [f"| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |", "|---|---|---|---|---|---|"]
    for a in blk["arcs"]:
        name = f"{a['pin']} -> {a['out']} ({KIND.get(a['type'], a['type'])})"
        for k, label in (("cell_rise", "delay, output rising (ps)"), ("cell_fall", "delay, output falling (ps)"),
                         ("rise_transition", "transition, rising (ps)"), ("fall_transition", "transition, falling (ps)")):
            if k not in a["ours"]:
                continue
            o, kv = a["ours"].get(k), a["kit"].get(k)
            lib = a["kit_liberty"].get(k) if k.startswith("cell_") else None
            L.append(f"| {name} | {label} | {f(o, 1e12)} | {f(kv, 1e12)} | {f(lib, 1e12)} | {ratio(o, kv)} |")
    return L


def _energy(rec: dict, corner: str) -> list[str]:
    blk = rec["corners"][corner]
    L = ["| quantity | ours | kit (same engine) | ours / kit |", "|---|---|---|---|"]
    for a in blk["arcs"]:
        for k, label in (("rise_power", "rising"), ("fall_power", "falling")):
            if k in a["ours"]:
                o, kv = a["ours"][k], a["kit"].get(k)
                L.append(f"| internal energy {a['pin']} -> {a['out']} {label} (fJ) | {f(o, 1e15, 2)} | "
                         f"{f(kv, 1e15, 2)} | {ratio(o, kv)} |")
    lk = blk["leakage"]
    L.append(f"| leakage, mean over input states (nW) | {f(lk['ours'], 1e9, 3)} | {f(lk['kit'], 1e9, 3)} | "
             f"{ratio(lk['ours'], lk['kit'])} |")
    for p in rec["inputs"]:
        c = blk["pin_caps"][p]
        L.append(f"| input capacitance {p} (fF) | {f(c['ours'], 1e15, 2)} | {f(c['kit'], 1e15, 2)} | "
                 f"{ratio(c['ours'], c['kit'])} |")
    return L


def _qcrit(rec: dict) -> list[str]:
    q = rec["qcrit"]
    if "pending_cases" in q:
        cs = ", ".join(f"{c}: {n}" for c, n in q["pending_cases"].items())
        return [f"**Pending.** The strike campaigns at {q['corner']} ({cs} (node, state, drain) cases, every "
                "input state) were over this build's budget; run `siloop datasheet " + rec["cell"] + "` "
                "(no budget) to measure them."]
    L = [f"Strike campaign (`siloop strike`) at {q['corner']}: the worst (smallest) critical charge of each "
         "drain node over its states, the drains that collect there and the tau sweep; `none` = no upset "
         "up to the campaign's ceiling.", "",
         "| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |", "|---|---|---|---|---|"]
    for n in q["ours"]:
        L.append(f"| {n['node']} | {n['state']} | {n['drain']} | "
                 f"{'none' if n['qcrit_fC'] is None else f(n['qcrit_fC'], 1, 2)} | {n['tau_ps'] or '-'} |")
    L += ["", "| minimum Qcrit (fC) | ours | kit | ours / kit |", "|---|---|---|---|",
          f"| over all nodes | {f(q['ours_min_fC'], 1, 2)} | {f(q['kit_min_fC'], 1, 2)} | "
          f"{ratio(q['ours_min_fC'], q['kit_min_fC'])} |"]
    return L


def datasheet(rec: dict) -> str:
    c, k = rec["cell"], rec["kit"]
    L = [f"# {c}", "", f"{rec['description']}. Set beside the kit's `{k}`.", "", "## Function and pins", ""]
    L += _pins(rec)
    if rec["image"]:
        L += ["", f"![{c} layout]({rec['image']})"]
    L += ["", "## Size", "", "| quantity | ours | kit | ours / kit |", "|---|---|---|---|",
          f"| width (um) | {rec['width_um']:.2f} | - | - |",
          f"| height (um) | {rec['height_um']:.2f} | - | - |",
          f"| area (um2) | {rec['area_um2']:.2f} | {rec['kit_area_um2']:.2f} | {ratio(rec['area_um2'], rec['kit_area_um2'])} |"]
    if rec["corners"]:
        pt = rec["point"]
        L += ["", f"## Timing at input slew {pt['slew_ps']:g} ps, external load {pt['load_fF']:g} fF", "",
              "Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and "
              "thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated "
              "bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit "
              "tabulates it). Where an arc has several side-input conditions the worst is shown."]
        for corner in corners(rec):
            L += ["", f"### {corner}", ""] + _timing(rec, corner)
        L += ["", "## Energy, leakage and input capacitance"]
        for corner in corners(rec):
            L += ["", f"### {corner}", ""] + _energy(rec, corner)
    if rec["qcrit"]:
        L += ["", "## Critical charge", ""] + _qcrit(rec)
    return "\n".join(L) + "\n"


def index(recs: list[dict]) -> str:
    L = ["# Datasheets", "",
         "Every cell beside the nearest kit cell; ratios ours / kit, the kit cell measured by the same "
         "engine from its extracted layout. Delay: the worst data delay (combinational or clock -> Q, "
         "output rising or falling) at typ, the stated slew and load. Qcrit: the smallest over all nodes "
         "at typ. Written by `siloop datasheet all` from build/datasheet/*.json (copied to "
         "docs/datasheets/data/).", "",
         "| cell | kit cell | area ratio | min Qcrit ratio | delay ratio |", "|---|---|---|---|---|"]
    for r in recs:
        s = r["summary"]
        q = "pending" if r["qcrit"] and "pending_cases" in r["qcrit"] else f(s["qcrit_ratio"], 1, 2)
        L.append(f"| [{r['cell']}]({r['cell']}.md) | {r['kit']} | {f(s['area_ratio'], 1, 2)} | "
                 f"{q} | {f(s['delay_ratio'], 1, 2)} |")
    return "\n".join(L) + "\n"
