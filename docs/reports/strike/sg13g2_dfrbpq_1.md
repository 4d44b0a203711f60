# Critical charge of sg13g2_dfrbpq_1

Magic RC extraction, ngspice, kit PSP models. A double-exponential current pulse on each drain node, from the node to VSS (NMOS drain, node at 1) or from VDD (PMOS drain, node at 0); tau_rise in {5, 20, 50} ps, tau_fall in {100, 200} ps, the worst (smallest) Qcrit is shown with its tau (rise/fall ps). Bisection to 1 % or 0.1 fC. Upset: an output crossing VDD/2 (combinational), or the stored value flipped after the pulse has decayed (flip-flop: both stored values, both clock levels). LET equivalent at a 2 um collection depth (10.4 fC/um per MeV cm2/mg). `> 1000` means no upset at 1000 fC.

## typ (mos_tt, 1.2 V, 25 C)

| node | state | drain | Qcrit (fC) | tau (ps) | LET (MeV cm2/mg) |
|---|---|---|---|---|---|
| a_298_337 | Q=0 CLK=1 | nmos | 11.5 | 5/100 | 0.55 |
| a_612_127 | Q=0 CLK=1 | nmos | 11.7 | 5/100 | 0.56 |
| a_1583_191 | Q=1 CLK=0 | nmos | 12.7 | 5/100 | 0.61 |
| a_1489_191 | Q=1 CLK=0 | nmos | 12.9 | 5/100 | 0.62 |
| a_298_337 | Q=1 CLK=1 | pmos | 13.9 | 5/100 | 0.67 |
| a_681_505 | Q=1 CLK=1 | pmos | 13.9 | 5/100 | 0.67 |
| a_1840_334 | Q=1 CLK=0 | pmos | 15.6 | 5/100 | 0.75 |
| a_1840_334 | Q=0 CLK=0 | nmos | 15.6 | 5/100 | 0.75 |
| a_1785_429 | Q=0 CLK=0 | pmos | 17.9 | 5/100 | 0.86 |
| a_1583_191 | Q=0 CLK=0 | pmos | 17.9 | 5/100 | 0.86 |
| a_324_432 | Q=1 CLK=1 | nmos | 47.2 | 5/100 | 2.27 |
| a_1583_191 | Q=1 CLK=1 | nmos | 48.7 | 5/100 | 2.34 |
| a_38_114 | Q=0 CLK=1 | nmos | 50.0 | 5/100 | 2.40 |
| a_324_432 | Q=0 CLK=1 | pmos | 60.0 | 5/100 | 2.88 |
| a_1583_191 | Q=0 CLK=1 | pmos | 65.2 | 5/100 | 3.13 |
| a_324_432 | Q=1 CLK=0 | nmos | 82.3 | 5/100 | 3.96 |
| a_38_114 | Q=1 CLK=1 | pmos | 90.9 | 50/100 | 4.37 |
| a_324_432 | Q=0 CLK=0 | pmos | 110.7 | 5/100 | 5.32 |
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

Minimum 11.5 fC over 42 (node, state, drain) cases; 24 not sensitive.
