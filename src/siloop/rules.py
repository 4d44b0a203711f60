"""Kit DRC deck -> rules/sg13g2.toml: every rule value the generator uses, by its deck rule name.

Values are read from the kit's own KLayout DRC deck (``libs.tech/klayout/tech/drc``), never retyped:

* ``rule_decks/sg13g2_tech_default.json`` -- the ``drc_rules`` table the main deck
  (``ihp-sg13g2.drc``) loads through ``get_drc_values``.  ``run_drc.py`` also points the deck at
  ``python/sg13g2_pycell_lib/sg13g2_tech_mod.json``, but the deck merges the two as
  ``tech_rules.merge(default_rules)``, so for every key present in the default JSON the default
  value is the one the DRC checks.  That is the file read here.
* ``rule_decks/sg13g2_maximal.drc`` -- the "extra" deck, whose values are hard-coded literals
  (``Activ.ext_width(0.15.um)``) next to an ``output("NAME", "... = VALUE")`` call.  Rules only
  found there (e.g. ``NW.c1.dig``) are taken with the file and line of the literal.

Rule names follow the deck's ``output`` names (``M1.b``, ``NW.f1.digibnd``).  The JSON's generic
``Mn_*`` / ``Vn_*`` keys are written under the names the deck gives them for Metal2 / Via2
(``M2.a``, ``V2.a``).  JSON keys that are parameters of a rule rather than a rule of their own
(``M1_e_w``) keep their key with the first ``_`` turned into ``.`` (``M1.e_w``).
"""

from __future__ import annotations

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from siloop.errors import SiloopError
from siloop.kit import read_kit_text
from siloop.fsio import write_atomic

DECK_DIR = Path("libs.tech/klayout/tech/drc")
JSON_REL = "rule_decks/sg13g2_tech_default.json"
MAXIMAL_REL = "rule_decks/sg13g2_maximal.drc"
# Main-deck rule files (outputs and descriptions of the JSON-driven rules).
MAIN_DECK_GLOBS = ("rule_decks/*/*.drc",)

DEFAULT_OUT = Path("rules/sg13g2.toml")
REPO_RULES = Path(__file__).resolve().parents[2] / "rules" / "sg13g2.toml"

# Rule names the generator needs; a missing one is an error.  All exist in the kit 0.3.0 deck.
REQUIRED: tuple[str, ...] = (
    "grid",  # manufacturing grid: every coordinate snaps to it
    # NWell around the PMOS row and its NWell tap ring
    "NW.a",  # min NWell width
    "NW.b",  # min NWell space (NWell edge at the cell boundary: half of it each side)
    "NW.c",  # NWell enclosure of P+Activ (PMOS diffusion, p+ ring in NWell)
    "NW.d",  # NWell space to external N+Activ (NMOS diffusion)
    "NW.e",  # NWell enclosure of N+Activ NWell tie (the NWell tap ring)
    "NW.f",  # NWell space to P+Activ substrate tie (the pSD tap ring)
    "NW.f1.digibnd",  # as NW.f inside DigiBnd (digital cells): 0.24 instead of 0.62
    # pSD over PMOS and over the substrate tap ring
    "pSD.a",  # min pSD width
    "pSD.b",  # min pSD space
    "pSD.c",  # pSD enclosure of P+Activ in NWell
    "pSD.d",  # pSD space to N+Activ in PWell
    "pSD.d1",  # pSD space to N+Activ in NWell (NWell tap next to PMOS)
    "pSD.i",  # pSD enclosure of PFET gate
    "pSD.j",  # pSD space to NFET gate
    "pSD.k",  # min pSD area (bites narrow fillers: see CONVENTIONS)
    # Activ (transistors and tap rings)
    "Act.a",  # min Activ width
    "Act.b",  # min Activ space
    "Act.c",  # Activ drain/source extension past the gate
    "Act.d",  # min Activ area
    # GatPoly (straight gates)
    "Gat.a",  # min GatPoly width (= min L)
    "Gat.b",  # min GatPoly space
    "Gat.c",  # GatPoly end cap over Activ
    "Gat.d",  # GatPoly space to Activ
    "Gat.e",  # min GatPoly area
    # Cont
    "Cnt.a",  # contact size (min = max)
    "Cnt.b",  # contact space
    "Cnt.c",  # Activ enclosure of Cont
    "Cnt.d",  # GatPoly enclosure of Cont
    "Cnt.e",  # Cont on GatPoly space to Activ
    "Cnt.f",  # Cont on Activ space to GatPoly
    # Metal1 (rails, pins, local routing)
    "M1.a",  # min Metal1 width
    "M1.b",  # min Metal1 space
    "M1.c",  # Metal1 enclosure of Cont
    "M1.c1",  # Metal1 endcap enclosure of Cont
    "M1.d",  # min Metal1 area
    "M1.e",  # wide-metal space (rails)
    # Via1 / Metal2 (pin access, intra-cell jumpers)
    "V1.a",  # Via1 size (min = max)
    "V1.b",  # Via1 space
    "V1.c",  # Metal1 enclosure of Via1
    "V1.c1",  # Metal1 endcap enclosure of Via1
    "M2.a",  # min Metal2 width
    "M2.b",  # min Metal2 space
    "M2.c",  # Metal2 enclosure of Via1
    "M2.c1",  # Metal2 endcap enclosure of Via1
    "M2.d",  # min Metal2 area
    "pSD.c1",  # pSD enclosure of P+Activ in PWell: pSD beyond the substrate ring on every side
    "Cnt.g2",  # pSD overlap of Cont on p+ Activ: pSD beyond the ring contacts
    # Latch-up: tap distance (our rings are far inside it, still checked)
    "LU.a",  # max space P+Activ (PMOS) to NWell tie
    "LU.b",  # max space N+Activ (NMOS) to substrate tie
)

