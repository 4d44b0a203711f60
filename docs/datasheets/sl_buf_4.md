# sl_buf_4

buffer, drive 4. Set beside the kit's `sg13g2_buf_4`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| X | output | `A` |

![sl_buf_4 layout](img/sl_buf_4.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 4.32 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 21.77 | 14.52 | 1.50 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> X (comb.) | delay, output rising (ps) | 105.7 | 103.4 | 121.3 | 1.02 |
| A -> X (comb.) | delay, output falling (ps) | 113.7 | 93.4 | 107.3 | 1.22 |
| A -> X (comb.) | transition, rising (ps) | 26.4 | 25.4 | - | 1.04 |
| A -> X (comb.) | transition, falling (ps) | 27.7 | 22.4 | - | 1.24 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> X (comb.) | delay, output rising (ps) | 145.0 | 141.1 | 168.0 | 1.03 |
| A -> X (comb.) | delay, output falling (ps) | 156.3 | 125.7 | 145.5 | 1.24 |
| A -> X (comb.) | transition, rising (ps) | 40.9 | 39.2 | - | 1.04 |
| A -> X (comb.) | transition, falling (ps) | 43.4 | 34.0 | - | 1.28 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> X rising (fJ) | 16.46 | 15.12 | 1.09 |
| internal energy A -> X falling (fJ) | 16.17 | 15.68 | 1.03 |
| leakage, mean over input states (nW) | 0.278 | 0.298 | 0.93 |
| input capacitance A (fF) | 3.48 | 3.70 | 0.94 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> X rising (fJ) | 13.24 | 12.12 | 1.09 |
| internal energy A -> X falling (fJ) | 13.02 | 12.60 | 1.03 |
| leakage, mean over input states (nW) | 1.515 | 1.634 | 0.93 |
| input capacitance A (fF) | 3.20 | 3.34 | 0.96 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_132_96 | A=0 | nmos | 41.92 | 5/100 |
| X | A=1 | nmos | 110.10 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 41.92 | 50.27 | 0.83 |
