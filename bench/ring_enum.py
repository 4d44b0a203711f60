"""Benchmark: time to enumerate the full state graph of divide-by-N, N = 8..24 (and 10/11)."""

import time

from siloop.ring import check, divider, dual_divider

prev = None
print(f"{'N':>6} {'K':>3} {'states':>8} {'seconds':>8} {'ratio':>6}")
for d in [divider(n) for n in range(8, 25)] + [dual_divider(10)]:
    t0 = time.perf_counter()
    _, problems = check(d)
    dt = time.perf_counter() - t0
    assert not problems, problems
    ratio = f"{dt / prev:.2f}" if prev else "-"
    print(f"{d.key:>6} {d.k:>3} {1 << d.k:>8} {dt:8.3f} {ratio:>6}")
    prev = dt
