# sl_tielo

tie-low: L_LO = 0. Set beside the kit's `sg13g2_tielo`.

## Function and pins

| pin | direction | function |
|---|---|---|
| L_LO | output | `1'b0` |

![sl_tielo layout](img/sl_tielo.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 1.92 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 9.68 | 7.26 | 1.33 |
