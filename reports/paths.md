# Whole timed paths

This report was made by `lean-trace paths --jobs 8` on 2026-12-25 08:18 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d, OpenSTA 3.1.0). The designs adder4, mux4 and fanout12 (tests/cases/paths/) are mapped by Yosys with abc onto the written library of each corner, and every net is a met1 tree whose trunk and branch lengths come from the design's wire case. At every corner below the mapped netlist fitted its wire case, so every corner times the same cells and nets. OpenSTA reads the Liberty, the netlist and the SPEF, and times the worst path to each output and from each input for each edge of the launching input, with an input transition of 100 ps and a load on every output of 10 fF in adder4, 10 fF in mux4 and 0 fF in fanout12. Each of these paths is timed again for the other edge. ngspice runs every path and edge as one circuit of the kit's cell netlists, with the side inputs tied at the side state of the written arc and every net as its full RC ladder. The error is abs(OpenSTA - ngspice) / ngspice.

The row path_delay_error of signoff/paths.limits.toml holds the worst error within 10% at tt_125C_1v80, tt_150C_1v80, ss_125C_1v60, ss_150C_1v60, ff_125C_1v95, ff_150C_1v95. At the kit's own corners the error is reported only, and OpenSTA's delay with the kit's Liberty on the same netlist and SPEF is given beside it.

## Worst error by corner

| Corner | Paths and edges | Worst error (%) | Design | Path | Edge | OpenSTA (ps) | ngspice (ps) | Verdict |
|---|---:|---:|---|---|---|---:|---:|---|
| tt_025C_1v80 | 82 | 3.76 | fanout12 | a to z[0] | fall | 326.8 | 339.5 | reported |
| tt_100C_1v80 | 82 | 4.04 | adder4 | a[0] to cout | fall | 7756.3 | 8083.0 | reported |
| ss_n40C_1v60 | 82 | 9.09 | fanout12 | a to z[0] | rise | 1058.2 | 1164.1 | reported |
| ss_100C_1v60 | 82 | 6.14 | fanout12 | a to z[0] | rise | 826.4 | 880.4 | reported |
| ff_n40C_1v95 | 82 | 2.00 | fanout12 | a to z[0] | fall | 238.1 | 242.9 | reported |
| ff_100C_1v95 | 82 | 2.75 | adder4 | a[0] to cout | fall | 5998.8 | 6168.2 | reported |
| tt_125C_1v80 | 82 | 4.35 | adder4 | a[0] to cout | fall | 7640.5 | 7988.2 | pass |
| tt_150C_1v80 | 82 | 4.63 | adder4 | a[0] to cout | fall | 7540.1 | 7906.3 | pass |
| ss_125C_1v60 | 82 | 5.90 | fanout12 | a to z[0] | rise | 797.6 | 847.6 | pass |
| ss_150C_1v60 | 82 | 5.68 | fanout12 | a to z[0] | rise | 772.4 | 818.9 | pass |
| ff_125C_1v95 | 82 | 2.82 | adder4 | a[0] to cout | fall | 6036.6 | 6211.9 | pass |
| ff_150C_1v95 | 82 | 2.84 | adder4 | a[0] to cout | fall | 6106.7 | 6285.0 | pass |

## Worst path at tt_125C_1v80

adder4, fall launch from a[0] to cout, through inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a[0] | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| _45_/A | fall | 14.5 | 21.0 | 129.1 | 101.4 |
| _45_/Y | rise | 543.1 | 538.6 | 700.1 | 716.1 |
| _52_/A | rise | 570.9 | 566.8 | 701.7 | 716.6 |
| _52_/Y | fall | 1095.1 | 1132.1 | 436.6 | 509.7 |
| _58_/B1 | fall | 1111.3 | 1148.4 | 437.5 | 510.1 |
| _58_/Y | rise | 1770.4 | 1849.5 | 696.1 | 731.1 |
| _59_/A | rise | 1775.0 | 1854.1 | 696.1 | 731.2 |
| _59_/Y | fall | 2381.0 | 2515.2 | 551.5 | 630.6 |
| _64_/A1 | fall | 2420.0 | 2554.8 | 555.6 | 633.4 |
| _64_/Y | rise | 3475.6 | 3649.2 | 1249.5 | 1270.7 |
| _69_/A | rise | 3485.5 | 3659.3 | 1249.7 | 1270.9 |
| _69_/Y | fall | 4240.0 | 4442.8 | 656.5 | 712.1 |
| _70_/B | fall | 4268.8 | 4471.9 | 658.3 | 713.3 |
| _70_/Y | rise | 5190.2 | 5428.5 | 970.7 | 1013.2 |
| _76_/A | rise | 5199.6 | 5437.9 | 970.8 | 1013.5 |
| _76_/Y | fall | 5907.4 | 6187.1 | 618.5 | 688.4 |
| _79_/B | fall | 5941.3 | 6221.2 | 621.2 | 690.1 |
| _79_/Y | rise | 7029.6 | 7362.4 | 1235.2 | 1275.6 |
| _80_/A | rise | 7051.6 | 7384.6 | 1235.8 | 1276.3 |
| _80_/Y | fall | 7623.3 | 7971.0 | 508.6 | 540.5 |
| cout | fall | 7640.5 | 7988.2 | 509.5 | 541.0 |

## Worst path at tt_150C_1v80

adder4, fall launch from a[0] to cout, through inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a[0] | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| _45_/A | fall | 14.5 | 21.0 | 129.1 | 101.4 |
| _45_/Y | rise | 531.1 | 526.9 | 688.1 | 705.2 |
| _52_/A | rise | 559.0 | 555.1 | 689.7 | 705.7 |
| _52_/Y | fall | 1086.1 | 1124.9 | 445.6 | 521.1 |
| _58_/B1 | fall | 1102.3 | 1141.3 | 446.5 | 521.5 |
| _58_/Y | rise | 1744.9 | 1826.3 | 684.1 | 724.3 |
| _59_/A | rise | 1749.5 | 1830.9 | 684.2 | 724.4 |
| _59_/Y | fall | 2360.6 | 2500.0 | 565.2 | 647.1 |
| _64_/A1 | fall | 2399.6 | 2539.6 | 569.3 | 649.9 |
| _64_/Y | rise | 3424.8 | 3603.2 | 1225.7 | 1252.7 |
| _69_/A | rise | 3434.7 | 3613.4 | 1225.8 | 1252.8 |
| _69_/Y | fall | 4191.1 | 4401.7 | 663.3 | 725.3 |
| _70_/B | fall | 4219.9 | 4430.8 | 665.1 | 726.4 |
| _70_/Y | rise | 5115.9 | 5364.4 | 953.5 | 1002.3 |
| _76_/A | rise | 5125.3 | 5373.8 | 953.6 | 1002.5 |
| _76_/Y | fall | 5835.5 | 6129.4 | 628.6 | 704.0 |
| _79_/B | fall | 5869.4 | 6163.6 | 631.3 | 705.6 |
| _79_/Y | rise | 6928.6 | 7278.1 | 1210.9 | 1258.8 |
| _80_/A | rise | 6950.5 | 7300.3 | 1211.5 | 1259.4 |
| _80_/Y | fall | 7523.0 | 7889.1 | 511.2 | 547.1 |
| cout | fall | 7540.1 | 7906.3 | 512.0 | 547.6 |

## Worst path at ss_125C_1v60

