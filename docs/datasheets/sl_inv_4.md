# sl_inv_4

inverter, drive 4. Set beside the kit's `sg13g2_inv_4`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| Y | output | `~A` |

![sl_inv_4 layout](img/sl_inv_4.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 3.84 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 19.35 | 10.89 | 1.78 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 49.8 | 49.6 | 40.8 | 1.00 |
| A -> Y (comb.) | delay, output falling (ps) | 48.1 | 48.0 | 40.8 | 1.00 |
| A -> Y (comb.) | transition, rising (ps) | 35.4 | 35.2 | - | 1.00 |
| A -> Y (comb.) | transition, falling (ps) | 30.2 | 30.1 | - | 1.00 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Y (comb.) | delay, output rising (ps) | 66.7 | 66.4 | 57.3 | 1.00 |
| A -> Y (comb.) | delay, output falling (ps) | 64.0 | 63.9 | 56.4 | 1.00 |
| A -> Y (comb.) | transition, rising (ps) | 40.6 | 40.5 | - | 1.00 |
| A -> Y (comb.) | transition, falling (ps) | 35.5 | 35.4 | - | 1.00 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 6.30 | 6.30 | 1.00 |
| internal energy A -> Y falling (fJ) | 6.27 | 6.06 | 1.03 |
| leakage, mean over input states (nW) | 0.183 | 0.183 | 1.00 |
| input capacitance A (fF) | 13.32 | 12.85 | 1.04 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Y rising (fJ) | 5.00 | 4.98 | 1.00 |
| internal energy A -> Y falling (fJ) | 5.08 | 4.89 | 1.04 |
| leakage, mean over input states (nW) | 1.205 | 1.205 | 1.00 |
| input capacitance A (fF) | 12.26 | 11.79 | 1.04 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Y | A=0 | nmos | 101.85 | 5/100 |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 101.85 | 101.32 | 1.01 |
