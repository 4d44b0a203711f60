# sl_fill_4

filler, 4 site(s): rails and both tap rings only. Set beside the kit's `sg13g2_fill_4`.

## Function and pins

| pin | direction | function |
|---|---|---|

![sl_fill_4 layout](img/sl_fill_4.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 1.92 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 9.68 | 7.26 | 1.33 |
