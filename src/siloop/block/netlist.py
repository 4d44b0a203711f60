"""Gate-level netlist of the divider bank, generated from `ring.Divider` and the cell catalogue.

Every divider of the bank is a shift register of flip-flops whose first flip-flop takes the NOR
of its taps (the MC gate an sl_and2_1), exactly as `Divider.nor_inputs` / `and_gate` describe; its
FB_CLK (Q[K-1]) drives the shared bus through a tristate driver.  SEL[2:0] picks the driver; the
code after the last divider drives the bus low (its data a SEL literal that is 0 for that code),
so the bus never floats.  Each SEL bit enters through a buffer (it fans out to eight gates or
more).  The one-hot enables come from sl_mux4_1 (constant data, SEL[1:0] as selects) gated by
SEL[2] in a 2:1 mux with a constant 0 (sl_and2_1 when no sl_mux2 is usable) when sl_mux4_1 is in
the catalogue, else from an sl_nor3_1 of SEL literals.  One decap per bus driver is a netlist
instance: a decap carries Metal2 of its own, so it is placed before routing, never as a filler
put in after it (the flow's fillers are the fill cells, platform.fill_cells).

Every role takes its cell from a family (`Cells`): the catalogue cells of one kind, pins and
function, which differ only in drive.  A family's usable cells are handed out in turn, across
all the roles of that function, so the bank places each of them once it has as many such roles
as the family has cells:
- each divider's flip-flops are one cell of the flip-flop family, the next for the next divider;
- the bus drivers are every usable tristate cell in turn (catalogue order); an inverting one
  (Z = ~A) takes its data through an inverter, so the bus keeps its sense;
- inverters, SEL buffers, the 2:1 muxes of the enables and the decaps likewise.
A function whose family has no usable cell keeps its first-choice cell, which `cut_missing`
then cuts (a stand-in run).  `usable` is the set of cells the block may use (built,
characterised, every signal pin reachable by a via, see verify.pinaccess).  Where the
first-choice cell of a NOR or AND is not usable, the same function is built from usable cells:
a NOR becomes NOR2(OR(rest), last) with OR = inv(NOR), and AND2 becomes NOR2 of inverted inputs.
The choices are recorded in `Block.notes`.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from ..errors import SiloopError
from ..ring import Divider, parse_n

BANK = "2..7,10/11"
FF, INV, BUF, AND2, MUX2, MUX4 = "sl_dff_1", "sl_inv_1", "sl_buf_2", "sl_and2_1", "sl_mux2_1", "sl_mux4_1"
NOR2, NOR3, DECAP, EBUF = "sl_nor2_1", "sl_nor3_1", "sl_decap_4", "sl_ebuf_2"
NOR_BY_WIDTH = {1: ("sl_inv_1", ("A",), "Y"), 2: ("sl_nor2_1", ("A", "B"), "Y"),
                3: ("sl_nor3_1", ("A", "B", "C"), "Y"), 4: ("sl_nor4_1", ("A", "B", "C", "D"), "Y")}


def _drive(name: str) -> int:
    m = re.search(r"_(\d+)$", name)
    return int(m[1]) if m else 0


class Cells:
    """The catalogue's cells by family (same kind, pins, function, clock and enable; any drive),
    and the usable ones handed out in turn by `take`."""

    def __init__(self, usable: set[str]):
        from ..cells import catalogue
        self.specs = catalogue()
        self.usable = set(usable)
        groups: dict[tuple, list[str]] = {}
        for n, s in self.specs.items():
            key = (s.kind, s.inputs, s.outputs, tuple(sorted(s.function.items())), s.clock, s.enable)
            groups.setdefault(key, []).append(n)
        self._family = {n: tuple(sorted(names, key=lambda c: (_drive(c), c)))
                        for names in groups.values() for n in names}
        self._turn: dict[tuple[str, ...], int] = {}

    def family(self, cell: str) -> list[str]:
        """The usable cells of `cell`'s family, smallest drive first."""
        if cell not in self._family:
            raise SiloopError(f"{cell} is not a catalogue cell")
        return [c for c in self._family[cell] if c in self.usable]

    def has(self, cell: str) -> bool:
        return bool(self.family(cell))

    def take(self, cell: str) -> str:
        """The next usable cell of `cell`'s family (in turn); `cell` itself if none is usable."""
        fam = self.family(cell)
        if not fam:
            return cell
        key = self._family[cell]
        turn = self._turn.get(key, 0)
        self._turn[key] = turn + 1
        return fam[turn % len(fam)]

    def of_kind(self, kind: str) -> list[str]:
        """Usable cells of one kind, in catalogue order."""
        from ..cells import of_kind
        return [n for n in of_kind(kind) if n in self.usable]


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict[str, str]          # pin -> net
    outputs: tuple[str, ...]


