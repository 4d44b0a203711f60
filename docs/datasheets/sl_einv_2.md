# sl_einv_2

tristate inverter, drive 2: Z = ~A when E = 1, else high impedance. Set beside the kit's `sg13g2_einvn_2`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A | input |  |
| E | input | enable (active high; the kit's TE_B is active low) |
| Z | output | `~A when E=1, else high impedance` |

![sl_einv_2 layout](img/sl_einv_2.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 4.32 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 21.77 | 16.33 | 1.33 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 97.0 | 81.7 | 76.4 | 1.19 |
| A -> Z (comb.) | delay, output falling (ps) | 83.9 | 71.9 | 59.0 | 1.17 |
| A -> Z (comb.) | transition, rising (ps) | 70.6 | 62.2 | - | 1.14 |
| A -> Z (comb.) | transition, falling (ps) | 49.9 | 46.6 | - | 1.07 |
| E -> Z (disable) | delay, output rising (ps) | -0.1 | 73.9 | - | -0.00 |
| E -> Z (disable) | delay, output falling (ps) | 57.8 | 24.7 | - | 2.34 |
| E -> Z (disable) | transition, rising (ps) | 72.1 | 43.8 | - | 1.65 |
| E -> Z (disable) | transition, falling (ps) | 43.5 | 83.9 | - | 0.52 |
| E -> Z (enable) | delay, output rising (ps) | 108.9 | 85.7 | - | 1.27 |
| E -> Z (enable) | delay, output falling (ps) | 77.6 | 113.1 | - | 0.69 |
| E -> Z (enable) | transition, rising (ps) | 67.7 | 57.8 | - | 1.17 |
| E -> Z (enable) | transition, falling (ps) | 50.4 | 38.3 | - | 1.32 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 137.7 | 109.2 | 108.8 | 1.26 |
| A -> Z (comb.) | delay, output falling (ps) | 117.2 | 95.3 | 80.7 | 1.23 |
| A -> Z (comb.) | transition, rising (ps) | 104.4 | 85.9 | - | 1.21 |
| A -> Z (comb.) | transition, falling (ps) | 75.5 | 63.3 | - | 1.19 |
| E -> Z (disable) | delay, output rising (ps) | 1.6 | 101.8 | - | 0.02 |
| E -> Z (disable) | delay, output falling (ps) | 75.8 | 37.2 | - | 2.04 |
| E -> Z (disable) | transition, rising (ps) | 73.1 | 58.4 | - | 1.25 |
| E -> Z (disable) | transition, falling (ps) | 51.7 | 95.4 | - | 0.54 |
| E -> Z (enable) | delay, output rising (ps) | 156.9 | 117.3 | - | 1.34 |
| E -> Z (enable) | delay, output falling (ps) | 104.4 | 159.4 | - | 0.65 |
| E -> Z (enable) | transition, rising (ps) | 104.5 | 84.9 | - | 1.23 |
| E -> Z (enable) | transition, falling (ps) | 73.4 | 61.9 | - | 1.19 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 7.90 | 2.85 | 2.77 |
| internal energy A -> Z falling (fJ) | 6.33 | 2.88 | 2.20 |
| internal energy E -> Z rising (fJ) | 10.89 | 10.10 | 1.08 |
| internal energy E -> Z falling (fJ) | 8.97 | 8.48 | 1.06 |
| leakage, mean over input states (nW) | 0.112 | 0.129 | 0.87 |
| input capacitance A (fF) | 8.20 | 5.56 | 1.48 |
| input capacitance E (fF) | 7.46 | 4.87 | 1.53 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 6.38 | 2.36 | 2.70 |
| internal energy A -> Z falling (fJ) | 5.30 | 2.41 | 2.20 |
| internal energy E -> Z rising (fJ) | 8.83 | 7.72 | 1.14 |
| internal energy E -> Z falling (fJ) | 7.46 | 6.53 | 1.14 |
| leakage, mean over input states (nW) | 0.749 | 0.548 | 1.37 |
| input capacitance A (fF) | 7.72 | 4.91 | 1.57 |
| input capacitance E (fF) | 7.16 | 4.57 | 1.57 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Z | A=0 E=1 | nmos | 33.10 | 5/100 |
| a_334_96 | A=0 E=1 | nmos | 33.53 | 5/100 |
| a_550_96 | A=0 E=1 | nmos | 33.53 | 5/100 |
| a_334_688 | A=1 E=1 | pmos | 44.38 | 5/100 |
| a_550_688 | A=1 E=1 | pmos | 44.38 | 5/100 |
| a_132_96 | A=0 E=1 | pmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 33.10 | 30.15 | 1.10 |
