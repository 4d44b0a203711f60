"""Gate-level netlist of the divider bank, generated from `ring.Divider` and the cell catalogue.

Every divider of the bank is a shift register of sl_dff_1 whose first flip-flop takes the NOR of
its taps (the MC gate an sl_and2_1), exactly as `Divider.nor_inputs` / `and_gate` describe; its
FB_CLK (Q[K-1]) drives the shared bus through an sl_ebuf_2.  SEL[2:0] picks the driver; the
code after the last divider drives the bus low (its own sl_ebuf, data an inverted SEL bit that
is 0 for that code), so the bus never floats.  The one-hot enables come from sl_mux4_1 (constant data, SEL[1:0] as selects) and an
sl_and2_1 with SEL[2] when sl_mux4_1 is in the catalogue, else from an sl_nor3_1 of SEL literals.

`usable` is the set of cells the block may use (built, characterised, every signal pin reachable
by a via, see verify.pinaccess).  Where the first-choice cell is not usable, the same function is
built from usable cells: the smallest usable sl_ebuf drives the bus, a NOR whose cell is not
usable becomes NOR2(OR(rest), last) with OR = inv(NOR), and AND2 becomes NOR2 of inverted inputs.
The choices are recorded in `Block.notes`.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import SiloopError
from ..ring import Divider, parse_n

BANK = "2..7,10/11"
FF, INV, AND2, MUX4, NOR2, NOR3 = "sl_dff_1", "sl_inv_1", "sl_and2_1", "sl_mux4_1", "sl_nor2_1", "sl_nor3_1"
EBUFS = ("sl_ebuf_2", "sl_ebuf_4", "sl_ebuf_8")
NOR_BY_WIDTH = {1: ("sl_inv_1", ("A",), "Y"), 2: ("sl_nor2_1", ("A", "B"), "Y"),
                3: ("sl_nor3_1", ("A", "B", "C"), "Y"), 4: ("sl_nor4_1", ("A", "B", "C", "D"), "Y")}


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


def net_name(d: Divider) -> str:
    return f"div{d.n}_{d.n + 1}" if d.dual else f"div{d.n}"


def add_and2(b: Block, name: str, a: str, c: str, out: str, usable: set[str]) -> None:
    """out = a & c: sl_and2_1, or NOR2(~a, ~c) when sl_and2_1 is not usable."""
    if AND2 in usable:
        b.add(name, AND2, ("X",), A=a, B=c, X=out)
        return
    b.add(f"{name}_ia", INV, ("Y",), A=a, Y=f"{out}_na")
    b.add(f"{name}_ic", INV, ("Y",), A=c, Y=f"{out}_nc")
    b.add(name, NOR2, ("Y",), A=f"{out}_na", B=f"{out}_nc", Y=out)


def add_nor(b: Block, name: str, ins: list[str], out: str, usable: set[str]) -> None:
    """out = NOR(ins) with the library's NOR of that width, or NOR2(OR(ins[:-1]), ins[-1])."""
    if len(ins) not in NOR_BY_WIDTH:
        raise SiloopError(f"{name}: a NOR of {len(ins)} inputs; the library has 1 to 4")
    cell, pins, y = NOR_BY_WIDTH[len(ins)]
    if cell in usable or len(ins) <= 2:
        b.add(name, cell, (y,), **dict(zip(pins, ins)), **{y: out})
        return
    add_nor(b, f"{name}_r", ins[:-1], f"{out}_r", usable)
    b.add(f"{name}_or", INV, ("Y",), A=f"{out}_r", Y=f"{out}_o")
    b.add(name, NOR2, ("Y",), A=f"{out}_o", B=ins[-1], Y=out)


