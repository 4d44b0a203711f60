"""Gate-level simulation (Icarus) of the routed divider bank with our Verilog models.

The testbench is generated from the same `netlist.Block`: every SEL code and MC value is held,
the bus is sampled once a clock (falling edge) after the dividers have settled, and Python
checks each sampled sequence against `ring`: its period is the divider's modulus and one period
is a rotation of ring.fb_clk (four ones then six or seven zeros for 10/11).  The last code must
hold the bus low.  Flip-flops start from random states (the dividers self-start): a flip-flop
in the routed netlist gets its D net forced to a random value over the first edge; in a stand-in
run the cut flip-flops and bus drivers are modelled in the testbench (and the report says so).
"""

from __future__ import annotations

import random
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import SiloopError
from ..ring import analyse_mode, fb_clk, parse_n
from ..cells import catalogue
from .netlist import BANK, Block

CLK_NS = 20
SETTLE = 64        # clocks after a change before sampling (beyond every divider's transient)
SAMPLES = 66       # clocks sampled per setting (three periods of 11 and more)


@dataclass
class Check:
    sel: int
    mc: int
    label: str
    period: int | None
    expect: int
    pattern_ok: bool

    @property
    def ok(self) -> bool:
        return self.period == self.expect and self.pattern_ok


def _settings(spec: str) -> list[tuple[int, int, object]]:
    out = []
    for i, d in enumerate(parse_n(spec)):
        out += [(i, mc, d) for mc in d.mc_values]
    return out


def testbench(full: Block, cut: Block, spec: str = BANK, seed: int = 1) -> str:
    rng = random.Random(seed)
    ports = set(cut.inputs) | set(cut.outputs)
    kept = {i.name for i in cut.insts}
    gone = [i for i in full.insts if i.name not in kept]
    specs = catalogue()
    kind = {n: s.kind for n, s in specs.items()}
    if any(kind.get(i.cell) not in ("seq", "tristate") for i in gone):
        raise SiloopError("the testbench models only cut flip-flops and bus drivers")
    nets = sorted({n for i in gone for n in i.pins.values()} | ports)
    lines = ["`timescale 1ns/10ps", "module tb;", "  reg clk = 0;", "  reg mc = 0;", "  reg [2:0] sel = 0;"]
    lines += [f"  wire {n};" for n in nets if not n.startswith("sel[") and n not in ("clk", "mc")]
    conns = sorted({re.sub(r"\[\d+\]$", "", p) for p in ports})
    lines.append(f"  divbank dut ({', '.join(f'.{p}({p})' for p in conns)});")
    for i in gone:                       # stand-in: the cut cells, modelled here
        if kind[i.cell] == "tristate":
            spec = specs[i.cell]
            z = spec.outputs[0]
            data = re.sub(r"\b(\w+)\b", lambda m: i.pins.get(m[1], m[1]), spec.function[z])
            lines.append(f"  assign {i.pins[z]} = {i.pins[spec.enable]} ? ({data}) : 1'bz;")
            continue
        q = f"{i.name}_q"
        lines += [f"  reg {q} = 1'b{rng.randint(0, 1)};", f"  assign {i.pins['Q']} = {q};",
                  f"  always @(posedge clk) {q} <= {i.pins['D']};"]
    real_ff = [i for i in cut.insts if kind.get(i.cell) == "seq"]
    if real_ff:                          # routed flip-flops: random start through their D nets
        lines.append("  initial begin")
        lines += [f"    force dut.{i.pins['D']} = 1'b{rng.randint(0, 1)};" for i in real_ff]
        lines.append(f"    #{CLK_NS // 2 + 1};")
        lines += [f"    release dut.{i.pins['D']};" for i in real_ff]
        lines.append("  end")
    lines.append(f"  always #{CLK_NS // 2} clk = ~clk;")
    lines.append("  integer k;")
    lines.append("  task run(input [2:0] s, input m); begin")
    lines.append("    sel = s; mc = m;")
    lines.append(f"    repeat ({SETTLE}) @(negedge clk);")
    lines.append('    $write("SEL %0d MC %0d BITS ", s, m);')
    lines.append(f"    for (k = 0; k < {SAMPLES}; k = k + 1) begin @(negedge clk); $write(\"%b\", bus); end")
    lines.append('    $write("\\n");')
    lines.append("  end endtask")
    lines.append("  initial begin")
    settings = _settings(spec)
    lines += [f"    run({s}, {mc});" for s, mc, _ in settings]
    lines.append(f"    run({len(parse_n(spec))}, 0);")
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def _period(bits: str) -> int | None:
    for p in range(1, len(bits) // 2 + 1):
        if all(bits[i] == bits[i + p] for i in range(len(bits) - p)):
            return p
    return None


def judge(output: str, spec: str = BANK) -> tuple[list[Check], bool]:
    """Checks per setting, and whether the idle code held the bus at 0."""
    seen = {(int(a), int(b)): bits for a, b, bits in re.findall(r"SEL (\d+) MC (\d+) BITS ([01xz]+)", output)}
    checks = []
    for s, mc, d in _settings(spec):
        bits = seen.get((s, mc), "")
        per = _period(bits) if bits and set(bits) <= {"0", "1"} else None
        want = fb_clk(d, analyse_mode(d, mc).loop)
        one = bits[:per] if per else ""
        pattern_ok = bool(one) and len(one) == len(want) and one in want + want
        checks.append(Check(s, mc, d.key, per, d.modulus(mc), pattern_ok))
    idle = seen.get((len(parse_n(spec)), 0), "")
    return checks, bool(idle) and set(idle) == {"0"}


def run(netlist_v: Path, models_v: Path, tb_text: str, work: Path) -> str:
    """Compile and run with Icarus; returns stdout."""
    if shutil.which("iverilog") is None:
        raise SiloopError("iverilog not found on PATH")
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(tb_text)
    exe = work / "tb.vvp"
    comp = subprocess.run(["iverilog", "-o", str(exe), str(tb), str(netlist_v), str(models_v)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise SiloopError(f"iverilog failed: {comp.stderr.strip().splitlines()[0] if comp.stderr else comp.returncode}")
    sim = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=600)
    (work / "sim.log").write_text(sim.stdout + sim.stderr)
    return sim.stdout
