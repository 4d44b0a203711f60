"""Magic extraction of one cell from GDS into an ngspice netlist (optionally with R and C).

Fills the template tech/magic/extract.tcl and runs Magic in batch with the kit magicrc, in a
scratch directory under ``out_dir`` (Magic writes .ext files into its working directory).
Devices come out as ``X... sg13_lv_nmos/pmos`` subcircuit calls, and the subcircuit's port
order is Magic's own (e.g. ``Y A VSS VDD`` where the kit CDL has ``Y A VDD VSS``):
bind pins by name, never by position.

With R (``rc=True``) the one Magic run writes two netlists of the same ``.ext``: with
``extresist`` (``<cell>_rc_magic.spice``) and without it (``<cell>_rc_c.spice``); the netlist
returned, ``<cell>_rc.spice``, is verify/rcmerge.py's merge of the two (Magic's resistors, every
capacitor once: with ``extresist`` Magic counts a port's couplings twice).
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.fsio import write_atomic
from siloop.kit import kit_file, run_tool
from siloop.verify import rcmerge

TEMPLATE = Path(__file__).resolve().parents[3] / "tech" / "magic" / "extract.tcl"


def extract_script(gds: Path, topcell: str, out: Path, rc: bool = False, caps: bool = True,
                   out_c: Path | None = None) -> str:
    """The Magic Tcl script for one extraction (the template with its fields filled); with
    ``rc``, ``out_c`` receives the same extraction without extresist."""
    if rc and out_c is None:
        raise SiloopError("an R+C extraction needs the path of its C-only netlist")
    if not TEMPLATE.is_file():
        raise SiloopError(f"Magic script template missing: {TEMPLATE}")
    fields = {
        "@GDS@": str(gds),
        "@TOP@": topcell,
        "@OUT@": str(out),
        "@CTHRESH@": "0" if caps else "infinite",
        "@RC_EXTRACT@": "extract do resistance" if rc else "",
        "@RC_RESIST@": "extresist tolerance 1\nextresist all" if rc else "",
        "@RC_SPICE@": "ext2spice extresist on" if rc else "",
        "@RC_CAPS@": f"ext2spice extresist off\next2spice -o {{{out_c}}}" if rc else "",
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace(key, value)
    return text


def magic_extract(gds: Path, topcell: str, out_dir: Path, rc: bool = False, caps: bool = True,
                  timeout: float = 1800) -> Path:
    """Extract ``topcell`` of ``gds`` with Magic; returns the path of the .spice written.

    ``rc=True`` adds extracted resistance (extresist); ``caps=False`` drops parasitic
    capacitors (cthresh infinite), which is what a Netgen LVS wants. The file is
    ``out_dir/<topcell>.spice`` (``_rc`` / ``_lvs`` suffix for those variants).
    """
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    if not gds.is_file():
        raise SiloopError(f"extraction: GDS not found: {gds}")
    suffix = "_rc" if rc else ("" if caps else "_lvs")
    out = out_dir / f"{topcell}{suffix}.spice"
    scratch = out_dir / f"magic_{topcell}{suffix}"
    scratch.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    raw = out.with_name(f"{topcell}_rc_magic.spice") if rc else out
    out_c = out.with_name(f"{topcell}_rc_c.spice") if rc else None
    for f in (raw, out_c):
        if f is not None:
            f.unlink(missing_ok=True)
    script = scratch / "extract.tcl"
    script.write_text(extract_script(gds, topcell, raw, rc=rc, caps=caps, out_c=out_c))
    rcfile = kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")
    log = scratch / "magic.log"
    proc = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                    cwd=scratch, log=log, timeout=timeout)
    if "SILOOP_ERROR" in proc.stdout:
        line = next(l for l in proc.stdout.splitlines() if "SILOOP_ERROR" in l)
        raise SiloopError(f"Magic extraction: {line.split(':', 1)[1].strip()}")
    if "SILOOP_DONE" not in proc.stdout or not raw.is_file() or (out_c is not None and not out_c.is_file()):
        raise SiloopError(f"Magic extraction of {topcell} failed (exit {proc.returncode}; log: {log})")
    if rc:
        ext = scratch / f"{topcell}.ext"
        if not ext.is_file():
            raise SiloopError(f"Magic extraction of {topcell} left no .ext file (log: {log})")
        sub = rcmerge.substrate(ext.read_text())
        write_atomic(out, rcmerge.merge(raw.read_text(), out_c.read_text(), sub))
    return out
