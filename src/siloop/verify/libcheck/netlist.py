"""The netlists the bench simulates: each cell's Magic C-only extraction from its GDS, made ready here.

Magic runs through ``verify.extract`` (the kit's magicrc and the project's extraction script)
with capacitors and no resistors (``rc=False, caps=True``): every extracted capacitor written
once, to ground or as a coupling between two nets. The bench does not take Magic's R+C output:
Magic 8.3.629's ``extresist`` counts each coupling capacitor of a port net twice (moved to ground
on both of its nets, and kept as a coupling where the net keeps its name; sl_inv_1 net A 1.092 fF
in all against 0.669 fF C-only), and the characteriser mends that in its own way (Magic's
resistors with the C-only capacitors, verify/rcmerge.py), which the bench must not share. Inside
a cell every extracted resistance is below 25 ohm (an RC under 0.1 ps beside delays of tens of
ps), so the C-only netlist is a different, independent netlist that should agree with the
characteriser's within the bench's limits.

The bench's own pass then joins continuation lines and adds ``pre_layout=0`` to every ``sg13_lv``
device (the parasitics are extracted, so the model must not add its estimated ones). Nothing is
read from the characteriser's extraction cache: the bench extracts for itself, cached under
build/libcheck/extract/<cell> by a hash of the GDS, the Magic script, verify/extract.py and this
file. The pass repeats what verify/simnet.py does for the characteriser on purpose: the bench
shares no code with it (tests/test_libcheck.py checks the imports).
"""

from __future__ import annotations

import hashlib
import re
from pathlib import Path

from siloop.build import BUILD
from siloop.errors import SiloopError
from siloop.fsio import write_atomic
from siloop.verify import extract
from siloop.verify.extract import TEMPLATE, magic_extract

WORK = BUILD / "libcheck" / "extract"


def ready(text: str) -> str:
    """Joined continuation lines; ``pre_layout=0`` on every sg13_lv device call."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out = []
    for line in lines:
        if re.match(r"\s*X", line, re.I) and re.search(r"\bsg13_lv_[np]mos\b", line) and "pre_layout" not in line:
            line += " pre_layout=0"
        out.append(line)
    return "\n".join(out) + "\n"


def ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise SiloopError(f"libcheck: netlist has no .subckt {cell}")
    return m.group(1).split()


def c_netlist(gds: Path, cell: str, work: Path = WORK) -> tuple[Path, list[str]]:
    """(the ready C-only netlist of ``cell`` from ``gds``, its port order)."""
    gds = Path(gds)
    if not gds.is_file():
        raise SiloopError(f"libcheck: GDS not found: {gds}")
    h = hashlib.sha256(cell.encode())
    for f in (gds, TEMPLATE, Path(extract.__file__), Path(__file__)):
        h.update(Path(f).read_bytes())
    key = h.hexdigest()[:16]
    d = Path(work) / cell
    out, stamp = d / f"{cell}_c_ready.spice", d / "inputs.hash"
    if not (out.is_file() and stamp.is_file() and stamp.read_text().strip() == key):
        raw = magic_extract(gds, cell, d, rc=False, caps=True)
        text = raw.read_text()
        if re.search(r"^R\S*\s", text, re.I | re.M):
            raise SiloopError(f"libcheck: the C-only extraction of {cell} holds resistors ({raw})")
        write_atomic(out, ready(text))
        write_atomic(stamp, key + "\n")
    text = out.read_text()
    return out, ports(text, cell)
