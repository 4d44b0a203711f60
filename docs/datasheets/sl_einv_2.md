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
| A -> Z (comb.) | delay, output rising (ps) | 98.7 | 81.7 | 76.4 | 1.21 |
| A -> Z (comb.) | delay, output falling (ps) | 85.1 | 71.9 | 59.0 | 1.18 |
| A -> Z (comb.) | transition, rising (ps) | 71.7 | 62.2 | - | 1.15 |
| A -> Z (comb.) | transition, falling (ps) | 50.5 | 46.6 | - | 1.08 |
| E -> Z (disable) | delay, output rising (ps) | -0.1 | 73.9 | - | -0.00 |
| E -> Z (disable) | delay, output falling (ps) | 56.6 | 24.7 | - | 2.29 |
| E -> Z (disable) | transition, rising (ps) | 72.1 | 43.8 | - | 1.64 |
| E -> Z (disable) | transition, falling (ps) | 42.8 | 83.9 | - | 0.51 |
| E -> Z (enable) | delay, output rising (ps) | 109.6 | 85.7 | - | 1.28 |
| E -> Z (enable) | delay, output falling (ps) | 79.1 | 113.1 | - | 0.70 |
| E -> Z (enable) | transition, rising (ps) | 68.9 | 57.8 | - | 1.19 |
| E -> Z (enable) | transition, falling (ps) | 50.6 | 38.3 | - | 1.32 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A -> Z (comb.) | delay, output rising (ps) | 140.5 | 109.2 | 108.8 | 1.29 |
| A -> Z (comb.) | delay, output falling (ps) | 119.3 | 95.3 | 80.7 | 1.25 |
| A -> Z (comb.) | transition, rising (ps) | 106.3 | 85.9 | - | 1.24 |
| A -> Z (comb.) | transition, falling (ps) | 76.7 | 63.3 | - | 1.21 |
| E -> Z (disable) | delay, output rising (ps) | 1.6 | 101.8 | - | 0.02 |
| E -> Z (disable) | delay, output falling (ps) | 74.5 | 37.2 | - | 2.00 |
| E -> Z (disable) | transition, rising (ps) | 73.0 | 58.4 | - | 1.25 |
| E -> Z (disable) | transition, falling (ps) | 51.0 | 95.4 | - | 0.53 |
| E -> Z (enable) | delay, output rising (ps) | 158.5 | 117.3 | - | 1.35 |
| E -> Z (enable) | delay, output falling (ps) | 106.8 | 159.4 | - | 0.67 |
| E -> Z (enable) | transition, rising (ps) | 106.3 | 84.9 | - | 1.25 |
| E -> Z (enable) | transition, falling (ps) | 74.6 | 61.9 | - | 1.21 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 8.16 | 2.85 | 2.86 |
| internal energy A -> Z falling (fJ) | 6.61 | 2.88 | 2.30 |
| internal energy E -> Z rising (fJ) | 11.44 | 10.10 | 1.13 |
| internal energy E -> Z falling (fJ) | 9.02 | 8.48 | 1.06 |
| leakage, mean over input states (nW) | 0.112 | 0.129 | 0.87 |
| input capacitance A (fF) | 8.66 | 5.56 | 1.56 |
| input capacitance E (fF) | 7.38 | 4.87 | 1.52 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A -> Z rising (fJ) | 6.61 | 2.36 | 2.80 |
| internal energy A -> Z falling (fJ) | 5.55 | 2.41 | 2.30 |
| internal energy E -> Z rising (fJ) | 9.28 | 7.72 | 1.20 |
| internal energy E -> Z falling (fJ) | 7.49 | 6.53 | 1.15 |
| leakage, mean over input states (nW) | 0.749 | 0.548 | 1.37 |
| input capacitance A (fF) | 8.13 | 4.91 | 1.66 |
| input capacitance E (fF) | 7.10 | 4.57 | 1.55 |

## Critical charge

Strike campaign (`siloop strike`) at typ: the worst (smallest) critical charge of each drain node over its states, the drains that collect there and the tau sweep; `none` = no upset up to the campaign's ceiling.

| node | state | drain | Qcrit (fC) | tau rise/fall (ps) |
|---|---|---|---|---|
| Z | A=0 E=1 | nmos | 33.45 | 5/100 |
| a_334_96 | A=0 E=1 | nmos | 33.88 | 5/100 |
| a_550_96 | A=0 E=1 | nmos | 33.88 | 5/100 |
| a_334_688 | A=1 E=1 | pmos | 44.85 | 5/100 |
| a_550_688 | A=1 E=1 | pmos | 44.85 | 5/100 |
| a_132_96 | A=0 E=1 | pmos | none | - |

| minimum Qcrit (fC) | ours | kit | ours / kit |
|---|---|---|---|
| over all nodes | 33.45 | 30.15 | 1.11 |