fanout12, rise launch from a to z[0], through inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/A | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/Y | fall | 50.3 | 50.8 | 29.3 | 31.1 |
| u_gate/A1 | fall | 50.3 | 50.8 | 29.3 | 31.1 |
| u_gate/Y | rise | 625.1 | 651.5 | 714.7 | 823.7 |
| u_load0/A | rise | 625.1 | 651.6 | 714.7 | 823.7 |
| u_load0/Y | fall | 731.3 | 770.4 | 107.3 | 149.9 |
| u_next0/A | fall | 731.3 | 770.4 | 107.3 | 149.9 |
| u_next0/Y | rise | 797.6 | 847.6 | 33.8 | 40.8 |
| z[0] | rise | 797.6 | 847.6 | 33.8 | 40.8 |

## Worst path at ss_150C_1v60

fanout12, rise launch from a to z[0], through inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/A | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/Y | fall | 50.4 | 50.9 | 30.0 | 32.0 |
| u_gate/A1 | fall | 50.4 | 50.9 | 30.0 | 32.0 |
| u_gate/Y | rise | 605.5 | 630.6 | 696.9 | 806.1 |
| u_load0/A | rise | 605.5 | 630.7 | 696.9 | 806.1 |
| u_load0/Y | fall | 710.3 | 747.5 | 105.7 | 147.0 |
| u_next0/A | fall | 710.3 | 747.5 | 105.7 | 147.0 |
| u_next0/Y | rise | 772.4 | 818.9 | 34.2 | 40.8 |
| z[0] | rise | 772.4 | 818.9 | 34.2 | 40.8 |

## Worst path at ff_125C_1v95

adder4, fall launch from a[0] to cout, through inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a[0] | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| _45_/A | fall | 14.6 | 21.0 | 129.2 | 101.4 |
| _45_/Y | rise | 530.7 | 529.0 | 680.3 | 684.9 |
| _52_/A | rise | 558.6 | 557.3 | 681.9 | 685.6 |
| _52_/Y | fall | 966.0 | 979.6 | 394.5 | 426.8 |
| _58_/B1 | fall | 982.3 | 996.0 | 395.5 | 427.4 |
| _58_/Y | rise | 1520.4 | 1548.4 | 588.8 | 615.2 |
| _59_/A | rise | 1525.1 | 1553.1 | 588.8 | 615.3 |
| _59_/Y | fall | 1979.3 | 2035.4 | 447.6 | 508.6 |
| _64_/A1 | fall | 2018.3 | 2074.9 | 452.9 | 512.0 |
| _64_/Y | rise | 2870.6 | 2949.0 | 1048.6 | 1062.7 |
| _69_/A | rise | 2880.6 | 2959.2 | 1048.7 | 1062.9 |
| _69_/Y | fall | 3418.7 | 3510.1 | 532.7 | 578.6 |
| _70_/B | fall | 3447.7 | 3539.2 | 535.2 | 580.1 |
| _70_/Y | rise | 4178.8 | 4290.4 | 815.5 | 849.6 |
| _76_/A | rise | 4188.2 | 4300.0 | 815.7 | 849.9 |
| _76_/Y | fall | 4700.6 | 4837.0 | 499.4 | 557.7 |
| _79_/B | fall | 4734.5 | 4871.1 | 503.0 | 559.8 |
| _79_/Y | rise | 5603.0 | 5772.8 | 1033.2 | 1066.4 |
| _80_/A | rise | 5625.0 | 5795.1 | 1033.9 | 1067.5 |
| _80_/Y | fall | 6019.4 | 6194.7 | 417.0 | 439.9 |
| cout | fall | 6036.6 | 6211.9 | 418.1 | 440.6 |

## Worst path at ff_150C_1v95

adder4, fall launch from a[0] to cout, through inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a[0] | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| _45_/A | fall | 14.6 | 21.0 | 129.2 | 101.3 |
| _45_/Y | rise | 544.2 | 543.0 | 698.8 | 701.9 |
| _52_/A | rise | 572.1 | 571.3 | 700.5 | 702.5 |
| _52_/Y | fall | 990.0 | 1004.2 | 407.6 | 439.8 |
| _58_/B1 | fall | 1006.3 | 1020.5 | 408.6 | 440.3 |
| _58_/Y | rise | 1546.2 | 1574.3 | 593.3 | 621.8 |
| _59_/A | rise | 1550.9 | 1579.0 | 593.4 | 621.9 |
| _59_/Y | fall | 2015.2 | 2071.8 | 460.9 | 523.1 |
| _64_/A1 | fall | 2054.3 | 2111.4 | 466.0 | 526.4 |
| _64_/Y | rise | 2908.6 | 2987.8 | 1055.5 | 1070.9 |
| _69_/A | rise | 2918.6 | 2997.9 | 1055.6 | 1071.2 |
| _69_/Y | fall | 3467.2 | 3559.9 | 544.9 | 592.8 |
| _70_/B | fall | 3496.2 | 3589.0 | 547.3 | 594.3 |
| _70_/Y | rise | 4228.0 | 4341.1 | 821.4 | 857.6 |
| _76_/A | rise | 4237.4 | 4350.7 | 821.5 | 857.8 |
| _76_/Y | fall | 4760.0 | 4898.6 | 512.4 | 572.4 |
| _79_/B | fall | 4794.0 | 4932.8 | 515.8 | 574.4 |
| _79_/Y | rise | 5664.5 | 5836.9 | 1039.5 | 1074.8 |
| _80_/A | rise | 5686.6 | 5859.3 | 1040.2 | 1075.8 |
| _80_/Y | fall | 6089.6 | 6267.8 | 425.3 | 449.9 |
| cout | fall | 6106.7 | 6285.0 | 426.4 | 450.6 |

## Paths at tt_025C_1v80

