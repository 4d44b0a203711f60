# Critical charge of sl_dff_2

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_258_280 | Q=0 CLK=1 | nmos | 24.0 | 5/100 | 1.15 |
| a_1062_96 | Q=0 CLK=0 | nmos | 26.5 | 5/100 | 1.27 |
| a_258_280 | Q=1 CLK=1 | pmos | 30.6 | 5/100 | 1.47 |
| a_1062_96 | Q=1 CLK=0 | pmos | 33.4 | 5/100 | 1.60 |
| a_997_280 | Q=1 CLK=0 | nmos | 37.4 | 5/100 | 1.80 |
| a_324_96 | Q=1 CLK=1 | nmos | 40.2 | 5/100 | 1.93 |
| a_997_280 | Q=0 CLK=0 | pmos | 45.8 | 5/100 | 2.20 |
| a_324_96 | Q=0 CLK=1 | pmos | 49.5 | 5/100 | 2.38 |
| a_258_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_324_96 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_122_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_997_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_1062_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_122_96 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_258_280 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_324_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_122_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_997_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_1062_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_122_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |

Minimum 24.0 fC over 24 (node, state, drain) cases; 16 not sensitive.

## slow (mos_ss, 1.08 V, 125 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_258_280 | Q=0 CLK=1 | nmos | 18.0 | 5/100 | 0.87 |
| a_1062_96 | Q=0 CLK=0 | nmos | 20.0 | 5/100 | 0.96 |
| a_258_280 | Q=1 CLK=1 | pmos | 21.4 | 5/100 | 1.03 |
| a_1062_96 | Q=1 CLK=0 | pmos | 23.6 | 5/100 | 1.14 |
| a_997_280 | Q=1 CLK=0 | nmos | 26.6 | 5/100 | 1.28 |
| a_324_96 | Q=1 CLK=1 | nmos | 29.4 | 5/100 | 1.41 |
| a_997_280 | Q=0 CLK=0 | pmos | 29.9 | 5/100 | 1.44 |
| a_324_96 | Q=0 CLK=1 | pmos | 33.3 | 5/100 | 1.60 |
| a_258_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_324_96 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_122_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_997_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_1062_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_122_96 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_258_280 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_324_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_122_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_997_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_1062_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_122_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |

Minimum 18.0 fC over 24 (node, state, drain) cases; 16 not sensitive.

## fast (mos_ff, 1.32 V, -40 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_258_280 | Q=0 CLK=1 | nmos | 33.2 | 5/100 | 1.60 |
| a_1062_96 | Q=0 CLK=0 | nmos | 36.4 | 5/100 | 1.75 |
| a_258_280 | Q=1 CLK=1 | pmos | 41.1 | 5/100 | 1.97 |
| a_1062_96 | Q=1 CLK=0 | pmos | 44.4 | 5/100 | 2.13 |
| a_997_280 | Q=1 CLK=0 | nmos | 53.8 | 5/100 | 2.59 |
| a_324_96 | Q=1 CLK=1 | nmos | 56.6 | 5/100 | 2.72 |
| a_997_280 | Q=0 CLK=0 | pmos | 64.8 | 5/100 | 3.12 |
| a_324_96 | Q=0 CLK=1 | pmos | 68.6 | 5/100 | 3.30 |
| a_258_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_324_96 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_122_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_997_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_1062_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_122_96 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_258_280 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_324_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_122_96 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_997_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_1062_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_122_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |

Minimum 33.2 fC over 24 (node, state, drain) cases; 16 not sensitive.
