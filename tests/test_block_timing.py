"""The routed demo block timed as SPEC.md's table "Demo block constraints and corners" states, read
from the files one `siloop shuttle` run wrote (the session's `shuttle_run`).

- 6_final.sdc (what the flow wrote) holds the spec's clock, I/O delays, load and derates, and no
  design-rule limit of its own (tests/blockspec.py, read from SPEC.md).
- Each corner's STA script, as run: its Liberty is characterised at a spec corner (nom_voltage and
  nom_temperature read from the file), and its SPEF equals an OpenRCX extraction made here from
  6_final.odb with that corner's rules as the spec pairs them; each corner once; the judged check
  is the spec's (setup at slow, hold at fast).
- The reported setup and hold slacks equal those of an STA run written here on the spec's pairs.
- The derates scale every cell and net delay of a register path (launch late, capture early on a
  setup path; the reverse on a hold path), against a run of the same SDC without them.
- The max_transition / max_capacitance limit OpenSTA applies on every net is the one the cell's
  Liberty states (pin value, else the library default), at every corner.
"""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

import blockspec

pytestmark = pytest.mark.slow

REPO = Path(__file__).resolve().parents[1]
RCX = ("libs.tech", "librelane", "openrcx")
DIGITS = 6


def _sta(tcl: str, work: Path, name: str) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.tcl").write_text(tcl + "\nexit\n")
    proc = subprocess.run(["sta", "-no_init", "-exit", str(work / f"{name}.tcl")], capture_output=True,
                          text=True, cwd=work)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout


def _header(lib: Path, netlist: Path, spef: Path | None, sdc: Path) -> str:
    spef_line = f"read_spef {spef}\n" if spef else ""
    return f"read_liberty {lib}\nread_verilog {netlist}\nlink_design divbank\n{spef_line}read_sdc {sdc}\n"


def nominal(lib_text: str) -> tuple[float, float]:
    v = re.search(r"^\s*nom_voltage\s*:\s*([-\d.]+)\s*;", lib_text, re.M)
    t = re.search(r"^\s*nom_temperature\s*:\s*([-\d.]+)\s*;", lib_text, re.M)
    assert v and t, "a Liberty without nom_voltage / nom_temperature"
    return float(v[1]), float(t[1])


def spec_corner(spec, lib: Path) -> str:
    """The spec corner whose voltage and temperature the Liberty is characterised at."""
    found = [n for n in spec.pairs if blockspec.pvt(n) == nominal(lib.read_text())]
    assert len(found) == 1, (lib, found)
    return found[0]


def spef_caps(text: str) -> dict[str, float]:
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*PORTS", 1)[0], re.M))
    caps = {}
    for ref, cap in re.findall(r"^\*D_NET \*?(\S+) (\S+)", text, re.M):
        caps[names.get(ref, ref)] = float(cap)
    assert caps, "a SPEF without nets"
    return caps


def same_caps(a: dict, b: dict) -> bool:
    return a.keys() == b.keys() and all(abs(a[k] - b[k]) <= 1e-6 * max(abs(a[k]), 1e-6) for k in a)


def _kit() -> Path:
    import os
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


@pytest.fixture(scope="module")
def spec(shared_spec):
    return blockspec.expected(shared_spec)


@pytest.fixture(scope="module")
def run(shuttle_run):
    res = shuttle_run
    return res, res.routed.results, res.inputs.run


@pytest.fixture(scope="module")
def extracted(spec, run, tmp_path_factory):
    """OpenRCX on 6_final.odb with each spec corner's rules, made here: corner name -> SPEF path."""
    _, results, _ = run
    work = tmp_path_factory.mktemp("rcx")
    out = {}
    for name, rules in spec.pairs.items():
        path = _kit().joinpath(*RCX, rules)
        assert path.is_file(), path
        spef = work / f"{name}.spef"
        (work / f"{name}.tcl").write_text(f"read_db {results / '6_final.odb'}\n"
                                          f"define_process_corner -ext_model_index 0 X\n"
                                          f"extract_parasitics -ext_model_file {path}\nwrite_spef {spef}\nexit\n")
        proc = subprocess.run(["openroad", "-no_init", "-exit", str(work / f"{name}.tcl")], capture_output=True,
                              text=True, cwd=work)
        assert proc.returncode == 0 and spef.is_file(), proc.stdout + proc.stderr
        out[name] = spef
    return out