The kit column is OpenSTA with sky130_fd_sc_hd__tt_025C_1v80.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4494.5 | 4546.7 | 1.15 | 3879.5 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4357.2 | 4396.7 | 0.90 | 3795.4 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7849.9 | 8063.0 | 2.64 | 7139.0 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8746.1 | 8768.7 | 0.26 | 7530.1 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8220.2 | 8458.6 | 2.82 | 7513.7 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9385.7 | 9402.7 | 0.18 | 8033.2 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5668.6 | 5828.2 | 2.74 | 5256.9 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 6129.7 | 6186.2 | 0.91 | 5286.4 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4619.4 | 4762.9 | 3.01 | 4145.5 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4951.6 | 4959.5 | 0.16 | 4247.3 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8670.7 | 8839.2 | 1.91 | 7938.5 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8467.2 | 8489.0 | 0.26 | 7229.5 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 6119.0 | 6207.9 | 1.43 | 5681.7 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5211.2 | 5273.2 | 1.18 | 4482.7 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5069.8 | 5142.9 | 1.42 | 4570.3 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4033.1 | 4046.5 | 0.33 | 3443.5 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8324.6 | 8329.6 | 0.06 | 7153.1 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7390.0 | 7508.9 | 1.58 | 6652.8 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8964.2 | 8962.0 | 0.03 | 7656.3 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7760.3 | 7904.8 | 1.83 | 7027.5 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7348.5 | 7469.4 | 1.62 | 6594.1 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8075.7 | 8063.9 | 0.15 | 6951.6 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8225.0 | 8230.2 | 0.06 | 7028.0 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7049.7 | 7109.3 | 0.84 | 6208.4 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6216.1 | 6230.7 | 0.24 | 5427.5 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7313.8 | 7278.8 | 0.48 | 6280.7 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6248.2 | 6313.7 | 1.04 | 5348.8 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5746.9 | 5823.9 | 1.32 | 5017.3 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7890.2 | 8108.3 | 2.69 | 7249.4 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9228.8 | 9241.2 | 0.13 | 7871.6 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8661.5 | 8828.8 | 1.90 | 7926.3 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8463.8 | 8485.2 | 0.25 | 7226.4 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8505.5 | 8482.4 | 0.27 | 7296.2 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7543.0 | 7677.2 | 1.75 | 6803.0 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7339.4 | 7459.3 | 1.61 | 6582.1 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8073.0 | 8061.0 | 0.15 | 6949.1 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7962.9 | 7953.7 | 0.12 | 6821.4 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6927.2 | 6985.8 | 0.84 | 6082.3 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6203.8 | 6217.8 | 0.22 | 5412.2 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7307.6 | 7272.7 | 0.48 | 6274.6 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5772.2 | 5803.9 | 0.55 | 4984.1 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5546.8 | 5609.7 | 1.12 | 4809.7 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6945.2 | 7112.2 | 2.35 | 6430.6 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7591.8 | 7552.2 | 0.52 | 6448.5 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 914.8 | 926.3 | 1.24 | 1113.2 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1045.5 | 1044.7 | 0.08 | 965.7 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 887.5 | 901.8 | 1.58 | 1096.8 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1022.3 | 1022.7 | 0.04 | 943.4 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1036.6 | 1052.6 | 1.52 | 1256.2 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1236.6 | 1235.1 | 0.12 | 1139.1 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1014.5 | 1032.4 | 1.73 | 1245.0 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1218.1 | 1217.4 | 0.06 | 1122.2 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1305.4 | 1299.2 | 0.48 | 1291.1 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1239.8 | 1239.0 | 0.06 | 1284.7 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 633.2 | 630.1 | 0.50 | 599.8 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 572.8 | 571.7 | 0.20 | 597.1 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 326.8 | 339.5 | 3.76 | 375.5 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 326.8 | 339.5 | 3.76 | 375.5 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 326.8 | 339.5 | 3.75 | 375.5 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 326.8 | 339.5 | 3.75 | 375.5 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 326.8 | 339.5 | 3.76 | 375.5 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 326.8 | 339.5 | 3.76 | 375.5 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 326.8 | 339.5 | 3.76 | 375.5 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 326.8 | 339.5 | 3.76 | 375.5 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 326.8 | 339.5 | 3.75 | 375.5 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 326.8 | 339.5 | 3.75 | 375.5 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 326.8 | 339.5 | 3.75 | 375.5 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 326.8 | 339.5 | 3.75 | 375.5 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 566.9 | 584.7 | 3.04 | 665.8 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 214.5 | 214.3 | 0.09 | 249.9 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 479.9 | 493.0 | 2.66 | 533.6 |

## Paths at tt_100C_1v80

The kit column is OpenSTA with sky130_fd_sc_hd__tt_100C_1v80.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4199.5 | 4280.9 | 1.90 | 3713.0 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4103.0 | 4169.6 | 1.60 | 3655.6 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7361.1 | 7653.1 | 3.82 | 6842.8 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8187.6 | 8279.2 | 1.11 | 7206.3 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7756.3 | 8083.0 | 4.04 | 7248.8 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8761.6 | 8852.6 | 1.03 | 7661.4 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5316.3 | 5526.5 | 3.80 | 5031.9 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5778.4 | 5879.0 | 1.71 | 5099.3 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4366.0 | 4543.6 | 3.91 | 4004.7 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4638.2 | 4683.9 | 0.98 | 4074.2 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7734.5 | 7952.7 | 2.74 | 7207.9 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7376.7 | 7495.8 | 1.59 | 6484.3 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8129.7 | 8382.9 | 3.02 | 7613.9 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7950.7 | 8069.5 | 1.47 | 6939.4 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5689.7 | 5825.9 | 2.34 | 5397.0 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4967.5 | 5095.4 | 2.51 | 4377.4 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4739.4 | 4843.2 | 2.14 | 4369.8 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3827.3 | 3900.3 | 1.87 | 3352.2 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8307.9 | 8376.3 | 0.82 | 7241.2 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7316.3 | 7542.3 | 3.00 | 6770.8 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6882.0 | 7084.0 | 2.85 | 6311.5 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7504.5 | 7560.2 | 0.74 | 6590.9 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7613.3 | 7679.1 | 0.86 | 6645.1 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6673.4 | 6811.1 | 2.02 | 6014.7 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5863.5 | 5958.6 | 1.60 | 5241.1 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6780.1 | 6797.8 | 0.26 | 5944.8 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5837.4 | 5945.6 | 1.82 | 5105.7 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5431.6 | 5562.7 | 2.36 | 4860.6 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7448.5 | 7759.0 | 4.00 | 7001.5 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8601.3 | 8690.6 | 1.03 | 7491.3 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8121.9 | 8373.9 | 3.01 | 7599.1 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7946.5 | 8064.5 | 1.46 | 6935.7 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7881.6 | 7934.4 | 0.67 | 6902.2 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7091.5 | 7308.8 | 2.97 | 6533.9 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6874.0 | 7074.8 | 2.84 | 6297.4 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7501.0 | 7555.9 | 0.73 | 6587.3 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7371.8 | 7424.0 | 0.70 | 6452.0 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6549.0 | 6687.1 | 2.07 | 5881.0 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5852.6 | 5946.7 | 1.58 | 5223.5 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6773.1 | 6790.5 | 0.26 | 5937.9 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5402.5 | 5477.5 | 1.37 | 4767.9 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5222.3 | 5340.6 | 2.22 | 4637.5 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6535.1 | 6778.7 | 3.59 | 6184.4 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7098.8 | 7154.9 | 0.78 | 6159.3 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 932.7 | 944.3 | 1.23 | 1129.9 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 981.9 | 982.0 | 0.02 | 926.5 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 906.6 | 920.2 | 1.48 | 1114.6 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 958.9 | 959.9 | 0.11 | 904.9 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1062.1 | 1075.6 | 1.25 | 1280.9 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1156.3 | 1155.6 | 0.06 | 1087.7 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1041.0 | 1055.8 | 1.40 | 1270.8 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1137.9 | 1137.7 | 0.02 | 1070.9 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1217.8 | 1214.5 | 0.27 | 1312.8 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1158.3 | 1159.3 | 0.09 | 1315.4 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 593.5 | 591.5 | 0.34 | 605.2 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 537.5 | 536.8 | 0.13 | 613.0 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 341.7 | 351.4 | 2.76 | 395.2 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 341.7 | 351.4 | 2.76 | 395.2 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 341.7 | 351.4 | 2.74 | 395.2 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 341.7 | 351.4 | 2.74 | 395.2 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 341.7 | 351.4 | 2.76 | 395.2 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 341.7 | 351.4 | 2.76 | 395.2 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 341.7 | 351.4 | 2.76 | 395.2 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 341.7 | 351.4 | 2.76 | 395.2 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 341.7 | 351.4 | 2.74 | 395.2 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 341.7 | 351.4 | 2.74 | 395.2 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 341.7 | 351.4 | 2.74 | 395.2 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 341.7 | 351.4 | 2.74 | 395.2 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 533.6 | 547.8 | 2.59 | 640.4 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 233.1 | 233.1 | 0.01 | 274.6 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 449.1 | 457.8 | 1.90 | 509.4 |

## Paths at ss_n40C_1v60

