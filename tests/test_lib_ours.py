"""`siloop lib` on our cells at typ, slow and fast: the committed Liberty files parse in
liberty-parser, OpenSTA (no warnings) and Yosys; a netlist synthesised onto the typ library times
in OpenSTA; the tables are physically sane; a failure leaves no partial .lib. (The Verilog specify
delays are held to the typ Liberty in tests/test_specify.py.)

The committed files are the engine's output for the current layouts, shown three ways:
- every cell group carries the key of the inputs it was characterised from (its RC extraction,
  corner, grids, thresholds, the engine's sources) and a digest of its own text
  (charlib/provenance.py): the key must equal the key of the cell as built now (a changed layout or
  engine fails), the digest the text as committed (a number edited by hand fails);
- the header is the writer's for each corner;
- a sample of cells (one of each kind; the flip-flop and two X4 cells at typ) characterised afresh reproduces the
  committed numbers within 0.1 % (see `_same` for why not byte for byte).

The same fresh sample holds the engine to the tables of the engine before issue 17 (commit
0841c41, tests/cases/engine_0841c41/): every table within 1 % or 2 ps (charlib/agree.py)."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from siloop.build import LIB_DIR, build
from siloop.cells import catalogue
from siloop.errors import SiloopError
from siloop.charlib import agree, provenance
from siloop.charlib.agree import numbers
from siloop.charlib import run as librun
from siloop.charlib import seqchar
from siloop.charlib.characterise import characterise
from siloop.charlib.corners import parse_corners
from siloop.charlib.ours import CONSTRAINT_SLEWS
from siloop.charlib.thresholds import from_kit
from siloop.tools import require
from siloop.unmet import gate

pytestmark = pytest.mark.slow
CORNERS = ("typ", "slow", "fast")
LOGIC = [n for n, s in catalogue().items() if s.kind == "logic"]


SAMPLE = ("sl_inv_1", "sl_nor2_1", "sl_mux2_1", "sl_ebuf_2", "sl_einv_2", "sl_tiehi")
SAMPLE_TYP = ("sl_dff_1", "sl_inv_4", "sl_buf_4")     # the flip-flop; two X4 cells, whose waits shorten most
JOBS = int(os.environ.get("SILOOP_JOBS", "0")) or None


@pytest.fixture(scope="module")
def libs() -> dict[str, Path]:
    return {c: LIB_DIR / f"siloop_{c}.lib" for c in CORNERS}


@pytest.fixture(scope="module")
def keys() -> dict[str, dict[str, str]]:
    """{corner: {cell: the task key of the cell as built now}} (extracts every cell)."""
    return librun.current_keys(parse_corners(",".join(CORNERS)))


def _head(corner: str) -> str:
    return librun.head_for(parse_corners(corner)[0])


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_the_engines_for_the_current_cells(libs, keys, corner):
    problems = provenance.audit(libs[corner].read_text(), keys[corner], _head(corner))
    assert not problems, f"lib/siloop_{corner}.lib: " + "; ".join(problems)


def _bump_one_number(text: str, seed: int) -> tuple[str, str]:
    """`text` with one table value (a seeded pick over all cells) changed in its last digit."""
    import random
    from siloop.charlib.merge import split
    _, groups = split(text)
    cell = random.Random(seed).choice(sorted(groups))
    group = groups[cell]
    vals = [m for m in re.finditer(r'(?<=[" ,])(\d+\.\d+)(?=[,"])', group)]
    m = random.Random(seed + 1).choice(vals)
    v = m.group(1)
    bumped = v[:-1] + str((int(v[-1]) + 1) % 10)
    return text.replace(group, group[:m.start()] + bumped + group[m.end():]), cell


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_one_number_changed_is_caught(libs, keys, seed):
    text = libs["typ"].read_text()
    bad, cell = _bump_one_number(text, seed)
    assert bad != text
    problems = provenance.audit(bad, keys["typ"], _head("typ"))
    assert len(problems) == 1 and problems[0].startswith(f"{cell}: its text was changed"), problems


def test_stale_cell_header_and_missing_cell_are_caught(libs, keys):
    text = libs["slow"].read_text()
    stale = dict(keys["slow"], sl_nor2_1="0" * 16)           # as if sl_nor2_1's layout had changed
    problems = provenance.audit(text, stale, _head("slow"))
    assert len(problems) == 1 and problems[0].startswith("sl_nor2_1: characterised from other inputs"), problems
    assert provenance.audit(text, keys["slow"], _head("typ")) == [
        "the header is not what the writer gives for this corner and grid"]
    from siloop.charlib.merge import split
    dropped = text.replace(split(text)[1]["sl_tielo"], "")
    assert provenance.audit(dropped, keys["slow"], _head("slow")) == ["sl_tielo: missing"]


@pytest.fixture(scope="module")
def fresh(tmp_path_factory) -> dict[str, object]:
    """The sample characterised now, each corner's Liberty parsed (the flip-flop: typ only). Both
    sets go through one pool first (the flip-flop's long jobs start first and the rest pack round
    them, where two pools in turn would each end on one job); the two runs then read them back."""
    a, b = tmp_path_factory.mktemp("lib_all"), tmp_path_factory.mktemp("lib_typ")
    build("all", jobs=JOBS, quiet=True)
    characterise(librun.tasks_for(list(SAMPLE), parse_corners(",".join(CORNERS)), JOBS)
                 + librun.tasks_for(list(SAMPLE_TYP), parse_corners("typ"), JOBS), jobs=JOBS, quiet=True)
    librun.run(",".join(CORNERS), list(SAMPLE), jobs=JOBS, quiet=True, out_dir=a)
    librun.run("typ", list(SAMPLE_TYP), jobs=JOBS, quiet=True, out_dir=b)
    return {"all": {c: parse_liberty((a / f"siloop_{c}.lib").read_text()) for c in CORNERS},
            "typ": parse_liberty((b / "siloop_typ.lib").read_text())}


def _same(committed, now, cell):
    """Every number of the cell's group within 0.1 % (or 1e-6 absolute): a fresh run of ngspice
    on the same deck gives the same numbers, but the committed groups were written over several
    runs; 0.1 % is far below what any figure of the library is judged at (10 % for delay)."""
    c, n = numbers(committed.get_group("cell", cell)), numbers(now.get_group("cell", cell))
    assert sorted(c) == sorted(n), f"{cell}: the committed Liberty has other groups than the engine gives now"
    for k in c:
        assert np.allclose(c[k], n[k], rtol=1e-3, atol=1e-6), f"{cell} {k}: committed {c[k]} vs now {n[k]}"


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_what_the_engine_gives(parsed, fresh, corner):
    for cell in SAMPLE:
        _same(parsed[corner], fresh["all"][corner], cell)
    if corner == "typ":
        for cell in SAMPLE_TYP:
            _same(parsed["typ"], fresh["typ"], cell)


BEFORE = Path(__file__).parent / "cases" / "engine_0841c41"
# (fixture folder, corner, cells): the engine before issue 17, as committed ("first") and with its
# quiescent current averaged as the engine now measures it ("quiet"); README.md there says how
BEFORE_TABLES = [("typ", ("sl_nor2_1", "sl_mux2_1", "sl_ebuf_2", "sl_dff_1", "sl_inv_4", "sl_buf_4")),
                 ("slow", ("sl_nor2_1", "sl_mux2_1", "sl_ebuf_2"))]
ENERGY = ("rise_power", "fall_power")
CSLEWS = [s * 1e9 for s in CONSTRAINT_SLEWS]     # the constraint tables' index (ns)


def _fresh_group(fresh, corner: str, cell: str):
    lib = fresh["typ"] if cell in SAMPLE_TYP else fresh["all"][corner]
    return lib.get_group("cell", cell)


NEW_SINCE = ("mpw_constraint_template", "passive_energy_template", "(scalar)")   # issue 20's entries
CONSTRAINT = re.compile(r"/(rise|fall)_constraint\(constraint_template\)#0/values$")


def _lattice_step(slews: list[float], i: int, j: int) -> float:
    """The finest step (ns) of the earlier engine's offset lattice at constraint point (i, j):
    its bracket is (-span, span + 0.5 ns), span = the two ramps + 0.5 ns, over 7^3 steps."""
    thr = from_kit()
    span = thr.ramp(slews[i] * 1e-9) + thr.ramp(slews[j] * 1e-9) + 0.5e-9
    return (2 * span + 0.5e-9) / seqchar._Lattice(0.0, 1.0, seqchar.ROUNDS).n * 1e9


def _before_problems(old_group, new_group, cell: str, energies: bool) -> list[str]:
    """``new_group`` against the earlier engine's ``old_group`` (agree.py's tolerances), with what
    issue 20 changed on purpose: the flip-flop's clock pin energies and min_pulse_width are new
    (present now, absent before); setup and hold were the first passing point of the earlier
    lattice and are now the criterion's limit to seqchar.RESOLUTION, so each must lie in (that
    point less one lattice step, that point + RESOLUTION]; a flip-flop's leakage was read after
    2 us of the trapezoidal rule and is now settled (tests/test_seqchar.py holds it to the DC
    operating point), so it is not compared."""
    a, b = numbers(old_group), numbers(new_group)
    problems = [f"{cell}: {k} missing now" for k in sorted(set(a) - set(b))]
    if old_group.get_groups("ff") and not any(t in k for k in set(b) - set(a) for t in NEW_SINCE[:2]):
        problems.append(f"{cell}: no clock pin energy or min_pulse_width table now")
    problems += [f"{cell}: {k} new" for k in sorted(set(b) - set(a)) if not any(t in k for t in NEW_SINCE)]
    ff = old_group.get_groups("ff")
    res = seqchar.RESOLUTION * 1e9
    for k in sorted(set(a) & set(b)):
        kind = agree.table_kind(k)
        if not energies and kind in ENERGY or ff and "leakage" in k:
            continue
        if a[k].shape != b[k].shape:
            problems.append(f"{cell} {k}: shape {a[k].shape} vs {b[k].shape}")
            continue
        if CONSTRAINT.search(k):
            for (i, j), o in np.ndenumerate(a[k]):
                n, step = b[k][i, j], _lattice_step(CSLEWS, i, j)
                if not (o - step - 1e-6 < n <= o + res + 1e-6):
                    problems.append(f"{cell} {k} ({i},{j}): {n:.6g} ns, not in ({o - step:.6g}, {o + res:.6g}]")
            continue
        w = agree.worst(a[k], b[k], kind)
        if w > 1:
            problems.append(f"{cell} {k}: {w:.2f} x its tolerance (old {a[k].ravel()[:4]}, new {b[k].ravel()[:4]})")
    return problems


@pytest.mark.parametrize("corner, cells", BEFORE_TABLES)
def test_engine_gives_the_tables_of_the_engine_before(fresh, corner, cells):
    """Every table, energies too, of the engine before issue 17 with the same measure of the
    quiescent current: within 1 % or 2 ps (setup/hold and a flip-flop's leakage as
    ``_before_problems`` says)."""
    old = parse_liberty((BEFORE / "quiet" / f"siloop_{corner}.lib").read_text())
    problems = []
    for cell in cells:
        problems += _before_problems(old.get_group("cell", cell), _fresh_group(fresh, corner, cell), cell, True)
    assert not problems, "; ".join(problems[:8])


@pytest.mark.parametrize("corner, cells", BEFORE_TABLES)
def test_engine_gives_the_committed_tables_of_the_engine_before(fresh, corner, cells):
    """Delays, transitions, setup/hold, pin capacitances and leakage as 0841c41 gave them,
    within 1 % or 2 ps (its energies differ by its one-sample quiescent current: see README.md;
    setup/hold and a flip-flop's leakage as ``_before_problems`` says)."""
    old = parse_liberty((BEFORE / "first" / f"siloop_{corner}.lib").read_text())
    problems = []
    for cell in cells:
        problems += _before_problems(old.get_group("cell", cell), _fresh_group(fresh, corner, cell), cell, False)
    assert not problems, "; ".join(problems[:8])


@pytest.fixture(scope="module")
def parsed(libs):
    return {c: parse_liberty(p.read_text()) for c, p in libs.items()}


def test_every_cell_in_every_corner(parsed):
    for c in CORNERS:
        names = {str(g.args[0]) for g in parsed[c].get_groups("cell")}
        assert names == set(catalogue()), c


def _cell_rise(lib, cell, pin=None):
    """cell_rise from the cell's first input pin (or ``pin``): the worst over its timing groups."""
    pin = pin or catalogue()[cell].inputs[0]
    g = lib.get_group("cell", cell)
    tabs = [np.array(t.get_groups("cell_rise")[0].get_array("values"), float)
            for p in g.get_groups("pin") for t in p.get_groups("timing")
            if str(t["related_pin"]).strip('"') == pin]
    if not tabs:
        raise KeyError(f"{cell}: no timing from {pin}")
    return np.max(tabs, axis=0)


def test_tables_monotonic_and_corners_ordered(parsed):
    for cell in LOGIC:
        typ = _cell_rise(parsed["typ"], cell)
        assert typ.shape == (7, 7)
        assert np.all(np.diff(typ, axis=1) > 0), f"{cell}: delay must grow with load"
        slow, fast = _cell_rise(parsed["slow"], cell), _cell_rise(parsed["fast"], cell)
        assert np.all(slow > typ) and np.all(fast < typ), f"{cell}: slow > typ > fast"


def test_drive_strength_shows(parsed):
    lib = parsed["typ"]
    # the same absolute load (index 1 of inv_1 = 0.0234 pF; index 1 of inv_4 = 0.0936 pF):
    # at 4x the load the 4x inverter is about as fast as the 1x one
    r1, r4 = _cell_rise(lib, "sl_inv_1")[1, 1], _cell_rise(lib, "sl_inv_4")[1, 1]
    assert 0.6 < r4 / r1 < 1.4


def test_leakage_and_pin_caps_present(parsed):
    for cell in LOGIC:
        g = parsed["typ"].get_group("cell", cell)
        assert float(g["cell_leakage_power"]) > 0
        spec = catalogue()[cell]
        assert len(g.get_groups("leakage_power")) == 2 ** len(spec.inputs)
        for p in spec.inputs:
            cap = float(g.get_group("pin", p)["capacitance"])
            assert 0.5e-3 < cap < 20e-3, f"{cell}.{p}: {cap} pF"


def test_flipflop_clock_power_and_pulse_width(parsed):
    """What a block's power and timing analysis needs of a flip-flop beyond clock->Q: the
    internal power of a CLK edge (and a D edge) with Q held, and the shortest CLK pulse."""
    flops = [n for n, s in catalogue().items() if s.kind == "seq"]
    power = pulse = 0
    for c in CORNERS:
        for cell in flops:
            spec, g = catalogue()[cell], parsed[c].get_group("cell", cell)
            pins = {str(p.args[0]): p for p in g.get_groups("pin")}
            power += all(pins[p].get_groups("internal_power") for p in (spec.clock, spec.inputs[0]))
            pulse += any(str(t["timing_type"]) in ("min_pulse_width",) for t in pins[spec.clock].get_groups("timing")) \
                or pins[spec.clock]["min_pulse_width_high"] is not None
    n = len(CORNERS) * len(flops)
    gate("clock internal power of sl_dff_1/2 with Q held (CLK and D), typ/slow/fast", met=power == n,
         measured=f"{power} of {n} groups", rel=0)
    gate("min_pulse_width on CLK of sl_dff_1/2, typ/slow/fast", met=pulse == n, measured=f"{pulse} of {n} groups",
         rel=0)


FF_NETLIST = """module top (input clk, input d, output q);
  {cell} f (.CLK(clk), .D(d), .Q(q));
endmodule
"""


@pytest.mark.parametrize("cell", [n for n, s in catalogue().items() if s.kind == "seq"])
@pytest.mark.parametrize("d", [0, 1])
def test_power_analysis_charges_every_clock_edge(libs, parsed, cell, d, tmp_path):
    """OpenSTA's report_power on one flip-flop clocked at 250 MHz with D held at ``d`` (so Q
    too): its internal power is the clock pin's entry for that state, both edges at the ideal
    clock's slew (the table's first index) times the frequency, within 5 %. Without the clock
    pin's groups a block's power analysis saw almost none of it (issue 20: 8.2e-5 W on our cells
    against 7.4e-4 W on the kit's in a routed block)."""
    require("sta")
    g = parsed["typ"].get_group("cell", cell)
    pin = g.get_group("pin", "CLK")
    when = "D&Q" if d else "!D&!Q"
    grp = next(p for p in pin.get_groups("internal_power") if str(p["when"]).strip('"') == when)
    e = sum(float(grp.get_groups(k)[0].get_array("values")[0][0]) for k in ("rise_power", "fall_power"))
    want = e * 1e-12 * 250e6
    (tmp_path / "top.v").write_text(FF_NETLIST.format(cell=cell))
    (tmp_path / "p.tcl").write_text(
        f"read_liberty {libs['typ']}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "create_clock -name clk -period 4 [get_ports clk]\nset_input_delay 0.8 -clock clk [get_ports d]\n"
        f"set_power_activity -input_ports d -activity 0 -duty {d}\n"
        "report_power -instances [get_cells f] -digits 6\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "p.tcl")], capture_output=True, text=True,
                       timeout=120)
    m = re.search(r"^\s*([-\d.e+]+)\s+[-\d.e+]+\s+[-\d.e+]+\s+[-\d.e+]+\s+f$", r.stdout, re.M)
    assert m, r.stdout + r.stderr
    assert float(m.group(1)) == pytest.approx(want, rel=0.05), (cell, d, float(m.group(1)), want)


def test_operating_conditions(parsed):
    for name, c in zip(CORNERS, parse_corners(",".join(CORNERS))):
        oc = parsed[name].get_groups("operating_conditions")[0]
        assert float(oc["voltage"]) == c.vdd and float(oc["temperature"]) == c.temp


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warnings(libs, corner, tmp_path):
    require("sta")
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {libs[corner]}\nputs SILOOP_OK\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert "SILOOP_OK" in out and not re.search(r"(?i)warning|error", out), out


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads(libs, corner):
    require("yosys")
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {libs[corner]}"], capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0 and "ERROR" not in r.stdout + r.stderr, r.stdout + r.stderr


DESIGN = """
module top (input a, b, c, d, output y, z);
  assign y = ~((a | b) & (c | ~d));
  assign z = a & b & c & d;
endmodule
"""


def test_synthesised_netlist_times_in_opensta(libs, tmp_path):
    require("sta")
    require("yosys")
    (tmp_path / "top.v").write_text(DESIGN)
    lib = libs["typ"]
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {tmp_path / 'top.v'}; synth -top top; "
                        f"abc -liberty {lib}; opt_clean; write_verilog -noattr {tmp_path / 'net.v'}"],
                       capture_output=True, text=True, timeout=300, env={**os.environ, "TMPDIR": "/tmp"})
    assert r.returncode == 0, r.stdout + r.stderr
    net = (tmp_path / "net.v").read_text()
    assert "sl_" in net
    (tmp_path / "t.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {tmp_path / 'net.v'}\nlink_design top\n"
        "create_clock -name vclk -period 5\nset_input_delay 0 -clock vclk [all_inputs]\n"
        "set_output_delay 0 -clock vclk [all_outputs]\nset_load 0.01 [all_outputs]\n"
        "set_input_transition 0.05 [all_inputs]\nreport_checks -digits 4\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "t.tcl")], capture_output=True, text=True,
                       timeout=120)
    out = r.stdout + r.stderr
    m = re.search(r"([\d.]+)\s+data arrival time", out)
    assert m, out
    assert 0.02 < float(m.group(1)) < 2.0, out            # a few gates: tens to hundreds of ps
    assert "sl_" in out and not re.search(r"(?i)warning", out), out


def test_failure_leaves_no_partial_lib(monkeypatch, tmp_path):
    def boom(*a, **k):
        raise SiloopError("sl_inv_1 (slow) arc A->Y: simulated failure")
    monkeypatch.setattr(librun, "characterise", boom)
    with pytest.raises(SiloopError, match="sl_inv_1"):
        librun.run("typ,slow", out_dir=tmp_path)
    assert list(tmp_path.iterdir()) == []
