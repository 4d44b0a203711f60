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
| A0 -> X (comb.) | delay, output rising (ps) | 210.9 | 213.5 | 203.7 | 0.99 |
| A0 -> X (comb.) | delay, output falling (ps) | 198.9 | 241.8 | 225.0 | 0.82 |
| A0 -> X (comb.) | transition, rising (ps) | 126.9 | 64.4 | - | 1.97 |
| A0 -> X (comb.) | transition, falling (ps) | 77.5 | 64.0 | - | 1.21 |
| A1 -> X (comb.) | delay, output rising (ps) | 209.2 | 211.3 | 201.8 | 0.99 |
| A1 -> X (comb.) | delay, output falling (ps) | 199.8 | 242.9 | 225.4 | 0.82 |
| A1 -> X (comb.) | transition, rising (ps) | 126.8 | 64.2 | - | 1.97 |
| A1 -> X (comb.) | transition, falling (ps) | 77.5 | 64.1 | - | 1.21 |
| A2 -> X (comb.) | delay, output rising (ps) | 226.9 | 211.0 | 210.1 | 1.08 |
| A2 -> X (comb.) | delay, output falling (ps) | 206.0 | 241.7 | 235.5 | 0.85 |
| A2 -> X (comb.) | transition, rising (ps) | 141.9 | 64.4 | - | 2.21 |
| A2 -> X (comb.) | transition, falling (ps) | 75.3 | 63.9 | - | 1.18 |
| A3 -> X (comb.) | delay, output rising (ps) | 225.4 | 208.5 | 207.7 | 1.08 |
| A3 -> X (comb.) | delay, output falling (ps) | 206.9 | 241.9 | 235.8 | 0.86 |
| A3 -> X (comb.) | transition, rising (ps) | 141.9 | 64.2 | - | 2.21 |
| A3 -> X (comb.) | transition, falling (ps) | 75.4 | 64.0 | - | 1.18 |
| S0 -> X (comb.) | delay, output rising (ps) | 266.7 | 243.3 | 246.7 | 1.10 |
| S0 -> X (comb.) | delay, output falling (ps) | 244.5 | 273.4 | 268.0 | 0.89 |
| S0 -> X (comb.) | transition, rising (ps) | 142.0 | 64.4 | - | 2.21 |
| S0 -> X (comb.) | transition, falling (ps) | 74.9 | 63.9 | - | 1.17 |
| S1 -> X (comb.) | delay, output rising (ps) | 175.9 | 160.0 | 161.1 | 1.10 |
| S1 -> X (comb.) | delay, output falling (ps) | 148.4 | 173.7 | 174.4 | 0.85 |
| S1 -> X (comb.) | transition, rising (ps) | 141.0 | 63.2 | - | 2.23 |
| S1 -> X (comb.) | transition, falling (ps) | 93.9 | 62.3 | - | 1.51 |

### slow

| arc | quantity | ours | kit (same engine) | kit Liberty | ours / kit |
|---|---|---|---|---|---|
| A0 -> X (comb.) | delay, output rising (ps) | 322.0 | 332.6 | 308.6 | 0.97 |
| A0 -> X (comb.) | delay, output falling (ps) | 303.5 | 373.0 | 337.0 | 0.81 |
| A0 -> X (comb.) | transition, rising (ps) | 198.4 | 100.8 | - | 1.97 |
| A0 -> X (comb.) | transition, falling (ps) | 125.6 | 102.2 | - | 1.23 |
| A1 -> X (comb.) | delay, output rising (ps) | 319.1 | 328.4 | 303.7 | 0.97 |
| A1 -> X (comb.) | delay, output falling (ps) | 305.1 | 375.1 | 338.4 | 0.81 |
| A1 -> X (comb.) | transition, rising (ps) | 198.2 | 100.4 | - | 1.97 |
| A1 -> X (comb.) | transition, falling (ps) | 125.7 | 102.5 | - | 1.23 |
| A2 -> X (comb.) | delay, output rising (ps) | 346.5 | 329.8 | 320.1 | 1.05 |
| A2 -> X (comb.) | delay, output falling (ps) | 317.0 | 374.3 | 355.9 | 0.85 |
| A2 -> X (comb.) | transition, rising (ps) | 220.1 | 100.8 | - | 2.18 |
| A2 -> X (comb.) | transition, falling (ps) | 122.5 | 102.4 | - | 1.20 |
| A3 -> X (comb.) | delay, output rising (ps) | 343.6 | 325.3 | 315.0 | 1.06 |
| A3 -> X (comb.) | delay, output falling (ps) | 318.7 | 374.8 | 356.6 | 0.85 |
| A3 -> X (comb.) | transition, rising (ps) | 220.0 | 100.5 | - | 2.19 |
| A3 -> X (comb.) | transition, falling (ps) | 122.6 | 102.4 | - | 1.20 |
| S0 -> X (comb.) | delay, output rising (ps) | 402.9 | 375.1 | 375.3 | 1.07 |
| S0 -> X (comb.) | delay, output falling (ps) | 373.4 | 420.1 | 406.1 | 0.89 |
| S0 -> X (comb.) | transition, rising (ps) | 220.1 | 100.8 | - | 2.18 |
| S0 -> X (comb.) | transition, falling (ps) | 121.9 | 102.4 | - | 1.19 |
| S1 -> X (comb.) | delay, output rising (ps) | 261.1 | 239.2 | 238.2 | 1.09 |
| S1 -> X (comb.) | delay, output falling (ps) | 222.1 | 260.1 | 258.7 | 0.85 |
| S1 -> X (comb.) | transition, rising (ps) | 218.6 | 99.0 | - | 2.21 |
| S1 -> X (comb.) | transition, falling (ps) | 154.0 | 100.3 | - | 1.54 |