The kit column is OpenSTA with sky130_fd_sc_hd__ss_n40C_1v60.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 8937.3 | 8999.3 | 0.69 | 8880.3 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 8306.8 | 8393.2 | 1.03 | 8146.1 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 15049.0 | 15373.5 | 2.11 | 15550.5 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 17432.0 | 17469.7 | 0.22 | 17402.9 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 15764.2 | 16121.6 | 2.22 | 16500.4 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 18689.0 | 18705.4 | 0.09 | 18465.4 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 10857.2 | 11085.8 | 2.06 | 11396.6 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 12053.9 | 12131.9 | 0.64 | 12005.1 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 8862.7 | 9061.8 | 2.20 | 9040.1 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 9629.2 | 9585.7 | 0.45 | 9287.4 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), inv_1 (_65_), nor2_1 (_81_), nor2_1 (_82_) | 12167.1 | 12252.8 | 0.70 | 13240.5 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), inv_1 (_65_), nor2_1 (_81_), nor2_1 (_82_) | 8295.2 | 8186.6 | 1.33 | 7876.7 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 17011.0 | 17271.2 | 1.51 | 18039.7 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16517.3 | 16489.3 | 0.17 | 16153.1 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 10109.4 | 10211.5 | 1.00 | 10579.4 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7457.5 | 7369.9 | 1.19 | 6975.1 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 16795.0 | 16837.6 | 0.25 | 16772.6 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 14304.8 | 14502.6 | 1.36 | 14697.4 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 18051.9 | 18073.7 | 0.12 | 17835.0 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 15020.0 | 15250.5 | 1.51 | 15647.3 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14438.2 | 14621.0 | 1.25 | 14947.9 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16279.8 | 16286.3 | 0.04 | 16318.1 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16611.2 | 16627.8 | 0.10 | 16429.3 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13499.3 | 13584.9 | 0.63 | 13625.9 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11943.8 | 11922.8 | 0.18 | 11981.4 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14853.0 | 14814.0 | 0.26 | 14895.3 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12235.0 | 12363.9 | 1.04 | 11918.3 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11069.8 | 11191.0 | 1.08 | 11019.3 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 15113.8 | 15429.6 | 2.05 | 15946.0 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 18457.6 | 18461.1 | 0.02 | 18198.1 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16991.8 | 17251.5 | 1.51 | 18016.2 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16514.1 | 16485.8 | 0.17 | 16148.6 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 17150.8 | 17115.2 | 0.21 | 17056.7 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14704.4 | 14912.3 | 1.39 | 15283.5 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14420.4 | 14601.2 | 1.24 | 14926.3 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16277.6 | 16283.6 | 0.04 | 16314.2 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16096.4 | 16083.5 | 0.08 | 16000.2 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13317.3 | 13393.9 | 0.57 | 13414.6 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11921.8 | 11900.2 | 0.18 | 11955.2 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14847.0 | 14808.0 | 0.26 | 14887.4 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11265.2 | 11333.8 | 0.61 | 11110.2 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10767.9 | 10862.0 | 0.87 | 10671.9 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13458.8 | 13717.5 | 1.89 | 14439.1 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14984.0 | 14842.7 | 0.95 | 14682.3 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1440.1 | 1461.5 | 1.46 | 2328.6 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1985.1 | 1987.7 | 0.13 | 2041.2 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1410.1 | 1435.7 | 1.78 | 2324.4 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1956.6 | 1963.9 | 0.37 | 2014.3 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1605.7 | 1645.3 | 2.41 | 2552.3 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 2407.9 | 2408.7 | 0.04 | 2473.6 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1581.4 | 1623.9 | 2.62 | 2554.2 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 2384.9 | 2389.4 | 0.19 | 2450.2 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 2515.2 | 2517.8 | 0.10 | 2659.4 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 2412.1 | 2412.8 | 0.03 | 2610.0 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 1128.5 | 1124.7 | 0.34 | 1222.8 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 1031.3 | 1028.5 | 0.27 | 1208.0 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 463.2 | 507.8 | 8.77 | 648.4 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 463.2 | 507.8 | 8.77 | 648.4 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 463.2 | 507.7 | 8.76 | 648.4 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 463.2 | 507.7 | 8.76 | 648.4 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 463.2 | 507.8 | 8.77 | 648.4 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 463.2 | 507.8 | 8.77 | 648.4 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 463.2 | 507.8 | 8.77 | 648.4 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 463.2 | 507.8 | 8.77 | 648.4 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 463.2 | 507.7 | 8.76 | 648.4 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 463.2 | 507.7 | 8.76 | 648.4 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 463.2 | 507.7 | 8.76 | 648.4 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 463.2 | 507.7 | 8.76 | 648.4 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 1058.2 | 1164.1 | 9.09 | 1593.4 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 278.6 | 282.2 | 1.29 | 383.0 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 800.6 | 837.4 | 4.39 | 1107.0 |

## Paths at ss_100C_1v60

The kit column is OpenSTA with sky130_fd_sc_hd__ss_100C_1v60.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6753.0 | 6918.0 | 2.38 | 7046.7 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6462.3 | 6645.3 | 2.75 | 6739.7 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11617.1 | 12181.3 | 4.63 | 12588.2 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 13285.5 | 13514.0 | 1.69 | 13951.2 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12281.8 | 12905.0 | 4.83 | 13505.4 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14226.9 | 14441.9 | 1.49 | 14795.4 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8385.9 | 8785.4 | 4.55 | 9213.5 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 9318.0 | 9530.3 | 2.23 | 9822.6 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6900.1 | 7222.6 | 4.46 | 7446.9 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7368.8 | 7470.7 | 1.36 | 7512.2 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13058.1 | 13560.1 | 3.70 | 14538.1 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12783.1 | 13038.1 | 1.96 | 13235.4 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 9162.2 | 9440.3 | 2.95 | 10246.2 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7874.3 | 8126.8 | 3.11 | 8262.6 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7676.4 | 7877.8 | 2.56 | 8479.6 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5925.1 | 6067.3 | 2.34 | 5952.2 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12609.2 | 12813.6 | 1.60 | 13210.6 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11017.7 | 11415.9 | 3.49 | 11916.2 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13550.7 | 13741.9 | 1.39 | 14054.8 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11682.4 | 12139.5 | 3.76 | 12833.4 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11052.3 | 11466.0 | 3.61 | 12029.3 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12280.6 | 12437.9 | 1.26 | 12925.2 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12403.2 | 12570.7 | 1.33 | 12829.4 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10617.2 | 10911.3 | 2.70 | 11346.4 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9338.6 | 9542.7 | 2.14 | 9901.1 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11104.4 | 11181.9 | 0.69 | 11612.8 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9357.1 | 9581.6 | 2.34 | 9594.7 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8655.1 | 8911.9 | 2.88 | 9176.3 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11792.1 | 12389.6 | 4.82 | 13077.1 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13988.1 | 14197.1 | 1.47 | 14492.9 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13042.2 | 13542.6 | 3.70 | 14508.2 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12777.5 | 13031.8 | 1.95 | 13228.0 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12876.9 | 13033.8 | 1.20 | 13461.4 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11349.4 | 11789.5 | 3.73 | 12415.1 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11036.8 | 11448.3 | 3.59 | 12000.0 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12275.8 | 12432.0 | 1.26 | 12918.5 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12022.9 | 12165.1 | 1.17 | 12497.2 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10430.8 | 10722.3 | 2.72 | 11109.9 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9319.7 | 9522.2 | 2.13 | 9868.6 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11096.0 | 11172.9 | 0.69 | 11602.2 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8656.8 | 8822.7 | 1.88 | 8987.3 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8331.7 | 8567.2 | 2.75 | 8764.2 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10422.7 | 10897.3 | 4.36 | 11683.5 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11488.5 | 11628.0 | 1.20 | 11863.9 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1433.6 | 1460.0 | 1.81 | 2286.5 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1533.1 | 1534.8 | 0.11 | 1666.8 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1406.6 | 1435.4 | 2.01 | 2282.5 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1506.3 | 1511.2 | 0.32 | 1643.4 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1617.9 | 1658.7 | 2.46 | 2541.0 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1828.0 | 1828.2 | 0.01 | 1978.6 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1596.1 | 1638.4 | 2.58 | 2542.5 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1806.4 | 1808.9 | 0.14 | 1961.3 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1922.4 | 1922.1 | 0.02 | 2610.1 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1833.9 | 1834.7 | 0.04 | 2617.7 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 890.0 | 887.1 | 0.33 | 1204.5 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 806.2 | 804.0 | 0.28 | 1212.0 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 495.0 | 523.8 | 5.49 | 739.2 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 495.0 | 523.8 | 5.49 | 739.2 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 495.0 | 523.7 | 5.48 | 739.2 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 495.0 | 523.7 | 5.48 | 739.2 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 495.0 | 523.8 | 5.49 | 739.2 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 495.0 | 523.8 | 5.49 | 739.2 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 495.0 | 523.8 | 5.49 | 739.2 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 495.0 | 523.8 | 5.49 | 739.2 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 495.0 | 523.7 | 5.48 | 739.2 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 495.0 | 523.7 | 5.48 | 739.2 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 495.0 | 523.7 | 5.48 | 739.2 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 495.0 | 523.7 | 5.48 | 739.2 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 826.4 | 880.4 | 6.14 | 1228.6 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 313.7 | 317.0 | 1.05 | 481.1 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 646.5 | 673.9 | 4.07 | 868.6 |

