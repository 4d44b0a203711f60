"""Static timing of the routed block (OpenSTA, `sta`) at one corner of `corners.CORNERS`.

Each corner reads its own Liberty and its own SPEF (rcx.py: that corner's OpenRCX rules) with the
SDC the flow wrote (6_final.sdc, derates included).  Reported per corner: the worst setup and hold
slack over all paths, the violations of the Liberty's max_transition / max_capacitance, and, with
flip-flops in the block, fmax = 1 / (T - worst register-to-register setup slack).  A stand-in
without flip-flops has no register paths: the worst input-to-output delay is reported instead
(arrival minus the SDC input delay), and fmax is left empty.  The corner's judged check (setup
at slow, hold at fast) decides; a slack OpenSTA cannot give (no constrained path) is a failure.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import SiloopError
from ..fsio import write_atomic
from ..kit import run_tool
from .corners import Corner


@dataclass
class Timing:
    corner: Corner
    period: float
    setup_slack: float | None       # ns, worst over all paths (None: no constrained path)
    hold_slack: float | None
    reg2reg_slack: float | None     # ns, worst register-to-register setup slack
    comb_delay: float | None        # ns, worst input -> output data path (input delay removed)
    slew_violations: int
    cap_violations: int

    @property
    def fmax_mhz(self) -> float | None:
        if self.reg2reg_slack is None:
            return None
        return 1e3 / (self.period - self.reg2reg_slack)

    @property
    def judged_slack(self) -> float | None:
        return {"setup": self.setup_slack, "hold": self.hold_slack}.get(self.corner.judged)

    @property
    def ok(self) -> bool:
        """No design-rule violation, and the judged check (if any) decided and met."""
        if self.slew_violations or self.cap_violations:
            return False
        if not self.corner.judged:
            return True
        return self.judged_slack is not None and self.judged_slack >= 0


SCRIPT = """read_liberty {lib}
read_verilog {netlist}
link_design divbank
read_spef {spef}
read_sdc {sdc}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "SILOOP_DRV slew [sta::max_slew_violation_count] cap [sta::max_capacitance_violation_count]"
set regs [all_registers]
if {{[llength $regs]}} {{
  report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -format full -digits 4
  puts "SILOOP_REG2REG"
}} else {{
  puts "SILOOP_REG2REG none"
}}
report_checks -path_delay max -from [all_inputs] -to [all_outputs] -format full -digits 4 -unconstrained
puts "SILOOP_PERIOD [get_property [lindex [get_clocks] 0] period]"
exit
"""


def _slack(text: str, sense: str) -> float | None:
    m = re.search(rf"^worst slack {sense} (\S+)$", text, re.M)
    if not m:
        raise SiloopError(f"OpenSTA printed no worst {sense} slack")
    try:
        v = float(m[1])
    except ValueError:
        raise SiloopError(f"OpenSTA's worst {sense} slack is not a number: {m[1]}") from None
    return None if abs(v) > 1e20 else v      # INF: no constrained path


def parse(text: str, corner: Corner) -> Timing:
    """A Timing from the output of SCRIPT; a missing or unreadable section raises."""
    period = re.search(r"SILOOP_PERIOD (\S+)", text)
    drv = re.search(r"^SILOOP_DRV slew (\d+) cap (\d+)$", text, re.M)
    if not period or not drv or "SILOOP_REG2REG" not in text:
        raise SiloopError(f"STA at {corner.key}: output lacks the period, design-rule or register section")
    head, tail = text.split("SILOOP_REG2REG", 1)
    reg = None
    if not tail.startswith(" none"):
        slacks = re.findall(r"(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", head)
        if not slacks:
            raise SiloopError(f"STA at {corner.key}: registers but no register-to-register path")
        reg = min(float(s) for s in slacks)
    # the in->out report: data arrival minus the input external delay
    arr = re.search(r"(-?[\d.]+)\s+data arrival time", tail)
    ext = re.search(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[v^]?\s*input external delay", tail, re.M)
    comb = float(arr[1]) - (float(ext[1]) if ext else 0.0) if arr else None
    return Timing(corner=corner, period=float(period[1]), setup_slack=_slack(text, "max"),
                  hold_slack=_slack(text, "min"), reg2reg_slack=reg, comb_delay=comb,
                  slew_violations=int(drv[1]), cap_violations=int(drv[2]))


def run(lib: Path, corner: Corner, netlist: Path, spef: Path, sdc: Path, work: Path) -> Timing:
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"sta_{corner.key}.tcl"
    write_atomic(tcl, SCRIPT.format(lib=lib, netlist=netlist, spef=spef, sdc=sdc))
    log = work / f"sta_{corner.key}.log"
    proc = run_tool(["sta", "-no_init", "-exit", str(tcl)], cwd=work, log=log)
    if proc.returncode != 0:
        raise SiloopError(f"STA at {corner.key} failed (log: {log})")
    return parse(proc.stdout, corner)
