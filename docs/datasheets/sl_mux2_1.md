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
| width (um) | 5.76 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 29.03 | 18.14 | 1.60 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 149.0 | 131.7 | 141.8 | 1.13 |
| A0 -> X (comb.) | delay, output falling (ps) | 164.6 | 151.6 | 160.2 | 1.09 |
| A0 -> X (comb.) | transition, rising (ps) | 57.3 | 54.9 | - | 1.04 |
| A0 -> X (comb.) | transition, falling (ps) | 52.2 | 53.8 | - | 0.97 |
| A1 -> X (comb.) | delay, output rising (ps) | 147.5 | 131.7 | 138.0 | 1.12 |
| A1 -> X (comb.) | delay, output falling (ps) | 165.5 | 151.7 | 160.2 | 1.09 |
| A1 -> X (comb.) | transition, rising (ps) | 57.1 | 54.7 | - | 1.04 |
| A1 -> X (comb.) | transition, falling (ps) | 52.3 | 53.9 | - | 0.97 |
| S -> X (comb.) | delay, output rising (ps) | 174.0 | 171.1 | 177.6 | 1.02 |
| S -> X (comb.) | delay, output falling (ps) | 188.7 | 193.2 | 199.4 | 0.98 |
| S -> X (comb.) | transition, rising (ps) | 57.3 | 54.9 | - | 1.04 |
| S -> X (comb.) | transition, falling (ps) | 52.2 | 50.2 | - | 1.04 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 223.6 | 190.4 | 205.1 | 1.17 |
| A0 -> X (comb.) | delay, output falling (ps) | 248.5 | 223.0 | 232.2 | 1.11 |
| A0 -> X (comb.) | transition, rising (ps) | 89.2 | 85.6 | - | 1.04 |
| A0 -> X (comb.) | transition, falling (ps) | 84.3 | 86.9 | - | 0.97 |
| A1 -> X (comb.) | delay, output rising (ps) | 220.7 | 190.5 | 205.3 | 1.16 |
| A1 -> X (comb.) | delay, output falling (ps) | 250.2 | 223.3 | 232.3 | 1.12 |
| A1 -> X (comb.) | transition, rising (ps) | 88.9 | 85.4 | - | 1.04 |
| A1 -> X (comb.) | transition, falling (ps) | 84.5 | 87.3 | - | 0.97 |
| S -> X (comb.) | delay, output rising (ps) | 259.6 | 254.3 | 264.2 | 1.02 |
| S -> X (comb.) | delay, output falling (ps) | 284.6 | 289.3 | 299.0 | 0.98 |
| S -> X (comb.) | transition, rising (ps) | 89.3 | 85.6 | - | 1.04 |
| S -> X (comb.) | transition, falling (ps) | 84.5 | 81.3 | - | 1.04 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 9.86 | 7.68 | 1.28 |
| internal energy A0 -> X falling (fJ) | 10.09 | 7.66 | 1.32 |
| internal energy A1 -> X rising (fJ) | 8.22 | 8.03 | 1.02 |
| internal energy A1 -> X falling (fJ) | 11.70 | 7.40 | 1.58 |
| internal energy S -> X rising (fJ) | 12.83 | 12.22 | 1.05 |
| internal energy S -> X falling (fJ) | 15.80 | 13.21 | 1.20 |
| leakage, mean over input states (nW) | 0.191 | 0.187 | 1.03 |
| input capacitance A0 (fF) | 3.46 | 3.05 | 1.13 |
| input capacitance A1 (fF) | 3.83 | 3.68 | 1.04 |
| input capacitance S (fF) | 8.09 | 4.69 | 1.72 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 8.04 | 6.34 | 1.27 |
| internal energy A0 -> X falling (fJ) | 8.25 | 6.23 | 1.32 |
| internal energy A1 -> X rising (fJ) | 6.79 | 6.62 | 1.02 |
| internal energy A1 -> X falling (fJ) | 9.49 | 6.02 | 1.58 |
| internal energy S -> X rising (fJ) | 10.31 | 9.89 | 1.04 |
| internal energy S -> X falling (fJ) | 12.83 | 10.68 | 1.20 |
| leakage, mean over input states (nW) | 1.199 | 1.038 | 1.16 |
| input capacitance A0 (fF) | 3.27 | 2.76 | 1.19 |
| input capacitance A1 (fF) | 3.64 | 3.39 | 1.07 |
| input capacitance S (fF) | 7.71 | 4.31 | 1.79 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_258_96 | A0=0 A1=0 S=0 | nmos | 24.30 | 5/100 |
| a_462_96 | A0=0 A1=0 S=1 | nmos | 24.37 | 5/100 |
| a_158_96 | A0=0 A1=0 S=0 | nmos | 24.43 | 5/100 |
| X | A0=0 A1=1 S=1 | nmos | 29.30 | 5/100 |
| a_462_688 | A0=0 A1=1 S=1 | pmos | 31.10 | 5/100 |
| a_258_688 | A0=1 A1=0 S=0 | pmos | 31.51 | 5/100 |
| a_44_280 | A0=1 A1=0 S=0 | nmos | 43.02 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 24.30 | 20.53 | 1.18 |