# Groups written to the toml in full (rules of other groups are left out: they are kit values the
# cell generator does not draw).
GROUPS = ("grid", "NW", "pSD", "nSD", "Act", "Gat", "Cnt", "CntB", "M1", "V1", "M2", "LU", "Sal")

_NUM = r"-?\d+(?:\.\d+)?"
_OUT_RE = re.compile(
    r"""\.output\(\s*(["'])(?P<name>.+?)\1\s*,\s*(["'])(?P<desc>.*?)(?<!\\)\3\s*\)""", re.S
)
_VAR_RE = re.compile(
    r"(?P<var>\w+)\s*=\s*drc_rules\['(?P<key>\w+)'\]\.to_f(?:\s*(?P<op>[*/])\s*(?P<k>" + _NUM + "))?"
)
_LIT_RE = re.compile(r"(?<![\w.])(" + _NUM + r")\.um(2?)\b")
_DESC_VAL_RE = re.compile(r"=\s*(" + _NUM + r")\s*(?:µm²|um2|um|µm)?\s*\.?\s*$")


@dataclass(frozen=True)
class Entry:
    name: str
    value: float
    unit: str
    description: str
    source: str
    # Where the extra deck (sg13g2_maximal.drc) hard-codes the same rule, and its value there
    # when it differs from the JSON one (both decks run, so the stricter one binds).
    extra_source: str = ""
    extra_value: float | None = None

    def as_dict(self) -> dict:
        d = {"value": self.value, "unit": self.unit, "description": self.description,
             "source": self.source}
        if self.extra_source:
            d["extra_source"] = self.extra_source
        if self.extra_value is not None:
            d["extra_value"] = self.extra_value
        return d


class Rules:
    """Read-only rule table: ``rules["M1.b"]`` -> float, ``rules.entry("M1.b")`` -> dict."""

    def __init__(self, entries: dict[str, dict], path: Path | None = None):
        self._entries = entries
        self.path = path
        self._values: dict[str, float] = {}

    def __getitem__(self, name: str) -> float:
        try:                     # the generator asks millions of times: no copy of the entry
            return self._values[name]
        except KeyError:
            v = self._values[name] = float(self.entry(name)["value"])
            return v

    def __contains__(self, name: object) -> bool:
        return name in self._entries

    def __iter__(self):
        return iter(sorted(self._entries))

    def __len__(self) -> int:
        return len(self._entries)

    def entry(self, name: str) -> dict:
        try:
            return dict(self._entries[name])
        except KeyError:
            raise SiloopError(f"rule {name!r} not in {self.path or 'rules table'}") from None


# ----------------------------------------------------------------------------- reading the deck

def _norm(name: str) -> str:
    return name.lower().replace(".", "_")


def _ruby_float(v: float) -> str:
    """What Ruby's Float#to_s prints for the deck's interpolated values."""
    return repr(float(v))


def _unit_of(text: str) -> str:
    t = text.lower()
    if "µm²" in t or "um²" in t or "um2" in t or " area" in t:
        return "um2"
    if "density" in t or "%" in t or "ratio" in t or "number" in t or "count" in t:
        return "dimensionless"
    return "um"


def _clean(desc: str) -> str:
    return " ".join(desc.split())


def _read_text(path: Path) -> str:
    return read_kit_text(path, "kit deck file")


def _deck_dir(kit: Path) -> Path:
    kit = Path(kit)
    if not kit.is_dir():
        raise SiloopError(f"kit not found: {kit} (expected $PDK_ROOT/ihp-sg13g2)")
    deck = kit / DECK_DIR
    if not deck.is_dir():
        raise SiloopError(f"not an IHP SG13G2 kit (no {DECK_DIR}): {kit}")
    return deck


