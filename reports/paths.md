# Whole timed paths

This report was made by `lean-trace paths --jobs 3` on 2026-12-25 14:00 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d, OpenSTA 3.1.0). The designs adder4, mux4, fanout12, chain8_fanout4 and chain4_fanout12 (tests/cases/paths/) are mapped by Yosys with abc onto the written library of each corner, and every net is a met1 tree whose trunk and branch lengths come from the design's wire case. At every corner below the mapped netlist fitted its wire case, so every corner times the same cells and nets. OpenSTA reads the Liberty, the netlist and the SPEF, and times the worst path to each output and from each input for each edge of the launching input, with an input transition of 100 ps and a load on every output of 10 fF in adder4, 10 fF in mux4, 0 fF in fanout12, 0 fF in chain8_fanout4 and 0 fF in chain4_fanout12. Each of these paths is timed again for the other edge. ngspice runs every path and edge as one circuit of the kit's cell netlists, with the side inputs tied at the side state of the written arc and every net as its full RC ladder. The error is abs(OpenSTA - ngspice) / ngspice.

The row path_delay_error of signoff/paths.limits.toml holds the worst error within 10% at tt_125C_1v80, tt_150C_1v80, ss_125C_1v60, ss_150C_1v60, ff_125C_1v95, ff_150C_1v95. At the kit's own corners the error is reported only, and OpenSTA's delay with the kit's Liberty on the same netlist and SPEF is given beside it.

## Worst error by corner

| Corner | Paths and edges | Worst error (%) | Design | Path | Edge | OpenSTA (ps) | ngspice (ps) | Verdict |
|---|---:|---:|---|---|---|---:|---:|---|
| tt_025C_1v80 | 90 | 7.62 | fanout12 | a to y | fall | 230.6 | 214.3 | reported |
| tt_100C_1v80 | 90 | 7.24 | fanout12 | a to y | fall | 250.0 | 233.1 | reported |
| ss_n40C_1v60 | 90 | 5.81 | chain4_fanout12 | a to y | fall | 1455.9 | 1545.7 | reported |
| ss_100C_1v60 | 90 | 7.14 | chain4_fanout12 | a to y | rise | 1185.9 | 1277.1 | reported |
| ff_n40C_1v95 | 90 | 7.94 | fanout12 | a to y | fall | 172.2 | 159.5 | reported |
| ff_100C_1v95 | 90 | 6.48 | fanout12 | a to y | fall | 201.1 | 188.9 | reported |
| tt_125C_1v80 | 90 | 6.94 | fanout12 | a to y | fall | 256.6 | 239.9 | pass |
| tt_150C_1v80 | 90 | 6.59 | fanout12 | a to y | fall | 263.2 | 247.0 | pass |
| ss_125C_1v60 | 90 | 7.35 | chain4_fanout12 | a to y | rise | 1172.2 | 1265.3 | pass |
| ss_150C_1v60 | 90 | 7.58 | chain4_fanout12 | a to y | rise | 1159.9 | 1255.0 | pass |
| ff_125C_1v95 | 90 | 6.17 | fanout12 | a to y | fall | 207.5 | 195.5 | pass |
| ff_150C_1v95 | 90 | 5.90 | fanout12 | a to y | fall | 214.4 | 202.4 | pass |

## Worst path at tt_125C_1v80

fanout12, fall launch from a to y, through inv_1 (u_in), a21oi_1 (u_gate). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/A | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/Y | rise | 59.3 | 57.6 | 42.3 | 40.4 |
| u_gate/A1 | rise | 59.3 | 57.7 | 42.3 | 40.4 |
| u_gate/Y | fall | 256.6 | 239.9 | 235.4 | 289.0 |
| y | fall | 256.6 | 239.9 | 235.4 | 289.0 |

## Worst path at tt_150C_1v80

fanout12, fall launch from a to y, through inv_1 (u_in), a21oi_1 (u_gate). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/A | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/Y | rise | 57.0 | 55.2 | 42.8 | 41.0 |
| u_gate/A1 | rise | 57.0 | 55.2 | 42.8 | 41.0 |
| u_gate/Y | fall | 263.2 | 246.9 | 248.9 | 304.3 |
| y | fall | 263.2 | 247.0 | 248.9 | 304.3 |

## Worst path at ss_125C_1v60

chain4_fanout12, rise launch from a to y, through inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_c1/A | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_c1/Y | fall | 170.8 | 157.9 | 164.1 | 168.5 |
| u_c2/A | fall | 170.8 | 158.0 | 164.1 | 168.5 |
| u_c2/Y | rise | 521.9 | 545.1 | 372.6 | 417.4 |
| u_c3/A | rise | 521.9 | 545.2 | 372.6 | 417.4 |
| u_c3/Y | fall | 804.8 | 855.9 | 194.6 | 245.7 |
| u_c4/A | fall | 804.9 | 855.9 | 194.6 | 245.7 |
| u_c4/Y | rise | 1172.2 | 1265.2 | 375.1 | 425.4 |
| y | rise | 1172.2 | 1265.3 | 375.1 | 425.3 |

## Worst path at ss_150C_1v60

chain4_fanout12, rise launch from a to y, through inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_c1/A | rise | 0.0 | 0.0 | 100.0 | 100.0 |
| u_c1/Y | fall | 175.4 | 162.2 | 171.6 | 179.3 |
| u_c2/A | fall | 175.5 | 162.2 | 171.6 | 179.3 |
| u_c2/Y | rise | 518.8 | 542.4 | 364.4 | 412.6 |
| u_c3/A | rise | 518.9 | 542.4 | 364.4 | 412.6 |
| u_c3/Y | fall | 801.7 | 853.9 | 199.9 | 255.3 |
| u_c4/A | fall | 801.7 | 854.0 | 199.9 | 255.3 |
| u_c4/Y | rise | 1159.8 | 1254.9 | 366.7 | 420.6 |
| y | rise | 1159.9 | 1255.0 | 366.7 | 420.6 |

## Worst path at ff_125C_1v95

fanout12, fall launch from a to y, through inv_1 (u_in), a21oi_1 (u_gate). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/A | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/Y | rise | 50.4 | 48.1 | 43.5 | 41.1 |
| u_gate/A1 | rise | 50.4 | 48.1 | 43.5 | 41.1 |
| u_gate/Y | fall | 207.5 | 195.5 | 190.4 | 231.4 |
| y | fall | 207.5 | 195.5 | 190.4 | 231.4 |

## Worst path at ff_150C_1v95

fanout12, fall launch from a to y, through inv_1 (u_in), a21oi_1 (u_gate). Arrivals run from the launching input's 50% crossing.

| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---:|---:|---:|---:|
| a | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/A | fall | 0.0 | 0.0 | 100.0 | 100.0 |
| u_in/Y | rise | 50.0 | 47.6 | 44.5 | 42.1 |
| u_gate/A1 | rise | 50.0 | 47.6 | 44.5 | 42.1 |
| u_gate/Y | fall | 214.3 | 202.4 | 201.2 | 243.7 |
| y | fall | 214.4 | 202.4 | 201.2 | 243.7 |

## Paths at tt_025C_1v80

