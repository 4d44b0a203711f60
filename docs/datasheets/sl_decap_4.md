# sl_decap_4

decoupling capacitor: NMOS gate on VDD, PMOS gate on VSS. Set beside the kit's `sg13g2_decap_4`.

## Function and pins

| pin | direction | function |
|---|---|---|

![sl_decap_4 layout](img/sl_decap_4.png)

## Size

| quantity | ours | kit | ours / kit |
|---|---|---|---|
| width (um) | 1.92 | - | - |
| height (um) | 5.04 | - | - |
| area (um2) | 9.68 | 7.26 | 1.33 |