## Paths at ff_n40C_1v95

The kit column is OpenSTA with sky130_fd_sc_hd__ff_n40C_1v95.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3436.9 | 3448.7 | 0.34 | 2540.1 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3341.7 | 3344.2 | 0.08 | 2534.7 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6052.9 | 6133.7 | 1.32 | 4678.5 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6560.5 | 6556.7 | 0.06 | 4797.3 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6240.6 | 6332.7 | 1.46 | 4848.4 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7083.4 | 7076.0 | 0.10 | 5164.8 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4397.4 | 4450.6 | 1.20 | 3421.8 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4615.8 | 4630.8 | 0.32 | 3395.6 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3553.9 | 3605.1 | 1.42 | 2658.6 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3831.0 | 3812.9 | 0.47 | 2846.4 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6325.9 | 6372.3 | 0.73 | 5003.0 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5911.8 | 5888.1 | 0.40 | 4332.0 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6513.6 | 6572.5 | 0.90 | 5172.8 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6434.7 | 6407.0 | 0.43 | 4699.5 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4670.4 | 4689.8 | 0.41 | 3746.2 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 3967.2 | 3962.0 | 0.13 | 2930.3 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3826.9 | 3844.1 | 0.45 | 2983.1 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3182.4 | 3144.1 | 1.22 | 2381.1 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6805.6 | 6778.9 | 0.39 | 4924.7 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5794.0 | 5854.6 | 1.04 | 4571.5 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5502.3 | 5549.7 | 0.85 | 4283.6 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6054.7 | 6034.2 | 0.34 | 4428.8 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6241.2 | 6232.9 | 0.13 | 4545.8 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5268.9 | 5272.5 | 0.07 | 4053.1 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4672.6 | 4637.0 | 0.77 | 3575.0 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5476.4 | 5457.4 | 0.35 | 4018.6 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4795.1 | 4808.0 | 0.27 | 3518.4 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4326.5 | 4355.2 | 0.66 | 3269.6 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5973.3 | 6048.5 | 1.24 | 4679.5 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6971.1 | 6959.1 | 0.17 | 5052.3 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6505.7 | 6564.3 | 0.89 | 5165.1 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6432.6 | 6404.7 | 0.44 | 4697.3 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6438.1 | 6390.2 | 0.75 | 4686.5 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5640.6 | 5692.8 | 0.92 | 4417.2 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5494.8 | 5541.7 | 0.85 | 4276.3 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6053.2 | 6033.2 | 0.33 | 4427.1 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6026.4 | 6008.2 | 0.30 | 4411.6 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5181.3 | 5182.6 | 0.03 | 3965.0 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4661.9 | 4626.3 | 0.77 | 3564.1 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5471.7 | 5452.8 | 0.35 | 4013.7 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4401.0 | 4394.6 | 0.15 | 3284.9 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4193.3 | 4210.4 | 0.41 | 3133.5 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5215.5 | 5284.7 | 1.31 | 4204.3 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5746.6 | 5682.6 | 1.13 | 4153.9 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 659.4 | 664.3 | 0.74 | 708.0 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 867.3 | 871.6 | 0.50 | 673.3 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 632.2 | 640.0 | 1.22 | 687.3 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 847.8 | 849.9 | 0.24 | 653.3 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 746.1 | 753.3 | 0.96 | 806.9 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1021.4 | 1026.4 | 0.48 | 782.6 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 724.1 | 733.4 | 1.27 | 791.8 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1006.0 | 1008.9 | 0.29 | 766.7 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1081.9 | 1079.7 | 0.21 | 861.2 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1024.9 | 1030.7 | 0.56 | 816.9 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 546.6 | 544.9 | 0.31 | 443.1 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 495.5 | 496.5 | 0.20 | 382.2 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 238.1 | 242.9 | 2.00 | 244.0 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 238.1 | 242.9 | 2.00 | 244.0 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 238.1 | 242.9 | 1.99 | 244.0 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 238.1 | 242.9 | 1.99 | 244.0 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 238.1 | 242.9 | 2.00 | 244.0 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 238.1 | 242.9 | 2.00 | 244.0 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 238.1 | 242.9 | 2.00 | 244.0 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 238.1 | 242.9 | 2.00 | 244.0 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 238.1 | 242.9 | 1.99 | 244.0 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 238.1 | 242.9 | 1.99 | 244.0 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 238.1 | 242.9 | 1.99 | 244.0 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 238.1 | 242.9 | 1.99 | 244.0 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 449.9 | 445.8 | 0.92 | 411.4 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 160.9 | 159.5 | 0.89 | 167.8 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 417.3 | 423.8 | 1.53 | 369.2 |

## Paths at ff_100C_1v95

