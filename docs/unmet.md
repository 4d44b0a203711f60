# Unmet figures

The one list of figures the library does not meet yet. Each row is checked where the figure is
measured (`where`): that check fails when an aim is missed and has no row here, when a row's
figure is met (the row is stale and must go), and when a row's measured value is not the one
measured now. `.ci/run` prints this list at the end of every run; `siloop release` refuses while
it holds a row. Rows whose figure has no check yet say so in `where` (the issue that adds it); a
speed figure names the benchmark that measures it (speed is measured, never asserted in a test).

| figure | aim | measured | where | since |
|---|---|---|---|---|
| pin capacitance vs the kit Liberty, sg13g2_inv_1 (engine on the kit cell, worst pin and edge) | within 5 % | 8.5 % (within 2.3 % before issue 20, on Magic's R+C output that counts a port's couplings twice) | tests/test_lib_kit.py::test_pin_capacitance_within_5_percent | 2026-12-18 (issue 20) |
| pin capacitance vs the kit Liberty, sg13g2_nor2_1 (engine on the kit cell, worst pin and edge) | within 5 % | 12.0 % (within 3.8 % before issue 20, on Magic's R+C output that counts a port's couplings twice) | tests/test_lib_kit.py::test_pin_capacitance_within_5_percent | 2026-12-18 (issue 20) |
| pin capacitance vs the kit Liberty, sg13g2_mux2_1 (engine on the kit cell, worst pin and edge) | within 5 % | 31.6 % | tests/test_lib_kit.py::test_pin_capacitance_within_5_percent | 2026-12-16 (issue 7) |
| pin capacitance vs the kit Liberty, sg13g2_dfrbpq_1 (engine on the kit cell, worst pin and edge) | within 5 % | 23.3 % | tests/test_lib_kit.py::test_pin_capacitance_within_5_percent | 2026-12-16 (issue 7) |
| pin capacitance vs the kit Liberty, sg13g2_ebufn_2 (engine on the kit cell, worst pin and edge) | within 5 % | 20.5 % | tests/test_lib_kit.py::test_pin_capacitance_within_5_percent | 2026-12-16 (issue 7) |
| engine vs kit Liberty delay at the datasheet point, sg13g2_einvn_4 (sl_einv_4's kit cell) | within 25 % | 30.0 % | tests/test_datasheet.py::test_engine_agrees_with_kit_liberty | 2026-12-16 (issue 8) |
| critical charge of sl_mux4_1 beside sg13g2_mux4_1 (datasheet) | measured | pending: 480 + 512 strike cases not run | tests/test_datasheet.py::test_kit_liberty_delay_and_summaries | 2026-12-16 (issue 8) |
| every arc of every cell simulated by a bench independent of the characteriser, within its table (contract 6), slow | no entry failing, 26 of 26 cells | 7 entries failing, in 2 of 26 cells (`siloop libcheck --corner typ,slow`, 2026-12-18, issue 49: every arc benched; before it only the A arcs were, and only they were listed): sl_nor3_1 rise_power internal_power Y <- A (6,6): file 0.002441, bench 0.003743; sl_nor3_1 rise_power internal_power Y <- B (6,6): file 0.00208, bench 0.003439; sl_nor3_1 rise_power internal_power Y <- C (6,6): file 0.001834, bench 0.003204; sl_nor4_1 rise_power internal_power Y <- A (6,6): file -0.002154, bench 0.004506; sl_nor4_1 rise_power internal_power Y <- B (6,6): file -0.002643, bench 0.0042; sl_nor4_1 rise_power internal_power Y <- C (6,6): file -0.003169, bench 0.003869; sl_nor4_1 rise_power internal_power Y <- D (6,6): file -0.003458, bench 0.003592 (pJ, at the slowest slew and the heaviest load). The characteriser's energy window ends before these weak outputs settle at slow (its full-length wait, 2 ns + 40 ns/pF, is never checked for settling). The bench at rows 0, 3 and 6 of the three heaviest loads (2026-12-17, before issue 20, A arcs): sl_nor3_1 off by up to 57 % from 0.18 pF, sl_nor4_1 by up to 214 % from 0.108 pF (negative at 0.3 pF); sl_nor2_1, sl_mux4_1 and sl_inv_1 within 4 % | tests/test_libcheck.py::test_every_arc_of_every_cell_within_its_table | 2026-12-17 (issue 19) |
| a verdict of every check on every damaged copy (issue 27) | every check on every copy | 1 without a verdict: netgen on sl_tiehi/m1_short (Magic 8.3.629's ext2spice does not return on this copy, whose VDD and VSS are shorted; the kit LVS, the kit DRC and our deck catch it) | tests/test_damage.py::test_every_check_ran_on_every_copy | 2026-12-17 (issue 27) |
| `siloop lib` cold, 26 cells x 3 corners (CPU-seconds, user + sys) | at most 4,000 | 5,136 user + sys in `siloop lib --corner typ,slow,fast --jobs 8`, cold, 2026-12-18 14:35-14:46 on the tree of 9a47799 (issue 49: the same engine but for its pool size; 647 s wall; the same text of every cell group), the host then faster than in the morning (its 2-core CI took 3,582 CPU-s for the test set that took 5,945 on 56f8690); before it 9,777 (ngspice CPU-s; 9,800 user + sys) in `siloop lib --corner typ,slow,fast --jobs 7`, cold, 2026-12-18 05:48-06:12 on the tree of issue 20 (the flip-flops' clock power and pulse width, setup and hold closed to 2 ps: the two flip-flops' 6 cell-corners take 4,350 of it); before issue 20, 6,762 in bench/speed.py (2026-12-17, 12:20, 6 jobs), 0.32 of the first engine's 21,065 measured beside it; the host then took 210 CPU-s for the first engine's build all against 129 on 2026-12-16 at 05:00 (about 4,150 at that speed) | bench/speed.py | 2026-12-17 (issue 17) |
| hardening table values justified by strikes of the layout (SPEC: each entry with the strike result that justifies it) | each of the 3 entries of rules/hardening.toml struck in a drawn layout at its value and past it | 0 of 3 entries struck in a layout: each judged by the collection model (src/siloop/strike/collection.py) on one measured critical charge, Qs = 25.5 fC (sl_dff_1's smallest at typ), with constants assumed, not calibrated for SG13G2 (docs/reports/strike/hardening.md, its Basis line); no layout with a narrower ring, closer drains or farther taps was simulated | tests/test_readme_hardening.py::test_hardening_values_struck_in_layout | 2026-12-20 (issue 55) |
| triple-redundant flip-flop with voter (spec, next release) | sl_tmrdff_1 and sl_maj3_1 built and signed off | not built (issue 30) | tests/test_next_release.py::test_next_release_built | 2026-12-17 |
| bus keeper (spec, next release) | a keeper cell built and signed off | not built | tests/test_next_release.py::test_next_release_built | 2026-12-17 |
| 16/17 dual-modulus divider, pulse-swallow (spec, next release) | blocks/div16_17 built ("A New Dual-Modulus Divider Circuit Technique", section 2) | not built | tests/test_next_release.py::test_next_release_built | 2026-12-17 |
| the fast corner benched by the independent Liberty bench (SPEC.md: "Every corner the library ships is benched") | typ, slow and fast | typ and slow only (siloop libcheck, the damage matrix); not fast. Run once by hand, not in CI (the fast bench costs about 4 minutes on 2 cores; the 2-core CI of the same test set has measured from 32.0 min, issue 49, to 77 min, 2026-12-19, as the host's speed drifts, against the spec's 60; 56 min on 2026-12-20, issue 55, a clean clone of 8a9fdf6): `taskset -c 0,1 siloop libcheck --corner fast --no-kit --jobs 2` (2026-12-18, the tree of issue 49 before its commit: 231 s wall, 459 CPU-s) failed 3 entries, cell_rise of Z <- E three_state_disable at (6,6): sl_ebuf_4 file 0.02992 ns / bench 0.02717 (10.1 %), sl_ebuf_8 0.03894 / 0.03373 (15.4 %), sl_einv_4 0.02947 / 0.02673 (10.2 %) | tests/test_libcheck_units.py::test_every_shipped_corner_is_benched | 2026-12-18 (issue 20) |
| datasheet figures held to the current sources (docs/datasheets/data: our delays, energies, leakage, pin capacitances, Qcrit) | each regenerated in CI, or keyed to its inputs and the key checked | 26 of 26 records neither regenerated in CI nor keyed to their inputs: last made for a9f8d7b (2026-12-16), before issue 20's extraction (which counts every capacitor once; Magic's R+C output before it counted a port net's couplings twice, sl_inv_1 net A 1.092 fF against 0.669 fF). The strike reports were re-measured on the current netlist by `make strike` on 2026-12-18 (issue 50) and are checked | tests/test_reports.py::test_datasheet_records_carry_no_input_key | 2026-12-18 (issue 20) |
