"""The siloop source files a module depends on, found by reading its imports.

`closure(roots, stop)` follows every `import siloop...` and `from ... import` of the roots (those
inside functions too, read with `ast`, nothing imported) to the modules they name, and theirs, but
not past a module in `stop`: a key that holds some product of those modules by its own digest (an
extracted netlist, say) need not hold their sources. `digest(roots, stop)` is the SHA-256 of the
files reached (stopped modules excluded), each under its path below src/, so a report's key changes
when any code that computes it changes, and not when unrelated code does.
"""

from __future__ import annotations

import ast
import hashlib
from pathlib import Path

SRC = Path(__file__).resolve().parents[1]          # src/


def module_file(mod: str, src: Path = SRC) -> Path | None:
    p = src.joinpath(*mod.split("."))
    if (p / "__init__.py").is_file():
        return p / "__init__.py"
    return p.with_suffix(".py") if p.with_suffix(".py").is_file() else None


def _imports(mod: str, path: Path, src: Path) -> set[str]:
    pkg = mod if path.name == "__init__.py" else mod.rpartition(".")[0]
    out: set[str] = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = pkg.split(".")[:len(pkg.split(".")) - (node.level - 1)]
                name = ".".join(base + ([node.module] if node.module else []))
            else:
                name = node.module or ""
            if name.split(".")[0] != "siloop":
                continue
            out.add(name)
            out.update(f"{name}.{a.name}" for a in node.names if module_file(f"{name}.{a.name}", src))
        elif isinstance(node, ast.Import):
            out.update(a.name for a in node.names if a.name.split(".")[0] == "siloop")
    return out


def closure(roots: tuple[str, ...], stop: frozenset[str] = frozenset(), src: Path = SRC) -> list[str]:
    """Every siloop module reached from `roots` (sorted), the stopped ones not followed or listed."""
    seen: set[str] = set()
    todo = list(roots)
    while todo:
        mod = todo.pop()
        if mod in seen or mod in stop:
            continue
        path = module_file(mod, src)
        if path is None:
            raise ValueError(f"no source file for module {mod}")
        seen.add(mod)
        todo.extend(_imports(mod, path, src))
    return sorted(seen)


def digest(roots: tuple[str, ...], stop: frozenset[str] = frozenset(), src: Path = SRC) -> str:
    h = hashlib.sha256()
    for mod in closure(roots, stop, src):
        path = module_file(mod, src)
        h.update(str(path.relative_to(src)).encode() + b"\0" + path.read_bytes() + b"\0")
    return h.hexdigest()[:16]
