"""Inputs of a shuttle run: which cells exist (catalogue and Liberty), the netlist, the platform.

A cell is usable when the catalogue builds it and our Liberty characterises it.  If the full
divider bank needs a cell that is not usable yet, the run is a stand-in: those instances are cut
(netlist.cut_missing) and the report says which.  Kit cells are never substituted.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import catalogue
from ..errors import SiloopError
from ..fsio import write_atomic
from . import corners, netlist, platform, verilog

REPO = Path(__file__).resolve().parents[3]


@dataclass
class Inputs:
    run: Path
    libs: dict[str, Path]
    block: netlist.Block
    full: netlist.Block
    cut: list[str] = field(default_factory=list)


def liberty_cells(lib: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", lib.read_text(), re.M))


def find_libs(lib_dir: Path) -> dict[str, Path]:
    """siloop_<corner>.lib of every timing corner, each checked to be that corner's Liberty."""
    libs = {}
    for c in corners.CORNERS:
        lib = lib_dir / f"siloop_{c.key}.lib"
        if not lib.is_file():
            raise SiloopError(f"no siloop_{c.key}.lib in {lib_dir}: the block is timed at every corner "
                              "(run `siloop lib` first, or give --lib-dir)")
        corners.check_liberty(c, lib)
        libs[c.key] = lib
    return libs


# Cells OpenROAD would not route on this block though our access model (verify.pinaccess) passes
# them, each with the router's reason: they are left out of the block and the report says why.
# Empty since the access model asks for what OpenROAD's router needs: a Via1 on each pin with a
# minimum-area Metal2 stub in Metal2's direction (layout/access.py).  Before that, sl_mux4_1
# (DRT-0087, no valid access pattern) and sl_dff_1 (DRT stalled at ~28 Metal2 spacing
# violations round its D pin) were listed here; sl_ebuf_2 was cut with them but routes.
ROUTER_REJECTS: dict[str, str] = {}


_REACHABLE: dict[str, frozenset[str]] = {}     # the catalogue's specs (repr) -> its reachable cells


def reachable_cells() -> set[str]:
    """Catalogue cells whose every signal pin takes a via (verify.pinaccess) and that the
    router accepts (not in ROUTER_REJECTS). Each layout is drawn once per process for the same
    catalogue (the generator is deterministic: tests/test_generator_deterministic.py), so the
    netlist, the shuttle and their tests share one drawing of the 26 cells."""
    from ..layout.cell import generate
    from ..verify.pinaccess import blocked_pins
    cat = catalogue()
    key = repr(sorted(cat.items())) + repr(sorted(ROUTER_REJECTS.items()))
    if key not in _REACHABLE:
        _REACHABLE[key] = frozenset(n for n, s in cat.items() if not blocked_pins(generate(s)) and n not in ROUTER_REJECTS)
    return set(_REACHABLE[key])


def full_block(usable: set[str] | None = None) -> netlist.Block:
    """The divider bank from the usable cells (default: the reachable catalogue cells).

    With the default this is blocks/divbank/divbank.v, committed and checked current by a test.
    """
    reachable = reachable_cells()
    block = netlist.divbank(reachable if usable is None else usable)
    blocked = sorted(set(catalogue()) - reachable)
    rejected = sorted(set(blocked) & set(ROUTER_REJECTS))
    blocked = sorted(set(blocked) - set(ROUTER_REJECTS))
    if blocked:
        block.notes.append("not used, a signal pin takes no via (verify.pinaccess): " + ", ".join(blocked))
    for n in rejected:
        block.notes.append(f"not used, the router rejects it: {n} ({ROUTER_REJECTS[n]})")
    return block


def prepare(run: Path, lib_dir: Path) -> Inputs:
    """Write run/divbank.v (full or stand-in) and run/platform; return what was used."""
    run = run.resolve()
    libs = find_libs(lib_dir)
    # the Liberty and LEF live in the run folder, so a run never reads a moving file twice
    local = {}
    for corner, path in libs.items():
        local[corner] = run / "lib" / path.name
        write_atomic(local[corner], path.read_text())
    usable = reachable_cells() & liberty_cells(local["typ"])
    full = full_block(usable)
    block, cut = netlist.cut_missing(full, usable)
    write_atomic(run / "divbank.v", verilog.write(block))
    from ..build import BUILD, VIEWS_DIR, build
    lef, gds = VIEWS_DIR / "siloop.lef", BUILD / "siloop.gds"      # the views built with this GDS
    if not (gds.is_file() and lef.is_file()):
        build("all", quiet=True)
    if not (gds.is_file() and lef.is_file()):
        raise SiloopError(f"{gds} or {lef} missing after `siloop build all`")
    platform.write(run / "platform", lef, gds, local, usable)
    return Inputs(run=run, libs=local, block=block, full=full, cut=cut)
