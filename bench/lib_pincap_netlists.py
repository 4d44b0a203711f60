"""Diagnostic: input pin capacitance of kit cells from three netlists, beside the kit Liberty.

Our engine measures each kit cell from (1) its Magic RC extraction (what `siloop lib` uses),
(2) the kit's schematic netlist (libs.ref/sg13g2_stdcell/spice) with the PSP model's estimated
layout parasitics (pre_layout=1, the model default) and (3) the same without them
(pre_layout=0). Prints rise/fall capacitance in fF per pin, and the kit Liberty's.
"""

import argparse
import dataclasses
import re
import statistics

from siloop.build import BUILD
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
ap.add_argument("cells", nargs="*", default=["sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_dfrbpq_1"])
args = ap.parse_args()
thr, typ = from_kit(), CORNERS["typ"]
src = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice").read_text()
work = BUILD / "lib" / "pincap"
work.mkdir(parents=True, exist_ok=True)


def caps(model, tag):
    g, _ = kit_grid(model.name)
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
    km = kit_model(name)
    sub = re.search(rf"^\.subckt {name}\b.*?^\.ends", src, re.M | re.S).group(0)
    ports = tuple(sub.splitlines()[0].split()[2:])
    rows = {"extracted (RC)": caps(km, "rc")}
    for pl, text in ((1, sub), (0, prepare_netlist(sub))):
        p = work / f"{name}_pre_layout{pl}.spice"
        p.write_text(text + "\n")
        rows[f"schematic pre_layout={pl}"] = caps(dataclasses.replace(km, netlist=p, ports=ports), f"pl{pl}")
    cell = kit_cell_group(name)
    rows["kit Liberty"] = {p: (float(cell.get_group("pin", p)["rise_capacitance"]) * 1e3,
                               float(cell.get_group("pin", p)["fall_capacitance"]) * 1e3) for p in km.inputs}
    print(f"{name}: pin capacitance rise/fall (fF)")
    for label, r in rows.items():
        print(f"  {label:26s} " + "  ".join(f"{p} {v[0]:.2f}/{v[1]:.2f}" for p, v in r.items()))
