"""`siloop ring`: check each requested divider and write the deterministic ring.json."""

from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from .errors import SiloopError
from .fsio import write_atomic
from .ring import check, parse_n

DEFAULT_OUT = Path("tests/cases/ring.json")


def run(spec: str, out: Path = DEFAULT_OUT, quiet: bool = False) -> dict:
    """Enumerate every divider in `spec`; fail (writing nothing) if any is not a correct divider."""
    dividers = parse_n(spec)
    records: dict[str, dict] = {}
    failures: list[str] = []
    for i, d in enumerate(dividers, 1):
        t0 = time.perf_counter()
        rec, problems = check(d)
        records[d.key] = rec
        if not quiet:
            print(f"[{i}/{len(dividers)}] N={d.key}: K={d.k} R={d.r} 2^{d.k} states, "
                  f"{'OK' if not problems else 'WRONG'} ({time.perf_counter() - t0:.2f} s)",
                  file=sys.stderr)
        failures += [f"N={d.key}: {p}" for p in problems]
    if failures:
        raise SiloopError("not a correct divider: " + "; ".join(failures))
    write_atomic(out, json.dumps(records, indent=1, sort_keys=True) + "\n")
    return records
