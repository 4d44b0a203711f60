"""Do two Liberty cell groups agree? Every number of one against the same number of the other.

Used to hold the engine to the tables an earlier engine gave for the same netlists: a time
entry (cell_rise/fall, rise/fall_transition, rise/fall_constraint; ns) agrees within ``REL``
(1 %) or ``TIME_ABS`` (2 ps), whichever is larger; every other number (energies, pin
capacitances, leakage) within ``REL``. A group with other tables than the other, or a table of
another shape, disagrees too.
"""

from __future__ import annotations

import re

import numpy as np

REL = 0.01
TIME_ABS = 0.002                 # ns
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")


def numbers(group, path: str = "") -> dict[str, np.ndarray]:
    """Every numeric attribute and table of a Liberty group, keyed by its place in the group."""
    out: dict[str, np.ndarray] = {}
    for a in group.attributes:
        try:
            out[f"{path}/{a.name}"] = np.array(float(str(a.value).strip('"')))
        except ValueError:
            pass
    try:
        out[f"{path}/values"] = np.array(group.get_array("values"), float)
    except Exception:
        pass
    seen: dict[str, int] = {}
    for g in group.groups:
        key = f"{g.group_name}({','.join(str(a) for a in g.args)})"
        seen[key] = seen.get(key, -1) + 1
        out.update(numbers(g, f"{path}/{key}#{seen[key]}"))
    return out


def table_kind(key: str) -> str:
    """The innermost group name of a key (cell_rise, rise_power, pin ...) or its attribute."""
    groups = re.findall(r"/(\w+)\(", key)
    return groups[-1] if groups and key.endswith("/values") else key.rsplit("/", 1)[-1]


def ratios(old: np.ndarray, new: np.ndarray, kind: str) -> np.ndarray:
    """Each entry's error of ``new`` against ``old`` as a multiple of its tolerance (> 1 fails)."""
    err = np.abs(new - old)
    tol = REL * np.abs(old)
    if kind in TIME_TABLES:
        tol = np.maximum(tol, TIME_ABS)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(err == 0, 0.0, err / tol).ravel()


def worst(old: np.ndarray, new: np.ndarray, kind: str) -> float:
    """The largest of ``ratios`` (0 for an empty table)."""
    r = ratios(old, new, kind)
    return float(np.max(r)) if r.size else 0.0


def compare(old_group, new_group, cell: str = "") -> tuple[list[str], dict[str, float]]:
    """(problems, {table kind: worst error / tolerance}) of ``new_group`` against ``old_group``."""
    a, b = numbers(old_group), numbers(new_group)
    problems: list[str] = []
    if sorted(a) != sorted(b):
        gone, extra = sorted(set(a) - set(b)), sorted(set(b) - set(a))
        problems.append(f"{cell}: other tables (missing {gone[:3]}, new {extra[:3]})")
    kinds: dict[str, float] = {}
    for k in sorted(set(a) & set(b)):
        if a[k].shape != b[k].shape:
            problems.append(f"{cell} {k}: shape {a[k].shape} vs {b[k].shape}")
            continue
        kind = table_kind(k)
        w = worst(a[k], b[k], kind)
        kinds[kind] = max(kinds.get(kind, 0.0), w)
        if w > 1:
            problems.append(f"{cell} {k}: {w:.2f} x its tolerance (old {a[k].ravel()[:4]}, new {b[k].ravel()[:4]})")
    return problems, kinds
