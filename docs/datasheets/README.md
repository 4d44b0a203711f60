# Datasheets

Every cell beside the nearest kit cell; ratios ours / kit, the kit cell measured by the same engine from its extracted layout. Delay: the worst data delay (combinational or clock -> Q, output rising or falling) at typ, the stated slew and load. Qcrit: the smallest over all nodes at typ. Written by `siloop datasheet all` from build/datasheet/*.json (copied to docs/datasheets/data/).

| cell | kit cell | area ratio | min Qcrit ratio | delay ratio |
|---|---|---|---|---|
| [sl_and2_1](sl_and2_1.md) | sg13g2_and2_1 | 1.60 | 1.18 | 1.01 |
| [sl_buf_2](sl_buf_2.md) | sg13g2_buf_2 | 1.60 | 1.10 | 0.97 |
| [sl_buf_4](sl_buf_4.md) | sg13g2_buf_4 | 1.50 | 0.83 | 1.10 |
| [sl_decap_4](sl_decap_4.md) | sg13g2_decap_4 | 1.33 | - | - |
| [sl_dff_1](sl_dff_1.md) | sg13g2_dfrbpq_1 | 0.99 | 2.10 | 1.22 |
| [sl_dff_2](sl_dff_2.md) | sg13g2_dfrbpq_2 | 1.00 | 2.11 | 1.19 |
| [sl_ebuf_2](sl_ebuf_2.md) | sg13g2_ebufn_2 | 1.20 | 1.04 | 1.14 |
| [sl_ebuf_4](sl_ebuf_4.md) | sg13g2_ebufn_4 | 1.24 | 1.10 | 1.16 |
| [sl_ebuf_8](sl_ebuf_8.md) | sg13g2_ebufn_8 | 1.28 | 1.09 | 1.18 |
| [sl_einv_2](sl_einv_2.md) | sg13g2_einvn_2 | 1.33 | 1.11 | 1.21 |
| [sl_einv_4](sl_einv_4.md) | sg13g2_einvn_4 | 1.33 | 1.11 | 1.25 |
| [sl_fill_1](sl_fill_1.md) | sg13g2_fill_1 | 1.33 | - | - |
| [sl_fill_2](sl_fill_2.md) | sg13g2_fill_2 | 1.33 | - | - |
| [sl_fill_4](sl_fill_4.md) | sg13g2_fill_4 | 1.33 | - | - |
| [sl_inv_1](sl_inv_1.md) | sg13g2_inv_1 | 1.78 | 1.02 | 1.03 |
| [sl_inv_2](sl_inv_2.md) | sg13g2_inv_2 | 1.67 | 1.01 | 1.02 |
| [sl_inv_4](sl_inv_4.md) | sg13g2_inv_4 | 1.78 | 1.01 | 1.00 |
| [sl_mux2_1](sl_mux2_1.md) | sg13g2_mux2_1 | 1.60 | 1.18 | 0.98 |
| [sl_mux2_2](sl_mux2_2.md) | sg13g2_mux2_2 | 1.45 | 1.17 | 0.96 |
| [sl_mux2_4](sl_mux2_4.md) | sg13g2_mux2_2 | 1.70 | 1.38 | 1.09 |
| [sl_mux4_1](sl_mux4_1.md) | sg13g2_mux4_1 | 1.46 | pending | 0.98 |
| [sl_nor2_1](sl_nor2_1.md) | sg13g2_nor2_1 | 1.67 | 1.06 | 1.06 |
| [sl_nor3_1](sl_nor3_1.md) | sg13g2_nor3_1 | 1.60 | 1.02 | 1.01 |
| [sl_nor4_1](sl_nor4_1.md) | sg13g2_nor4_1 | 1.56 | 1.02 | 1.01 |
| [sl_tiehi](sl_tiehi.md) | sg13g2_tiehi | 1.33 | - | - |
| [sl_tielo](sl_tielo.md) | sg13g2_tielo | 1.33 | - | - |
