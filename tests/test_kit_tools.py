"""Each kit tool runner proved on a kit cell (sg13g2_inv_1), read where it lies in $PDK_ROOT.

Kit DRC and LVS (KLayout), Magic extraction, Netgen LVS and ngspice; each also shown to
report a deliberate fault (a too-narrow Metal1 wire, a changed W, a rewired transistor).
"""

import re
from pathlib import Path

import gdstk
import pytest

from siloop.errors import SiloopError
from siloop.kit import kit_root, tool_env
from siloop.spice.ngspice import model_lib_line, parse_measures, run_ngspice
from siloop.verify.drc import run_drc
from siloop.verify.extract import magic_extract
from siloop.verify.lvs import run_lvs
from siloop.verify.netgen import cdl_to_spice, netgen_lvs

pytestmark = pytest.mark.slow

CELL = "sg13g2_inv_1"
METAL1 = (8, 0)  # Metal1.drawing in libs.tech/klayout/tech/sg13g2.lyp


def stdcell(kind: str, ext: str) -> Path:
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / kind / f"sg13g2_stdcell.{ext}"


def subckt(path: Path, cell: str) -> str:
    """The text of one .subckt from a kit netlist (case-insensitive keywords)."""
    m = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b[^\n]*\n", path.read_text(), re.I | re.M | re.S)
    assert m, f"{cell} not in {path}"
    return m.group(0)


def test_kit_root_and_env():
    assert (kit_root() / "libs.tech").is_dir()
    assert tool_env()["PDK"] == "ihp-sg13g2"


def test_kit_root_missing_is_a_clear_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SiloopError, match="kit not found"):
        kit_root()


def test_drc_kit_cell_and_broken_wire(tmp_path):
    res = run_drc(stdcell("gds", "gds"), CELL, tmp_path / "drc_inv")
    print(f"kit DRC of {CELL}: {res.total} violations {res.counts}")
    assert res.total == sum(res.counts.values())

    lib = gdstk.Library()
    cell = lib.new_cell("broken")
    cell.add(gdstk.rectangle((0, 0), (2.0, 0.05), layer=METAL1[0], datatype=METAL1[1]))
    gds = tmp_path / "broken.gds"
    lib.write_gds(gds)
    bad = run_drc(gds, "broken", tmp_path / "drc_broken")
    assert bad.counts.get("M1.a", 0) >= 1, bad.counts
    assert bad.total >= 1


def test_lvs_kit_cell_matches_and_wrong_w_does_not(tmp_path):
    cdl = stdcell("cdl", "cdl")
    good = run_lvs(stdcell("gds", "gds"), cdl, CELL, tmp_path / "lvs")
    assert good.matched, good.reason

    text = subckt(cdl, CELL)
    assert "w=740.00n" in text
    wrong = tmp_path / "wrong.cdl"
    wrong.write_text(text.replace("w=740.00n", "w=900.00n"))
    bad = run_lvs(stdcell("gds", "gds"), wrong, CELL, tmp_path / "lvs_wrong")
    assert not bad.matched
    assert bad.reason


def devices(spice: Path) -> list[str]:
    return [l for l in spice.read_text().splitlines() if re.match(r"X\S*\s.*sg13_lv_[np]mos", l)]


def test_magic_extraction_gives_two_transistors(tmp_path):
    out = magic_extract(stdcell("gds", "gds"), CELL, tmp_path)
    devs = devices(out)
    assert len(devs) == 2
    assert sum("sg13_lv_nmos" in d for d in devs) == 1
    assert re.search(r"^C\d+ ", out.read_text(), re.M)  # parasitic caps present

    rc = magic_extract(stdcell("gds", "gds"), CELL, tmp_path, rc=True)
    assert len(devices(rc)) == 2
    assert re.search(r"^R\d+ ", rc.read_text(), re.M)


def test_magic_missing_cell_is_a_clear_error(tmp_path):
    with pytest.raises(SiloopError, match="not found"):
        magic_extract(stdcell("gds", "gds"), "no_such_cell", tmp_path)


def test_netgen_extracted_vs_kit_netlists(tmp_path):
    ext = magic_extract(stdcell("gds", "gds"), CELL, tmp_path, caps=False)
    ref = tmp_path / "ref.spice"
    ref.write_text(subckt(stdcell("spice", "spice"), CELL))
    assert netgen_lvs(ext, CELL, ref, CELL, tmp_path / "ok.txt")

    from_cdl = tmp_path / "from_cdl.spice"
    from_cdl.write_text(cdl_to_spice(subckt(stdcell("cdl", "cdl"), CELL)))
    assert "XMN0 " in from_cdl.read_text()
    assert netgen_lvs(ext, CELL, from_cdl, CELL, tmp_path / "cdl.txt")

    broken = tmp_path / "broken.spice"
    broken.write_text(ref.read_text().replace("XN0 Y A VSS", "XN0 VDD A VSS"))
    assert not netgen_lvs(ext, CELL, broken, CELL, tmp_path / "broken.txt")


def test_cdl_to_spice_rewrites_only_devices():
    src = ".SUBCKT c A B\n*.PININFO A:I\nMN0 A B 0 0 sg13_lv_nmos w=1u\nX1 A B / inv\n.ENDS\n"
    out = cdl_to_spice(src)
    assert "XMN0 A B 0 0 sg13_lv_nmos" in out and "X1 A B inv" in out and "*.PININFO" in out


def test_ngspice_inverter_vtc_midpoint(tmp_path):
    deck = f"""* {CELL} VTC
{model_lib_line('mos_tt')}
.include {stdcell('spice', 'spice')}
X1 y a vdd 0 {CELL}
Vdd vdd 0 1.2
Va a 0 0
.dc Va 0 1.2 0.001
.meas dc vm find v(a) when v(y)=0.6
.meas dc never find v(a) when v(y)=5
.end
"""
    res = run_ngspice(deck, tmp_path)
    print(f"VTC midpoint {res['vm']:.4f} V")
    assert 0.4 < res["vm"] < 0.8
    assert res["never"] is None


def test_ngspice_bad_deck_names_the_deck(tmp_path):
    with pytest.raises(SiloopError, match="deck.cir"):
        run_ngspice("* bad\nX1 a b nosuch_cell\n.tran 1n 2n\n.end\n", tmp_path)


def test_parse_measures():
    assert parse_measures("tpd                 =  1.234e-11 targ= 1 trig= 0\n") == {"tpd": 1.234e-11}


def test_model_lib_line_rejects_unknown_corner():
    with pytest.raises(SiloopError):
        model_lib_line("typ")