def _read_json(deck: Path) -> dict[str, float | str]:
    path = deck / JSON_REL
    try:
        data = json.loads(_read_text(path))
    except json.JSONDecodeError as exc:
        raise SiloopError(f"malformed DRC JSON {path}: {exc}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise SiloopError(f"malformed DRC JSON {path}: no 'drc_rules' table")
    return rules


def _main_outputs(deck: Path, values: dict) -> dict[str, tuple[str, str]]:
    """Rule name -> (description with interpolated values, 'file:line') from the JSON-driven deck."""
    out: dict[str, tuple[str, str]] = {}
    files = sorted({p for g in MAIN_DECK_GLOBS for p in deck.glob(g)})
    for f in files:
        text = _read_text(f)
        rel = f.relative_to(deck).as_posix()
        env: dict[str, str] = {"met_no": "2", "via_no": "2"}
        for m in _VAR_RE.finditer(text):
            v = values.get(m["key"])
            if not isinstance(v, (int, float)):
                continue
            v = float(v)
            if m["op"] == "/":
                v /= float(m["k"])
            elif m["op"] == "*":
                v *= float(m["k"])
            env[m["var"]] = _ruby_float(v)
        for m in _OUT_RE.finditer(text):
            sub = lambda s: re.sub(r"#\{(\w+)\}", lambda x: env.get(x[1], x[0]), s)  # noqa: E731
            name = sub(m["name"])
            line = text.count("\n", 0, m.start()) + 1
            out.setdefault(name, (_clean(sub(m["desc"])), f"{rel}:{line}"))
    return out


def _maximal_rules(deck: Path) -> dict[str, Entry]:
    """Rules of the extra deck with their hard-coded values, each with the line of its literal."""
    path = deck / MAXIMAL_REL
    text = _read_text(path)
    lines = text.splitlines()
    # Top-level definitions such as `Activ_Act_a = Activ.ext_width(0.15.um)`.
    defs: dict[str, int] = {}
    for i, ln in enumerate(lines):
        m = re.match(r"^(\w+)\s*=", ln)
        if m:
            defs.setdefault(m[1], i)
    found: dict[str, Entry] = {}
    n_outputs = 0
    for m in _OUT_RE.finditer(text):
        n_outputs += 1
        name, desc = m["name"], _clean(m["desc"])
        oline = text.count("\n", 0, m.start())
        dv = _DESC_VAL_RE.search(desc)
        if not dv:
            continue  # qualitative rule (e.g. "Cont must be covered with Metal1")
        want = float(dv[1])
        start = oline
        while start > 0 and not lines[start].lstrip().startswith("->"):
            start -= 1
        cand: list[tuple[int, float, str]] = []
        for i in range(start, oline + 1):
            cand += [(i, float(x[1]), x[2]) for x in _LIT_RE.finditer(lines[i])]
            for ident in re.findall(r"\b([A-Za-z_]\w*)\.dup\b", lines[i]):
                j = defs.get(ident)
                if j is not None:
                    cand += [(j, float(x[1]), x[2]) for x in _LIT_RE.finditer(lines[j])]
        hit = next((c for c in cand if math.isclose(c[1], want, abs_tol=1e-9)), None)
        if hit is None:
            line, value = oline, want  # value only stated in the output string
            unit = _unit_of(desc)
        else:
            line, value = hit[0], hit[1]
            unit = "um2" if hit[2] == "2" else _unit_of(desc)
        found.setdefault(name, Entry(name, value, unit, desc, f"{MAXIMAL_REL}:{line + 1}"))
    if n_outputs == 0:
        raise SiloopError(f"malformed extra deck {path}: no rule outputs found")
    return found


def _json_name(key: str) -> str:
    if key.startswith("Mn_"):
        key = "M2_" + key[3:]
    elif key.startswith("Vn_"):
        key = "V2_" + key[3:]
    return key.replace("_", ".", 1) if "_" in key else key


def _group(name: str) -> str:
    return name.split(".", 1)[0]


def checked_rules(kit: Path) -> dict[str, Entry]:
    """Every rule a run without density or antenna checks (an output of the main deck's rule files
    or of the extra deck), whatever its group, by deck rule name."""
    deck = _deck_dir(kit)
    values = _read_json(deck)
    run = set(_main_outputs(deck, values)) | set(_maximal_rules(deck))
    return {n: e for n, e in collect(kit, groups=None).items() if n in run}


def collect(kit: Path, groups: tuple[str, ...] | None = GROUPS) -> dict[str, Entry]:
    """All rules of ``groups`` (None: every group) from the kit deck, by deck rule name."""
    deck = _deck_dir(kit)
    values = _read_json(deck)
    main = _main_outputs(deck, values)
    maximal = _maximal_rules(deck)
    by_norm = {_norm(n): n for n in list(maximal) + list(main)}
    entries: dict[str, Entry] = {}
    for key in sorted(values):
        raw = values[key]
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            continue  # e.g. LBE_h = "No value"
        name = by_norm.get(_norm(_json_name(key)), _json_name(key))
        if groups is not None and _group(name) not in groups:
            continue
        src = f"{JSON_REL}:{key}"
        if name in main or name in maximal:
            desc = (main.get(name) or (maximal[name].description, ""))[0]
            unit = _unit_of(desc)
        else:
            # A parameter of a rule (M1.e_w of M1.e) or a value no output names.
            parent = max((n for n in list(main) + list(maximal)
                          if _norm(name).startswith(_norm(n) + "_")), key=len, default=None)
            if parent:
                pdesc = (main.get(parent) or (maximal[parent].description, ""))[0]
                desc = f"parameter {key} of {parent}: {pdesc}"
            else:
                desc = f"DRC JSON value {key} (no rule output names it)"
            # *_nr keys are row/column counts of contact/via arrays.
            unit = "dimensionless" if key.endswith("_nr") else "um"
        if name == "grid":
            desc, unit = "Manufacturing grid (DRC JSON 'grid', used by the off-grid check)", "um"
        extra_src, extra_val = "", None
        if name in maximal:
            extra_src = maximal[name].source
            if not math.isclose(maximal[name].value, float(raw), abs_tol=1e-9):
                extra_val = maximal[name].value
        entries[name] = Entry(name, float(raw), unit, desc, src, extra_src, extra_val)
    for name, e in maximal.items():
        if name not in entries and (groups is None or _group(name) in groups):
            entries[name] = e
    return entries


# ----------------------------------------------------------------------------- writing / reading

def _toml_str(s: str) -> str:
    out = []
    for ch in s:
        if ch == "\\":
            out.append("\\\\")
        elif ch == '"':
            out.append('\\"')
        elif ord(ch) < 0x20 or ord(ch) == 0x7F:
            out.append(f"\\u{ord(ch):04X}")
        else:
            out.append(ch)
    return '"' + "".join(out) + '"'


def _toml_float(v: float) -> str:
    s = repr(round(float(v), 9))
    if s in ("inf", "-inf", "nan"):
        raise SiloopError(f"non-finite rule value {v}")
    return s


def render(entries: dict[str, Entry]) -> str:
    lines = [
        "# Generated by `siloop rules` from the kit's KLayout DRC deck; do not edit by hand.",
        "# Values are read from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc;",
        "# each `source` is relative to that folder (JSON key, or file:line of the literal).",
        "",
        "[meta]",
        f"deck = {_toml_str(DECK_DIR.as_posix())}",
        f"json = {_toml_str(JSON_REL)}",
        f"extra_deck = {_toml_str(MAXIMAL_REL)}",
        "required = [" + ", ".join(_toml_str(n) for n in REQUIRED) + "]",
        "",
    ]
    for name in sorted(entries):
        e = entries[name]
        lines += [
            f"[rules.{_toml_str(name)}]",
            f"value = {_toml_float(e.value)}",
            f"unit = {_toml_str(e.unit)}",
            f"description = {_toml_str(e.description)}",
            f"source = {_toml_str(e.source)}",
        ]
        if e.extra_source:
            lines.append(f"extra_source = {_toml_str(e.extra_source)}")
        if e.extra_value is not None:
            lines.append(f"extra_value = {_toml_float(e.extra_value)}")
        lines.append("")
    return "\n".join(lines)


def write_rules(kit: Path, out: Path = DEFAULT_OUT) -> Path:
    """Read the kit deck at ``kit`` ($PDK_ROOT/ihp-sg13g2) and write ``out``; returns ``out``.

    Raises SiloopError (one line) on a missing kit, an unreadable or malformed deck, or a rule in
    REQUIRED that the deck does not define; ``out`` is left untouched then.
    """
    entries = collect(Path(kit))
    missing = [n for n in REQUIRED if n not in entries]
    if missing:
        raise SiloopError(f"required rule {missing[0]} not found in kit DRC deck"
                          + (f" (also missing: {', '.join(missing[1:])})" if missing[1:] else ""))
    return write_atomic(Path(out), render(entries).encode("utf-8"))


def load_rules(path: Path = REPO_RULES) -> Rules:
    """Load a table written by write_rules."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SiloopError(f"rules file missing: {path} (run `siloop rules --kit $PDK_ROOT/ihp-sg13g2`)") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise SiloopError(f"cannot read rules file {path}: {exc}") from None
    entries = data.get("rules")
    if not isinstance(entries, dict):
        raise SiloopError(f"malformed rules file {path}: no [rules] table")
    missing = [n for n in REQUIRED if n not in entries]
    if missing:
        raise SiloopError(f"required rule {missing[0]} not in {path}")
    return Rules(entries, path)
