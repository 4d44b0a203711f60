# sl_inv_1

inverter, drive 1. Set beside the kit's `sg13g2_inv_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| Y | output | `~A` |

![sl_inv_1 layout](img/sl_inv_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 1.92 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 9.68 | 5.44 | 1.78 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 82.5 | 80.4 | 75.9 | 1.03 |
| A -> Y (comb.) | delay, output falling (ps) | 76.9 | 75.0 | 72.0 | 1.02 |
| A -> Y (comb.) | transition, rising (ps) | 58.3 | 57.0 | - | 1.02 |
| A -> Y (comb.) | transition, falling (ps) | 46.6 | 45.9 | - | 1.02 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 107.2 | 103.9 | 103.6 | 1.03 |
| A -> Y (comb.) | delay, output falling (ps) | 100.0 | 97.1 | 99.1 | 1.03 |
| A -> Y (comb.) | transition, rising (ps) | 80.4 | 77.8 | - | 1.03 |
| A -> Y (comb.) | transition, falling (ps) | 65.3 | 63.4 | - | 1.03 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 2.21 | 1.82 | 1.21 |
| internal energy A -> Y falling (fJ) | 2.31 | 1.87 | 1.24 |
| leakage, mean over input states (nW) | 0.046 | 0.046 | 1.00 |
| input capacitance A (fF) | 3.52 | 2.90 | 1.22 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 1.86 | 1.53 | 1.22 |
| internal energy A -> Y falling (fJ) | 1.96 | 1.58 | 1.24 |
| leakage, mean over input states (nW) | 0.301 | 0.301 | 1.00 |
| input capacitance A (fF) | 3.18 | 2.59 | 1.23 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Y | A=0 | nmos | 28.47 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 28.47 | 27.89 | 1.02 |
