"""The demo block's constraints as the spec states them, and an SDC read beside them.

Written from SPEC.md's table "Demo block constraints and corners" and OpenSTA's documented SDC
semantics; it imports nothing of siloop.  `expected(spec_text)` plans every value from the spec's
table (a row it cannot read raises: a check that cannot plan never passes); `read_sdc(text)`
reads an SDC as OpenSTA's write_sdc writes it (a line it does not understand raises);
`compare_sdc` and `compare_corners` name every item that differs from the spec; `data_ports`
reads a block's data ports from its Verilog header.

OpenSTA's set_timing_derate (its Tcl, `info body set_timing_derate`): without -cell_delay,
-net_delay or -cell_check a design-wide derate applies to cell and net delays; without -clock or
-data to clock and data paths; without -rise or -fall to both edges.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

TOL = 1e-9          # values are compared exactly (write_sdc prints 4 decimals)
PATHS = ("clk", "data")
EDGES = ("rise", "fall")


class Unreadable(ValueError):
    """A spec row or an SDC line that cannot be read: nothing is judged from it."""


@dataclass(frozen=True)
class Expected:
    clock_port: str
    period: float                   # ns
    uncertainty: float              # ns
    io_factor: float                # input and output delay = io_factor x period
    load: float                     # pF on every output
    liberty_limits: bool            # max_transition / max_capacitance: each cell's Liberty's
    derate: dict                    # (sense, type) -> value, sense early/late, type cell/net
    pairs: dict                     # corner name (typ_1p20V_25C) -> OpenRCX rules file name
    setup_corner: str               # corner names
    hold_corner: str


def _table(spec: str) -> dict[str, str]:
    m = re.search(r"^#+ Demo block constraints and corners\s*\n(.*?)(?:\n\s*\n|\n#|\Z)", spec, re.S | re.M)
    if not m:
        raise Unreadable("SPEC.md: no table 'Demo block constraints and corners'")
    rows = {}
    for line in m[1].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0] not in ("item", "---"):
            rows[cells[0]] = cells[1]
    return rows


def _need(rx: str, text: str, row: str) -> re.Match:
    m = re.search(rx, text)
    if not m:
        raise Unreadable(f"SPEC.md row '{row}': cannot read {text!r}")
    return m


def expected(spec: str) -> Expected:
    rows = _table(spec)
    for row in ("clock", "I/O", "design rules", "derate (OCV)", "corner and RC pairs"):
        if row not in rows:
            raise Unreadable(f"SPEC.md: the constraints table has no row '{row}'")
    clk = _need(r"one clock on `(\w+)`, period ([\d.]+) ns, uncertainty ([\d.]+) ns", rows["clock"], "clock")
    io = _need(r"input and output delay ([\d.]+) x period; output load ([\d.]+) pF", rows["I/O"], "I/O")
    _need(r"^max_transition and max_capacitance as each cell's Liberty states them$", rows["design rules"],
          "design rules")
    der = _need(r"late ([\d.]+), early ([\d.]+), on cells and nets", rows["derate (OCV)"], "derate (OCV)")
    text = rows["corner and RC pairs"]
    pairs = {}
    for part in text.split(";"):
        m = re.search(r"(\w+_\d+p\d+V_m?\d+C) with .*?([\w.-]+\.rules)", part)
        if m:
            pairs[m[1]] = m[2]
    if len(pairs) != 3:
        raise Unreadable(f"SPEC.md row 'corner and RC pairs': {len(pairs)} corner/rules pairs read, not 3")
    judged = _need(r"setup judged at (\w+), hold at (\w+)", text, "corner and RC pairs")

    def corner(prefix):
        names = [n for n in pairs if n.startswith(prefix + "_")]
        if len(names) != 1:
            raise Unreadable(f"SPEC.md: judged corner '{prefix}' names {len(names)} corners")
        return names[0]
    late, early = float(der[1]), float(der[2])
    return Expected(clock_port=clk[1], period=float(clk[2]), uncertainty=float(clk[3]),
                    io_factor=float(io[1]), load=float(io[2]), liberty_limits=True,
                    derate={("late", "cell"): late, ("late", "net"): late,
                            ("early", "cell"): early, ("early", "net"): early},
                    pairs=pairs, setup_corner=corner(judged[1]), hold_corner=corner(judged[2]))


def pvt(corner: str) -> tuple[float, float]:
    """(volts, degrees C) of a corner name: slow_1p08V_125C -> (1.08, 125.0)."""
    m = re.fullmatch(r"\w+?_(\d+)p(\d+)V_(m?)(\d+)C", corner)
    if not m:
        raise Unreadable(f"corner name {corner!r} names no voltage and temperature")
    return float(f"{m[1]}.{m[2]}"), (-1 if m[3] else 1) * float(m[4])


# ----------------------------------------------------------------------------------------- SDC

def ports(verilog: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of the first module, buses bit by bit."""
    bits = {"input": [], "output": []}
    for kind, width, names in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):(?:\d+)\]\s+)?([\w, ]+);", verilog, re.M):
        for name in (n.strip() for n in names.split(",")):
            bits[kind] += [f"{name}[{i}]" for i in range(int(width) + 1)] if width else [name]
    return bits["input"], bits["output"]


