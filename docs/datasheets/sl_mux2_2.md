# sl_mux2_2

2-input multiplexer, drive 2. Set beside the kit's `sg13g2_mux2_2`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A0 | input |  |
| A1 | input |  |
| S | input |  |
| X | output | `(A0 & ~S) | (A1 & S)` |

![sl_mux2_2 layout](img/sl_mux2_2.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 5.76 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 29.03 | 19.96 | 1.45 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 145.9 | 128.9 | 144.3 | 1.13 |
| A0 -> X (comb.) | delay, output falling (ps) | 167.4 | 154.3 | 169.2 | 1.09 |
| A0 -> X (comb.) | transition, rising (ps) | 40.8 | 38.1 | - | 1.07 |
| A0 -> X (comb.) | transition, falling (ps) | 42.9 | 45.3 | - | 0.95 |
| A1 -> X (comb.) | delay, output rising (ps) | 144.4 | 129.0 | 138.3 | 1.12 |
| A1 -> X (comb.) | delay, output falling (ps) | 168.3 | 154.3 | 169.0 | 1.09 |
| A1 -> X (comb.) | transition, rising (ps) | 40.5 | 37.9 | - | 1.07 |
| A1 -> X (comb.) | transition, falling (ps) | 43.0 | 45.4 | - | 0.95 |
| S -> X (comb.) | delay, output rising (ps) | 168.8 | 168.3 | 177.2 | 1.00 |
| S -> X (comb.) | delay, output falling (ps) | 190.0 | 197.9 | 209.7 | 0.96 |
| S -> X (comb.) | transition, rising (ps) | 40.8 | 38.1 | - | 1.07 |
| S -> X (comb.) | transition, falling (ps) | 43.0 | 41.8 | - | 1.03 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 219.2 | 186.3 | 206.4 | 1.18 |
| A0 -> X (comb.) | delay, output falling (ps) | 251.3 | 225.5 | 241.4 | 1.11 |
| A0 -> X (comb.) | transition, rising (ps) | 64.0 | 59.5 | - | 1.08 |
| A0 -> X (comb.) | transition, falling (ps) | 68.4 | 72.5 | - | 0.94 |
| A1 -> X (comb.) | delay, output rising (ps) | 216.3 | 186.3 | 206.5 | 1.16 |
| A1 -> X (comb.) | delay, output falling (ps) | 253.0 | 225.6 | 241.3 | 1.12 |
| A1 -> X (comb.) | transition, rising (ps) | 63.6 | 59.2 | - | 1.07 |
| A1 -> X (comb.) | transition, falling (ps) | 68.6 | 72.8 | - | 0.94 |
| S -> X (comb.) | delay, output rising (ps) | 252.3 | 250.2 | 263.8 | 1.01 |
| S -> X (comb.) | delay, output falling (ps) | 285.2 | 294.9 | 312.8 | 0.97 |
| S -> X (comb.) | transition, rising (ps) | 64.0 | 59.5 | - | 1.08 |
| S -> X (comb.) | transition, falling (ps) | 68.6 | 66.5 | - | 1.03 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 12.89 | 10.73 | 1.20 |
| internal energy A0 -> X falling (fJ) | 13.29 | 10.75 | 1.24 |
| internal energy A1 -> X rising (fJ) | 11.07 | 11.06 | 1.00 |
| internal energy A1 -> X falling (fJ) | 15.07 | 10.50 | 1.44 |
| internal energy S -> X rising (fJ) | 14.96 | 15.31 | 0.98 |
| internal energy S -> X falling (fJ) | 19.49 | 16.26 | 1.20 |
| leakage, mean over input states (nW) | 0.249 | 0.243 | 1.02 |
| input capacitance A0 (fF) | 3.79 | 2.83 | 1.34 |
| input capacitance A1 (fF) | 3.42 | 3.45 | 0.99 |
| input capacitance S (fF) | 8.19 | 4.69 | 1.75 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 10.40 | 8.72 | 1.19 |
| internal energy A0 -> X falling (fJ) | 10.75 | 8.65 | 1.24 |
| internal energy A1 -> X rising (fJ) | 9.00 | 8.99 | 1.00 |
| internal energy A1 -> X falling (fJ) | 12.13 | 8.45 | 1.43 |
| internal energy S -> X rising (fJ) | 11.95 | 12.30 | 0.97 |
| internal energy S -> X falling (fJ) | 15.72 | 13.06 | 1.20 |
| leakage, mean over input states (nW) | 1.503 | 1.340 | 1.12 |
| input capacitance A0 (fF) | 3.61 | 2.60 | 1.39 |
| input capacitance A1 (fF) | 3.25 | 3.21 | 1.01 |
| input capacitance S (fF) | 7.82 | 4.32 | 1.81 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_230_96 | A0=0 A1=0 S=0 | nmos | 26.20 | 5/100 |
| a_130_96 | A0=0 A1=0 S=0 | nmos | 26.27 | 5/100 |
| a_434_96 | A0=0 A1=0 S=1 | nmos | 26.27 | 5/100 |
| a_434_688 | A0=0 A1=1 S=1 | pmos | 33.27 | 5/100 |
| a_230_688 | A0=1 A1=0 S=0 | pmos | 33.62 | 5/100 |
| a_44_280 | A0=1 A1=0 S=0 | nmos | 43.92 | 5/100 |
| X | A0=0 A1=1 S=1 | nmos | 55.77 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 26.20 | 22.48 | 1.17 |
