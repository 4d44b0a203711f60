# sl_nor4_1

4-input NOR. Set beside the kit's `sg13g2_nor4_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| B | input |  |
| C | input |  |
| D | input |  |
| Y | output | `~(A | B | C | D)` |

![sl_nor4_1 layout](img/sl_nor4_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 3.36 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 16.93 | 10.89 | 1.56 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 236.2 | 232.9 | 249.4 | 1.01 |
| A -> Y (comb.) | delay, output falling (ps) | 87.0 | 86.3 | 92.6 | 1.01 |
| A -> Y (comb.) | transition, rising (ps) | 242.3 | 237.9 | - | 1.02 |
| A -> Y (comb.) | transition, falling (ps) | 56.0 | 55.3 | - | 1.01 |
| B -> Y (comb.) | delay, output rising (ps) | 234.7 | 232.3 | 244.6 | 1.01 |
| B -> Y (comb.) | delay, output falling (ps) | 86.1 | 85.9 | 91.3 | 1.00 |
| B -> Y (comb.) | transition, rising (ps) | 242.3 | 237.9 | - | 1.02 |
| B -> Y (comb.) | transition, falling (ps) | 54.3 | 53.7 | - | 1.01 |
| C -> Y (comb.) | delay, output rising (ps) | 227.9 | 225.0 | 230.5 | 1.01 |
| C -> Y (comb.) | delay, output falling (ps) | 84.5 | 84.2 | 87.9 | 1.00 |
| C -> Y (comb.) | transition, rising (ps) | 242.3 | 237.9 | - | 1.02 |
| C -> Y (comb.) | transition, falling (ps) | 52.5 | 51.9 | - | 1.01 |
| D -> Y (comb.) | delay, output rising (ps) | 215.5 | 212.5 | 205.4 | 1.01 |
| D -> Y (comb.) | delay, output falling (ps) | 82.7 | 82.3 | 81.2 | 1.00 |
| D -> Y (comb.) | transition, rising (ps) | 242.3 | 237.9 | - | 1.02 |
| D -> Y (comb.) | transition, falling (ps) | 50.2 | 49.7 | - | 1.01 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 362.6 | 357.6 | 375.8 | 1.01 |
| A -> Y (comb.) | delay, output falling (ps) | 115.7 | 114.6 | 125.8 | 1.01 |
| A -> Y (comb.) | transition, rising (ps) | 376.5 | 369.9 | - | 1.02 |
| A -> Y (comb.) | transition, falling (ps) | 84.5 | 83.2 | - | 1.02 |
| B -> Y (comb.) | delay, output rising (ps) | 359.0 | 355.5 | 367.8 | 1.01 |
| B -> Y (comb.) | delay, output falling (ps) | 114.4 | 113.9 | 124.3 | 1.00 |
| B -> Y (comb.) | transition, rising (ps) | 376.5 | 369.9 | - | 1.02 |
| B -> Y (comb.) | transition, falling (ps) | 81.4 | 80.4 | - | 1.01 |
| C -> Y (comb.) | delay, output rising (ps) | 346.8 | 342.5 | 346.3 | 1.01 |
| C -> Y (comb.) | delay, output falling (ps) | 111.7 | 111.1 | 120.0 | 1.01 |
| C -> Y (comb.) | transition, rising (ps) | 376.5 | 369.9 | - | 1.02 |
| C -> Y (comb.) | transition, falling (ps) | 77.9 | 76.9 | - | 1.01 |
| D -> Y (comb.) | delay, output rising (ps) | 326.5 | 321.9 | 306.3 | 1.01 |
| D -> Y (comb.) | delay, output falling (ps) | 108.8 | 108.1 | 111.4 | 1.01 |
| D -> Y (comb.) | transition, rising (ps) | 376.5 | 369.9 | - | 1.02 |
| D -> Y (comb.) | transition, falling (ps) | 73.8 | 72.7 | - | 1.01 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 5.95 | 5.63 | 1.06 |
| internal energy A -> Y falling (fJ) | 5.54 | 5.47 | 1.01 |
| internal energy B -> Y rising (fJ) | 5.36 | 5.11 | 1.05 |
| internal energy B -> Y falling (fJ) | 4.96 | 4.87 | 1.02 |
| internal energy C -> Y rising (fJ) | 4.75 | 4.58 | 1.04 |
| internal energy C -> Y falling (fJ) | 4.32 | 4.12 | 1.05 |
| internal energy D -> Y rising (fJ) | 4.20 | 3.91 | 1.07 |
| internal energy D -> Y falling (fJ) | 3.54 | 3.45 | 1.03 |
| leakage, mean over input states (nW) | 0.043 | 0.043 | 1.00 |
| input capacitance A (fF) | 3.00 | 2.79 | 1.07 |
| input capacitance B (fF) | 3.35 | 3.01 | 1.11 |
| input capacitance C (fF) | 3.67 | 3.10 | 1.18 |
| input capacitance D (fF) | 3.60 | 3.36 | 1.07 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 4.79 | 4.53 | 1.06 |
| internal energy A -> Y falling (fJ) | 4.56 | 4.52 | 1.01 |
| internal energy B -> Y rising (fJ) | 4.36 | 4.17 | 1.05 |
| internal energy B -> Y falling (fJ) | 4.10 | 4.03 | 1.02 |
| internal energy C -> Y rising (fJ) | 3.92 | 3.78 | 1.04 |
| internal energy C -> Y falling (fJ) | 3.56 | 3.41 | 1.04 |
| internal energy D -> Y rising (fJ) | 3.53 | 3.30 | 1.07 |
| internal energy D -> Y falling (fJ) | 2.91 | 2.85 | 1.02 |
| leakage, mean over input states (nW) | 0.435 | 0.435 | 1.00 |
| input capacitance A (fF) | 2.81 | 2.61 | 1.08 |
| input capacitance B (fF) | 3.16 | 2.82 | 1.12 |
| input capacitance C (fF) | 3.48 | 2.91 | 1.20 |
| input capacitance D (fF) | 3.36 | 3.11 | 1.08 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Y | A=0 B=0 C=0 D=0 | nmos | 13.52 | 5/100 |
| a_428_688 | A=0 B=0 C=1 D=0 | pmos | 40.01 | 5/100 |
| a_326_688 | A=0 B=1 C=0 D=0 | pmos | 44.15 | 5/100 |
| a_224_688 | A=1 B=0 C=0 D=0 | pmos | 63.83 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 13.52 | 13.31 | 1.02 |
