# Critical charge of sl_nor2_1

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| Y | A=0 B=0 | nmos | 17.8 | 5/100 | 0.85 |
| Y | A=0 B=1 | pmos | 36.6 | 5/100 | 1.76 |
| Y | A=1 B=0 | pmos | 37.1 | 5/100 | 1.78 |
| a_202_688 | A=1 B=0 | pmos | 37.7 | 5/100 | 1.81 |
| Y | A=1 B=1 | pmos | 66.2 | 5/100 | 3.18 |

Minimum 17.8 fC over 5 (node, state, drain) cases; 0 not sensitive.

Made by `siloop strike sl_nor2_1 --corner typ` on 2026-12-18 (tree of b79ab76); inputs dcc856a0abe83367, sha256 0b9ac782f9abc977.
