# sl_dff_2

positive-edge D flip-flop, drive 2, no reset. Set beside the kit's `sg13g2_dfrbpq_2`.

## Function and pins

| pin | direction | function |
|---|---|---|
| D | input |  |
| CLK | input |  |
| Q | output | `Q takes D at the rising edge of CLK` |

![sl_dff_2 layout](img/sl_dff_2.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 10.08 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 50.80 | 50.80 | 1.00 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 156.6 | 193.2 | 220.3 | 0.81 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 232.6 | 195.7 | 217.7 | 1.19 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 46.9 | 33.5 | - | 1.40 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 52.2 | 29.5 | - | 1.77 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 235.1 | 286.3 | 326.5 | 0.82 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 346.5 | 291.6 | 324.3 | 1.19 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 73.2 | 51.3 | - | 1.43 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 82.0 | 46.1 | - | 1.78 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 27.90 | 26.22 | 1.06 |
| internal energy CLK -> Q falling (fJ) | 27.31 | 27.93 | 0.98 |
| leakage, mean over input states (nW) | 0.514 | 0.483 | 1.06 |
| input capacitance D (fF) | 2.42 | 1.37 | 1.76 |
| input capacitance CLK (fF) | 10.47 | 3.20 | 3.27 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 22.20 | 20.12 | 1.10 |
| internal energy CLK -> Q falling (fJ) | 21.10 | 18.50 | 1.14 |
| leakage, mean over input states (nW) | 2.534 | 2.673 | 0.95 |
| input capacitance D (fF) | 2.32 | 1.32 | 1.75 |
| input capacitance CLK (fF) | 9.92 | 2.88 | 3.45 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_72_96 | Q=0 CLK=1 | nmos | 24.24 | 5/100 |
| a_478_96 | Q=0 CLK=0 | nmos | 27.67 | 5/100 |
| a_412_280 | Q=1 CLK=0 | nmos | 38.68 | 5/100 |
| a_566_60 | Q=1 CLK=1 | nmos | 40.01 | 5/100 |
| Q | Q=0 CLK=0 | pmos | none | - |
| a_210_280 | Q=0 CLK=0 | nmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 24.24 | 11.51 | 2.11 |
