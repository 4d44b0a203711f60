# Critical charge of sl_inv_1

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| Y | A=0 | nmos | 28.0 | 5/100 | 1.34 |
| Y | A=1 | pmos | 35.6 | 5/100 | 1.71 |

Minimum 28.0 fC over 2 (node, state, drain) cases; 0 not sensitive.

## slow (mos_ss, 1.08 V, 125 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| Y | A=0 | nmos | 18.0 | 5/100 | 0.86 |
| Y | A=1 | pmos | 21.5 | 5/100 | 1.03 |

Minimum 18.0 fC over 2 (node, state, drain) cases; 0 not sensitive.

## fast (mos_ff, 1.32 V, -40 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| Y | A=0 | nmos | 44.4 | 5/100 | 2.13 |
| Y | A=1 | pmos | 53.8 | 5/100 | 2.59 |

Minimum 44.4 fC over 2 (node, state, drain) cases; 0 not sensitive.

Made by `siloop strike sl_inv_1 --corner typ,slow,fast` on 2026-12-18 (tree of b79ab76); inputs cd008b2100d008b9, sha256 fa68ab84930c2c66.
