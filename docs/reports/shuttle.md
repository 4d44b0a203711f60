# Shuttle: the divider bank, placed, routed, filled and signed off

Written by `siloop shuttle` on 2026-12-16; every number below is read from that run (ORFS logs, the kit's DRC/LVS reports, Icarus, OpenSTA).

**Stand-in run.** Not usable (see the notes below), so cut from the block: `sl_dff_1`. Their nets became block ports, and the layout, DRC, LVS and STA below are of the rest; in the simulation the cut cells are modelled in the testbench (a flip-flop as `always @(posedge clk) q <= d` from a random start, a bus driver as `assign Z = E ? A : 1'bz`), everything else is the routed netlist of our cells. Without the flip-flop there is no register path, so fmax is left open.

## Block

Liberty used: typ: `siloop_typ_1p20V_25C`, slow: `siloop_slow_1p08V_125C`, fast: `siloop_fast_1p32V_m40C`.
- select logic: sl_nor3_1 of SEL literals (sl_mux4_1 is not usable yet)
- bus drivers: sl_ebuf_4
- bus codes: 0=2, 1=3, 2=4, 3=5, 4=6, 5=7, 6=10/11, 7=low
- not used, the router rejects it: sl_dff_1 (with it in the block OpenROAD's detailed router stalls at ~28 Metal2 spacing/short violations)
- not used, the router rejects it: sl_ebuf_2 (with it in the block OpenROAD's detailed router stalls at ~28 Metal2 spacing/short violations)
- not used, the router rejects it: sl_mux4_1 (OpenROAD DRT-0087/DRT-0085: no valid pin access pattern (A0/A1 keep one landing each))
- stand-in: cut sl_dff_1 (not usable: see the notes above)

| quantity | value |
|---|---|
| die | 158.46 x 158.46 um |
| cell area (ORFS) | 518 um^2 |
| utilisation of the core | 38 % |
| cell area by our Liberty (Yosys stat) | 517.7 um^2 |
| logic cells | 27 (sl_and2_1 x1, sl_ebuf_4 x8, sl_inv_1 x5, sl_nor2_1 x3, sl_nor3_1 x9, sl_nor4_1 x1) |
| fill cells (ours) | 102 |

## Sign-off

- Kit DRC with density and antenna (`run_drc.py --antenna`, no rule disabled) on the filled GDS: **0 violations**
- Kit LVS (`run_lvs.py --run_mode=deep`), final GDS vs the routed netlist's CDL: **match** (Comparison mode: PASS (netlists match).)
- Our hardening deck (`tech/klayout/siloop_hardening.drc`: guard rings, tap distance, storage drains) on the filled block: **0 violations**

Global densities the kit deck measured over the die (prBoundary); the rows alone are below the minima for some layers, the fill margin round the core brings the die above:

| layer | density | kit limits |
|---|---|---|
| Activ | 43.85% | Min = 35.00%,  Max = 55.00% |
| GatPoly | 25.51% | Min = 15.00% |
| Metal1 | 44.71% | Min = 35.00%,  Max = 60.00% |
| Metal2 | 42.10% | Min = 35.00%,  Max = 60.00% |
| Metal3 | 36.25% | Min = 35.00%,  Max = 60.00% |
| Metal4 | 40.79% | Min = 35.00%,  Max = 60.00% |
| Metal5 | 43.08% | Min = 35.00%,  Max = 60.00% |
| TopMetal1 | 45.40% | Min = 25.00%,  Max = 70.00% |
| TopMetal2 | 45.40% | Min = 25.00%,  Max = 70.00% |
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

## Timing (OpenSTA, routed parasitics from 6_final.spef)

| corner | clock | worst reg-to-reg slack | fmax | worst input-to-output delay |
|---|---|---|---|---|
| typ | 4.00 ns | — | — | 0.441 ns |
| slow | 4.00 ns | — | — | 0.707 ns |

## Run time (this machine, wall clock)

| step | s |
|---|---|
| prepare | 83.46 |
| yosys check | 0.05 |
| orfs | 41.38 |
| fill | 3.30 |
| drc | 55.20 |
| cdl | 0.16 |
| lvs | 7.15 |
| hardening | 2.76 |
| sim | 0.04 |
| sta typ | 0.08 |
| sta slow | 0.08 |
| total | 193.7 |
