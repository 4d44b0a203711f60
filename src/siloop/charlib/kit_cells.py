"""Kit cells as engine input: pins and functions from the kit Liberty, netlist from Magic.

The kit's sg13g2_stdcell GDS is extracted with Magic (R and C), exactly as our cells are; the
kit Liberty gives pin directions, functions, three_state, the ff group and the area, and its
own table indices (so the comparison in `kit_compare` is like for like).
"""

from __future__ import annotations

from functools import lru_cache

from liberty.parser import parse_liberty

from siloop.errors import SiloopError
from siloop.kit import kit_file, read_kit_text
from siloop.charlib.model import FF, CellModel
from siloop.charlib.netlist import rc_netlist
from siloop.charlib.thresholds import kit_liberty_path


def _s(v) -> str:
    return str(v).strip().strip('"') if v is not None else ""


@lru_cache(maxsize=4)
def kit_library(corner_file: str = "sg13g2_stdcell_typ_1p20V_25C.lib"):
    return parse_liberty(read_kit_text(kit_liberty_path(corner_file), "kit Liberty"))


def kit_cell_group(name: str, corner_file: str = "sg13g2_stdcell_typ_1p20V_25C.lib"):
    lib = kit_library(corner_file)
    try:
        return lib.get_group("cell", name)
    except Exception:
        raise SiloopError(f"kit Liberty has no cell {name!r}") from None


def kit_model(name: str, corner_file: str = "sg13g2_stdcell_typ_1p20V_25C.lib") -> CellModel:
    cell = kit_cell_group(name, corner_file)
    inputs, outputs, functions, tri, clocks = [], [], {}, {}, []
    for pin in cell.get_groups("pin"):
        pname = _s(pin.args[0])
        d = _s(pin["direction"])
        if d == "input":
            inputs.append(pname)
            if _s(pin["clock"]) == "true":
                clocks.append(pname)
        elif d == "output":
            outputs.append(pname)
            functions[pname] = _s(pin["function"])
            if pin["three_state"] is not None:
                tri[pname] = _s(pin["three_state"])
        else:
            raise SiloopError(f"kit cell {name}: pin {pname} direction {d!r} not supported")
    ff = None
    ffs = cell.get_groups("ff")
    if ffs:
        g = ffs[0]
        ff = FF(iq=_s(g.args[0]), iqn=_s(g.args[1]), clocked_on=_s(g["clocked_on"]),
                next_state=_s(g["next_state"]), clear=_s(g["clear"]), preset=_s(g["preset"]))
    gds = kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    netlist, ports = rc_netlist(gds, name)
    model = CellModel(name=name, inputs=tuple(inputs), outputs=tuple(outputs), functions=functions,
                      netlist=netlist, ports=ports, area=float(cell["area"]), three_state=tri,
                      ff=ff, clock_pins=tuple(clocks))
    model.check()
    return model
