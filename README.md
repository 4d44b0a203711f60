# siloop

Set-up on a fresh machine (Debian, the kit in `$PDK_ROOT/ihp-sg13g2`, EDA tools on PATH):

```sh
make          # install (a .venv with the package) and build the library into build/
make test     # run the tests (CI: .ci/run calls exactly this)
```

`make` and `make test` write only under the git-ignored `build/`; the committed views in `lib/` and
the reports in `docs/reports/` are compared with what they regenerate, and only `siloop publish`
(`make publish`) copies them over. Figures not met yet stand in one list, `docs/unmet.md`, which
`.ci/run` prints at the end of every run; `make release` refuses while it holds a row.

Times, measured 2026-12-17 on this 8-core machine with `make speed` (`bench/speed.py`: the engine
before issue 17, 0841c41, beside HEAD in one run, 10:47-13:23, 6 jobs on 6 cores). CPU-seconds on
this host drift: the same `siloop build all` of 0841c41 took 129 CPU-s on 2026-12-16 at 05:00 and
210-237 today, so compare only figures measured together (the benchmark re-measures that build
before and after as a probe of the host's speed).

| part (bench/speed.py) | before: CPU-s | wall s | now: CPU-s | wall s | CPU now/before |
|---|---|---|---|---|---|
| `siloop build all` | 210 | 134 | 85 | 49 | 0.41 |
| `siloop lib --corner typ,slow,fast`, 26 cells, cold | 21,065 | 3,709 | 6,762 | 1,140 | 0.32 |
| the CI test set (pytest, fresh worktree) | 8,171 | 2,288 | 4,797 | 1,430 | 0.59 |

- The quick probe of issue 17 (`siloop lib --corner typ --update sl_dff_1 sl_mux2_1 sl_inv_1`,
  cold, on 2 cores, within the same hour): before 1,906 CPU-s and 1,019 s wall, now 473 CPU-s
  and 249 s (0.25).
- `make` (ring, build all, lib): build all 49 s and lib 19 min on 6 cores today (lib 10.5 min
  at 8 jobs on 2026-12-16 at 07:00, when the host was faster).
- CI (`.ci/run` on a clean clone, empty `HOME`, cold caches), 2 cores (`taskset -c 6,7 bash
  .ci/run`): 680 passed, 52.4 min wall, 5,684 CPU-s (13:20, the other cores idle; 59.4 min and
  6,442 CPU-s at 10:48 while `bench/speed.py` loaded the other six). The spec's limit is 60 min on 2 cores; `.ci/run` checks it at its end (a
  2-core run decides; on more cores only a proven miss, CPU-seconds / 2 over 60 min, fails).
- Issue 17's aim for `siloop lib` (at most 4,000 CPU-s) is not met and stands in docs/unmet.md.

siloop is an upset-tolerant standard-cell library for the IHP SG13G2 130 nm open process kit,
and the Python tool that draws, verifies, characterises and strike-tests it. See
`../shared/SPEC.md` for the mission; the sub-commands are:

| command | does |
|---|---|
| `siloop ring --n 2..16,10/11` | state graphs of the self-starting dividers; writes `tests/cases/ring.json` |
| `siloop rules --kit $PDK_ROOT/ihp-sg13g2` | kit DRC deck values -> `rules/sg13g2.toml` (each with its rule name and source) |
| `siloop template` | `docs/template.md`: the 5.04 um template and how each number derives from the rules |
| `siloop build CELL\|all` | GDS + CDL/LEF/Verilog per cell in `build/cells/`, library views in `build/views/` (cached, parallel) |
| `siloop strike CELL\|div7\|hardening --corner typ` | critical charge per drain node (Magic RC extraction, double-exponential pulses, bisection, worst over the tau sweep) -> `build/strike/`, `docs/reports/strike/`; `div7`: recovery of the transistor-level divide-by-7 after Q strikes; `hardening`: the evidence for `rules/hardening.toml` |
| `siloop hardening CELL\|all\|array\|FILE.gds` | our KLayout deck `tech/klayout/siloop_hardening.drc` against `rules/hardening.toml`: closed, contacted tap rings (RING.*), tap distance (TAP.*), storage-drain spacing between the drains marked `siloop_storage:<net>` on TEXT 63/0 (STOR.*); non-zero exit on any violation |
| `siloop damage [--cells A,B]` | damage tests: removed Cont, opened/shorted Metal1, wrong W, shifted pin label, removed ring segment, ring gaps, swapped mux/ebuf inputs, squeezed storage drains, moved div7 NOR tap; each damage meets the check it is aimed at first (`damage/mutations.py` AIMED), then the others cheapest first (ring, our deck, kit LVS, Netgen, kit DRC), until one fails; writes `docs/reports/damage.md`; non-zero exit if a damage survives |
| `siloop lib --corner typ,slow,fast [--update CELL ...]` | Liberty `build/lib/siloop_<corner>.lib` from ngspice on each cell's Magic RC extraction (NLDM, power, leakage, pin caps, setup/hold, tristate); a table is two ngspice runs, its first slew row at the full settling wait and the others as long as that row's output transitions ask (`charlib/settle.py`), setup/hold a search on the first engine's lattice of offsets from a guess (`charlib/seqchar.py`); cached in `build/lib`, parallel, each job in its own run folder; `--update` characterises only the named cells (their layouts changed) and replaces their groups in a copy of the committed files. Each cell group carries a provenance line (the key of its inputs, a digest of its text) that the tests check against the cells as built |
| `siloop publish` | the only command that writes `lib/`: copies `build/lib/*.lib`, then the regenerated views `build/views/siloop.{cdl,lef,v}` (their specify delays from the typ Liberty), and the reports tests left in `build/reports/` over `docs/reports/` |
| `siloop release` | `build/release/siloop-<version>/` (+ .tar.gz): LEF, Liberty, GDS, CDL, Verilog, datasheets, MANIFEST of sha256 sums; refused, in one line naming them, while `docs/unmet.md` holds a row or a committed view is not current |
| `siloop shuttle` / `make shuttle` | the divider bank (`blocks/divbank/`, generated from `ring`) through ORFS with our own platform (written into `build/shuttle/platform`), the kit filler, the kit DRC with density and antenna, the kit LVS (deep), Icarus on the routed netlist and OpenSTA typ/slow -> `docs/reports/shuttle.md`; cells not yet built or characterised are cut and the report says so (`--lib-dir` names the Liberty folder); every cell must pass OpenROAD's own pin access (`verify/drt_access.py`, a test) |
| `siloop datasheet CELL\|all [--qcrit-budget N]` | `docs/datasheets/CELL.md` + index: each cell beside its kit cell, both through the same engine (delay, transition, energy, leakage, input capacitance at typ/slow, Qcrit at typ), kit Liberty delay beside, KLayout picture |
| `siloop report` | `docs/reports/cells.md`: area vs the kit cells, last kit DRC/LVS status |

