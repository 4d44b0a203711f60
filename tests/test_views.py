"""The CDL, LEF and Verilog views agree with each other and with the drawn layout, for every cell.

Pin names and directions across CDL / LEF / Verilog / GDS labels; LEF geometry equals the layout;
the library Verilog compiles in Icarus, and each cell's simulated truth table equals spec.function.
"""

import itertools
import re
import subprocess
from functools import lru_cache

import pytest

from siloop.cells import catalogue
from siloop.cells.spec import RAILS
from siloop.layout.cell import generate
from siloop.layout.gds import to_gdstk
from siloop.template import template
from siloop.tools import require
from siloop.views.cdl import cdl
from siloop.views.lef import lef, library_lef
from siloop.views.verilog import library_verilog, verilog

CELLS = catalogue()
NAMES = list(CELLS)
DIR_CDL = {"I": "input", "O": "output", "B": "inout"}


@lru_cache(maxsize=None)
def layout(name):
    return generate(CELLS[name])


# ---------------------------------------------------------------- parsers (deliberately small)

def parse_cdl(text):
    ports = re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", text, re.M).group(1).split()
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M).group(1).split()
    return ports, {p: DIR_CDL[d] for p, d in (x.split(":") for x in info)}


def parse_lef_macro(text):
    """-> (size (w, h), class, {pin: (direction, use, [rects])})"""
    size = tuple(float(v) for v in re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M).groups())
    klass = re.search(r"^\s*CLASS\s+([^;]+);", text, re.M).group(1).strip()
    pins = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        body = m.group(2)
        direction = re.search(r"DIRECTION\s+(\S+)\s*;", body).group(1).lower()
        use = re.search(r"USE\s+(\S+)\s*;", body).group(1)
        rects, layer = [], None
        for line in body.splitlines():
            if lm := re.match(r"\s*LAYER\s+(\S+)\s*;", line):
                layer = lm.group(1)
            elif rm := re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line):
                rects.append((layer, *(float(v) for v in rm.groups())))
        pins[m.group(1)] = (direction, use, rects)
    return size, klass, pins


def parse_verilog_module(text):
    """-> (port order, {port: direction})"""
    m = re.search(r"module\s+\S+\s*\(([^)]*)\)\s*;", text)
    order = [p.strip() for p in m.group(1).split(",") if p.strip()]
    dirs = {}
    for d, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", text, re.M):
        for n in names.split(","):
            dirs[n.strip()] = d
    return order, dirs