@dataclass
class Block:
    name: str
    inputs: list[str]
    outputs: list[str]
    insts: list[Inst] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)

    def add(self, name: str, cell: str, outputs: tuple[str, ...], **pins: str) -> None:
        self.insts.append(Inst(name, cell, dict(pins), outputs))

    def cells_used(self) -> set[str]:
        return {i.cell for i in self.insts}

    def driven(self, net: str) -> bool:
        return any(i.pins.get(o) == net for i in self.insts for o in i.outputs)


def net_name(d: Divider) -> str:
    return f"div{d.n}_{d.n + 1}" if d.dual else f"div{d.n}"


def add_inv(b: Block, name: str, a: str, out: str, cells: Cells) -> None:
    b.add(name, cells.take(INV), ("Y",), A=a, Y=out)


def add_and2(b: Block, name: str, a: str, c: str, out: str, cells: Cells) -> None:
    """out = a & c: sl_and2_1, or NOR2(~a, ~c) when sl_and2_1 is not usable."""
    if cells.has(AND2):
        b.add(name, cells.take(AND2), ("X",), A=a, B=c, X=out)
        return
    add_inv(b, f"{name}_ia", a, f"{out}_na", cells)
    add_inv(b, f"{name}_ic", c, f"{out}_nc", cells)
    b.add(name, cells.take(NOR2), ("Y",), A=f"{out}_na", B=f"{out}_nc", Y=out)


def add_nor(b: Block, name: str, ins: list[str], out: str, cells: Cells) -> None:
    """out = NOR(ins) with the library's NOR of that width, or NOR2(OR(ins[:-1]), ins[-1])."""
    if len(ins) not in NOR_BY_WIDTH:
        raise SiloopError(f"{name}: a NOR of {len(ins)} inputs; the library has 1 to 4")
    cell, pins, y = NOR_BY_WIDTH[len(ins)]
    if cells.has(cell) or len(ins) <= 2:
        b.add(name, cells.take(cell), (y,), **dict(zip(pins, ins)), **{y: out})
        return
    add_nor(b, f"{name}_r", ins[:-1], f"{out}_r", cells)
    add_inv(b, f"{name}_or", f"{out}_r", f"{out}_o", cells)
    b.add(name, cells.take(NOR2), ("Y",), A=f"{out}_o", B=ins[-1], Y=out)


def add_divider(b: Block, d: Divider, cells: Cells, clk: str = "clk", mc: str = "mc") -> str:
    """Flip-flops (one cell of the flip-flop family), NOR and MC gate of one divider; returns
    its FB_CLK net (Q[K-1])."""
    p = net_name(d)
    q = [f"{p}_q{i}" for i in range(d.k)]
    fb = f"{p}_fb"
    ff = cells.take(FF)
    for i in range(d.k):
        b.add(f"{p}_ff{i}", ff, ("Q",), D=fb if i == d.k - 1 else q[i + 1], CLK=clk, Q=q[i])
    taps = []
    for i in d.nor_inputs:
        if d.and_gate is not None and d.and_gate[0] == i:
            gate_in = mc
            if d.and_gate[1]:
                gate_in = f"{p}_mcb"
                add_inv(b, f"{p}_mcinv", mc, gate_in, cells)
            add_and2(b, f"{p}_and", q[i], gate_in, f"{p}_g{i}", cells)
            taps.append(f"{p}_g{i}")
        else:
            taps.append(q[i])
    add_nor(b, f"{p}_nor", taps, fb, cells)
    return q[d.k - 1]