@pytest.fixture(scope="module")
def timed(run):
    """Each STA script the product ran: (its Timing, {command: path})."""
    res, _, folder = run
    out = []
    for t in res.timing:
        script = (folder / "sta" / f"sta_{t.corner.key}.tcl").read_text()
        reads = dict(re.findall(r"^(read_liberty|read_verilog|read_spef|read_sdc) (\S+)$", script, re.M))
        assert set(reads) == {"read_liberty", "read_verilog", "read_spef", "read_sdc"}, script
        out.append((t, {k: Path(v) for k, v in reads.items()}))
    return out


def test_flow_sdc_is_the_specs(spec, run):
    _, results, _ = run
    sdc = blockspec.read_sdc((results / "6_final.sdc").read_text())
    assert blockspec.compare_sdc(spec, sdc, *blockspec.data_ports((results / "6_final.v").read_text(), spec.clock_port)) == []


def test_each_corner_is_the_specs_liberty_rc_pair_and_check(spec, run, timed, extracted):
    _, results, _ = run
    caps = {n: spef_caps(p.read_text()) for n, p in extracted.items()}
    # the three rules give three different extractions, so a wrong pair cannot pass unseen
    names = list(caps)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            assert not same_caps(caps[a], caps[b]), (a, b)
    rows = []
    for t, reads in timed:
        assert reads["read_sdc"] == results / "6_final.sdc" and reads["read_verilog"] == results / "6_final.v"
        name = spec_corner(spec, reads["read_liberty"])
        used = spef_caps(reads["read_spef"].read_text())
        rules = [spec.pairs[n] for n in caps if same_caps(used, caps[n])]
        assert len(rules) == 1, (t.corner.key, rules)
        rows.append((name, rules[0], t.corner.judged))
    assert blockspec.compare_corners(spec, rows) == [], rows


def test_reported_slacks_equal_an_sta_run_on_the_specs_pairs(spec, run, timed, extracted, tmp_path):
    res, results, _ = run
    libs = {spec_corner(spec, p): p for p in (REPO / "lib").glob("siloop_*.lib")}
    assert set(libs) == set(spec.pairs)
    for t, reads in timed:
        name = spec_corner(spec, reads["read_liberty"])
        out = _sta(_header(libs[name], results / "6_final.v", extracted[name], results / "6_final.sdc")
                   + "report_worst_slack -max -digits 4\nreport_worst_slack -min -digits 4",
                   tmp_path, name)
        setup = float(re.search(r"^worst slack max (\S+)$", out, re.M)[1])
        hold = float(re.search(r"^worst slack min (\S+)$", out, re.M)[1])
        assert t.setup_slack == pytest.approx(setup, abs=5e-5), (name, t.setup_slack, setup)
        assert t.hold_slack == pytest.approx(hold, abs=5e-5), (name, t.hold_slack, hold)
        assert setup != hold            # a max reported as a min would be seen
    for t, reads in timed:          # the judged figure is the spec's check at the spec's corner
        name = spec_corner(spec, reads["read_liberty"])
        want = {spec.setup_corner: t.setup_slack, spec.hold_corner: t.hold_slack}.get(name)
        assert t.judged_slack == want, (name, t.judged_slack, want)


LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+(\S+)\s+\((\w+)\)\s*$")


def _path_lines(report: str) -> list[tuple[str, str, float, bool]]:
    """(pin, cell or in/out, increment, before 'data arrival time') of the pin lines of a path."""
    assert "data arrival time" in report and "slack" in report, report
    arrival = True
    out = []
    for line in report.splitlines():
        if "data arrival time" in line:
            arrival = False
            continue
        m = LINE.match(line)
        if m:
            out.append((m[3], m[4], float(m[1]), arrival))
    return out


def liberty_pins(text: str) -> tuple[dict, float | None]:
    """{(cell, pin): {attr: value}} of a Liberty file (direction, max_capacitance, max_transition),
    and its default_max_transition; braces counted, nothing else read."""
    pins, stack, default = {}, [], None
    for line in text.splitlines():
        s = line.strip()
        m = re.match(r"(\w+)\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{", s)
        if m:
            stack.append((m[1], m[2]))
        elif s.startswith("}") and stack:
            stack.pop()
        a = re.match(r"(direction|max_capacitance|max_transition|default_max_transition)\s*:\s*\"?([^\";]+)\"?\s*;", s)
        if a:
            if a[1] == "default_max_transition" and len(stack) == 1:
                default = float(a[2])
            kinds = [k for k, _ in stack]
            if kinds[-2:] == ["cell", "pin"]:
                key = (stack[-2][1], stack[-1][1])
                pins.setdefault(key, {})[a[1]] = a[2] if a[1] == "direction" else float(a[2])
    return pins, default


