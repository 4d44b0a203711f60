# Critical charge of sl_dff_1

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_78_96 | Q=0 CLK=1 | nmos | 25.5 | 5/100 | 1.23 |
| a_484_96 | Q=0 CLK=0 | nmos | 26.6 | 5/100 | 1.28 |
| a_78_96 | Q=1 CLK=1 | pmos | 32.5 | 5/100 | 1.56 |
| a_484_96 | Q=1 CLK=0 | pmos | 33.8 | 5/100 | 1.62 |
| a_418_280 | Q=1 CLK=0 | nmos | 40.8 | 5/100 | 1.96 |
| a_572_60 | Q=1 CLK=1 | nmos | 42.4 | 5/100 | 2.04 |
| a_418_280 | Q=0 CLK=0 | pmos | 50.0 | 5/100 | 2.40 |
| a_572_60 | Q=0 CLK=1 | pmos | 52.1 | 5/100 | 2.51 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_78_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_572_60 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_214_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_484_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_214_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_418_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_78_96 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_572_60 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_214_280 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_484_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_214_280 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_418_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |

Minimum 25.5 fC over 24 (node, state, drain) cases; 16 not sensitive.

## slow (mos_ss, 1.08 V, 125 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_78_96 | Q=0 CLK=1 | nmos | 19.4 | 5/100 | 0.93 |
| a_484_96 | Q=0 CLK=0 | nmos | 20.3 | 5/100 | 0.97 |
| a_78_96 | Q=1 CLK=1 | pmos | 23.0 | 5/100 | 1.11 |
| a_484_96 | Q=1 CLK=0 | pmos | 24.1 | 5/100 | 1.16 |
| a_418_280 | Q=1 CLK=0 | nmos | 30.0 | 5/100 | 1.44 |
| a_572_60 | Q=1 CLK=1 | nmos | 31.4 | 5/100 | 1.51 |
| a_418_280 | Q=0 CLK=0 | pmos | 33.4 | 5/100 | 1.61 |
| a_572_60 | Q=0 CLK=1 | pmos | 35.4 | 5/100 | 1.70 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_78_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_572_60 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_214_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_484_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_214_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_418_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_78_96 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_572_60 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_214_280 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_484_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_214_280 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_418_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |

Minimum 19.4 fC over 24 (node, state, drain) cases; 16 not sensitive.

## fast (mos_ff, 1.32 V, -40 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_78_96 | Q=0 CLK=1 | nmos | 35.0 | 5/100 | 1.68 |
| a_484_96 | Q=0 CLK=0 | nmos | 36.4 | 5/100 | 1.75 |
| a_78_96 | Q=1 CLK=1 | pmos | 43.0 | 5/100 | 2.07 |
| a_484_96 | Q=1 CLK=0 | pmos | 44.6 | 5/100 | 2.14 |
| a_418_280 | Q=1 CLK=0 | nmos | 57.2 | 5/100 | 2.75 |
| a_572_60 | Q=1 CLK=1 | nmos | 58.7 | 5/100 | 2.82 |
| a_418_280 | Q=0 CLK=0 | pmos | 69.0 | 5/100 | 3.32 |
| a_572_60 | Q=0 CLK=1 | pmos | 71.2 | 5/100 | 3.42 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_78_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_572_60 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_214_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_484_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_214_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_418_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_78_96 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_572_60 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_214_280 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_484_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_214_280 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_418_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |

Minimum 35.0 fC over 24 (node, state, drain) cases; 16 not sensitive.

Made by `siloop strike sl_dff_1 --corner typ,slow,fast` on 2026-12-18 (tree of b79ab76); inputs 39ebab668e977041, sha256 0e2ae6111d39a0f5.
