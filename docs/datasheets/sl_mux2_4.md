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
| width (um) | 6.72 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 33.87 | 19.96 | 1.70 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 162.7 | 128.9 | 144.3 | 1.26 |
| A0 -> X (comb.) | delay, output falling (ps) | 193.7 | 154.3 | 169.2 | 1.26 |
| A0 -> X (comb.) | transition, rising (ps) | 40.5 | 38.1 | - | 1.06 |
| A0 -> X (comb.) | transition, falling (ps) | 47.6 | 45.3 | - | 1.05 |
| A1 -> X (comb.) | delay, output rising (ps) | 161.0 | 129.0 | 138.3 | 1.25 |
| A1 -> X (comb.) | delay, output falling (ps) | 194.6 | 154.3 | 169.0 | 1.26 |
| A1 -> X (comb.) | transition, rising (ps) | 40.2 | 37.9 | - | 1.06 |
| A1 -> X (comb.) | transition, falling (ps) | 47.7 | 45.4 | - | 1.05 |
| S -> X (comb.) | delay, output rising (ps) | 184.4 | 168.3 | 177.2 | 1.10 |
| S -> X (comb.) | delay, output falling (ps) | 215.6 | 197.9 | 209.7 | 1.09 |
| S -> X (comb.) | transition, rising (ps) | 40.5 | 38.1 | - | 1.06 |
| S -> X (comb.) | transition, falling (ps) | 47.7 | 41.8 | - | 1.14 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 246.5 | 186.3 | 206.4 | 1.32 |
| A0 -> X (comb.) | delay, output falling (ps) | 290.9 | 225.5 | 241.4 | 1.29 |
| A0 -> X (comb.) | transition, rising (ps) | 64.5 | 59.5 | - | 1.08 |
| A0 -> X (comb.) | transition, falling (ps) | 75.4 | 72.5 | - | 1.04 |
| A1 -> X (comb.) | delay, output rising (ps) | 243.6 | 186.3 | 206.5 | 1.31 |
| A1 -> X (comb.) | delay, output falling (ps) | 292.6 | 225.6 | 241.3 | 1.30 |
| A1 -> X (comb.) | transition, rising (ps) | 63.9 | 59.2 | - | 1.08 |
| A1 -> X (comb.) | transition, falling (ps) | 75.6 | 72.8 | - | 1.04 |
| S -> X (comb.) | delay, output rising (ps) | 278.0 | 250.2 | 263.8 | 1.11 |
| S -> X (comb.) | delay, output falling (ps) | 323.6 | 294.9 | 312.8 | 1.10 |
| S -> X (comb.) | transition, rising (ps) | 64.5 | 59.5 | - | 1.08 |
| S -> X (comb.) | transition, falling (ps) | 75.6 | 66.5 | - | 1.14 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 20.28 | 10.73 | 1.89 |
| internal energy A0 -> X falling (fJ) | 20.69 | 10.75 | 1.92 |
| internal energy A1 -> X rising (fJ) | 18.46 | 11.06 | 1.67 |
| internal energy A1 -> X falling (fJ) | 22.47 | 10.50 | 2.14 |
| internal energy S -> X rising (fJ) | 22.18 | 15.31 | 1.45 |
| internal energy S -> X falling (fJ) | 26.81 | 16.26 | 1.65 |
| leakage, mean over input states (nW) | 0.365 | 0.243 | 1.50 |
| input capacitance A0 (fF) | 3.76 | 2.83 | 1.33 |
| input capacitance A1 (fF) | 3.39 | 3.45 | 0.98 |
| input capacitance S (fF) | 8.16 | 4.69 | 1.74 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 16.18 | 8.72 | 1.86 |
| internal energy A0 -> X falling (fJ) | 16.49 | 8.65 | 1.91 |
| internal energy A1 -> X rising (fJ) | 14.78 | 8.99 | 1.64 |
| internal energy A1 -> X falling (fJ) | 17.87 | 8.45 | 2.11 |
| internal energy S -> X rising (fJ) | 17.59 | 12.30 | 1.43 |
| internal energy S -> X falling (fJ) | 21.39 | 13.06 | 1.64 |
| leakage, mean over input states (nW) | 2.109 | 1.340 | 1.57 |
| input capacitance A0 (fF) | 3.60 | 2.60 | 1.39 |
| input capacitance A1 (fF) | 3.24 | 3.21 | 1.01 |
| input capacitance S (fF) | 7.79 | 4.32 | 1.81 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_130_96 | A0=0 A1=0 S=0 | nmos | 30.94 | 5/100 |
| a_230_96 | A0=0 A1=0 S=0 | nmos | 30.94 | 5/100 |
| a_434_96 | A0=0 A1=0 S=1 | nmos | 31.02 | 5/100 |
| a_434_688 | A0=0 A1=1 S=1 | pmos | 38.48 | 5/100 |
| a_230_688 | A0=1 A1=0 S=0 | pmos | 38.78 | 5/100 |
| a_44_280 | A0=1 A1=0 S=0 | nmos | 46.99 | 5/100 |
| X | A0=0 A1=1 S=1 | nmos | 113.58 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 30.94 | 22.48 | 1.38 |
