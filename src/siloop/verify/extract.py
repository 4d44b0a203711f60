"""Magic extraction of one cell from GDS into an ngspice netlist (optionally with R and C).

Fills the template tech/magic/extract.tcl and runs Magic in batch with the kit magicrc, in a
scratch directory under ``out_dir`` (Magic writes .ext files into its working directory).
Devices come out as ``X... sg13_lv_nmos/pmos`` subcircuit calls, and the subcircuit's port
order is Magic's own (e.g. ``Y A VSS VDD`` where the kit CDL has ``Y A VDD VSS``):
bind pins by name, never by position.
"""

from __future__ import annotations

from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import kit_file, run_tool

TEMPLATE = Path(__file__).resolve().parents[3] / "tech" / "magic" / "extract.tcl"


def extract_script(gds: Path, topcell: str, out: Path, rc: bool = False, caps: bool = True) -> str:
    """The Magic Tcl script for one extraction (the template with its fields filled)."""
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
    script = scratch / "extract.tcl"
    script.write_text(extract_script(gds, topcell, out, rc=rc, caps=caps))
    rcfile = kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")
    log = scratch / "magic.log"
    proc = run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                    cwd=scratch, log=log, timeout=timeout)
    if "SILOOP_ERROR" in proc.stdout:
        line = next(l for l in proc.stdout.splitlines() if "SILOOP_ERROR" in l)
        raise SiloopError(f"Magic extraction: {line.split(':', 1)[1].strip()}")
    if "SILOOP_DONE" not in proc.stdout or not out.is_file():
        raise SiloopError(f"Magic extraction of {topcell} failed (exit {proc.returncode}; log: {log})")
    return out
