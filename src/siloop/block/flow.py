"""`siloop shuttle`: the divider bank from netlist to signed-off GDS, and its report.

Steps (each one's numbers go into docs/reports/shuttle.md as measured, nothing typed):
prepare (netlist, platform) -> Yosys check with our Liberty -> ORFS (floorplan, PDN, place, CTS,
route) -> every catalogue cell in the routed files (coverage) -> kit filler -> kit DRC (density,
antenna) -> kit LVS (deep) -> our hardening deck on the filled block -> Icarus gate-level sim of the routed netlist -> OpenRCX and OpenSTA at each corner
of corners.CORNERS (its own Liberty and RC rules; setup judged at slow, hold at fast).
"""

from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cdl, corners, coverage, orfs, prepare, rcx, signoff, sim, sta, synth
from ..cells import catalogue
from ..build import VIEWS_DIR


@dataclass
class Result:
    inputs: prepare.Inputs
    synth_area: float = 0.0
    routed: orfs.Routed | None = None
    coverage: coverage.Coverage | None = None
    drc: object = None
    lvs: object = None
    hardening: object = None
    checks: list = field(default_factory=list)
    idle_low: bool = False
    timing: list = field(default_factory=list)
    seconds: dict[str, float] = field(default_factory=dict)
    lib_dir: Path | None = None      # the Liberty folder the run was given

    @property
    def ok(self) -> bool:
        return (self.coverage is not None and self.coverage.complete
                and self.drc is not None and self.drc.clean and self.lvs is not None and self.lvs.matched
                and self.hardening is not None and self.hardening.clean
                and bool(self.checks) and all(c.ok for c in self.checks) and self.idle_low
                and self.timing_ok)

    @property
    def timing_ok(self) -> bool:
        """Every corner timed, none with a design-rule violation, each judged check met."""
        timed = [t.corner.key for t in self.timing]
        return timed == [c.key for c in corners.CORNERS] and all(t.ok for t in self.timing)


def run(run_dir: Path, lib_dir: Path, cores: int = 3, say=print) -> Result:
    run_dir = run_dir.resolve()
    clock = {}

    def step(name, fn):
        t = time.monotonic()
        say(f"[shuttle] {name} ...")
        out = fn()
        clock[name] = time.monotonic() - t
        return out

    inputs = step("prepare", lambda: prepare.prepare(run_dir, lib_dir))
    res = Result(inputs=inputs, seconds=clock, lib_dir=lib_dir.resolve())
    if inputs.cut:
        say(f"[shuttle] stand-in: {', '.join(inputs.cut)} not usable yet, cut from the block")
    res.synth_area = step("yosys check", lambda: synth.check(run_dir / "divbank.v", inputs.libs["typ"], run_dir))
    res.routed = r = step("orfs", lambda: orfs.run(run_dir, cores))
    res.coverage = coverage.routed(r.results, catalogue())
    filled = step("fill", lambda: signoff.fill(r.file("6_final.gds"), "divbank", run_dir / "fill"))
    res.drc = step("drc", lambda: signoff.drc(filled, "divbank", run_dir / "drc", cores))
    block_cdl = step("cdl", lambda: cdl.write_block_cdl(r.file("6_final.odb"), VIEWS_DIR / "siloop.cdl",
                                                        run_dir / "lvs" / "divbank.cdl"))
    res.lvs = step("lvs", lambda: signoff.lvs(filled, block_cdl, "divbank", run_dir / "lvs" / "run"))
    from ..verify.hardening import run_hardening
    res.hardening = step("hardening", lambda: run_hardening(filled, "divbank", run_dir / "hardening", timeout=1800))
    tb = sim.testbench(inputs.full, inputs.block)
    out = step("sim", lambda: sim.run(r.file("6_final.v"), VIEWS_DIR / "siloop.v", tb, run_dir / "sim"))
    res.checks, res.idle_low = sim.judge(out)
    for c in corners.CORNERS:
        spef = step(f"rcx {c.key}", lambda c=c: rcx.extract(r.file("6_final.odb"), c, run_dir / "rcx"))
        res.timing.append(step(f"sta {c.key}", lambda c=c, spef=spef: sta.run(
            inputs.libs[c.key], c, r.file("6_final.v"), spef, r.file("6_final.sdc"), run_dir / "sta")))
    return res
