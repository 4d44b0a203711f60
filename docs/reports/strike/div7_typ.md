# div7 strike recovery (typ)

Divide-by-7 of `siloop.ring.divider(7)`: K=4 x sl_dff_1 (RC-extracted) + sl_nor2_1, clock 500 MHz. Each flip-flop's state struck with 104 fC (tau 5/100 ps) on an NMOS drain (Q=1) or PMOS drain (Q=0), at phases 0.1, 0.35, 0.6, 0.8 of the period after a rising edge; the node struck is the one holding the state then (clock high: master, low: slave), the drain with the smallest Qcrit for that stored value and clock level in `siloop strike sl_dff_1` (Q itself, behind the output inverter, only glitches). Recovery in clock edges from the first sample after the strike (by state / from FB_CLK alone); bound = longest transient of `siloop ring` for N=7: 5.

| Q | node struck | drain | phase | corrupted state | cycles (state) | cycles (FB_CLK) | bound | recovered |
|---|---|---|---|---|---|---|---|---|
| Q0 | a_572_60 | nmos | 0.1 | 0110 | 1 | 0 | 5 | yes |
| Q0 | a_572_60 | nmos | 0.35 | 0110 | 1 | 0 | 5 | yes |
| Q0 | a_418_280 | nmos | 0.6 | 0110 | 1 | 0 | 5 | yes |
| Q0 | a_418_280 | nmos | 0.8 | 0110 | 1 | 0 | 5 | yes |
| Q0 | a_572_60 | pmos | 0.1 | 0001 | 0 | 0 | 5 | yes |
| Q0 | a_572_60 | pmos | 0.35 | 0001 | 0 | 0 | 5 | yes |
| Q0 | a_418_280 | pmos | 0.6 | 0001 | 0 | 0 | 5 | yes |
| Q0 | a_418_280 | pmos | 0.8 | 0001 | 0 | 0 | 5 | yes |
| Q1 | a_572_60 | nmos | 0.1 | 1100 | 0 | 0 | 5 | yes |
| Q1 | a_572_60 | nmos | 0.35 | 1100 | 0 | 0 | 5 | yes |
| Q1 | a_418_280 | nmos | 0.6 | 1100 | 0 | 0 | 5 | yes |
| Q1 | a_418_280 | nmos | 0.8 | 1100 | 0 | 0 | 5 | yes |
| Q1 | a_572_60 | pmos | 0.1 | 0010 | 1 | 0 | 5 | yes |
| Q1 | a_572_60 | pmos | 0.35 | 0010 | 1 | 0 | 5 | yes |
| Q1 | a_418_280 | pmos | 0.6 | 0010 | 1 | 0 | 5 | yes |
| Q1 | a_418_280 | pmos | 0.8 | 0010 | 1 | 0 | 5 | yes |
| Q2 | a_572_60 | nmos | 0.1 | 1000 | 0 | 0 | 5 | yes |
| Q2 | a_572_60 | nmos | 0.35 | 1000 | 0 | 0 | 5 | yes |
| Q2 | a_418_280 | nmos | 0.6 | 1000 | 0 | 0 | 5 | yes |
| Q2 | a_418_280 | nmos | 0.8 | 1000 | 0 | 0 | 5 | yes |
| Q2 | a_572_60 | pmos | 0.1 | 0100 | 4 | 1 | 5 | yes |
| Q2 | a_572_60 | pmos | 0.35 | 0100 | 4 | 1 | 5 | yes |
| Q2 | a_418_280 | pmos | 0.6 | 0100 | 4 | 1 | 5 | yes |
| Q2 | a_418_280 | pmos | 0.8 | 0100 | 4 | 1 | 5 | yes |
| Q3 | a_572_60 | nmos | 0.1 | 0000 | 0 | 0 | 5 | yes |
| Q3 | a_572_60 | nmos | 0.35 | 0000 | 0 | 0 | 5 | yes |
| Q3 | a_418_280 | nmos | 0.6 | 0000 | 0 | 0 | 5 | yes |
| Q3 | a_418_280 | nmos | 0.8 | 0000 | 0 | 0 | 5 | yes |
| Q3 | a_572_60 | pmos | 0.1 | 1000 | 0 | 0 | 5 | yes |
| Q3 | a_572_60 | pmos | 0.35 | 1000 | 0 | 0 | 5 | yes |
| Q3 | a_418_280 | pmos | 0.6 | 1000 | 0 | 0 | 5 | yes |
| Q3 | a_418_280 | pmos | 0.8 | 1000 | 0 | 0 | 5 | yes |

Made by `siloop strike div7 --corner typ` on 2026-12-21 (tree of a9687a5 with changes); inputs 341d9b6882246c4e, sha256 29c53cc1529053d3.