The kit column is OpenSTA with sky130_fd_sc_hd__tt_025C_1v80.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4506.7 | 4546.7 | 0.88 | 3879.5 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4369.3 | 4396.7 | 0.62 | 3795.4 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7876.4 | 8063.0 | 2.31 | 7139.0 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8776.7 | 8768.7 | 0.09 | 7530.1 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8248.9 | 8458.6 | 2.48 | 7513.7 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9418.9 | 9402.7 | 0.17 | 8033.2 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5687.4 | 5828.2 | 2.42 | 5256.9 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 6150.5 | 6186.2 | 0.58 | 5286.4 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4632.8 | 4762.9 | 2.73 | 4145.5 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4965.5 | 4959.5 | 0.12 | 4247.3 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8702.0 | 8839.2 | 1.55 | 7938.5 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8497.0 | 8489.0 | 0.09 | 7229.5 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 6140.5 | 6207.9 | 1.09 | 5681.7 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5228.6 | 5273.2 | 0.85 | 4482.7 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5085.9 | 5142.9 | 1.11 | 4570.3 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4043.6 | 4046.5 | 0.07 | 3443.5 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8352.6 | 8329.6 | 0.28 | 7153.1 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7415.5 | 7508.9 | 1.24 | 6652.8 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8994.8 | 8962.0 | 0.37 | 7656.3 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7788.0 | 7904.8 | 1.48 | 7027.5 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7372.9 | 7469.4 | 1.29 | 6594.1 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8103.2 | 8063.9 | 0.49 | 6951.6 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8251.5 | 8230.2 | 0.26 | 7028.0 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7072.7 | 7109.3 | 0.51 | 6208.4 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6235.8 | 6230.7 | 0.08 | 5427.5 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7337.4 | 7278.8 | 0.80 | 6280.7 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6265.2 | 6313.7 | 0.77 | 5348.8 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5761.4 | 5823.9 | 1.07 | 5017.3 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7918.8 | 8108.3 | 2.34 | 7249.4 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9261.7 | 9241.2 | 0.22 | 7871.6 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8692.8 | 8828.8 | 1.54 | 7926.3 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8493.6 | 8485.2 | 0.10 | 7226.4 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8535.9 | 8482.4 | 0.63 | 7296.2 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7570.3 | 7677.2 | 1.39 | 6803.0 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7363.9 | 7459.3 | 1.28 | 6582.1 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8100.5 | 8061.0 | 0.49 | 6949.1 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7989.3 | 7953.7 | 0.45 | 6821.4 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6949.9 | 6985.8 | 0.51 | 6082.3 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6223.4 | 6217.8 | 0.09 | 5412.2 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7331.2 | 7272.7 | 0.80 | 6274.6 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5789.4 | 5803.9 | 0.25 | 4984.1 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5561.1 | 5609.7 | 0.87 | 4809.7 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6970.4 | 7112.2 | 1.99 | 6430.6 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7618.8 | 7552.2 | 0.88 | 6448.5 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 914.5 | 926.3 | 1.27 | 1113.2 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1046.5 | 1044.7 | 0.18 | 965.7 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 887.2 | 901.8 | 1.61 | 1096.8 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1023.3 | 1022.7 | 0.06 | 943.4 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1036.7 | 1052.6 | 1.51 | 1256.2 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1237.6 | 1235.1 | 0.20 | 1139.1 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1014.6 | 1032.4 | 1.72 | 1245.0 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1219.0 | 1217.4 | 0.13 | 1122.2 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1306.6 | 1299.2 | 0.57 | 1291.1 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1240.8 | 1239.0 | 0.15 | 1284.7 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 633.4 | 630.1 | 0.52 | 599.8 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 572.9 | 571.7 | 0.22 | 597.1 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 351.1 | 339.5 | 3.40 | 375.5 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 351.1 | 339.5 | 3.40 | 375.5 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 351.1 | 339.5 | 3.42 | 375.5 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 351.1 | 339.5 | 3.42 | 375.5 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 351.1 | 339.5 | 3.40 | 375.5 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 351.1 | 339.5 | 3.40 | 375.5 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 351.1 | 339.5 | 3.40 | 375.5 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 351.1 | 339.5 | 3.40 | 375.5 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 351.1 | 339.5 | 3.42 | 375.5 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 351.1 | 339.5 | 3.42 | 375.5 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 351.1 | 339.5 | 3.42 | 375.5 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 351.1 | 339.5 | 3.42 | 375.5 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 594.8 | 584.7 | 1.74 | 665.8 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 230.6 | 214.3 | 7.62 | 249.9 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 501.4 | 493.0 | 1.71 | 533.6 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 736.7 | 740.5 | 0.52 | 743.6 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 698.9 | 702.6 | 0.53 | 718.6 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 705.5 | 707.5 | 0.28 | 707.3 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 680.7 | 684.2 | 0.50 | 689.5 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 975.6 | 996.9 | 2.14 | 942.8 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 870.5 | 897.3 | 2.99 | 878.8 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 922.0 | 940.6 | 1.98 | 886.2 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 856.7 | 886.0 | 3.31 | 840.5 |

## Paths at tt_100C_1v80

The kit column is OpenSTA with sky130_fd_sc_hd__tt_100C_1v80.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4210.9 | 4280.9 | 1.64 | 3713.0 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4114.1 | 4169.6 | 1.33 | 3655.6 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7386.0 | 7653.1 | 3.49 | 6842.8 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8215.7 | 8279.2 | 0.77 | 7206.3 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7783.2 | 8083.0 | 3.71 | 7248.8 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8791.9 | 8852.6 | 0.69 | 7661.4 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5334.0 | 5526.5 | 3.48 | 5031.9 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5797.8 | 5879.0 | 1.38 | 5099.3 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4378.6 | 4543.6 | 3.63 | 4004.7 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4651.2 | 4683.9 | 0.70 | 4074.2 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7761.3 | 7952.7 | 2.41 | 7207.9 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7402.3 | 7495.8 | 1.25 | 6484.3 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8158.5 | 8382.9 | 2.68 | 7613.9 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7978.5 | 8069.5 | 1.13 | 6939.4 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5709.3 | 5825.9 | 2.00 | 5397.0 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4984.4 | 5095.4 | 2.18 | 4377.4 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4753.9 | 4843.2 | 1.85 | 4369.8 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3837.8 | 3900.3 | 1.60 | 3352.2 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8335.0 | 8376.3 | 0.49 | 7241.2 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7341.9 | 7542.3 | 2.66 | 6770.8 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6904.4 | 7084.0 | 2.54 | 6311.5 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7529.8 | 7560.2 | 0.40 | 6590.9 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7637.0 | 7679.1 | 0.55 | 6645.1 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6695.0 | 6811.1 | 1.70 | 6014.7 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5881.6 | 5958.6 | 1.29 | 5241.1 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6801.1 | 6797.8 | 0.05 | 5944.8 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5853.1 | 5945.6 | 1.56 | 5105.7 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5445.9 | 5562.7 | 2.10 | 4860.6 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7475.3 | 7759.0 | 3.66 | 7001.5 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8631.4 | 8690.6 | 0.68 | 7491.3 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8150.7 | 8373.9 | 2.67 | 7599.1 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7974.3 | 8064.5 | 1.12 | 6935.7 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7908.1 | 7934.4 | 0.33 | 6902.2 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7116.9 | 7308.8 | 2.63 | 6533.9 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6896.3 | 7074.8 | 2.52 | 6297.4 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7526.3 | 7555.9 | 0.39 | 6587.3 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7395.4 | 7424.0 | 0.39 | 6452.0 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6570.3 | 6687.1 | 1.75 | 5881.0 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5870.6 | 5946.7 | 1.28 | 5223.5 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6794.2 | 6790.5 | 0.05 | 5937.9 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5418.1 | 5477.5 | 1.08 | 4767.9 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5236.4 | 5340.6 | 1.95 | 4637.5 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6558.6 | 6778.7 | 3.25 | 6184.4 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7123.7 | 7154.9 | 0.44 | 6159.3 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 932.8 | 944.3 | 1.22 | 1129.9 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 982.7 | 982.0 | 0.06 | 926.5 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 906.7 | 920.2 | 1.47 | 1114.6 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 959.6 | 959.9 | 0.03 | 904.9 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1062.2 | 1075.6 | 1.24 | 1280.9 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1157.1 | 1155.6 | 0.12 | 1087.7 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1041.1 | 1055.8 | 1.39 | 1270.8 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1138.7 | 1137.7 | 0.08 | 1070.9 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1218.8 | 1214.5 | 0.35 | 1312.8 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1159.2 | 1159.3 | 0.01 | 1315.4 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 593.6 | 591.5 | 0.36 | 605.2 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 537.6 | 536.8 | 0.15 | 613.0 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 364.5 | 351.4 | 3.72 | 395.2 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 364.5 | 351.4 | 3.72 | 395.2 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 364.5 | 351.4 | 3.74 | 395.2 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 364.5 | 351.4 | 3.74 | 395.2 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 364.5 | 351.4 | 3.72 | 395.2 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 364.5 | 351.4 | 3.72 | 395.2 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 364.5 | 351.4 | 3.72 | 395.2 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 364.5 | 351.4 | 3.72 | 395.2 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 364.5 | 351.4 | 3.74 | 395.2 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 364.5 | 351.4 | 3.74 | 395.2 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 364.5 | 351.4 | 3.74 | 395.2 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 364.5 | 351.4 | 3.74 | 395.2 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 558.4 | 547.8 | 1.94 | 640.4 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 250.0 | 233.1 | 7.24 | 274.6 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 468.7 | 457.8 | 2.39 | 509.4 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 717.3 | 728.8 | 1.57 | 744.6 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 688.2 | 699.6 | 1.64 | 728.7 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 689.4 | 699.2 | 1.40 | 711.5 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 670.0 | 681.0 | 1.61 | 698.9 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 945.1 | 975.2 | 3.09 | 933.1 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 862.9 | 900.2 | 4.15 | 891.3 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 901.5 | 928.8 | 2.94 | 886.0 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 847.3 | 886.8 | 4.46 | 851.1 |

