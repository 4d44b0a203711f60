# Critical charge of sl_dff_1

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_78_96 | Q=0 CLK=1 | nmos | 24.2 | 5/100 | 1.17 |
| a_484_96 | Q=0 CLK=0 | nmos | 25.3 | 5/100 | 1.21 |
| a_78_96 | Q=1 CLK=1 | pmos | 30.9 | 5/100 | 1.49 |
| a_484_96 | Q=1 CLK=0 | pmos | 32.2 | 5/100 | 1.55 |
| a_418_280 | Q=1 CLK=0 | nmos | 38.0 | 5/100 | 1.83 |
| a_572_60 | Q=1 CLK=1 | nmos | 40.2 | 5/100 | 1.93 |
| a_418_280 | Q=0 CLK=0 | pmos | 46.7 | 5/100 | 2.25 |
| a_572_60 | Q=0 CLK=1 | pmos | 49.5 | 5/100 | 2.38 |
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

Minimum 24.2 fC over 24 (node, state, drain) cases; 16 not sensitive.

## slow (mos_ss, 1.08 V, 125 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_78_96 | Q=0 CLK=1 | nmos | 18.2 | 5/100 | 0.88 |
| a_484_96 | Q=0 CLK=0 | nmos | 19.0 | 5/100 | 0.92 |
| a_78_96 | Q=1 CLK=1 | pmos | 21.6 | 5/100 | 1.04 |
| a_484_96 | Q=1 CLK=0 | pmos | 22.6 | 5/100 | 1.09 |
| a_418_280 | Q=1 CLK=0 | nmos | 27.4 | 5/100 | 1.32 |
| a_572_60 | Q=1 CLK=1 | nmos | 29.4 | 5/100 | 1.41 |
| a_418_280 | Q=0 CLK=0 | pmos | 30.9 | 5/100 | 1.48 |
| a_572_60 | Q=0 CLK=1 | pmos | 33.2 | 5/100 | 1.60 |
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

Minimum 18.2 fC over 24 (node, state, drain) cases; 16 not sensitive.

## fast (mos_ff, 1.32 V, -40 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_78_96 | Q=0 CLK=1 | nmos | 33.5 | 5/100 | 1.61 |
| a_484_96 | Q=0 CLK=0 | nmos | 35.0 | 5/100 | 1.68 |
| a_78_96 | Q=1 CLK=1 | pmos | 41.3 | 5/100 | 1.98 |
| a_484_96 | Q=1 CLK=0 | pmos | 42.8 | 5/100 | 2.06 |
| a_418_280 | Q=1 CLK=0 | nmos | 54.3 | 5/100 | 2.61 |
| a_572_60 | Q=1 CLK=1 | nmos | 56.6 | 5/100 | 2.72 |
| a_418_280 | Q=0 CLK=0 | pmos | 65.5 | 5/100 | 3.15 |
| a_572_60 | Q=0 CLK=1 | pmos | 68.3 | 5/100 | 3.28 |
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

Minimum 33.5 fC over 24 (node, state, drain) cases; 16 not sensitive.
