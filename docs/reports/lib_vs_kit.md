# siloop lib vs the kit's own Liberty (typ, 1.20 V, 25 C)

Kit cells extracted from `sg13g2_stdcell.gds` by Magic (R and C, every capacitor once) and characterised by `siloop lib`'s engine (the code path our cells take), compared entry by entry with `sg13g2_stdcell_typ_1p20V_25C.lib` at the kit's own index points. Made by `siloop kitcompare` (with docs/reports/lib_vs_kit.json, the record the tests judge); relative error |ours - kit| / |kit|, setup/hold and min_pulse_width |ours - kit| in ps.

| cell | delay median / worst | transition median / worst | pin_cap median / worst | internal_power median / worst | clock_power median / worst | setup_hold median / worst | min_pulse_width median / worst | ngspice runs |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 4.9 % / 12.2 % | 5.3 % / 18.2 % | 7.5 % / 8.5 % | 8.6 % / 56.9 % | - | - | - | 4 |
| sg13g2_nor2_1 | 3.9 % / 14.9 % | 3.4 % / 18.2 % | 11.7 % / 12.0 % | 24.3 % / 130.1 % | - | - | - | 7 |
| sg13g2_mux2_1 | 1.6 % / 12.5 % | 0.2 % / 25.9 % | 7.8 % / 31.6 % | 17.3 % / 120.3 % | - | - | - | 13 |
| sg13g2_dfrbpq_1 | 4.5 % / 24.2 % | 0.3 % / 25.1 % | 13.5 % / 23.3 % | 2.1 % / 71.3 % | 25.0 % / 200.8 % | 34.6 / 137.2 ps | 1120.3 / 3683.0 ps | 289 |
| sg13g2_ebufn_2 | 3.4 % / 309.2 % | 0.5 % / 14.4 % | 10.2 % / 20.5 % | 53.5 % / 2204.5 % | - | - | - | 8 |
| **all** | 2.8 % / 309.2 % | 0.4 % / 25.9 % | 8.8 % / 31.6 % | 17.5 % / 2204.5 % | 25.0 % / 200.8 % | 34.6 / 137.2 ps | 1120.3 / 3683.0 ps | |

Aims (issue 7): delay and transition median within 5 %, pin capacitance within 5 %.
Methods: input ramps linear (Liberty slew / (0.8 - 0.2)); delay 50 %-50 %; transition at the kit file's slew thresholds; internal energy = VDD (Q_VDD + Q_VSS) / 2 - C_load VDD^2 / 2 less leakage; pin capacitance = input charge during the input ramp / VDD, averaged over the grid; setup/hold = smallest margin with clock->Q at most 10 % above its ample-margin value; tristate disable = enable pin 50 % to output current below 10 % (output held at VDD/2).

## The extraction: every capacitor once (issue 20)

Magic 8.3.629's R+C output (`extresist`, `ext2spice extresist on`) counts a port net's coupling
capacitors twice: it moves each to ground on both nets and still writes it as a coupling where
the net keeps its name; an internal net's couplings become ground. On sl_inv_1, net A is 1.092 fF
in all in that netlist against 0.669 fF in Magic's C-only netlist of the same `.ext`; on sl_dff_1
the ports gain 9-27 % and the internal nets lose up to 21 % (`tests/test_rcmerge.py`). The
characteriser now takes Magic's resistors and its C-only capacitors, each once
(`src/siloop/verify/rcmerge.py`): every net's total is the C-only extraction's. Pin capacitance
from the engine on the kit cells (`bench/lib_pincap_netlists.py`, 2026-12-18), ratio to the kit
Liberty:

| netlist | sg13g2_inv_1 A | sg13g2_nand2_1 A, B |
|---|---|---|
| R+C, every capacitor once (used) | 0.91-0.94 | 0.91-0.98 |
| R+C as Magic writes it (before) | 0.98-1.00 | 1.00-1.10 |
| Magic C-only | 0.92-0.94 | 0.91-0.98 |
| kit schematic, pre_layout=1 (the model's estimated parasitics) | 1.11-1.12 | 1.04-1.11 |
| kit schematic, pre_layout=0 | 0.78-0.80 | 0.73-0.79 |

The double count brought inv_1 and nor2_1 within 5 % of the kit by an error; counted once they
read 7-12 % under it. The kit Liberty lies between the extraction and the schematic with the
model's own estimated parasitics; the extraction with those on as well (pre_layout=1) reads
17-26 % over it. We keep the netlist that counts each capacitor once and do not tune it toward
the kit; the misses stand in docs/unmet.md.

## Where we differ from the kit, and why we did not tune it away

- **Pin capacitance** misses the 5 % aim on every cell here (the table above for inv_1; mux2_1,
  dfrbpq_1 and ebufn_2 most, up to 32 %, 23 % and 21 %): on mux2_1 and dfrbpq_1 the extraction
  sees the long A1 and RESET_B wires that the kit's numbers do not. docs/unmet.md lists them.
- **Clock->Q** of dfrbpq_1 lies below the kit's at every point (an offset, not a slope).
- **Setup** is larger than the kit's, most at the slowest data slew: our criterion (clock->Q no
  more than 10 % above its ample-margin value, data 50 % to clock 50 %, to 2 ps) is stricter than
  whatever the kit used.
- **Clock power** (dfrbpq_1's clock and data pin energies with Q held, per state): the rising
  clock edges and the falling edge with D = Q = 0 lie within 4 % of the kit's (10.8-11.2 fJ at the
  fastest slew). The kit's falling edge with D = Q = 1 (21.1 fJ) equals its D = 1, Q = 0 one (20.7
  fJ), an edge on which the master flips, which with D = Q it cannot; ours is 11.6 fJ, the D = Q = 0
  edge's twin, and the independent bench (docs/reports/libcheck.md) measures the same on our own
  flip-flops. The data pin's energies are 25-30 % above the kit's with the clock low, and 2.5 to 3 times
  its 1.1-1.5 fJ with the clock high (2.7-4.4 fJ: D's input stage alone).
- **min_pulse_width**: at the fastest clock slew 81 / 165 ps (high / low) against the kit's 93 /
  131 ps; at the slower slews the kit gives 0.99 x the clock's ramp time (a pulse that reaches the
  rail), ours the criterion's width (a pulse of the same edge rate that turns back before the rail
  still captures): 284-574 ps against 852-4138 ps.
- **Internal power** follows one convention for every arc (rails averaged, load's C V^2/2 removed,
  leakage removed); the kit's tristate and slow-slew entries differ most (small numbers).


Made by `siloop kitcompare` on 2026-12-21 (tree of 30596dd with changes); inputs 669d812b384b2c8c, sha256 257a22a1015babdd.
