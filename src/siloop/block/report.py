"""docs/reports/shuttle.md from a `flow.Result`: every number comes from the run."""

from __future__ import annotations

import os
import re
from pathlib import Path

from ..cells import catalogue
from ..fsio import write_atomic
from ..reportstamp import stamp
from .corners import library_name
from .flow import Result
from .prepare import REPO

OUT = REPO / "docs" / "reports" / "shuttle.md"


def _f(v, fmt="{:.3f}"):
    return "—" if v is None else fmt.format(v)


def density_table(drc_dir: Path) -> list[tuple[str, str, str]]:
    """(layer, density, limits) from the kit density deck's log of this run."""
    rows = []
    for log in sorted(drc_dir.glob("*_density.log")):
        for m in re.finditer(r"(\w+)\s+Density % =\s*([\d.]+%)\s*\[([^\]]*)\]", log.read_text()):
            rows.append((m[1], m[2], m[3]))
    return rows


def derates(res: Result) -> str:
    """The set_timing_derate lines of the SDC the flow wrote, as written."""
    sdc = res.routed.file("6_final.sdc")
    lines = [ln.strip() for ln in sdc.read_text().splitlines() if ln.strip().startswith("set_timing_derate")]
    return ", ".join(f"`{ln}`" for ln in lines) if lines else "**no set_timing_derate**"


def counts(cells: dict[str, int]) -> str:
    return ", ".join(f"{m} x{n}" for m, n in cells.items()) or "none"


def verdict(t) -> str:
    if not t.corner.judged:
        return ""
    return " (met)" if t.ok else " (**FAILED**)"


