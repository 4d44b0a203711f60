"""The damage matrix's checks that run in this process, not in the batch: the LEF-vs-GDS check
(``verify.lefcheck``) and the XOR against the kit's cells (``verify.kitxor``).

Both apply to the catalogue cells: to every copy whose layout differs from its cell's (the LEF
check reads the committed ``lib/siloop.lef`` against the copy's GDS; the XOR the copy's GDS
against every kit cell) and, for the LEF check, to every damaged copy of the LEF (read against
the cell's built GDS). A copy of the netlist alone, the strip, the storage case and the divider
are n/a. Each undamaged cell is judged the same way (its twin); a check that raises on a copy
gives that copy no verdict (neither a pass nor a catch).
"""

from __future__ import annotations

from pathlib import Path

from siloop.batch.verdict import MemberVerdict
from siloop.build import LIB_DIR, cell_dir
from siloop.errors import SiloopError

COMMITTED_LEF = LIB_DIR / "siloop.lef"


class LocalChecks:
    """LEF and XOR verdicts of damaged copies and their undamaged cells, each computed once."""

    def __init__(self, lef: Path = COMMITTED_LEF):
        from siloop.cells import catalogue
        self.cells = set(catalogue())
        self.lef = lef
        self._memo: dict[tuple, object] = {}
        self.closest: dict[str, object] = {}        # cell -> kitxor.Closest of the undamaged cell

    def _gds(self, cell: str) -> Path:
        return cell_dir(cell) / f"{cell}.gds"

    def _lef(self, name: str, lef: Path, cell: str, gds: Path, top: str) -> MemberVerdict:
        """MACRO ``cell`` of ``lef`` against cell ``top`` of ``gds``; no verdict if either cannot
        be read or the MACRO is missing. The committed LEF is read once."""
        from siloop.verify import lefcheck
        try:
            macros = (self._once(("read",), lambda: lefcheck.read_lef(lef)) if lef == self.lef
                      else lefcheck.read_lef(lef))
            if cell not in macros:
                raise SiloopError(f"no MACRO {cell} in {lef}")
            problems = lefcheck.check_macro(macros[cell], gds, top)
        except SiloopError as exc:
            return MemberVerdict("lef", name, error=str(exc))
        return MemberVerdict("lef", name, bool(problems), "; ".join(problems)[:200],
                             {"LEF": len(problems)} if problems else {})

    def _xor(self, name: str, gds: Path, top: str) -> MemberVerdict:
        """An undamaged cell: its closest kit cell, found in full (the report lists it). A copy:
        only whether some kit cell lies within the limit (exact, and cheaper)."""
        from siloop.verify import kitxor
        full = name in self.cells
        try:
            c = kitxor.closest(gds, top, within=None if full else kitxor.LIMIT)
        except SiloopError as exc:
            return MemberVerdict("xor", name, error=str(exc))
        if full:
            self.closest[name] = c
        if c is None:
            return MemberVerdict("xor", name, False, f"no kit cell within {100 * kitxor.LIMIT:g} %")
        return MemberVerdict("xor", name, c.failed,
                             f"closest {c.kit_cell} {c.orientation} {c.corner}: {100 * c.ratio:.1f} %",
                             {"XOR": 1} if c.failed else {})

    def _once(self, key: tuple, fn):
        if key not in self._memo:
            self._memo[key] = fn()
        return self._memo[key]

    def baseline(self, check: str, cell: str) -> MemberVerdict:
        """The undamaged ``cell`` under ``check``."""
        gds = self._gds(cell)
        if check == "lef":
            return self._once(("lef", cell), lambda: self._lef(cell, self.lef, cell, gds, cell))
        return self._once(("xor", cell), lambda: self._xor(cell, gds, cell))

    def judge(self, check: str, target: str, made) -> tuple[MemberVerdict | None, MemberVerdict | None]:
        """(verdict of the copy ``made`` of ``target``, verdict of ``target``); (None, None): n/a."""
        if target not in self.cells:
            return None, None
        if check == "lef" and made.lef is not None:         # a damaged LEF, the built cell
            return self._lef(target, made.lef, target, self._gds(target), target), self.baseline(check, target)
        m = made.member
        if m is None or Path(m.gds) == self._gds(target):   # no layout of its own
            return None, None
        if check == "lef":                                   # the committed LEF, a damaged layout
            return self._lef(m.name, self.lef, target, m.gds, m.top), self.baseline(check, target)
        return self._once(("xor", m.name, str(m.gds), m.top), lambda: self._xor(m.name, m.gds, m.top)), \
            self.baseline(check, target)
