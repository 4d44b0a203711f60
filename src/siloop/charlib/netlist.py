"""RC netlists for characterisation: Magic extraction (R and C, every capacitor once: verify/rcmerge.py) of a cell's GDS, cached.

The extracted deck is made ready by verify/simnet.py (``pre_layout=0``, capacitors in canonical
order: the same bytes every run). Cached under build/lib/extract/<cell> by a hash of the GDS
file, the extraction script, verify/extract.py, verify/rcmerge.py (every capacitor once) and
simnet.py.
"""

from __future__ import annotations

import hashlib
from pathlib import Path

from siloop.build import BUILD
from siloop.fsio import write_atomic
from siloop.verify.extract import TEMPLATE, magic_extract
from siloop.verify import extract, rcmerge, simnet
from siloop.verify.simnet import prepare_netlist, subckt_ports

EXTRACT_DIR = BUILD / "lib" / "extract"


def rc_netlist(gds: Path, cell: str) -> tuple[Path, tuple[str, ...]]:
    """(path of the prepared RC netlist of ``cell``, its .subckt port order)."""
    h = hashlib.sha256(cell.encode())
    h.update(Path(gds).read_bytes())
    h.update(TEMPLATE.read_bytes())
    for mod in (extract, rcmerge):                      # how the R+C netlist is made
        h.update(Path(mod.__file__).read_bytes())
    h.update(Path(simnet.__file__).read_bytes())        # how the extraction is made ready
    key = h.hexdigest()[:16]
    work = EXTRACT_DIR / cell
    out = work / f"{cell}_rc_sim.spice"
    stamp = work / "inputs.hash"
    if not (out.is_file() and stamp.is_file() and stamp.read_text().strip() == key):
        raw = magic_extract(gds, cell, work, rc=True, caps=True)
        write_atomic(out, prepare_netlist(raw.read_text()))
        write_atomic(stamp, key + "\n")
    return out, tuple(subckt_ports(out.read_text(), cell))
