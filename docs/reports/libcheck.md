# The Liberty beside an independent bench

Written by `siloop libcheck` (tests/test_libcheck.py writes it to build/reports/ and compares).
The bench (`src/siloop/verify/libcheck/`) shares no code with the characteriser: its own
Liberty reader, decks, stimulus (linear ramps of slew / 0.6), Gear integration and
measurement in Python, on each cell's Magic RC extraction. Per cell it simulates one arc at the
two ends of its table (a multiplexer's select arc, per state; a tristate cell's data, enable and
disable arcs; a flip-flop's clock arc, setup and hold), every arc from that pin for its
capacitance, and every input state (DC, or stored states held 2 us) for function, three_state
and leakage.

Limits, relative to the bench: delay 10 %, transition 10 %, capacitance 10 %, power 25 %, leakage 25 %, constraint 25 % or 20 ps (a leakage also within 1 pA x VDD: below ngspice's
absolute current tolerance a leakage is not told from zero).

## typ

26 of 26 cells pass; 749 entries judged, 0 failing.

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sl_and2_1 | combinational | X <- A combinational | 24 | 0.2 % | 2.0 % | 7.8 % | 0.3 % | 0.0 % | - | 3 of 3 | pass |
| sl_buf_2 | combinational | X <- A combinational | 22 | 0.3 % | 2.5 % | 7.2 % | 0.1 % | 0.0 % | - | 3 of 3 | pass |
| sl_buf_4 | combinational | X <- A combinational | 22 | 0.2 % | 1.6 % | 6.0 % | 0.2 % | 0.0 % | - | 3 of 3 | pass |
| sl_decap_4 | nopins | - | 1 | - | - | - | - | 0.0 % | - | 0 of 0 | pass |
| sl_dff_1 | flipflop | D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 43 | 0.1 % | 0.8 % | 2.4 % | 0.6 % | 10.3 % | 15.2 % | 6 of 6 | pass |
| sl_dff_2 | flipflop | D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 43 | 0.1 % | 1.3 % | 2.4 % | 0.6 % | 8.7 % | 15.2 % | 6 of 6 | pass |
| sl_ebuf_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.7 % | 2.4 % | 7.3 % | 0.8 % | 0.1 % | - | 8 of 8 | pass |
| sl_ebuf_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.0 % | 2.1 % | 6.3 % | 0.9 % | 0.3 % | - | 8 of 8 | pass |
| sl_ebuf_8 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 0.9 % | 1.0 % | 6.9 % | 2.2 % | 0.4 % | - | 8 of 8 | pass |
| sl_einv_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.1 % | 1.9 % | 4.0 % | 0.9 % | 0.0 % | - | 8 of 8 | pass |
| sl_einv_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 1.6 % | 1.9 % | 4.3 % | 2.1 % | 0.0 % | - | 8 of 8 | pass |
| sl_fill_1 | nopins | - | 1 | - | - | - | - | - | - | 0 of 0 | pass |
| sl_fill_2 | nopins | - | 1 | - | - | - | - | - | - | 0 of 0 | pass |
| sl_fill_4 | nopins | - | 1 | - | - | - | - | 0.0 % | - | 0 of 0 | pass |
| sl_inv_1 | combinational | Y <- A combinational | 22 | 0.8 % | 1.1 % | 3.1 % | 1.2 % | 0.0 % | - | 3 of 3 | pass |
| sl_inv_2 | combinational | Y <- A combinational | 22 | 0.8 % | 4.5 % | 1.1 % | 2.2 % | 0.0 % | - | 3 of 3 | pass |
| sl_inv_4 | combinational | Y <- A combinational | 22 | 0.9 % | 3.2 % | 0.9 % | 2.6 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux2_1 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.1 % | 1.3 % | 4.1 % | 0.3 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux2_2 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.1 % | 0.9 % | 3.6 % | 0.3 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux2_4 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.1 % | 0.3 % | 3.4 % | 0.3 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux4_1 | combinational | X <- S0 combinational when !A0 & !A1 & A2 & !A3 & S1 | 84 | 0.1 % | 0.3 % | 3.3 % | 0.3 % | 0.0 % | - | 3 of 3 | pass |
| sl_nor2_1 | combinational | Y <- A combinational | 24 | 0.7 % | 1.2 % | 5.2 % | 0.8 % | 0.0 % | - | 3 of 3 | pass |
| sl_nor3_1 | combinational | Y <- A combinational | 28 | 0.8 % | 0.6 % | 3.3 % | 1.1 % | 0.0 % | - | 3 of 3 | pass |
| sl_nor4_1 | combinational | Y <- A combinational | 36 | 0.7 % | 0.4 % | 3.4 % | 9.0 % | 0.1 % | - | 3 of 3 | pass |
| sl_tiehi | constant | - | 2 | - | - | - | - | 0.0 % | - | 1 of 1 | pass |
| sl_tielo | constant | - | 2 | - | - | - | - | 0.0 % | - | 1 of 1 | pass |

Failing entries:

No entry fails.

## slow

24 of 26 cells pass; 749 entries judged, 2 failing.

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sl_and2_1 | combinational | X <- A combinational | 24 | 0.2 % | 0.6 % | 6.9 % | 0.2 % | 0.0 % | - | 3 of 3 | pass |
| sl_buf_2 | combinational | X <- A combinational | 22 | 0.2 % | 1.0 % | 7.0 % | 0.1 % | 0.0 % | - | 3 of 3 | pass |
| sl_buf_4 | combinational | X <- A combinational | 22 | 0.2 % | 0.4 % | 4.7 % | 0.4 % | 0.0 % | - | 3 of 3 | pass |
| sl_decap_4 | nopins | - | 1 | - | - | - | - | 0.0 % | - | 0 of 0 | pass |
| sl_dff_1 | flipflop | D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 43 | 0.1 % | 0.7 % | 2.2 % | 0.7 % | 4.8 % | 21.1 % | 6 of 6 | pass |
| sl_dff_2 | flipflop | D <- CLK hold_rising; D <- CLK setup_rising; Q <- CLK rising_edge | 43 | 0.1 % | 0.8 % | 2.2 % | 0.6 % | 3.9 % | 20.1 % | 6 of 6 | pass |
| sl_ebuf_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 0.5 % | 1.4 % | 6.9 % | 2.2 % | 0.0 % | - | 8 of 8 | pass |
| sl_ebuf_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 0.3 % | 0.9 % | 5.5 % | 3.9 % | 0.0 % | - | 8 of 8 | pass |
| sl_ebuf_8 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 0.4 % | 0.4 % | 5.5 % | 9.6 % | 0.0 % | - | 8 of 8 | pass |
| sl_einv_2 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 2.3 % | 1.8 % | 4.9 % | 2.1 % | 0.0 % | - | 8 of 8 | pass |
| sl_einv_4 | tristate | Z <- A combinational; Z <- E three_state_disable; Z <- E three_state_enable | 53 | 1.5 % | 3.5 % | 4.3 % | 5.1 % | 0.0 % | - | 8 of 8 | pass |
| sl_fill_1 | nopins | - | 1 | - | - | - | - | - | - | 0 of 0 | pass |
| sl_fill_2 | nopins | - | 1 | - | - | - | - | - | - | 0 of 0 | pass |
| sl_fill_4 | nopins | - | 1 | - | - | - | - | 0.0 % | - | 0 of 0 | pass |
| sl_inv_1 | combinational | Y <- A combinational | 22 | 0.6 % | 0.6 % | 6.6 % | 0.7 % | 0.0 % | - | 3 of 3 | pass |
| sl_inv_2 | combinational | Y <- A combinational | 22 | 0.7 % | 0.9 % | 5.7 % | 1.1 % | 0.0 % | - | 3 of 3 | pass |
| sl_inv_4 | combinational | Y <- A combinational | 22 | 0.6 % | 1.8 % | 5.3 % | 1.4 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux2_1 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.1 % | 0.4 % | 4.2 % | 0.2 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux2_2 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.1 % | 0.4 % | 3.9 % | 0.2 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux2_4 | combinational | X <- S combinational when A0 & !A1 | 28 | 0.1 % | 0.2 % | 3.7 % | 0.4 % | 0.0 % | - | 3 of 3 | pass |
| sl_mux4_1 | combinational | X <- S0 combinational when !A0 & !A1 & A2 & !A3 & S1 | 84 | 0.1 % | 0.1 % | 3.3 % | 0.6 % | 0.0 % | - | 3 of 3 | pass |
| sl_nor2_1 | combinational | Y <- A combinational | 24 | 0.5 % | 0.4 % | 6.0 % | 1.5 % | 0.0 % | - | 3 of 3 | pass |
| sl_nor3_1 | combinational | Y <- A combinational | 28 | 0.6 % | 0.3 % | 3.6 % | 31.5 % | 0.0 % | - | 3 of 3 | 1 failing |
| sl_nor4_1 | combinational | Y <- A combinational | 36 | 0.5 % | 0.1 % | 3.5 % | 134.2 % | 0.0 % | - | 3 of 3 | 1 failing |
| sl_tiehi | constant | - | 2 | - | - | - | - | 0.1 % | - | 1 of 1 | pass |
| sl_tielo | constant | - | 2 | - | - | - | - | 0.0 % | - | 1 of 1 | pass |

Failing entries:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sl_nor3_1 | rise_power | internal_power Y <- A | (6,6) | 0.00289 | 0.004222 | 31.5 % | outside the limit |
| sl_nor4_1 | rise_power | internal_power Y <- A | (6,6) | -0.00172 | 0.005033 | 134.2 % | outside the limit |

## Calibration: the same bench on kit cells, against the kit Liberty

Reported beside, not asserted as ours: the kit's tables come from another characteriser
(its own extraction, stimulus and definitions; its internal power is not ours).

### typ

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | combinational | Y <- A combinational | 22 | 8.4 % | 21.4 % | 3.5 % | 18.9 % | 52.6 % | - | 3 of 3 | 4 failing |
| sg13g2_nand2_1 | combinational | Y <- A combinational | 24 | 9.4 % | 19.0 % | 5.8 % | 40.0 % | 80.8 % | - | 3 of 3 | 9 failing |

Entries outside our limits:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | leakage_power | leakage when A&!Y | - | 82.47 | 54.03 | 52.6 % | outside the limit |
| sg13g2_inv_1 | cell_leakage_power | cell | - | 63 | 45.76 | 37.7 % | outside the limit |
| sg13g2_inv_1 | rise_transition | Y <- A combinational | (6,6) | 1.667 | 1.45 | 15.0 % | outside the limit |
| sg13g2_inv_1 | fall_transition | Y <- A combinational | (6,6) | 1.43 | 1.178 | 21.4 % | outside the limit |
| sg13g2_nand2_1 | leakage_power | leakage when !A&B | - | 67.78 | 37.49 | 80.8 % | outside the limit |
| sg13g2_nand2_1 | leakage_power | leakage when A*B | - | 164.8 | 108.1 | 52.5 % | outside the limit |
| sg13g2_nand2_1 | cell_leakage_power | cell | - | 81.25 | 55.49 | 46.4 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- A combinational | (0,0) | 0.01435 | 0.01708 | 16.0 % | outside the limit |
| sg13g2_nand2_1 | fall_transition | Y <- A combinational | (0,0) | 0.01901 | 0.02348 | 19.0 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- A | (0,0) | 0.001667 | 0.002778 | 40.0 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- A combinational | (6,6) | 1.671 | 1.454 | 14.9 % | outside the limit |
| sg13g2_nand2_1 | fall_transition | Y <- A combinational | (6,6) | 2.04 | 1.774 | 15.0 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- A | (6,6) | 0.002902 | 0.004445 | 34.7 % | outside the limit |

### slow

| cell | kind | arcs simulated | entries | delay | transition | pin cap | power | leakage | setup/hold | facts | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | combinational | Y <- A combinational | 22 | 12.2 % | 21.1 % | 9.4 % | 37.7 % | 2.6 % | - | 3 of 3 | 5 failing |
| sg13g2_nand2_1 | combinational | Y <- A combinational | 24 | 10.1 % | 22.3 % | 6.2 % | 54.3 % | 8.4 % | - | 3 of 3 | 7 failing |

Entries outside our limits:

| cell | entry | where | point | Liberty | bench | error | why |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_fall | Y <- A combinational | (6,6) | 2.582 | 2.302 | 12.2 % | outside the limit |
| sg13g2_inv_1 | rise_transition | Y <- A combinational | (6,6) | 2.211 | 1.962 | 12.7 % | outside the limit |
| sg13g2_inv_1 | fall_transition | Y <- A combinational | (6,6) | 1.949 | 1.609 | 21.1 % | outside the limit |
| sg13g2_inv_1 | rise_power | internal_power Y <- A | (6,6) | 0.001225 | 0.001967 | 37.7 % | outside the limit |
| sg13g2_inv_1 | fall_power | internal_power Y <- A | (6,6) | 0.001306 | 0.002093 | 37.6 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- A combinational | (0,0) | 0.02094 | 0.02655 | 21.1 % | outside the limit |
| sg13g2_nand2_1 | fall_transition | Y <- A combinational | (0,0) | 0.03022 | 0.03889 | 22.3 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- A | (0,0) | 0.00145 | 0.002347 | 38.2 % | outside the limit |
| sg13g2_nand2_1 | cell_fall | Y <- A combinational | (6,6) | 3.412 | 3.1 | 10.1 % | outside the limit |
| sg13g2_nand2_1 | rise_transition | Y <- A combinational | (6,6) | 2.215 | 1.967 | 12.6 % | outside the limit |
| sg13g2_nand2_1 | rise_power | internal_power Y <- A | (6,6) | 0.001238 | 0.002709 | 54.3 % | outside the limit |
| sg13g2_nand2_1 | fall_power | internal_power Y <- A | (6,6) | 0.001914 | 0.002709 | 29.3 % | outside the limit |

