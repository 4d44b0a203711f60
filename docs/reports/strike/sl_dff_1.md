# Critical charge of sl_dff_1

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_262_280 | Q=0 CLK=1 | nmos | 24.0 | 5/100 | 1.15 |
| a_1066_96 | Q=0 CLK=0 | nmos | 24.1 | 5/100 | 1.16 |
| a_262_280 | Q=1 CLK=1 | pmos | 30.6 | 5/100 | 1.47 |
| a_1066_96 | Q=1 CLK=0 | pmos | 30.9 | 5/100 | 1.48 |
| a_1001_280 | Q=1 CLK=0 | nmos | 36.6 | 5/100 | 1.76 |
| a_328_96 | Q=1 CLK=1 | nmos | 40.2 | 5/100 | 1.93 |
| a_1001_280 | Q=0 CLK=0 | pmos | 45.5 | 5/100 | 2.19 |
| a_328_96 | Q=0 CLK=1 | pmos | 49.5 | 5/100 | 2.38 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_328_96 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_262_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_126_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_126_96 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_1066_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_1001_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_328_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_262_280 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_126_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_126_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_1066_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_1001_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |

Minimum 24.0 fC over 24 (node, state, drain) cases; 16 not sensitive.

## slow (mos_ss, 1.08 V, 125 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_1066_96 | Q=0 CLK=0 | nmos | 18.0 | 5/100 | 0.86 |
| a_262_280 | Q=0 CLK=1 | nmos | 18.0 | 5/100 | 0.87 |
| a_262_280 | Q=1 CLK=1 | pmos | 21.3 | 5/100 | 1.03 |
| a_1066_96 | Q=1 CLK=0 | pmos | 21.5 | 5/100 | 1.03 |
| a_1001_280 | Q=1 CLK=0 | nmos | 26.2 | 5/100 | 1.26 |
| a_328_96 | Q=1 CLK=1 | nmos | 29.5 | 5/100 | 1.42 |
| a_1001_280 | Q=0 CLK=0 | pmos | 29.8 | 5/100 | 1.43 |
| a_328_96 | Q=0 CLK=1 | pmos | 33.3 | 5/100 | 1.60 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_328_96 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_262_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_126_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_126_96 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_1066_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_1001_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_328_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_262_280 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_126_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_126_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_1066_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_1001_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |

Minimum 18.0 fC over 24 (node, state, drain) cases; 16 not sensitive.

## fast (mos_ff, 1.32 V, -40 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_262_280 | Q=0 CLK=1 | nmos | 33.3 | 5/100 | 1.60 |
| a_1066_96 | Q=0 CLK=0 | nmos | 33.6 | 5/100 | 1.62 |
| a_262_280 | Q=1 CLK=1 | pmos | 40.8 | 5/100 | 1.96 |
| a_1066_96 | Q=1 CLK=0 | pmos | 41.5 | 5/100 | 1.99 |
| a_1001_280 | Q=1 CLK=0 | nmos | 52.7 | 5/100 | 2.53 |
| a_328_96 | Q=1 CLK=1 | nmos | 56.6 | 5/100 | 2.72 |
| a_1001_280 | Q=0 CLK=0 | pmos | 64.2 | 5/100 | 3.08 |
| a_328_96 | Q=0 CLK=1 | pmos | 68.6 | 5/100 | 3.30 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_328_96 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_262_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_126_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_126_96 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_1066_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_1001_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_328_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_262_280 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_126_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_126_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_1066_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_1001_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |

Minimum 33.3 fC over 24 (node, state, drain) cases; 16 not sensitive.
