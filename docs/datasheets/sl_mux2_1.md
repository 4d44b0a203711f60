# sl_mux2_1

2-input multiplexer, drive 1. Set beside the kit's `sg13g2_mux2_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A0 | input |  |
| A1 | input |  |
| S | input |  |
| X | output | `(A0 & ~S) | (A1 & S)` |

![sl_mux2_1 layout](img/sl_mux2_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 5.28 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 26.61 | 18.14 | 1.47 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 134.7 | 131.7 | 141.8 | 1.02 |
| A0 -> X (comb.) | delay, output falling (ps) | 145.6 | 151.6 | 160.2 | 0.96 |
| A0 -> X (comb.) | transition, rising (ps) | 55.2 | 54.9 | - | 1.01 |
| A0 -> X (comb.) | transition, falling (ps) | 48.5 | 53.8 | - | 0.90 |
| A1 -> X (comb.) | delay, output rising (ps) | 133.3 | 131.7 | 138.0 | 1.01 |
| A1 -> X (comb.) | delay, output falling (ps) | 146.4 | 151.7 | 160.2 | 0.97 |
| A1 -> X (comb.) | transition, rising (ps) | 55.0 | 54.7 | - | 1.01 |
| A1 -> X (comb.) | transition, falling (ps) | 48.6 | 53.9 | - | 0.90 |
| S -> X (comb.) | delay, output rising (ps) | 157.9 | 171.1 | 177.6 | 0.92 |
| S -> X (comb.) | delay, output falling (ps) | 167.7 | 193.2 | 199.4 | 0.87 |
| S -> X (comb.) | transition, rising (ps) | 55.2 | 54.9 | - | 1.01 |
| S -> X (comb.) | transition, falling (ps) | 48.5 | 50.2 | - | 0.97 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 199.1 | 190.4 | 205.1 | 1.05 |
| A0 -> X (comb.) | delay, output falling (ps) | 216.8 | 223.0 | 232.2 | 0.97 |
| A0 -> X (comb.) | transition, rising (ps) | 85.8 | 85.6 | - | 1.00 |
| A0 -> X (comb.) | transition, falling (ps) | 78.4 | 86.9 | - | 0.90 |
| A1 -> X (comb.) | delay, output rising (ps) | 196.3 | 190.5 | 205.3 | 1.03 |
| A1 -> X (comb.) | delay, output falling (ps) | 218.5 | 223.3 | 232.3 | 0.98 |
| A1 -> X (comb.) | transition, rising (ps) | 85.5 | 85.4 | - | 1.00 |
| A1 -> X (comb.) | transition, falling (ps) | 78.5 | 87.3 | - | 0.90 |
| S -> X (comb.) | delay, output rising (ps) | 232.8 | 254.3 | 264.2 | 0.92 |
| S -> X (comb.) | delay, output falling (ps) | 250.5 | 289.3 | 299.0 | 0.87 |
| S -> X (comb.) | transition, rising (ps) | 85.8 | 85.6 | - | 1.00 |
| S -> X (comb.) | transition, falling (ps) | 78.5 | 81.3 | - | 0.97 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 9.36 | 7.68 | 1.22 |
| internal energy A0 -> X falling (fJ) | 7.64 | 7.66 | 1.00 |
| internal energy A1 -> X rising (fJ) | 7.73 | 8.03 | 0.96 |
| internal energy A1 -> X falling (fJ) | 9.22 | 7.40 | 1.25 |
| internal energy S -> X rising (fJ) | 12.04 | 12.22 | 0.99 |
| internal energy S -> X falling (fJ) | 13.41 | 13.21 | 1.02 |
| leakage, mean over input states (nW) | 0.191 | 0.187 | 1.03 |
| input capacitance A0 (fF) | 3.34 | 3.05 | 1.09 |
| input capacitance A1 (fF) | 3.39 | 3.68 | 0.92 |
| input capacitance S (fF) | 7.75 | 4.69 | 1.65 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 7.59 | 6.34 | 1.20 |
| internal energy A0 -> X falling (fJ) | 6.23 | 6.23 | 1.00 |
| internal energy A1 -> X rising (fJ) | 6.34 | 6.62 | 0.96 |
| internal energy A1 -> X falling (fJ) | 7.45 | 6.02 | 1.24 |
| internal energy S -> X rising (fJ) | 9.63 | 9.89 | 0.97 |
| internal energy S -> X falling (fJ) | 10.88 | 10.68 | 1.02 |
| leakage, mean over input states (nW) | 1.199 | 1.038 | 1.16 |
| input capacitance A0 (fF) | 3.14 | 2.76 | 1.14 |
| input capacitance A1 (fF) | 3.20 | 3.39 | 0.94 |
| input capacitance S (fF) | 7.42 | 4.31 | 1.72 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_432_96 | A0=0 A1=0 S=0 | nmos | 22.19 | 5/100 |
| a_648_96 | A0=0 A1=0 S=1 | nmos | 22.31 | 5/100 |
| a_534_96 | A0=0 A1=0 S=0 | nmos | 22.42 | 5/100 |
| a_648_688 | A0=0 A1=1 S=1 | pmos | 28.77 | 5/100 |
| X | A0=0 A1=1 S=1 | nmos | 29.22 | 5/100 |
| a_432_688 | A0=1 A1=0 S=0 | pmos | 29.22 | 5/100 |
| a_230_96 | A0=1 A1=0 S=0 | nmos | 41.06 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 22.19 | 20.53 | 1.08 |
