# sl_dff_1

positive-edge D flip-flop, drive 1, no reset. Set beside the kit's `sg13g2_dfrbpq_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| D | input |  |
| CLK | input |  |
| Q | output | `Q takes D at the rising edge of CLK` |

![sl_dff_1 layout](img/sl_dff_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 10.08 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 50.80 | 48.99 | 1.04 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 158.5 | 194.4 | 221.4 | 0.82 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 227.7 | 194.4 | 215.0 | 1.17 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 64.8 | 51.4 | - | 1.26 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 65.0 | 40.5 | - | 1.60 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 237.0 | 288.1 | 328.2 | 0.82 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 339.5 | 291.5 | 322.4 | 1.16 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 100.9 | 79.3 | - | 1.27 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 103.2 | 65.8 | - | 1.57 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 24.32 | 23.38 | 1.04 |
| internal energy CLK -> Q falling (fJ) | 23.21 | 25.11 | 0.92 |
| leakage, mean over input states (nW) | 0.455 | 0.439 | 1.04 |
| input capacitance D (fF) | 2.74 | 1.49 | 1.85 |
| input capacitance CLK (fF) | 11.29 | 3.03 | 3.72 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 19.41 | 17.95 | 1.08 |
| internal energy CLK -> Q falling (fJ) | 17.99 | 16.24 | 1.11 |
| leakage, mean over input states (nW) | 2.230 | 2.338 | 0.95 |
| input capacitance D (fF) | 2.64 | 1.44 | 1.84 |
| input capacitance CLK (fF) | 10.74 | 2.71 | 3.96 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_262_280 | Q=0 CLK=1 | nmos | 23.99 | 5/100 |
| a_1066_96 | Q=0 CLK=0 | nmos | 24.12 | 5/100 |
| a_1001_280 | Q=1 CLK=0 | nmos | 36.63 | 5/100 |
| a_328_96 | Q=1 CLK=1 | nmos | 40.21 | 5/100 |
| Q | Q=0 CLK=0 | pmos | none | - |
| a_126_96 | Q=0 CLK=0 | nmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 23.99 | 11.54 | 2.08 |
