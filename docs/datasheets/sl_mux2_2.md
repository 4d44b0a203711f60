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
| width (um) | 5.28 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 26.61 | 19.96 | 1.33 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 130.4 | 128.9 | 144.3 | 1.01 |
| A0 -> X (comb.) | delay, output falling (ps) | 146.9 | 154.3 | 169.2 | 0.95 |
| A0 -> X (comb.) | transition, rising (ps) | 37.9 | 38.1 | - | 1.00 |
| A0 -> X (comb.) | transition, falling (ps) | 39.0 | 45.3 | - | 0.86 |
| A1 -> X (comb.) | delay, output rising (ps) | 128.9 | 129.0 | 138.3 | 1.00 |
| A1 -> X (comb.) | delay, output falling (ps) | 147.7 | 154.3 | 169.0 | 0.96 |
| A1 -> X (comb.) | transition, rising (ps) | 37.7 | 37.9 | - | 0.99 |
| A1 -> X (comb.) | transition, falling (ps) | 39.1 | 45.4 | - | 0.86 |
| S -> X (comb.) | delay, output rising (ps) | 153.0 | 168.3 | 177.2 | 0.91 |
| S -> X (comb.) | delay, output falling (ps) | 168.8 | 197.9 | 209.7 | 0.85 |
| S -> X (comb.) | transition, rising (ps) | 37.9 | 38.1 | - | 0.99 |
| S -> X (comb.) | transition, falling (ps) | 39.0 | 41.8 | - | 0.93 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 192.3 | 186.3 | 206.4 | 1.03 |
| A0 -> X (comb.) | delay, output falling (ps) | 217.1 | 225.5 | 241.4 | 0.96 |
| A0 -> X (comb.) | transition, rising (ps) | 59.1 | 59.5 | - | 0.99 |
| A0 -> X (comb.) | transition, falling (ps) | 61.8 | 72.5 | - | 0.85 |
| A1 -> X (comb.) | delay, output rising (ps) | 189.4 | 186.3 | 206.5 | 1.02 |
| A1 -> X (comb.) | delay, output falling (ps) | 218.7 | 225.6 | 241.3 | 0.97 |
| A1 -> X (comb.) | transition, rising (ps) | 58.7 | 59.2 | - | 0.99 |
| A1 -> X (comb.) | transition, falling (ps) | 62.0 | 72.8 | - | 0.85 |
| S -> X (comb.) | delay, output rising (ps) | 225.2 | 250.2 | 263.8 | 0.90 |
| S -> X (comb.) | delay, output falling (ps) | 250.4 | 294.9 | 312.8 | 0.85 |
| S -> X (comb.) | transition, rising (ps) | 59.1 | 59.5 | - | 0.99 |
| S -> X (comb.) | transition, falling (ps) | 62.0 | 66.5 | - | 0.93 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 12.42 | 10.73 | 1.16 |
| internal energy A0 -> X falling (fJ) | 10.23 | 10.75 | 0.95 |
| internal energy A1 -> X rising (fJ) | 10.62 | 11.06 | 0.96 |
| internal energy A1 -> X falling (fJ) | 12.08 | 10.50 | 1.15 |
| internal energy S -> X rising (fJ) | 14.93 | 15.31 | 0.98 |
| internal energy S -> X falling (fJ) | 16.09 | 16.26 | 0.99 |
| leakage, mean over input states (nW) | 0.249 | 0.243 | 1.02 |
| input capacitance A0 (fF) | 3.70 | 2.83 | 1.30 |
| input capacitance A1 (fF) | 3.33 | 3.45 | 0.96 |
| input capacitance S (fF) | 7.74 | 4.69 | 1.65 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 9.99 | 8.72 | 1.15 |
| internal energy A0 -> X falling (fJ) | 8.25 | 8.65 | 0.95 |
| internal energy A1 -> X rising (fJ) | 8.61 | 8.99 | 0.96 |
| internal energy A1 -> X falling (fJ) | 9.69 | 8.45 | 1.15 |
| internal energy S -> X rising (fJ) | 11.89 | 12.30 | 0.97 |
| internal energy S -> X falling (fJ) | 12.95 | 13.06 | 0.99 |
| leakage, mean over input states (nW) | 1.502 | 1.340 | 1.12 |
| input capacitance A0 (fF) | 3.51 | 2.60 | 1.35 |
| input capacitance A1 (fF) | 3.14 | 3.21 | 0.98 |
| input capacitance S (fF) | 7.40 | 4.32 | 1.71 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_332_96 | A0=0 A1=0 S=0 | nmos | 23.93 | 5/100 |
| a_548_96 | A0=0 A1=0 S=1 | nmos | 23.99 | 5/100 |
| a_434_96 | A0=0 A1=0 S=0 | nmos | 24.05 | 5/100 |
| a_548_688 | A0=0 A1=1 S=1 | pmos | 30.70 | 5/100 |
| a_332_688 | A0=1 A1=0 S=0 | pmos | 31.10 | 5/100 |
| a_130_96 | A0=1 A1=0 S=0 | nmos | 42.14 | 5/100 |
| X | A0=0 A1=1 S=1 | nmos | 56.06 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 23.93 | 22.48 | 1.06 |