## Paths at ss_n40C_1v60

The kit column is OpenSTA with sky130_fd_sc_hd__ss_n40C_1v60.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 8961.4 | 8999.3 | 0.42 | 8880.3 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 8327.4 | 8393.2 | 0.78 | 8146.1 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 15099.0 | 15373.5 | 1.79 | 15550.5 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 17484.9 | 17469.7 | 0.09 | 17402.9 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 15821.9 | 16121.6 | 1.86 | 16500.4 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 18745.0 | 18705.4 | 0.21 | 18465.4 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 10892.5 | 11085.8 | 1.74 | 11396.6 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 12089.4 | 12131.9 | 0.35 | 12005.1 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 8890.6 | 9061.8 | 1.89 | 9040.1 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 9650.8 | 9585.7 | 0.68 | 9287.4 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), inv_1 (_65_), nor2_1 (_81_), nor2_1 (_82_) | 12223.7 | 12252.8 | 0.24 | 13240.5 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), inv_1 (_65_), nor2_1 (_81_), nor2_1 (_82_) | 8315.4 | 8186.6 | 1.57 | 7876.7 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 17082.7 | 17271.2 | 1.09 | 18039.7 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16564.0 | 16489.3 | 0.45 | 16153.1 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 10151.4 | 10211.5 | 0.59 | 10579.4 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7469.8 | 7369.9 | 1.36 | 6975.1 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 16850.9 | 16837.6 | 0.08 | 16772.6 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 14351.6 | 14502.6 | 1.04 | 14697.4 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 18111.0 | 18073.7 | 0.21 | 17835.0 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 15074.5 | 15250.5 | 1.15 | 15647.3 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14488.4 | 14621.0 | 0.91 | 14947.9 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16335.3 | 16286.3 | 0.30 | 16318.1 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16663.4 | 16627.8 | 0.21 | 16429.3 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13539.8 | 13584.9 | 0.33 | 13625.9 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11984.1 | 11922.8 | 0.51 | 11981.4 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14901.0 | 14814.0 | 0.59 | 14895.3 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12270.7 | 12363.9 | 0.75 | 11918.3 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11095.6 | 11191.0 | 0.85 | 11019.3 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 15173.5 | 15429.6 | 1.66 | 15946.0 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 18512.8 | 18461.1 | 0.28 | 18198.1 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 17063.4 | 17251.5 | 1.09 | 18016.2 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16561.0 | 16485.8 | 0.46 | 16148.6 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 17212.0 | 17115.2 | 0.57 | 17056.7 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14758.1 | 14912.3 | 1.03 | 15283.5 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14470.6 | 14601.2 | 0.89 | 14926.3 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16333.1 | 16283.6 | 0.30 | 16314.2 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 16150.7 | 16083.5 | 0.42 | 16000.2 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13357.1 | 13393.9 | 0.27 | 13414.6 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11962.0 | 11900.2 | 0.52 | 11955.2 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14895.0 | 14808.0 | 0.59 | 14887.4 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11302.9 | 11333.8 | 0.27 | 11110.2 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10793.0 | 10862.0 | 0.64 | 10671.9 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13512.3 | 13717.5 | 1.50 | 14439.1 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 15027.5 | 14842.7 | 1.25 | 14682.3 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1440.4 | 1461.5 | 1.45 | 2328.6 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1987.7 | 1987.7 | 0.00 | 2041.2 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1410.3 | 1435.7 | 1.76 | 2324.4 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1959.1 | 1963.9 | 0.24 | 2014.3 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1605.9 | 1645.3 | 2.39 | 2552.3 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 2410.4 | 2408.7 | 0.07 | 2473.6 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1581.6 | 1623.9 | 2.60 | 2554.2 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 2387.3 | 2389.4 | 0.09 | 2450.2 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 2517.8 | 2517.8 | 0.00 | 2659.4 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 2414.8 | 2412.8 | 0.08 | 2610.0 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 1128.7 | 1124.7 | 0.35 | 1222.8 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 1031.5 | 1028.5 | 0.29 | 1208.0 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 491.2 | 507.8 | 3.27 | 648.4 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 491.2 | 507.8 | 3.27 | 648.4 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 491.2 | 507.7 | 3.26 | 648.4 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 491.2 | 507.7 | 3.26 | 648.4 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 491.2 | 507.8 | 3.27 | 648.4 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 491.2 | 507.8 | 3.27 | 648.4 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 491.2 | 507.8 | 3.27 | 648.4 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 491.2 | 507.8 | 3.27 | 648.4 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 491.2 | 507.7 | 3.26 | 648.4 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 491.2 | 507.7 | 3.26 | 648.4 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 491.2 | 507.7 | 3.26 | 648.4 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 491.2 | 507.7 | 3.26 | 648.4 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 1146.7 | 1164.1 | 1.49 | 1593.4 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 292.3 | 282.2 | 3.56 | 383.0 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 869.1 | 837.4 | 3.79 | 1107.0 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 1170.8 | 1222.0 | 4.19 | 1312.9 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 1107.9 | 1152.2 | 3.85 | 1272.6 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 1116.1 | 1159.8 | 3.76 | 1243.3 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 1061.2 | 1103.9 | 3.87 | 1192.5 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1570.9 | 1663.2 | 5.55 | 1684.8 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1388.5 | 1470.0 | 5.54 | 1567.1 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1455.9 | 1545.7 | 5.81 | 1551.4 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1311.2 | 1390.6 | 5.71 | 1415.7 |

## Paths at ss_100C_1v60

