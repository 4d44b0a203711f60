# siloop

siloop is an upset-tolerant standard-cell library for the IHP SG13G2 130 nm open process kit
(`$PDK_ROOT/ihp-sg13g2`), and the Python tool that draws, verifies, characterises and strike-tests
it. The mission is `../shared/SPEC.md`.

<!-- hardening: written by `python -m siloop.readme_hardening` from lib/siloop.cdl, rules/hardening.toml, docs/reports/strike/hardening.md and docs/unmet.md -->
Every cell carries a closed pSD tap ring round its NMOS and an NWell tap ring round its PMOS, tied
to the rails. The hardening today is tap rings and storage-drain spacing: our hardening deck
(`tech/klayout/siloop_hardening.drc`) holds every cell to closed rings contacted to their rails
(RING; the template draws their contacted segments 0.30 um wide, from the table's guard_ring_width
of 0.30 um and the kit's contact rules, a width the deck does not measure), every transistor's Activ
to within 1.50 um of its ring (TAP), and the drains of each latch's two storage nodes to at least
1.00 um apart (STOR; the pairs the catalogue names, in sl_dff_1 and sl_dff_2). No cell has
redundancy (read from `lib/siloop.cdl` by `src/siloop/verify/storage.py`): the flip-flops sl_dff_1
(24 devices) and sl_dff_2 (26 devices) each hold their bit in one master-slave pair of latches, two
storage loops of two nets (no loop beyond the two latches a D flip-flop needs, no net restored from
two places); the 12 cells with parallel branches (sl_buf_2, sl_buf_4, sl_dff_2, sl_ebuf_2,
sl_ebuf_4, sl_ebuf_8, sl_einv_2, sl_einv_4, sl_inv_2, sl_inv_4, sl_mux2_2 and sl_mux2_4) repeat a
gate's devices, which is drive, not a second copy of any node. The triple-redundant flip-flop of the
spec's next release is listed in `docs/unmet.md`, not built. The hardening table
`rules/hardening.toml` (guard_ring_width 0.30 um, storage_drain_spacing 1.00 um, tap_distance 1.50
um) gives each value beside the result that justifies it, but none of the 3 was struck in a layout:
no layout with a narrower ring, closer drains or farther taps was simulated, and `docs/unmet.md`
lists it. The results come from a stated model, not from strikes of the geometry: the collection
model (`src/siloop/strike/collection.py`) applied to one measured critical charge, Qs = 25.5 fC, the
smallest of sl_dff_1 at typ (`docs/reports/strike/hardening.md`), with constants assumed, not
calibrated for SG13G2: sharing length 1.0 um, NWell sheet resistance = pwell, all well current
lateral.
<!-- /hardening -->

## The cells

| family | cells | beside the kit's |
|---|---|---|
| inverters, buffers | sl_inv_1, sl_inv_2, sl_inv_4, sl_buf_2, sl_buf_4 | sg13g2_inv_*, sg13g2_buf_* |
| logic | sl_nor2_1, sl_nor3_1, sl_nor4_1, sl_and2_1 | sg13g2_nor*_1, sg13g2_and2_1 |
| multiplexers | sl_mux2_1, sl_mux2_2, sl_mux2_4, sl_mux4_1 | sg13g2_mux2_*, sg13g2_mux4_1 |
| flip-flops (D, positive edge, no reset) | sl_dff_1, sl_dff_2 | sg13g2_dfrbpq_1/2 |
| tristates (enable high) | sl_ebuf_2, sl_ebuf_4, sl_ebuf_8, sl_einv_2, sl_einv_4 | sg13g2_ebufn_*, sg13g2_einvn_* |
| ties, fill, decap | sl_tiehi, sl_tielo, sl_fill_1, sl_fill_2, sl_fill_4, sl_decap_4 | sg13g2_tie*, sg13g2_fill_*, sg13g2_decap_4 |

One template for all: rows 5.04 um high (12 tracks of 0.42 um) on our own SITE `siloop_site`,
0.48 um wide; VDD and VSS rails and the signal pins on Metal1, pins on the site grid
(`docs/template.md` derives every number from the kit's rules). The rows do not abut the kit's
3.78 um `sg13g2_stdcell`. Each cell's datasheet (`docs/datasheets/`) sets its area, delay, power
and critical charge beside its kit cell; `docs/reports/cells.md` its area and sign-off status.

## Views

| view | where |
|---|---|
| LEF (SITE and macros; read after the kit's `sg13g2_tech.lef`) | `lib/siloop.lef` |
| Liberty, typ / slow / fast | `lib/siloop_typ.lib`, `lib/siloop_slow.lib`, `lib/siloop_fast.lib` |
| Verilog with `specify` delays | `lib/siloop.v` |
| CDL (transistor netlists) | `lib/siloop.cdl` |
| GDS | `build/siloop.gds` (written by `make`; GDS is never committed) |

The Verilog's specify delays are a light-load sample, not timing (use the Liberty): each path's
(rise, fall) is the greatest cell_rise and the greatest cell_fall over the arc's delay timing
groups in `lib/siloop_typ.lib` (combinational, rising_edge, three_state_enable and
three_state_disable), each at its tables' second slew and second load index (0.0966 ns,
0.0234 pF x drive), in ns to 3 decimals (`views/specify.py`); the two greatest may come from
different groups (a mux select's two `when` groups, a tristate's enable and disable). The values
are read in the Liberty's `time_unit` (1, 10 or 100 of s to fs; 1ns when none is stated; any
other is refused); a `related_pin` list or a pin group naming several pins is an arc of each
pair; a cell stated twice is refused. A flip-flop's clock path is written
`(posedge CLK => (Q +: D))`, and the writer refuses a Liberty whose clock arc holds any group but
rising_edge, or whose level path holds an edge group. A path the Liberty lacks carries unit
delays (1 ns), and the module's comment names it. `tests/test_specify.py` holds
every path of every cell, rise and fall, to that Liberty read by the Liberty bench's own reader,
with the paths planned from the cell specs (`tests/specifyref.py`), within half the last written
digit; the shared case c-specify-worst and nine planted three-group arcs (the greatest first,
middle and last, on each side) go through the writer; ten deliberate test bugs in a copy of the
writer (`tests/cases/specify_faults/*.patch`: the least for the greatest on either side or both,
the first or the last group, rise and fall swapped, another table point, the enable paths
dropped, a clock path at unit delay) must each be caught. Planted Liberty files in ps, 10 ps,
100 ps and with no unit, with pin lists, a cell stated twice, a wrong timing type and a missing
arc go through the writer and the reference too.

In a block: `make shuttle` places and routes the demo block (`blocks/divbank/`) with
OpenROAD-flow-scripts on our own platform, written into `build/shuttle/platform` (config.mk,
PDN, tracks, tap and fill settings for our SITE), which a block of your own can take as its
`PLATFORM_DIR`. The block holds every cell of the catalogue: the divider bank's roles take the
drive variants of each function in turn (`src/siloop/block/netlist.py`), the decaps are netlist
instances (a decap carries Metal2 of its own, so it cannot be a filler put in after routing) and
the fill cells are the flow's filler. `siloop shuttle` reads the routed 6_final.v and 6_final.def
beside the catalogue (`src/siloop/block/coverage.py`) and exits non-zero if a cell is missing.
The platform's filler is the fill cells only: a block of your own that wants decaps
instantiates them.

## Set-up

On a fresh machine (Debian, the kit in `$PDK_ROOT/ihp-sg13g2`, EDA tools on PATH):

```sh
make          # install (a .venv with the package) and build the library into build/
make test     # run the tests (CI: .ci/run calls exactly this)
```

`.ci/run` does the same on a clean clone and then requires a clean tree and its own time: the
spec's 60 minutes on 2 cores hold on this host only while its other cores are idle. On a busy
host the run has ended past 60 min and then fails on that time alone (Times, issue 65).

`make` and `make test` write only under the git-ignored `build/`; only `siloop publish` (`make
publish`) copies the views and the tests' reports over `lib/` and `docs/reports/`, and `make
strike`, `siloop shuttle` and `siloop datasheet` write their own. What holds each committed file to
the current sources is one table, `docs/reports/README.md` (rendered from `src/siloop/committed.py`;
a test requires every file under `lib/` and `docs/` to have its row). Most are regenerated by the
tests and compared, the block report `docs/reports/shuttle.md` included (the whole flow runs
again; it is deterministic). **Not regenerated in CI** (each for its cost, in CPU-seconds of
ngspice measured by `make strike` on 2026-12-18):
- the slow and fast sections of `docs/reports/strike/sl_dff_1.md` (368 and 389 CPU-s);
- `docs/reports/strike/sl_dff_2.md` (about 1,220 CPU-s);
- `docs/reports/strike/sg13g2_dfrbpq_1.md` (about 1,110 CPU-s).

Each of these three carries a stamp line: the run that made it (command, date, tree) and an input
key over the cell's extraction, the strike sources its numbers come from and the corners, which a
test recomputes from the current sources, with a digest of its text. So a report made before a
change of layout, extraction or strike code, or edited by hand, fails CI; a change the key does not
hold (the kit's models, the ngspice binary) is not seen. The datasheets' own figures
(`docs/datasheets/data`: our delays, energies, leakage, pin capacitances and critical charges) are
neither regenerated nor keyed: last made for a9f8d7b on 2026-12-16, before issue 20's extraction
(docs/unmet.md); their pictures are not compared either. Figures not met yet stand in one list, `docs/unmet.md`, which
`.ci/run` prints at the end of every run; `make release` refuses while it holds a row.

## How a cell is signed off: one batch, one run of each tool

Every built cell, the abutment arrays, the synthetic storage latch and every damaged copy of the
damage tests (about 520 layouts) stand in one batch (`src/siloop/signoff.py`, `src/siloop/batch/`),
each under its own cell name, and each tool runs once over the whole batch:

- placement: members stand 160 um apart, more than the longest reach of any rule the kit DRC
  checks without density (LBE.d, "Min. LBE space to inner edge of EdgeSeal", 150 um: the largest
  space, notch, separation or distance value among the rules of the main tables and the extra
  deck, read from the kit deck by `batch/reach.py`);
- kit DRC: one `run_drc.py --no_density` (extra deck on); each marker is attributed to the member
  it lies in, and every member carries a witness (a Metal5 bar under M5.a) whose marker the report
  must show, else that member has no verdict;
- abutment: the pair array (`abut.py`) holds every ordered pair of the 26 cells side by side,
  facing each of the four ways (R0, MY, MX, R180), in four rows sharing VDD and VSS: 2,708
  instances, signed off in the same DRC run. They place an Eulerian circuit over the 52 nodes
  (each cell as placed or mirrored), 2,705 nodes long (52 x 52 ordered pairs and the first node),
  cut into the rows, each row after the first starting with the node that ended the row before,
  placed again (3 more). `tests/test_readme_signoff.py` counts these figures in the built array,
  and this section's layouts, spacing and rule in the batch's manifest;
- kit LVS: one `run_lvs.py --run_mode=deep`; the schematic instantiates each member, inside a
  wrapper that names its ports, by the port order of the cell's spec; each member's verdict is
  read from the run's cross-reference (`klayout.db`): its circuit, its port names (a per-cell
  LVS binds pins by name and cannot see two ports swapped in a `.SUBCKT` line; this does), and for
  a fill cell the devices extracted (none);
- our hardening deck: one run over the batch, markers attributed the same way (witness: an n+ Activ
  outside any ring, RING.a); a member with storage pairs stays a cell of the batch, so the deck is
  given its pairs by name (STOR.c), and the cells of the array hold their catalogue cell's. The
  deck's two distance limits are held by planted layouts whose truth is set by their geometry
  (`tests/decklimits.py`, which shares no code with the deck): at each limit and one database unit
  and 10 nm each side of it, drains apart across x, across y and corner to corner (about 3 and 10 nm
  there), two pairs of which one alone is too close, NMOS and PMOS Activ in a hole whose narrow side
  runs across x or across y, and Activ about 5 and 10 nm either side of the limit from a ring corner
  that juts into an L-shaped hole; with the committed table and two others. A copy of the deck that
  holds both limits 1 % looser, or both 1 % tighter, fails them on each rule, and
  `../shared/cases/c-deck-limits` gives its stated counts (`tests/test_deck_limits.py`). TAP is
  Euclidean: round a jutting corner the deck draws the circle as a polygon of 256 or more vertices
  inside it, so it is strict there by under 2 nm, never lenient. A layout with no prBoundary one row
  high is one cell for STOR.a;
- Magic + Netgen: one Magic run extracts every member; Netgen compares each (it takes one pair
  of cells per comparison), in parallel;
- beside the batch, in a thread of its own, the independent Liberty bench (`siloop libcheck`)
  simulates every arc of every cell (planned from the cell specs) against the committed typ and
  slow Liberty files (not the fast one: see the command); it also judges every damaged Liberty
  copy of the damage matrix.

The damage matrix (`docs/reports/damage.md`) holds every check's verdict on every damaged copy.

## Commands

| command | does |
|---|---|
| `siloop ring --n 2..16,10/11` | state graphs of the self-starting dividers; writes `tests/cases/ring.json` (K, R, the loop, FB_CLK, each mode's longest transient and the start state that needs it, the MC switch's worst steps); tests/test_ring_transient.py holds every field of it, and of N = 2..24 and 2/3..20/21, to a count written from the paper alone (`tests/ringref.py`: every start state stepped until a state comes round again; it imports nothing of siloop), so a longest transient one clock too long or too short, or the least given for the greatest, fails; the shared case c-ring-transient is run through the command; four deliberate test bugs (`tests/cases/ring_faults/*.patch`, applied to a copy of src/siloop) must each be caught |
| `siloop rules --kit $PDK_ROOT/ihp-sg13g2` | kit DRC deck values -> `rules/sg13g2.toml` (each with its rule name and source) |
| `siloop template` | `docs/template.md`: the 5.04 um template and how each number derives from the rules |
| `siloop build CELL\|all` | GDS + CDL/LEF/Verilog per cell in `build/cells/`, library views in `build/views/` (cached, parallel) |
| `siloop strike CELL\|div7\|hardening --corner typ` | critical charge per drain node (Magic R+C extraction, double-exponential pulses, bisection, worst over the tau sweep) -> `build/strike/`, `docs/reports/strike/`; `div7`: recovery of the transistor-level divide-by-7 after Q strikes, each strike judged by `strike/recovery.py` from the states sampled before each clock edge (back in the loop by state, and FB_CLK following the loop's pattern to the end of the run, each within the longest transient `siloop ring` computes: 5 clock edges for N = 7); the command fails, after writing its report, when a strike did not recover, did not change the state, or left the divider stepping otherwise than defined. No real strike comes near the bound (docs/reports/strike/div7_typ.md: the worst is 4 by state, 1 from FB_CLK), so tests/test_recovery.py holds the verdict there with planted runs built from the paper's divider (`tests/recoveryplant.py`): each count at the bound and one clock past it, alone, for N = 5, 6, 7, 10 and 16, one failing strike among passing ones, and 17 deliberate test bugs (`tests/cases/recovery_faults/*.patch`, applied to a copy of src/siloop) each caught; `hardening`: the collection model's evaluation of `rules/hardening.toml` on the flip-flop's smallest finite Qcrit, failing (after writing the report) when the row of a chosen value fails the table's criterion; each report ends in a stamp line (command, date, tree, input key, digest: `src/siloop/reportstamp.py`, `strike/keys.py`); `make strike` writes every committed one (`strike/committed.py`) |
| `siloop hardening CELL\|all\|array\|FILE.gds` | our KLayout deck `tech/klayout/siloop_hardening.drc` against `rules/hardening.toml`: closed, contacted tap rings (RING.*), tap distance (TAP.*), storage-drain spacing between the drains marked `siloop_storage:<net>` on TEXT 63/0 (STOR.a, STOR.b), and every storage pair of every placement of a cell that has pairs measured (STOR.c: a pair with a net that has no marked drain inside the placement's prBoundary fails, the verdict naming the cell and the pair); the pairs are the catalogue's, given to the deck by cell name (a FILE.gds, a block or the array: every placement of sl_dff_1 or sl_dff_2), never read from the layout; non-zero exit on any violation |
| `siloop damage [--cells A,B]` | damage tests (SPEC.md, CI contract 8): removed gate-pad Cont, an S/D diffusion's only contact removed, an internal net cut, opened/shorted Metal1, wrong W, shifted pin label, removed ring segment, ring gaps, two inputs of an asymmetric cell swapped (mux2 A0/A1, mux4 S0/S1, ebuf and einv A/E, dff D/CLK), squeezed storage drains, one Metal1 and one Activ or GatPoly space 5 nm under its rule (the kit DRC must name the rule; the same edge at exactly the rule, a control, must pass), a LEF pin RECT moved by one site, the kit's sg13g2_inv_1 (and its mirror) written as sl_inv_1, a moved div7 NOR tap, in a copy of the committed Liberty a delay halved (typ and slow), rise and fall swapped, a timing_sense flipped, hold given setup's tables, a pin capacitance doubled, internal power doubled, enable and disable swapped, and one entry of each limit kind just past (damage) and just inside (control) its limit (judged by the independent bench, `siloop libcheck`), and in the CDL alone a W just past each LVS setup's tolerance (with its twin just inside, a control) and two `.SUBCKT` ports swapped; every copy in the sign-off batch beside the undamaged cells, every check on every copy (kit DRC, kit LVS, our deck, Magic + Netgen; the LEF-vs-GDS check `verify/lefcheck.py` and the XOR of Activ, GatPoly and Metal1 against every kit cell `verify/kitxor.py` on every copy of a cell's layout or LEF; the Liberty bench on every Liberty copy; the ring check on divider definitions); writes `docs/reports/damage.md` with each cell's closest kit cell; non-zero exit if a damage survives or a control fails |
| `siloop lib --corner typ,slow,fast [--update CELL ...]` | Liberty `build/lib/siloop_<corner>.lib` from ngspice on each cell's Magic R+C extraction, every capacitor once (Magic's resistors, and its capacitors from the same `.ext` written without extresist, which with extresist counts a port's couplings twice: `verify/rcmerge.py`) (NLDM, power, leakage, pin caps, setup/hold, tristate; a flip-flop's clock and data pin power with Q held per state, and min_pulse_width high and low); a table is two ngspice runs, its first slew row at the full settling wait and the others as long as that row's output transitions ask (`charlib/settle.py`), setup/hold a search on the first engine's lattice of offsets from a guess, closed to 2 ps (`charlib/seqchar.py`); leakage with each state held 1 ms under Gear integration (a flip-flop's floating node settles in 10-50 us; `charlib/leakage.py`); cached in `build/lib`, parallel, each job in its own run folder; `--update` characterises only the named cells (their layouts changed) and replaces their groups in a copy of the committed files. Each cell group carries a provenance line (the key of its inputs, a digest of its text) that the tests check against the cells as built |
| `siloop kitcompare` / `make kitcompare` | the engine on the kit's own cells (sg13g2_inv_1, nor2_1, mux2_1, dfrbpq_1, ebufn_2: Magic-extracted from the kit GDS, characterised at typ exactly as ours on the kit Liberty's own grid) beside the kit's typ Liberty, entry by entry: writes the record `docs/reports/lib_vs_kit.json` and its report `docs/reports/lib_vs_kit.md` (stamped with the record's input key: each kit cell's characterisation key, the kit Liberty, the comparison's sources). CI does not run it (1,345 CPU-s of ngspice in the profile below, 1,084 of them sg13g2_dfrbpq_1's): tests/test_lib_kit.py recomputes the key (a changed extraction, engine, grid or kit Liberty fails it until the command is run again), holds the report to the record, and judges the record (delay and transition medians within 5 %, pin capacitance against docs/unmet.md, the flip-flop's setup and hold, the arcs found) |
| `siloop libcheck [--corner typ,slow] [--cells A,B]` | the committed Liberty beside an independent bench (`verify/libcheck/`: its own Liberty reader, decks, linear-ramp stimulus, Gear integration and measurement in Python, on each cell's Magic C-only extraction; it imports nothing of `charlib`), planned from the cell specs (`verify/libcheck/spec.py`: each cell's kind, pins, functions and the arcs they imply, read from its `CellSpec`), never from the groups the file holds: every arc of every cell at the two ends of its table (each `when` group of it), every input pin's capacitance over every arc from it (its charge during its ramp at nine points of each arc's table), every input state's function, three_state and leakage (a flip-flop's stored states held 2 us), a flip-flop's clock arc, setup and hold by bisection, its clock and data pin energies with Q held and its min_pulse_width, timing_sense and timing_type from the simulation, and the file's kind, signal pins and arcs beside the spec's (an arc, pin, group or leakage state the file lacks is a failed row); limits: delay, transition and pin capacitance 10 %, power 25 % or 0.25 fJ, leakage 25 %, setup, hold and pulse width 25 % or 20 ps; and the same bench on sg13g2_inv_1 and sg13g2_nand2_1 beside the kit Liberty (their specs stated in `verify/libcheck/command.py`; reported, not held to our limits); writes build/reports/libcheck.md, non-zero exit if an entry of ours fails. **What it does not bench:** the fast corner (`lib/siloop_fast.lib`): none of its arcs is simulated by the bench in CI, so a wrong fast table (a delay off by 2 included) is left to the characteriser's own tests, which share its code (tests/test_lib_ours.py: at fast a fresh sample of six cells beside the committed tables and the tables of an earlier engine, and cell_rise ordered slow > typ > fast); the fast bench costs about 4 minutes on 2 cores (231 s wall, 459 CPU-s, run once by hand on 2026-12-18, which found 3 fast entries past the 10 %: docs/unmet.md), and the 2-core CI of the same test set has measured from 32.0 min (issue 49) to 77 min (2026-12-19) as this host's speed drifts, against the spec's 60 (56 min on 2026-12-20, issue 55): at the slow end it would not fit with room to spare. At typ and slow the table points between the two ends are not simulated. |
| `siloop publish` | the only command that writes `lib/`: copies `build/lib/*.lib`, then the regenerated views `build/views/siloop.{cdl,lef,v}` (their specify delays from the typ Liberty), and the reports tests left in `build/reports/` over `docs/reports/` |
| `siloop release` | `build/release/siloop-<version>/` (+ .tar.gz): LEF, Liberty, GDS, CDL, Verilog, datasheets, MANIFEST of sha256 sums; refused, in one line naming them, while `docs/unmet.md` holds a row or a committed view is not current |
| `siloop shuttle` / `make shuttle` | the divider bank (`blocks/divbank/`, generated from `ring`; every catalogue cell in it, read back from the routed 6_final.v and 6_final.def, or the command exits non-zero) through ORFS with our own platform (written into `build/shuttle/platform`), the kit filler, the kit DRC with density and antenna, the kit LVS (deep), Icarus on the routed netlist and OpenSTA at typ, slow and fast (each corner with its own Liberty and its own OpenRCX extraction by the kit rules SPEC.md pairs with it, `src/siloop/block/corners.py`; the derates of `blocks/divbank/constraint.sdc`, late 1.05 and early 0.95 on cells and nets; setup judged at slow, hold at fast, and no max_transition / max_capacitance violation at any corner, or the command exits non-zero) -> `docs/reports/shuttle.md` (ending in a stamp line; each step's run time is printed, not reported; the tests run the flow again and compare the committed report byte for byte); cells not yet built or characterised are cut and the report says so (`--lib-dir` names the Liberty folder); every cell must pass OpenROAD's own pin access (`verify/drt_access.py`, a test). The block's SDC, derates, limits and corner/RC pairs are held to SPEC.md's table "Demo block constraints and corners", read from SPEC.md itself (`tests/blockspec.py`, which imports nothing of siloop): `tests/test_block_constraints.py` (constraint.sdc as OpenSTA writes it back, the corner table, the verdict's terms; a planted case just past each value on each side, and its twin) and `tests/test_block_timing.py` (the flow's 6_final.sdc; each corner's Liberty and SPEF beside an extraction made in the test with the spec's rules; the reported slacks beside an STA run of the test's own; every cell and net delay of a register path scaled by the derates; OpenSTA's limit on every net equal to the cell's Liberty) |
| `siloop datasheet CELL\|all [--qcrit-budget N]` | `docs/datasheets/CELL.md` + index: each cell beside its kit cell, both through the same engine (delay, transition, energy, leakage, input capacitance at typ/slow, Qcrit at typ), kit Liberty delay beside, KLayout picture |
| `siloop report` | `docs/reports/cells.md`: area vs the kit cells, each cell's kit DRC/LVS verdict in the sign-off batch |

Every sub-command has `--help`. Errors are one line on stderr with a non-zero exit; results are
written atomically (temp file, then rename).

`python -m siloop.tools [--install]` checks every outside tool siloop calls (ngspice, magic,
netgen, klayout and `$PYTHON_EXE`'s klayout module, openroad, sta, yosys, iverilog/vvp,
`$FLOW_HOME`, the kit in `$PDK_ROOT`) and names where a missing one comes from; `--install`
first installs with apt-get those Debian provides (`.ci/run` does). A test that needs a missing
tool fails with that message; nothing is skipped.

`make test` runs every test, including the slow ones: the sign-off batch (the kit's own DRC of
every cell alone and in the abutment pair array, the kit's LVS, our deck, Magic + Netgen, and the
damage matrix, all in one run of each tool) and ngspice on the extracted netlist of every cell.
Other targets: `make quick` (tests that do not run kit tools), `make check`
(our hardening deck on every cell and the abutment array, then the slow tests), `make hardening`
(the deck only), `make damage` (the damage matrix only), `make datasheet` (docs/datasheets: every
cell beside its nearest kit cell), `make bench`, `make speed` (`bench/speed.py`: build, lib and the CI
test set, the engine before issue 17 beside HEAD, CPU-seconds and wall seconds with ratios), `make clean`.
The deck runs by hand too:
`klayout -b -r tech/klayout/siloop_hardening.drc -rd input=$PWD/X.gds -rd report=$PWD/X.lyrdb`
(absolute paths; it reads `rules/hardening.toml`, the kit's layer table and our SITE from `lib/siloop.lef`).
By hand it knows a cell's storage pairs only when given them: `-rd pairs="m1:m2;s1:s2"` (the top
cell's) or `-rd storage="sl_dff_1=m1:m2,s1:s2;..."` (every placement of each named cell); given
neither, it compares every two marked nets and requires none, so it cannot tell a flip-flop whose
drains are unmarked from a cell with no storage (`siloop hardening` always gives the catalogue's).
Heavy output (GDS, extraction, logs) goes to the git-ignored
`build/`. Our code sets `PDK=ihp-sg13g2` itself (machines may set another kit).

## Times

CI's CPU-seconds (issue 68), measured 2026-12-21:

- **Why.** The grading CI of issue 67's tree (8 cores) failed on its time gate alone: 8,362
  CPU-s, so at least 70 min on 2 cores. This host ran at about half its usual speed that day (the
  probe `python3 -c "sum(i*i for i in range(30_000_000))"` 4.5-6.4 s against 2.0-3.5 s before),
  and the tree before it had passed at its usual speed (1,256 s wall on 8 cores).
- **Where the time went** (a clean clone of 30596dd, every outside tool under `/usr/bin/time`,
  `taskset -c 2-7`, 16:03-16:43, probe about 5 s): the test set took 8,775 CPU-s (user + sys).
  ngspice 6,230 in 2,140 runs: the fresh Liberty sample 2,049 (its logic cells 1,125, sl_dff_1
  924), the engine on the kit's cells 1,345 (sg13g2_dfrbpq_1 1,084), sl_dff_1's strike campaign at
  typ 1,156, the bench's two flip-flops 1,058 (693 runs) and its other cells 442, the div7 strikes
  340. KLayout 1,156 (the sign-off batch's kit DRC 499), OpenROAD 182, Magic 101, Netgen 18,
  pytest's own Python 329.
- **What changed.** The engine on the kit's cells no longer runs in CI: `siloop kitcompare` writes
  its record and report, and CI recomputes their input key (see the command). The bench's setup
  and hold search steps out from zero (50 ps, doubling, within +-2.5 ns) before it bisects, where
  it bisected the whole +-2.5 ns: sl_dff_1's 12 setup and hold points at typ took 6 to 13 trials
  (10.1 on average) and the reference run, against 13 and the reference before. The bench's
  values move within its 4 ps resolution: docs/reports/libcheck.md changed in the setup/hold
  column (the worst error) of the two flip-flops, by 0.4 to 1.6 points, every verdict as before.
  The block's reachable cells (`block/prepare.py`) are found from one drawing of the 26 layouts
  per process, where the netlist test, the shuttle and the reachability test each drew them again
  (39 s of Python each at the host's usual speed).
- **After** (a clean clone of e18251b, empty `HOME`, `bash .ci/run` on all 8 cores as the grading
  CI runs it, 17:27-17:57, probe 5.8 s before): 1,633 passed, the tree clean, rc 0; 1,796 s wall,
  6,507 CPU-s, so at least 54 min on 2 cores, against 8,362 for issue 67's tree in the grading CI
  (22 % less) and 8,775 in the profile (26 % less). No 2-core run of this tree is cited here: at
  this host's speed it cannot end before 54 min (its CPU-seconds / 2), and the earlier 2-core runs
  kept both cores about 90 % busy, which puts it near 60 min; the gate decides a 2-core run on its
  wall time.

CI on 2 cores (issue 65), measured 2026-12-21:

- **What holds.** `.ci/run` on 2 cores of this host ends within the spec's 60 min while the host's
  other cores are idle: 53 min (3,185 s wall, 5,776 CPU-s, a clean clone of bfad08b), 7 min of room.
  It does not while they are busy. Before this issue's cuts, clean clones took 61 and 78 min with 2
  to 6 of the host's other 6 cores busy (issue 65's runs: 3,634 s wall with 6,650 CPU-s, and 4,657 s
  with 8,360; copies with one deliberate change each, 66 to 85 min), where the idle host gave 3,497
  s and 6,348 CPU-s (issue 64's run of 3a53231): the load slows each of the two cores, and the
  CPU-seconds rise with it. The cuts below took 9 % off the idle run, less than that load adds, so
  on a busy host the run still ends past 60 min and its last step (`python -m siloop.unmet
  --ci-time`) fails it for the time alone. The time is CPU: the two cores are busy for about 90 % of
  the run (their idle time read from /proc/stat every 15 s), so it cannot end much before
  CPU-seconds / 2; nearly all of those CPU-seconds are the simulations and kit decks of the spec's
  CI contract (the sign-off batch, the block, the Liberty regenerated and benched) and the
  regenerated reports the README holds itself to (sl_dff_1's strike campaign and the div7 run, the
  engine on the kit's cells). None of them was dropped or thinned to make room.
- Where the time went before (a clean clone of 3a53231, every outside tool run under
  `/usr/bin/time`, `pytest --durations=0`, 02:34-03:33, the host idle but for checks on cores 2-7):
  3,494 s wall. ngspice 4,599 CPU-s in 4,074 runs: the Liberty bench 1,390 in 2,939 runs (1,944 of
  them pin-charge runs of about 0.2 s, most of which is ngspice reading the kit's models), the setup
  and hold searches of sl_dff_1 and sg13g2_dfrbpq_1 924, sl_dff_1's strike campaign at typ 733, the
  div7 strikes 171. KLayout 979 CPU-s (the block's kit DRC 265 of them, in 42 runs), OpenROAD 105,
  Magic 66, Netgen 12; about 580 in the rest (Python, the kit's run_drc.py and run_lvs.py wrappers)
  of the 6,348 CPU-s that the same tree's CI took (issue 64's run). By test: the fresh Liberty
  sample 704 s, the block 614 s (beside the sign-off batch), the div7 run with its campaign 471 s,
  the engine on the kit's cells 424 s, the wait for the sign-off batch 356 s.
- What was cut, the checks and their numbers unchanged (the committed libcheck.md, shuttle.md,
  Liberty files and lib_vs_kit.md compare as before):
  - the bench's charge probes of one pin, output and side-input state share one ngspice process (the
    drive's PWL and the load altered, a `tran` each; `verify/libcheck/run.py`): 1,944 runs become
    about 110, and the same charges cost 9-33 % of the CPU-seconds, each within 2.3e-12 of its own
    run's (`bench/charge_runs.py`, 2026-12-21 06:01, the tree of bfad08b, five cells at typ and
    slow: 14.7 CPU-s against 61.9);
  - the block's kit DRC runs one KLayout per deck, not one per rule table (`--mp` off): 78 CPU-s
    against 240 on the filled block, the same rules and the same clean report;
  - run_drc.py's threads are the cores the process may use (its default is the host's 8);
  - the tests' and the sign-off's `build("all")`, which start together, take turns instead of both
    drawing the 26 cells;
  - the fresh Liberty sample runs in one pool; the engine's run on the kit's cells starts in the
    background at collection, as the sign-off batch does, and takes the core that the
    single-threaded tests before it left idle (about a third of one, 15 to 25 min into the run of
    2adfe30; in the run of bfad08b the idle core came later, 531 core-seconds in all against 615).
- After: a clean clone of 2adfe30 (all but the last two), `taskset -c 0,1 bash .ci/run`, empty
  `HOME`, 04:04-05:00: 1,394 passed, 3,328 s wall (55.5 min), 6,014 CPU-s, rc 0 (cores 6 and 7 busy
  for 8 of its minutes); a clean clone of bfad08b (all), 05:05-05:58, the host otherwise idle (its
  probe 2.6 s before, 3.1 s after): 1,396 passed, 3,185 s wall (53.1 min), 5,776 CPU-s, rc 0.
  Against issue 64's run of 3a53231 (3,497 s, 6,348 CPU-s, probe 3.0 s): 9 % less of each.

README's hardening paragraph (issue 55), measured 2026-12-20:

- `.ci/run` on 2 cores, clean clone of 8a9fdf6, empty `HOME` (`taskset -c 0,1 bash .ci/run`,
  10:26-11:22, the host otherwise nearly idle): 1,371 passed, 3,330 s wall (56 min), 6,065 CPU-s,
  the tree clean after it; it failed on its last step alone, the CI-time row of docs/unmet.md
  being stale (the spec's 60 min met), and the row is deleted. The host was fast that morning:
  `python3 -c "sum(i*i for i in range(30_000_000))"` took 2.5-2.7 s, against 4.5 s before the
  75-min runs of issue 54 (2026-12-20, 03:14-05:48).
- The sl_dff_1 campaign at typ afresh (`campaign.run`, 6 jobs, 24 jobs cold): its smallest Qcrit
  25.53 fC, the Qs of docs/reports/strike/hardening.md (25.5 fC) on the current netlist.

Every committed report held to the current sources (issue 50), measured 2026-12-18:

- `.ci/run` on 2 cores, clean clone of 1d7da3f, empty `HOME` (`taskset -c 0,1 bash .ci/run`,
  17:56-18:32, with `make test` of the same tree on cores 2-7 for its first 12 min): 1,174 passed,
  2,163 s wall (36.1 min), 3,988 CPU-s, the tree clean after it. The shuttle test (which now also
  compares docs/reports/shuttle.md) 352 s; the div7 test, now the full run of 32 strikes on
  sl_dff_1's whole typ campaign, 307 s; the regenerated strike reports 22 s.
- `make strike` on 6 cores (16:29-16:42, 7b6b262's strike code; cold but for 14 of sl_dff_1's 24 typ jobs): 3,400 CPU-s
  of ngspice in all (sl_dff_1 915, sl_dff_2 1,224, sg13g2_dfrbpq_1 1,110, the div7 run 116,
  sl_inv_1 12, sl_nor2_1 15); with every job cached, as after a change the keys hold but the
  campaigns' do not, about 1 min.
- `siloop shuttle --cores 2` 151 s wall (prepare 24, ORFS 38, kit DRC 73, LVS 9); the same report
  text on 2 and 4 cores and on three runs.

Every arc of every cell benched (issue 49), measured 2026-12-18:

- `.ci/run` on 2 cores, clean clone of 0cbec8b, empty `HOME` (`taskset -c 0,1 bash .ci/run`,
  13:21-13:53, the host otherwise idle): 1,152 passed, 1,923 s wall (32.0 min), 3,582 CPU-s, the
  tree clean after it. The same test set took 53.2 min and 5,945 CPU-s on 56f8690 (below): the
  host's speed drifts by the hour, so compare CPU-seconds measured together.
- The bench's plan at typ and slow: 1,273 entries judged per corner (801 with one arc a cell),
  every arc at both ends of its table. The extra arcs cost 187 CPU-s cold (8 cores, `siloop
  libcheck --corner typ,slow --every` on 7b6b262 with the stderr fix, after its default run); the in-process test
  that halves and doubles every delay table of every arc (424 judged copies) 33 s.

The flip-flops' clock power and pulse width, setup and hold closed to 2 ps, settled leakage and
the extraction with every capacitor once (issue 20), measured 2026-12-18 on this 8-core host:

- `siloop lib --corner typ,slow,fast --jobs 7`, cold (05:48-06:12): 1,421 s wall, 9,777 CPU-s of
  ngspice (6,762 before, issue 17's figure); the two flip-flops' six cell-corners take 4,350 of
  them, their 24 setup/hold tables 3,336 (closing each point to 2 ps costs about 45 % more trials
  than the lattice alone), the clock and data pin energies 17-20 CPU-s and the two pulse widths
  40-60 CPU-s per flip-flop and corner.
- The test set (`pytest -q`, 8 cores, warm build/ caches but the bench's and the batch's):
  1,117 passed in 796 s (dfd21bb's tree before its commit, 06:42-06:55).
- `.ci/run` on 2 cores, clean clone of 56f8690, empty `HOME` (`taskset -c 0,1 bash .ci/run`,
  08:36-09:29, the host otherwise idle): 1,122 passed, 3,190 s wall (53.2 min), 5,945 CPU-s (issue
  19: 25.0 min, 2,746 CPU-s). The slowest: the characterisation sample afresh (764 s; its flip-flop's
  setup/hold now closed to 2 ps), the kit cells through the engine (553 s), the shuttle (477 s),
  the div7 strikes (364 s). A run of dfd21bb while other work loaded the host's other cores took
  64.4 min and 7,198 CPU-s; its bench then measured each pin's capacitance with full edge runs
  (2,355 CPU-s for the bench alone, 1,180 with 56f8690's charge probes). Within the spec's 60
  minutes by 7: the next issue that adds simulations to CI has that much room.

The independent Liberty bench (issue 19), measured 2026-12-18 on fbdbb88:

- `.ci/run` on 2 cores, clean clone, empty `HOME` (`taskset -c 0,1 bash .ci/run`, 23:36-00:00,
  the host otherwise idle): 998 passed, 1,433 s wall (23.9 min), 2,624 CPU-s.
- `siloop libcheck` cold (typ and slow, 26 cells, and the two kit cells; Magic extractions
  included) on 2 cores (`taskset -c 0,1`): 188 s wall, 363 CPU-s. In the tests it runs beside
  the sign-off batch.

The contract's damage set and the XOR (issue 18), measured 2026-12-17 on 5d95653:

- `.ci/run` on 2 cores, clean clone, empty `HOME` (`taskset -c 0,1 bash .ci/run`, 21:10-21:40,
  tests of the same commit on cores 2-7 for the first 16 min): 845 passed, 1,780 s wall
  (29.7 min, inside the 30-min target of issue 27), 3,199 CPU-s.
- The sign-off batch alone (516 members, 153 more than issue 27's; `pytest tests/test_damage.py`,
  8 cores, 20:59): kit DRC 233 s wall, kit LVS 111 s, our deck 11 s, Magic + Netgen 53 s. The
  in-process checks on every layout copy: the XOR 9 s (8.6 s of it the 26 cells' full search for
  their closest kit cell; a copy needs only the verdict, a search bounded by the 10 %), the LEF
  check 1.3 s.

The batched sign-off (issue 27), measured 2026-12-17:

- The CI test set, `bench/speed.py --old d0c2414 --new d7d0c4f --parts ci --jobs 6` under
  `taskset -c 2-7` (fresh worktrees, 18:02-19:00; host probe 1.04): before (d0c2414: the kit
  tools per cell, the damage ladder) 3,736 CPU-s and 1,132 s wall; after (d7d0c4f: one batch)
  2,834 CPU-s and 818 s wall (0.76 and 0.72), while checking more (every check on every copy,
  the four-way pair array, 46 more damages and 46 controls).
- `.ci/run` on 2 cores, clean clone, empty `HOME` (the target of issue 27: 30 min):
  - d7d0c4f, `taskset -c 0,1 bash .ci/run` (18:01-18:25, while the benchmark above ran on cores
    2-7): 711 passed, 1,428 s wall (23.8 min), 2,580 CPU-s;
  - d94ab4c, `taskset -c 2,3 bash .ci/run` (18:50-19:19): 712 passed, 1,715 s wall (28.6 min),
    3,104 CPU-s; beside it, in the same half hour, the commit before this issue, d0c2414,
    `taskset -c 0,1 bash .ci/run` (18:32-19:15): 680 passed, 2,570 s wall (42.8 min),
    4,599 CPU-s. The two runs (and, for part of the hour, tests on cores 4-7) shared the host.
- The sign-off batch alone (363 members; `siloop damage`, 8 cores, 17:50): kit DRC 222 s wall
  (the pair array about 185 s of it), kit LVS 62 s, our deck 8 s, Magic + Netgen 46 s (30 s of
  them waiting out Magic on the one copy it hangs on); the LVS, deck and Netgen run beside the
  DRC, and in the tests the whole batch starts beside the first tests (tests/conftest.py).

Issue 17, measured 2026-12-17 on this 8-core machine with `make speed` (`bench/speed.py`: the engine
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


## Layout
```
src/siloop/   cli.py (parsing only), ring.py (divider definition + state graphs), paths.py (the
              repository's folders), rules.py, layers.py, template.py, cells/ (cell specs),
              layout/ (generator), views/ (CDL, LEF, Verilog; the specify delays read the typ
              Liberty, never the characteriser), verify/ (kit DRC/LVS, Magic, Netgen, our hardening
              deck, LEF against GDS, XOR against the kit's cells; storage.py: each cell's storage
              loops and redundancy read from the CDL; libcheck/: the Liberty bench independent of
              the characteriser), readme_hardening.py (README.md's hardening paragraph),
              batch/ (many layouts in one run of each tool: placement, DRC, LVS, deck, Netgen,
              each member's verdict), signoff.py (the library's one sign-off batch), abut.py
              (abutment arrays), damage/ (damage tests: layout and CDL damages, matrix, report), spice/,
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