The kit column is OpenSTA with sky130_fd_sc_hd__ff_100C_1v95.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3295.0 | 3323.6 | 0.86 | 2434.5 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3195.7 | 3219.4 | 0.74 | 2423.7 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5754.6 | 5904.9 | 2.54 | 4456.0 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6289.9 | 6334.1 | 0.70 | 4601.5 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5998.8 | 6168.2 | 2.75 | 4691.7 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6768.1 | 6812.5 | 0.65 | 4915.6 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4188.6 | 4287.9 | 2.32 | 3257.2 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4480.4 | 4530.0 | 1.09 | 3292.6 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3437.0 | 3521.2 | 2.39 | 2582.1 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3665.9 | 3682.0 | 0.44 | 2713.0 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6175.6 | 6309.6 | 2.12 | 4945.9 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6213.6 | 6265.9 | 0.83 | 4510.7 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4365.3 | 4429.1 | 1.44 | 3511.4 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 3925.9 | 3984.1 | 1.46 | 2887.6 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3613.8 | 3662.6 | 1.33 | 2836.2 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3111.4 | 3135.9 | 0.78 | 2308.1 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5939.0 | 5962.2 | 0.39 | 4307.3 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5299.5 | 5406.3 | 1.97 | 4183.8 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6417.2 | 6439.4 | 0.35 | 4621.5 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5543.7 | 5669.7 | 2.22 | 4419.5 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5216.2 | 5326.0 | 2.06 | 4093.5 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5706.3 | 5736.0 | 0.52 | 4186.2 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5887.7 | 5913.2 | 0.43 | 4277.5 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5082.3 | 5154.3 | 1.40 | 3954.3 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4476.2 | 4516.3 | 0.89 | 3457.9 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5159.0 | 5168.6 | 0.19 | 3801.0 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4566.8 | 4618.2 | 1.11 | 3333.9 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4192.2 | 4260.1 | 1.59 | 3196.0 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5731.7 | 5890.7 | 2.70 | 4531.8 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6648.3 | 6689.4 | 0.61 | 4800.1 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6168.7 | 6302.1 | 2.12 | 4943.8 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6210.6 | 6262.3 | 0.83 | 4507.3 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6050.4 | 6062.7 | 0.20 | 4397.2 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5377.3 | 5495.2 | 2.14 | 4255.4 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5209.1 | 5318.6 | 2.06 | 4090.2 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5703.9 | 5732.9 | 0.51 | 4183.7 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5675.6 | 5694.9 | 0.34 | 4150.8 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4988.9 | 5060.0 | 1.41 | 3865.5 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4466.5 | 4506.1 | 0.88 | 3452.3 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5153.3 | 5162.4 | 0.18 | 3795.3 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4177.3 | 4219.2 | 0.99 | 3119.2 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4044.0 | 4100.8 | 1.39 | 3048.7 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4968.9 | 5104.7 | 2.66 | 4035.0 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5514.0 | 5529.6 | 0.28 | 3960.5 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 699.3 | 704.4 | 0.73 | 740.0 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 864.1 | 868.9 | 0.55 | 645.0 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 673.9 | 680.8 | 1.02 | 721.7 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 845.0 | 847.2 | 0.27 | 625.9 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 797.8 | 802.4 | 0.58 | 850.2 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1014.7 | 1020.2 | 0.54 | 749.3 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 777.2 | 783.2 | 0.76 | 837.1 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 999.4 | 1002.8 | 0.33 | 734.2 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1065.0 | 1066.2 | 0.12 | 871.6 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1015.0 | 1022.4 | 0.73 | 867.0 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 536.4 | 535.9 | 0.09 | 415.3 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 491.0 | 492.4 | 0.27 | 405.3 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 268.4 | 271.1 | 0.97 | 266.0 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 268.4 | 271.1 | 0.97 | 266.0 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 268.4 | 271.0 | 0.96 | 266.0 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 268.4 | 271.0 | 0.96 | 266.0 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 268.4 | 271.1 | 0.97 | 266.0 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 268.4 | 271.1 | 0.97 | 266.0 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 268.4 | 271.1 | 0.97 | 266.0 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 268.4 | 271.1 | 0.97 | 266.0 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 268.4 | 271.0 | 0.96 | 266.0 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 268.4 | 271.0 | 0.96 | 266.0 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 268.4 | 271.0 | 0.96 | 266.0 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 268.4 | 271.0 | 0.96 | 266.0 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 433.8 | 433.1 | 0.15 | 399.1 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 190.2 | 188.9 | 0.69 | 192.4 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 388.7 | 389.7 | 0.25 | 342.4 |

## Paths at tt_125C_1v80

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4124.9 | 4214.2 | 2.12 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4037.2 | 4109.7 | 1.77 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7235.8 | 7546.0 | 4.11 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8045.4 | 8155.7 | 1.35 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7640.5 | 7988.2 | 4.35 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8600.5 | 8712.4 | 1.28 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5225.9 | 5447.3 | 4.06 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5690.2 | 5803.2 | 1.95 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4302.5 | 4488.6 | 4.15 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4556.6 | 4613.6 | 1.23 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7587.4 | 7823.4 | 3.02 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7263.9 | 7407.7 | 1.94 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7992.1 | 8265.8 | 3.31 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7819.0 | 7963.4 | 1.81 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5577.5 | 5724.2 | 2.56 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4908.6 | 5054.7 | 2.89 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4654.0 | 4765.8 | 2.35 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3775.1 | 3865.1 | 2.33 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8137.2 | 8223.6 | 1.05 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7204.2 | 7450.7 | 3.31 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6763.8 | 6985.1 | 3.17 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7357.3 | 7429.9 | 0.98 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7455.4 | 7536.5 | 1.08 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6579.7 | 6737.2 | 2.34 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5774.9 | 5890.6 | 1.96 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6642.8 | 6674.3 | 0.47 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5728.9 | 5850.1 | 2.07 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5354.0 | 5498.3 | 2.63 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7338.7 | 7671.0 | 4.33 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8439.7 | 8549.7 | 1.29 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7984.7 | 8256.8 | 3.30 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7814.6 | 7958.1 | 1.80 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7719.1 | 7791.8 | 0.93 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6977.6 | 7215.4 | 3.30 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6756.1 | 6976.4 | 3.16 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7353.5 | 7425.5 | 0.97 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7219.6 | 7286.7 | 0.92 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6455.0 | 6613.4 | 2.40 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5764.4 | 5879.1 | 1.95 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6635.6 | 6666.6 | 0.46 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5303.4 | 5393.0 | 1.66 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5142.2 | 5274.3 | 2.50 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6431.9 | 6693.6 | 3.91 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6972.0 | 7054.1 | 1.16 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 938.6 | 949.9 | 1.19 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 966.4 | 966.9 | 0.06 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 912.9 | 925.9 | 1.41 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 943.4 | 944.8 | 0.14 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1070.4 | 1082.7 | 1.13 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1136.7 | 1136.7 | 0.00 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1049.6 | 1063.0 | 1.26 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1118.5 | 1118.8 | 0.03 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1196.0 | 1193.8 | 0.18 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1138.2 | 1140.1 | 0.17 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 582.9 | 581.4 | 0.25 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 528.6 | 528.0 | 0.10 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 346.4 | 355.5 | 2.54 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 346.4 | 355.5 | 2.54 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 346.4 | 355.4 | 2.53 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 346.4 | 355.4 | 2.53 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 346.4 | 355.5 | 2.54 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 346.4 | 355.5 | 2.54 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 346.4 | 355.5 | 2.54 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 346.4 | 355.5 | 2.54 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 346.4 | 355.4 | 2.53 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 346.4 | 355.4 | 2.53 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 346.4 | 355.4 | 2.53 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 346.4 | 355.4 | 2.53 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 526.0 | 539.3 | 2.46 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 239.9 | 239.9 | 0.02 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 440.7 | 448.1 | 1.66 |

