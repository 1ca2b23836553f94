# The pulsed pair in OpenSTA against ngspice

pulsegen_2 clocking ten plat_1 (each fed from an input through inv_1 and inv_2, 10 fF of wire on each of P and PN), timed by OpenSTA from the committed Liberty with one clock on CLK (propagated) and simulated in ngspice on the extracted cells.  Boundary: the latest input arrival after the rising CLK edge that the latch captures (setup), the earliest input change it keeps out (hold); slack: that of an input delay of 0.  Optimism: how much later an arrival (or earlier a change) the Liberty allows than ngspice; limit 5 ps; slacks within 10%.  The last column is OpenSTA with the clock ideal (as a flow runs before its clock tree): there the pulse has no width, and its optimism is reported, not held to the limit (TARGETS.md).  Made by `make pair`.

| corner | code | check | D | OpenSTA (ps) | ngspice (ps) | optimism (ps) | slack difference | | ideal clock: optimism (ps) |
|---|---|---|---|---:|---:|---:|---:|---|---:|
| tt_025C_1v80 | 0 | setup | rise | 261.0 | 264.0 | -3.0 | 1.1% | ok | -437.5 |
| tt_025C_1v80 | 0 | setup | fall | 317.7 | 340.5 | -22.8 | 6.7% | ok | -612.2 |
| tt_025C_1v80 | 0 | hold | rise | 282.8 | 285.8 | +3.0 | 1.0% | ok | +437.5 |
| tt_025C_1v80 | 0 | hold | fall | 362.4 | 385.2 | +22.8 | 5.9% | FAIL | +612.2 |
| tt_025C_1v80 | 1 | setup | rise | 310.6 | 313.6 | -3.0 | 0.9% | ok | -487.1 |
| tt_025C_1v80 | 1 | setup | fall | 371.0 | 393.8 | -22.8 | 5.8% | ok | -665.6 |
| tt_025C_1v80 | 1 | hold | rise | 332.4 | 335.4 | +3.0 | 0.9% | ok | +487.1 |
| tt_025C_1v80 | 1 | hold | fall | 415.7 | 438.5 | +22.8 | 5.2% | FAIL | +665.6 |
| tt_025C_1v80 | 2 | setup | rise | 358.5 | 359.5 | -1.0 | 0.3% | ok | -533.1 |
| tt_025C_1v80 | 2 | setup | fall | 420.0 | 442.8 | -22.8 | 5.2% | ok | -714.6 |
| tt_025C_1v80 | 2 | hold | rise | 380.4 | 381.3 | +1.0 | 0.3% | ok | +533.1 |
| tt_025C_1v80 | 2 | hold | fall | 464.7 | 487.5 | +22.8 | 4.7% | FAIL | +714.6 |
| tt_025C_1v80 | 3 | setup | rise | 404.6 | 405.6 | -1.0 | 0.2% | ok | -579.1 |
| tt_025C_1v80 | 3 | setup | fall | 466.4 | 489.2 | -22.8 | 4.7% | ok | -760.9 |
| tt_025C_1v80 | 3 | hold | rise | 426.4 | 427.4 | +1.0 | 0.2% | ok | +579.1 |
| tt_025C_1v80 | 3 | hold | fall | 511.0 | 533.9 | +22.8 | 4.3% | FAIL | +760.9 |
| ss_100C_1v60 | 0 | setup | rise | 395.9 | 396.8 | -1.0 | 0.2% | ok | -660.7 |
| ss_100C_1v60 | 0 | setup | fall | 507.8 | 530.6 | -22.8 | 4.3% | ok | -889.9 |
| ss_100C_1v60 | 0 | hold | rise | 430.7 | 433.7 | +3.0 | 0.7% | ok | +662.7 |
| ss_100C_1v60 | 0 | hold | fall | 565.8 | 590.6 | +24.8 | 4.2% | FAIL | +891.9 |
| ss_100C_1v60 | 1 | setup | rise | 464.0 | 465.0 | -1.0 | 0.2% | ok | -728.9 |
| ss_100C_1v60 | 1 | setup | fall | 581.1 | 603.9 | -22.8 | 3.8% | ok | -963.1 |
| ss_100C_1v60 | 1 | hold | rise | 498.9 | 501.9 | +3.0 | 0.6% | ok | +730.9 |
| ss_100C_1v60 | 1 | hold | fall | 639.0 | 663.8 | +24.8 | 3.7% | FAIL | +965.1 |
| ss_100C_1v60 | 2 | setup | rise | 530.3 | 529.3 | +1.0 | 0.2% | ok | -793.2 |
| ss_100C_1v60 | 2 | setup | fall | 648.9 | 671.7 | -22.8 | 3.4% | ok | -1031.0 |
| ss_100C_1v60 | 2 | hold | rise | 565.2 | 568.2 | +3.0 | 0.5% | ok | +797.2 |
| ss_100C_1v60 | 2 | hold | fall | 706.9 | 729.7 | +22.8 | 3.1% | FAIL | +1031.0 |
| ss_100C_1v60 | 3 | setup | rise | 594.0 | 591.1 | +3.0 | 0.5% | ok | -854.9 |
| ss_100C_1v60 | 3 | setup | fall | 713.1 | 733.9 | -20.8 | 2.8% | ok | -1093.2 |
| ss_100C_1v60 | 3 | hold | rise | 628.9 | 629.9 | +1.0 | 0.2% | ok | +858.9 |
| ss_100C_1v60 | 3 | hold | fall | 771.1 | 793.9 | +22.8 | 2.9% | FAIL | +1095.2 |
| ff_n40C_1v95 | 0 | setup | rise | 185.2 | 186.2 | -1.0 | 0.5% | ok | -313.1 |
| ff_n40C_1v95 | 0 | setup | fall | 209.3 | 226.1 | -16.9 | 7.5% | ok | -454.2 |
| ff_n40C_1v95 | 0 | hold | rise | 199.9 | 202.9 | +3.0 | 1.5% | ok | +315.1 |
| ff_n40C_1v95 | 0 | hold | fall | 249.8 | 270.6 | +20.8 | 7.7% | FAIL | +458.2 |
| ff_n40C_1v95 | 1 | setup | rise | 223.1 | 224.1 | -1.0 | 0.4% | ok | -351.0 |
| ff_n40C_1v95 | 1 | setup | fall | 251.3 | 270.2 | -18.8 | 7.0% | ok | -498.3 |
| ff_n40C_1v95 | 1 | hold | rise | 237.8 | 240.8 | +3.0 | 1.2% | ok | +353.0 |
| ff_n40C_1v95 | 1 | hold | fall | 291.9 | 312.7 | +20.8 | 6.7% | FAIL | +500.2 |
| ff_n40C_1v95 | 2 | setup | rise | 259.5 | 260.5 | -1.0 | 0.4% | ok | -387.4 |
| ff_n40C_1v95 | 2 | setup | fall | 288.8 | 307.7 | -18.8 | 6.1% | ok | -535.7 |
| ff_n40C_1v95 | 2 | hold | rise | 274.2 | 277.2 | +3.0 | 1.1% | ok | +389.4 |
| ff_n40C_1v95 | 2 | hold | fall | 329.3 | 350.2 | +20.8 | 5.9% | FAIL | +537.7 |
| ff_n40C_1v95 | 3 | setup | rise | 294.4 | 295.4 | -1.0 | 0.3% | ok | -422.4 |
| ff_n40C_1v95 | 3 | setup | fall | 324.1 | 342.9 | -18.8 | 5.5% | ok | -571.0 |
| ff_n40C_1v95 | 3 | hold | rise | 309.2 | 310.2 | +1.0 | 0.3% | ok | +422.4 |
| ff_n40C_1v95 | 3 | hold | fall | 364.6 | 385.4 | +20.8 | 5.4% | FAIL | +573.0 |

- worst optimism with the clock propagated: 24.8 ps
- worst slack difference: 7.7 %
- worst optimism with an ideal clock: 1095 ps

result: measured; DISAGREES beyond the limits (TARGETS.md)
