"""Where things live: the repository, its git-ignored build/ tree and the committed lib/ views.

A leaf module (it imports nothing of siloop but rules' path), so the builder, the views and
the characteriser can all name these folders without importing each other.
"""

from __future__ import annotations

from .rules import REPO_RULES

REPO = REPO_RULES.parents[1]
BUILD = REPO / "build"
LIB_DIR = REPO / "lib"              # the committed views and Liberty
