"""Same-engine numbers at one operating point, for our cell and its kit cell alike.

Both go through `siloop lib`'s engine (Magic RC extraction, the same benches and thresholds) on
a 1 x 1 grid: the stated input slew and external load, no setup/hold sweep. Results are cached
under build/datasheet/cache (not the Liberty cache: a different grid), keyed as lib's are.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..build import BUILD
from ..charlib.characterise import Task, characterise
from ..charlib.corners import CORNERS
from ..charlib.kit_cells import kit_model
from ..charlib.nldm import Grid
from ..charlib.ours import from_spec
from ..charlib.thresholds import from_kit
from ..cells import get

SLEW = 100e-12          # s, input transition (Liberty slew, 20-80 %)
LOAD = 10e-15           # F, external output load
CORNER_NAMES = ("typ", "slow")
ROOT = BUILD / "datasheet"


@dataclass(frozen=True)
class PointTask(Task):
    """A lib Task with its own cache and work folders."""

    @property
    def work(self) -> Path:
        return ROOT / "work" / self.corner.name / self.model.name

    @property
    def cache(self) -> Path:
        return ROOT / "cache" / self.corner.name / f"{self.model.name}.json"


def _task(model, corner: str) -> PointTask:
    return PointTask(model, CORNERS[corner], from_kit(), Grid((SLEW,), (LOAD,)), ())


def measure(pairs: list[tuple[str, str]], jobs: int | None = None,
            quiet: bool = False) -> dict[tuple[str, str], dict]:
    """{(cell, corner): engine record} for each (ours, kit) pair at every datasheet corner."""
    models = {}
    for ours, kit in pairs:
        models.setdefault(ours, from_spec(get(ours)))
        models.setdefault(kit, kit_model(kit))
    tasks = [_task(m, c) for c in CORNER_NAMES for m in models.values()]
    return characterise(tasks, jobs=jobs, quiet=quiet)
