# Shuttle: the divider bank, placed, routed, filled and signed off

Written by `siloop shuttle` on 2026-12-16; every number below is read from that run (ORFS logs, the kit's DRC/LVS reports, Icarus, OpenSTA).

**Stand-in run.** Not usable yet, so cut from the block: `sl_dff_1`, `sl_ebuf_2`. Their nets became block ports, and the layout, DRC, LVS and STA below are of the rest; in the simulation the cut cells are modelled in the testbench (a flip-flop as `always @(posedge clk) q <= d` from a random start, a bus driver as `assign Z = E ? A : 1'bz`), everything else is the routed netlist of our cells. Without the flip-flop there is no register path, so fmax is left open.

## Block

Liberty used: typ: `siloop_typ_1p20V_25C`, slow: `siloop_slow_1p08V_125C`, fast: `siloop_fast_1p32V_m40C`.
- select logic: sl_nor3_1 of SEL literals (sl_mux4_1 is not usable yet)
- bus drivers: sl_ebuf_2
- bus codes: 0=2, 1=3, 2=4, 3=5, 4=6, 5=7, 6=10/11, 7=low
- not used, a signal pin takes no via (verify.pinaccess): sl_and2_1, sl_buf_2, sl_ebuf_2, sl_ebuf_4, sl_mux2_1, sl_mux2_2, sl_mux2_4, sl_nor4_1
- stand-in: cut sl_dff_1, sl_ebuf_2 (not yet in the catalogue/Liberty)

| quantity | value |
|---|---|
| die | 148.44 x 148.44 um |
| cell area (ORFS) | 283 um^2 |
| utilisation of the core | 40 % |
| cell area by our Liberty (Yosys stat) | 283.0 um^2 |
| logic cells | 23 (sl_inv_1 x8, sl_nor2_1 x5, sl_nor3_1 x10) |
| fill cells (ours) | 59 |

## Sign-off

- Kit DRC with density and antenna (`run_drc.py --antenna`, no rule disabled) on the filled GDS: **0 violations**
- Kit LVS (`run_lvs.py --run_mode=deep`), final GDS vs the routed netlist's CDL: **match** (Comparison mode: PASS (netlists match).)

Global densities the kit deck measured over the die (prBoundary); the rows alone are below the minima for some layers, the fill margin round the core brings the die above:

| layer | density | kit limits |
|---|---|---|
| Activ | 44.06% | Min = 35.00%,  Max = 55.00% |
| GatPoly | 25.98% | Min = 15.00% |
| Metal1 | 45.34% | Min = 35.00%,  Max = 60.00% |
| Metal2 | 42.18% | Min = 35.00%,  Max = 60.00% |
| Metal3 | 37.18% | Min = 35.00%,  Max = 60.00% |
| Metal4 | 41.08% | Min = 35.00%,  Max = 60.00% |
| Metal5 | 42.27% | Min = 35.00%,  Max = 60.00% |
| TopMetal1 | 44.93% | Min = 25.00%,  Max = 70.00% |
| TopMetal2 | 44.93% | Min = 25.00%,  Max = 70.00% |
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
| typ | 4.00 ns | — | — | 0.382 ns |
| slow | 4.00 ns | — | — | 0.613 ns |

## Run time (this machine, wall clock)

| step | s |
|---|---|
| prepare | 39.55 |
| yosys check | 0.07 |
| orfs | 33.90 |
| fill | 3.29 |
| drc | 53.86 |
| cdl | 0.18 |
| lvs | 6.90 |
| sim | 0.06 |
| sta typ | 0.09 |
| sta slow | 0.08 |
| total | 138.0 |
