# sl_ebuf_2

tristate buffer, drive 2: Z = A when E = 1, else high impedance. Set beside the kit's `sg13g2_ebufn_2`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| E | input | enable (active high; the kit's TE_B is active low) |
| Z | output | `A when E=1, else high impedance` |

![sl_ebuf_2 layout](img/sl_ebuf_2.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 4.32 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 21.77 | 18.14 | 1.20 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 133.4 | 117.5 | 128.7 | 1.14 |
| A -> Z (comb.) | delay, output falling (ps) | 123.8 | 113.6 | 117.2 | 1.09 |
| A -> Z (comb.) | transition, rising (ps) | 63.4 | 55.2 | - | 1.15 |
| A -> Z (comb.) | transition, falling (ps) | 44.9 | 41.3 | - | 1.09 |
| E -> Z (disable) | delay, output rising (ps) | -0.4 | 66.7 | 75.0 | -0.01 |
| E -> Z (disable) | delay, output falling (ps) | 55.3 | 23.4 | 27.6 | 2.36 |
| E -> Z (disable) | transition, rising (ps) | 72.0 | 40.9 | - | 1.76 |
| E -> Z (disable) | transition, falling (ps) | 42.0 | 82.6 | - | 0.51 |
| E -> Z (enable) | delay, output rising (ps) | 100.0 | 85.9 | 86.7 | 1.16 |
| E -> Z (enable) | delay, output falling (ps) | 72.5 | 103.6 | 117.1 | 0.70 |
| E -> Z (enable) | transition, rising (ps) | 62.9 | 58.0 | - | 1.08 |
| E -> Z (enable) | transition, falling (ps) | 49.7 | 40.4 | - | 1.23 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 189.9 | 165.4 | 183.0 | 1.15 |
| A -> Z (comb.) | delay, output falling (ps) | 176.6 | 159.0 | 160.9 | 1.11 |
| A -> Z (comb.) | transition, rising (ps) | 97.6 | 85.4 | - | 1.14 |
| A -> Z (comb.) | transition, falling (ps) | 72.6 | 66.1 | - | 1.10 |
| E -> Z (disable) | delay, output rising (ps) | 1.2 | 92.5 | 104.4 | 0.01 |
| E -> Z (disable) | delay, output falling (ps) | 73.2 | 34.6 | 40.1 | 2.11 |
| E -> Z (disable) | transition, rising (ps) | 72.9 | 54.5 | - | 1.34 |
| E -> Z (disable) | transition, falling (ps) | 50.1 | 93.0 | - | 0.54 |
| E -> Z (enable) | delay, output rising (ps) | 143.4 | 118.8 | 125.0 | 1.21 |
| E -> Z (enable) | delay, output falling (ps) | 96.9 | 148.0 | 170.8 | 0.66 |
| E -> Z (enable) | transition, rising (ps) | 97.5 | 85.7 | - | 1.14 |
| E -> Z (enable) | transition, falling (ps) | 70.0 | 65.1 | - | 1.08 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 13.49 | 8.33 | 1.62 |
| internal energy A -> Z falling (fJ) | 11.65 | 8.91 | 1.31 |
| internal energy E -> Z rising (fJ) | 8.69 | 11.91 | 0.73 |
| internal energy E -> Z falling (fJ) | 7.38 | 10.07 | 0.73 |
| leakage, mean over input states (nW) | 0.182 | 0.196 | 0.93 |
| input capacitance A (fF) | 3.25 | 2.87 | 1.13 |
| input capacitance E (fF) | 6.16 | 5.50 | 1.12 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 10.72 | 6.73 | 1.59 |
| internal energy A -> Z falling (fJ) | 9.41 | 7.18 | 1.31 |
| internal energy E -> Z rising (fJ) | 8.18 | 9.14 | 0.90 |
| internal energy E -> Z falling (fJ) | 5.98 | 7.70 | 0.78 |
| leakage, mean over input states (nW) | 1.054 | 0.916 | 1.15 |
| input capacitance A (fF) | 2.95 | 2.58 | 1.14 |
| input capacitance E (fF) | 5.90 | 5.19 | 1.14 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Z | A=1 E=1 | nmos | 31.84 | 5/100 |
| a_276_96 | A=1 E=1 | nmos | 32.25 | 5/100 |
| a_492_96 | A=1 E=1 | nmos | 32.25 | 5/100 |
| a_211_280 | A=0 E=1 | nmos | 39.80 | 5/100 |
| a_276_688 | A=0 E=1 | pmos | 43.25 | 5/100 |
| a_492_688 | A=0 E=1 | pmos | 43.25 | 5/100 |
| a_74_96 | A=0 E=1 | pmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 31.84 | 30.62 | 1.04 |
