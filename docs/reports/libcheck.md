# The Liberty beside an independent bench

Written by `siloop libcheck` (tests/test_libcheck.py writes it to build/reports/ and compares).
The bench (`src/siloop/verify/libcheck/`) shares no code with the characteriser: its own
Liberty reader, decks, stimulus (linear ramps of slew / 0.6), Gear integration and
measurement in Python, on each cell's Magic C-only extraction (every capacitor once; the
characteriser's R+C netlist is not shared). Per cell it simulates one arc at the two ends of
its table (a multiplexer's select arc, per state; a tristate cell's data, enable and disable
arcs; a flip-flop's clock arc, setup and hold, its clock pin's energy per (D, Q) state and its
data pin's per clock level, its minimum high and low clock pulse), every arc from that pin for
its capacitance, and every input state (DC, or stored states held 2 us) for function,
three_state and leakage.

Limits, relative to the bench: delay 10 %, transition 10 %, capacitance 10 %, power 25 % or 0.25 fJ, leakage 25 %, constraint 25 % or 20 ps (a leakage also within 1 pA x VDD: below ngspice's
absolute current tolerance a leakage is not told from zero; an energy within 0.25 fJ: a
flip-flop's data edge with the clock high is a fraction of a fJ, of either sign).

## typ

26 of 26 cells pass; 801 entries judged, 0 failing.

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sl_and2_1 | combinational | X <- A combinational | 24 | 0.8 % | 0.8 % | 4.0 % | 0.5 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_buf_2 | combinational | X <- A combinational | 22 | 1.0 % | 1.4 % | 4.6 % | 0.6 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_buf_4 | combinational | X <- A combinational | 22 | 1.1 % | 1.7 % | 4.0 % | 0.4 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_decap_4 | nopins | - | 1 | - | - | - | - | 0.0 % | - | - | 0 of 0 | pass |
| sl_dff_1 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 69 | 0.8 % | 1.9 % | 3.2 % | 41.5 % | 5.9 % | 2.1 % | 0.6 % | 8 of 8 | pass |
| sl_dff_2 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 69 | 0.7 % | 2.5 % | 3.3 % | 29.8 % | 5.1 % | 3.3 % | 1.7 % | 8 of 8 | pass |
| sl_ebuf_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.3 % | 0.8 % | 4.7 % | 0.9 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_ebuf_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 4.6 % | 1.7 % | 3.0 % | 1.0 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_ebuf_8 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 5.6 % | 3.7 % | 3.1 % | 1.7 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_einv_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 4.3 % | 5.6 % | 3.4 % | 1.1 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_einv_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 4.8 % | 3.5 % | 2.1 % | 2.4 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_fill_1 | nopins | - | 1 | - | - | - | - | 0.0 % | - | - | 0 of 0 | pass |
| sl_fill_2 | nopins | - | 1 | - | - | - | - | - | - | - | 0 of 0 | pass |
| sl_fill_4 | nopins | - | 1 | - | - | - | - | - | - | - | 0 of 0 | pass |
| sl_inv_1 | combinational | Y <- A combinational | 22 | 1.4 % | 1.2 % | 0.5 % | 1.6 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_inv_2 | combinational | Y <- A combinational | 22 | 1.5 % | 2.7 % | 0.4 % | 3.3 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_inv_4 | combinational | Y <- A combinational | 22 | 2.4 % | 3.4 % | 0.6 % | 3.9 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux2_1 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.7 % | 0.9 % | 6.2 % | 0.4 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux2_2 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.8 % | 1.1 % | 6.5 % | 0.4 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux2_4 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.9 % | 1.8 % | 6.2 % | 0.4 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux4_1 | combinational | X <- S0 combinational when !A0 & !A1 & A2 & !A3 & S1 | 84 | 1.0 % | 1.7 % | 5.1 % | 0.3 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_nor2_1 | combinational | Y <- A combinational | 24 | 1.5 % | 0.6 % | 1.5 % | 1.0 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_nor3_1 | combinational | Y <- A combinational | 28 | 1.6 % | 0.6 % | 1.8 % | 1.1 % | 0.1 % | - | - | 3 of 3 | pass |
| sl_nor4_1 | combinational | Y <- A combinational | 36 | 1.6 % | 0.7 % | 2.0 % | 9.6 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_tiehi | constant | - | 2 | - | - | - | - | 0.0 % | - | - | 1 of 1 | pass |
| sl_tielo | constant | - | 2 | - | - | - | - | 0.0 % | - | - | 1 of 1 | pass |

Failing entries:

No entry fails.

## slow

24 of 26 cells pass; 801 entries judged, 2 failing.

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sl_and2_1 | combinational | X <- A combinational | 24 | 0.6 % | 0.5 % | 3.2 % | 0.2 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_buf_2 | combinational | X <- A combinational | 22 | 0.7 % | 0.6 % | 3.5 % | 0.2 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_buf_4 | combinational | X <- A combinational | 22 | 0.8 % | 1.0 % | 2.5 % | 0.5 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_decap_4 | nopins | - | 1 | - | - | - | - | 0.0 % | - | - | 0 of 0 | pass |
| sl_dff_1 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 69 | 0.5 % | 1.1 % | 1.7 % | 80.2 % | 3.6 % | 0.7 % | 0.4 % | 8 of 8 | pass |
| sl_dff_2 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 69 | 0.4 % | 0.9 % | 1.6 % | 57.0 % | 2.9 % | 2.3 % | 0.8 % | 8 of 8 | pass |
| sl_ebuf_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.2 % | 1.0 % | 3.2 % | 2.1 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_ebuf_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.3 % | 1.8 % | 1.9 % | 3.7 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_ebuf_8 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.1 % | 1.0 % | 1.9 % | 8.8 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_einv_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 4.1 % | 3.4 % | 2.9 % | 2.5 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_einv_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.8 % | 2.8 % | 1.2 % | 6.0 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_fill_1 | nopins | - | 1 | - | - | - | - | - | - | - | 0 of 0 | pass |
| sl_fill_2 | nopins | - | 1 | - | - | - | - | - | - | - | 0 of 0 | pass |
| sl_fill_4 | nopins | - | 1 | - | - | - | - | - | - | - | 0 of 0 | pass |
| sl_inv_1 | combinational | Y <- A combinational | 22 | 1.2 % | 0.4 % | 0.6 % | 0.7 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_inv_2 | combinational | Y <- A combinational | 22 | 1.2 % | 1.2 % | 0.9 % | 1.3 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_inv_4 | combinational | Y <- A combinational | 22 | 1.8 % | 1.5 % | 0.9 % | 2.2 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux2_1 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.5 % | 0.5 % | 5.6 % | 0.2 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux2_2 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.5 % | 0.7 % | 5.3 % | 0.2 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux2_4 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.6 % | 1.1 % | 4.7 % | 0.4 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_mux4_1 | combinational | X <- S0 combinational when !A0 & !A1 & A2 & !A3 & S1 | 84 | 0.7 % | 1.1 % | 3.4 % | 0.4 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_nor2_1 | combinational | Y <- A combinational | 24 | 1.1 % | 0.5 % | 1.5 % | 1.6 % | 0.0 % | - | - | 3 of 3 | pass |
| sl_nor3_1 | combinational | Y <- A combinational | 28 | 1.2 % | 0.5 % | 1.5 % | 34.8 % | 0.0 % | - | - | 3 of 3 | 1 failing |
| sl_nor4_1 | combinational | Y <- A combinational | 36 | 1.2 % | 0.6 % | 1.6 % | 147.8 % | 0.0 % | - | - | 3 of 3 | 1 failing |
| sl_tiehi | constant | - | 2 | - | - | - | - | 0.0 % | - | - | 1 of 1 | pass |
| sl_tielo | constant | - | 2 | - | - | - | - | 0.0 % | - | - | 1 of 1 | pass |

Failing entries:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sl_nor3_1 | rise_power | internal_power Y <- A | (6,6) | 0.002441 | 0.003743 | 34.8 % | outside the limit |
| sl_nor4_1 | rise_power | internal_power Y <- A | (6,6) | -0.002154 | 0.004506 | 147.8 % | outside the limit |

## Calibration: the same bench on kit cells, against the kit Liberty

Reported beside, not asserted as ours: the kit's tables come from another characteriser
(its own extraction, stimulus and definitions; its internal power is not ours).

### typ

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | combinational | Y <- A combinational | 22 | 13.1 % | 22.0 % | 15.6 % | 14.5 % | 52.6 % | - | - | 3 of 3 | 8 failing |
| sg13g2_nand2_1 | combinational | Y <- A combinational | 24 | 9.7 % | 15.6 % | 16.0 % | 23.5 % | 80.8 % | - | - | 3 of 3 | 6 failing |

Entries outside our limits:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | leakage_power | leakage when A&!Y | - | 82.47 | 54.03 | 52.6 % | outside the limit |
| sg13g2_inv_1 | cell_leakage_power | cell | - | 63 | 45.76 | 37.7 % | outside the limit |
| sg13g2_inv_1 | cell_fall | Y <- A combinational | (0,0) | 0.01988 | 0.01759 | 13.1 % | outside the limit |
| sg13g2_inv_1 | fall_transition | Y <- A combinational | (0,0) | 0.01037 | 0.009413 | 10.1 % | outside the limit |
| sg13g2_inv_1 | rise_transition | Y <- A combinational | (6,6) | 1.667 | 1.445 | 15.4 % | outside the limit |
| sg13g2_inv_1 | fall_transition | Y <- A combinational | (6,6) | 1.43 | 1.172 | 22.0 % | outside the limit |
| sg13g2_inv_1 | rise_capacitance_range | pin A | - | (0.002576, 0.003266) | (0.002235, 0.003094) | 15.3 % | outside the limit |
| sg13g2_inv_1 | fall_capacitance_range | pin A | - | (0.00257, 0.003245) | (0.002224, 0.003094) | 15.6 % | outside the limit |
| sg13g2_nand2_1 | leakage_power | leakage when !A&B | - | 67.78 | 37.48 | 80.8 % | outside the limit |
| sg13g2_nand2_1 | leakage_power | leakage when A*B | - | 164.8 | 108.1 | 52.5 % | outside the limit |
| sg13g2_nand2_1 | cell_leakage_power | cell | - | 81.25 | 55.48 | 46.4 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- A combinational | (6,6) | 1.671 | 1.447 | 15.4 % | outside the limit |
| sg13g2_nand2_1 | fall_transition | Y <- A combinational | (6,6) | 2.04 | 1.764 | 15.6 % | outside the limit |
| sg13g2_nand2_1 | rise_capacitance_range | pin A | - | (0.002602, 0.003197) | (0.002243, 0.003307) | 16.0 % | outside the limit |

### slow

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | combinational | Y <- A combinational | 22 | 13.8 % | 21.7 % | 12.1 % | 34.3 % | 2.6 % | - | - | 3 of 3 | 9 failing |
| sg13g2_nand2_1 | combinational | Y <- A combinational | 24 | 10.4 % | 13.1 % | 15.2 % | 43.1 % | 8.4 % | - | - | 3 of 3 | 4 failing |

Entries outside our limits:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | Y <- A combinational | (0,0) | 0.02763 | 0.02428 | 13.8 % | outside the limit |
| sg13g2_inv_1 | cell_fall | Y <- A combinational | (6,6) | 2.582 | 2.296 | 12.4 % | outside the limit |
| sg13g2_inv_1 | rise_transition | Y <- A combinational | (6,6) | 2.211 | 1.955 | 13.1 % | outside the limit |
| sg13g2_inv_1 | fall_transition | Y <- A combinational | (6,6) | 1.949 | 1.601 | 21.7 % | outside the limit |
| sg13g2_inv_1 | rise_power | internal_power Y <- A | (6,6) | 0.001225 | 0.001785 | 31.4 % | outside the limit |
| sg13g2_inv_1 | fall_power | internal_power Y <- A | (6,6) | 0.001306 | 0.001987 | 34.3 % | outside the limit |
| sg13g2_inv_1 | rise_capacitance | pin A | - | 0.002759 | 0.002493 | 10.7 % | outside the limit |
| sg13g2_inv_1 | rise_capacitance_range | pin A | - | (0.0024, 0.003033) | (0.002142, 0.002976) | 12.1 % | outside the limit |
| sg13g2_inv_1 | fall_capacitance_range | pin A | - | (0.002383, 0.002971) | (0.002132, 0.002976) | 11.8 % | outside the limit |
| sg13g2_nand2_1 | cell_fall | Y <- A combinational | (6,6) | 3.412 | 3.091 | 10.4 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- A combinational | (6,6) | 2.215 | 1.959 | 13.1 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- A | (6,6) | 0.001238 | 0.002177 | 43.1 % | outside the limit |
| sg13g2_nand2_1 | rise_capacitance_range | pin A | - | (0.002429, 0.002999) | (0.002109, 0.003189) | 15.2 % | outside the limit |