The kit column is OpenSTA with sky130_fd_sc_hd__ss_100C_1v60.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6773.1 | 6918.0 | 2.10 | 7046.7 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6481.3 | 6645.3 | 2.47 | 6739.7 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11659.4 | 12181.3 | 4.28 | 12588.2 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 13334.1 | 13514.0 | 1.33 | 13951.2 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12329.0 | 12905.0 | 4.46 | 13505.4 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14279.5 | 14441.9 | 1.12 | 14795.4 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8415.5 | 8785.4 | 4.21 | 9213.5 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 9352.1 | 9530.3 | 1.87 | 9822.6 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6923.0 | 7222.6 | 4.15 | 7446.9 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7390.6 | 7470.7 | 1.07 | 7512.2 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13113.1 | 13560.1 | 3.30 | 14538.1 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12829.1 | 13038.1 | 1.60 | 13235.4 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 9199.6 | 9440.3 | 2.55 | 10246.2 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7901.7 | 8126.8 | 2.77 | 8262.6 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7707.1 | 7877.8 | 2.17 | 8479.6 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5940.3 | 6067.3 | 2.09 | 5952.2 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12656.6 | 12813.6 | 1.23 | 13210.6 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11057.6 | 11415.9 | 3.14 | 11916.2 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13602.0 | 13741.9 | 1.02 | 14054.8 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11727.2 | 12139.5 | 3.40 | 12833.4 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11092.9 | 11466.0 | 3.25 | 12029.3 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12327.8 | 12437.9 | 0.89 | 12925.2 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12446.6 | 12570.7 | 0.99 | 12829.4 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10654.2 | 10911.3 | 2.36 | 11346.4 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9372.9 | 9542.7 | 1.78 | 9901.1 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11143.7 | 11181.9 | 0.34 | 11612.8 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9386.6 | 9581.6 | 2.04 | 9594.7 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8679.4 | 8911.9 | 2.61 | 9176.3 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11840.4 | 12389.6 | 4.43 | 13077.1 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 14040.0 | 14197.1 | 1.11 | 14492.9 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13097.1 | 13542.6 | 3.29 | 14508.2 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12823.5 | 13031.8 | 1.60 | 13228.0 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12929.0 | 13033.8 | 0.80 | 13461.4 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11393.5 | 11789.5 | 3.36 | 12415.1 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11077.4 | 11448.3 | 3.24 | 12000.0 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12323.0 | 12432.0 | 0.88 | 12918.5 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12067.4 | 12165.1 | 0.80 | 12497.2 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10467.2 | 10722.3 | 2.38 | 11109.9 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9353.9 | 9522.2 | 1.77 | 9868.6 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11135.3 | 11172.9 | 0.34 | 11602.2 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8687.6 | 8822.7 | 1.53 | 8987.3 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8355.4 | 8567.2 | 2.47 | 8764.2 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10465.2 | 10897.3 | 3.97 | 11683.5 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11530.2 | 11628.0 | 0.84 | 11863.9 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1433.8 | 1460.0 | 1.80 | 2286.5 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1534.5 | 1534.8 | 0.02 | 1666.8 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1406.8 | 1435.4 | 2.00 | 2282.5 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1507.7 | 1511.2 | 0.23 | 1643.4 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1618.2 | 1658.7 | 2.44 | 2541.0 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1829.4 | 1828.2 | 0.07 | 1978.6 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1596.4 | 1638.4 | 2.57 | 2542.5 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1807.7 | 1808.9 | 0.07 | 1961.3 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1924.0 | 1922.1 | 0.10 | 2610.1 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1835.4 | 1834.7 | 0.04 | 2617.7 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 890.2 | 887.1 | 0.35 | 1204.5 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 806.4 | 804.0 | 0.29 | 1212.0 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 531.5 | 523.8 | 1.48 | 739.2 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 531.5 | 523.8 | 1.48 | 739.2 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 531.5 | 523.7 | 1.48 | 739.2 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 531.5 | 523.7 | 1.48 | 739.2 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 531.5 | 523.8 | 1.48 | 739.2 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 531.5 | 523.8 | 1.48 | 739.2 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 531.5 | 523.8 | 1.48 | 739.2 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 531.5 | 523.8 | 1.48 | 739.2 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 531.5 | 523.7 | 1.48 | 739.2 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 531.5 | 523.7 | 1.48 | 739.2 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 531.5 | 523.7 | 1.48 | 739.2 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 531.5 | 523.7 | 1.48 | 739.2 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 882.7 | 880.4 | 0.27 | 1228.6 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 336.2 | 317.0 | 6.06 | 481.1 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 691.3 | 673.9 | 2.58 | 868.6 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 1026.7 | 1077.0 | 4.67 | 1235.1 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 984.6 | 1035.1 | 4.89 | 1220.7 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 980.9 | 1026.3 | 4.43 | 1171.0 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 947.6 | 996.8 | 4.93 | 1149.9 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1357.7 | 1440.5 | 5.75 | 1551.3 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1235.0 | 1326.8 | 6.93 | 1508.1 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1276.0 | 1353.7 | 5.74 | 1447.9 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1185.9 | 1277.1 | 7.14 | 1386.7 |

## Paths at ff_n40C_1v95

The kit column is OpenSTA with sky130_fd_sc_hd__ff_n40C_1v95.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3441.7 | 3448.7 | 0.20 | 2540.1 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3346.7 | 3344.2 | 0.08 | 2534.7 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6063.0 | 6133.7 | 1.15 | 4678.5 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6574.6 | 6556.7 | 0.27 | 4797.3 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6250.2 | 6332.7 | 1.30 | 4848.4 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7099.2 | 7076.0 | 0.33 | 5164.8 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4405.1 | 4450.6 | 1.02 | 3421.8 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4625.7 | 4630.8 | 0.11 | 3395.6 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3559.0 | 3605.1 | 1.28 | 2658.6 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3839.1 | 3812.9 | 0.69 | 2846.4 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6334.2 | 6372.3 | 0.60 | 5003.0 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5925.1 | 5888.1 | 0.63 | 4332.0 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6521.4 | 6572.5 | 0.78 | 5172.8 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6449.7 | 6407.0 | 0.67 | 4699.5 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4676.3 | 4689.8 | 0.29 | 3746.2 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 3976.2 | 3962.0 | 0.36 | 2930.3 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3830.2 | 3844.1 | 0.36 | 2983.1 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3189.6 | 3144.1 | 1.45 | 2381.1 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6817.2 | 6778.9 | 0.57 | 4924.7 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5803.0 | 5854.6 | 0.88 | 4571.5 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5509.6 | 5549.7 | 0.72 | 4283.6 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6064.2 | 6034.2 | 0.50 | 4428.8 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6251.3 | 6232.9 | 0.30 | 4545.8 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5278.2 | 5272.5 | 0.11 | 4053.1 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4678.9 | 4637.0 | 0.90 | 3575.0 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5484.6 | 5457.4 | 0.50 | 4018.6 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4800.7 | 4808.0 | 0.15 | 3518.4 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4333.5 | 4355.2 | 0.50 | 3269.6 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5981.9 | 6048.5 | 1.10 | 4679.5 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6986.8 | 6959.1 | 0.40 | 5052.3 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6513.5 | 6564.3 | 0.77 | 5165.1 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6447.6 | 6404.7 | 0.67 | 4697.3 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6448.6 | 6390.2 | 0.91 | 4686.5 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5649.4 | 5692.8 | 0.76 | 4417.2 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5502.1 | 5541.7 | 0.72 | 4276.3 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6062.6 | 6033.2 | 0.49 | 4427.1 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6036.1 | 6008.2 | 0.46 | 4411.6 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5190.4 | 5182.6 | 0.15 | 3965.0 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4668.2 | 4626.3 | 0.90 | 3564.1 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5479.8 | 5452.8 | 0.50 | 4013.7 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4405.8 | 4394.6 | 0.25 | 3284.9 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4200.1 | 4210.4 | 0.24 | 3133.5 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5222.4 | 5284.7 | 1.18 | 4204.3 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5759.5 | 5682.6 | 1.35 | 4153.9 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 659.5 | 664.3 | 0.72 | 708.0 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 868.1 | 871.6 | 0.40 | 673.3 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 632.3 | 640.0 | 1.20 | 687.3 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 848.6 | 849.9 | 0.15 | 653.3 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 746.2 | 753.3 | 0.94 | 806.9 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1022.2 | 1026.4 | 0.40 | 782.6 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 724.2 | 733.4 | 1.26 | 791.8 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1006.7 | 1008.9 | 0.22 | 766.7 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1083.0 | 1079.7 | 0.30 | 861.2 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1025.8 | 1030.7 | 0.48 | 816.9 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 546.8 | 544.9 | 0.34 | 443.1 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 495.6 | 496.5 | 0.18 | 382.2 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 253.1 | 242.9 | 4.17 | 244.0 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 253.1 | 242.9 | 4.17 | 244.0 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 253.1 | 242.9 | 4.18 | 244.0 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 253.1 | 242.9 | 4.18 | 244.0 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 253.1 | 242.9 | 4.17 | 244.0 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 253.1 | 242.9 | 4.17 | 244.0 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 253.1 | 242.9 | 4.17 | 244.0 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 253.1 | 242.9 | 4.17 | 244.0 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 253.1 | 242.9 | 4.18 | 244.0 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 253.1 | 242.9 | 4.18 | 244.0 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 253.1 | 242.9 | 4.18 | 244.0 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 253.1 | 242.9 | 4.18 | 244.0 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 450.9 | 445.8 | 1.15 | 411.4 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 172.2 | 159.5 | 7.94 | 167.8 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 413.6 | 423.8 | 2.40 | 369.2 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 602.0 | 590.5 | 1.95 | 513.4 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 562.1 | 550.2 | 2.15 | 483.1 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 578.3 | 565.8 | 2.20 | 489.0 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 555.6 | 544.9 | 1.96 | 471.8 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 797.4 | 802.7 | 0.66 | 649.5 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 700.6 | 703.3 | 0.39 | 591.0 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 758.0 | 761.7 | 0.47 | 610.3 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 709.1 | 721.3 | 1.68 | 586.9 |

## Paths at ff_100C_1v95

