"""Command-line entry point: argument parsing only; each sub-command calls one module."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import SiloopError


def _ring(args: argparse.Namespace) -> None:
    from . import ring_report
    recs = ring_report.run(args.n, Path(args.out), quiet=args.quiet)
    print(f"{len(recs)} divider(s) correct; wrote {args.out}")


def _rules(args: argparse.Namespace) -> None:
    from .rules import write_rules
    out = write_rules(Path(args.kit), Path(args.out))
    print(f"wrote {out}")


def _build(args: argparse.Namespace) -> None:
    from .build import build
    names = build(args.cell, jobs=args.jobs, quiet=args.quiet)
    print(f"built {len(names)} cell(s) into build/cells; library views in build/views")


def _libcheck(args: argparse.Namespace) -> None:
    from .verify.libcheck import command
    corners = [c.strip() for c in args.corner.split(",") if c.strip()]
    cells = [c.strip() for c in args.cells.split(",")] if args.cells else None
    our = command.ours(corners, cells, jobs=args.jobs, quiet=args.quiet)
    kits = None if args.no_kit else command.kit(corners, jobs=args.jobs, quiet=args.quiet)
    path, bad = command.write(our, kits)
    print(f"wrote {path}")
    if bad:
        raise SiloopError(f"{bad} Liberty entr{'y' if bad == 1 else 'ies'} outside the bench's limits (see {path})")


def _publish(args: argparse.Namespace) -> None:
    from .publish import publish
    changed = publish()
    print("lib/ is current: nothing changed" if not changed else "wrote " + ", ".join(changed))


def _release(args: argparse.Namespace) -> None:
    from .release import release
    print(f"wrote {release(args.version, quiet=args.quiet)}")


def _template(args: argparse.Namespace) -> None:
    from .template_doc import write
    print(f"wrote {write()}")


def _report(args: argparse.Namespace) -> None:
    from . import report_cells
    print(f"wrote {report_cells.write()}")


def _strike(args: argparse.Namespace) -> None:
    from .strike import command
    for line in command.run(args.target, args.corner, nodes=args.node, jobs=args.jobs,
                            quiet=args.quiet, charge=args.charge):
        print(line)

def _lib(args: argparse.Namespace) -> None:
    from .charlib.run import run
    if args.update and not args.cells:
        raise SiloopError("--update needs the cells to characterise again")
    for path in run(args.corner, args.cells or None, jobs=args.jobs, quiet=args.quiet, update=args.update):
        print(f"wrote {path}")


def _kitcompare(args: argparse.Namespace) -> None:
    from .charlib.kit_record import write
    for path in write(jobs=args.jobs, quiet=args.quiet):
        print(f"wrote {path}")


def _hardening(args: argparse.Namespace) -> None:
    from .verify.hardening import run_command
    for line in run_command(args.target, top=args.top):
        print(line)


def _damage(args: argparse.Namespace) -> None:
    from .damage import command
    for line in command.run(args.cells, quiet=args.quiet):
        print(line)


def _datasheet(args: argparse.Namespace) -> None:
    from .datasheet import command
    for line in command.run(args.target, jobs=args.jobs, quiet=args.quiet, budget=args.qcrit_budget):
        print(line)


def _parallel(p: argparse.ArgumentParser, default: str = "nproc") -> None:
    """The --jobs / --quiet pair of every sub-command that runs work in parallel."""
    p.add_argument("--jobs", type=int, default=None, help=f"parallel workers (default: {default})")
    p.add_argument("--quiet", action="store_true", help="no progress lines")


def _shuttle(args: argparse.Namespace) -> None:
    if args.netlist:
        from .block import prepare, verilog
        from .fsio import write_atomic
        out = write_atomic(prepare.REPO / "blocks" / "divbank" / "divbank.v", verilog.write(prepare.full_block()))
        print(f"wrote {out}")
        return
    from .block import flow, report
    res = flow.run(Path(args.run_dir), Path(args.lib_dir), cores=args.cores,
                   say=(lambda *_: None) if args.quiet else print)
    print(report.times(res))
    print(f"wrote {report.write(res)}")
    if not res.ok:
        raise SiloopError("the shuttle is not clean: see docs/reports/shuttle.md")


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(
        prog="siloop",
        description="siloop: draw, verify, characterise and strike-test an upset-tolerant "
                    "standard-cell library for IHP SG13G2.")
    sub = p.add_subparsers(dest="command", metavar="COMMAND")
    sub.required = True

    r = sub.add_parser(
        "ring", help="enumerate the state graphs of the self-starting dividers",
        description="Build the full state graph (all 2^K start states) of each divide-by-N or "
                    "N/N+1 divider, check it has exactly one loop of the right length through the "
                    "all-zero state, and write loop, longest transient and worst start state.")
    r.add_argument("--n", required=True,
                   help="dividers: N, A..B or N/N+1, comma separated (e.g. 2..7,10/11)")
    r.add_argument("--out", default="tests/cases/ring.json", help="json to write (default: %(default)s)")
    r.add_argument("--quiet", action="store_true", help="no progress lines")
    r.set_defaults(func=_ring)

    ru = sub.add_parser(
        "rules", help="read the kit DRC deck into rules/sg13g2.toml",
        description="Read every rule value the generator uses from the kit's own KLayout DRC deck "
                    "(its JSON tech file and the extra deck), each tagged with its rule name and "
                    "source, and write rules/sg13g2.toml atomically.")
    ru.add_argument("--kit", required=True, help="the kit folder, e.g. $PDK_ROOT/ihp-sg13g2")
    ru.add_argument("--out", default="rules/sg13g2.toml", help="toml to write (default: %(default)s)")
    ru.set_defaults(func=_rules)

    tp = sub.add_parser("template", help="write docs/template.md (the template and its derivations)",
                        description="Derive the 5.04 um template from rules/sg13g2.toml and "
                                    "rules/hardening.toml and write docs/template.md.")
    tp.set_defaults(func=_template)

    rp = sub.add_parser("report", help="write docs/reports/cells.md (area vs kit, DRC/LVS status)",
                        description="Write docs/reports/cells.md from the built cells, the last kit "
                                    "DRC/LVS runs under build/, and the kit LEF.")
    rp.set_defaults(func=_report)

    b = sub.add_parser(
        "build", help="generate cell layouts (GDS) and views (CDL, LEF, Verilog)",
        description="Generate each cell's GDS and views into build/cells/CELL/ (cached by a hash of "
                    "the inputs, in parallel) and the library views build/views/siloop.{cdl,lef,v}.")
    b.add_argument("cell", help="a cell name (e.g. sl_inv_1) or 'all'")
    _parallel(b)
    b.set_defaults(func=_build)

    s = sub.add_parser(
        "strike", help="critical charge per node (CELL) or divider recovery after a strike (div7)",
        description="CELL: Magic-extract the cell (RC), put double-exponential current pulses on "
                    "every drain node in every stable state, find the critical charge by bisection "
                    "(worst over the tau sweep); writes build/strike/CELL/<corner>.json and "
                    "docs/reports/strike/CELL.md. div7: strike each Q of the transistor-level "
                    "divide-by-7 and check FB_CLK is back in its loop within the `ring` bound.")
    s.add_argument("target", help="a cell (ours or a kit sg13g2_* cell) or div7")
    s.add_argument("--corner", default="typ", help="typ, slow, fast or a comma list (default: %(default)s)")
    s.add_argument("--node", action="append", default=None, help="strike only this net (repeatable)")
    s.add_argument("--charge", type=float, default=None,
                   help="div7: strike charge in fC (default: 2 x the flip-flop's largest finite Qcrit)")
    _parallel(s)
    s.set_defaults(func=_strike)

    h = sub.add_parser(
        "hardening", help="run our hardening deck (guard rings, tap distance, storage drains)",
        description="Run tech/klayout/siloop_hardening.drc (KLayout, batch) against rules/hardening.toml "
                    "on a built cell, every cell ('all'), the abutment array ('array') or a GDS file "
                    "(with --top). Non-zero exit if any layout has a violation.")
    h.add_argument("target", help="a cell, 'all', 'array' or FILE.gds")
    h.add_argument("--top", default=None, help="top cell of FILE.gds")
    h.set_defaults(func=_hardening)

    dm = sub.add_parser(
        "damage", help="damage tests: every damaged copy must fail one of our checks",
        description="Apply the damage set to copies of the built cells, the abutment strip, the storage "
                    "case and the div7 definition under build/damage/; put every copy and every undamaged "
                    "cell in one batch and run the kit DRC, the kit LVS, our deck and Magic + Netgen once "
                    "over it (every check on every copy); write docs/reports/damage.md. Non-zero exit if "
                    "any damage survives or a control fails.")
    dm.add_argument("--cells", default=None, help="comma list of cells (default: all, plus strip, storage case, div7 "
                                                   "and the pair array; the report is written only for the full run)")
    dm.add_argument("--quiet", action="store_true", help="no progress lines")
    dm.set_defaults(func=_damage)

    li = sub.add_parser(
        "lib", help="characterise the cells into Liberty (build/lib/siloop_<corner>.lib)",
        description="Characterise each cell from its Magic R+C extraction (every capacitor once) in "
                    "ngspice (NLDM delay and transition, internal and leakage power, pin capacitance, "
                    "setup/hold, tristate timing; a flip-flop's clock and data pin power with Q held "
                    "and min_pulse_width) at each corner, in parallel and cached under build/lib, and write "
                    "build/lib/siloop_<corner>.lib once every cell succeeded (`siloop publish` "
                    "copies them to lib/).")
    li.add_argument("--corner", default="typ", help="comma-separated corners: typ, slow, fast (default: %(default)s)")
    li.add_argument("cells", nargs="*", help="cells to characterise (default: the whole catalogue)")
    li.add_argument("--update", action="store_true",
                    help="replace only these cells in a copy of the committed lib/siloop_<corner>.lib (the others are kept)")
    _parallel(li)
    li.set_defaults(func=_lib)

    kc = sub.add_parser(
        "kitcompare", help="the engine on the kit's cells beside the kit Liberty (docs/reports/lib_vs_kit.md)",
        description="Extract sg13g2_inv_1, nor2_1, mux2_1, dfrbpq_1 and ebufn_2 from the kit GDS with "
                    "Magic, characterise them at typ with `siloop lib`'s engine on the kit Liberty's own "
                    "grid, compare every entry with the kit's typ Liberty, and write the record "
                    "docs/reports/lib_vs_kit.json and its report docs/reports/lib_vs_kit.md (stamped with "
                    "the input key CI recomputes).")
    _parallel(kc)
    kc.set_defaults(func=_kitcompare)

    lc = sub.add_parser(
        "libcheck", help="the committed Liberty beside an independent bench (build/reports/libcheck.md)",
        description="Simulate each cell afresh with a bench that shares no code with the characteriser "
                    "(its own Liberty reader, decks, stimulus and measurement, on Magic's C-only "
                    "extraction), planned from the cell specs: every arc of every cell at the two ends "
                    "of its table (an arc the file lacks is a failed row), every pin's "
                    "capacitance, every input state's function, three_state and leakage, a flip-flop's "
                    "clock arc, setup and hold, clock and data pin power with Q held and min_pulse_width; and the same bench on two kit cells against the kit "
                    "Liberty. Writes build/reports/libcheck.md (`siloop publish` copies it to docs/reports). "
                    "Non-zero exit if an entry of ours lies outside its limit.")
    lc.add_argument("--corner", default="typ,slow", help="comma-separated corners (default: %(default)s)")
    lc.add_argument("--cells", default=None, help="comma list of our cells (default: every cell)")
    lc.add_argument("--no-kit", action="store_true", help="skip the calibration on kit cells")
    _parallel(lc)
    lc.set_defaults(func=_libcheck)

    pu = sub.add_parser(
        "publish", help="copy the built Liberty and views into lib/ (the committed views)",
        description="Copy build/lib/siloop_<corner>.lib (those `siloop lib` wrote) over lib/, then "
                    "regenerate the views (their Verilog specify delays come from the typ Liberty) "
                    "and copy build/views/siloop.{cdl,lef,v} over lib/, and the reports tests wrote in "
                    "build/reports/ over docs/reports/. The only command that writes lib/.")
    pu.set_defaults(func=_publish)

    rl = sub.add_parser(
        "release", help="a versioned bundle of the views in build/release/ (refused while docs/unmet.md has rows)",
        description="Refuse while docs/unmet.md lists an unmet figure or a committed view is not current; "
                    "else bundle LEF, Liberty, GDS, CDL, Verilog and the datasheets into "
                    "build/release/siloop-VERSION/ (with a MANIFEST of sha256 sums) and a .tar.gz.")
    rl.add_argument("--version", default=None, help="bundle version (default: the package version)")
    rl.add_argument("--quiet", action="store_true", help="no progress lines")
    rl.set_defaults(func=_release)
    sh = sub.add_parser(
        "shuttle", help="place, route, fill and sign off the divider bank (docs/reports/shuttle.md)",
        description="Generate the divider bank from siloop.ring and our cells, run ORFS with our "
                    "own platform (floorplan, PDN, place, CTS, route), the kit filler, the kit DRC "
                    "with density and antenna, the kit LVS (deep), an Icarus simulation of the "
                    "routed netlist and, at typ, slow and fast, OpenRCX with that corner's kit rules and "
                    "OpenSTA with its Liberty; write docs/reports/shuttle.md. Exits non-zero unless "
                    "every catalogue cell is in the routed block, DRC is clean, LVS matches, every divider shows its period, setup is met at slow, hold "
                    "at fast, and no corner has a max_transition or max_capacitance violation.")
    sh.add_argument("--lib-dir", default="lib", help="folder with siloop_{typ,slow,fast}.lib (default: %(default)s)")
    sh.add_argument("--run-dir", default="build/shuttle", help="work folder (default: %(default)s)")
    sh.add_argument("--cores", type=int, default=3, help="threads for the flow and DRC (default: %(default)s)")
    sh.add_argument("--netlist", action="store_true", help="only write blocks/divbank/divbank.v")
    sh.add_argument("--quiet", action="store_true", help="no progress lines")
    sh.set_defaults(func=_shuttle)

    ds = sub.add_parser(
        "datasheet", help="write docs/datasheets/CELL.md: each cell beside the nearest kit cell",
        description="Measure the cell and its kit cell with the same engine (Magic RC extraction, "
                    "ngspice) at one slew and load at typ and slow, strike both at typ, render the layout "
                    "with KLayout, and write docs/datasheets/CELL.md, its json and the index README.md.")
    ds.add_argument("target", help="a cell of ours or 'all'")
    ds.add_argument("--qcrit-budget", type=int, default=None,
                    help="strike cases per cell above which its critical charge is marked pending (default: no limit)")
    _parallel(ds)
    ds.set_defaults(func=_datasheet)
    return p


def main(argv: list[str] | None = None) -> int:
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        args.func(args)
    except SiloopError as e:
        print(f"siloop {args.command}: error: {e}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"siloop {args.command}: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