def data_ports(verilog: str, clock_port: str) -> tuple[list[str], list[str]]:
    ins, outs = ports(verilog)
    if clock_port not in ins:
        raise Unreadable(f"the block has no clock port {clock_port}")
    return [p for p in ins if p != clock_port], outs


@dataclass
class Sdc:
    clocks: dict = field(default_factory=dict)          # name -> (period, [ports])
    uncertainty: dict = field(default_factory=dict)     # (clock, setup|hold) -> value
    input_delay: dict = field(default_factory=dict)     # (port, min|max) -> (value, clock)
    output_delay: dict = field(default_factory=dict)
    load: dict = field(default_factory=dict)            # port -> pF
    derate: dict = field(default_factory=dict)          # (sense, type, path, edge) -> value
    object_derates: list = field(default_factory=list)  # lines that derate named objects
    limits: list = field(default_factory=list)          # set_max_transition / _capacitance / _fanout lines


def _objects(arg: str) -> list[str]:
    """[get_ports {a}] / [get_clocks {clk}] / clk -> names."""
    m = re.fullmatch(r"\[get_(?:ports|clocks|pins|nets|cells)\s+(?:\{([^}]*)\}|(\S+))\]", arg.strip())
    if m:
        return (m[1] if m[1] is not None else m[2]).split()
    if re.fullmatch(r"[\w\[\]]+", arg.strip()):
        return [arg.strip()]
    raise Unreadable(f"cannot read the object list {arg!r}")


def _split(line: str) -> list[str]:
    """Words of an SDC line, keeping [...] groups whole."""
    out, depth, cur = [], 0, ""
    for ch in line:
        if ch == "[":
            depth += 1
        elif ch == "]":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if depth or not line.strip():
        raise Unreadable(f"unbalanced brackets: {line!r}")
    return out + ([cur] if cur else [])


