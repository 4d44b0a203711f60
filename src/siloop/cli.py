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
