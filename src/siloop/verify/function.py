"""Checklist item 5: the extracted cell computes its function (ngspice on the RC netlist).

The built GDS is extracted by Magic with R and C parasitics; every ``sg13_lv`` device gets
``pre_layout=0`` (the model's default adds estimated fringe caps that the extraction already
holds; CONVENTIONS section 3). The deck instantiates the extracted subcircuit binding its
ports by name (Magic's port order is its own), powers it at VDD (1.2 V; 1.08 V at mos_ss),
and per cell kind:

- logic: one transient steps the inputs through every combination (binary count, first
  input the most significant bit, ``STEP`` per vector, ``EDGE`` ramps), twice over
  (``PASSES``) so every non-constant output switches both ways; each output loaded
  with ``LOAD``; each output is measured ``SAMPLE_BEFORE_END`` before the end of each step
  and compared with the Python evaluation of ``spec.function``: a 0 must be below 10 % of
  VDD, a 1 above 90 %.
- tristate: the logic check runs on the vectors with the enable at 1; then a second transient
  holds the enable at 0 and forces each output with a voltage source to 0 and to VDD, for every
  data input value: the source's current (the driver fighting back) must be leakage only,
  below ``LEAK_MAX``, so an external driver can pull the output both ways.
- seq (flip-flop): one transient walks ``flop_sequence``: D set up a whole step before each
  rising CLK edge, then changed while CLK is high and again while it is low; Q must take D at
  each rising edge (both values) and hold through every other step.
- tie: the output is measured at the end of a powered transient against its constant.
- fill / decap: the supply current at DC (the transient's operating point, and its end) must
  be leakage only, below ``LEAK_MAX``.

``check_function`` returns rows ``(vector, expected, measured)``; ``judge`` turns rows into
error messages (empty: the function is right). Work dir: build/cells/<cell>/func/<corner>.
"""

from __future__ import annotations

import re
from pathlib import Path
from typing import NamedTuple

from siloop.build import cell_dir, gds_of
from siloop.cells import get
from siloop.errors import SiloopError
from siloop.spice.ngspice import model_lib_line, run_ngspice
from siloop.verify.extract import magic_extract
from siloop.verify.simnet import prepare_netlist, subckt_ports

VDD_NOMINAL = 1.2
VDD_SLOW = 1.08          # mos_ss: supply at -10 %
STEP = 2e-9              # time per input vector (s)
EDGE = 50e-12            # input ramp 0-100 % (s)
SAMPLE_BEFORE_END = 20e-12
PASSES = 2               # the count is run twice: the all-1 -> all-0 wrap and the second
                         # pass make every non-constant output both rise and fall
LOAD = 5e-15             # output load (F)
LOW_MAX = 0.10           # a 0: below 10 % of VDD
HIGH_MIN = 0.90          # a 1: above 90 % of VDD
LEAK_MAX = 1e-6          # fill/decap supply current (A)
IDD = "IDD"              # the key of the supply current in rows of fill/decap cells
IZ = "IZ"                # the key of the forced-output current in high-impedance rows


class Row(NamedTuple):
    """One input vector: inputs {pin: 0/1}, expected {output: 0/1}, measured {output: volts}.

    For fill/decap cells the vector is empty, expected is ``{IDD: 0}`` and measured holds the
    largest DC supply current magnitude in amperes under ``IDD``.
    """
    vector: dict[str, int]
    expected: dict[str, int]
    measured: dict[str, float]


def default_vdd(corner: str) -> float:
    return VDD_SLOW if corner == "mos_ss" else VDD_NOMINAL


# ---------------------------------------------------------------- expected function