def render(res: Result) -> str:
    r, i = res.routed, res.inputs
    kind = {n: s.kind for n, s in catalogue().items()}
    logic = {m: n for m, n in r.cells.items() if kind.get(m) not in ("fill", "decap")}
    decap = {m: n for m, n in r.cells.items() if kind.get(m) == "decap"}
    fill = {m: n for m, n in r.cells.items() if kind.get(m) == "fill"}
    L = ["# Shuttle: the divider bank, placed, routed, filled and signed off", "",
         "Every number below is read from the run named in the last line (ORFS logs, the kit's DRC/LVS "
         "reports, Icarus, OpenSTA); the tests run the flow again and compare this report with theirs.", ""]
    if i.cut:
        L += ["**Stand-in run.** Not usable (see the notes below), so cut from the block: " + ", ".join(f"`{c}`" for c in i.cut)
              + ". Their nets became block ports, and the layout, DRC, LVS and STA below are of the rest; "
              "in the simulation the cut cells are modelled in the testbench (a flip-flop as "
              "`always @(posedge clk) q <= d` from a random start, a bus driver as `assign Z = E ? A : 1'bz`), "
              "everything else is the routed netlist of our cells. Without the flip-flop there is no "
              "register path, so fmax is left open.", ""]
    libs = ", ".join(f"{c}: `{library_name(p)}`" for c, p in i.libs.items())
    L += ["## Block", "", f"Liberty used: {libs}."]
    L += [f"- {n}" for n in i.block.notes]
    L += ["", "| quantity | value |", "|---|---|",
          f"| die | {r.die_um[0]:.2f} x {r.die_um[1]:.2f} um |",
          f"| cell area (ORFS) | {r.design_area_um2:.0f} um^2 |",
          f"| utilisation of the core | {r.utilisation_pct:.0f} % |",
          f"| cell area by our Liberty (Yosys stat) | {res.synth_area:.1f} um^2 |",
          f"| logic cells | {sum(logic.values())} ({counts(logic)}) |",
          f"| decaps (netlist instances) | {sum(decap.values())} ({counts(decap)}) |",
          f"| fill cells (ours, the flow's filler) | {sum(fill.values())} ({counts(fill)}) |",
          f"| catalogue cells in the routed block (6_final.v, 6_final.def) | "
          f"{res.coverage.line() if res.coverage else 'not read'} |", "",
          "## Sign-off", "",
          f"- Kit DRC with density and antenna (`run_drc.py --antenna`, no rule disabled) on the filled GDS: "
          f"**{res.drc.total} violations**" + ("" if res.drc.clean else f" {res.drc.counts}"),
          f"- Kit LVS (`run_lvs.py --run_mode=deep`), final GDS vs the routed netlist's CDL: "
          f"**{'match' if res.lvs.matched else 'MISMATCH'}** ({res.lvs.reason})",
          f"- Our hardening deck (`tech/klayout/siloop_hardening.drc`: guard rings, tap distance, storage "
          f"drains) on the filled block: **{res.hardening.total} violations**"
          + ("" if res.hardening.clean else f" {res.hardening.counts}")
          + f"; given the storage pairs of {res.hardening.sites} flip-flop placement(s) (the catalogue's, by "
          "cell name), a pair it cannot measure is a violation (STOR.c)", "",
          "Global densities the kit deck measured over the die (prBoundary); the rows alone are "
          "below the minima for some layers, the fill margin round the core brings the die above:", "",
          "| layer | density | kit limits |", "|---|---|---|"]
    L += [f"| {layer} | {d} | {lim} |" for layer, d, lim in density_table(res.drc.log.parent)]
    L += ["",
          "## Function after route (Icarus, routed netlist + lib/siloop.v)", "",
          "| SEL | divider | MC | period on the bus | expected | one period = ring.fb_clk rotation |",
          "|---|---|---|---|---|---|"]
    L += [f"| {c.sel} | {c.label} | {c.mc} | {_f(c.period, '{}')} | {c.expect} | {'yes' if c.pattern_ok else 'NO'} |"
          for c in res.checks]
    L += ["", f"Idle code (SEL = {len(res.checks) and res.checks[-1].sel + 1}) holds the bus low: "
          f"{'yes' if res.idle_low else 'NO'}.", "",
          "## Timing (OpenSTA on the routed netlist, one OpenRCX extraction per corner)", "",
          f"Constraints: the flow's 6_final.sdc (from `blocks/divbank/constraint.sdc`), clock period "
          f"{', '.join(sorted({f'{t.period:.2f} ns' for t in res.timing}))} as OpenSTA read it; derates {derates(res)}. "
          "Each corner reads its own Liberty and a SPEF extracted from 6_final.odb with its own kit "
          "OpenRCX rules (`libs.tech/librelane/openrcx/`). Slacks are the worst over all paths; "
          "design-rule violations are OpenSTA's counts against each cell's Liberty max_transition and "
          "max_capacitance. The judged check decides the run.", "",
          "| corner | Liberty | OpenRCX rules | judged | worst setup slack | worst hold slack | "
          "reg-to-reg setup slack | fmax | worst input-to-output delay | slew / cap violations |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    L += [f"| {t.corner.key} | `{library_name(i.libs[t.corner.key])}` | `{t.corner.rcx_rules}` | "
          f"{t.corner.judged or '—'}{verdict(t)} | {_f(t.setup_slack, '{:.3f} ns')} | {_f(t.hold_slack, '{:.3f} ns')} | "
          f"{_f(t.reg2reg_slack, '{:.3f} ns')} | {_f(t.fmax_mhz, '{:.0f} MHz')} | {_f(t.comb_delay, '{:.3f} ns')} | "
          f"{t.slew_violations} / {t.cap_violations} |" for t in res.timing]
    return stamp("\n".join(L) + "\n", command(res))


def command(res: Result) -> str:
    """The `siloop shuttle` line that makes this report (its Liberty folder named when not lib/)."""
    lib_dir = res.lib_dir
    if lib_dir == (REPO / "lib").resolve():
        return "siloop shuttle"
    return f"siloop shuttle --lib-dir {os.path.relpath(lib_dir, REPO)}"


def times(res: Result) -> str:
    """Each step's wall-clock seconds (printed by the command, not part of the report: a run's
    time is this machine's, not a figure of the block)."""
    return "\n".join([f"{k:12s} {v:8.2f} s" for k, v in res.seconds.items()]
                     + [f"{'total':12s} {sum(res.seconds.values()):8.1f} s"])


def write(res: Result, out: Path = OUT) -> Path:
    return write_atomic(out, render(res))
