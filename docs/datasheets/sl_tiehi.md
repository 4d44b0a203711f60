# sl_tiehi

tie-high: L_HI = 1. Set beside the kit's `sg13g2_tiehi`.

## Function and pins

| pin | direction | function |
|---|---|---|
| L_HI | output | `1'b1` |

![sl_tiehi layout](img/sl_tiehi.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 1.92 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 9.68 | 7.26 | 1.33 |
