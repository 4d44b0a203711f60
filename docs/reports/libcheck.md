# The Liberty beside an independent bench

Written by `siloop libcheck` (tests/test_libcheck.py writes it to build/reports/ and compares).
The bench (`src/siloop/verify/libcheck/`) shares no code with the characteriser: its own
Liberty reader, decks, stimulus (linear ramps of slew / 0.6), Gear integration and
measurement in Python, on each cell's Magic C-only extraction (every capacitor once; the
characteriser's R+C netlist is not shared). It plans from the cell specs, not from the file:
per cell it simulates every arc of the spec at the two ends of its table (each `when` of a
multiplexer's select, per state; a tristate cell's data, enable and disable arcs; a
flip-flop's clock arc, setup and hold, its clock pin's energy per (D, Q) state and its data
pin's per clock level, its minimum high and low clock pulse), every input pin's capacitance
over every arc from it, and every input state (DC, or stored states held 2 us) for function,
three_state and leakage; and it holds the file's kind, signal pins and arcs to the spec's (an
arc the file lacks is a failed row). The fast corner is not benched (see README).

Limits, relative to the bench: delay 10 %, transition 10 %, capacitance 10 %, power 25 % or 0.25 fJ, leakage 25 %, constraint 25 % or 20 ps (a leakage also within 1 pA x VDD: below ngspice's
absolute current tolerance a leakage is not told from zero; an energy within 0.25 fJ: a
flip-flop's data edge with the clock high is a fraction of a fJ, of either sign).

## typ

26 of 26 cells pass; 1273 entries judged, 0 failing.

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sl_and2_1 | combinational | X <- A combinational; X <- B combinational | 45 | 0.8 % | 0.8 % | 4.2 % | 0.6 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_buf_2 | combinational | X <- A combinational | 25 | 1.0 % | 1.4 % | 4.6 % | 0.6 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_buf_4 | combinational | X <- A combinational | 25 | 1.1 % | 1.7 % | 4.0 % | 0.4 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_decap_4 | nopins | - | 4 | - | - | - | - | 0.0 % | - | - | 3 of 3 | pass |
| sl_dff_1 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 72 | 0.8 % | 1.9 % | 3.2 % | 41.5 % | 5.9 % | 2.6 % | 0.6 % | 11 of 11 | pass |
| sl_dff_2 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 72 | 0.7 % | 2.5 % | 3.3 % | 29.8 % | 5.1 % | 1.7 % | 1.7 % | 11 of 11 | pass |
| sl_ebuf_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 2.3 % | 0.8 % | 4.7 % | 0.9 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_ebuf_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 4.6 % | 1.7 % | 3.0 % | 1.0 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_ebuf_8 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 5.6 % | 3.7 % | 3.1 % | 1.7 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_einv_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 4.3 % | 5.6 % | 3.4 % | 1.1 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_einv_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 4.8 % | 3.5 % | 2.1 % | 2.4 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_fill_1 | nopins | - | 4 | - | - | - | - | 0.0 % | - | - | 3 of 3 | pass |
| sl_fill_2 | nopins | - | 4 | - | - | - | - | - | - | - | 3 of 3 | pass |
| sl_fill_4 | nopins | - | 4 | - | - | - | - | - | - | - | 3 of 3 | pass |
| sl_inv_1 | combinational | Y <- A combinational | 25 | 1.4 % | 1.2 % | 0.5 % | 1.6 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_inv_2 | combinational | Y <- A combinational | 25 | 1.5 % | 2.7 % | 0.4 % | 3.3 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_inv_4 | combinational | Y <- A combinational | 25 | 2.4 % | 3.4 % | 0.6 % | 3.9 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_mux2_1 | combinational | X <- A0 combinational; X <- A1 combinational; X <- S combinational when !A0 & A1; X <- S combinational when A0 & !A1 | 81 | 0.8 % | 0.9 % | 6.2 % | 0.5 % | 0.0 % | - | - | 12 of 12 | pass |
| sl_mux2_2 | combinational | X <- A0 combinational; X <- A1 combinational; X <- S combinational when !A0 & A1; X <- S combinational when A0 & !A1 | 81 | 0.9 % | 1.1 % | 6.5 % | 0.5 % | 0.0 % | - | - | 12 of 12 | pass |
| sl_mux2_4 | combinational | X <- A0 combinational; X <- A1 combinational; X <- S combinational when !A0 & A1; X <- S combinational when A0 & !A1 | 81 | 0.9 % | 1.8 % | 6.2 % | 0.4 % | 0.0 % | - | - | 12 of 12 | pass |
| sl_mux4_1 | combinational | X <- A0 combinational; X <- A1 combinational; X <- A2 combinational; X <- A3 combinational; X <- S0 combinational when !A0 & !A1 & !A2 & A3 & S1; X <- S0 combinational when !A0 & !A1 & A2 & !A3 & S1; X <- S1 combinational when !A0 & !A1 & !A2 & A3 & S0; X <- S1 combinational when !A0 & A1 & !A2 & !A3 & S0 | 205 | 2.4 % | 2.1 % | 5.1 % | 0.5 % | 0.0 % | - | - | 20 of 20 | pass |
| sl_nor2_1 | combinational | Y <- A combinational; Y <- B combinational | 45 | 1.5 % | 0.6 % | 1.5 % | 1.0 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_nor3_1 | combinational | Y <- A combinational; Y <- B combinational; Y <- C combinational | 67 | 1.6 % | 0.7 % | 2.5 % | 1.2 % | 0.1 % | - | - | 10 of 10 | pass |
| sl_nor4_1 | combinational | Y <- A combinational; Y <- B combinational; Y <- C combinational; Y <- D combinational | 93 | 1.6 % | 0.7 % | 2.9 % | 12.8 % | 0.0 % | - | - | 12 of 12 | pass |
| sl_tiehi | constant | - | 5 | - | - | - | - | 0.0 % | - | - | 4 of 4 | pass |
| sl_tielo | constant | - | 5 | - | - | - | - | 0.0 % | - | - | 4 of 4 | pass |

Failing entries:

No entry fails.

## slow

24 of 26 cells pass; 1273 entries judged, 7 failing.

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sl_and2_1 | combinational | X <- A combinational; X <- B combinational | 45 | 0.6 % | 0.5 % | 3.2 % | 0.3 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_buf_2 | combinational | X <- A combinational | 25 | 0.7 % | 0.6 % | 3.5 % | 0.2 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_buf_4 | combinational | X <- A combinational | 25 | 0.8 % | 1.0 % | 2.5 % | 0.5 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_decap_4 | nopins | - | 4 | - | - | - | - | 0.0 % | - | - | 3 of 3 | pass |
| sl_dff_1 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 72 | 0.5 % | 1.1 % | 1.7 % | 80.2 % | 3.6 % | 1.1 % | 0.4 % | 11 of 11 | pass |
| sl_dff_2 | flipflop | CLK <- CLK min_pulse_width; D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 72 | 0.4 % | 0.9 % | 1.6 % | 57.0 % | 2.9 % | 1.0 % | 0.8 % | 11 of 11 | pass |
| sl_ebuf_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 2.2 % | 1.0 % | 3.2 % | 2.1 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_ebuf_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 2.3 % | 1.8 % | 1.9 % | 3.7 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_ebuf_8 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 2.1 % | 1.0 % | 1.9 % | 8.8 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_einv_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 4.1 % | 3.4 % | 2.9 % | 2.5 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_einv_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 56 | 2.8 % | 2.8 % | 1.2 % | 6.0 % | 0.0 % | - | - | 11 of 11 | pass |
| sl_fill_1 | nopins | - | 4 | - | - | - | - | - | - | - | 3 of 3 | pass |
| sl_fill_2 | nopins | - | 4 | - | - | - | - | - | - | - | 3 of 3 | pass |
| sl_fill_4 | nopins | - | 4 | - | - | - | - | - | - | - | 3 of 3 | pass |
| sl_inv_1 | combinational | Y <- A combinational | 25 | 1.2 % | 0.4 % | 0.6 % | 0.7 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_inv_2 | combinational | Y <- A combinational | 25 | 1.2 % | 1.2 % | 0.9 % | 1.3 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_inv_4 | combinational | Y <- A combinational | 25 | 1.8 % | 1.5 % | 0.9 % | 2.2 % | 0.0 % | - | - | 6 of 6 | pass |
| sl_mux2_1 | combinational | X <- A0 combinational; X <- A1 combinational; X <- S combinational when !A0 & A1; X <- S combinational when A0 & !A1 | 81 | 0.5 % | 0.5 % | 5.6 % | 0.4 % | 0.0 % | - | - | 12 of 12 | pass |
| sl_mux2_2 | combinational | X <- A0 combinational; X <- A1 combinational; X <- S combinational when !A0 & A1; X <- S combinational when A0 & !A1 | 81 | 0.6 % | 0.7 % | 5.3 % | 0.4 % | 0.0 % | - | - | 12 of 12 | pass |
| sl_mux2_4 | combinational | X <- A0 combinational; X <- A1 combinational; X <- S combinational when !A0 & A1; X <- S combinational when A0 & !A1 | 81 | 0.6 % | 1.1 % | 4.7 % | 0.4 % | 0.0 % | - | - | 12 of 12 | pass |
| sl_mux4_1 | combinational | X <- A0 combinational; X <- A1 combinational; X <- A2 combinational; X <- A3 combinational; X <- S0 combinational when !A0 & !A1 & !A2 & A3 & S1; X <- S0 combinational when !A0 & !A1 & A2 & !A3 & S1; X <- S1 combinational when !A0 & !A1 & !A2 & A3 & S0; X <- S1 combinational when !A0 & A1 & !A2 & !A3 & S0 | 205 | 1.6 % | 1.3 % | 3.9 % | 4.5 % | 0.0 % | - | - | 20 of 20 | pass |
| sl_nor2_1 | combinational | Y <- A combinational; Y <- B combinational | 45 | 1.1 % | 0.5 % | 2.4 % | 1.6 % | 0.0 % | - | - | 8 of 8 | pass |
| sl_nor3_1 | combinational | Y <- A combinational; Y <- B combinational; Y <- C combinational | 67 | 1.2 % | 0.5 % | 2.8 % | 42.8 % | 0.0 % | - | - | 10 of 10 | 3 failing |
| sl_nor4_1 | combinational | Y <- A combinational; Y <- B combinational; Y <- C combinational; Y <- D combinational | 93 | 1.2 % | 0.6 % | 2.7 % | 196.3 % | 0.0 % | - | - | 12 of 12 | 4 failing |
| sl_tiehi | constant | - | 5 | - | - | - | - | 0.0 % | - | - | 4 of 4 | pass |
| sl_tielo | constant | - | 5 | - | - | - | - | 0.0 % | - | - | 4 of 4 | pass |

Failing entries:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sl_nor3_1 | rise_power | internal_power Y <- A | (6,6) | 0.002441 | 0.003743 | 34.8 % | outside the limit |
| sl_nor3_1 | rise_power | internal_power Y <- B | (6,6) | 0.00208 | 0.003439 | 39.5 % | outside the limit |
| sl_nor3_1 | rise_power | internal_power Y <- C | (6,6) | 0.001834 | 0.003204 | 42.8 % | outside the limit |
| sl_nor4_1 | rise_power | internal_power Y <- A | (6,6) | -0.002154 | 0.004506 | 147.8 % | outside the limit |
| sl_nor4_1 | rise_power | internal_power Y <- B | (6,6) | -0.002643 | 0.0042 | 162.9 % | outside the limit |
| sl_nor4_1 | rise_power | internal_power Y <- C | (6,6) | -0.003169 | 0.003869 | 181.9 % | outside the limit |
| sl_nor4_1 | rise_power | internal_power Y <- D | (6,6) | -0.003458 | 0.003592 | 196.3 % | outside the limit |

## Calibration: the same bench on kit cells, against the kit Liberty

Reported beside, not asserted as ours: the kit's tables come from another characteriser
(its own extraction, stimulus and definitions; its internal power is not ours).

### typ

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | combinational | Y <- A combinational | 25 | 13.1 % | 22.0 % | 15.6 % | 14.5 % | 52.6 % | - | - | 6 of 6 | 8 failing |
| sg13g2_nand2_1 | combinational | Y <- A combinational; Y <- B combinational | 45 | 9.8 % | 15.6 % | 16.0 % | 34.1 % | 80.8 % | - | - | 8 of 8 | 12 failing |

Entries outside our limits:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | leakage_power | leakage when A | - | 82.47 | 54.03 | 52.6 % | outside the limit |
| sg13g2_inv_1 | cell_leakage_power | cell | - | 63 | 45.76 | 37.7 % | outside the limit |
| sg13g2_inv_1 | cell_fall | Y <- A combinational | (0,0) | 0.01988 | 0.01759 | 13.1 % | outside the limit |
| sg13g2_inv_1 | fall_transition | Y <- A combinational | (0,0) | 0.01037 | 0.009413 | 10.1 % | outside the limit |
| sg13g2_inv_1 | rise_transition | Y <- A combinational | (6,6) | 1.667 | 1.445 | 15.4 % | outside the limit |
| sg13g2_inv_1 | fall_transition | Y <- A combinational | (6,6) | 1.43 | 1.172 | 22.0 % | outside the limit |
| sg13g2_inv_1 | rise_capacitance_range | pin A | - | (0.002576, 0.003266) | (0.002235, 0.003094) | 15.3 % | outside the limit |
| sg13g2_inv_1 | fall_capacitance_range | pin A | - | (0.00257, 0.003245) | (0.002224, 0.003094) | 15.6 % | outside the limit |
| sg13g2_nand2_1 | leakage_power | leakage when !A&B | - | 67.78 | 37.48 | 80.8 % | outside the limit |
| sg13g2_nand2_1 | leakage_power | leakage when A&B | - | 164.8 | 108.1 | 52.5 % | outside the limit |
| sg13g2_nand2_1 | cell_leakage_power | cell | - | 81.25 | 55.48 | 46.4 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- A combinational | (6,6) | 1.671 | 1.447 | 15.4 % | outside the limit |
| sg13g2_nand2_1 | fall_transition | Y <- A combinational | (6,6) | 2.04 | 1.764 | 15.6 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- B | (0,0) | 0.001918 | 0.002772 | 30.8 % | outside the limit |
| sg13g2_nand2_1 | fall_power | internal_power Y <- B | (0,0) | 0.004095 | 0.00309 | 32.5 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- B combinational | (6,6) | 1.673 | 1.45 | 15.4 % | outside the limit |
| sg13g2_nand2_1 | fall_transition | Y <- B combinational | (6,6) | 1.919 | 1.736 | 10.6 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- B | (6,6) | 0.002957 | 0.004488 | 34.1 % | outside the limit |
| sg13g2_nand2_1 | rise_capacitance_range | pin A | - | (0.002602, 0.003197) | (0.002243, 0.003307) | 16.0 % | outside the limit |
| sg13g2_nand2_1 | fall_capacitance_range | pin B | - | (0.002661, 0.003186) | (0.002303, 0.003084) | 15.6 % | outside the limit |

### slow

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | pulse width | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | combinational | Y <- A combinational | 25 | 13.8 % | 21.7 % | 12.1 % | 34.3 % | 2.6 % | - | - | 6 of 6 | 9 failing |
| sg13g2_nand2_1 | combinational | Y <- A combinational; Y <- B combinational | 45 | 10.4 % | 13.1 % | 15.2 % | 52.1 % | 8.4 % | - | - | 8 of 8 | 9 failing |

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
| sg13g2_nand2_1 | rise_power | internal_power Y <- B | (0,0) | 0.001685 | 0.002329 | 27.7 % | outside the limit |
| sg13g2_nand2_1 | fall_power | internal_power Y <- B | (0,0) | 0.003321 | 0.00257 | 29.2 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- B combinational | (6,6) | 2.22 | 1.963 | 13.1 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- B | (6,6) | 0.001302 | 0.002718 | 52.1 % | outside the limit |
| sg13g2_nand2_1 | rise_capacitance_range | pin A | - | (0.002429, 0.002999) | (0.002109, 0.003189) | 15.2 % | outside the limit |
| sg13g2_nand2_1 | fall_capacitance_range | pin B | - | (0.002499, 0.002939) | (0.002209, 0.002963) | 13.1 % | outside the limit |

