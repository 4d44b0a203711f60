"""Where each cell group of a Liberty file came from, written into the group itself.

The writer puts one comment line right after `cell (NAME) {`:

    /* siloop lib: inputs <key> sha256 <digest> */

`key` is the characterisation task's input hash (the cell's RC-extracted netlist and function,
the corner, thresholds, grids and the engine's simulation sources: `characterise.Task.key`);
`digest` is the SHA-256 (first 16 hex digits) of the group's text without this line. A test
recomputes both: a group whose text was edited after the engine wrote it fails on the digest,
a group whose cell, corner or engine changed since it was characterised fails on the key.
"""

from __future__ import annotations

import hashlib
import re

from ..errors import SiloopError

_LINE = re.compile(r"^    /\* siloop lib: inputs (\w+) sha256 (\w+) \*/\n", re.M)


def digest(body: str) -> str:
    return hashlib.sha256(body.encode()).hexdigest()[:16]


def stamp(lines: list[str], key: str) -> list[str]:
    """The cell group `lines` (first line `  cell (X) {`) with the provenance line inserted."""
    if not key:
        raise SiloopError(f"{lines[0].strip()}: record has no input key")
    body = "\n".join(lines) + "\n"
    return lines[:1] + [f"    /* siloop lib: inputs {key} sha256 {digest(body)} */"] + lines[1:]


def read(group: str) -> tuple[str, str, str]:
    """(key, recorded digest, digest of the text now) of one cell group's text (merge.split)."""
    m = _LINE.search(group)
    if not m:
        raise SiloopError(f"no provenance line in {group.splitlines()[0].strip()}")
    body = group[:m.start()] + group[m.end():]
    return m[1], m[2], digest(body)


def audit(text: str, keys: dict[str, str], head: str) -> list[str]:
    """Problems of a Liberty file against the engine now: its header must be `head` (what the
    writer gives for these corner, thresholds and grids), it must hold exactly the cells of
    `keys` ({cell: the task key now}), each group unedited and characterised from those inputs."""
    from .merge import split
    have_head, groups = split(text)
    out = [] if have_head == head else ["the header is not what the writer gives for this corner and grid"]
    out += [f"{c}: missing" for c in keys if c not in groups]
    out += [f"{c}: not in the catalogue" for c in groups if c not in keys]
    for cell, group in groups.items():
        if cell not in keys:
            continue
        key, recorded, now = read(group)
        if recorded != now:
            out.append(f"{cell}: its text was changed after the engine wrote it (sha256 {now}, recorded {recorded})")
        if key != keys[cell]:
            out.append(f"{cell}: characterised from other inputs ({key}; now {keys[cell]}): "
                       f"run `siloop lib --update {cell}`, then `siloop publish`")
    return out