def key(layer, x0, y0, x1, y1):
    return (layer, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


# ---------------------------------------------------------------- pin agreement

@pytest.mark.parametrize("name", NAMES)
def test_pins_agree_across_views(name):
    spec, lay = CELLS[name], layout(name)
    want = {p: spec.direction(p) for p in spec.ports}

    ports, cdl_dirs = parse_cdl(cdl(spec))
    assert ports == list(spec.ports)
    assert cdl_dirs == want

    _, _, lef_pins = parse_lef_macro(lef(lay))
    assert {p: d for p, (d, _, _) in lef_pins.items()} == want
    for p, (_, use, _) in lef_pins.items():
        assert use == {"VDD": "POWER", "VSS": "GROUND"}.get(p, "SIGNAL")

    order, v_dirs = parse_verilog_module(verilog(spec))
    assert order == list(spec.pins)                   # no power ports, as the kit's models
    assert v_dirs == {p: d for p, d in want.items() if p not in RAILS}

    from siloop.layers import lvs_label_layer
    tl, td = lvs_label_layer("Metal1")
    gds_labels = {lb.text for lb in to_gdstk(lay).labels if (lb.layer, lb.texttype) == (tl, td)}
    assert gds_labels == set(spec.ports)
    assert {t for t, _, _ in lay.shapes.labels} == set(spec.ports) == set(lay.shapes.pins)


# ---------------------------------------------------------------- LEF geometry

@pytest.mark.parametrize("name", NAMES)
def test_lef_geometry_is_the_layout(name):
    lay, t = layout(name), template()
    (w, h), _, pins = parse_lef_macro(lef(lay))
    assert (w, h) == pytest.approx((lay.width, t.height))
    assert h == pytest.approx(5.04)
    sites = w / t.site_w
    assert sites == pytest.approx(round(sites)) and round(sites) == lay.sites
    for p, (_, _, rects) in pins.items():
        own = list(lay.shapes.pins[p])
        if p not in RAILS:     # a signal pin's port also holds its own net's Metal1/Via1/Metal2
            own += [r for r in lay.shapes.rects if r.net == p and r.layer in ("Metal1", "Via1", "Metal2")
                    and r not in own]
        assert sorted(key(*r) for r in rects) == sorted(key(r.layer, r.x0, r.y0, r.x1, r.y1) for r in own)
        if p in RAILS:
            continue
        for q in lay.shapes.pins[p]:         # the drawn pin shapes sit on the site grid
            x0, x1 = q.x0, q.x1
            k = ((x0 + x1) / 2 - t.site_w / 2) / t.site_w
            assert k == pytest.approx(round(k), abs=1e-6), f"{name}.{p} off the site grid"


def test_library_lef_header_and_site():
    text = library_lef([layout(n) for n in NAMES])
    assert text.startswith("#") and "VERSION 5.8 ;" in text and text.rstrip().endswith("END LIBRARY")
    assert "LAYER Metal1\n" not in text and "UNITS" not in text      # layers come from the kit tech LEF
    assert re.search(r"SITE siloop_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.48 BY 5.04 ;", text)
    assert len(re.findall(r"^MACRO ", text, re.M)) == len(NAMES)
    assert "CLASS CORE TIEHIGH" in text and "CLASS CORE TIELOW" in text


# ---------------------------------------------------------------- Verilog in Icarus

def needs_iverilog():
    require("iverilog")
    require("vvp")


def test_library_verilog_compiles(tmp_path):
    needs_iverilog()
    f = tmp_path / "siloop.v"
    f.write_text(library_verilog(list(CELLS.values())))
    r = subprocess.run(["iverilog", "-g2012", "-o", "/dev/null", str(f)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def py_eval(expr: str, env: dict[str, int]) -> int:
    """Evaluate a Verilog expression of ~ & | ^ ( ) and 1'b0/1'b1 on 0/1 values.
    Python's ~ & ^ | have Verilog's precedence; masking with 1 keeps the 1-bit result."""
    assert re.fullmatch(r"[\sA-Za-z0-9_~&|^()']*", expr), expr
    e = re.sub(r"1'b([01])", r"\1", expr)
    return eval(e, {"__builtins__": {}}, dict(env)) & 1


def test_py_eval_self_check():
    assert py_eval("~(A | B)", {"A": 0, "B": 0}) == 1
    assert py_eval("~A & B", {"A": 0, "B": 1}) == 1
    assert py_eval("~A & B", {"A": 1, "B": 1}) == 0
    assert py_eval("A | B & C", {"A": 0, "B": 1, "C": 0}) == 0
    assert py_eval("1'b1", {}) == 1


def make_testbench(spec) -> str:
    ins, outs = spec.inputs, spec.outputs
    lines = ["`timescale 1ns/10ps", "module tb;"]
    if ins:
        lines.append(f"  reg {', '.join(ins)};")
    lines.append(f"  wire {', '.join(outs)};")
    conns = ", ".join(f".{p}({p})" for p in spec.pins)
    lines += [f"  {spec.name} dut ({conns});", "  initial begin"]
    fmt = " ".join(["%b"] * (len(ins) + len(outs)))
    args = ", ".join(ins + outs)
    for combo in itertools.product((0, 1), repeat=len(ins)):
        for i, v in zip(ins, combo):
            lines.append(f"    {i} = 1'b{v};")
        lines += ["    #10;", f'    $display("{fmt}", {args});']
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def _icarus(d):
    """Compile d/cell.v + d/tb.v with Icarus and run it; the finished run (asserted clean)."""
    exe = d / "sim"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(d / "cell.v"), str(d / "tb.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    return r


SIM_CELLS = [n for n in NAMES if CELLS[n].outputs and CELLS[n].kind != "seq"]
FLOPS = [n for n in NAMES if CELLS[n].kind == "seq"]


@pytest.mark.parametrize("name", SIM_CELLS)
def test_truth_table_matches_function(name, tmp_path):
    needs_iverilog()
    spec = CELLS[name]
    (tmp_path / "cell.v").write_text(verilog(spec))
    (tmp_path / "tb.v").write_text(make_testbench(spec))
    r = _icarus(tmp_path)
    rows = [ln.split() for ln in r.stdout.splitlines() if re.fullmatch(r"[01xz ]+", ln.strip() or "-")]
    combos = list(itertools.product((0, 1), repeat=len(spec.inputs)))
    assert len(rows) == len(combos)
    for combo, row in zip(combos, rows):
        env = dict(zip(spec.inputs, combo))
        want = [str(py_eval(spec.function[o], env)) for o in spec.outputs]
        if spec.kind == "tristate" and not env[spec.enable]:
            want = ["z" for _ in spec.outputs]
        assert row == [str(v) for v in combo] + want, f"{name} at {env}"
    if spec.kind == "tie":
        assert rows[0][-1] == ("1" if name.endswith("hi") else "0")


# ---------------------------------------------------------------- LEF in OpenROAD

@pytest.mark.slow
def test_library_lef_reads_in_openroad(tmp_path):
    require("openroad")
    from siloop.kit import kit_root
    tech = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    (tmp_path / "siloop.lef").write_text(library_lef([layout(n) for n in NAMES]))
    (tmp_path / "read.tcl").write_text(
        f"read_lef {tech}\nread_lef {tmp_path / 'siloop.lef'}\n"
        "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {"
        " puts \"MASTER [$m getName] [$m getType] [[$m getSite] getName]\" } }\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", str(tmp_path / "read.tcl")],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"\[(WARNING|ERROR)", out), out
    masters = {m: ty for m, ty, site in re.findall(r"^MASTER (\S+) (\S+) (\S+)$", out, re.M)
               if site == "siloop_site"}
    assert set(masters) == set(NAMES)
    assert masters["sl_tiehi"] == "CORE_TIEHIGH" and masters["sl_fill_1"] == "CORE_SPACER"


FLOP_TB = """`timescale 1ns/10ps
module tb;
  reg D, CLK;
  wire Q;
  {cell} dut (.Q(Q), .D(D), .CLK(CLK));
  initial begin
    CLK = 0; D = 1; #10 $display("%b", Q);          // x: nothing captured yet
    CLK = 1; #10 $display("%b", Q);                 // 1: D captured at the rising edge
    D = 0;   #10 $display("%b", Q);                 // 1: held while CLK is high
    CLK = 0; #10 $display("%b", Q);                 // 1: held while CLK is low
    CLK = 1; #10 $display("%b", Q);                 // 0: captured
    D = 1; CLK = 0; #10 $display("%b", Q);          // 0: held
    CLK = 1'bx; #10 $display("%b", Q);              // x: unknown clock, D differs from Q
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("name", FLOPS)
def test_flop_model_captures_and_holds(name, tmp_path):
    needs_iverilog()
    (tmp_path / "cell.v").write_text(verilog(CELLS[name]))
    (tmp_path / "tb.v").write_text(FLOP_TB.format(cell=name))
    r = _icarus(tmp_path)
    assert r.stdout.split()[:7] == ["x", "1", "1", "1", "0", "0", "x"]
