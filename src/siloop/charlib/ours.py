"""Our catalogue cells as engine input (`from_spec`) and the grids chosen for them.

The netlist is the Magic R+C extraction of the built GDS (every capacitor once); the area is the drawn width times
the template height. A cell of kind "seq" becomes an ff group (clocked on spec.clock, next
state its output's function, the output naming the state IQ); a "tristate" cell's outputs are
disabled when spec.enable is 0.
"""

from __future__ import annotations

import json
import re

from siloop.build import cell_dir, gds_of
from siloop.cells.spec import CellSpec
from siloop.charlib.model import FF, CellModel
from siloop.charlib.netlist import rc_netlist
from siloop.charlib.nldm import Grid
from siloop.template import HEIGHT

# Index values: the kit's own sg13g2_stdcell ranges (7 slews 18.6 ps..2.5 ns; 7 loads
# 1 fF..0.3 pF for drive 1), loads scaled by the cell's drive strength (the _N suffix).
SLEWS = (0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9)
LOADS_X1 = (0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12)
CONSTRAINT_SLEWS = (0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9)


def drive(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m.group(1)) if m else 1


def grid_for(name: str) -> Grid:
    k = drive(name)
    return Grid(SLEWS, (LOADS_X1[0],) + tuple(c * k for c in LOADS_X1[1:]))


def from_spec(spec: CellSpec) -> CellModel:
    netlist, ports = rc_netlist(gds_of(spec.name), spec.name)
    width = json.loads((cell_dir(spec.name) / "layout.json").read_text())["width"]
    functions = dict(spec.function)
    ff = None
    if spec.kind == "seq":            # our flip-flop: Q takes its function (D) at the clock edge
        (q,) = spec.outputs
        ff = FF(clocked_on=spec.clock, next_state=spec.function[q])
        functions = {q: ff.iq}
    tri = {o: f"!{spec.enable}" for o in spec.outputs} if spec.kind == "tristate" else {}
    clocks = (spec.clock,) if ff else ()
    model = CellModel(name=spec.name, inputs=tuple(spec.inputs), outputs=tuple(spec.outputs),
                      functions=functions, netlist=netlist, ports=ports,
                      area=round(width * HEIGHT, 6), three_state=tri, ff=ff, clock_pins=clocks)
    model.check()
    return model