def sel_inverted(b: Block, j: int, sel: list[str], cells: Cells) -> str:
    """The net sel_n{j} = ~SEL[j], with its inverter added the first time it is asked for."""
    out = f"sel_n{j}"
    if not b.driven(out):
        add_inv(b, f"sel_inv{j}", sel[j], out, cells)
    return out


def add_select(b: Block, count: int, cells: Cells) -> tuple[list[str], list[str]]:
    """One-hot enables en0..en{count-1} from SEL, and the SEL nets the logic reads (each bit
    through a buffer when a buffer is usable); mux4-based if sl_mux4_1 is usable, else NOR3."""
    if count > 8:
        raise SiloopError(f"{count} bus drivers: the select decoder takes 3 bits (8 codes)")
    sel = [f"sel[{j}]" for j in range(3)]
    if cells.has(BUF):
        for j in range(3):
            b.add(f"sel_buf{j}", cells.take(BUF), ("X",), A=sel[j], X=f"sel_b{j}")
        sel = [f"sel_b{j}" for j in range(3)]
        b.notes.append("SEL buffers: " + ", ".join(i.cell for i in b.insts if i.name.startswith("sel_buf")))
    en = [f"en{i}" for i in range(count)]
    if cells.has(MUX4):
        gate = "2:1 muxes with a constant 0" if cells.has(MUX2) else "sl_and2_1"
        b.notes.append(f"select logic: sl_mux4_1 (constant data, S0/S1 = SEL[1:0]) gated by SEL[2] in {gate}")
        b.add("tie_hi", "sl_tiehi", ("L_HI",), L_HI="one")
        b.add("tie_lo_sel", "sl_tielo", ("L_LO",), L_LO="zero")
        for i in range(count):
            data = {f"A{j}": ("one" if j == i % 4 else "zero") for j in range(4)}
            b.add(f"sel_mux{i}", cells.take(MUX4), ("X",), **data, S0=sel[0], S1=sel[1], X=f"dec{i}")
            if cells.has(MUX2):         # en = S ? A1 : A0, the code's half of SEL[2] passes dec
                a0, a1 = (f"dec{i}", "zero") if i < 4 else ("zero", f"dec{i}")
                b.add(f"sel_gate{i}", cells.take(MUX2), ("X",), A0=a0, A1=a1, S=sel[2], X=en[i])
            else:
                lit = sel_inverted(b, 2, sel, cells) if i < 4 else sel[2]
                add_and2(b, f"sel_and{i}", f"dec{i}", lit, en[i], cells)
    else:
        b.notes.append("select logic: sl_nor3_1 of SEL literals (sl_mux4_1 is not usable yet)")
        for i in range(count):
            # en_i = AND of the literals of code i = NOR of their complements
            lits = [sel_inverted(b, j, sel, cells) if (i >> j) & 1 else sel[j] for j in range(3)]
            b.add(f"sel_nor{i}", cells.take(NOR3), ("Y",), A=lits[0], B=lits[1], C=lits[2], Y=en[i])
    return en, sel