def add_divider(b: Block, d: Divider, usable: set[str], clk: str = "clk", mc: str = "mc") -> str:
    """Flip-flops, NOR and MC gate of one divider; returns its FB_CLK net (Q[K-1])."""
    p = net_name(d)
    q = [f"{p}_q{i}" for i in range(d.k)]
    fb = f"{p}_fb"
    for i in range(d.k):
        b.add(f"{p}_ff{i}", FF, ("Q",), D=fb if i == d.k - 1 else q[i + 1], CLK=clk, Q=q[i])
    taps = []
    for i in d.nor_inputs:
        if d.and_gate is not None and d.and_gate[0] == i:
            gate_in = mc
            if d.and_gate[1]:
                gate_in = f"{p}_mcb"
                b.add(f"{p}_mcinv", INV, ("Y",), A=mc, Y=gate_in)
            add_and2(b, f"{p}_and", q[i], gate_in, f"{p}_g{i}", usable)
            taps.append(f"{p}_g{i}")
        else:
            taps.append(q[i])
    add_nor(b, f"{p}_nor", taps, fb, usable)
    return q[d.k - 1]


def add_select(b: Block, count: int, usable: set[str]) -> list[str]:
    """One-hot enables en0..en{count-1} from SEL; mux4-based if sl_mux4_1 is usable, else NOR3."""
    if count > 8:
        raise SiloopError(f"{count} bus drivers: the select decoder takes 3 bits (8 codes)")
    en = [f"en{i}" for i in range(count)]
    if MUX4 in usable:
        b.notes.append("select logic: sl_mux4_1 (constant data, S0/S1 = SEL[1:0]) and sl_and2_1 with SEL[2]")
        b.add("tie_hi", "sl_tiehi", ("L_HI",), L_HI="one")
        b.add("tie_lo_sel", "sl_tielo", ("L_LO",), L_LO="zero")
        b.add("sel_inv2", INV, ("Y",), A="sel[2]", Y="sel_n2")
        for i in range(count):
            data = {f"A{j}": ("one" if j == i % 4 else "zero") for j in range(4)}
            b.add(f"sel_mux{i}", MUX4, ("X",), **data, S0="sel[0]", S1="sel[1]", X=f"dec{i}")
            add_and2(b, f"sel_and{i}", f"dec{i}", "sel_n2" if i < 4 else "sel[2]", en[i], usable)
    else:
        b.notes.append("select logic: sl_nor3_1 of SEL literals (sl_mux4_1 is not usable yet)")
        for j in range(3):
            b.add(f"sel_inv{j}", INV, ("Y",), A=f"sel[{j}]", Y=f"sel_n{j}")
        for i in range(count):
            # en_i = AND of the literals of code i = NOR of their complements
            lits = [f"sel_n{j}" if (i >> j) & 1 else f"sel[{j}]" for j in range(3)]
            b.add(f"sel_nor{i}", NOR3, ("Y",), A=lits[0], B=lits[1], C=lits[2], Y=en[i])
    return en


def divbank(usable: set[str], spec: str = BANK) -> Block:
    """The divider bank: every divider of `spec` plus a constant-low driver on one bus.

    sl_dff_1 is always instantiated (the dividers need it); a run without it is a stand-in.
    """
    divs = parse_n(spec)
    b = Block("divbank", inputs=["clk", "mc", "sel[0]", "sel[1]", "sel[2]"], outputs=["bus"])
    fbs = [add_divider(b, d, usable) for d in divs]
    en = add_select(b, len(fbs) + 1, usable)
    # the idle driver's data is a SEL literal that is 0 whenever its code is selected (all ones
    # for the last code): no tie cell, whose pin the router could not always reach
    idle = len(fbs)
    sources = fbs + [f"sel_n{max(j for j in range(3) if (idle >> j) & 1)}"]
    ebuf = next((c for c in EBUFS if c in usable), EBUFS[0])
    b.notes.append(f"bus drivers: {ebuf}")
    for i, (src, e) in enumerate(zip(sources, en)):
        b.add(f"bus_drv{i}", ebuf, ("Z",), A=src, E=e, Z="bus")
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
