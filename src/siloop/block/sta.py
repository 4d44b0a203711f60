"""Static timing of the routed block (OpenSTA, `sta`) at each Liberty corner.

With flip-flops in the block, fmax = 1 / (T - worst register-to-register slack) for the clock
period T of constraint.sdc (parasitics from the flow's 6_final.spef).  A stand-in without
flip-flops has no register paths: the worst input-to-output combinational delay is reported
instead (arrival minus the SDC input delay), and fmax is left empty.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import SiloopError
from ..kit import run_tool


@dataclass
class Timing:
    corner: str
    reg2reg_slack: float | None     # ns
    comb_delay: float | None        # ns, worst input -> output data path (input delay removed)
    period: float

    @property
    def fmax_mhz(self) -> float | None:
        if self.reg2reg_slack is None:
            return None
        return 1e3 / (self.period - self.reg2reg_slack)


SCRIPT = """read_liberty {lib}
read_verilog {netlist}
link_design divbank
read_spef {spef}
read_sdc {sdc}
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


def run(lib: Path, corner: str, netlist: Path, spef: Path, sdc: Path, work: Path) -> Timing:
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"sta_{corner}.tcl"
    tcl.write_text(SCRIPT.format(lib=lib, netlist=netlist, spef=spef, sdc=sdc))
    log = work / f"sta_{corner}.log"
    proc = run_tool(["sta", "-no_init", "-exit", str(tcl)], cwd=work, log=log)
    text = proc.stdout
    if proc.returncode != 0 or "SILOOP_PERIOD" not in text:
        raise SiloopError(f"STA at {corner} failed (log: {log})")
    period = float(re.search(r"SILOOP_PERIOD (\S+)", text)[1])
    head, tail = text.split("SILOOP_REG2REG", 1)
    reg = None
    if not tail.startswith(" none"):
        slacks = re.findall(r"(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", head)
        reg = float(slacks[0]) if slacks else None
    # the in->out report: data arrival minus the input external delay
    arr = re.search(r"(-?[\d.]+)\s+data arrival time", tail)
    ext = re.search(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[v^]?\s*input external delay", tail, re.M)
    comb = float(arr[1]) - (float(ext[1]) if ext else 0.0) if arr else None
    return Timing(corner=corner, reg2reg_slack=reg, comb_delay=comb, period=period)
