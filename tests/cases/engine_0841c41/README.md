# Tables of the engine before issue 17 (commit 0841c41)

Our own earlier output, kept so the faster engine can be held to it (tests/test_lib_ours.py,
`test_engine_gives_*`). Same netlists, same index points, same criteria (kit thresholds, 10 %
clock->Q push-out).

The netlists are those of issue 20 (Magic's R+C extraction with every capacitor once:
src/siloop/verify/rcmerge.py). The first version of these files was made on the R+C netlist as
Magic writes it (a port net's couplings counted twice); on 2026-12-18 both sets were made again
by the 0841c41 engine itself on the new netlists: the tree of 0841c41 (`git archive 0841c41`),
with `src/siloop/verify/extract.py`, `src/siloop/verify/rcmerge.py`, `src/siloop/verify/simnet.py`
and `tech/magic/extract.tcl` of issue 20 copied over its own, run with `PYTHONPATH` on its `src/`
(its `siloop build all` gave the same GDS bytes as today's generator for sl_nor2_1 and sl_dff_1).

- `first/siloop_<corner>.lib`: the cell groups of sl_nor2_1, sl_mux2_1, sl_ebuf_2 (typ, slow)
  and sl_dff_1, sl_inv_4, sl_buf_4 (typ) as the 0841c41 engine gives them (`siloop lib --corner
  typ,slow sl_nor2_1 sl_mux2_1 sl_ebuf_2` and `--corner typ sl_dff_1 sl_inv_4 sl_buf_4`), cut out
  with

      python extract.py first/siloop_typ.lib A_typ.lib:sl_nor2_1,sl_mux2_1,sl_ebuf_2 B_typ.lib:sl_dff_1,sl_inv_4,sl_buf_4

- `quiet/siloop_<corner>.lib`: the same cells characterised by the 0841c41 engine in the same
  way with one change, `quiet.patch`: the quiescent supply current that an energy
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
