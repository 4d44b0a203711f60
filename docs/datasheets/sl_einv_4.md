# sl_einv_4

tristate inverter, drive 4: Z = ~A when E = 1, else high impedance. Set beside the kit's `sg13g2_einvn_4`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| E | input | enable (active high; the kit's TE_B is active low) |
| Z | output | `~A when E=1, else high impedance` |

![sl_einv_4 layout](img/sl_einv_4.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 6.24 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 31.45 | 23.59 | 1.33 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 80.4 | 64.4 | 57.8 | 1.25 |
| A -> Z (comb.) | delay, output falling (ps) | 70.4 | 57.6 | 44.3 | 1.22 |
| A -> Z (comb.) | transition, rising (ps) | 51.6 | 47.8 | - | 1.08 |
| A -> Z (comb.) | transition, falling (ps) | 37.6 | 37.1 | - | 1.01 |
| E -> Z (disable) | delay, output rising (ps) | 0.9 | 73.5 | - | 0.01 |
| E -> Z (disable) | delay, output falling (ps) | 68.5 | 24.4 | - | 2.80 |
| E -> Z (disable) | transition, rising (ps) | 72.9 | 44.0 | - | 1.65 |
| E -> Z (disable) | transition, falling (ps) | 50.5 | 83.5 | - | 0.60 |
| E -> Z (enable) | delay, output rising (ps) | 104.0 | 70.1 | - | 1.48 |
| E -> Z (enable) | delay, output falling (ps) | 62.7 | 101.7 | - | 0.62 |
| E -> Z (enable) | transition, rising (ps) | 49.0 | 40.1 | - | 1.22 |
| E -> Z (enable) | transition, falling (ps) | 38.8 | 25.3 | - | 1.53 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 112.7 | 86.3 | 82.3 | 1.31 |
| A -> Z (comb.) | delay, output falling (ps) | 96.8 | 77.4 | 59.9 | 1.25 |
| A -> Z (comb.) | transition, rising (ps) | 72.7 | 59.3 | - | 1.23 |
| A -> Z (comb.) | transition, falling (ps) | 52.9 | 45.5 | - | 1.16 |
| E -> Z (disable) | delay, output rising (ps) | 2.9 | 100.4 | - | 0.03 |
| E -> Z (disable) | delay, output falling (ps) | 94.2 | 36.3 | - | 2.60 |
| E -> Z (disable) | transition, rising (ps) | 74.1 | 58.8 | - | 1.26 |
| E -> Z (disable) | transition, falling (ps) | 66.6 | 94.6 | - | 0.70 |
| E -> Z (enable) | delay, output rising (ps) | 145.8 | 94.6 | - | 1.54 |
| E -> Z (enable) | delay, output falling (ps) | 84.2 | 141.0 | - | 0.60 |
| E -> Z (enable) | transition, rising (ps) | 73.8 | 55.4 | - | 1.33 |
| E -> Z (enable) | transition, falling (ps) | 50.3 | 40.4 | - | 1.25 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 15.13 | 5.86 | 2.58 |
| internal energy A -> Z falling (fJ) | 11.62 | 5.38 | 2.16 |
| internal energy E -> Z rising (fJ) | 19.17 | 19.64 | 0.98 |
| internal energy E -> Z falling (fJ) | 14.91 | 16.25 | 0.92 |
| leakage, mean over input states (nW) | 0.179 | 0.251 | 0.71 |
| input capacitance A (fF) | 15.17 | 11.99 | 1.26 |
| input capacitance E (fF) | 11.52 | 8.20 | 1.40 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 12.17 | 4.73 | 2.57 |
| internal energy A -> Z falling (fJ) | 9.72 | 4.42 | 2.20 |
| internal energy E -> Z rising (fJ) | 15.60 | 14.97 | 1.04 |
| internal energy E -> Z falling (fJ) | 12.47 | 12.53 | 1.00 |
| leakage, mean over input states (nW) | 1.196 | 1.069 | 1.12 |
| input capacitance A (fF) | 14.20 | 10.33 | 1.37 |
| input capacitance E (fF) | 10.95 | 7.66 | 1.43 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Z | A=0 E=1 | nmos | 64.16 | 5/100 |
| a_328_96 | A=0 E=1 | nmos | 64.16 | 5/100 |
| a_544_96 | A=0 E=1 | nmos | 64.16 | 5/100 |
| a_748_96 | A=0 E=1 | nmos | 64.50 | 5/100 |
| a_964_96 | A=0 E=1 | nmos | 64.50 | 5/100 |
| a_328_688 | A=1 E=1 | pmos | 90.39 | 5/100 |
| a_544_688 | A=1 E=1 | pmos | 90.39 | 5/100 |
| a_748_688 | A=1 E=1 | pmos | 91.33 | 5/100 |
| a_964_688 | A=1 E=1 | pmos | 91.33 | 5/100 |
| a_126_96 | A=0 E=1 | pmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 64.16 | 57.84 | 1.11 |
