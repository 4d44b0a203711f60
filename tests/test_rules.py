"""rules/sg13g2.toml is what the kit deck says, byte for byte; the layer map is the kit's."""

import json
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from siloop.errors import SiloopError
from siloop.layers import layer, lvs_label_layer
from siloop.tools import require
from siloop.rules import JSON_REL, REPO_RULES, REQUIRED, load_rules, write_rules

KIT = Path(os.environ.get("PDK_ROOT", "nokit")) / "ihp-sg13g2"
DECK = KIT / "libs.tech/klayout/tech/drc"


@pytest.fixture(autouse=True)
def needs_kit():
    """Every test here reads the kit's deck, but the one that shows a missing kit is an error."""
    require("kit")


def _json():
    return json.loads((DECK / JSON_REL).read_text())["drc_rules"]


def test_committed_table_matches_the_kit(tmp_path):
    out = write_rules(KIT, tmp_path / "sg13g2.toml")
    assert out.read_bytes() == REPO_RULES.read_bytes(), "rules/sg13g2.toml is stale: run siloop rules"


def test_tomllib_round_trip_and_entries():
    data = tomllib.loads(REPO_RULES.read_text(encoding="utf-8"))
    rules = load_rules(REPO_RULES)
    assert set(data["rules"]) == set(rules)
    for name in REQUIRED:
        e = rules.entry(name)
        assert rules[name] == e["value"]
        assert e["unit"] in {"um", "um2", "dimensionless"}
        assert e["description"]
        assert not e["source"].startswith("/") and re.match(r"rule_decks/\S+:\S+$", e["source"])
    assert "/opt/" not in REPO_RULES.read_text()


def test_spot_values_equal_the_kit_json():
    js = _json()
    rules = load_rules(REPO_RULES)
    for name, key in [("M1.b", "M1_b"), ("M1.a", "M1_a"), ("Gat.a", "Gat_a"), ("Cnt.a", "Cnt_a"),
                      ("NW.f1.digibnd", "NW_f1_digibnd"), ("M2.b", "Mn_b"), ("grid", "grid")]:
        assert rules[name] == float(js[key])
        assert rules.entry(name)["source"] == f"{JSON_REL}:{key}"
    assert rules.entry("pSD.k")["unit"] == "um2"


def test_extra_deck_literal_has_file_and_line():
    rules = load_rules(REPO_RULES)
    e = rules.entry("NW.c1.dig")  # only in the extra deck
    f, line = e["source"].rsplit(":", 1)
    text = (DECK / f).read_text().splitlines()[int(line) - 1]
    assert f"{rules['NW.c1.dig']}.um" in text


def test_missing_kit_errors_and_keeps_old_file(tmp_path):
    out = tmp_path / "sg13g2.toml"
    out.write_text("old\n")
    with pytest.raises(SiloopError, match="kit not found"):
        write_rules(tmp_path / "nokit", out)
    assert out.read_text() == "old\n"


def _fake_kit(tmp_path, mutate_json=None, maximal_text=None):
    kit = tmp_path / "kit"
    deck = kit / "libs.tech/klayout/tech/drc"
    shutil.copytree(DECK / "rule_decks", deck / "rule_decks")
    if mutate_json:
        p = deck / JSON_REL
        data = json.loads(p.read_text())
        mutate_json(data["drc_rules"])
        p.write_text(json.dumps(data))
    if maximal_text is not None:
        (deck / "rule_decks/sg13g2_maximal.drc").write_text(maximal_text)
    return kit


def test_deck_missing_a_required_rule_names_it(tmp_path):
    kit = _fake_kit(tmp_path, mutate_json=lambda r: r.pop("M1_b"))
    out = tmp_path / "sg13g2.toml"
    out.write_text("old\n")
    with pytest.raises(SiloopError, match=r"M1\.b"):
        write_rules(kit, out)
    assert out.read_text() == "old\n"


def test_malformed_deck_is_one_line_error(tmp_path):
    kit = _fake_kit(tmp_path)
    (kit / "libs.tech/klayout/tech/drc" / JSON_REL).write_text("{ not json")
    with pytest.raises(SiloopError) as exc:
        write_rules(kit, tmp_path / "out.toml")
    assert "\n" not in str(exc.value) and "malformed" in str(exc.value)
    assert not (tmp_path / "out.toml").exists()


def test_layers_match_the_kit_map():
    # The kit's stream map (a different file from the decks the parser reads).
    m = {}
    for ln in (KIT / "libs.tech/klayout/tech/sg13g2.map").read_text().splitlines():
        f = ln.split()
        if len(f) == 4 and not ln.startswith("#"):
            m.setdefault((f[0], f[1]), (int(f[2]), int(f[3])))
    assert layer("Metal1", "drawing") == m[("Metal1", "NET,SPNET,PIN,LEFPIN,VIA")] == (8, 0)
    assert layer("Metal1", "pin") == m[("Metal1", "PIN,LEFPIN")]
    assert lvs_label_layer("Metal1") == layer("Metal1", "text") == m[("NAME", "Metal1/PIN")]
    with pytest.raises(SiloopError):
        layer("Metal1", "nonsense")
