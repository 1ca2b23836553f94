# The pulsed pair in OpenSTA against ngspice

pulsegen_2 clocking ten plat_1 (each fed from an input through inv_1 and inv_2, 10 fF of wire on each of P and PN), timed by OpenSTA from the committed Liberty with one clock on CLK (propagated) and simulated in ngspice on the extracted cells.  Boundary: the latest input arrival after the rising CLK edge that the latch captures (setup), the earliest input change it keeps out (hold); slack: that of an input delay of 0.  Optimism: how much later an arrival (or earlier a change) the Liberty allows than ngspice; limit 5 ps; slacks within 10%.  The last column is OpenSTA with the clock ideal (as a flow runs before its clock tree): there the pulse has no width, and its optimism is reported, not held to the limit (TARGETS.md).  At each corner the codes from its working code up are compared (the narrowest whose pulse is at least 1.25x the latch's minimum pulse width there, as `make verify` finds it: a narrower code is not meant to capture at that corner).  Made by `make pair`.

| corner | code | check | D | OpenSTA (ps) | ngspice (ps) | optimism (ps) | slack difference | | ideal clock: optimism (ps) |
|---|---|---|---|---:|---:|---:|---:|---|---:|
| tt_025C_1v80 | 0 | setup | rise | 285.9 | 288.9 | -3.0 | 1.0% | ok | -430.4 |
| tt_025C_1v80 | 0 | setup | fall | 305.6 | 294.7 | +10.9 | 3.7% | FAIL | -514.3 |
| tt_025C_1v80 | 0 | hold | rise | 293.8 | 298.8 | +5.0 | 1.7% | ok | +427.9 |
| tt_025C_1v80 | 0 | hold | fall | 332.9 | 314.1 | -18.8 | 6.0% | ok | +496.2 |
| tt_025C_1v80 | 1 | setup | rise | 337.4 | 340.3 | -3.0 | 0.9% | ok | -481.9 |
| tt_025C_1v80 | 1 | setup | fall | 357.4 | 346.5 | +10.9 | 3.1% | FAIL | -566.1 |
| tt_025C_1v80 | 1 | hold | rise | 345.3 | 348.3 | +3.0 | 0.9% | ok | +477.4 |
| tt_025C_1v80 | 1 | hold | fall | 384.8 | 365.9 | -18.8 | 5.1% | ok | +548.0 |
| tt_025C_1v80 | 2 | setup | rise | 386.4 | 389.4 | -3.0 | 0.8% | ok | -530.9 |
| tt_025C_1v80 | 2 | setup | fall | 406.4 | 395.5 | +10.9 | 2.8% | FAIL | -615.1 |
| tt_025C_1v80 | 2 | hold | rise | 394.3 | 397.3 | +3.0 | 0.7% | ok | +526.5 |
| tt_025C_1v80 | 2 | hold | fall | 433.8 | 414.9 | -18.8 | 4.5% | ok | +597.0 |
| tt_025C_1v80 | 3 | setup | rise | 432.8 | 435.8 | -3.0 | 0.7% | ok | -577.3 |
| tt_025C_1v80 | 3 | setup | fall | 452.9 | 442.0 | +10.9 | 2.5% | FAIL | -661.6 |
| tt_025C_1v80 | 3 | hold | rise | 440.8 | 443.7 | +3.0 | 0.7% | ok | +572.9 |
| tt_025C_1v80 | 3 | hold | fall | 480.2 | 461.4 | -18.8 | 4.1% | ok | +643.4 |
| ss_100C_1v60 | 0 | setup | rise | 434.1 | 441.0 | -6.9 | 1.6% | ok | -653.1 |
| ss_100C_1v60 | 0 | setup | fall | 487.3 | 460.5 | +26.8 | 5.8% | FAIL | -762.9 |
| ss_100C_1v60 | 0 | hold | rise | 449.1 | 454.0 | +5.0 | 1.1% | ok | +646.6 |
| ss_100C_1v60 | 0 | hold | fall | 521.3 | 490.6 | -30.7 | 6.3% | ok | +746.8 |
| ss_100C_1v60 | 1 | setup | rise | 504.7 | 507.6 | -3.0 | 0.6% | ok | -719.7 |
| ss_100C_1v60 | 1 | setup | fall | 558.4 | 533.6 | +24.8 | 4.6% | FAIL | -836.0 |
| ss_100C_1v60 | 1 | hold | rise | 519.7 | 522.6 | +3.0 | 0.6% | ok | +715.2 |
| ss_100C_1v60 | 1 | hold | fall | 592.4 | 561.7 | -30.7 | 5.5% | ok | +817.9 |
| ss_100C_1v60 | 2 | setup | rise | 571.8 | 574.8 | -3.0 | 0.5% | ok | -786.9 |
| ss_100C_1v60 | 2 | setup | fall | 625.7 | 598.9 | +26.8 | 4.5% | FAIL | -901.3 |
| ss_100C_1v60 | 2 | hold | rise | 586.8 | 587.8 | +1.0 | 0.2% | ok | +780.4 |
| ss_100C_1v60 | 2 | hold | fall | 659.7 | 629.0 | -30.7 | 4.9% | ok | +885.2 |
| ss_100C_1v60 | 3 | setup | rise | 636.2 | 637.2 | -1.0 | 0.2% | ok | -849.3 |
| ss_100C_1v60 | 3 | setup | fall | 690.3 | 661.6 | +28.8 | 4.3% | FAIL | -964.0 |
| ss_100C_1v60 | 3 | hold | rise | 651.2 | 650.2 | -1.0 | 0.2% | ok | +842.8 |
| ss_100C_1v60 | 3 | hold | fall | 724.4 | 693.6 | -30.7 | 4.4% | ok | +949.8 |
| ff_n40C_1v95 | 0 | setup | rise | 201.6 | 204.5 | -3.0 | 1.5% | ok | -308.7 |
| ff_n40C_1v95 | 0 | setup | fall | 206.9 | 196.0 | +10.9 | 5.6% | FAIL | -369.7 |
| ff_n40C_1v95 | 0 | hold | rise | 207.4 | 210.4 | +3.0 | 1.4% | ok | +306.9 |
| ff_n40C_1v95 | 0 | hold | fall | 231.0 | 222.0 | -8.9 | 4.0% | ok | +364.2 |
| ff_n40C_1v95 | 1 | setup | rise | 241.2 | 244.2 | -3.0 | 1.2% | ok | -348.4 |
| ff_n40C_1v95 | 1 | setup | fall | 247.1 | 238.2 | +8.9 | 3.7% | FAIL | -411.9 |
| ff_n40C_1v95 | 1 | hold | rise | 247.1 | 250.1 | +3.0 | 1.2% | ok | +346.6 |
| ff_n40C_1v95 | 1 | hold | fall | 271.2 | 262.2 | -8.9 | 3.4% | ok | +404.4 |
| ff_n40C_1v95 | 2 | setup | rise | 278.7 | 281.7 | -3.0 | 1.1% | ok | -385.8 |
| ff_n40C_1v95 | 2 | setup | fall | 284.7 | 275.8 | +8.9 | 3.2% | FAIL | -449.5 |
| ff_n40C_1v95 | 2 | hold | rise | 284.6 | 287.5 | +3.0 | 1.0% | ok | +384.0 |
| ff_n40C_1v95 | 2 | hold | fall | 308.8 | 299.8 | -8.9 | 3.0% | ok | +442.0 |
| ff_n40C_1v95 | 3 | setup | rise | 314.2 | 317.2 | -3.0 | 0.9% | ok | -421.3 |
| ff_n40C_1v95 | 3 | setup | fall | 320.3 | 313.4 | +6.9 | 2.2% | FAIL | -487.1 |
| ff_n40C_1v95 | 3 | hold | rise | 320.1 | 323.0 | +3.0 | 0.9% | ok | +419.5 |
| ff_n40C_1v95 | 3 | hold | fall | 344.3 | 335.4 | -8.9 | 2.7% | ok | +477.5 |

- codes compared: tt_025C_1v80 from code 0, ss_100C_1v60 from code 0, ff_n40C_1v95 from code 0
- worst optimism with the clock propagated: 28.8 ps
- worst slack difference: 6.3 %
- worst optimism with an ideal clock: 950 ps

result: measured; DISAGREES beyond the limits (TARGETS.md)