## Energy, leakage and input capacitance

### typ

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 12.54 | 11.96 | 1.05 |
| internal energy A0 -> X falling (fJ) | 13.35 | 13.85 | 0.96 |
| internal energy A1 -> X rising (fJ) | 10.81 | 10.15 | 1.07 |
| internal energy A1 -> X falling (fJ) | 15.04 | 15.52 | 0.97 |
| internal energy A2 -> X rising (fJ) | 14.07 | 10.69 | 1.32 |
| internal energy A2 -> X falling (fJ) | 14.55 | 14.86 | 0.98 |
| internal energy A3 -> X rising (fJ) | 12.34 | 9.03 | 1.37 |
| internal energy A3 -> X falling (fJ) | 16.24 | 16.36 | 0.99 |
| internal energy S0 -> X rising (fJ) | 19.09 | 14.99 | 1.27 |
| internal energy S0 -> X falling (fJ) | 22.82 | 20.60 | 1.11 |
| internal energy S1 -> X rising (fJ) | 12.29 | 10.25 | 1.20 |
| internal energy S1 -> X falling (fJ) | 8.80 | 12.35 | 0.71 |
| leakage, mean over input states (nW) | 0.392 | 0.341 | 1.15 |
| input capacitance A0 (fF) | 3.67 | 2.67 | 1.38 |
| input capacitance A1 (fF) | 3.56 | 2.88 | 1.23 |
| input capacitance A2 (fF) | 3.43 | 2.89 | 1.18 |
| input capacitance A3 (fF) | 3.42 | 2.73 | 1.25 |
| input capacitance S0 (fF) | 10.50 | 7.59 | 1.38 |
| input capacitance S1 (fF) | 7.29 | 4.95 | 1.47 |

### slow

| quantity | ours | kit (same engine) | ours / kit |
|---|---|---|---|
| internal energy A0 -> X rising (fJ) | 10.25 | 9.73 | 1.05 |
| internal energy A0 -> X falling (fJ) | 10.93 | 11.24 | 0.97 |
| internal energy A1 -> X rising (fJ) | 8.92 | 8.28 | 1.08 |
| internal energy A1 -> X falling (fJ) | 12.23 | 12.57 | 0.97 |
| internal energy A2 -> X rising (fJ) | 11.51 | 8.80 | 1.31 |
| internal energy A2 -> X falling (fJ) | 11.78 | 12.07 | 0.98 |
| internal energy A3 -> X rising (fJ) | 10.17 | 7.50 | 1.36 |
| internal energy A3 -> X falling (fJ) | 13.09 | 13.23 | 0.99 |
| internal energy S0 -> X rising (fJ) | 15.41 | 12.13 | 1.27 |
| internal energy S0 -> X falling (fJ) | 18.46 | 16.68 | 1.11 |
| internal energy S1 -> X rising (fJ) | 9.96 | 8.11 | 1.23 |
| internal energy S1 -> X falling (fJ) | 7.08 | 9.79 | 0.72 |
| leakage, mean over input states (nW) | 2.378 | 2.310 | 1.03 |
| input capacitance A0 (fF) | 3.49 | 2.52 | 1.38 |
| input capacitance A1 (fF) | 3.38 | 2.74 | 1.23 |
| input capacitance A2 (fF) | 3.25 | 2.75 | 1.18 |
| input capacitance A3 (fF) | 3.24 | 2.58 | 1.25 |
| input capacitance S0 (fF) | 9.94 | 7.13 | 1.39 |
| input capacitance S1 (fF) | 6.94 | 4.70 | 1.48 |

## Critical charge

**Pending.** The strike campaigns at typ (sg13g2_mux4_1: 512, sl_mux4_1: 480 (node, state, drain) cases, every input state) were over this build's budget; run `siloop datasheet sl_mux4_1` (no budget) to measure them.
