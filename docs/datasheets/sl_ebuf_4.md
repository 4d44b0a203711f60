# sl_ebuf_4

tristate buffer, drive 4: Z = A when E = 1, else high impedance. Set beside the kit's `sg13g2_ebufn_4`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| E | input | enable (active high; the kit's TE_B is active low) |
| Z | output | `A when E=1, else high impedance` |

![sl_ebuf_4 layout](img/sl_ebuf_4.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 6.72 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 33.87 | 27.22 | 1.24 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 143.3 | 118.1 | 132.5 | 1.21 |
| A -> Z (comb.) | delay, output falling (ps) | 140.9 | 122.8 | 131.0 | 1.15 |
| A -> Z (comb.) | transition, rising (ps) | 48.0 | 38.8 | - | 1.24 |
| A -> Z (comb.) | transition, falling (ps) | 37.5 | 33.9 | - | 1.11 |
| E -> Z (disable) | delay, output rising (ps) | 1.1 | 74.5 | 85.9 | 0.02 |
| E -> Z (disable) | delay, output falling (ps) | 69.3 | 23.8 | 28.8 | 2.91 |
| E -> Z (disable) | transition, rising (ps) | 73.1 | 44.0 | - | 1.66 |
| E -> Z (disable) | transition, falling (ps) | 51.0 | 82.6 | - | 0.62 |
| E -> Z (enable) | delay, output rising (ps) | 102.5 | 70.8 | 71.2 | 1.45 |
| E -> Z (enable) | delay, output falling (ps) | 60.4 | 106.0 | 118.3 | 0.57 |
| E -> Z (enable) | transition, rising (ps) | 49.5 | 41.7 | - | 1.19 |
| E -> Z (enable) | transition, falling (ps) | 38.8 | 30.1 | - | 1.29 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 204.2 | 164.4 | 184.9 | 1.24 |
| A -> Z (comb.) | delay, output falling (ps) | 201.1 | 170.5 | 176.5 | 1.18 |
| A -> Z (comb.) | transition, rising (ps) | 73.7 | 59.7 | - | 1.24 |
| A -> Z (comb.) | transition, falling (ps) | 59.6 | 53.4 | - | 1.12 |
| E -> Z (disable) | delay, output rising (ps) | 3.4 | 101.4 | 118.5 | 0.03 |
| E -> Z (disable) | delay, output falling (ps) | 95.3 | 35.1 | 41.2 | 2.71 |
| E -> Z (disable) | transition, rising (ps) | 74.5 | 58.3 | - | 1.28 |
| E -> Z (disable) | transition, falling (ps) | 67.4 | 93.3 | - | 0.72 |
| E -> Z (enable) | delay, output rising (ps) | 143.0 | 97.3 | 102.2 | 1.47 |
| E -> Z (enable) | delay, output falling (ps) | 81.3 | 147.4 | 165.3 | 0.55 |
| E -> Z (enable) | transition, rising (ps) | 74.4 | 59.3 | - | 1.25 |
| E -> Z (enable) | transition, falling (ps) | 49.6 | 47.9 | - | 1.03 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 26.60 | 15.18 | 1.75 |
| internal energy A -> Z falling (fJ) | 21.97 | 16.34 | 1.34 |
| internal energy E -> Z rising (fJ) | 19.72 | 22.37 | 0.88 |
| internal energy E -> Z falling (fJ) | 13.90 | 19.16 | 0.73 |
| leakage, mean over input states (nW) | 0.273 | 0.321 | 0.85 |
| input capacitance A (fF) | 3.11 | 3.03 | 1.02 |
| input capacitance E (fF) | 10.32 | 8.37 | 1.23 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 21.10 | 12.19 | 1.73 |
| internal energy A -> Z falling (fJ) | 17.75 | 13.13 | 1.35 |
| internal energy E -> Z rising (fJ) | 15.99 | 17.31 | 0.92 |
| internal energy E -> Z falling (fJ) | 11.39 | 14.42 | 0.79 |
| leakage, mean over input states (nW) | 1.505 | 1.375 | 1.09 |
| input capacitance A (fF) | 2.84 | 2.75 | 1.03 |
| input capacitance E (fF) | 9.74 | 7.83 | 1.24 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| a_302_60 | A=0 E=1 | nmos | 46.75 | 5/100 |
| Z | A=1 E=1 | nmos | 64.16 | 5/100 |
| a_328_96 | A=1 E=1 | nmos | 64.16 | 5/100 |
| a_544_96 | A=1 E=1 | nmos | 64.16 | 5/100 |
| a_748_96 | A=1 E=1 | nmos | 64.50 | 5/100 |
| a_964_96 | A=1 E=1 | nmos | 64.50 | 5/100 |
| a_328_688 | A=0 E=1 | pmos | 90.86 | 5/100 |
| a_544_688 | A=0 E=1 | pmos | 90.86 | 5/100 |
| a_748_688 | A=0 E=1 | pmos | 91.80 | 5/100 |
| a_964_688 | A=0 E=1 | pmos | 91.80 | 5/100 |
| a_126_96 | A=0 E=1 | pmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 46.75 | 42.58 | 1.10 |
