# sl_mux4_1

4-input multiplexer (two clocked-inverter halves with the selects at their ends, OAI22 output). Set beside the kit's `sg13g2_mux4_1`.

## Function and pins

| pin | direction | function |
|---|---|---|
| A0 | input |  |
| A1 | input |  |
| A2 | input |  |
| A3 | input |  |
| S0 | input |  |
| S1 | input |  |
| X | output | `(A0 & ~S0 & ~S1) | (A1 & S0 & ~S1) | (A2 & ~S0 & S1) | (A3 & S0 & S1)` |

![sl_mux4_1 layout](img/sl_mux4_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 11.04 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 55.64 | 38.10 | 1.46 |

## Timing at input slew 100 ps, external load 10 fF

Both cells from their Magic RC extraction through `siloop lib`'s engine (same benches and thresholds, the kit Liberty's: delay 50 %-50 %, transition at its slew thresholds); the kit Liberty value is interpolated bilinearly at the same slew and load (a tristate output's own capacitance added, as the kit tabulates it). Where an arc has several side-input conditions the worst is shown.

### typ

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 209.7 | 213.5 | 203.7 | 0.98 |
| A0 -> X (comb.) | delay, output falling (ps) | 197.3 | 241.8 | 225.0 | 0.82 |
| A0 -> X (comb.) | transition, rising (ps) | 126.8 | 64.4 | - | 1.97 |
| A0 -> X (comb.) | transition, falling (ps) | 77.2 | 64.0 | - | 1.21 |
| A1 -> X (comb.) | delay, output rising (ps) | 208.1 | 211.3 | 201.8 | 0.98 |
| A1 -> X (comb.) | delay, output falling (ps) | 198.2 | 242.9 | 225.4 | 0.82 |
| A1 -> X (comb.) | transition, rising (ps) | 126.7 | 64.2 | - | 1.97 |
| A1 -> X (comb.) | transition, falling (ps) | 77.2 | 64.1 | - | 1.20 |
| A2 -> X (comb.) | delay, output rising (ps) | 223.5 | 211.0 | 210.1 | 1.06 |
| A2 -> X (comb.) | delay, output falling (ps) | 201.3 | 241.7 | 235.5 | 0.83 |
| A2 -> X (comb.) | transition, rising (ps) | 141.7 | 64.4 | - | 2.20 |
| A2 -> X (comb.) | transition, falling (ps) | 74.7 | 63.9 | - | 1.17 |
| A3 -> X (comb.) | delay, output rising (ps) | 222.0 | 208.5 | 207.7 | 1.06 |
| A3 -> X (comb.) | delay, output falling (ps) | 202.2 | 241.9 | 235.8 | 0.84 |
| A3 -> X (comb.) | transition, rising (ps) | 141.7 | 64.2 | - | 2.21 |
| A3 -> X (comb.) | transition, falling (ps) | 74.7 | 64.0 | - | 1.17 |
| S0 -> X (comb.) | delay, output rising (ps) | 264.1 | 243.3 | 246.7 | 1.09 |
| S0 -> X (comb.) | delay, output falling (ps) | 240.4 | 273.4 | 268.0 | 0.88 |
| S0 -> X (comb.) | transition, rising (ps) | 141.8 | 64.4 | - | 2.20 |
| S0 -> X (comb.) | transition, falling (ps) | 74.3 | 63.9 | - | 1.16 |
| S1 -> X (comb.) | delay, output rising (ps) | 175.9 | 160.0 | 161.1 | 1.10 |
| S1 -> X (comb.) | delay, output falling (ps) | 148.4 | 173.7 | 174.4 | 0.85 |
| S1 -> X (comb.) | transition, rising (ps) | 140.9 | 63.2 | - | 2.23 |
| S1 -> X (comb.) | transition, falling (ps) | 93.8 | 62.3 | - | 1.51 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 320.1 | 332.6 | 308.6 | 0.96 |
| A0 -> X (comb.) | delay, output falling (ps) | 301.0 | 373.0 | 337.0 | 0.81 |
| A0 -> X (comb.) | transition, rising (ps) | 198.2 | 100.8 | - | 1.97 |
| A0 -> X (comb.) | transition, falling (ps) | 125.1 | 102.2 | - | 1.22 |
| A1 -> X (comb.) | delay, output rising (ps) | 317.2 | 328.4 | 303.7 | 0.97 |
| A1 -> X (comb.) | delay, output falling (ps) | 302.6 | 375.1 | 338.4 | 0.81 |
| A1 -> X (comb.) | transition, rising (ps) | 198.0 | 100.4 | - | 1.97 |
| A1 -> X (comb.) | transition, falling (ps) | 125.2 | 102.5 | - | 1.22 |
| A2 -> X (comb.) | delay, output rising (ps) | 340.9 | 329.8 | 320.1 | 1.03 |
| A2 -> X (comb.) | delay, output falling (ps) | 309.4 | 374.3 | 355.9 | 0.83 |
| A2 -> X (comb.) | transition, rising (ps) | 219.8 | 100.8 | - | 2.18 |
| A2 -> X (comb.) | transition, falling (ps) | 121.5 | 102.4 | - | 1.19 |
| A3 -> X (comb.) | delay, output rising (ps) | 338.1 | 325.3 | 315.0 | 1.04 |
| A3 -> X (comb.) | delay, output falling (ps) | 311.1 | 374.8 | 356.6 | 0.83 |
| A3 -> X (comb.) | transition, rising (ps) | 219.7 | 100.5 | - | 2.19 |
| A3 -> X (comb.) | transition, falling (ps) | 121.6 | 102.4 | - | 1.19 |
| S0 -> X (comb.) | delay, output rising (ps) | 398.6 | 375.1 | 375.3 | 1.06 |
| S0 -> X (comb.) | delay, output falling (ps) | 366.7 | 420.1 | 406.1 | 0.87 |
| S0 -> X (comb.) | transition, rising (ps) | 219.8 | 100.8 | - | 2.18 |
| S0 -> X (comb.) | transition, falling (ps) | 121.1 | 102.4 | - | 1.18 |
| S1 -> X (comb.) | delay, output rising (ps) | 261.1 | 239.2 | 238.2 | 1.09 |
| S1 -> X (comb.) | delay, output falling (ps) | 222.1 | 260.1 | 258.7 | 0.85 |
| S1 -> X (comb.) | transition, rising (ps) | 218.4 | 99.0 | - | 2.21 |
| S1 -> X (comb.) | transition, falling (ps) | 153.9 | 100.3 | - | 1.53 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 12.53 | 11.96 | 1.05 |
| internal energy A0 -> X falling (fJ) | 13.11 | 13.85 | 0.95 |
| internal energy A1 -> X rising (fJ) | 10.80 | 10.15 | 1.06 |
| internal energy A1 -> X falling (fJ) | 14.80 | 15.52 | 0.95 |
| internal energy A2 -> X rising (fJ) | 14.06 | 10.69 | 1.32 |
| internal energy A2 -> X falling (fJ) | 13.84 | 14.86 | 0.93 |
| internal energy A3 -> X rising (fJ) | 12.34 | 9.03 | 1.37 |
| internal energy A3 -> X falling (fJ) | 15.53 | 16.36 | 0.95 |
| internal energy S0 -> X rising (fJ) | 19.75 | 14.99 | 1.32 |
| internal energy S0 -> X falling (fJ) | 21.66 | 20.60 | 1.05 |
| internal energy S1 -> X rising (fJ) | 12.38 | 10.25 | 1.21 |
| internal energy S1 -> X falling (fJ) | 8.71 | 12.35 | 0.71 |
| leakage, mean over input states (nW) | 0.392 | 0.341 | 1.15 |
| input capacitance A0 (fF) | 3.67 | 2.67 | 1.38 |
| input capacitance A1 (fF) | 3.57 | 2.88 | 1.24 |
| input capacitance A2 (fF) | 3.44 | 2.89 | 1.19 |
| input capacitance A3 (fF) | 3.44 | 2.73 | 1.26 |
| input capacitance S0 (fF) | 9.87 | 7.59 | 1.30 |
| input capacitance S1 (fF) | 7.42 | 4.95 | 1.50 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 10.24 | 9.73 | 1.05 |
| internal energy A0 -> X falling (fJ) | 10.73 | 11.24 | 0.95 |
| internal energy A1 -> X rising (fJ) | 8.91 | 8.28 | 1.08 |
| internal energy A1 -> X falling (fJ) | 12.04 | 12.57 | 0.96 |
| internal energy A2 -> X rising (fJ) | 11.50 | 8.80 | 1.31 |
| internal energy A2 -> X falling (fJ) | 11.20 | 12.07 | 0.93 |
| internal energy A3 -> X rising (fJ) | 10.17 | 7.50 | 1.36 |
| internal energy A3 -> X falling (fJ) | 12.51 | 13.23 | 0.95 |
| internal energy S0 -> X rising (fJ) | 15.95 | 12.13 | 1.31 |
| internal energy S0 -> X falling (fJ) | 17.53 | 16.68 | 1.05 |
| internal energy S1 -> X rising (fJ) | 10.03 | 8.11 | 1.24 |
| internal energy S1 -> X falling (fJ) | 7.00 | 9.79 | 0.72 |
| leakage, mean over input states (nW) | 2.378 | 2.310 | 1.03 |
| input capacitance A0 (fF) | 3.49 | 2.52 | 1.39 |
| input capacitance A1 (fF) | 3.39 | 2.74 | 1.24 |
| input capacitance A2 (fF) | 3.26 | 2.75 | 1.18 |
| input capacitance A3 (fF) | 3.25 | 2.58 | 1.26 |
| input capacitance S0 (fF) | 9.31 | 7.13 | 1.31 |
| input capacitance S1 (fF) | 7.07 | 4.70 | 1.50 |

## Critical charge

**Pending.** The strike campaigns at typ (sg13g2_mux4_1: 512, sl_mux4_1: 480 (node, state, drain) cases, every input state) were over this build's budget; run `siloop datasheet sl_mux4_1` (no budget) to measure them.
