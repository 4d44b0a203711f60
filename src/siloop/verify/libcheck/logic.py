"""Liberty Boolean expressions, read and evaluated by the bench's own parser; the product term of
one state (a `when` that names it).

Operators as the Liberty reference gives them: ``!`` (prefix) and ``'`` (postfix) not; ``&``,
``*`` or a space: and; ``^``: exclusive or; ``|`` or ``+``: or; parentheses; the constants 0
and 1. Precedence from loosest, as the Liberty reference orders it: or, and, exclusive or, not.
"""

from __future__ import annotations

import re
from itertools import product

from siloop.errors import SiloopError

_TOK = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*^|+()])")


def _tokens(expr: str) -> list[str]:
    out, i = [], 0
    expr = expr.strip()
    while i < len(expr):
        m = _TOK.match(expr, i)
        if not m:
            raise SiloopError(f"libcheck: cannot read the expression {expr!r} at {expr[i:]!r}")
        out.append(m.group(1))
        i = m.end()
        while i < len(expr) and expr[i] == " ":
            i += 1
            # a space between two operands is an and
            if i < len(expr) and out and (out[-1] not in "!&*^|+(") and re.match(r"[A-Za-z_01!(]", expr[i]):
                out.append("&")
    return out


def parse(expr: str):
    """A callable {name: 0/1} -> 0/1, and the names it reads."""
    toks, pos, names = _tokens(expr), 0, []

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def orexp():
        f = andexp()
        while peek() in ("|", "+"):
            take()
            a, b = f, andexp()
            f = (lambda a, b: lambda v: a(v) | b(v))(a, b)
        return f

    def andexp():
        f = xorexp()
        while peek() in ("&", "*"):
            take()
            a, b = f, xorexp()
            f = (lambda a, b: lambda v: a(v) & b(v))(a, b)
        return f

    def xorexp():
        f = notexp()
        while peek() == "^":
            take()
            a, b = f, notexp()
            f = (lambda a, b: lambda v: a(v) ^ b(v))(a, b)
        return f

    def notexp():
        if peek() == "!":
            take()
            a = notexp()
            f = lambda v: 1 - a(v)
        else:
            f = atom()
        while peek() == "'":
            take()
            f = (lambda a: lambda v: 1 - a(v))(f)
        return f

    def atom():
        t = take() if peek() is not None else None
        if t == "(":
            f = orexp()
            if peek() != ")":
                raise SiloopError(f"libcheck: unbalanced parentheses in {expr!r}")
            take()
            return f
        if t in ("0", "1"):
            c = int(t)
            return lambda v: c
        if t is None or not re.fullmatch(r"[A-Za-z_][\w\[\]]*", t):
            raise SiloopError(f"libcheck: expression {expr!r}: unexpected {t!r}")
        if t not in names:
            names.append(t)

        def read(v, t=t):
            if t not in v:
                raise SiloopError(f"libcheck: expression {expr!r} reads {t}, which has no value")
            return v[t]
        return read

    f = orexp()
    if pos != len(toks):
        raise SiloopError(f"libcheck: expression {expr!r}: unexpected {toks[pos]!r}")
    return f, names


def evaluate(expr: str, values: dict[str, int]) -> int:
    return parse(expr)[0](values)


def vectors(pins: list[str]):
    """Every assignment of ``pins`` (first pin the most significant), as dicts."""
    for bits in product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def term(state: dict[str, int]) -> str:
    """The product term true in exactly ``state`` (``{"D": 0, "Q": 1}`` -> ``"!D&Q"``), in its order."""
    return "&".join(("" if v else "!") + p for p, v in state.items())


def holds_only_in(expr: str, state: dict[str, int]) -> bool:
    """``expr``, over every assignment of the pins of ``state``, is true in ``state`` and in no
    other (``"(D * !Q)"`` holds only in {D: 1, Q: 0}); an expression reading another pin raises."""
    f, _ = parse(expr)
    return all(bool(f(v)) == (v == state) for v in vectors(list(state)))
