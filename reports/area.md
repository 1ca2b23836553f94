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
| tiehi_1 | 1.38 x 2.38 | 3.284 | conb_1 | 1.38 x 2.72 | 3.754 | 0.87 |
| tielo_1 | 1.38 x 2.38 | 3.284 | conb_1 | 1.38 x 2.72 | 3.754 | 0.87 |
| tap_1 | 0.46 x 2.38 | 1.095 | tapvpwrvgnd_1 | 0.46 x 2.72 | 1.251 | 0.87 |
| fill_1 | 0.46 x 2.38 | 1.095 | fill_1 | 0.46 x 2.72 | 1.251 | 0.87 |
| fill_2 | 0.92 x 2.38 | 2.190 | fill_2 | 0.92 x 2.72 | 2.502 | 0.87 |
| fill_4 | 1.84 x 2.38 | 4.379 | fill_4 | 1.84 x 2.72 | 5.005 | 0.87 |
| decap_4 | 1.84 x 2.38 | 4.379 | decap_4 | 1.84 x 2.72 | 5.005 | 0.87 |
| decap_8 | 3.68 x 2.38 | 8.758 | decap_8 | 3.68 x 2.72 | 10.010 | 0.87 |

tiehi_1 and tielo_1 each stand for one half of conb_1, which gives both constants.
