# sl_fill_1

filler, 1 site(s): rails and both tap rings only. Set beside the kit's `sg13g2_fill_1`.

## Function and pins

| pin | direction | function |
|---|---|---|

![sl_fill_1 layout](img/sl_fill_1.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 0.48 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 2.42 | 1.81 | 1.33 |
