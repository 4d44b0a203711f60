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
| A -> Z (comb.) | delay, output rising (ps) | 142.8 | 118.1 | 132.5 | 1.21 |
| A -> Z (comb.) | delay, output falling (ps) | 140.4 | 122.8 | 131.0 | 1.14 |
| A -> Z (comb.) | transition, rising (ps) | 48.1 | 38.8 | - | 1.24 |
| A -> Z (comb.) | transition, falling (ps) | 37.5 | 33.9 | - | 1.11 |
| E -> Z (disable) | delay, output rising (ps) | 1.1 | 74.5 | 85.9 | 0.01 |
| E -> Z (disable) | delay, output falling (ps) | 68.9 | 23.8 | 28.8 | 2.89 |
| E -> Z (disable) | transition, rising (ps) | 73.1 | 44.0 | - | 1.66 |
| E -> Z (disable) | transition, falling (ps) | 50.8 | 82.6 | - | 0.61 |
| E -> Z (enable) | delay, output rising (ps) | 102.2 | 70.8 | 71.2 | 1.44 |
| E -> Z (enable) | delay, output falling (ps) | 60.5 | 106.0 | 118.3 | 0.57 |
| E -> Z (enable) | transition, rising (ps) | 49.4 | 41.7 | - | 1.19 |
| E -> Z (enable) | transition, falling (ps) | 38.9 | 30.1 | - | 1.30 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 203.5 | 164.4 | 184.9 | 1.24 |
| A -> Z (comb.) | delay, output falling (ps) | 200.2 | 170.5 | 176.5 | 1.17 |
| A -> Z (comb.) | transition, rising (ps) | 73.7 | 59.7 | - | 1.24 |
| A -> Z (comb.) | transition, falling (ps) | 59.5 | 53.4 | - | 1.12 |
| E -> Z (disable) | delay, output rising (ps) | 3.4 | 101.4 | 118.5 | 0.03 |
| E -> Z (disable) | delay, output falling (ps) | 94.8 | 35.1 | 41.2 | 2.70 |
| E -> Z (disable) | transition, rising (ps) | 74.5 | 58.3 | - | 1.28 |
| E -> Z (disable) | transition, falling (ps) | 67.2 | 93.3 | - | 0.72 |
| E -> Z (enable) | delay, output rising (ps) | 142.5 | 97.3 | 102.2 | 1.46 |
| E -> Z (enable) | delay, output falling (ps) | 81.4 | 147.4 | 165.3 | 0.55 |
| E -> Z (enable) | transition, rising (ps) | 74.4 | 59.3 | - | 1.25 |
| E -> Z (enable) | transition, falling (ps) | 49.7 | 47.9 | - | 1.04 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 26.65 | 15.18 | 1.76 |
| internal energy A -> Z falling (fJ) | 21.77 | 16.34 | 1.33 |
| internal energy E -> Z rising (fJ) | 19.79 | 22.37 | 0.88 |
| internal energy E -> Z falling (fJ) | 13.86 | 19.16 | 0.72 |
| leakage, mean over input states (nW) | 0.273 | 0.321 | 0.85 |
| input capacitance A (fF) | 3.11 | 3.03 | 1.03 |
| input capacitance E (fF) | 10.30 | 8.37 | 1.23 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 21.14 | 12.19 | 1.73 |
| internal energy A -> Z falling (fJ) | 17.59 | 13.13 | 1.34 |
| internal energy E -> Z rising (fJ) | 16.05 | 17.31 | 0.93 |
| internal energy E -> Z falling (fJ) | 11.42 | 14.42 | 0.79 |
| leakage, mean over input states (nW) | 1.505 | 1.375 | 1.09 |
| input capacitance A (fF) | 2.84 | 2.75 | 1.04 |
| input capacitance E (fF) | 9.72 | 7.83 | 1.24 |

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
| a_328_688 | A=0 E=1 | pmos | 91.33 | 5/100 |
| a_544_688 | A=0 E=1 | pmos | 91.33 | 5/100 |
| a_748_688 | A=0 E=1 | pmos | 91.80 | 5/100 |
| a_964_688 | A=0 E=1 | pmos | 91.80 | 5/100 |
| a_126_96 | A=0 E=1 | pmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 46.75 | 42.58 | 1.10 |
