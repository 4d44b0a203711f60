"""Run OpenROAD-flow-scripts on the divider bank with our platform, and read its results."""

from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..errors import SiloopError
from ..kit import run_tool
from .prepare import REPO

CONFIG = REPO / "blocks" / "divbank" / "config.mk"


@dataclass
class Routed:
    results: Path
    die_um: tuple[float, float]
    design_area_um2: float
    utilisation_pct: float
    cells: dict[str, int]          # master -> count (fill cells included)

    def file(self, name: str) -> Path:
        return self.results / name


def _exe(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SiloopError(f"{name} not found on PATH")
    return path


def run(run_dir: Path, cores: int = 3, timeout: float = 3600) -> Routed:
    """`make` of the flow in run_dir/orfs (a fresh copy each time) up to the final GDS."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise SiloopError("FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder")
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = ["make", "-f", f"{flow}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"SILOOP_RUN={run_dir}",
           f"NUM_CORES={cores}", f"OPENROAD_EXE={_exe('openroad')}", f"YOSYS_EXE={_exe('yosys')}",
           f"WORK_HOME={work}"]
    os.environ.setdefault("TMPDIR", "/tmp")     # yosys-abc hangs on long TMPDIRs
    proc = run_tool(cmd, cwd=work, log=work / "flow.log", timeout=timeout)
    results = work / "results" / "siloop" / "divbank" / "base"
    if proc.returncode != 0 or not (results / "6_final.gds").is_file():
        errs = re.findall(r"\[ERROR [^\]]+\][^\n]*", proc.stdout)
        raise SiloopError(f"ORFS failed: {errs[0] if errs else f'exit {proc.returncode}'} (log: {work / 'flow.log'})")
    return read(work, results)


def read(work: Path, results: Path) -> Routed:
    defn = (results / "6_final.def").read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", defn)[1])
    d = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", defn)
    die = ((int(d[3]) - int(d[1])) / units, (int(d[4]) - int(d[2])) / units)
    report = (work / "logs" / "siloop" / "divbank" / "base" / "6_report.log").read_text()
    a = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", report)
    if not a:
        raise SiloopError("6_report.log: no design area line")
    cells: dict[str, int] = {}
    comp = defn.split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", comp, re.M):
        cells[master] = cells.get(master, 0) + 1
    return Routed(results, die, float(a[-1][0]), float(a[-1][1]), dict(sorted(cells.items())))