@pytest.mark.parametrize("sense", ["max", "min"])
def test_derates_scale_cell_and_net_delays(spec, run, timed, sense, tmp_path):
    """A register path at the setup corner, with and without the SDC's derates: every increment of
    the arrival side is scaled by the late (setup) or early (hold) factor, the required side by
    the other, on cell arcs (a cell's output pin) and on nets (an input pin or a port)."""
    _, results, _ = run
    t, reads = next((t, r) for t, r in timed if spec_corner(spec, r["read_liberty"]) == spec.setup_corner)
    sdc = results / "6_final.sdc"
    bare = tmp_path / "no_derate.sdc"
    bare.write_text("".join(ln for ln in sdc.read_text().splitlines(True) if not ln.startswith("set_timing_derate")))
    assert bare.read_text() != sdc.read_text()
    pins, _ = liberty_pins(reads["read_liberty"].read_text())
    fmt = f"-format full_clock_expanded -fields {{input_pin}} -digits {DIGITS}"
    cmd = f"report_checks -path_delay {sense} -from [all_registers -clock_pins] -to [all_registers -data_pins] {fmt}"
    report = _sta(_header(reads["read_liberty"], results / "6_final.v", reads["read_spef"], sdc) + cmd, tmp_path, "with")
    with_d = _path_lines(report)
    # the same path without the derates (two paths near a tie may change places under them)
    start, end = (re.search(rf"^{k}: (\S+)", report, re.M)[1] for k in ("Startpoint", "Endpoint"))
    cmd = (f"report_checks -path_delay {sense} -from [get_pins {start}/CLK] -to [get_pins {end}/D] {fmt}")
    without = _path_lines(_sta(_header(reads["read_liberty"], results / "6_final.v", reads["read_spef"], bare) + cmd,
                               tmp_path, "without"))
    assert [x[:2] for x in with_d] == [x[:2] for x in without], "the derate changed the path between the same registers"
    late, early = spec.derate[("late", "cell")], spec.derate[("early", "cell")]
    assert (late, early) == (spec.derate[("late", "net")], spec.derate[("early", "net")])
    seen = set()
    for (pin, cell, d, arrival), (_, _, d0, _) in zip(with_d, without):
        if d0 < 5e-4:
            continue        # too small to show a ratio at 6 digits
        if cell in ("in", "out"):
            kind = "net"
        else:
            direction = pins[(cell, pin.rsplit("/", 1)[1])]["direction"]
            kind = "cell" if direction == "output" else "net"
        want = (late if arrival else early) if sense == "max" else (early if arrival else late)
        assert d / d0 == pytest.approx(want, abs=0.01), (pin, kind, d, d0, want)
        seen.add((kind, arrival))
    assert seen == {("cell", True), ("net", True), ("cell", False), ("net", False)}, seen


def test_design_rule_limits_are_each_cells_liberty(spec, run, timed, tmp_path):
    """On every net at every corner, the max_transition and max_capacitance OpenSTA checks is the
    value the cell's Liberty states (its pin's, else the library default for max_transition)."""
    _, results, _ = run
    inst_cell = dict((i, c) for c, i in re.findall(r"^\s*(sl_\w+)\s+(\S+)\s*\(", (results / "6_final.v").read_text(), re.M))
    for t, reads in timed:
        pins, default = liberty_pins(reads["read_liberty"].read_text())
        assert default is not None and any("max_capacitance" in a for a in pins.values())
        out = _sta(_header(reads["read_liberty"], results / "6_final.v", reads["read_spef"], results / "6_final.sdc")
                   + "foreach net [get_nets *] {\n  report_check_types -max_slew -max_capacitance -net $net "
                     "-verbose -digits 4\n}\nputs \"nets [llength [get_nets *]]\"", tmp_path, t.corner.key)
        checks = re.findall(r"^Pin (\S+) [\^v]\s*\n(max slew|max capacitance)\s+(\S+)$", out, re.M)
        n_nets = int(re.search(r"^nets (\d+)$", out, re.M)[1])
        slews = [c for c in checks if c[1] == "max slew"]
        caps = [c for c in checks if c[1] == "max capacitance"]
        assert len(slews) >= n_nets - 8 and len(caps) >= n_nets // 2, (len(slews), len(caps), n_nets)
        for pin, kind, limit in checks:
            inst, name = pin.rsplit("/", 1)
            attrs = pins[(inst_cell[inst], name)]
            want = attrs.get("max_transition", default) if kind == "max slew" else attrs["max_capacitance"]
            assert float(limit) == pytest.approx(want, abs=5e-5), (t.corner.key, pin, kind, limit, want)
