# sl_ebuf_8

tristate buffer, drive 8: Z = A when E = 1, else high impedance. Set beside the kit's `sg13g2_ebufn_8`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| E | input | enable (active high; the kit's TE_B is active low) |
| Z | output | `A when E=1, else high impedance` |

![sl_ebuf_8 layout](img/sl_ebuf_8.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 11.52 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 58.06 | 45.36 | 1.28 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 134.2 | 108.3 | 123.2 | 1.24 |
| A -> Z (comb.) | delay, output falling (ps) | 129.4 | 113.3 | 123.3 | 1.14 |
| A -> Z (comb.) | transition, rising (ps) | 39.4 | 29.7 | - | 1.33 |
| A -> Z (comb.) | transition, falling (ps) | 30.8 | 27.4 | - | 1.12 |
| E -> Z (disable) | delay, output rising (ps) | 1.7 | 87.8 | 106.9 | 0.02 |
| E -> Z (disable) | delay, output falling (ps) | 89.4 | 23.2 | 29.9 | 3.85 |
| E -> Z (disable) | transition, rising (ps) | 73.6 | 49.0 | - | 1.50 |
| E -> Z (disable) | transition, falling (ps) | 64.6 | 82.1 | - | 0.79 |
| E -> Z (enable) | delay, output rising (ps) | 113.0 | 61.7 | 64.0 | 1.83 |
| E -> Z (enable) | delay, output falling (ps) | 52.3 | 118.9 | 138.3 | 0.44 |
| E -> Z (enable) | transition, rising (ps) | 49.7 | 32.9 | - | 1.51 |
| E -> Z (enable) | transition, falling (ps) | 31.0 | 24.9 | - | 1.25 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 189.3 | 148.6 | 170.1 | 1.27 |
| A -> Z (comb.) | delay, output falling (ps) | 182.3 | 155.2 | 164.0 | 1.17 |
| A -> Z (comb.) | transition, rising (ps) | 60.3 | 45.4 | - | 1.33 |
| A -> Z (comb.) | transition, falling (ps) | 48.4 | 42.7 | - | 1.13 |
| E -> Z (disable) | delay, output rising (ps) | 3.8 | 114.7 | 143.9 | 0.03 |
| E -> Z (disable) | delay, output falling (ps) | 113.8 | 33.9 | 42.4 | 3.36 |
| E -> Z (disable) | transition, rising (ps) | 74.9 | 62.6 | - | 1.20 |
| E -> Z (disable) | transition, falling (ps) | 79.5 | 92.1 | - | 0.86 |
| E -> Z (enable) | delay, output rising (ps) | 159.0 | 84.9 | 90.6 | 1.87 |
| E -> Z (enable) | delay, output falling (ps) | 71.1 | 164.2 | 190.0 | 0.43 |
| E -> Z (enable) | transition, rising (ps) | 71.7 | 45.0 | - | 1.60 |
| E -> Z (enable) | transition, falling (ps) | 37.5 | 39.4 | - | 0.95 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 51.60 | 29.69 | 1.74 |
| internal energy A -> Z falling (fJ) | 41.32 | 31.37 | 1.32 |
| internal energy E -> Z rising (fJ) | 37.04 | 42.89 | 0.86 |
| internal energy E -> Z falling (fJ) | 26.92 | 37.33 | 0.72 |
| leakage, mean over input states (nW) | 0.500 | 0.597 | 0.84 |
| input capacitance A (fF) | 5.83 | 5.51 | 1.06 |
| input capacitance E (fF) | 17.10 | 13.10 | 1.31 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 40.87 | 23.73 | 1.72 |
| internal energy A -> Z falling (fJ) | 33.35 | 25.11 | 1.33 |
| internal energy E -> Z rising (fJ) | 29.53 | 32.75 | 0.90 |
| internal energy E -> Z falling (fJ) | 22.11 | 28.03 | 0.79 |
| leakage, mean over input states (nW) | 2.709 | 2.448 | 1.11 |
| input capacitance A (fF) | 5.29 | 4.94 | 1.07 |
| input capacitance E (fF) | 16.10 | 12.29 | 1.31 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_283_280 | A=0 E=1 | nmos | 90.86 | 5/100 |
| Z | A=1 E=1 | nmos | 129.32 | 5/100 |
| a_326_96 | A=1 E=1 | nmos | 152.69 | 5/100 |
| a_542_96 | A=1 E=1 | nmos | 152.69 | 5/100 |
| a_1166_96 | A=1 E=1 | nmos | 155.09 | 5/100 |
| a_1382_96 | A=1 E=1 | nmos | 155.09 | 5/100 |
| a_1586_96 | A=1 E=1 | nmos | 155.09 | 5/100 |
| a_746_96 | A=1 E=1 | nmos | 155.09 | 5/100 |
| a_962_96 | A=1 E=1 | nmos | 155.09 | 5/100 |
| a_1802_96 | A=1 E=1 | nmos | 155.90 | 5/100 |
| a_1166_688 | A=0 E=1 | pmos | none | - |
| a_124_96 | A=0 E=1 | pmos | none | - |
| a_1382_688 | A=0 E=1 | pmos | none | - |
| a_1586_688 | A=0 E=1 | pmos | none | - |
| a_1802_688 | A=0 E=1 | pmos | none | - |
| a_326_688 | A=0 E=1 | pmos | none | - |
| a_542_688 | A=0 E=1 | pmos | none | - |
| a_746_688 | A=0 E=1 | pmos | none | - |
| a_962_688 | A=0 E=1 | pmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 90.86 | 83.61 | 1.09 |
