# sl_nor3_1

3-input NOR. Set beside the kit's `sg13g2_nor3_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| B | input |  |
| C | input |  |
| Y | output | `~(A | B | C)` |

![sl_nor3_1 layout](img/sl_nor3_1.png)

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
| A -> Y (comb.) | delay, output rising (ps) | 175.7 | 173.9 | 183.7 | 1.01 |
| A -> Y (comb.) | delay, output falling (ps) | 84.7 | 82.5 | 86.9 | 1.03 |
| A -> Y (comb.) | transition, rising (ps) | 173.6 | 169.7 | - | 1.02 |
| A -> Y (comb.) | transition, falling (ps) | 53.4 | 51.0 | - | 1.05 |
| B -> Y (comb.) | delay, output rising (ps) | 175.0 | 173.8 | 178.7 | 1.01 |
| B -> Y (comb.) | delay, output falling (ps) | 83.2 | 81.4 | 83.8 | 1.02 |
| B -> Y (comb.) | transition, rising (ps) | 173.6 | 169.7 | - | 1.02 |
| B -> Y (comb.) | transition, falling (ps) | 51.5 | 49.4 | - | 1.04 |
| C -> Y (comb.) | delay, output rising (ps) | 169.9 | 163.6 | 163.4 | 1.04 |
| C -> Y (comb.) | delay, output falling (ps) | 81.8 | 78.6 | 77.3 | 1.04 |
| C -> Y (comb.) | transition, rising (ps) | 173.6 | 169.7 | - | 1.02 |
| C -> Y (comb.) | transition, falling (ps) | 49.0 | 47.7 | - | 1.03 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 266.4 | 263.7 | 274.4 | 1.01 |
| A -> Y (comb.) | delay, output falling (ps) | 112.0 | 108.3 | 118.2 | 1.03 |
| A -> Y (comb.) | transition, rising (ps) | 270.4 | 264.3 | - | 1.02 |
| A -> Y (comb.) | transition, falling (ps) | 79.3 | 74.8 | - | 1.06 |
| B -> Y (comb.) | delay, output rising (ps) | 262.4 | 260.7 | 265.4 | 1.01 |
| B -> Y (comb.) | delay, output falling (ps) | 109.6 | 106.7 | 114.4 | 1.03 |
| B -> Y (comb.) | transition, rising (ps) | 270.4 | 264.3 | - | 1.02 |
| B -> Y (comb.) | transition, falling (ps) | 75.8 | 71.6 | - | 1.06 |
| C -> Y (comb.) | delay, output rising (ps) | 252.7 | 242.1 | 239.9 | 1.04 |
| C -> Y (comb.) | delay, output falling (ps) | 107.4 | 102.2 | 106.1 | 1.05 |
| C -> Y (comb.) | transition, rising (ps) | 270.4 | 264.3 | - | 1.02 |
| C -> Y (comb.) | transition, falling (ps) | 71.5 | 68.0 | - | 1.05 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 4.90 | 4.69 | 1.04 |
| internal energy A -> Y falling (fJ) | 4.59 | 4.42 | 1.04 |
| internal energy B -> Y rising (fJ) | 4.25 | 4.14 | 1.03 |
| internal energy B -> Y falling (fJ) | 4.02 | 3.76 | 1.07 |
| internal energy C -> Y rising (fJ) | 3.63 | 3.53 | 1.03 |
| internal energy C -> Y falling (fJ) | 3.41 | 2.83 | 1.20 |
| leakage, mean over input states (nW) | 0.048 | 0.048 | 0.99 |
| input capacitance A (fF) | 3.24 | 2.79 | 1.16 |
| input capacitance B (fF) | 3.70 | 3.01 | 1.23 |
| input capacitance C (fF) | 3.92 | 2.75 | 1.43 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 3.99 | 3.84 | 1.04 |
| internal energy A -> Y falling (fJ) | 3.81 | 3.68 | 1.04 |
| internal energy B -> Y rising (fJ) | 3.51 | 3.44 | 1.02 |
| internal energy B -> Y falling (fJ) | 3.34 | 3.13 | 1.07 |
| internal energy C -> Y rising (fJ) | 3.09 | 2.98 | 1.04 |
| internal energy C -> Y falling (fJ) | 2.84 | 2.34 | 1.21 |
| leakage, mean over input states (nW) | 0.431 | 0.433 | 0.99 |
| input capacitance A (fF) | 3.05 | 2.58 | 1.18 |
| input capacitance B (fF) | 3.50 | 2.79 | 1.26 |
| input capacitance C (fF) | 3.65 | 2.52 | 1.45 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Y | A=0 B=0 C=0 | nmos | 15.04 | 5/100 |
| a_270_688 | A=0 B=1 C=0 | pmos | 39.18 | 5/100 |
| a_168_688 | A=1 B=0 C=0 | pmos | 43.25 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 15.04 | 14.73 | 1.02 |