_TOKEN = re.compile(r"\s*(1'b[01]|[A-Za-z_]\w*|[()&|^~])")


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Verilog bitwise expression (``~ & ^ |``, parentheses, 1'b0/1'b1) on 0/1 values.

    Python's bitwise operators have Verilog's relative precedence (~ > & > ^ > |); the result
    is masked to one bit. Unknown names or other syntax raise SiloopError.
    """
    pos, parts = 0, []
    text = expr.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise SiloopError(f"function {expr!r}: cannot parse at {text[pos:]!r}")
        tok = m.group(1)
        if tok.startswith("1'b"):
            parts.append(tok[-1])
        elif tok[0].isalpha() or tok[0] == "_":
            if tok not in values:
                raise SiloopError(f"function {expr!r}: unknown input {tok!r}")
            parts.append(str(int(values[tok]) & 1))
        else:
            parts.append(tok)
        pos = m.end()
    try:
        return eval(" ".join(parts), {"__builtins__": {}}, {}) & 1  # tokens checked above
    except SyntaxError as exc:
        raise SiloopError(f"function {expr!r}: {exc.msg}") from None


def vectors(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """Every input combination, binary count with the first input as most significant bit."""
    n = len(inputs)
    return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for k in range(2 ** n)]


def flop_sequence(spec) -> list[tuple[dict, dict]]:
    """(inputs, expected Q) per step for a positive-edge D flip-flop; step 0 is not checked."""
    d, clk, (q,) = spec.function[spec.outputs[0]], spec.clock, spec.outputs
    steps = [(1, 0, None), (1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 1, 0), (1, 1, 0), (1, 0, 0),
             (1, 1, 1), (0, 0, 1), (0, 1, 0), (1, 0, 0)]
    return [({d: dv, clk: cv}, {} if qv is None else {q: qv}) for dv, cv, qv in steps]


def expected_rows(function: dict[str, str], inputs: tuple[str, ...]) -> list[tuple[dict, dict]]:
    return [(v, {out: evaluate(expr, v) for out, expr in function.items()}) for v in vectors(inputs)]


# ---------------------------------------------------------------- netlist

# ---------------------------------------------------------------- deck

def _pwl(bits: list[int], vdd: float) -> str:
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        t = k * STEP
        pts.append((t, bits[k - 1] * vdd))
        pts.append((t + EDGE, bits[k] * vdd))
    return "PWL(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in pts) + ")"


def build_deck(cell: str, netlist: Path, ports: list[str], spec, corner: str, vdd: float,
               rows: list[tuple[dict, dict]]) -> str:
    """The ngspice deck: supplies, input PWLs, the DUT by port name, loads, measures."""
    known = set(spec.ports)
    missing = [p for p in spec.ports if p not in ports]
    extra = [p for p in ports if p not in known]
    if missing or extra:
        raise SiloopError(f"{cell}: extracted ports {ports} differ from the spec's {list(spec.ports)}"
                          f" (missing {missing}, extra {extra})")
    n_steps = max(1, len(rows))
    t_end = n_steps * STEP
    lines = [f"* siloop function check of {cell} ({corner}, VDD={vdd} V)",
             model_lib_line(corner),
             f".include {netlist}",
             f"VVDD VDD 0 {vdd}",
             "VVSS VSS 0 0"]
    for pin in spec.inputs:
        lines.append(f"V{pin} {pin} 0 {_pwl([v[pin] for v, _ in rows], vdd)}")
    lines.append(f"XDUT {' '.join(ports)} {cell}")
    for out in spec.outputs:
        lines.append(f"CLOAD_{out} {out} 0 {LOAD:.4g}")
    lines.append(f".tran {STEP / 200:.4g} {t_end:.4g}")
    if spec.kind in ("fill", "decap"):
        lines.append(".meas tran idd_op FIND i(VVDD) AT=0")
        lines.append(f".meas tran idd_end FIND i(VVDD) AT={t_end - SAMPLE_BEFORE_END:.4g}")
        lines.append(f".meas tran idd_max MAX i(VVDD) FROM=0 TO={t_end:.4g}")
        lines.append(f".meas tran idd_min MIN i(VVDD) FROM=0 TO={t_end:.4g}")
    else:
        for k in range(n_steps):
            t = (k + 1) * STEP - SAMPLE_BEFORE_END
            for out in spec.outputs:
                lines.append(f".meas tran m_{out.lower()}_{k} FIND v({out}) AT={t:.4g}")
    lines += [".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- check

def check_function(name: str, corner: str = "mos_tt", vdd: float | None = None,
                   function: dict[str, str] | None = None) -> list[Row]:
    """Simulate the RC-extracted ``name`` through every input vector; rows to give to ``judge``.

    ``function`` overrides the spec's expected function (only to prove the comparison catches
    a wrong one). SiloopError on an extraction or simulator failure, or a missing measure.
    """
    spec = get(name)
    vdd = default_vdd(corner) if vdd is None else vdd
    work = cell_dir(name) / "func" / corner
    raw = magic_extract(gds_of(name), name, work, rc=True, caps=True)
    text = prepare_netlist(raw.read_text())
    netlist = work / f"{name}_rc_sim.spice"
    netlist.write_text(text)
    ports = subckt_ports(text, name)

    if spec.kind in ("fill", "decap"):
        rows_in: list[tuple[dict, dict]] = [({}, {IDD: 0})]
    elif spec.kind == "seq":
        rows_in = flop_sequence(spec)
    else:
        rows_in = expected_rows(function or spec.function, spec.inputs)
        if spec.inputs:
            rows_in = rows_in * PASSES
    if spec.kind == "tristate":
        rows_in = [(v, exp) for v, exp in rows_in if v[spec.enable] == 1]
    deck = build_deck(name, netlist, ports, spec, corner, vdd, rows_in)
    res = run_ngspice(deck, work, name=f"func_{corner}")

    def need(key: str) -> float:
        val = res.get(key)
        if val is None:
            raise SiloopError(f"{name} ({corner}): ngspice measure {key} failed "
                              f"(log: {work / f'func_{corner}.out'})")
        return val

    if spec.kind in ("fill", "decap"):
        idd = max(abs(need(k)) for k in ("idd_op", "idd_end", "idd_max", "idd_min"))
        return [Row({}, {IDD: 0}, {IDD: idd})]
    rows = [Row(v, exp, {out: need(f"m_{out.lower()}_{k}") for out in spec.outputs})
            for k, (v, exp) in enumerate(rows_in)]
    if spec.kind == "tristate":
        rows += _high_impedance(name, netlist, ports, spec, corner, vdd, work)
    return rows


def _high_impedance(name, netlist, ports, spec, corner, vdd, work) -> list[Row]:
    """Enable at 0; every data value x every forced output level: the forcing current."""
    data = [p for p in spec.inputs if p != spec.enable]
    vecs = [dict(v, **{spec.enable: 0}) for v in vectors(tuple(data))]
    forced = [(v, level) for v in vecs for level in (0, 1)]
    t_end = len(forced) * STEP
    lines = [f"* siloop high-impedance check of {name} ({corner}, VDD={vdd} V)", model_lib_line(corner),
             f".include {netlist}", f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]
    for pin in spec.inputs:
        lines.append(f"V{pin} {pin} 0 {_pwl([v[pin] for v, _ in forced], vdd)}")
    for out in spec.outputs:
        lines.append(f"VF_{out} {out} 0 {_pwl([lvl for _, lvl in forced], vdd)}")
    lines.append(f"XDUT {' '.join(ports)} {name}")
    lines.append(f".tran {STEP / 200:.4g} {t_end:.4g}")
    for k in range(len(forced)):
        t = (k + 1) * STEP - SAMPLE_BEFORE_END
        for out in spec.outputs:
            lines.append(f".meas tran iz_{out.lower()}_{k} FIND i(VF_{out}) AT={t:.4g}")
    lines += [".end", ""]
    res = run_ngspice("\n".join(lines), work, name=f"hiz_{corner}")
    rows = []
    for k, (v, lvl) in enumerate(forced):
        got = {}
        for out in spec.outputs:
            val = res.get(f"iz_{out.lower()}_{k}")
            if val is None:
                raise SiloopError(f"{name} ({corner}): ngspice measure iz_{out.lower()}_{k} failed "
                                  f"(log: {work / f'hiz_{corner}.out'})")
            got[out] = abs(val)
        rows.append(Row(dict(v, **{"forced": lvl}), {IZ: 0}, {IZ: max(got.values())}))
    return rows


def judge(rows: list[Row], vdd: float) -> list[str]:
    """Error messages for rows whose measurement disagrees with the expectation (empty: OK)."""
    errors = []
    for row in rows:
        for out, want in row.expected.items():
            got = row.measured.get(out)
            if got is None:
                errors.append(f"{row.vector}: {out} not measured")
            elif out == IZ:
                if not got < LEAK_MAX:
                    errors.append(f"{row.vector}: output forced, current {got:.3g} A >= {LEAK_MAX:.0e} A "
                                  "(not high impedance)")
            elif out == IDD:
                if not got < LEAK_MAX:
                    errors.append(f"DC supply current {got:.3g} A >= {LEAK_MAX:.0e} A (not leakage only)")
            elif want == 1 and not got > HIGH_MIN * vdd:
                errors.append(f"{row.vector}: {out}={got:.4f} V, expected 1 (> {HIGH_MIN * vdd:.3f} V)")
            elif want == 0 and not got < LOW_MAX * vdd:
                errors.append(f"{row.vector}: {out}={got:.4f} V, expected 0 (< {LOW_MAX * vdd:.3f} V)")
    return errors
