"""Boolean functions of pins in Verilog (~ & | ^) or Liberty (! * + & | ^, juxtaposition) syntax.

Evaluation on 0/1 values, the set of pins a function reads, and Liberty spelling of an expression.
"""

from __future__ import annotations

import re

from siloop.errors import SiloopError

_TOK = re.compile(r"\s*(1'b[01]|[01]\b|[A-Za-z_][\w\[\]]*|[()!~&*|+^'])")


def tokens(expr: str) -> list[str]:
    out, pos, text = [], 0, expr.strip().strip('"')
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                break
            raise SiloopError(f"function {expr!r}: cannot parse at {text[pos:]!r}")
        out.append(m.group(1))
        pos = m.end()
    return out


def _python(expr: str, values: dict[str, int]) -> str:
    """A Python bitwise expression; Liberty's postfix ' (negation) and juxtaposition (AND) handled."""
    toks = tokens(expr)
    parts: list[str] = []
    prev_operand = False
    for tok in toks:
        is_operand = tok[0].isalnum() or tok[0] == "_" or tok == "("
        if is_operand and prev_operand:
            parts.append("&")                       # Liberty: "A B" means A AND B
        if tok in ("1'b0", "0"):
            parts.append("0")
        elif tok in ("1'b1", "1"):
            parts.append("1")
        elif tok[0].isalpha() or tok[0] == "_":
            if tok not in values:
                raise SiloopError(f"function {expr!r}: unknown pin {tok!r}")
            parts.append(str(int(values[tok]) & 1))
        elif tok in ("!", "~"):
            parts.append("~")
        elif tok in ("*", "&"):
            parts.append("&")
        elif tok in ("+", "|"):
            parts.append("|")
        elif tok == "'":
            if parts[-1] != ")":
                parts[-1] = f"(~{parts[-1]})"
            else:                                   # negate the whole group just closed
                depth, i = 0, len(parts) - 1
                while i >= 0:
                    depth += parts[i] == ")"
                    depth -= parts[i] == "("
                    if depth == 0:
                        break
                    i -= 1
                parts[i:] = ["(~", *parts[i:], ")"]
        else:
            parts.append(tok)
        prev_operand = tok not in ("!", "~", "*", "&", "+", "|", "^", "(")
    return " ".join(parts)


def evaluate(expr: str, values: dict[str, int]) -> int:
    """0/1 value of ``expr`` (Python's ~ & ^ | have Verilog's precedence; masked to one bit)."""
    py = _python(expr, values)
    try:
        return eval(py, {"__builtins__": {}}, {}) & 1      # tokens checked above
    except SyntaxError:
        raise SiloopError(f"function {expr!r}: syntax error") from None


def support(expr: str) -> set[str]:
    return {t for t in tokens(expr) if (t[0].isalpha() or t[0] == "_") and not t.startswith("1'")}


def to_liberty(expr: str) -> str:
    """Verilog/Liberty expression -> Liberty spelling (! & | ^)."""
    out = []
    for tok in tokens(expr):
        out.append({"~": "!", "*": "&", "+": "|", "1'b0": "0", "1'b1": "1"}.get(tok, tok))
    text = " ".join(out)
    return re.sub(r"([(!]) ", r"\1", text).replace(" )", ")")
