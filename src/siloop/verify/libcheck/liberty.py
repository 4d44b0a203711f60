"""A Liberty reader of the bench's own: groups, attributes and where each value stands in the text.

It shares nothing with the characteriser (``siloop.charlib``) or with liberty-parser: a small
recursive-descent reader of the Liberty syntax, enough for the files we write and the kit's.

- a group: ``name (args) { ... }``; a simple attribute: ``name : value ;``; a complex attribute:
  ``name (v, v, ...) ;``. Comments (``/* */``) and line continuations (``\\`` at a line's end)
  are skipped.
- every attribute keeps the span (start, end) of its value text, so a damage can rewrite one
  value in a copy of the file and leave every other byte as it was.

Anything else (an unclosed group, a stray token) raises SiloopError naming the line: an unparsed
line is never read past.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from siloop.errors import SiloopError

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*\'\[\]]+|[(){};,:]', re.S)


@dataclass
class Attr:
    name: str
    values: list[str]             # one for a simple attribute, the list for a complex one
    span: tuple[int, int]         # the text from the first value to the last (quotes included)
    line: int


@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    span: tuple[int, int] = (0, 0)    # the group's text, from its name to its closing brace
    attrs: list[Attr] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, name: str) -> Attr | None:
        return next((a for a in self.attrs if a.name == name), None)

    def value(self, name: str, default: str | None = None) -> str | None:
        a = self.attr(name)
        return a.values[0] if a else default

    def number(self, name: str) -> float:
        a = self.attr(name)
        if a is None:
            raise SiloopError(f"Liberty line {self.line}: {self.kind} ({self.name}) has no {name}")
        try:
            return float(a.values[0])
        except ValueError:
            raise SiloopError(f"Liberty line {a.line}: {name} is not a number: {a.values[0]!r}") from None

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise SiloopError(f"Liberty line {self.line}: {self.kind} ({self.name}) has {len(found)} {what} groups, not 1")
        return found[0]


def _unquote(s: str) -> str:
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def _tokens(text: str):
    """(token, start, end, line) over ``text`` without comments and continuations."""
    i, n, line = 0, len(text), 1
    while i < n:
        c = text[i]
        if c == "\n":
            line += 1
            i += 1
        elif c in " \t\r":
            i += 1
        elif c == "\\" and text[i + 1:i + 2] in ("\n", "\r"):
            i += 1
        elif text.startswith("/*", i):
            j = text.find("*/", i + 2)
            if j < 0:
                raise SiloopError(f"Liberty line {line}: comment never closed")
            line += text.count("\n", i, j)
            i = j + 2
        else:
            m = _TOKEN.match(text, i)
            if not m:
                raise SiloopError(f"Liberty line {line}: cannot read {text[i:i + 20]!r}")
            yield m.group(0), m.start(), m.end(), line
            line += m.group(0).count("\n")
            i = m.end()


def parse(text: str) -> Group:
    """The top group (normally ``library``) of a Liberty text."""
    toks = list(_tokens(text))
    pos = 0

    def take(expect: str | None = None):
        nonlocal pos
        if pos >= len(toks):
            last = toks[-1][3] if toks else 1
            raise SiloopError(f"Liberty line {last}: the text ends in the middle of a statement "
                              f"(a group or a parenthesis never closed)")
        t = toks[pos]
        if expect is not None and t[0] != expect:
            raise SiloopError(f"Liberty line {t[3]}: expected {expect!r}, found {t[0]!r}")
        pos += 1
        return t

    def statement(parent: Group | None):
        name, start0, _, line = take()
        if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
            raise SiloopError(f"Liberty line {line}: expected a name, found {name!r}")
        nxt = take()
        if nxt[0] == ":":
            v = take()
            if v[0] in "(){};,":
                raise SiloopError(f"Liberty line {v[3]}: attribute {name} has no value")
            if pos < len(toks) and toks[pos][0] == ";":
                take(";")
            if parent is None:
                raise SiloopError(f"Liberty line {line}: attribute outside any group")
            parent.attrs.append(Attr(name, [_unquote(v[0])], (v[1], v[2]), line))
            return None
        if nxt[0] != "(":
            raise SiloopError(f"Liberty line {nxt[3]}: expected ':' or '(' after {name}, found {nxt[0]!r}")
        args, start, end = [], None, None
        while toks[pos][0] != ")" if pos < len(toks) else False:
            t = take()
            if t[0] == ",":
                continue
            args.append(_unquote(t[0]))
            start = t[1] if start is None else start
            end = t[2]
        take(")")
        if pos < len(toks) and toks[pos][0] == "{":
            take("{")
            g = Group(name, args, line)
            while pos < len(toks) and toks[pos][0] != "}":
                sub = statement(g)
                if sub is not None:
                    g.groups.append(sub)
            g.span = (start0, take("}")[2])
            return g
        if pos < len(toks) and toks[pos][0] == ";":
            take(";")
        if parent is None:
            raise SiloopError(f"Liberty line {line}: attribute outside any group")
        parent.attrs.append(Attr(name, args, (start, end) if start is not None else (0, 0), line))
        return None

    top = statement(None)
    if top is None or pos != len(toks):
        line = toks[pos][3] if pos < len(toks) else 0
        raise SiloopError(f"Liberty line {line}: text after the library group")
    return top


def cell_library(text: str, lib: Group, cell: str, cell_text: str | None = None) -> str:
    """A library text of the header of ``text`` (everything before its first cell) and one cell
    group (``cell_text``, or the cell's own text): the one cell read without the others."""
    cells = lib.sub("cell")
    if not cells:
        raise SiloopError("Liberty has no cell")
    g = lib.one("cell", cell)
    body = text[g.span[0]:g.span[1]] if cell_text is None else cell_text
    return text[:cells[0].span[0]] + body + "\n}\n"


def floats(text: str) -> list[float]:
    """The numbers of one index or values row (``"0.1, 0.2"``)."""
    try:
        return [float(x) for x in text.replace(",", " ").split()]
    except ValueError:
        raise SiloopError(f"Liberty: not a row of numbers: {text!r}") from None


def table(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values[i][j]) of a table group; a scalar table has one point."""
    vals = g.attr("values")
    if vals is None:
        raise SiloopError(f"Liberty line {g.line}: {g.kind} has no values")
    rows = [floats(v) for v in vals.values]
    i1 = floats(g.attr("index_1").values[0]) if g.attr("index_1") else [0.0]
    i2 = floats(g.attr("index_2").values[0]) if g.attr("index_2") else [0.0]
    if len(rows) == 1 and len(i1) > 1 and len(rows[0]) == len(i1) * len(i2):
        flat = rows[0]
        rows = [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise SiloopError(f"Liberty line {g.line}: {g.kind} values are not {len(i1)} x {len(i2)}")
    return i1, i2, rows
