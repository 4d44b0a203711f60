# sl_inv_2

inverter, drive 2. Set beside the kit's `sg13g2_inv_2`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| Y | output | `~A` |

![sl_inv_2 layout](img/sl_inv_2.png)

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
| A -> Y (comb.) | delay, output rising (ps) | 62.2 | 61.3 | 52.5 | 1.02 |
| A -> Y (comb.) | delay, output falling (ps) | 59.0 | 58.2 | 51.1 | 1.01 |
| A -> Y (comb.) | transition, rising (ps) | 42.9 | 42.5 | - | 1.01 |
| A -> Y (comb.) | transition, falling (ps) | 36.0 | 35.8 | - | 1.01 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 81.1 | 79.8 | 72.5 | 1.02 |
| A -> Y (comb.) | delay, output falling (ps) | 77.2 | 76.0 | 70.5 | 1.02 |
| A -> Y (comb.) | transition, rising (ps) | 50.8 | 50.3 | - | 1.01 |
| A -> Y (comb.) | transition, falling (ps) | 42.9 | 42.6 | - | 1.01 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 3.22 | 3.07 | 1.05 |
| internal energy A -> Y falling (fJ) | 3.37 | 3.02 | 1.12 |
| leakage, mean over input states (nW) | 0.092 | 0.092 | 1.00 |
| input capacitance A (fF) | 6.82 | 6.04 | 1.13 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 2.62 | 2.48 | 1.06 |
| internal energy A -> Y falling (fJ) | 2.80 | 2.48 | 1.13 |
| leakage, mean over input states (nW) | 0.602 | 0.602 | 1.00 |
| input capacitance A (fF) | 6.02 | 5.31 | 1.14 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Y | A=0 | nmos | 52.40 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 52.40 | 52.13 | 1.01 |
