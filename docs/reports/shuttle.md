# Shuttle: the divider bank, placed, routed, filled and signed off

Every number below is read from the run named in the last line (ORFS logs, the kit's DRC/LVS reports, Icarus, OpenSTA); the tests run the flow again and compare this report with theirs.

## Block

Liberty used: typ: `siloop_typ_1p20V_25C`, slow: `siloop_slow_1p08V_125C`, fast: `siloop_fast_1p32V_m40C`.
- select logic: sl_mux4_1 (constant data, S0/S1 = SEL[1:0]) and sl_and2_1 with SEL[2]
- bus drivers: sl_ebuf_2
- bus codes: 0=2, 1=3, 2=4, 3=5, 4=6, 5=7, 6=10/11, 7=low

| quantity | value |
|---|---|
| die | 195.19 x 195.19 um |
| cell area (ORFS) | 2335 um^2 |
| utilisation of the core | 44 % |
| cell area by our Liberty (Yosys stat) | 1978.9 um^2 |
| logic cells | 91 (sl_and2_1 x9, sl_buf_4 x3, sl_dff_1 x23, sl_ebuf_2 x8, sl_inv_1 x3, sl_mux4_1 x8, sl_nor2_1 x3, sl_nor3_1 x1, sl_nor4_1 x1, sl_tiehi x8, sl_tielo x24) |
| fill cells (ours) | 348 |

## Sign-off

- Kit DRC with density and antenna (`run_drc.py --antenna`, no rule disabled) on the filled GDS: **0 violations**
- Kit LVS (`run_lvs.py --run_mode=deep`), final GDS vs the routed netlist's CDL: **match** (Comparison mode: PASS (netlists match).)
- Our hardening deck (`tech/klayout/siloop_hardening.drc`: guard rings, tap distance, storage drains) on the filled block: **0 violations**; given the storage pairs of 23 flip-flop placement(s) (the catalogue's, by cell name), a pair it cannot measure is a violation (STOR.c)

Global densities the kit deck measured over the die (prBoundary); the rows alone are below the minima for some layers, the fill margin round the core brings the die above:

| layer | density | kit limits |
|---|---|---|
| Activ | 43.30% | Min = 35.00%,  Max = 55.00% |
| GatPoly | 23.73% | Min = 15.00% |
| Metal1 | 43.42% | Min = 35.00%,  Max = 60.00% |
| Metal2 | 42.82% | Min = 35.00%,  Max = 60.00% |
| Metal3 | 37.00% | Min = 35.00%,  Max = 60.00% |
| Metal4 | 39.27% | Min = 35.00%,  Max = 60.00% |
| Metal5 | 43.34% | Min = 35.00%,  Max = 60.00% |
| TopMetal1 | 44.09% | Min = 25.00%,  Max = 70.00% |
| TopMetal2 | 44.09% | Min = 25.00%,  Max = 70.00% |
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
| typ | `siloop_typ_1p20V_25C` | `IHP_rcx_patterns.rules` | — | 1.873 ns | 0.079 ns | 3.333 ns | 1499 MHz | 0.478 ns | 0 / 0 |
| slow | `siloop_slow_1p08V_125C` | `ihp-sg13g2.max.magic.rules` | setup (met) | 1.526 ns | 0.176 ns | 2.893 ns | 904 MHz | 0.824 ns | 0 / 0 |
| fast | `siloop_fast_1p32V_m40C` | `ihp-sg13g2.min.magic.rules` | hold (met) | 2.021 ns | 0.041 ns | 3.535 ns | 2151 MHz | 0.329 ns | 0 / 0 |

Made by `siloop shuttle` on 2026-12-19 (tree of 4042144); inputs -, sha256 cdce8e6ee12d116e.
