# sl_fill_2

filler, 2 site(s): rails and both tap rings only. Set beside the kit's `sg13g2_fill_2`.

## Function and pins

| pin | direction | function |
|---|---|---|

![sl_fill_2 layout](img/sl_fill_2.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 0.96 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 4.84 | 3.63 | 1.33 |
