"""How many workers a pool of siloop's may run: the cores this process may use.

``os.sched_getaffinity`` counts the cores the process is allowed (``taskset -c 0,1`` gives 2),
where the machine's count (``cpu_count``) counts them all; ``SILOOP_JOBS`` caps the former, and a
count the caller gives (``--jobs``) stands as it is.
"""

from __future__ import annotations

import os


def pool_size(jobs: int | None = None) -> int:
    """``jobs`` if given, else the cores this process may use, at most ``SILOOP_JOBS`` if set."""
    if jobs:
        return max(1, jobs)
    n = len(os.sched_getaffinity(0))
    cap = int(os.environ.get("SILOOP_JOBS", "0") or 0)
    return max(1, min(n, cap) if cap > 0 else n)
