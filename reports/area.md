# Cell areas beside sky130_fd_sc_hd

From the generator and the kit's LEF (sky130_fd_sc_hd.lef); redly_sc7 rows are 2.38 um high, sky130_fd_sc_hd rows 2.72 um.

| redly_sc7 | W x H (um) | area (um^2) | sky130_fd_sc_hd | W x H (um) | area (um^2) | ratio |
|---|---|---|---|---|---|---|
| inv_1 | 1.38 x 2.38 | 3.284 | inv_1 | 1.38 x 2.72 | 3.754 | 0.87 |
| inv_2 | 1.38 x 2.38 | 3.284 | inv_2 | 1.38 x 2.72 | 3.754 | 0.87 |
| inv_4 | 2.30 x 2.38 | 5.474 | inv_4 | 2.30 x 2.72 | 6.256 | 0.87 |
| inv_8 | 4.14 x 2.38 | 9.853 | inv_8 | 4.14 x 2.72 | 11.261 | 0.88 |
| buf_2 | 2.30 x 2.38 | 5.474 | buf_2 | 1.84 x 2.72 | 5.005 | 1.09 |
| buf_4 | 3.22 x 2.38 | 7.664 | buf_4 | 2.76 x 2.72 | 7.507 | 1.02 |
| tiehi_1 | 4.14 x 2.38 | 9.853 | conb_1 | 1.38 x 2.72 | 3.754 | 2.62 |
| tielo_1 | 2.30 x 2.38 | 5.474 | conb_1 | 1.38 x 2.72 | 3.754 | 1.46 |
| tap_2 | 0.92 x 2.38 | 2.190 | tapvpwrvgnd_1 | 0.46 x 2.72 | 1.251 | 1.75 |
| fill_1 | 0.46 x 2.38 | 1.095 | fill_1 | 0.46 x 2.72 | 1.251 | 0.87 |
| fill_2 | 0.92 x 2.38 | 2.190 | fill_2 | 0.92 x 2.72 | 2.502 | 0.87 |
| fill_4 | 1.84 x 2.38 | 4.379 | fill_4 | 1.84 x 2.72 | 5.005 | 0.87 |
| decap_4 | 1.84 x 2.38 | 4.379 | decap_4 | 1.84 x 2.72 | 5.005 | 0.87 |
| decap_8 | 3.68 x 2.38 | 8.758 | decap_8 | 3.68 x 2.72 | 10.010 | 0.87 |
| diode_2 | 0.92 x 2.38 | 2.190 | diode_2 | 0.92 x 2.72 | 2.502 | 0.87 |
| dlytrim1_1 | 6.44 x 2.38 | 15.327 | - | - | - | - |
| dlytrim1_2 | 6.44 x 2.38 | 15.327 | - | - | - | - |
| dlytrim1_4 | 7.36 x 2.38 | 17.517 | - | - | - | - |
| dlytrim2_1 | 9.20 x 2.38 | 21.896 | - | - | - | - |
| dlytrim2_2 | 9.20 x 2.38 | 21.896 | - | - | - | - |
| dlytrim2_4 | 10.12 x 2.38 | 24.086 | - | - | - | - |
| dlytrim3_1 | 13.80 x 2.38 | 32.844 | - | - | - | - |
| dlytrim3_2 | 13.80 x 2.38 | 32.844 | - | - | - | - |
| dlytrim3_4 | 14.72 x 2.38 | 35.034 | - | - | - | - |
| plat_1 | 4.60 x 2.38 | 10.948 | - | - | - | - |
| plat_2 | 5.06 x 2.38 | 12.043 | - | - | - | - |
| pulsegen_2 | 14.26 x 2.38 | 33.939 | - | - | - | - |
| pulsegen_4 | 14.72 x 2.38 | 35.034 | - | - | - | - |

tiehi_1 and tielo_1 each stand for one half of conb_1, which gives both constants.

## Storage per bit

| redly_sc7 | area (um^2) | sky130_fd_sc_hd | area (um^2) | ratio |
|---|---|---|---|---|
| pulsed pair per bit (plat_1 + pulsegen_2 / 10) | 14.342 | dfxtp_1 | 20.019 | 0.72 |
| plat_1 | 10.948 | dlxtp_1 | 15.014 | 0.73 |
