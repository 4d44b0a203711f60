"""The last line of a committed markdown report: which run made it, from which inputs.

    Made by `siloop strike sl_inv_1 --corner typ,slow,fast` on 2026-12-18 (tree of 8aadca2); inputs <key>, sha256 <digest>.

`key` is the hash of the report's inputs as its writer saw them (`-` when a test regenerates the
whole report instead); `digest` is the SHA-256 (first 16 hex digits) of the text above the line.
A test recomputes both: a report edited after its writer wrote it fails on the digest, one made
from other inputs than the current sources give fails on the key. `body` is the text without the
line, which is what a regenerated report is compared on (its date and tree differ).
"""

from __future__ import annotations

import datetime
import hashlib
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import SiloopError

REPO = Path(__file__).resolve().parents[2]
_LINE = re.compile(r"^Made by `([^`]+)` on (\d{4}-\d\d-\d\d) \(tree of ([^)]+)\); inputs (\S+), sha256 (\w+)\.$")


@dataclass(frozen=True)
class Stamp:
    command: str
    date: str
    tree: str
    key: str
    recorded: str      # the digest the line holds
    now: str           # the digest of the text above it now
    body: str


def digest(body: str) -> str:
    return hashlib.sha256(body.encode()).hexdigest()[:16]


def tree() -> str:
    """HEAD's short hash, with ' with changes' when a tracked file outside the written outputs
    (docs/ and lib/, which the commands themselves rewrite) differs from it."""
    def git(*args):
        return subprocess.run(["git", "-C", str(REPO), *args], capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        return "no git tree"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!docs", ":!lib").stdout.strip()
    return head.stdout.strip() + (" with changes" if dirty else "")


def stamp(body: str, command: str, key: str = "-") -> str:
    """`body` (ending in a newline) with the stamp line appended."""
    if not body.endswith("\n"):
        body += "\n"
    line = (f"Made by `{command}` on {datetime.date.today().isoformat()} (tree of {tree()}); "
            f"inputs {key}, sha256 {digest(body)}.")
    return body + "\n" + line + "\n"


def read(text: str, name: str = "report") -> Stamp:
    """The stamp of a report's text; a missing or garbled last line is an error naming `name`."""
    lines = text.rstrip("\n").split("\n")
    m = _LINE.match(lines[-1]) if lines else None
    if not m or len(lines) < 2 or lines[-2] != "":
        raise SiloopError(f"{name}: its last line is not a `Made by ...` stamp")
    body = "\n".join(lines[:-2]) + "\n"
    return Stamp(m[1], m[2], m[3], m[4], m[5], digest(body), body)


def problems(text: str, key: str, name: str) -> list[str]:
    """Why a committed report is not its writer's output from the inputs `key` (empty: it is)."""
    try:
        st = read(text, name)
    except SiloopError as exc:
        return [str(exc)]
    out = []
    if st.recorded != st.now:
        out.append(f"{name}: its text was changed after `{st.command}` wrote it "
                   f"(sha256 {st.now}, recorded {st.recorded})")
    if st.key != key:
        out.append(f"{name}: made from other inputs than the current sources give ({st.key}; now {key}): "
                   f"run `{st.command}`")
    return out
