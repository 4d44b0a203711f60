"""LEF-vs-GDS check of our own: each MACRO of a LEF against the GDS cell of the same name.

Owns ``read_lef`` (strict: what views/lef.py writes and nothing else, else SiloopError), the check
(``check_macro``, ``check``; exact to the database unit, klayout.db Region booleans) and the LEF
damage "a pin moved off its shape" (``move_pin_rect``).  A pin RECT must be covered by the merged
drawn shapes of its LAYER on the pin's net: polygons a label of the pin's name (``lvs_label_layer``)
lies on, and what overlaps them through the cell's Metal1-Via1-Metal2 stack; else the message names
what the rest lies on (another net, an unlabelled shape, the net on another layer, nothing).  An
OBS RECT must lie on drawn shapes of its layer (any net); the prBoundary's bounding box must be the
SIZE box at -ORIGIN (LEF geometry is in GDS coordinates).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import SiloopError
from ..layers import layer, lvs_label_layer

LINKS = (("Metal1", "Via1"), ("Via1", "Metal2"))     # the cell's own stack, by overlap
# statements (end in ';') by enclosing block; those in ONE_WORD take one word, the rest one or more
STATEMENTS = {"TOP": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"}, "SITE": {"CLASS", "SYMMETRY", "SIZE"},
              "MACRO": {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE"},
              "PIN": {"DIRECTION", "USE", "SHAPE"}, "PORT": {"LAYER", "RECT"}, "OBS": {"LAYER", "RECT"}}
ONE_WORD = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "SITE", "DIRECTION", "USE", "SHAPE", "LAYER"}
BLOCKS = {"TOP": {"SITE", "MACRO"}, "MACRO": {"PIN", "OBS"}, "PIN": {"PORT"}}   # named but OBS, PORT


@dataclass
class Macro:
    name: str
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    pins: dict[str, list[tuple[str, tuple[float, ...]]]] = field(default_factory=dict)
    obs: list[tuple[str, tuple[float, ...]]] = field(default_factory=list)
    use: dict[str, str] = field(default_factory=dict)                     # pin -> USE
    rect_lines: dict[str, list[int]] = field(default_factory=dict, repr=False)  # pin -> line index


def _um(*vs: float) -> str:
    """Numbers as views/lef.py writes them: to the nm, no trailing zeros."""
    return " ".join(f"{round(v, 3) + 0:.3f}".rstrip("0").rstrip(".") for v in vs)


def _box(b, dbu: float) -> db.Box:
    d = [v / dbu for v in b]
    if any(abs(v - round(v)) > 1e-6 for v in d):
        raise SiloopError(f"RECT {' '.join(map(str, b))} is off the {dbu} um grid")
    return db.Box(*map(round, d))


def _nums(words: list[str], n: int, bad) -> tuple[float, ...]:
    if len(words) != n or not all(re.fullmatch(r"-?(\d+\.?\d*|\.\d+)", w) for w in words):
        bad(f"{n} numbers expected")
    return tuple(map(float, words))


def read_lef(path_or_text) -> dict[str, Macro]:
    """Every MACRO of a LEF (a Path, a file name or the text); SiloopError on anything else."""
    text = path_or_text
    if isinstance(text, Path) or ("\n" not in text and ";" not in text):
        if not Path(text).is_file():
            raise SiloopError(f"LEF not found: {text}")
        text = Path(text).read_text()
    macros: dict[str, Macro] = {}
    stack: list[tuple[str, str]] = []          # open blocks: (SITE|MACRO|PIN|PORT|OBS, name)
    m = pin = lay = done = None
    for k, line in enumerate(s.split("#", 1)[0].strip() for s in text.splitlines()):
        def bad(why: str, k=k, line=line):
            raise SiloopError(f"LEF line {k + 1}: {why}: {line!r}")
        if not line:
            continue
        semi, ctx = line.endswith(";"), stack[-1][0] if stack else "TOP"
        key, *args = line.rstrip(";").split() or bad("empty statement")
        if done:
            bad("text after END LIBRARY")
        if key == "END" and not semi:
            if stack and args == [stack[-1][1]][:len(stack[-1][1]) > 0]:
                if ctx == "MACRO" and m.size is None:
                    bad(f"MACRO {m.name} has no SIZE")
                stack.pop()
            elif args == ["LIBRARY"] and not stack:
                done = True
            else:
                bad(f"does not close {' '.join(stack[-1]).strip() if stack else 'anything'}")
            continue
        if key not in (STATEMENTS if semi else BLOCKS).get(ctx, ()):
            misplaced = key in (BLOCKS if semi else STATEMENTS).get(ctx, ())
            bad(f"';' {'unexpected' if semi else 'missing'}" if misplaced else f"not understood in {ctx}")
        if (semi and not args) or (semi and key in ONE_WORD and len(args) != 1) or \
                (not semi and len(args) != (key not in ("OBS", "PORT"))):
            bad(f"wrong number of words for {key}")
        if not semi:
            if key in ("MACRO", "PIN") and args[0] in (macros if key == "MACRO" else m.pins):
                bad(f"{key} defined twice")
            if key == "MACRO":
                m = macros[args[0]] = Macro(args[0])
            elif key == "PIN":
                pin = args[0]
                m.pins[pin], m.rect_lines[pin] = [], []
            stack.append((key, args[0] if args else ""))
            lay = None
        elif key == "SIZE":
            ok = len(args) == 3 and args[1] == "BY"
            size = _nums(args[::2], 2, bad) if ok else bad("SIZE w BY h expected")
            if ctx == "MACRO":
                m.size = size
        elif key == "ORIGIN":
            m.origin = _nums(args, 2, bad)
        elif key == "FOREIGN" and args[1:] and _nums(args[1:], 2, bad) != (0, 0):
            bad("only FOREIGN offset 0 0 is read")
        elif key == "USE":
            m.use[pin] = args[0]
        elif key == "LAYER":
            lay = args[0]
        elif key == "RECT":
            box = _nums(args, 4, bad) if lay else bad("RECT before any LAYER")
            if box[0] == box[2] or box[1] == box[3]:
                bad("RECT has no area")
            (m.obs if ctx == "OBS" else m.pins[pin]).append((lay, box))
            if ctx == "PORT":
                m.rect_lines[pin].append(k)
    if stack:
        raise SiloopError(f"LEF ends inside {' > '.join(' '.join(s).strip() for s in stack)} "
                          "(unterminated)")
    return macros


def _net(drawn: dict[str, db.Region], seed: dict[str, db.Region]) -> dict[str, db.Region]:
    """The drawn polygons connected to ``seed`` through the stack (LINKS), per layer."""
    net = {ln: seed.get(ln, db.Region()) for ln in drawn}
    while True:
        count = sum(r.count() for r in net.values())
        for a, b in LINKS + tuple((b, a) for a, b in LINKS):
            net[b] = (net[b] + drawn[b].overlapping(net[a])).merged()
        if sum(r.count() for r in net.values()) == count:
            return net


def check_macro(macro: Macro, gds: Path, top: str | None = None) -> list[str]:
    """Problems of ``macro`` against cell ``top`` (default: the MACRO's name) of ``gds``."""
    top = top or macro.name
    if macro.size is None or not Path(gds).is_file():
        raise SiloopError(f"GDS not found: {gds}" if macro.size else f"MACRO {macro.name}: no SIZE")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise SiloopError(f"MACRO {macro.name}: no cell {top} in {Path(gds).name}")
    cell = ly.cell(top)

    def shapes(ld) -> db.Region:
        li = ly.find_layer(*ld)
        return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    layers = dict.fromkeys([ln for pair in LINKS for ln in pair] + [ln for ln, _ in macro.obs]
                           + [ln for rs in macro.pins.values() for ln, _ in rs])
    drawn = {ln: shapes(layer(ln)) for ln in layers}
    texts = {}
    for ln in layers:
        try:
            li = ly.find_layer(*lvs_label_layer(ln))
        except SiloopError:                 # the kit LVS reads no labels on this layer (Via1)
            continue
        texts[ln] = db.Texts(cell.begin_shapes_rec(li)) if li is not None else db.Texts()
    names = sorted({t.string for ts in texts.values() for t in ts.each()})
    nets = {n: _net(drawn, {ln: drawn[ln].interacting(ts.with_text(n, False))
                            for ln, ts in texts.items()}) for n in names}
    problems = [f"{macro.name}: label {n} in cell {top} has no PIN" for n in names if n not in macro.pins]
    problems += [f"{macro.name} pin {p}: no RECT" for p, rects in macro.pins.items() if not rects]
    for pin, rects in macro.pins.items():
        own = nets.get(pin, {})
        for ln, b in rects:
            rest = db.Region(_box(b, ly.dbu)) - own.get(ln, db.Region())
            if rest.is_empty():
                continue
            others = [n for n in names if n != pin and not (nets[n][ln] & rest).is_empty()]
            elsewhere = [o for o in own if o != ln and not (own[o] & rest).is_empty()]
            why = (f"on net {', '.join(others)}" if others else
                   f"on drawn {ln} of no labelled net" if not (drawn[ln] & rest).is_empty() else
                   f"net {pin} is drawn there on {', '.join(elsewhere)}" if elsewhere else
                   f"on no drawn {ln}")
            if pin not in nets:
                why += f"; no label {pin} in cell {top}"
            problems.append(f"{macro.name} pin {pin} RECT ({_um(*b)}) on {ln}: "
                            f"not on drawn {ln} of net {pin} ({why})")
    for ln, b in macro.obs:
        if not (db.Region(_box(b, ly.dbu)) - drawn[ln]).is_empty():
            problems.append(f"{macro.name} OBS RECT ({_um(*b)}) on {ln}: not on drawn {ln}")
    bound = shapes(layer("prBoundary"))
    (w, h), (ox, oy) = macro.size, macro.origin
    want, got = (-ox, -oy, w - ox, h - oy), bound.bbox().to_dtype(ly.dbu)
    if bound.is_empty():
        problems.append(f"{macro.name}: cell {top} has no prBoundary shape")
    elif bound.bbox() != _box(want, ly.dbu):
        problems.append(f"{macro.name} SIZE {_um(w)} BY {_um(h)} (ORIGIN {_um(ox, oy)}) is "
                        f"({_um(*want)}), cell boundary is ({_um(got.left, got.bottom, got.right, got.top)})")
    return problems


def check(lef: Path, gds_of: dict[str, Path]) -> dict[str, list[str]]:
    """``{cell: problems}`` for every cell of ``gds_of`` against its MACRO in ``lef``."""
    macros = read_lef(Path(lef))
    missing = sorted(set(gds_of) - set(macros))
    if missing:
        raise SiloopError(f"{Path(lef).name}: no MACRO for cell(s) {', '.join(missing)}")
    return {name: check_macro(macros[name], Path(g)) for name, g in gds_of.items()}


def move_pin_rect(lef_text: str, cell: str, step: float) -> tuple[str, str]:
    """``lef_text`` with one pin RECT of MACRO ``cell`` moved sideways by ``step`` um (one site).

    The first RECT of the first signal pin in file order, else of the first POWER/GROUND pin, moves
    by +step, or by -step if the moved copy would still lie wholly on the pin's own RECTs of that
    layer (its drawn net, as views/lef.py writes it).  Our cells draw no line of the same net a
    site away, so the copy fails check_macro (the tests prove it on every cell).  Other bytes kept.
    """
    macros = read_lef(lef_text)
    if cell not in macros or not step:
        raise SiloopError(f"no MACRO {cell} in the LEF" if step else "move_pin_rect: step is 0")
    m = macros[cell]
    order = sorted(m.pins, key=lambda p: m.use.get(p) in ("POWER", "GROUND"))     # signal pins first
    pin = next((p for p in order if m.pins[p]), None)
    if pin is None:
        raise SiloopError(f"MACRO {cell} has no pin RECT to move")
    ln, (x0, y0, x1, y1) = m.pins[pin][0]
    own = db.Region([_box(b, 0.001) for lay, b in m.pins[pin] if lay == ln])
    for d in (step, -step):
        if not (db.Region(_box((x0 + d, y0, x1 + d, y1), 0.001)) - own).is_empty():
            break
    else:
        raise SiloopError(f"MACRO {cell} pin {pin}: a RECT moved {step:g} um stays on its net")
    lines = lef_text.splitlines(keepends=True)
    k = m.rect_lines[pin][0]
    hit = re.match(r"(\s*RECT\s+)(\S+\s+\S+\s+\S+\s+\S+)(\s*;.*)$", lines[k], re.S)
    lines[k] = f"{hit[1]}{_um(x0 + d, y0, x1 + d, y1)}{hit[3]}"
    return "".join(lines), f"pin {pin} RECT {' '.join(hit[2].split())} moved {d:+g} um"
