"""Copies of our hardening deck's inputs for the tests that run it on another table or a patched
deck: ``table`` writes rules/hardening.toml with some ``value =`` lines replaced; ``deck`` writes a
deck text as tech/klayout/siloop_hardening.drc of a folder that links the checkout's rules/ and
lib/ (the deck reads its table and our SITE from beside itself)."""

from pathlib import Path

from siloop.template import HARDENING
from siloop.verify.hardening import DECK


def table(tmp_path: Path, **values) -> Path:
    """A copy of rules/hardening.toml with the value of each named section replaced; the committed
    table itself when none is named."""
    if not values:
        return HARDENING
    section, out = None, []
    for line in HARDENING.read_text().splitlines():
        if line.startswith("["):
            section = line.strip("[] ")
        if line.startswith("value =") and section in values:
            line = f"value = {values[section]}"
        out.append(line)
    p = tmp_path / "hardening.toml"
    p.write_text("\n".join(out) + "\n")
    return p


def deck(tmp_path: Path, text: str) -> Path:
    """``text`` as the deck of a copy under ``tmp_path``/repo, beside links to rules/ and lib/."""
    root = tmp_path / "repo"
    (root / "tech" / "klayout").mkdir(parents=True)
    for d in ("rules", "lib"):
        (root / d).symlink_to(DECK.parents[2] / d)
    path = root / "tech" / "klayout" / DECK.name
    path.write_text(text)
    return path
