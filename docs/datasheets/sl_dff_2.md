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
| width (um) | 10.56 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 53.22 | 50.80 | 1.05 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 151.5 | 193.2 | 220.3 | 0.78 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 224.6 | 195.7 | 217.7 | 1.15 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 46.6 | 33.5 | - | 1.39 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 51.9 | 29.5 | - | 1.76 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| CLK -> Q (clock -> Q) | delay, output rising (ps) | 226.5 | 286.3 | 326.5 | 0.79 |
| CLK -> Q (clock -> Q) | delay, output falling (ps) | 333.4 | 291.6 | 324.3 | 1.14 |
| CLK -> Q (clock -> Q) | transition, rising (ps) | 72.7 | 51.3 | - | 1.42 |
| CLK -> Q (clock -> Q) | transition, falling (ps) | 81.5 | 46.1 | - | 1.77 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 27.37 | 26.22 | 1.04 |
| internal energy CLK -> Q falling (fJ) | 26.35 | 27.93 | 0.94 |
| leakage, mean over input states (nW) | 0.513 | 0.483 | 1.06 |
| input capacitance D (fF) | 2.74 | 1.37 | 2.00 |
| input capacitance CLK (fF) | 11.31 | 3.20 | 3.53 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy CLK -> Q rising (fJ) | 21.78 | 20.12 | 1.08 |
| internal energy CLK -> Q falling (fJ) | 20.41 | 18.50 | 1.10 |
| leakage, mean over input states (nW) | 2.534 | 2.673 | 0.95 |
| input capacitance D (fF) | 2.64 | 1.32 | 2.00 |
| input capacitance CLK (fF) | 10.76 | 2.88 | 3.74 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_258_280 | Q=0 CLK=1 | nmos | 23.99 | 5/100 |
| a_1062_96 | Q=0 CLK=0 | nmos | 26.48 | 5/100 |
| a_997_280 | Q=1 CLK=0 | nmos | 37.39 | 5/100 |
| a_324_96 | Q=1 CLK=1 | nmos | 40.21 | 5/100 |
| Q | Q=0 CLK=0 | pmos | none | - |
| a_122_96 | Q=0 CLK=0 | nmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 23.99 | 11.51 | 2.08 |
