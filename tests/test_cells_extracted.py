"""Checklist items 4 and 5 on every built cell: Netgen LVS of the Magic extraction against the
CDL (from the sign-off batch, tests/conftest.py: one Magic run extracts every cell, Netgen compares
each), and the function of the RC-extracted cell in ngspice at typ (mos_tt, 1.2 V) and at slow
(mos_ss, 1.08 V) for every cell; fill and decap cells get the DC supply-current test at both.

The functions of all cells are computed once, in parallel threads (the tools are subprocesses), by a
module fixture; the parametrised tests read its results. Negative tests show that a rewired CDL, a
stray transistor in a fill cell and a wrong expected function are each caught.
"""

from __future__ import annotations

import re
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from siloop.build import build, cell_dir
from siloop.cells import catalogue
from siloop.cores import pool_size
from siloop.verify.function import (HIGH_MIN, IDD, IZ, LOW_MAX, Row, check_function, default_vdd,
                                    evaluate, judge, vectors)
from siloop.verify.netgen_cell import netgen_compare

pytestmark = pytest.mark.slow

CELLS = list(catalogue())
MOS_CORNERS = ("mos_tt", "mos_ss")      # the Liberty's typ and slow corners


def _one(name: str) -> dict:
    """Function results of one cell; tool errors are kept, not raised, here."""
    res: dict = {}
    t0 = time.perf_counter()
    for corner in MOS_CORNERS:
        try:
            res[corner] = check_function(name, corner)
        except Exception as exc:
            res[f"{corner}_error"] = exc
    res["seconds"] = time.perf_counter() - t0
    return res


@pytest.fixture(scope="module")
def results() -> dict[str, dict]:
    build("all", quiet=True)
    with ThreadPoolExecutor(max_workers=pool_size()) as ex:
        return dict(zip(CELLS, ex.map(_one, CELLS)))


@pytest.mark.parametrize("name", CELLS)
def test_netgen_match(signoff, name):
    v = signoff.verdict("netgen", name)
    assert not v.failed, f"{name}: Netgen does not match uniquely ({v.detail})"


def _extracted(signoff, name: str):
    """The batch's Magic netlist of ``name``, after its Netgen verdict is checked to be a match."""
    assert not signoff.verdict("netgen", name).failed
    return signoff.batch.work / "netgen" / f"{name}_lvs.spice"


@pytest.mark.parametrize("corner", MOS_CORNERS)
@pytest.mark.parametrize("name", CELLS)
def test_function(results, name, corner):
    res = results[name]
    if f"{corner}_error" in res:
        raise res[f"{corner}_error"]
    rows = res[corner]
    spec = catalogue()[name]
    if spec.kind in ("fill", "decap"):
        assert len(rows) == 1 and IDD in rows[0].measured
    elif spec.kind == "seq":
        checked = [r for r in rows if r.expected]
        q = spec.outputs[0]
        assert {r.expected[q] for r in checked} == {0, 1}          # both values captured
        assert any(r.vector[spec.clock] == 1 for r in checked) and any(r.vector[spec.clock] == 0 for r in checked)
    elif spec.kind == "tristate":
        seen = {tuple(sorted(r.vector.items())) for r in rows}
        driven = [v for v in vectors(spec.inputs) if v[spec.enable]]
        hiz = [dict(v, forced=f) for v in vectors(spec.inputs) if not v[spec.enable] for f in (0, 1)]
        assert seen == {tuple(sorted(v.items())) for v in driven + hiz}
        assert sum(IZ in r.expected for r in rows) == len(hiz)
    else:
        seen = {tuple(sorted(r.vector.items())) for r in rows}
        assert seen == {tuple(sorted(v.items())) for v in vectors(spec.inputs)}
    assert default_vdd(corner) == pytest.approx({"mos_tt": 1.2, "mos_ss": 1.08}[corner])
    errors = judge(rows, default_vdd(corner))
    assert not errors, f"{name} at {corner}:\n" + "\n".join(errors)


def test_wrong_cdl_fails_netgen(signoff, tmp_path):
    """sl_nor2_1 with gate A and drain Y swapped on one NMOS must not match."""
    name = "sl_nor2_1"
    extracted = _extracted(signoff, name)
    cdl = (cell_dir(name) / f"{name}.cdl").read_text()
    line = next(l for l in cdl.splitlines() if l.startswith("MN") and set(l.split()[1:4]) >= {"A", "Y"})
    f = line.split()
    swap = {"A": "Y", "Y": "A"}
    swapped = " ".join(f[:1] + [swap.get(w, w) for w in f[1:4]] + f[4:])
    assert swapped != line
    ok, report = netgen_compare(extracted, cdl.replace(line, swapped), name, tmp_path)
    assert not ok, f"a rewired {name} CDL matched: {report}"
    # The untouched CDL through the same path matches (the failure is the rewiring).
    ok, _ = netgen_compare(extracted, cdl, name, tmp_path / "good")
    assert ok


@pytest.mark.parametrize("stray", [
    "XSTRAY VDD VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
    "XSTRAY VSS VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u",
])
def test_fill_with_stray_transistor_fails_netgen(signoff, tmp_path, stray):
    """A device-less cell is really compared: a stray transistor in its layout fails."""
    name = "sl_fill_1"
    text = _extracted(signoff, name).read_text()
    bad = tmp_path / f"{name}_lvs.spice"
    bad.write_text(re.sub(r"^\.ends", stray + "\n.ends", text, count=1, flags=re.M | re.I))
    cdl = (cell_dir(name) / f"{name}.cdl").read_text()
    ok, report = netgen_compare(bad, cdl, name, tmp_path)
    assert not ok, f"{name} with a stray transistor matched: {report}"


def test_wrong_function_detected(results):
    """The measured sl_nor2_1 judged against "A | B" is a mismatch (every vector)."""
    rows = results["sl_nor2_1"]["mos_tt"]
    vdd = default_vdd("mos_tt")
    assert not judge(rows, vdd)
    wrong = [Row(r.vector, {"Y": evaluate("A | B", r.vector)}, r.measured) for r in rows]
    errors = judge(wrong, vdd)
    assert len(errors) == len(rows), errors


def test_evaluate_and_thresholds():
    assert [evaluate("~(A | B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 0, 0, 0]
    assert evaluate("A & B | ~A & ~B", {"A": 0, "B": 0}) == 1
    assert evaluate("A ^ B", {"A": 1, "B": 1}) == 0
    assert evaluate("1'b1", {}) == 1 and evaluate("1'b0", {}) == 0
    rows = [Row({"A": 0}, {"Y": 1}, {"Y": HIGH_MIN * 1.2 - 1e-3}),
            Row({"A": 1}, {"Y": 0}, {"Y": LOW_MAX * 1.2 + 1e-3})]
    assert len(judge(rows, 1.2)) == 2


def test_wrong_width_fails_netgen(signoff, tmp_path):
    """Netgen's final line alone passes a W mismatch ("match uniquely with property errors"):
    netgen_compare's verdict must not."""
    name = "sl_nor2_1"
    extracted = _extracted(signoff, name)
    cdl = (cell_dir(name) / f"{name}.cdl").read_text()
    line = next(l for l in cdl.splitlines() if l.startswith("MN"))
    wide = re.sub(r"\bw=([\d.]+)u", lambda m: f"w={float(m.group(1)) * 2:.3f}u", line)
    assert wide != line
    ok, report = netgen_compare(extracted, cdl.replace(line, wide), name, tmp_path)
    assert not ok, f"a {name} CDL with a doubled W matched: {report}"
