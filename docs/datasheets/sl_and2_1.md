# sl_and2_1

2-input AND (NAND2 + inverter). Set beside the kit's `sg13g2_and2_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| B | input |  |
| X | output | `A & B` |

![sl_and2_1 layout](img/sl_and2_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 2.88 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 14.52 | 9.07 | 1.60 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> X (comb.) | delay, output rising (ps) | 119.9 | 118.0 | 127.5 | 1.02 |
| A -> X (comb.) | delay, output falling (ps) | 102.8 | 106.1 | 113.9 | 0.97 |
| A -> X (comb.) | transition, rising (ps) | 54.1 | 52.7 | - | 1.03 |
| A -> X (comb.) | transition, falling (ps) | 41.2 | 40.9 | - | 1.01 |
| B -> X (comb.) | delay, output rising (ps) | 122.2 | 120.7 | 130.7 | 1.01 |
| B -> X (comb.) | delay, output falling (ps) | 107.9 | 111.6 | 121.6 | 0.97 |
| B -> X (comb.) | transition, rising (ps) | 54.0 | 52.6 | - | 1.03 |
| B -> X (comb.) | transition, falling (ps) | 41.4 | 41.2 | - | 1.00 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> X (comb.) | delay, output rising (ps) | 171.5 | 168.6 | 184.3 | 1.02 |
| A -> X (comb.) | delay, output falling (ps) | 145.5 | 149.2 | 161.7 | 0.98 |
| A -> X (comb.) | transition, rising (ps) | 83.8 | 81.6 | - | 1.03 |
| A -> X (comb.) | transition, falling (ps) | 66.8 | 66.1 | - | 1.01 |
| B -> X (comb.) | delay, output rising (ps) | 178.5 | 175.9 | 191.6 | 1.01 |
| B -> X (comb.) | delay, output falling (ps) | 151.9 | 156.3 | 171.2 | 0.97 |
| B -> X (comb.) | transition, rising (ps) | 83.8 | 81.6 | - | 1.03 |
| B -> X (comb.) | transition, falling (ps) | 67.4 | 66.8 | - | 1.01 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> X rising (fJ) | 6.45 | 5.57 | 1.16 |
| internal energy A -> X falling (fJ) | 6.68 | 5.58 | 1.20 |
| internal energy B -> X rising (fJ) | 7.29 | 6.07 | 1.20 |
| internal energy B -> X falling (fJ) | 7.30 | 6.36 | 1.15 |
| leakage, mean over input states (nW) | 0.124 | 0.112 | 1.11 |
| input capacitance A (fF) | 3.61 | 2.76 | 1.31 |
| input capacitance B (fF) | 3.72 | 2.56 | 1.45 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> X rising (fJ) | 5.25 | 4.53 | 1.16 |
| internal energy A -> X falling (fJ) | 5.42 | 4.54 | 1.20 |
| internal energy B -> X rising (fJ) | 5.94 | 4.93 | 1.20 |
| internal energy B -> X falling (fJ) | 5.94 | 5.18 | 1.15 |
| leakage, mean over input states (nW) | 0.698 | 0.626 | 1.11 |
| input capacitance A (fF) | 3.27 | 2.48 | 1.32 |
| input capacitance B (fF) | 3.45 | 2.34 | 1.47 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_80_96 | A=1 B=1 | pmos | 27.03 | 5/100 |
| X | A=1 B=1 | nmos | 29.22 | 5/100 |
| a_174_96 | A=1 B=0 | nmos | 35.69 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 27.03 | 22.84 | 1.18 |