## Paths at tt_150C_1v80

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4060.6 | 4157.1 | 2.32 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3978.9 | 4056.7 | 1.92 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7126.7 | 7451.6 | 4.36 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7922.1 | 8049.6 | 1.58 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7540.1 | 7906.3 | 4.63 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8460.0 | 8589.7 | 1.51 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5146.5 | 5377.2 | 4.29 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5614.5 | 5738.9 | 2.17 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4247.9 | 4441.5 | 4.36 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4485.2 | 4552.5 | 1.48 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7457.6 | 7708.6 | 3.26 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7167.2 | 7333.2 | 2.26 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7871.1 | 8163.2 | 3.58 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7705.1 | 7872.3 | 2.12 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5477.4 | 5633.8 | 2.78 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4859.6 | 5022.0 | 3.23 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4578.8 | 4698.2 | 2.54 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3730.3 | 3835.6 | 2.74 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7987.0 | 8089.2 | 1.26 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7106.5 | 7370.8 | 3.59 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6660.1 | 6898.6 | 3.46 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7228.3 | 7316.3 | 1.20 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7317.1 | 7411.5 | 1.27 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6498.8 | 6673.9 | 2.62 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5697.9 | 5832.0 | 2.30 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6522.8 | 6566.4 | 0.66 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5632.2 | 5766.3 | 2.33 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5287.4 | 5443.6 | 2.87 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7243.8 | 7594.7 | 4.62 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8298.7 | 8427.3 | 1.53 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7864.1 | 8154.8 | 3.56 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7700.5 | 7866.6 | 2.11 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7576.4 | 7666.3 | 1.17 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6878.2 | 7134.4 | 3.59 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6652.7 | 6890.4 | 3.45 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7224.3 | 7311.2 | 1.19 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7086.4 | 7166.3 | 1.12 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6374.0 | 6550.6 | 2.70 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5687.9 | 5821.0 | 2.29 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6515.4 | 6558.4 | 0.65 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5216.5 | 5319.0 | 1.93 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5073.5 | 5217.8 | 2.77 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6342.0 | 6619.4 | 4.19 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6861.6 | 6967.2 | 1.52 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 944.6 | 955.5 | 1.14 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 953.3 | 954.2 | 0.09 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 919.2 | 931.6 | 1.33 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 930.5 | 932.0 | 0.16 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1078.6 | 1089.6 | 1.01 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1120.6 | 1120.9 | 0.03 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1058.1 | 1070.0 | 1.12 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1102.4 | 1102.9 | 0.05 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1177.6 | 1176.3 | 0.11 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1121.5 | 1123.9 | 0.22 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 573.9 | 572.6 | 0.22 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 520.9 | 520.5 | 0.08 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 351.3 | 359.6 | 2.33 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 351.3 | 359.6 | 2.33 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 351.3 | 359.6 | 2.31 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 351.3 | 359.6 | 2.31 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 351.3 | 359.6 | 2.33 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 351.3 | 359.6 | 2.33 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 351.3 | 359.6 | 2.33 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 351.3 | 359.6 | 2.33 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 351.3 | 359.6 | 2.31 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 351.3 | 359.6 | 2.31 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 351.3 | 359.6 | 2.31 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 351.3 | 359.6 | 2.31 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 519.9 | 532.4 | 2.34 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 246.9 | 247.0 | 0.04 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 433.2 | 439.6 | 1.47 |

## Paths at ss_125C_1v60

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6504.0 | 6683.0 | 2.68 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6251.3 | 6442.3 | 2.96 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11221.0 | 11813.5 | 5.02 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12805.3 | 13066.9 | 2.00 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11886.7 | 12541.5 | 5.22 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13700.5 | 13953.7 | 1.81 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8101.1 | 8518.0 | 4.89 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 9004.3 | 9237.2 | 2.52 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6678.5 | 7014.6 | 4.79 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7106.7 | 7228.9 | 1.69 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12608.3 | 13139.5 | 4.04 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12339.4 | 12644.6 | 2.41 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8822.7 | 9115.6 | 3.21 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7643.3 | 7928.4 | 3.60 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7400.1 | 7612.6 | 2.79 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5745.7 | 5920.2 | 2.95 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12122.0 | 12356.5 | 1.90 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 10633.7 | 11060.7 | 3.86 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13017.2 | 13243.7 | 1.71 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11299.3 | 11788.7 | 4.15 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10664.3 | 11110.2 | 4.01 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11810.8 | 11998.8 | 1.57 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11908.6 | 12105.4 | 1.63 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10284.7 | 10611.4 | 3.08 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9033.5 | 9275.8 | 2.61 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10665.6 | 10769.1 | 0.96 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9013.4 | 9261.5 | 2.68 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8378.2 | 8656.7 | 3.22 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11418.5 | 12046.9 | 5.22 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13462.0 | 13710.3 | 1.81 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12592.9 | 13122.6 | 4.04 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12333.1 | 12637.5 | 2.41 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12372.8 | 12565.2 | 1.53 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10965.5 | 11438.7 | 4.14 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10649.3 | 11093.0 | 4.00 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11805.5 | 11992.4 | 1.56 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11546.2 | 11716.0 | 1.45 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10098.9 | 10423.9 | 3.12 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9015.2 | 9255.9 | 2.60 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10656.8 | 10759.5 | 0.96 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8345.8 | 8534.6 | 2.21 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8053.3 | 8311.3 | 3.10 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10078.6 | 10579.2 | 4.73 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11071.9 | 11261.0 | 1.68 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1432.2 | 1459.0 | 1.83 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1480.1 | 1482.6 | 0.17 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1405.7 | 1434.6 | 2.01 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1453.6 | 1459.0 | 0.37 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1619.6 | 1658.7 | 2.35 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1761.3 | 1761.5 | 0.01 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1598.2 | 1638.5 | 2.46 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1739.9 | 1742.3 | 0.13 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1853.0 | 1853.2 | 0.01 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1767.4 | 1768.5 | 0.06 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 861.7 | 859.1 | 0.31 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 780.8 | 778.1 | 0.35 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 498.6 | 525.1 | 5.06 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 498.6 | 525.1 | 5.06 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 498.6 | 525.1 | 5.05 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 498.6 | 525.1 | 5.05 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 498.6 | 525.1 | 5.06 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 498.6 | 525.1 | 5.06 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 498.6 | 525.1 | 5.06 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 498.6 | 525.1 | 5.06 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 498.6 | 525.1 | 5.05 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 498.6 | 525.1 | 5.05 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 498.6 | 525.1 | 5.05 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 498.6 | 525.1 | 5.05 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 797.6 | 847.6 | 5.90 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 321.3 | 324.7 | 1.05 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 625.1 | 651.5 | 4.04 |

## Paths at ss_150C_1v60

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6283.4 | 6474.3 | 2.95 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6062.8 | 6258.9 | 3.13 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 10866.9 | 11482.8 | 5.36 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12378.4 | 12668.8 | 2.29 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11535.4 | 12217.1 | 5.58 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13231.0 | 13517.0 | 2.12 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7846.1 | 8276.7 | 5.20 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8725.7 | 8976.6 | 2.79 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6481.7 | 6829.2 | 5.09 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6872.8 | 7012.9 | 2.00 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12207.8 | 12763.6 | 4.35 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11944.9 | 12292.8 | 2.83 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8518.6 | 8822.9 | 3.45 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7439.6 | 7752.4 | 4.03 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7154.1 | 7375.5 | 3.00 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5586.7 | 5788.7 | 3.49 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11688.6 | 11949.2 | 2.18 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 10290.2 | 10741.1 | 4.20 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12541.2 | 12797.6 | 2.00 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10958.7 | 11475.4 | 4.50 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10319.6 | 10792.4 | 4.38 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11392.0 | 11606.4 | 1.85 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11469.3 | 11689.6 | 1.89 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9989.5 | 10344.1 | 3.43 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8762.1 | 9038.2 | 3.05 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10275.4 | 10401.3 | 1.21 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8700.7 | 8974.8 | 3.05 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8133.0 | 8429.9 | 3.52 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11086.5 | 11740.9 | 5.57 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12993.3 | 13275.8 | 2.13 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12193.1 | 12747.3 | 4.35 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11938.5 | 12285.2 | 2.82 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11923.0 | 12145.7 | 1.83 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10624.5 | 11126.2 | 4.51 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10305.2 | 10776.0 | 4.37 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11386.4 | 11599.5 | 1.84 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11121.7 | 11314.8 | 1.71 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9804.7 | 10158.8 | 3.49 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8744.5 | 9018.9 | 3.04 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10266.2 | 10391.3 | 1.20 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8062.4 | 8276.7 | 2.59 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7807.2 | 8084.5 | 3.43 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9772.5 | 10295.2 | 5.08 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10700.2 | 10933.3 | 2.13 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1431.2 | 1458.0 | 1.84 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1433.1 | 1436.1 | 0.20 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1405.2 | 1433.7 | 1.99 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1406.9 | 1412.5 | 0.40 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1621.4 | 1658.3 | 2.22 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1701.2 | 1702.3 | 0.06 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1600.3 | 1638.3 | 2.32 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1680.0 | 1683.1 | 0.18 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1791.5 | 1791.8 | 0.02 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1707.6 | 1709.6 | 0.12 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 837.0 | 833.9 | 0.37 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 769.0 | 769.0 | 0.00 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 501.3 | 526.1 | 4.71 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 501.3 | 526.1 | 4.71 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 501.3 | 526.0 | 4.70 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 501.3 | 526.0 | 4.70 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 501.3 | 526.1 | 4.71 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 501.3 | 526.1 | 4.71 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 501.3 | 526.1 | 4.71 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 501.3 | 526.1 | 4.71 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 501.3 | 526.0 | 4.70 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 501.3 | 526.0 | 4.70 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 501.3 | 526.0 | 4.70 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 501.3 | 526.0 | 4.70 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 772.4 | 818.9 | 5.68 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 329.1 | 332.8 | 1.10 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 605.5 | 630.5 | 3.96 |

