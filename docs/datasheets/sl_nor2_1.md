# sl_nor2_1

2-input NOR. Set beside the kit's `sg13g2_nor2_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| B | input |  |
| Y | output | `~(A | B)` |

![sl_nor2_1 layout](img/sl_nor2_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 2.40 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 12.10 | 7.26 | 1.67 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 126.3 | 118.8 | 122.0 | 1.06 |
| A -> Y (comb.) | delay, output falling (ps) | 82.8 | 79.6 | 81.3 | 1.04 |
| A -> Y (comb.) | transition, rising (ps) | 112.1 | 104.8 | - | 1.07 |
| A -> Y (comb.) | transition, falling (ps) | 50.6 | 48.5 | - | 1.04 |
| B -> Y (comb.) | delay, output rising (ps) | 125.1 | 118.3 | 117.4 | 1.06 |
| B -> Y (comb.) | delay, output falling (ps) | 80.4 | 77.3 | 74.9 | 1.04 |
| B -> Y (comb.) | transition, rising (ps) | 112.3 | 105.2 | - | 1.07 |
| B -> Y (comb.) | transition, falling (ps) | 48.5 | 46.7 | - | 1.04 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 184.4 | 172.3 | 177.3 | 1.07 |
| A -> Y (comb.) | delay, output falling (ps) | 108.9 | 103.8 | 111.1 | 1.05 |
| A -> Y (comb.) | transition, rising (ps) | 173.1 | 161.3 | - | 1.07 |
| A -> Y (comb.) | transition, falling (ps) | 73.8 | 69.3 | - | 1.06 |
| B -> Y (comb.) | delay, output rising (ps) | 178.4 | 167.5 | 167.8 | 1.07 |
| B -> Y (comb.) | delay, output falling (ps) | 105.1 | 100.5 | 103.1 | 1.05 |
| B -> Y (comb.) | transition, rising (ps) | 173.1 | 161.3 | - | 1.07 |
| B -> Y (comb.) | transition, falling (ps) | 69.8 | 65.9 | - | 1.06 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 4.03 | 3.09 | 1.30 |
| internal energy A -> Y falling (fJ) | 3.71 | 3.02 | 1.23 |
| internal energy B -> Y rising (fJ) | 3.37 | 2.45 | 1.37 |
| internal energy B -> Y falling (fJ) | 2.95 | 2.39 | 1.24 |
| leakage, mean over input states (nW) | 0.052 | 0.052 | 1.00 |
| input capacitance A (fF) | 3.46 | 2.91 | 1.19 |
| input capacitance B (fF) | 3.45 | 2.83 | 1.22 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 3.31 | 2.54 | 1.31 |
| internal energy A -> Y falling (fJ) | 3.11 | 2.51 | 1.24 |
| internal energy B -> Y rising (fJ) | 2.81 | 2.05 | 1.37 |
| internal energy B -> Y falling (fJ) | 2.48 | 2.01 | 1.24 |
| leakage, mean over input states (nW) | 0.401 | 0.401 | 1.00 |
| input capacitance A (fF) | 3.21 | 2.69 | 1.19 |
| input capacitance B (fF) | 3.16 | 2.57 | 1.23 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Y | A=0 B=0 | nmos | 18.51 | 5/100 |
| a_202_688 | A=1 B=0 | pmos | 38.78 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 18.51 | 17.52 | 1.06 |