The kit column is OpenSTA with sky130_fd_sc_hd__ff_100C_1v95.lib on the same netlist and SPEF.

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) | Kit Liberty, OpenSTA (ps) |
|---|---|---|---|---:|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3299.7 | 3323.6 | 0.72 | 2434.5 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3200.6 | 3219.4 | 0.59 | 2423.7 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5764.8 | 5904.9 | 2.37 | 4456.0 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6303.1 | 6334.1 | 0.49 | 4601.5 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6009.3 | 6168.2 | 2.58 | 4691.7 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6782.7 | 6812.5 | 0.44 | 4915.6 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4196.1 | 4287.9 | 2.14 | 3257.2 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4489.8 | 4530.0 | 0.89 | 3292.6 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3442.1 | 3521.2 | 2.25 | 2582.1 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3672.6 | 3682.0 | 0.26 | 2713.0 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6185.2 | 6309.6 | 1.97 | 4945.9 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6227.8 | 6265.9 | 0.61 | 4510.7 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4372.1 | 4429.1 | 1.29 | 3511.4 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 3934.8 | 3984.1 | 1.24 | 2887.6 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3618.0 | 3662.6 | 1.22 | 2836.2 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3117.6 | 3135.9 | 0.58 | 2308.1 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5949.5 | 5962.2 | 0.21 | 4307.3 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5309.2 | 5406.3 | 1.80 | 4183.8 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6429.0 | 6439.4 | 0.16 | 4621.5 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5553.7 | 5669.7 | 2.05 | 4419.5 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5224.5 | 5326.0 | 1.91 | 4093.5 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5716.6 | 5736.0 | 0.34 | 4186.2 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5897.7 | 5913.2 | 0.26 | 4277.5 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5091.4 | 5154.3 | 1.22 | 3954.3 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4483.0 | 4516.3 | 0.74 | 3457.9 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5167.5 | 5168.6 | 0.02 | 3801.0 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4572.6 | 4618.2 | 0.99 | 3333.9 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4198.7 | 4260.1 | 1.44 | 3196.0 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5741.5 | 5890.7 | 2.53 | 4531.8 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6662.8 | 6689.4 | 0.40 | 4800.1 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6178.3 | 6302.1 | 1.96 | 4943.8 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6224.7 | 6262.3 | 0.60 | 4507.3 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6061.6 | 6062.7 | 0.02 | 4397.2 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5387.2 | 5495.2 | 1.97 | 4255.4 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5217.4 | 5318.6 | 1.90 | 4090.2 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5714.1 | 5732.9 | 0.33 | 4183.7 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5685.0 | 5694.9 | 0.17 | 4150.8 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4997.9 | 5060.0 | 1.23 | 3865.5 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4473.3 | 4506.1 | 0.73 | 3452.3 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5161.7 | 5162.4 | 0.01 | 3795.3 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4182.5 | 4219.2 | 0.87 | 3119.2 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4050.3 | 4100.8 | 1.23 | 3048.7 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4977.1 | 5104.7 | 2.50 | 4035.0 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5526.4 | 5529.6 | 0.06 | 3960.5 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 699.4 | 704.4 | 0.71 | 740.0 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 864.6 | 868.9 | 0.49 | 645.0 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 674.0 | 680.8 | 1.01 | 721.7 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 845.4 | 847.2 | 0.21 | 625.9 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 797.9 | 802.4 | 0.56 | 850.2 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1015.2 | 1020.2 | 0.49 | 749.3 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 777.4 | 783.2 | 0.75 | 837.1 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 999.9 | 1002.8 | 0.28 | 734.2 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1065.7 | 1066.2 | 0.05 | 871.6 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1015.6 | 1022.4 | 0.67 | 867.0 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 536.5 | 535.9 | 0.11 | 415.3 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 491.1 | 492.4 | 0.26 | 405.3 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 281.8 | 271.1 | 3.96 | 266.0 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 281.8 | 271.1 | 3.96 | 266.0 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 281.8 | 271.0 | 3.97 | 266.0 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 281.8 | 271.0 | 3.97 | 266.0 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 281.8 | 271.1 | 3.96 | 266.0 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 281.8 | 271.1 | 3.96 | 266.0 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 281.8 | 271.1 | 3.96 | 266.0 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 281.8 | 271.1 | 3.96 | 266.0 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 281.8 | 271.0 | 3.97 | 266.0 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 281.8 | 271.0 | 3.97 | 266.0 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 281.8 | 271.0 | 3.97 | 266.0 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 281.8 | 271.0 | 3.97 | 266.0 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 439.3 | 433.1 | 1.44 | 399.1 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 201.1 | 188.9 | 6.48 | 192.4 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 391.6 | 389.7 | 0.48 | 342.4 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 618.5 | 611.9 | 1.08 | 517.7 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 590.6 | 584.6 | 1.03 | 501.0 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 597.7 | 590.5 | 1.23 | 496.2 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 581.7 | 576.6 | 0.88 | 486.3 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 817.9 | 831.8 | 1.66 | 648.3 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 742.1 | 757.5 | 2.03 | 614.0 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 786.2 | 798.3 | 1.52 | 616.3 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 743.6 | 763.0 | 2.54 | 601.4 |

## Paths at tt_125C_1v80

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4136.0 | 4214.2 | 1.86 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4047.9 | 4109.7 | 1.50 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7260.4 | 7546.0 | 3.79 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 8072.6 | 8155.7 | 1.02 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7667.1 | 7988.2 | 4.02 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8629.9 | 8712.4 | 0.95 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5243.3 | 5447.3 | 3.74 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5709.1 | 5803.2 | 1.62 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4314.9 | 4488.6 | 3.87 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4569.4 | 4613.6 | 0.96 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7613.7 | 7823.4 | 2.68 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7288.8 | 7407.7 | 1.60 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8020.4 | 8265.8 | 2.97 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7846.1 | 7963.4 | 1.47 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5596.6 | 5724.2 | 2.23 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4925.3 | 5054.7 | 2.56 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4668.2 | 4765.8 | 2.05 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3785.6 | 3865.1 | 2.06 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8163.7 | 8223.6 | 0.73 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7229.5 | 7450.7 | 2.97 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6785.7 | 6985.1 | 2.85 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7381.7 | 7429.9 | 0.65 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7478.3 | 7536.5 | 0.77 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6601.0 | 6737.2 | 2.02 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5792.7 | 5890.6 | 1.66 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6663.1 | 6674.3 | 0.17 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5744.0 | 5850.1 | 1.81 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5367.9 | 5498.3 | 2.37 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7365.2 | 7671.0 | 3.99 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8468.8 | 8549.7 | 0.95 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8013.1 | 8256.8 | 2.95 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7841.7 | 7958.1 | 1.46 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7745.1 | 7791.8 | 0.60 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7002.7 | 7215.4 | 2.95 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6778.0 | 6976.4 | 2.84 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7378.0 | 7425.5 | 0.64 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7242.4 | 7286.7 | 0.61 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6476.1 | 6613.4 | 2.08 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5782.2 | 5879.1 | 1.65 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6656.0 | 6666.6 | 0.16 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5318.5 | 5393.0 | 1.38 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5156.0 | 5274.3 | 2.24 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6455.1 | 6693.6 | 3.56 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6996.1 | 7054.1 | 0.82 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 938.7 | 949.9 | 1.19 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 967.1 | 966.9 | 0.02 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 913.0 | 925.9 | 1.40 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 944.2 | 944.8 | 0.06 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1070.5 | 1082.7 | 1.12 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1137.5 | 1136.7 | 0.07 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1049.7 | 1063.0 | 1.25 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1119.2 | 1118.8 | 0.04 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1196.9 | 1193.8 | 0.26 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1139.1 | 1140.1 | 0.09 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 583.0 | 581.4 | 0.27 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 528.7 | 528.0 | 0.12 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 368.6 | 355.5 | 3.70 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 368.6 | 355.5 | 3.70 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 368.6 | 355.4 | 3.72 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 368.6 | 355.4 | 3.72 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 368.6 | 355.5 | 3.70 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 368.6 | 355.5 | 3.70 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 368.6 | 355.5 | 3.70 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 368.6 | 355.5 | 3.70 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 368.6 | 355.4 | 3.72 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 368.6 | 355.4 | 3.72 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 368.6 | 355.4 | 3.72 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 368.6 | 355.4 | 3.72 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 550.1 | 539.3 | 2.00 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 256.6 | 239.9 | 6.94 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 460.0 | 448.1 | 2.64 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 713.1 | 726.5 | 1.84 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 686.9 | 700.4 | 1.92 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 686.3 | 698.1 | 1.70 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 668.5 | 681.4 | 1.89 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 938.0 | 971.2 | 3.42 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 863.2 | 903.8 | 4.49 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 897.2 | 927.6 | 3.28 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 846.4 | 888.9 | 4.78 |

