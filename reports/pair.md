# The pulsed pair in OpenSTA against ngspice

pulsegen_2 clocking ten plat_1 (each fed from an input through inv_1 and inv_2, 10 fF of wire on each of P and PN), timed by OpenSTA from the committed Liberty with one clock on CLK (propagated) and simulated in ngspice on the extracted cells.  Boundary: the latest input arrival after the rising CLK edge that the latch captures (setup), the earliest input change it keeps out (hold); slack: that of an input delay of 0.  Optimism: how much later an arrival (or earlier a change) the Liberty allows than ngspice; limit 5 ps; slacks within 10%.  The last column is OpenSTA with the clock ideal (as a flow runs before its clock tree): there the pulse has no width, and its optimism is reported, not held to the limit (TARGETS.md).  At each corner the codes from its working code up are compared (the narrowest whose pulse is at least 1.25x the latch's minimum pulse width there, as `make verify` finds it: a narrower code is not meant to capture at that corner).  Made by `make pair`.

| corner | code | check | D | OpenSTA (ps) | ngspice (ps) | optimism (ps) | slack difference | | ideal clock: optimism (ps) |
|---|---|---|---|---:|---:|---:|---:|---|---:|
| tt_025C_1v80 | 0 | setup | rise | 285.9 | 288.9 | -3.0 | 1.0% | ok | -430.5 |
| tt_025C_1v80 | 0 | setup | fall | 305.5 | 294.6 | +10.9 | 3.7% | FAIL | -514.3 |
| tt_025C_1v80 | 0 | hold | rise | 293.8 | 298.8 | +5.0 | 1.7% | ok | +428.0 |
| tt_025C_1v80 | 0 | hold | fall | 332.8 | 314.0 | -18.8 | 6.0% | ok | +496.2 |
| tt_025C_1v80 | 1 | setup | rise | 337.3 | 340.3 | -3.0 | 0.9% | ok | -481.9 |
| tt_025C_1v80 | 1 | setup | fall | 357.3 | 346.4 | +10.9 | 3.1% | FAIL | -566.1 |
| tt_025C_1v80 | 1 | hold | rise | 345.3 | 348.2 | +3.0 | 0.9% | ok | +477.5 |
| tt_025C_1v80 | 1 | hold | fall | 384.6 | 365.8 | -18.8 | 5.2% | ok | +548.0 |
| tt_025C_1v80 | 2 | setup | rise | 386.4 | 389.4 | -3.0 | 0.8% | ok | -531.0 |
| tt_025C_1v80 | 2 | setup | fall | 406.3 | 395.4 | +10.9 | 2.8% | FAIL | -615.1 |
| tt_025C_1v80 | 2 | hold | rise | 394.3 | 397.3 | +3.0 | 0.7% | ok | +526.5 |
| tt_025C_1v80 | 2 | hold | fall | 433.6 | 414.8 | -18.8 | 4.5% | ok | +597.0 |
| tt_025C_1v80 | 3 | setup | rise | 432.8 | 435.8 | -3.0 | 0.7% | ok | -577.4 |
| tt_025C_1v80 | 3 | setup | fall | 452.7 | 441.8 | +10.9 | 2.5% | FAIL | -661.6 |
| tt_025C_1v80 | 3 | hold | rise | 440.7 | 443.7 | +3.0 | 0.7% | ok | +572.9 |
| tt_025C_1v80 | 3 | hold | fall | 480.1 | 461.2 | -18.8 | 4.1% | ok | +643.5 |
| ss_100C_1v60 | 0 | setup | rise | 433.9 | 440.9 | -6.9 | 1.6% | ok | -652.9 |
| ss_100C_1v60 | 0 | setup | fall | 487.2 | 460.5 | +26.8 | 5.8% | FAIL | -763.1 |
| ss_100C_1v60 | 0 | hold | rise | 449.1 | 454.1 | +5.0 | 1.1% | ok | +645.7 |
| ss_100C_1v60 | 0 | hold | fall | 520.7 | 490.0 | -30.7 | 6.3% | ok | +746.4 |
| ss_100C_1v60 | 1 | setup | rise | 504.7 | 507.7 | -3.0 | 0.6% | ok | -719.7 |
| ss_100C_1v60 | 1 | setup | fall | 558.6 | 533.8 | +24.8 | 4.6% | FAIL | -836.5 |
| ss_100C_1v60 | 1 | hold | rise | 519.9 | 522.8 | +3.0 | 0.6% | ok | +714.4 |
| ss_100C_1v60 | 1 | hold | fall | 592.1 | 561.4 | -30.7 | 5.5% | ok | +817.8 |
| ss_100C_1v60 | 2 | setup | rise | 571.7 | 574.6 | -3.0 | 0.5% | ok | -786.7 |
| ss_100C_1v60 | 2 | setup | fall | 625.9 | 599.1 | +26.8 | 4.5% | FAIL | -901.7 |
| ss_100C_1v60 | 2 | hold | rise | 586.9 | 587.9 | +1.0 | 0.2% | ok | +779.4 |
| ss_100C_1v60 | 2 | hold | fall | 659.3 | 628.6 | -30.7 | 4.9% | ok | +885.0 |
| ss_100C_1v60 | 3 | setup | rise | 636.2 | 637.2 | -1.0 | 0.2% | ok | -849.3 |
| ss_100C_1v60 | 3 | setup | fall | 690.5 | 661.8 | +28.8 | 4.3% | FAIL | -964.4 |
| ss_100C_1v60 | 3 | hold | rise | 651.4 | 650.4 | -1.0 | 0.2% | ok | +842.0 |
| ss_100C_1v60 | 3 | hold | fall | 724.0 | 693.3 | -30.7 | 4.4% | ok | +949.7 |
| ff_n40C_1v95 | 0 | setup | rise | 202.0 | 205.0 | -3.0 | 1.5% | ok | -309.5 |
| ff_n40C_1v95 | 0 | setup | fall | 206.9 | 196.0 | +10.9 | 5.6% | FAIL | -369.7 |
| ff_n40C_1v95 | 0 | hold | rise | 207.4 | 210.3 | +3.0 | 1.4% | ok | +306.8 |
| ff_n40C_1v95 | 0 | hold | fall | 230.8 | 221.9 | -8.9 | 4.0% | ok | +364.0 |
| ff_n40C_1v95 | 1 | setup | rise | 241.8 | 244.7 | -3.0 | 1.2% | ok | -349.3 |
| ff_n40C_1v95 | 1 | setup | fall | 247.2 | 238.3 | +8.9 | 3.7% | FAIL | -412.0 |
| ff_n40C_1v95 | 1 | hold | rise | 247.1 | 250.1 | +3.0 | 1.2% | ok | +346.5 |
| ff_n40C_1v95 | 1 | hold | fall | 271.1 | 262.2 | -8.9 | 3.4% | ok | +404.3 |
| ff_n40C_1v95 | 2 | setup | rise | 279.2 | 282.2 | -3.0 | 1.1% | ok | -386.8 |
| ff_n40C_1v95 | 2 | setup | fall | 284.8 | 275.9 | +8.9 | 3.2% | FAIL | -449.6 |
| ff_n40C_1v95 | 2 | hold | rise | 284.6 | 287.6 | +3.0 | 1.0% | ok | +384.0 |
| ff_n40C_1v95 | 2 | hold | fall | 308.7 | 299.8 | -8.9 | 3.0% | ok | +441.9 |
| ff_n40C_1v95 | 3 | setup | rise | 314.8 | 315.8 | -1.0 | 0.3% | ok | -420.3 |
| ff_n40C_1v95 | 3 | setup | fall | 320.3 | 313.4 | +6.9 | 2.2% | FAIL | -487.1 |
| ff_n40C_1v95 | 3 | hold | rise | 320.1 | 323.1 | +3.0 | 0.9% | ok | +419.5 |
| ff_n40C_1v95 | 3 | hold | fall | 344.3 | 335.3 | -8.9 | 2.7% | ok | +477.4 |

- codes compared: tt_025C_1v80 from code 0, ss_100C_1v60 from code 0, ff_n40C_1v95 from code 0
- worst optimism with the clock propagated: 28.8 ps
- worst slack difference: 6.3 %
- worst optimism with an ideal clock: 950 ps

result: measured; DISAGREES beyond the limits (TARGETS.md)