def _num(word: str, line: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise Unreadable(f"not a number {word!r} in: {line}") from None


def _flags(words: list[str], line: str, known: set[str], valued: set[str]):
    flags, values, rest = set(), {}, []
    i = 0
    while i < len(words):
        w = words[i]
        if w in valued:
            if i + 1 >= len(words):
                raise Unreadable(f"{w} without a value: {line}")
            values[w] = words[i + 1]
            i += 2
            continue
        if w.startswith("-") and not re.fullmatch(r"-[\d.]+", w):
            if w not in known:
                raise Unreadable(f"unknown option {w}: {line}")
            flags.add(w)
        else:
            rest.append(w)
        i += 1
    return flags, values, rest


def _delay(sdc_map: dict, words, line):
    flags, values, rest = _flags(words, line, {"-add_delay", "-min", "-max", "-rise", "-fall"}, {"-clock"})
    if len(rest) != 2 or "-clock" not in values or flags & {"-rise", "-fall"}:
        raise Unreadable(f"cannot read: {line}")
    value, clock = _num(rest[0], line), _objects(values["-clock"])
    senses = [s for s in ("min", "max") if f"-{s}" in flags] or ["min", "max"]
    for port in _objects(rest[1]):
        for s in senses:
            sdc_map[(port, s)] = (value, clock[0] if len(clock) == 1 else clock)


def read_sdc(text: str) -> Sdc:
    sdc = Sdc()
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = _split(line)
        cmd, args = words[0], words[1:]
        if cmd == "current_design" and len(args) == 1:
            continue
        if cmd == "set_propagated_clock":
            continue
        if cmd == "create_clock":
            flags, values, rest = _flags(args, line, {"-add"}, {"-name", "-period", "-waveform"})
            if "-period" not in values:
                raise Unreadable(f"a clock without a period: {line}")
            ports = _objects(rest[0]) if rest else []
            name = values.get("-name") or (ports[0] if ports else None)
            if name is None:
                raise Unreadable(f"a clock without a name: {line}")
            sdc.clocks[name] = (_num(values["-period"], line), ports)
        elif cmd == "set_clock_uncertainty":
            flags, _, rest = _flags(args, line, {"-setup", "-hold"}, set())
            if len(rest) != 2:
                raise Unreadable(f"cannot read: {line}")
            for clock in _objects(rest[1]):
                for s in [s for s in ("setup", "hold") if f"-{s}" in flags] or ["setup", "hold"]:
                    sdc.uncertainty[(clock, s)] = _num(rest[0], line)
        elif cmd == "set_input_delay":
            _delay(sdc.input_delay, args, line)
        elif cmd == "set_output_delay":
            _delay(sdc.output_delay, args, line)
        elif cmd == "set_load":
            flags, _, rest = _flags(args, line, {"-pin_load", "-wire_load", "-min", "-max"}, set())
            if len(rest) != 2 or flags & {"-wire_load", "-min", "-max"}:
                raise Unreadable(f"cannot read: {line}")
            for port in _objects(rest[1]):
                sdc.load[port] = _num(rest[0], line)
        elif cmd == "set_timing_derate":
            flags, _, rest = _flags(args, line, {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                                                 "-clock", "-data", "-rise", "-fall"}, set())
            if not rest:
                raise Unreadable(f"a derate without a value: {line}")
            if len(rest) == 2:
                sdc.object_derates.append(line)
                continue
            value = _num(rest[0], line)
            senses = [s for s in ("early", "late") if f"-{s}" in flags] or ["early", "late"]
            types = [t for t in ("cell_delay", "net_delay", "cell_check") if f"-{t}" in flags] \
                or ["cell_delay", "net_delay"]
            paths = [p for p in PATHS if f"-{'clock' if p == 'clk' else p}" in flags] or list(PATHS)
            edges = [e for e in EDGES if f"-{e}" in flags] or list(EDGES)
            for s in senses:
                for t in types:
                    for p in paths:
                        for e in edges:
                            sdc.derate[(s, t.removesuffix("_delay"), p, e)] = value
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            sdc.limits.append(line)
        else:
            raise Unreadable(f"a command this reader does not know: {line}")
    return sdc


def _differs(a: float, b: float) -> bool:
    return abs(a - b) > TOL


def compare_sdc(exp: Expected, sdc: Sdc, inputs: list[str], outputs: list[str]) -> list[str]:
    """Every item of `sdc` that differs from the spec, for a block with these data input and output
    ports (the clock port apart)."""
    out = []
    clocks = {n: c for n, c in sdc.clocks.items() if exp.clock_port in c[1]}
    if len(sdc.clocks) != 1 or len(clocks) != 1:
        out.append(f"clocks {sorted(sdc.clocks)}: the spec asks one clock on port {exp.clock_port}")
    for name, (period, _) in clocks.items():
        if _differs(period, exp.period):
            out.append(f"clock period {period} ns, the spec's {exp.period} ns")
        for s in ("setup", "hold"):
            u = sdc.uncertainty.get((name, s))
            if u is None or _differs(u, exp.uncertainty):
                out.append(f"clock uncertainty ({s}) {u}, the spec's {exp.uncertainty} ns")
    io = exp.io_factor * exp.period
    for kind, table, ports in (("input", sdc.input_delay, inputs), ("output", sdc.output_delay, outputs)):
        for port in ports:
            for s in ("min", "max"):
                got = table.get((port, s))
                if got is None or _differs(got[0], io) or (clocks and got[1] not in clocks):
                    out.append(f"{kind} delay ({s}) of {port}: {got}, the spec's {io:g} ns on the clock")
        for port, s in table:
            if port not in ports:
                out.append(f"{kind} delay on {port}, not a data {kind} port of the block")
    for port in outputs:
        if port not in sdc.load or _differs(sdc.load[port], exp.load):
            out.append(f"load on {port}: {sdc.load.get(port)}, the spec's {exp.load} pF")
    for (sense, kind), value in exp.derate.items():
        for p in PATHS:
            for e in EDGES:
                got = sdc.derate.get((sense, kind, p, e))
                if got is None or _differs(got, value):
                    out.append(f"derate {sense} {kind} ({p} path, {e}): {got}, the spec's {value}")
    for key, value in sdc.derate.items():
        if (key[0], key[1]) not in exp.derate:
            out.append(f"derate {key[0]} {key[1]} {value}: the spec's derates are on cells and nets only")
    out += [f"derate on named objects: {ln}" for ln in sdc.object_derates]
    if exp.liberty_limits:
        out += [f"design-rule limit set in the SDC (the spec's are each cell's Liberty's): {ln}" for ln in sdc.limits]
    return out


def compare_corners(exp: Expected, rows: list[tuple[str, str, str]]) -> list[str]:
    """`rows`: (corner name, OpenRCX rules file name, judged check '' | 'setup' | 'hold') of a
    product's corner table; every row or pair that differs from the spec."""
    out = []
    seen = [r[0] for r in rows]
    for name in exp.pairs:
        if seen.count(name) != 1:
            out.append(f"corner {name}: timed {seen.count(name)} times, the spec's once")
    for name, rules, judged in rows:
        if name not in exp.pairs:
            out.append(f"corner {name}: not a corner of the spec")
            continue
        if rules != exp.pairs[name]:
            out.append(f"corner {name}: OpenRCX rules {rules}, the spec's {exp.pairs[name]}")
        want = {exp.setup_corner: "setup", exp.hold_corner: "hold"}.get(name, "")
        if judged != want:
            out.append(f"corner {name}: judges {judged or 'nothing'}, the spec's {want or 'nothing'}")
    return out