## Paths at tt_150C_1v80

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 4071.4 | 4157.1 | 2.06 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3989.4 | 4056.7 | 1.66 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7150.7 | 7451.6 | 4.04 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7948.4 | 8049.6 | 1.26 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7566.2 | 7906.3 | 4.30 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8488.2 | 8589.7 | 1.18 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5163.4 | 5377.2 | 3.98 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5632.9 | 5738.9 | 1.85 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4260.0 | 4441.5 | 4.09 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4497.5 | 4552.5 | 1.21 |
| adder4 | a[0] to sum[3] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7483.4 | 7708.6 | 2.92 |
| adder4 | a[0] to sum[3] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 7191.5 | 7333.2 | 1.93 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7898.9 | 8163.2 | 3.24 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7731.3 | 7872.3 | 1.79 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 5496.1 | 5633.8 | 2.44 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4875.9 | 5022.0 | 2.91 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 4592.7 | 4698.2 | 2.25 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3740.6 | 3835.6 | 2.48 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8012.9 | 8089.2 | 0.94 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7131.1 | 7370.8 | 3.25 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6681.5 | 6898.6 | 3.15 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7252.0 | 7316.3 | 0.88 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7339.3 | 7411.5 | 0.97 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6519.7 | 6673.9 | 2.31 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5715.3 | 5832.0 | 2.00 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6542.4 | 6566.4 | 0.37 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5647.0 | 5766.3 | 2.07 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5301.1 | 5443.6 | 2.62 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7269.7 | 7594.7 | 4.28 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8326.8 | 8427.3 | 1.19 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7892.0 | 8154.8 | 3.22 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7726.7 | 7866.6 | 1.78 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7601.8 | 7666.3 | 0.84 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6902.7 | 7134.4 | 3.25 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6674.1 | 6890.4 | 3.14 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7248.0 | 7311.2 | 0.86 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7108.4 | 7166.3 | 0.81 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6394.7 | 6550.6 | 2.38 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5705.3 | 5821.0 | 1.99 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6535.1 | 6558.4 | 0.36 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5231.2 | 5319.0 | 1.65 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5087.0 | 5217.8 | 2.51 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6364.7 | 6619.4 | 3.85 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6884.9 | 6967.2 | 1.18 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 944.6 | 955.5 | 1.13 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 954.0 | 954.2 | 0.02 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 919.3 | 931.6 | 1.32 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 931.2 | 932.0 | 0.09 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1078.7 | 1089.6 | 1.00 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1121.2 | 1120.9 | 0.03 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1058.1 | 1070.0 | 1.11 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1103.0 | 1102.9 | 0.01 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1178.5 | 1176.3 | 0.19 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1122.3 | 1123.9 | 0.15 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 574.0 | 572.6 | 0.24 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 521.0 | 520.5 | 0.10 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 372.7 | 359.6 | 3.64 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 372.7 | 359.6 | 3.64 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 372.7 | 359.6 | 3.66 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 372.7 | 359.6 | 3.66 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 372.7 | 359.6 | 3.64 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 372.7 | 359.6 | 3.64 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 372.7 | 359.6 | 3.64 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 372.7 | 359.6 | 3.64 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 372.7 | 359.6 | 3.66 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 372.7 | 359.6 | 3.66 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 372.7 | 359.6 | 3.66 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 372.7 | 359.6 | 3.66 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 543.4 | 532.4 | 2.07 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 263.2 | 247.0 | 6.59 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 452.2 | 439.6 | 2.86 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 710.0 | 724.9 | 2.05 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 686.7 | 701.7 | 2.15 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 684.3 | 697.8 | 1.94 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 667.9 | 682.3 | 2.11 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 932.6 | 968.5 | 3.71 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 864.9 | 908.2 | 4.77 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 894.3 | 927.7 | 3.60 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 846.6 | 891.6 | 5.05 |

## Paths at ss_125C_1v60

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6523.9 | 6683.0 | 2.38 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6270.2 | 6442.3 | 2.67 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11263.2 | 11813.5 | 4.66 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12854.1 | 13066.9 | 1.63 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11933.5 | 12541.5 | 4.85 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13753.2 | 13953.7 | 1.44 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8130.7 | 8518.0 | 4.55 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 9038.3 | 9237.2 | 2.15 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6701.3 | 7014.6 | 4.47 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7128.4 | 7228.9 | 1.39 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12662.4 | 13139.5 | 3.63 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12387.1 | 12644.6 | 2.04 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8859.6 | 9115.6 | 2.81 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7672.1 | 7928.4 | 3.23 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7430.2 | 7612.6 | 2.40 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5762.3 | 5920.2 | 2.67 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12169.4 | 12356.5 | 1.51 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 10673.9 | 11060.7 | 3.50 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13068.5 | 13243.7 | 1.32 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11344.3 | 11788.7 | 3.77 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10704.4 | 11110.2 | 3.65 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11857.9 | 11998.8 | 1.17 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11952.1 | 12105.4 | 1.27 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10321.7 | 10611.4 | 2.73 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9067.4 | 9275.8 | 2.25 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10704.9 | 10769.1 | 0.60 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9043.7 | 9261.5 | 2.35 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8402.5 | 8656.7 | 2.94 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11466.4 | 12046.9 | 4.82 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13514.1 | 13710.3 | 1.43 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12647.1 | 13122.6 | 3.62 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12381.1 | 12637.5 | 2.03 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12424.8 | 12565.2 | 1.12 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11009.8 | 11438.7 | 3.75 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10689.4 | 11093.0 | 3.64 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11852.7 | 11992.4 | 1.16 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11590.6 | 11716.0 | 1.07 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10135.3 | 10423.9 | 2.77 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9049.0 | 9255.9 | 2.24 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10696.1 | 10759.5 | 0.59 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8377.2 | 8534.6 | 1.84 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8077.1 | 8311.3 | 2.82 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10120.7 | 10579.2 | 4.33 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11114.1 | 11261.0 | 1.31 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1432.5 | 1459.0 | 1.82 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1481.4 | 1482.6 | 0.08 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1405.9 | 1434.6 | 2.00 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1454.8 | 1459.0 | 0.29 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1619.9 | 1658.7 | 2.34 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1762.5 | 1761.5 | 0.06 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1598.4 | 1638.5 | 2.45 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1741.1 | 1742.3 | 0.07 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1854.5 | 1853.2 | 0.07 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1768.8 | 1768.5 | 0.02 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 861.9 | 859.1 | 0.33 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 780.9 | 778.1 | 0.37 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 535.2 | 525.1 | 1.91 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 535.2 | 525.1 | 1.91 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 535.2 | 525.1 | 1.92 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 535.2 | 525.1 | 1.92 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 535.2 | 525.1 | 1.91 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 535.2 | 525.1 | 1.91 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 535.2 | 525.1 | 1.91 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 535.2 | 525.1 | 1.91 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 535.2 | 525.1 | 1.92 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 535.2 | 525.1 | 1.92 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 535.2 | 525.1 | 1.92 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 535.2 | 525.1 | 1.92 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 852.1 | 847.6 | 0.53 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 344.7 | 324.7 | 6.16 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 668.8 | 651.5 | 2.67 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 1009.2 | 1060.5 | 4.84 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 970.8 | 1022.8 | 5.08 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 965.0 | 1012.0 | 4.65 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 934.7 | 985.2 | 5.13 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1330.7 | 1414.5 | 5.93 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1219.7 | 1313.3 | 7.13 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1255.2 | 1334.0 | 5.91 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1172.2 | 1265.3 | 7.35 |

