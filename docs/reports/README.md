# What holds each committed file to the current sources

Rendered from `src/siloop/committed.py` (`python -m siloop.committed`); tests/test_reports.py requires every file under lib/ and docs/ to have exactly one row. A strike report's input key and a report's stamp line are described in `src/siloop/reportstamp.py` and `src/siloop/strike/keys.py`.

| file | made by | held by | tests | not compared |
|---|---|---|---|---|
| `lib/siloop_*.lib` | `siloop lib --corner typ,slow,fast`, then `siloop publish` | each cell group's provenance line: its input key equals the key of the cell as built now, its digest its text; a sample of cells characterised afresh gives the committed tables | `tests/test_lib_ours.py::test_committed_liberty_is_the_engines_for_the_current_cells`<br>`tests/test_lib_ours.py::test_committed_liberty_is_what_the_engine_gives` | only a sample is characterised afresh in CI (six cells at every corner, three more at typ); every other cell group is held by its input key and digest (the independent bench, docs/reports/libcheck.md, simulates every arc of every cell at typ and slow) |
| `lib/siloop.*` | `siloop build all`, then `siloop publish` | regenerated from the cells as built, compared byte for byte | `tests/test_cells_geometry.py::test_library_views_are_current` | - |
| `rules/sg13g2.toml` | `siloop rules` | regenerated from the kit deck, byte for byte | `tests/test_rules.py::test_committed_table_matches_the_kit` | - |
| `docs/template.md` | `siloop template` | rendered afresh, byte for byte | `tests/test_cells_geometry.py::test_template_doc_is_current` | - |
| `tests/cases/ring.json` | `siloop ring` | regenerated, byte for byte | `tests/test_ring.py::test_committed_ring_json_is_current_and_deterministic` | - |
| `blocks/divbank/divbank.v` | `siloop shuttle --netlist` | regenerated, byte for byte | `tests/test_block.py::test_committed_netlist_is_current` | - |
| `README.md` | by hand, but for its hardening paragraph: `python -m siloop.readme_hardening` | the hardening paragraph rendered afresh from lib/siloop.cdl, rules/hardening.toml, docs/reports/strike/hardening.md and docs/unmet.md, byte for byte | `tests/test_readme_hardening.py::test_committed_paragraph_is_the_rendering` | the rest of README.md (written by hand; its figures name the runs that made them) |
| `docs/unmet.md` | by hand | every row is checked by the test that measures its figure (`siloop.unmet.gate`): a missed aim without a row, a met aim with one, or an old number fail | `tests/test_unmet.py::test_stale_row_fails` | - |
| `docs/reports/README.md` | `python -m siloop.committed` | this table, rendered afresh | `tests/test_reports.py::test_reports_readme_is_the_registry` | - |
| `docs/reports/cells.md` | `siloop report` (the tests' copy: `siloop publish`) | regenerated from the sign-off batch of the run, byte for byte | `tests/test_cells_kit.py::test_committed_cells_report_is_this_run` | - |
| `docs/reports/damage.md` | `siloop damage` (the tests' copy: `siloop publish`) | regenerated from the sign-off batch of the run, byte for byte | `tests/test_damage.py::test_committed_matrix_is_this_run` | - |
| `docs/reports/lib_vs_kit.*` | `siloop kitcompare` (`make kitcompare`) | the record's input key (each kit cell's characterisation key, the kit's typ Liberty, the comparison's sources) recomputed; the report is the record rendered, its stamp's key and digest; the record's figures judged (medians, pin capacitance, setup and hold, arcs) | `tests/test_lib_kit.py::test_committed_record_is_from_the_current_inputs`<br>`tests/test_lib_kit.py::test_delay_median_within_5_percent` | the engine is not run on the kit's cells in CI (1,345 CPU-s of ngspice in a 2026-12-21 profile of the CI test set, 1,084 of them sg13g2_dfrbpq_1's): the key shows the record was made from the current kit extraction, engine and kit Liberty, and the stamp line gives the date of the run |
| `docs/reports/libcheck.md` | `siloop libcheck` (the tests' copy: `siloop publish`) | regenerated (the bench on the committed Liberty), to one unit of each printed digit | `tests/test_libcheck.py::test_report_is_this_run` | - |
| `docs/reports/shuttle.md` | `siloop shuttle` (the tests' copy: `siloop publish`) | the whole flow run again (ORFS, fill, kit DRC and LVS, our deck, Icarus, OpenSTA); the report compared byte for byte but its stamp line | `tests/test_block.py::test_shuttle_signs_off` | the run time of each step (printed by the command, not in the report) |
| `docs/reports/strike/sl_inv_1.md` | `make strike` | regenerated at every corner it holds, byte for byte but its stamp; its input key and digest | `tests/test_strike.py::test_committed_strike_reports_regenerated`<br>`tests/test_strike.py::test_committed_strike_reports_are_from_the_current_inputs` | - |
| `docs/reports/strike/sl_nor2_1.md` | `make strike` | regenerated, byte for byte but its stamp; its input key and digest | `tests/test_strike.py::test_committed_strike_reports_regenerated`<br>`tests/test_strike.py::test_committed_strike_reports_are_from_the_current_inputs` | - |
| `docs/reports/strike/sl_dff_1.md` | `make strike` | the typ section regenerated, byte for byte; the input key (every corner) and digest | `tests/test_strike.py::test_committed_strike_reports_regenerated`<br>`tests/test_strike.py::test_committed_strike_reports_are_from_the_current_inputs` | the slow and fast sections are not simulated in CI (their campaigns cost 368 and 389 CPU-s of ngspice, measured by `make strike` on 2026-12-18); their key shows they were made from the current layout, extraction and strike sources, and the report's stamp line gives the date of the run |
| `docs/reports/strike/sl_dff_2.md` | `make strike` | its input key and digest | `tests/test_strike.py::test_committed_strike_reports_are_from_the_current_inputs` | no Qcrit of it is simulated in CI (about 1,220 CPU-s at three corners, `make strike`, 2026-12-18); the key shows it was made from the current layout, extraction and strike sources, and the stamp line gives the date of the run |
| `docs/reports/strike/sg13g2_dfrbpq_1.md` | `make strike` | its input key and digest | `tests/test_strike.py::test_committed_strike_reports_are_from_the_current_inputs` | no Qcrit of it is simulated in CI (about 1,110 CPU-s, `make strike`, 2026-12-18); the key shows it was made from the current kit layout, extraction and strike sources, and the stamp line gives the date of the run |
| `docs/reports/strike/div7_typ.md` | `make strike` | regenerated (every strike of the full run), byte for byte but its stamp; its input key and digest | `tests/test_strike.py::test_div7_recovers_from_every_q_strike`<br>`tests/test_strike.py::test_committed_strike_reports_are_from_the_current_inputs` | - |
| `docs/reports/strike/hardening.md` | `make strike` | regenerated from sl_dff_1's typ campaign run afresh, byte for byte but its stamp; its input key and digest | `tests/test_strike.py::test_committed_strike_reports_regenerated`<br>`tests/test_strike.py::test_committed_strike_reports_are_from_the_current_inputs` | - |
| `docs/datasheets/*.md` | `siloop datasheet all` | rendered afresh from the committed records (docs/datasheets/data), byte for byte | `tests/test_datasheet.py::test_datasheet_is_its_json_rendered`<br>`tests/test_datasheet.py::test_index_is_the_jsons_rendered` | - |
| `docs/datasheets/data/*.json` | `siloop datasheet all` | sizes against the LEF and the kit, the kit Liberty delays interpolated afresh, each summary against the record's own numbers | `tests/test_datasheet.py::test_size_matches_lef_and_kit`<br>`tests/test_datasheet.py::test_kit_liberty_delay_and_summaries`<br>`tests/test_reports.py::test_datasheet_records_carry_no_input_key` | our delays, transitions, energies, leakage, pin capacitances and critical charges are not compared with a fresh run and carry no input key: last made for a9f8d7b (2026-12-16), before issue 20's extraction (docs/unmet.md) |
| `docs/datasheets/img/*.png` | `siloop datasheet all` | nothing: pictures of the layouts | `tests/test_reports.py::test_every_committed_file_is_held` | not compared with the layouts as built: last drawn for a9f8d7b (2026-12-16) |
