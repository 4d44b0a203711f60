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
| width (um) | 9.60 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 48.38 | 48.99 | 0.99 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 164.4 | 194.4 | 221.4 | 0.85 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 236.8 | 194.4 | 215.0 | 1.22 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 65.2 | 51.4 | - | 1.27 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 66.1 | 40.5 | - | 1.63 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 247.1 | 288.1 | 328.2 | 0.86 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 354.2 | 291.5 | 322.4 | 1.22 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 101.7 | 79.3 | - | 1.28 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 104.8 | 65.8 | - | 1.59 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 24.98 | 23.38 | 1.07 |
| internal energy CLK -> Q falling (fJ) | 24.26 | 25.11 | 0.97 |
| leakage, mean over input states (nW) | 0.455 | 0.439 | 1.04 |
| input capacitance D (fF) | 2.42 | 1.49 | 1.63 |
| input capacitance CLK (fF) | 10.40 | 3.03 | 3.43 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 19.91 | 17.95 | 1.11 |
| internal energy CLK -> Q falling (fJ) | 18.75 | 16.24 | 1.15 |
| leakage, mean over input states (nW) | 2.230 | 2.338 | 0.95 |
| input capacitance D (fF) | 2.32 | 1.44 | 1.61 |
| input capacitance CLK (fF) | 9.85 | 2.71 | 3.63 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_78_96 | Q=0 CLK=1 | nmos | 24.24 | 5/100 |
| a_484_96 | Q=0 CLK=0 | nmos | 25.27 | 5/100 |
| a_418_280 | Q=1 CLK=0 | nmos | 37.98 | 5/100 |
| a_572_60 | Q=1 CLK=1 | nmos | 40.21 | 5/100 |
| Q | Q=0 CLK=0 | pmos | none | - |
| a_214_280 | Q=0 CLK=0 | nmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 24.24 | 11.54 | 2.10 |
