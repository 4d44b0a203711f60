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
        self._macros = None
        self._memo: dict[tuple, MemberVerdict] = {}
        self.closest: dict[str, object] = {}        # cell -> kitxor.Closest of the undamaged cell

    def _gds(self, cell: str) -> Path:
        return cell_dir(cell) / f"{cell}.gds"

    def macros(self):
        from siloop.verify import lefcheck
        if self._macros is None:
            self._macros = lefcheck.read_lef(self.lef)
        return self._macros

    def _lef(self, name: str, macro, gds: Path, top: str) -> MemberVerdict:
        from siloop.verify import lefcheck
        try:
            problems = lefcheck.check_macro(macro, gds, top)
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

    def _once(self, key: tuple, fn) -> MemberVerdict:
        if key not in self._memo:
            self._memo[key] = fn()
        return self._memo[key]

    def baseline(self, check: str, cell: str) -> MemberVerdict:
        """The undamaged ``cell`` under ``check``."""
        gds = self._gds(cell)
        if check == "lef":
            macro = self.macros().get(cell)
            if macro is None:
                return MemberVerdict("lef", cell, error=f"no MACRO {cell} in {self.lef}")
            return self._once(("lef", cell), lambda: self._lef(cell, macro, gds, cell))
        return self._once(("xor", cell), lambda: self._xor(cell, gds, cell))

    def judge(self, check: str, target: str, made) -> tuple[MemberVerdict | None, MemberVerdict | None]:
        """(verdict of the copy ``made`` of ``target``, verdict of ``target``); (None, None): n/a."""
        from siloop.verify import lefcheck
        if target not in self.cells:
            return None, None
        m = made.member
        relaid = m is not None and Path(m.gds) != self._gds(target)
        if check == "lef" and made.lef is not None:
            try:
                macro = lefcheck.read_lef(made.lef).get(target)
            except SiloopError as exc:
                return MemberVerdict("lef", target, error=str(exc)), self.baseline(check, target)
            if macro is None:
                return MemberVerdict("lef", target, error=f"no MACRO {target} in {made.lef}"), self.baseline(check, target)
            return self._lef(target, macro, self._gds(target), target), self.baseline(check, target)
        if not relaid:
            return None, None
        if check == "lef":
            base = self.baseline(check, target)
            macro = self.macros().get(target)
            if macro is None:
                return MemberVerdict("lef", m.name, error=f"no MACRO {target} in {self.lef}"), base
            return self._lef(m.name, macro, m.gds, m.top), base
        return self._once(("xor", m.name, str(m.gds), m.top), lambda: self._xor(m.name, m.gds, m.top)), \
            self.baseline(check, target)
