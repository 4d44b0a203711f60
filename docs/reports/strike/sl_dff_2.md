# Critical charge of sl_dff_2

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_72_96 | Q=0 CLK=1 | nmos | 25.5 | 5/100 | 1.23 |
| a_478_96 | Q=0 CLK=0 | nmos | 29.1 | 5/100 | 1.40 |
| a_72_96 | Q=1 CLK=1 | pmos | 32.5 | 5/100 | 1.56 |
| a_478_96 | Q=1 CLK=0 | pmos | 36.4 | 5/100 | 1.75 |
| a_412_280 | Q=1 CLK=0 | nmos | 41.3 | 5/100 | 1.98 |
| a_566_60 | Q=1 CLK=1 | nmos | 42.1 | 5/100 | 2.03 |
| a_412_280 | Q=0 CLK=0 | pmos | 50.0 | 5/100 | 2.40 |
| a_566_60 | Q=0 CLK=1 | pmos | 52.1 | 5/100 | 2.51 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_72_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_566_60 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_210_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_412_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_478_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_210_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_72_96 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_566_60 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_210_280 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_412_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_478_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_210_280 | Q=1 CLK=1 | pmos | > 1000 | - | - |

Minimum 25.5 fC over 24 (node, state, drain) cases; 16 not sensitive.

## slow (mos_ss, 1.08 V, 125 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_72_96 | Q=0 CLK=1 | nmos | 19.4 | 5/100 | 0.93 |
| a_478_96 | Q=0 CLK=0 | nmos | 22.5 | 5/100 | 1.08 |
| a_72_96 | Q=1 CLK=1 | pmos | 23.0 | 5/100 | 1.11 |
| a_478_96 | Q=1 CLK=0 | pmos | 26.3 | 5/100 | 1.27 |
| a_412_280 | Q=1 CLK=0 | nmos | 30.1 | 5/100 | 1.45 |
| a_566_60 | Q=1 CLK=1 | nmos | 31.4 | 5/100 | 1.51 |
| a_412_280 | Q=0 CLK=0 | pmos | 33.4 | 5/100 | 1.60 |
| a_566_60 | Q=0 CLK=1 | pmos | 35.3 | 5/100 | 1.70 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_72_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_566_60 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_210_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_412_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_478_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_210_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_72_96 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_566_60 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_210_280 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_412_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_478_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_210_280 | Q=1 CLK=1 | pmos | > 1000 | - | - |

Minimum 19.4 fC over 24 (node, state, drain) cases; 16 not sensitive.

## fast (mos_ff, 1.32 V, -40 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_72_96 | Q=0 CLK=1 | nmos | 35.0 | 5/100 | 1.68 |
| a_478_96 | Q=0 CLK=0 | nmos | 39.4 | 5/100 | 1.89 |
| a_72_96 | Q=1 CLK=1 | pmos | 43.0 | 5/100 | 2.07 |
| a_478_96 | Q=1 CLK=0 | pmos | 47.7 | 5/100 | 2.29 |
| a_412_280 | Q=1 CLK=0 | nmos | 58.1 | 5/100 | 2.80 |
| a_566_60 | Q=1 CLK=1 | nmos | 58.7 | 5/100 | 2.82 |
| a_412_280 | Q=0 CLK=0 | pmos | 69.4 | 5/100 | 3.33 |
| a_566_60 | Q=0 CLK=1 | pmos | 71.2 | 5/100 | 3.42 |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_72_96 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_566_60 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_210_280 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_412_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_478_96 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_210_280 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_72_96 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_566_60 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_210_280 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_412_280 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_478_96 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_210_280 | Q=1 CLK=1 | pmos | > 1000 | - | - |

Minimum 35.0 fC over 24 (node, state, drain) cases; 16 not sensitive.

Made by `siloop strike sl_dff_2 --corner typ,slow,fast` on 2026-12-18 (tree of b79ab76); inputs b31acfc564de810f, sha256 956d5542b46dfa62.
