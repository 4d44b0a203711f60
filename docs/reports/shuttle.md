# Shuttle: the divider bank, placed, routed, filled and signed off

Every number below is read from the run named in the last line (ORFS logs, the kit's DRC/LVS reports, Icarus, OpenSTA); the tests run the flow again and compare this report with theirs.

## Block

Liberty used: typ: `siloop_typ_1p20V_25C`, slow: `siloop_slow_1p08V_125C`, fast: `siloop_fast_1p32V_m40C`.
- flip-flops: 2 sl_dff_1, 3 sl_dff_2, 4 sl_dff_1, 5 sl_dff_2, 6 sl_dff_1, 7 sl_dff_2, 10/11 sl_dff_1
- SEL buffers: sl_buf_2, sl_buf_4, sl_buf_2
- select logic: sl_mux4_1 (constant data, S0/S1 = SEL[1:0]) gated by SEL[2] in 2:1 muxes with a constant 0
- bus drivers: 0=sl_ebuf_2, 1=sl_ebuf_4, 2=sl_ebuf_8, 3=sl_einv_2 (its data inverted), 4=sl_einv_4 (its data inverted), 5=sl_ebuf_2, 6=sl_ebuf_4, 7=sl_ebuf_8
- decaps: sl_decap_4 x8 (netlist instances, one per bus driver)
- bus codes: 0=2, 1=3, 2=4, 3=5, 4=6, 5=7, 6=10/11, 7=low

| quantity | value |
|---|---|
| die | 202.72 x 202.72 um |
| cell area (ORFS) | 2751 um^2 |
| utilisation of the core | 41 % |
| cell area by our Liberty (Yosys stat) | 2395.0 um^2 |
| logic cells | 104 (sl_and2_1 x1, sl_buf_2 x2, sl_buf_4 x4, sl_dff_1 x14, sl_dff_2 x9, sl_ebuf_2 x2, sl_ebuf_4 x2, sl_ebuf_8 x2, sl_einv_2 x1, sl_einv_4 x1, sl_inv_1 x2, sl_inv_2 x2, sl_inv_4 x1, sl_mux2_1 x3, sl_mux2_2 x3, sl_mux2_4 x2, sl_mux4_1 x8, sl_nor2_1 x3, sl_nor3_1 x1, sl_nor4_1 x1, sl_tiehi x8, sl_tielo x32) |
| decaps (netlist instances) | 8 (sl_decap_4 x8) |
| fill cells (ours, the flow's filler) | 454 (sl_fill_1 x49, sl_fill_2 x43, sl_fill_4 x362) |
| catalogue cells in the routed block (6_final.v, 6_final.def) | 26 of 26 |

## Sign-off

- Kit DRC with density and antenna (`run_drc.py --antenna`, no rule disabled) on the filled GDS: **0 violations**
- Kit LVS (`run_lvs.py --run_mode=deep`), final GDS vs the routed netlist's CDL: **match** (Comparison mode: PASS (netlists match).)
- Our hardening deck (`tech/klayout/siloop_hardening.drc`: guard rings, tap distance, storage drains) on the filled block: **0 violations**; given the storage pairs of 23 flip-flop placement(s) (the catalogue's, by cell name), a pair it cannot measure is a violation (STOR.c)

Global densities the kit deck measured over the die (prBoundary); the rows alone are below the minima for some layers, the fill margin round the core brings the die above:

| layer | density | kit limits |
|---|---|---|
| Activ | 42.75% | Min = 35.00%,  Max = 55.00% |
| GatPoly | 23.00% | Min = 15.00% |
| Metal1 | 42.06% | Min = 35.00%,  Max = 60.00% |
| Metal2 | 41.64% | Min = 35.00%,  Max = 60.00% |
| Metal3 | 35.08% | Min = 35.00%,  Max = 60.00% |
| Metal4 | 38.25% | Min = 35.00%,  Max = 60.00% |
| Metal5 | 42.72% | Min = 35.00%,  Max = 60.00% |
| TopMetal1 | 45.63% | Min = 25.00%,  Max = 70.00% |
| TopMetal2 | 45.63% | Min = 25.00%,  Max = 70.00% |
| LBE | 0.00% | Max = 20.00% |

## Function after route (Icarus, routed netlist + lib/siloop.v)

| SEL | divider | MC | period on the bus | expected | one period = ring.fb_clk rotation |
|---|---|---|---|---|---|
| 0 | 2 | 0 | 2 | 2 | yes |
| 1 | 3 | 0 | 3 | 3 | yes |
| 2 | 4 | 0 | 4 | 4 | yes |
| 3 | 5 | 0 | 5 | 5 | yes |
| 4 | 6 | 0 | 6 | 6 | yes |
| 5 | 7 | 0 | 7 | 7 | yes |
| 6 | 10/11 | 0 | 10 | 10 | yes |
| 6 | 10/11 | 1 | 11 | 11 | yes |

Idle code (SEL = 7) holds the bus low: yes.

## Timing (OpenSTA on the routed netlist, one OpenRCX extraction per corner)

Constraints: the flow's 6_final.sdc (from `blocks/divbank/constraint.sdc`), clock period 4.00 ns as OpenSTA read it; derates `set_timing_derate -early 0.9500`, `set_timing_derate -late 1.0500`. Each corner reads its own Liberty and a SPEF extracted from 6_final.odb with its own kit OpenRCX rules (`libs.tech/librelane/openrcx/`). Slacks are the worst over all paths; design-rule violations are OpenSTA's counts against each cell's Liberty max_transition and max_capacitance. The judged check decides the run.

| corner | Liberty | OpenRCX rules | judged | worst setup slack | worst hold slack | reg-to-reg setup slack | fmax | worst input-to-output delay | slew / cap violations |
|---|---|---|---|---|---|---|---|---|---|
| typ | `siloop_typ_1p20V_25C` | `IHP_rcx_patterns.rules` | — | 1.558 ns | 0.111 ns | 3.311 ns | 1452 MHz | 0.791 ns | 0 / 0 |
| slow | `siloop_slow_1p08V_125C` | `ihp-sg13g2.max.magic.rules` | setup (met) | 0.971 ns | 0.219 ns | 2.874 ns | 888 MHz | 1.379 ns | 0 / 0 |
| fast | `siloop_fast_1p32V_m40C` | `ihp-sg13g2.min.magic.rules` | hold (met) | 1.806 ns | 0.061 ns | 3.528 ns | 2120 MHz | 0.544 ns | 0 / 0 |

Made by `siloop shuttle` on 2026-12-20 (tree of a56bdda); inputs -, sha256 6b7f666731a30bb2.
