# Pulse width under mismatch

100 Monte Carlo runs per cell and corner with the kit's mismatch models (combined library sections tt_mm and ss_mm, seed 20261216), on the extracted netlists; the code-0 pulse feeds ten plat_1 latches plus the stated wire, the other codes their nominal load.  Made by `make mc`.

| cell | corner | code | mean (ps) | sigma (ps) | min (ps) | max (ps) |
|---|---|---|---|---|---|---|
| pulsegen_2 | tt_mm | 0 | 264.1 | 7.12 | 248.9 | 279.4 |
| pulsegen_2 | tt_mm | 1 | 309.8 | 7.41 | 291.9 | 331.2 |
| pulsegen_2 | tt_mm | 2 | 358.3 | 7.29 | 339.9 | 375.9 |
| pulsegen_2 | tt_mm | 3 | 403.1 | 9.37 | 383.6 | 424.0 |
| pulsegen_2 | ss_mm | 0 | 412.9 | 10.57 | 388.2 | 445.1 |
| pulsegen_2 | ss_mm | 1 | 474.7 | 11.04 | 450.6 | 508.9 |
| pulsegen_2 | ss_mm | 2 | 540.1 | 12.76 | 511.3 | 570.6 |
| pulsegen_2 | ss_mm | 3 | 605.7 | 14.05 | 573.5 | 643.1 |
| pulsegen_4 | tt_mm | 0 | 333.2 | 7.30 | 317.2 | 350.8 |
| pulsegen_4 | tt_mm | 1 | 373.7 | 8.39 | 358.1 | 395.2 |
| pulsegen_4 | tt_mm | 2 | 418.7 | 8.87 | 397.5 | 440.5 |
| pulsegen_4 | tt_mm | 3 | 459.5 | 9.27 | 436.1 | 484.5 |
| pulsegen_4 | ss_mm | 0 | 544.0 | 13.36 | 512.7 | 579.5 |
| pulsegen_4 | ss_mm | 1 | 600.2 | 13.20 | 567.5 | 634.1 |
| pulsegen_4 | ss_mm | 2 | 663.4 | 15.07 | 632.5 | 698.4 |
| pulsegen_4 | ss_mm | 3 | 724.5 | 13.64 | 693.6 | 761.3 |

- pulsegen_2 at tt_mm: the narrowest pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs
- pulsegen_2 at ss_mm: the narrowest pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs
- pulsegen_4 at tt_mm: the narrowest pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs
- pulsegen_4 at ss_mm: the narrowest pulse (code 0) wrote 1 and 0 into all ten latches in 100 of 100 runs

result: every run captures