Every sub-command has `--help`. Errors are one line on stderr with a non-zero exit; results are
written atomically (temp file, then rename).

`python -m siloop.tools [--install]` checks every outside tool siloop calls (ngspice, magic,
netgen, klayout and `$PYTHON_EXE`'s klayout module, openroad, sta, yosys, iverilog/vvp,
`$FLOW_HOME`, the kit in `$PDK_ROOT`) and names where a missing one comes from; `--install`
first installs with apt-get those Debian provides (`.ci/run` does). A test that needs a missing
tool fails with that message; nothing is skipped.

`make test` runs every test, including the slow ones that run the kit's own DRC (alone and in an
abutment array, R0 and MX rows), the kit's LVS, Magic + Netgen LVS and ngspice on the extracted
netlist of every cell. Other targets: `make quick` (tests that do not run kit tools), `make check`
(our hardening deck on every cell and the abutment array, then the slow tests), `make hardening`
(the deck only), `make damage` (the damage matrix only), `make datasheet` (docs/datasheets: every
cell beside its nearest kit cell), `make bench`, `make speed` (`bench/speed.py`: build, lib and the CI
test set, the engine before issue 17 beside HEAD, CPU-seconds and wall seconds with ratios), `make clean`.
The deck runs by hand too:
`klayout -b -r tech/klayout/siloop_hardening.drc -rd input=$PWD/X.gds -rd report=$PWD/X.lyrdb`
(absolute paths; it reads `rules/hardening.toml`, the kit's layer table and our SITE from `lib/siloop.lef`).
Heavy output (GDS, extraction, logs) goes to the git-ignored
`build/`. Our code sets `PDK=ihp-sg13g2` itself (machines may set another kit).

## Layout
```
src/siloop/   cli.py (parsing only), ring.py (divider definition + state graphs), paths.py (the
              repository's folders), rules.py, layers.py, template.py, cells/ (cell specs),
              layout/ (generator), views/ (CDL, LEF, Verilog; the specify delays read the typ
              Liberty, never the characteriser), verify/ (kit DRC/LVS, Magic, Netgen, our hardening deck),
              damage/ (damage tests: mutations, check ladder, report), spice/,
              charlib/ (the Liberty characterisation engine, named apart from the views in lib/;
              kit cells go through it too),
              strike/ (critical charge, divider recovery), datasheet/ (per-cell datasheets)
tech/klayout/ siloop_hardening.drc (our own deck, Ruby DSL), siloop_png.py (layout pictures)
rules/        sg13g2.toml (generated from the kit deck), hardening.toml (ours)
lib/          siloop.lef, siloop.v, siloop.cdl, siloop_typ/slow/fast.lib (written by `siloop publish`
              from build/; tests check they are what the sources give)
docs/unmet.md the one list of figures not yet met (figure, aim, measured, where, since)
tests/        pytest; tests/cases holds inputs we write ourselves
bench/        benchmark scripts that print seconds and ratios (speed.py: the engine before
              issue 17 beside HEAD; engine_agree.py: every table against an earlier commit's)
```