## Paths at ff_125C_1v95

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3320.4 | 3350.8 | 0.91 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3213.4 | 3239.0 | 0.79 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5783.6 | 5939.3 | 2.62 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6337.6 | 6385.6 | 0.75 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6036.6 | 6211.9 | 2.82 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6817.3 | 6865.6 | 0.70 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4212.4 | 4315.1 | 2.38 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4523.4 | 4576.0 | 1.15 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3464.8 | 3551.6 | 2.44 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3692.9 | 3712.3 | 0.52 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6199.7 | 6339.9 | 2.21 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6270.0 | 6330.0 | 0.95 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4375.6 | 4443.1 | 1.52 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 3976.2 | 4040.9 | 1.60 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3628.0 | 3679.6 | 1.40 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3145.6 | 3177.0 | 0.99 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5970.8 | 5998.1 | 0.46 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5316.9 | 5428.8 | 2.06 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6450.5 | 6477.3 | 0.41 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5569.8 | 5701.5 | 2.31 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5235.9 | 5350.8 | 2.15 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5731.1 | 5765.4 | 0.59 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5920.4 | 5947.5 | 0.45 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5114.5 | 5192.5 | 1.50 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4500.8 | 4547.2 | 1.02 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5182.0 | 5194.0 | 0.23 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4596.6 | 4651.0 | 1.17 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4226.3 | 4296.9 | 1.64 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5764.8 | 5929.8 | 2.78 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6695.7 | 6740.8 | 0.67 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6192.6 | 6332.2 | 2.20 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6266.8 | 6326.0 | 0.94 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6076.8 | 6094.7 | 0.29 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5400.8 | 5524.4 | 2.24 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5228.5 | 5343.2 | 2.15 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5728.5 | 5762.1 | 0.58 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5704.1 | 5725.9 | 0.38 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5019.7 | 5096.9 | 1.51 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4490.9 | 4536.8 | 1.01 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5176.2 | 5187.7 | 0.22 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4199.8 | 4245.6 | 1.08 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4075.2 | 4134.7 | 1.44 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4990.0 | 5131.2 | 2.75 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5559.2 | 5582.2 | 0.41 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 706.6 | 711.6 | 0.70 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 880.8 | 885.6 | 0.55 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 681.5 | 688.1 | 0.96 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 861.6 | 863.9 | 0.27 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 807.2 | 811.3 | 0.50 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1034.4 | 1040.0 | 0.54 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 786.9 | 792.2 | 0.67 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1019.2 | 1022.6 | 0.33 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1083.3 | 1084.9 | 0.15 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1034.2 | 1041.8 | 0.73 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 545.0 | 544.6 | 0.08 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 500.3 | 501.7 | 0.28 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 275.8 | 278.1 | 0.84 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 275.8 | 278.1 | 0.84 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 275.8 | 278.1 | 0.83 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 275.8 | 278.1 | 0.83 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 275.8 | 278.1 | 0.84 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 275.8 | 278.1 | 0.84 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 275.8 | 278.1 | 0.84 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 275.8 | 278.1 | 0.84 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 275.8 | 278.1 | 0.83 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 275.8 | 278.1 | 0.83 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 275.8 | 278.1 | 0.83 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 275.8 | 278.1 | 0.83 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 438.7 | 438.4 | 0.08 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 196.8 | 195.5 | 0.68 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 390.8 | 391.3 | 0.12 |

## Paths at ff_150C_1v95

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3366.2 | 3397.8 | 0.93 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3249.2 | 3275.9 | 0.81 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5845.9 | 6004.4 | 2.64 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6422.3 | 6473.8 | 0.80 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6106.7 | 6285.0 | 2.84 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6907.8 | 6959.8 | 0.75 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4261.3 | 4365.8 | 2.39 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4592.6 | 4648.4 | 1.20 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3512.8 | 3600.7 | 2.44 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3741.7 | 3764.7 | 0.61 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6256.6 | 6400.2 | 2.24 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6364.7 | 6431.3 | 1.04 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4411.2 | 4480.9 | 1.56 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4049.4 | 4120.4 | 1.72 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3662.7 | 3715.9 | 1.43 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3198.6 | 3236.6 | 1.17 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6038.9 | 6069.9 | 0.51 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5362.7 | 5477.9 | 2.10 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6524.4 | 6555.2 | 0.47 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5623.6 | 5758.6 | 2.34 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5283.2 | 5400.7 | 2.18 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5789.6 | 5827.4 | 0.65 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5991.2 | 6018.3 | 0.45 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5172.0 | 5254.1 | 1.56 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4548.8 | 4599.0 | 1.09 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5235.8 | 5249.3 | 0.26 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4656.0 | 4711.3 | 1.17 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4282.5 | 4355.5 | 1.67 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5828.4 | 5995.7 | 2.79 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6784.1 | 6832.8 | 0.71 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6248.8 | 6392.0 | 2.24 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6361.3 | 6427.1 | 1.02 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6140.7 | 6163.0 | 0.36 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5451.7 | 5578.4 | 2.27 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5275.2 | 5392.7 | 2.18 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5786.8 | 5823.9 | 0.64 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5768.4 | 5791.3 | 0.40 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5075.7 | 5156.7 | 1.57 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4538.4 | 4588.2 | 1.09 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5229.8 | 5242.7 | 0.25 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4247.7 | 4295.5 | 1.11 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4128.5 | 4190.0 | 1.47 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5036.4 | 5180.5 | 2.78 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5638.4 | 5667.8 | 0.52 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 714.2 | 718.9 | 0.65 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 905.2 | 910.1 | 0.54 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 689.3 | 695.5 | 0.89 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 886.1 | 888.4 | 0.26 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 816.8 | 820.3 | 0.43 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1063.6 | 1069.2 | 0.52 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 796.7 | 801.3 | 0.58 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1048.4 | 1051.8 | 0.32 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1111.3 | 1113.1 | 0.17 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1062.8 | 1070.6 | 0.73 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 558.4 | 558.0 | 0.07 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 514.2 | 515.7 | 0.28 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 283.9 | 286.0 | 0.72 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 283.9 | 286.0 | 0.72 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 283.9 | 285.9 | 0.71 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 283.9 | 285.9 | 0.71 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 283.9 | 286.0 | 0.72 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 283.9 | 286.0 | 0.72 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 283.9 | 286.0 | 0.72 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 283.9 | 286.0 | 0.72 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 283.9 | 285.9 | 0.71 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 283.9 | 285.9 | 0.71 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 283.9 | 285.9 | 0.71 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 283.9 | 285.9 | 0.71 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 446.6 | 446.6 | 0.01 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 203.8 | 202.4 | 0.69 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 395.9 | 396.1 | 0.06 |

You can rebuild this report with `lean-trace paths --jobs N`.
