# sl_buf_2

buffer, drive 2. Set beside the kit's `sg13g2_buf_2`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| X | output | `A` |

![sl_buf_2 layout](img/sl_buf_2.png)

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
| A -> X (comb.) | delay, output rising (ps) | 94.2 | 98.5 | 108.6 | 0.96 |
| A -> X (comb.) | delay, output falling (ps) | 97.9 | 101.3 | 110.7 | 0.97 |
| A -> X (comb.) | transition, rising (ps) | 31.4 | 31.0 | - | 1.01 |
| A -> X (comb.) | transition, falling (ps) | 28.2 | 28.1 | - | 1.00 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> X (comb.) | delay, output rising (ps) | 128.6 | 134.6 | 151.4 | 0.96 |
| A -> X (comb.) | delay, output falling (ps) | 134.4 | 138.8 | 152.7 | 0.97 |
| A -> X (comb.) | transition, rising (ps) | 47.8 | 47.3 | - | 1.01 |
| A -> X (comb.) | transition, falling (ps) | 44.2 | 44.1 | - | 1.00 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> X rising (fJ) | 9.20 | 8.45 | 1.09 |
| internal energy A -> X falling (fJ) | 9.05 | 8.63 | 1.05 |
| leakage, mean over input states (nW) | 0.162 | 0.157 | 1.03 |
| input capacitance A (fF) | 3.33 | 2.71 | 1.23 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> X rising (fJ) | 7.44 | 6.82 | 1.09 |
| internal energy A -> X falling (fJ) | 7.32 | 6.96 | 1.05 |
| leakage, mean over input states (nW) | 0.908 | 0.871 | 1.04 |
| input capacitance A (fF) | 3.05 | 2.43 | 1.25 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_96_96 | A=0 | nmos | 35.97 | 5/100 |
| X | A=1 | nmos | 54.34 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 35.97 | 32.67 | 1.10 |
