# sl_mux2_4

2-input multiplexer, drive 4. Set beside the kit's `sg13g2_mux2_2`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A0 | input |  |
| A1 | input |  |
| S | input |  |
| X | output | `(A0 & ~S) | (A1 & S)` |

![sl_mux2_4 layout](img/sl_mux2_4.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 6.24 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 31.45 | 19.96 | 1.58 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 149.0 | 128.9 | 144.3 | 1.16 |
| A0 -> X (comb.) | delay, output falling (ps) | 175.4 | 154.3 | 169.2 | 1.14 |
| A0 -> X (comb.) | transition, rising (ps) | 37.8 | 38.1 | - | 0.99 |
| A0 -> X (comb.) | transition, falling (ps) | 44.4 | 45.3 | - | 0.98 |
| A1 -> X (comb.) | delay, output rising (ps) | 147.4 | 129.0 | 138.3 | 1.14 |
| A1 -> X (comb.) | delay, output falling (ps) | 176.3 | 154.3 | 169.0 | 1.14 |
| A1 -> X (comb.) | transition, rising (ps) | 37.6 | 37.9 | - | 0.99 |
| A1 -> X (comb.) | transition, falling (ps) | 44.6 | 45.4 | - | 0.98 |
| S -> X (comb.) | delay, output rising (ps) | 170.2 | 168.3 | 177.2 | 1.01 |
| S -> X (comb.) | delay, output falling (ps) | 196.7 | 197.9 | 209.7 | 0.99 |
| S -> X (comb.) | transition, rising (ps) | 37.8 | 38.1 | - | 0.99 |
| S -> X (comb.) | transition, falling (ps) | 44.5 | 41.8 | - | 1.07 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 222.7 | 186.3 | 206.4 | 1.20 |
| A0 -> X (comb.) | delay, output falling (ps) | 260.5 | 225.5 | 241.4 | 1.16 |
| A0 -> X (comb.) | transition, rising (ps) | 59.8 | 59.5 | - | 1.00 |
| A0 -> X (comb.) | transition, falling (ps) | 69.9 | 72.5 | - | 0.96 |
| A1 -> X (comb.) | delay, output rising (ps) | 219.8 | 186.3 | 206.5 | 1.18 |
| A1 -> X (comb.) | delay, output falling (ps) | 262.2 | 225.6 | 241.3 | 1.16 |
| A1 -> X (comb.) | transition, rising (ps) | 59.3 | 59.2 | - | 1.00 |
| A1 -> X (comb.) | transition, falling (ps) | 70.1 | 72.8 | - | 0.96 |
| S -> X (comb.) | delay, output rising (ps) | 253.6 | 250.2 | 263.8 | 1.01 |
| S -> X (comb.) | delay, output falling (ps) | 292.5 | 294.9 | 312.8 | 0.99 |
| S -> X (comb.) | transition, rising (ps) | 59.8 | 59.5 | - | 1.00 |
| S -> X (comb.) | transition, falling (ps) | 70.1 | 66.5 | - | 1.05 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 19.74 | 10.73 | 1.84 |
| internal energy A0 -> X falling (fJ) | 17.49 | 10.75 | 1.63 |
| internal energy A1 -> X rising (fJ) | 17.95 | 11.06 | 1.62 |
| internal energy A1 -> X falling (fJ) | 19.35 | 10.50 | 1.84 |
| internal energy S -> X rising (fJ) | 22.04 | 15.31 | 1.44 |
| internal energy S -> X falling (fJ) | 23.25 | 16.26 | 1.43 |
| leakage, mean over input states (nW) | 0.365 | 0.243 | 1.50 |
| input capacitance A0 (fF) | 3.66 | 2.83 | 1.29 |
| input capacitance A1 (fF) | 3.28 | 3.45 | 0.95 |
| input capacitance S (fF) | 7.70 | 4.69 | 1.64 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 15.72 | 8.72 | 1.80 |
| internal energy A0 -> X falling (fJ) | 13.90 | 8.65 | 1.61 |
| internal energy A1 -> X rising (fJ) | 14.35 | 8.99 | 1.60 |
| internal energy A1 -> X falling (fJ) | 15.35 | 8.45 | 1.82 |
| internal energy S -> X rising (fJ) | 17.46 | 12.30 | 1.42 |
| internal energy S -> X falling (fJ) | 18.52 | 13.06 | 1.42 |
| leakage, mean over input states (nW) | 2.109 | 1.340 | 1.57 |
| input capacitance A0 (fF) | 3.49 | 2.60 | 1.34 |
| input capacitance A1 (fF) | 3.12 | 3.21 | 0.97 |
| input capacitance S (fF) | 7.35 | 4.32 | 1.70 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_332_96 | A0=0 A1=0 S=0 | nmos | 28.85 | 5/100 |
| a_434_96 | A0=0 A1=0 S=0 | nmos | 28.92 | 5/100 |
| a_548_96 | A0=0 A1=0 S=1 | nmos | 28.92 | 5/100 |
| a_548_688 | A0=0 A1=1 S=1 | pmos | 36.15 | 5/100 |
| a_332_688 | A0=1 A1=0 S=0 | pmos | 36.53 | 5/100 |
| a_130_96 | A0=1 A1=0 S=0 | nmos | 45.55 | 5/100 |
| X | A0=0 A1=1 S=1 | nmos | 114.77 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 28.85 | 22.48 | 1.28 |