## Paths at ss_150C_1v60

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6303.2 | 6474.3 | 2.64 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 6081.7 | 6258.9 | 2.83 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 10908.8 | 11482.8 | 5.00 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 12426.7 | 12668.8 | 1.91 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11581.9 | 12217.1 | 5.20 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13283.2 | 13517.0 | 1.73 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7875.6 | 8276.7 | 4.85 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8759.4 | 8976.6 | 2.42 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6504.4 | 6829.2 | 4.76 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 6894.3 | 7012.9 | 1.69 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12261.2 | 12763.6 | 3.94 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11991.1 | 12292.8 | 2.45 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 8554.8 | 8822.9 | 3.04 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 7467.4 | 7752.4 | 3.68 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 7183.6 | 7375.5 | 2.60 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 5602.2 | 5788.7 | 3.22 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 11735.4 | 11949.2 | 1.79 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 10330.1 | 10741.1 | 3.83 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12591.8 | 12797.6 | 1.61 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11003.2 | 11475.4 | 4.11 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10359.1 | 10792.4 | 4.01 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11438.5 | 11606.4 | 1.45 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11512.1 | 11689.6 | 1.52 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10026.3 | 10344.1 | 3.07 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8795.6 | 9038.2 | 2.68 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10314.1 | 10401.3 | 0.84 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8731.0 | 8974.8 | 2.72 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8157.2 | 8429.9 | 3.24 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11134.0 | 11740.9 | 5.17 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 13044.9 | 13275.8 | 1.74 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 12246.5 | 12747.3 | 3.93 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11984.7 | 12285.2 | 2.45 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11974.2 | 12145.7 | 1.41 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10668.4 | 11126.2 | 4.11 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10344.6 | 10776.0 | 4.00 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11432.9 | 11599.5 | 1.44 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 11165.4 | 11314.8 | 1.32 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9840.9 | 10158.8 | 3.13 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8777.9 | 9018.9 | 2.67 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10304.9 | 10391.3 | 0.83 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 8093.6 | 8276.7 | 2.21 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 7830.9 | 8084.5 | 3.14 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 9814.3 | 10295.2 | 4.67 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 10742.0 | 10933.3 | 1.75 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1431.4 | 1458.0 | 1.82 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1434.3 | 1436.1 | 0.12 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 1405.4 | 1433.7 | 1.97 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 1408.0 | 1412.5 | 0.32 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1621.6 | 1658.3 | 2.21 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1702.3 | 1702.3 | 0.00 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1600.6 | 1638.3 | 2.30 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1681.1 | 1683.1 | 0.12 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1792.9 | 1791.8 | 0.06 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1708.9 | 1709.6 | 0.04 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 837.2 | 833.9 | 0.39 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 769.1 | 769.0 | 0.01 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 537.9 | 526.1 | 2.24 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 537.9 | 526.1 | 2.24 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 537.9 | 526.0 | 2.25 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 537.9 | 526.0 | 2.25 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 537.9 | 526.1 | 2.24 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 537.9 | 526.1 | 2.24 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 537.9 | 526.1 | 2.24 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 537.9 | 526.1 | 2.24 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 537.9 | 526.0 | 2.25 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 537.9 | 526.0 | 2.25 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 537.9 | 526.0 | 2.25 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 537.9 | 526.0 | 2.25 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 825.2 | 818.9 | 0.77 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 353.1 | 332.8 | 6.11 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 648.2 | 630.5 | 2.81 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 992.9 | 1045.7 | 5.05 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 958.5 | 1012.0 | 5.29 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 950.4 | 999.4 | 4.90 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 923.1 | 975.0 | 5.33 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1305.4 | 1391.2 | 6.17 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 1206.2 | 1302.2 | 7.37 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1235.8 | 1317.1 | 6.18 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 1159.9 | 1255.0 | 7.58 |

## Paths at ff_125C_1v95

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3325.1 | 3350.8 | 0.77 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3218.2 | 3239.0 | 0.64 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5793.9 | 5939.3 | 2.45 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6350.5 | 6385.6 | 0.55 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6047.2 | 6211.9 | 2.65 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6831.5 | 6865.6 | 0.50 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4219.9 | 4315.1 | 2.21 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4532.6 | 4576.0 | 0.95 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3469.9 | 3551.6 | 2.30 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3699.5 | 3712.3 | 0.35 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6209.7 | 6339.9 | 2.05 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6283.8 | 6330.0 | 0.73 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4382.5 | 4443.1 | 1.36 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 3984.9 | 4040.9 | 1.39 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3632.4 | 3679.6 | 1.28 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3151.8 | 3177.0 | 0.79 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5981.2 | 5998.1 | 0.28 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5326.7 | 5428.8 | 1.88 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6462.2 | 6477.3 | 0.23 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5580.0 | 5701.5 | 2.13 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5244.5 | 5350.8 | 1.99 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5741.3 | 5765.4 | 0.42 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5930.4 | 5947.5 | 0.29 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5123.6 | 5192.5 | 1.33 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4507.8 | 4547.2 | 0.87 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5190.5 | 5194.0 | 0.07 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4602.5 | 4651.0 | 1.04 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4232.7 | 4296.9 | 1.50 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5774.9 | 5929.8 | 2.61 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6709.8 | 6740.8 | 0.46 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6202.5 | 6332.2 | 2.05 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6280.6 | 6326.0 | 0.72 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6087.9 | 6094.7 | 0.11 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5410.9 | 5524.4 | 2.05 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5237.0 | 5343.2 | 1.99 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5738.7 | 5762.1 | 0.41 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5713.5 | 5725.9 | 0.22 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5028.8 | 5096.9 | 1.34 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4497.8 | 4536.8 | 0.86 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5184.6 | 5187.7 | 0.06 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4205.1 | 4245.6 | 0.96 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4081.6 | 4134.7 | 1.28 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4998.5 | 5131.2 | 2.59 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5571.2 | 5582.2 | 0.20 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 706.8 | 711.6 | 0.68 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 881.2 | 885.6 | 0.49 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 681.6 | 688.1 | 0.94 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 862.1 | 863.9 | 0.21 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 807.3 | 811.3 | 0.49 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1034.9 | 1040.0 | 0.49 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 787.0 | 792.2 | 0.65 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1019.7 | 1022.6 | 0.28 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1084.0 | 1084.9 | 0.08 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1034.8 | 1041.8 | 0.68 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 545.1 | 544.6 | 0.10 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 500.3 | 501.7 | 0.27 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 288.8 | 278.1 | 3.84 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 288.8 | 278.1 | 3.84 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 288.8 | 278.1 | 3.85 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 288.8 | 278.1 | 3.85 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 288.8 | 278.1 | 3.84 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 288.8 | 278.1 | 3.84 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 288.8 | 278.1 | 3.84 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 288.8 | 278.1 | 3.84 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 288.8 | 278.1 | 3.85 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 288.8 | 278.1 | 3.85 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 288.8 | 278.1 | 3.85 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 288.8 | 278.1 | 3.85 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 445.0 | 438.4 | 1.52 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 207.5 | 195.5 | 6.17 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 394.6 | 391.3 | 0.84 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 630.7 | 624.0 | 1.07 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 604.3 | 598.4 | 1.00 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 610.2 | 602.9 | 1.20 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 594.9 | 589.8 | 0.86 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 835.3 | 849.4 | 1.65 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 760.8 | 777.1 | 2.10 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 804.1 | 816.7 | 1.54 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 761.0 | 781.0 | 2.56 |

## Paths at ff_150C_1v95

| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---:|---:|---:|
| adder4 | a[0] to sum[0] | fall | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3370.9 | 3397.8 | 0.79 |
| adder4 | a[0] to sum[0] | rise | inv_1 (_45_), nor2_1 (_52_), nor2_1 (_55_), inv_1 (_56_), nor2_1 (_57_), nor2_1 (_86_) | 3254.1 | 3275.9 | 0.67 |
| adder4 | a[0] to sum[3] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5856.3 | 6004.4 | 2.47 |
| adder4 | a[0] to sum[3] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6435.0 | 6473.8 | 0.60 |
| adder4 | a[0] to cout | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6117.6 | 6285.0 | 2.66 |
| adder4 | a[0] to cout | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6921.7 | 6959.8 | 0.55 |
| adder4 | a[0] to sum[2] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4269.0 | 4365.8 | 2.22 |
| adder4 | a[0] to sum[2] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4601.7 | 4648.4 | 1.00 |
| adder4 | a[0] to sum[1] | fall | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3518.0 | 3600.7 | 2.30 |
| adder4 | a[0] to sum[1] | rise | inv_1 (_45_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3748.3 | 3764.7 | 0.44 |
| adder4 | a[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6266.9 | 6400.2 | 2.08 |
| adder4 | a[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6378.2 | 6431.3 | 0.83 |
| adder4 | a[0] to sum[2] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4418.3 | 4480.9 | 1.40 |
| adder4 | a[0] to sum[2] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_82_) | 4058.2 | 4120.4 | 1.51 |
| adder4 | a[0] to sum[1] | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3667.3 | 3715.9 | 1.31 |
| adder4 | a[0] to sum[1] | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), nor2_1 (_83_), nor2_1 (_84_) | 3204.8 | 3236.6 | 0.98 |
| adder4 | a[1] to sum[3] | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 6049.2 | 6069.9 | 0.34 |
| adder4 | a[1] to sum[3] | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_78_) | 5372.6 | 5477.9 | 1.92 |
| adder4 | a[1] to cout | fall | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6535.9 | 6555.2 | 0.29 |
| adder4 | a[1] to cout | rise | inv_1 (_43_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5634.0 | 5758.6 | 2.16 |
| adder4 | a[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5291.9 | 5400.7 | 2.01 |
| adder4 | a[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5799.7 | 5827.4 | 0.48 |
| adder4 | a[2] to cout | fall | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6001.0 | 6018.3 | 0.29 |
| adder4 | a[2] to cout | rise | inv_1 (_41_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5181.2 | 5254.1 | 1.39 |
| adder4 | a[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4555.9 | 4599.0 | 0.94 |
| adder4 | a[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5244.1 | 5249.3 | 0.10 |
| adder4 | a[3] to cout | fall | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4662.0 | 4711.3 | 1.05 |
| adder4 | a[3] to cout | rise | inv_1 (_48_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4289.0 | 4355.5 | 1.53 |
| adder4 | b[0] to cout | fall | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5838.8 | 5995.7 | 2.62 |
| adder4 | b[0] to cout | rise | inv_1 (_46_), nor2_1 (_52_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6798.0 | 6832.8 | 0.51 |
| adder4 | b[0] to cout | fall | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6259.2 | 6392.0 | 2.08 |
| adder4 | b[0] to cout | rise | nor2_1 (_53_), inv_1 (_54_), a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6374.8 | 6427.1 | 0.81 |
| adder4 | b[1] to cout | fall | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 6151.7 | 6163.0 | 0.18 |
| adder4 | b[1] to cout | rise | inv_1 (_44_), nor2_1 (_51_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5462.0 | 5578.4 | 2.09 |
| adder4 | b[1] to cout | fall | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5284.0 | 5392.7 | 2.02 |
| adder4 | b[1] to cout | rise | nor2_1 (_60_), nor2_1 (_61_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5796.9 | 5823.9 | 0.46 |
| adder4 | b[2] to cout | fall | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5777.6 | 5791.3 | 0.24 |
| adder4 | b[2] to cout | rise | inv_1 (_42_), nor2_1 (_50_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5085.0 | 5156.7 | 1.39 |
| adder4 | b[2] to cout | fall | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4545.5 | 4588.2 | 0.93 |
| adder4 | b[2] to cout | rise | nor2_1 (_66_), nor2_1 (_67_), inv_1 (_68_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5238.1 | 5242.7 | 0.09 |
| adder4 | b[3] to cout | fall | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4253.1 | 4295.5 | 0.99 |
| adder4 | b[3] to cout | rise | inv_1 (_49_), nor2_1 (_72_), nor2_1 (_74_), inv_1 (_75_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 4134.9 | 4190.0 | 1.31 |
| adder4 | cin to cout | fall | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5045.2 | 5180.5 | 2.61 |
| adder4 | cin to cout | rise | a21oi_1 (_58_), inv_1 (_59_), a21oi_1 (_64_), nor2_1 (_69_), nor2_1 (_70_), nor2_1 (_76_), nor2_1 (_79_), inv_1 (_80_) | 5650.1 | 5667.8 | 0.31 |
| mux4 | d[0] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 714.3 | 718.9 | 0.64 |
| mux4 | d[0] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 905.7 | 910.1 | 0.49 |
| mux4 | d[1] to y | fall | mux2_1 (_3_), mux2_1 (_4_) | 689.4 | 695.5 | 0.87 |
| mux4 | d[1] to y | rise | mux2_1 (_3_), mux2_1 (_4_) | 886.5 | 888.4 | 0.21 |
| mux4 | d[2] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 816.9 | 820.3 | 0.41 |
| mux4 | d[2] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1064.1 | 1069.2 | 0.48 |
| mux4 | d[3] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 796.8 | 801.3 | 0.56 |
| mux4 | d[3] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1048.9 | 1051.8 | 0.28 |
| mux4 | s[0] to y | fall | mux2_1 (_2_), mux2_1 (_4_) | 1112.0 | 1113.1 | 0.10 |
| mux4 | s[0] to y | rise | mux2_1 (_2_), mux2_1 (_4_) | 1063.4 | 1070.6 | 0.68 |
| mux4 | s[1] to y | fall | mux2_1 (_4_) | 558.5 | 558.0 | 0.09 |
| mux4 | s[1] to y | rise | mux2_1 (_4_) | 514.3 | 515.7 | 0.27 |
| fanout12 | a to z[0] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 296.5 | 286.0 | 3.70 |
| fanout12 | a to z[0] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load0), inv_1 (u_next0) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[1] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 296.5 | 286.0 | 3.70 |
| fanout12 | a to z[1] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load1), inv_1 (u_next1) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[10] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 296.5 | 285.9 | 3.72 |
| fanout12 | a to z[10] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load10), inv_1 (u_next10) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[11] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 296.5 | 285.9 | 3.72 |
| fanout12 | a to z[11] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load11), inv_1 (u_next11) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[2] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 296.5 | 286.0 | 3.70 |
| fanout12 | a to z[2] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load2), inv_1 (u_next2) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[3] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 296.5 | 286.0 | 3.70 |
| fanout12 | a to z[3] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load3), inv_1 (u_next3) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[4] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 296.5 | 286.0 | 3.70 |
| fanout12 | a to z[4] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load4), inv_1 (u_next4) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[5] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 296.5 | 286.0 | 3.70 |
| fanout12 | a to z[5] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load5), inv_1 (u_next5) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[6] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 296.5 | 285.9 | 3.72 |
| fanout12 | a to z[6] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load6), inv_1 (u_next6) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[7] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 296.5 | 285.9 | 3.72 |
| fanout12 | a to z[7] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load7), inv_1 (u_next7) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[8] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 296.5 | 285.9 | 3.72 |
| fanout12 | a to z[8] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load8), inv_1 (u_next8) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to z[9] | fall | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 296.5 | 285.9 | 3.72 |
| fanout12 | a to z[9] | rise | inv_1 (u_in), a21oi_1 (u_gate), inv_1 (u_load9), inv_1 (u_next9) | 453.6 | 446.6 | 1.57 |
| fanout12 | a to y | fall | inv_1 (u_in), a21oi_1 (u_gate) | 214.4 | 202.4 | 5.90 |
| fanout12 | a to y | rise | inv_1 (u_in), a21oi_1 (u_gate) | 400.5 | 396.1 | 1.11 |
| chain8_fanout4 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 647.4 | 640.3 | 1.11 |
| chain8_fanout4 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8), inv_1 (u_c9) | 622.1 | 615.8 | 1.01 |
| chain8_fanout4 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 626.8 | 619.2 | 1.22 |
| chain8_fanout4 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5), inv_1 (u_c6), inv_1 (u_c7), inv_1 (u_c8) | 612.1 | 606.7 | 0.88 |
| chain4_fanout12 | a to w | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 858.5 | 872.9 | 1.65 |
| chain4_fanout12 | a to w | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4), inv_1 (u_c5) | 784.2 | 801.3 | 2.14 |
| chain4_fanout12 | a to y | fall | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 827.6 | 840.7 | 1.56 |
| chain4_fanout12 | a to y | rise | inv_1 (u_c1), inv_1 (u_c2), inv_1 (u_c3), inv_1 (u_c4) | 783.4 | 804.0 | 2.56 |

You can rebuild this report with `lean-trace paths --jobs N`.