def add_bus(b: Block, sources: list[str], en: list[str], cells: Cells) -> None:
    """One tristate driver per source onto `bus`, the usable tristate cells in turn; an
    inverting one takes its source through an inverter."""
    tri = cells.of_kind("tristate") or [EBUF]
    used = []
    for i, (src, e) in enumerate(zip(sources, en)):
        cell = tri[i % len(tri)]
        spec = cells.specs[cell]
        (z,), data = spec.outputs, [p for p in spec.inputs if p != spec.enable]
        sense = spec.function[z].replace(" ", "")
        if len(data) != 1 or sense not in (data[0], f"~{data[0]}", f"~({data[0]})"):
            raise SiloopError(f"{cell}: {z} = {spec.function[z]} cannot drive the bus (a buffer or inverter is wanted)")
        if sense != data[0]:
            add_inv(b, f"bus_inv{i}", src, f"bus_d{i}", cells)
            src = f"bus_d{i}"
        b.add(f"bus_drv{i}", cell, (z,), **{data[0]: src, spec.enable: e, z: "bus"})
        used.append(cell + (" (its data inverted)" if sense != data[0] else ""))
    b.notes.append("bus drivers: " + ", ".join(f"{i}={c}" for i, c in enumerate(used)))


def divbank(usable: set[str], spec: str = BANK) -> Block:
    """The divider bank: every divider of `spec` plus a constant-low driver on one bus.

    A flip-flop is always instantiated (the dividers need it); a run without one is a stand-in.
    """
    cells = Cells(usable)
    divs = parse_n(spec)
    b = Block("divbank", inputs=["clk", "mc", "sel[0]", "sel[1]", "sel[2]"], outputs=["bus"])
    fbs = [add_divider(b, d, cells) for d in divs]
    b.notes.append("flip-flops: " + ", ".join(
        f"{d.key} {next(i.cell for i in b.insts if i.name == net_name(d) + '_ff0')}" for d in divs))
    en, sel = add_select(b, len(fbs) + 1, cells)
    # the idle driver's data is a SEL literal that is 0 whenever its code is selected (all ones
    # for the last code): no tie cell, whose pin the router could not always reach
    idle = len(fbs)
    sources = fbs + [sel_inverted(b, max(j for j in range(3) if (idle >> j) & 1), sel, cells)]
    add_bus(b, sources, en, cells)
    if cells.has(DECAP):
        for i in range(len(sources)):
            b.add(f"decap{i}", cells.take(DECAP), ())
        decaps = [i.cell for i in b.insts if i.name.startswith("decap")]
        b.notes.append("decaps: " + ", ".join(f"{c} x{decaps.count(c)}" for c in sorted(set(decaps)))
                       + " (netlist instances, one per bus driver)")
    b.notes.append("bus codes: " + ", ".join(
        f"{i}={d.key}" for i, d in enumerate(divs)) + f", {len(divs)}=low")
    return b


def cut_missing(b: Block, available: set[str]) -> tuple[Block, list[str]]:
    """Stand-in: drop instances of cells not in `available`; their nets become block ports.

    A dropped cell's input nets become block outputs, its output nets block inputs; returns the
    cut block and the names of the cells dropped.  Used only to prove the flow before every cell
    exists; the report says so.
    """
    keep = [i for i in b.insts if i.cell in available]
    gone = [i for i in b.insts if i.cell not in available]
    if not gone:
        return b, []
    driven = {i.pins[o] for i in keep for o in i.outputs}
    read = {n for i in keep for p, n in i.pins.items() if p not in i.outputs}
    new_in, new_out = list(b.inputs), [o for o in b.outputs if o in driven]
    for i in gone:
        for p, n in i.pins.items():
            if p in i.outputs:
                if n in read and n not in new_in and n not in driven:
                    new_in.append(n)
            elif n in driven and n not in new_out and n not in b.inputs:
                new_out.append(n)
    new_in = [n for n in new_in if n in read]
    cut = Block(b.name, new_in, new_out, keep, list(b.notes))
    dropped = sorted({i.cell for i in gone})
    cut.notes.append("stand-in: cut " + ", ".join(dropped) + " (not usable: see the notes above)")
    return cut, dropped
