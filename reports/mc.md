# Pulse width under mismatch

100 Monte Carlo runs per cell and corner with the kit's mismatch models (combined library sections tt_mm and ss_mm, seed 20261216), on the extracted netlists; the pulse of the working code (the narrowest at least 1.25 times the latch's minimum pulse width at the corner: the code a user sets there) feeds ten plat_1 latches plus the stated wire, the other codes their nominal load.  Made by `make mc`.

| cell | corner | code | mean (ps) | sigma (ps) | min (ps) | max (ps) |
|---|---|---|---|---|---|---|
| pulsegen_2 | tt_mm | 0 | 244.8 | 7.63 | 226.2 | 263.3 |
| pulsegen_2 | tt_mm | 1 | 297.4 | 6.91 | 280.7 | 316.3 |
| pulsegen_2 | tt_mm | 2 | 348.5 | 8.55 | 327.0 | 368.2 |
| pulsegen_2 | tt_mm | 3 | 393.3 | 9.86 | 372.3 | 421.7 |
| pulsegen_2 | ss_mm | 0 | 391.8 | 10.14 | 367.4 | 417.1 |
| pulsegen_2 | ss_mm | 1 | 461.0 | 13.58 | 431.2 | 491.8 |
| pulsegen_2 | ss_mm | 2 | 529.8 | 14.91 | 492.3 | 564.8 |
| pulsegen_2 | ss_mm | 3 | 593.5 | 14.81 | 562.3 | 633.3 |
| pulsegen_4 | tt_mm | 0 | 314.0 | 7.26 | 291.7 | 328.6 |
| pulsegen_4 | tt_mm | 1 | 360.7 | 8.02 | 340.2 | 377.0 |
| pulsegen_4 | tt_mm | 2 | 405.0 | 9.43 | 375.9 | 426.8 |
| pulsegen_4 | tt_mm | 3 | 446.0 | 8.73 | 419.9 | 468.4 |
| pulsegen_4 | ss_mm | 0 | 525.4 | 12.82 | 494.3 | 565.3 |
| pulsegen_4 | ss_mm | 1 | 587.2 | 12.68 | 549.0 | 621.6 |
| pulsegen_4 | ss_mm | 2 | 650.6 | 15.42 | 614.2 | 692.6 |
| pulsegen_4 | ss_mm | 3 | 712.6 | 15.20 | 669.1 | 746.9 |

- pulsegen_2 at tt_mm: the working code's pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs
- pulsegen_2 at ss_mm: the working code's pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs
- pulsegen_4 at tt_mm: the working code's pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs
- pulsegen_4 at ss_mm: the working code's pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs

result: every run captures
