# Tables of the engine before issue 17 (commit 0841c41)

Our own earlier output, kept so the faster engine can be held to it (tests/test_lib_ours.py,
`test_engine_gives_*`). Same netlists (Magic RC extraction of the same GDS), same index points,
same criteria (kit thresholds, 10 % clock->Q push-out).

- `first/siloop_<corner>.lib`: the cell groups of sl_nor2_1, sl_mux2_1, sl_ebuf_2 (typ, slow)
  and sl_dff_1, sl_inv_4, sl_buf_4 (typ) exactly as 0841c41 committed them in lib/:

      git show 0841c41:lib/siloop_typ.lib > /tmp/old_typ.lib
      python extract.py first/siloop_typ.lib /tmp/old_typ.lib:sl_nor2_1,sl_mux2_1,sl_ebuf_2,sl_dff_1,sl_inv_4,sl_buf_4

- `quiet/siloop_<corner>.lib`: the same cells characterised by the 0841c41 engine (a git worktree
  of it, `siloop lib --corner typ,slow sl_nor2_1 sl_mux2_1 sl_ebuf_2` and `--corner typ sl_dff_1
  sl_inv_4 sl_buf_4`) with one change, `quiet.patch`: the quiescent supply current that an energy
  window subtracts is averaged over 100 ps (a tristate enable's before its disable, a clock edge's
  before its data moved) instead of sampled once just before the window, as the engine now
  measures it. Its delays, transitions, setup/hold and pin
  capacitances are those of `first/` to the last digit; only energies differ.

Why the second set: a single sample of the supply current carries the trapezoidal rule's
ringing (tens of nA from one step to the next) and, before a tristate enable, the current still
flowing 0.3 ns after the data inputs were set (about 2 uA in sl_ebuf_2), and the energy window
length (up to 98 ns) multiplies it. In `first/` that makes sl_ebuf_2's enable energy fall with
load to -0.034 pJ at 0.6 pF (the enable of a buffer cannot return energy), and sl_dff_1's
clock->Q energies lie up to 10 % off (the master latch still settling 0.5 ns after D moved). The engine now measures the quiescent current as `quiet/` does, so it is
held to `quiet/` for every table and to `first/` for every table but the energies.
