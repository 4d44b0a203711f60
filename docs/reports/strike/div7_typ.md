# div7 strike recovery (typ)

Divide-by-7 of `siloop.ring.divider(7)`: K=4 x sl_dff_1 (RC-extracted) + sl_nor2_1, clock 500 MHz. Each Q net struck with 99 fC (tau 5/100 ps) on its NMOS drain (Q=1) or PMOS drain (Q=0), at phases 0.1, 0.35, 0.6, 0.9 of the period after a rising edge. Recovery in clock edges from the first sample after the strike (by state / from FB_CLK alone); bound = longest transient of `siloop ring` for N=7: 5.

| Q | drain | phase | corrupted state | cycles (state) | cycles (FB_CLK) | bound | recovered |
|---|---|---|---|---|---|---|---|
| Q0 | nmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q0 | nmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q0 | nmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q0 | nmos | 0.9 | 0110 | 1 | 0 | 5 | yes |
| Q0 | pmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q0 | pmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q0 | pmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q0 | pmos | 0.9 | 0001 | 0 | 0 | 5 | yes |
| Q1 | nmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q1 | nmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q1 | nmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q1 | nmos | 0.9 | 1100 | 0 | 0 | 5 | yes |
| Q1 | pmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q1 | pmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q1 | pmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q1 | pmos | 0.9 | 0010 | 1 | 0 | 5 | yes |
| Q2 | nmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q2 | nmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q2 | nmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q2 | nmos | 0.9 | 1000 | 0 | 0 | 5 | yes |
| Q2 | pmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q2 | pmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q2 | pmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q2 | pmos | 0.9 | 0100 | 4 | 1 | 5 | yes |
| Q3 | nmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q3 | nmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q3 | nmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q3 | nmos | 0.9 | 0000 | 0 | 0 | 5 | yes |
| Q3 | pmos | 0.1 | not corrupted | 0 | 0 | 5 | yes |
| Q3 | pmos | 0.35 | not corrupted | 0 | 0 | 5 | yes |
| Q3 | pmos | 0.6 | not corrupted | 0 | 0 | 5 | yes |
| Q3 | pmos | 0.9 | 1000 | 0 | 0 | 5 | yes |
