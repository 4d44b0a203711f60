"""OpenROAD's own pin access on our cells: every signal pin must get a valid access pattern.

Our access model (layout/access.py, verify/pinaccess.py) says where a Via1 with a minimum-area
Metal2 stub fits; this asks the router itself.  A small block is written as DEF: every cell of
the library once in each orientation the flow uses (N and FS rows, and FN / S mirrored), two
sites apart as the flow pads them (blocks/divbank/config.mk), each signal pin on a net of its
own, with the tracks of our platform (block/platform.py).  OpenROAD's `pin_access` then runs
on it; a master it names in DRT-0073 (no access point), DRT-0087 (no valid pattern for a unique
instance) or DRT-0085 (no valid combination) is one the detailed router cannot reach.
"""

from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..errors import SiloopError
from ..kit import run_tool

GAP_SITES = 2                          # the flow's CELL_PAD_IN_SITES_DETAIL_PLACEMENT
ORIENTS = (("N", "N"), ("FS", "FS"), ("N", "FN"), ("FS", "S"))   # (row, component)


@dataclass
class AccessResult:
    failed: dict[str, list[str]]        # master -> the DRT messages that name it
    log: Path

    @property
    def clean(self) -> bool:
        return not self.failed


def _macros(lef_text: str) -> dict[str, tuple[float, list[str]]]:
    """Macro -> (width, signal pins) from our LEF."""
    out = {}
    for name, body in re.findall(r"MACRO (\w+)\n(.*?)END \1\n", lef_text, re.S):
        w = float(re.search(r"SIZE ([\d.]+) BY", body)[1])
        pins = [p for p, use in re.findall(r"PIN (\w+)\n.*?USE (\w+) ;", body, re.S) if use == "SIGNAL"]
        out[name] = (w, pins)
    return out


def write_def(lef_text: str, cells: list[str], site: tuple[str, float, float]) -> tuple[str, dict[str, str]]:
    """The test block as DEF text and instance -> master."""
    name, sw, sh = site
    macros = _macros(lef_text)
    missing = [c for c in cells if c not in macros]
    if missing:
        raise SiloopError(f"not in the LEF: {', '.join(missing)}")
    dbu = 1000
    row_sites = sum(round(macros[c][0] / sw) + GAP_SITES for c in cells) + GAP_SITES
    comps, nets, inst_master = [], [], {}
    for r, (row_or, comp_or) in enumerate(ORIENTS):
        x = GAP_SITES * sw
        for c in cells:
            inst = f"i{r}_{c}"
            inst_master[inst] = c
            comps.append(f"- {inst} {c} + PLACED ( {round(x * dbu)} {round(r * sh * dbu)} ) {comp_or} ;")
            nets += [f"- n_{inst}_{p} ( {inst} {p} ) + USE SIGNAL ;" for p in macros[c][1]]
            x += macros[c][0] + GAP_SITES * sw
    rows = [f"ROW row{r} {name} 0 {round(r * sh * dbu)} {ro} DO {row_sites} BY 1 STEP {round(sw * dbu)} 0 ;"
            for r, (ro, _) in enumerate(ORIENTS)]
    die = (round(row_sites * sw * dbu), round(len(ORIENTS) * sh * dbu))
    text = "\n".join([
        "VERSION 5.8 ;", "DIVIDERCHAR \"/\" ;", "BUSBITCHARS \"[]\" ;", "DESIGN drt_access ;",
        f"UNITS DISTANCE MICRONS {dbu} ;", f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;", *rows,
        f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", f"NETS {len(nets)} ;", *nets,
        "END NETS", "END DESIGN", ""])
    return text, inst_master


def check(lef: Path, cells: list[str], work: Path, timeout: float = 600) -> AccessResult:
    """Run OpenROAD's pin access on every cell in `cells` (from `lef`) and name the failures."""
    from ..block.platform import site, tech_lef, tracks
    if shutil.which("openroad") is None:
        raise SiloopError("openroad not found on PATH")
    work.mkdir(parents=True, exist_ok=True)
    lef_text = lef.read_text()
    s = site(lef)
    text, inst_master = write_def(lef_text, cells, s)
    (work / "drt_access.def").write_text(text)
    (work / "tracks.tcl").write_text(tracks(s[1]))
    (work / "run.tcl").write_text(
        f"read_lef {tech_lef()}\nread_lef {lef.resolve()}\nread_def {work / 'drt_access.def'}\n"
        f"source {work / 'tracks.tcl'}\nset_routing_layers -signal Metal2-Metal5\n"
        "pin_access\nputs \"SILOOP-PA-DONE\"\n")
    log = work / "openroad.log"
    proc = run_tool(["openroad", "-exit", "-no_init", str(work / "run.tcl")], cwd=work, log=log, timeout=timeout)
    out = proc.stdout
    failed: dict[str, list[str]] = {}
    for m in re.finditer(r"\[(?:ERROR|WARNING) (DRT-00(?:73|85|87))\][^\n]*(?:\n(\S+))?", out):
        code, line = m[1], m[0].splitlines()[0]
        masters = set(re.findall(r"master is (\w+)", line))
        for inst in re.findall(r"\b(i\d+_\w+)", m[0]):
            if inst in inst_master:
                masters.add(inst_master[inst])
        for c in masters or {"?"}:
            failed.setdefault(c, []).append(f"{code}: {line.strip()}")
    if "SILOOP-PA-DONE" not in out and not failed:
        raise SiloopError(f"OpenROAD pin access did not finish (log: {log})")
    return AccessResult(failed, log)
