# Critical charge of sg13g2_dfrbpq_1

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_298_337 | Q=0 CLK=1 | nmos | 12.2 | 5/100 | 0.59 |
| a_612_127 | Q=0 CLK=1 | nmos | 12.2 | 5/100 | 0.59 |
| a_1583_191 | Q=1 CLK=0 | nmos | 13.0 | 5/100 | 0.63 |
| a_1489_191 | Q=1 CLK=0 | nmos | 13.1 | 5/100 | 0.63 |
| a_298_337 | Q=1 CLK=1 | pmos | 14.5 | 5/100 | 0.70 |
| a_681_505 | Q=1 CLK=1 | pmos | 14.5 | 5/100 | 0.70 |
| a_1840_334 | Q=1 CLK=0 | pmos | 16.2 | 5/100 | 0.78 |
| a_1840_334 | Q=0 CLK=0 | nmos | 16.7 | 5/100 | 0.80 |
| a_1785_429 | Q=0 CLK=0 | pmos | 18.4 | 5/100 | 0.89 |
| a_1583_191 | Q=0 CLK=0 | pmos | 18.4 | 5/100 | 0.89 |
| a_38_114 | Q=0 CLK=1 | nmos | 47.5 | 5/100 | 2.28 |
| a_324_432 | Q=1 CLK=1 | nmos | 53.0 | 5/100 | 2.55 |
| a_1583_191 | Q=1 CLK=1 | nmos | 54.1 | 5/100 | 2.60 |
| a_324_432 | Q=0 CLK=1 | pmos | 67.9 | 5/100 | 3.27 |
| a_1583_191 | Q=0 CLK=1 | pmos | 73.4 | 5/100 | 3.53 |
| a_324_432 | Q=1 CLK=0 | nmos | 87.2 | 5/100 | 4.19 |
| a_38_114 | Q=1 CLK=1 | pmos | 89.0 | 50/100 | 4.28 |
| a_324_432 | Q=0 CLK=0 | pmos | 120.9 | 5/100 | 5.81 |
| a_298_337 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_38_114 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_741_93 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| a_843_236 | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_2250_412 | Q=0 CLK=0 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=0 | pmos | > 1000 | - | - |
| a_1840_334 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_741_93 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_843_236 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| a_2250_412 | Q=0 CLK=1 | nmos | > 1000 | - | - |
| Q | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_1785_429 | Q=0 CLK=1 | pmos | > 1000 | - | - |
| a_298_337 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_38_114 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_741_93 | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_843_236 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| a_2250_412 | Q=1 CLK=0 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=0 | nmos | > 1000 | - | - |
| a_1840_334 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_741_93 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| a_843_236 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_1489_191 | Q=1 CLK=1 | nmos | > 1000 | - | - |
| a_2250_412 | Q=1 CLK=1 | pmos | > 1000 | - | - |
| Q | Q=1 CLK=1 | nmos | > 1000 | - | - |

Minimum 12.2 fC over 42 (node, state, drain) cases; 24 not sensitive.

Made by `siloop strike sg13g2_dfrbpq_1 --corner typ` on 2026-12-18 (tree of b79ab76); inputs d01d077b17eba66e, sha256 52e6b1b2f948acf4.
