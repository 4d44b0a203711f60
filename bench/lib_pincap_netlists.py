"""Diagnostic: input pin capacitance of kit cells (and ours) from five netlists, beside the kit Liberty.

Our engine measures each cell from (1) its Magic R+C extraction as `siloop lib` uses it (Magic's
resistors, every capacitor once: verify/rcmerge.py), (2) the R+C netlist as Magic 8.3.629
writes it (a port's couplings counted twice), (3) Magic's C-only netlist of the same .ext, and,
for a kit cell, (4) the kit's schematic netlist (libs.ref/sg13g2_stdcell/spice) with the PSP
model's estimated layout parasitics (pre_layout=1, the model default) and (5) the same without
them (pre_layout=0). Prints rise/fall capacitance in fF per pin, the kit Liberty's (for a kit
cell), and each netlist's worst ratio to the kit Liberty.
"""

import argparse
import dataclasses
import re
import statistics

from siloop.build import BUILD
from siloop.cells import catalogue
from siloop.charlib.netlist import EXTRACT_DIR
from siloop.charlib.ours import from_spec, grid_for
from siloop.kit import kit_file
from siloop.charlib.arcs import all_arcs
from siloop.charlib.corners import CORNERS
from siloop.charlib.kit_cells import kit_cell_group, kit_model
from siloop.charlib.kit_compare import kit_grid
from siloop.charlib.nldm import characterise_arc
from siloop.charlib.seqchar import clock_tables
from siloop.charlib.thresholds import from_kit
from siloop.verify.simnet import prepare_netlist

ap = argparse.ArgumentParser()
ap.add_argument("cells", nargs="*", default=["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_mux2_1", "sg13g2_dfrbpq_1",
                                             "sl_inv_1"])
args = ap.parse_args()
thr, typ = from_kit(), CORNERS["typ"]
src = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
work = BUILD / "lib" / "pincap"
work.mkdir(parents=True, exist_ok=True)


def caps(model, tag):
    g = grid_for(model.name) if model.name in catalogue() else kit_grid(model.name)[0]
    w = work / f"{model.name}_{tag}"
    arcs = all_arcs(model)
    if model.ff:
        _, ch = clock_tables(model, typ, thr, [a for a in arcs if a.ttype != "combinational"], g, w)
    else:
        ch = {}
        for a in arcs:
            ch.setdefault(a.pin, characterise_arc(model, typ, thr, a, g, w)["pin_charge"])
    return {p: tuple(statistics.mean(v[d]) / typ.vdd * 1e15 for d in ("rise", "fall")) for p, v in ch.items()}


for name in args.cells:
    ours = name in catalogue()
    km = from_spec(catalogue()[name]) if ours else kit_model(name)
    rows = {"R+C, capacitors once": caps(km, "rc")}
    for label, f in (("R+C as Magic writes it", f"{name}_rc_magic.spice"), ("C-only", f"{name}_rc_c.spice")):
        p = work / f"{name}_{f}"
        p.write_text(prepare_netlist((EXTRACT_DIR / name / f).read_text()))
        rows[label] = caps(dataclasses.replace(km, netlist=p), f.split(".")[0])
    if not ours:
        sub = re.search(rf"^\.subckt {name}\b.*?^\.ends", src, re.M | re.S).group(0)
        ports = tuple(sub.splitlines()[0].split()[2:])
        for pl, text in ((1, sub), (0, prepare_netlist(sub))):
            p = work / f"{name}_pre_layout{pl}.spice"
            p.write_text(text + "\n")
            rows[f"schematic pre_layout={pl}"] = caps(dataclasses.replace(km, netlist=p, ports=ports), f"pl{pl}")
        cell = kit_cell_group(name)
        kit = {p: (float(cell.get_group("pin", p)["rise_capacitance"]) * 1e3,
                   float(cell.get_group("pin", p)["fall_capacitance"]) * 1e3) for p in km.inputs}
    print(f"{name}: pin capacitance rise/fall (fF)" + ("" if ours else "; x: worst and least ratio to the kit Liberty"))
    for label, r in rows.items():
        ratio = "" if ours else "  x {:.2f} .. {:.2f}".format(
            max(r[p][k] / kit[p][k] for p in r for k in (0, 1)), min(r[p][k] / kit[p][k] for p in r for k in (0, 1)))
        print(f"  {label:26s} " + "  ".join(f"{p} {v[0]:.2f}/{v[1]:.2f}" for p, v in r.items()) + ratio)
    if not ours:
        print(f"  {'kit Liberty':26s} " + "  ".join(f"{p} {v[0]:.2f}/{v[1]:.2f}" for p, v in kit.items()))
