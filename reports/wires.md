# Wires

This report was made by `lean-trace wires --jobs 5` on 2026-12-24 20:40 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). It holds the wire-only figure, which drives each tree from an ideal source through 1.5 kohm, the OpenSTA table of the five drivers on the same trees, and the driver figures of the same five drivers, whose models rest on the device cards.

## Wire-only figure

Each tree (line20, branch3 and line_buf8) was built at 100, 300, 1000 and 2000 um of met1, with 0.8929 ohm and 0.08474 fF a micron from the technology LEF. One ngspice deck a tree and length holds the full ladder four times, each copy driven through 1.5 kohm by a rising ramp of 50, 150 or 400 ps Liberty slew or by a 0.1 ps step. Each sink pin carries the rise input capacitance measured in ngspice at tt, 25 C and 1.8 V (inv_1 A 2.056 fF and buf_8 A 6.168 fF). The models read the SPEF written for the same tree, with the same loads. Delays run from the source's 50% crossing to the node's 50% crossing, and slews are 20-80% over a derate of 1, as in the header of sky130_fd_sc_hd__tt_025C_1v80.lib. A ratio is abs(model - ngspice) / max(5% of ngspice, 2 ps), the worst over the stimuli and sinks. A ratio past 1.0 is listed as a miss; the figure gates nothing yet.

| Tree | Length (um) | Figure | Worst ratio | Where | Model (ps) | ngspice (ps) | Fallbacks |
|---|---:|---|---:|---|---:|---:|---:|
| line20 | 100 | pi-model sink delay | 0.00 | step sink1:A | 11.4 | 11.4 | 0 of 4 |
| line20 | 100 | D2M sink delay | 0.00 | step sink1:A | 11.4 | 11.4 | 0 of 4 |
| line20 | 100 | Elmore sink delay | 0.00 | step sink1:A | 11.4 | 11.4 | n/a |
| line20 | 100 | pi-model pin delay | 0.00 | step pin | 10.8 | 10.8 | n/a |
| line20 | 100 | pi-model sink slew | 0.00 | step sink1:A | 22.4 | 22.4 | 0 of 4 |
| line20 | 300 | pi-model sink delay | 0.00 | step sink1:A | 31.7 | 31.7 | 0 of 4 |
| line20 | 300 | D2M sink delay | 0.01 | step sink1:A | 31.7 | 31.7 | 0 of 4 |
| line20 | 300 | Elmore sink delay | 0.06 | step sink1:A | 31.6 | 31.7 | n/a |
| line20 | 300 | pi-model pin delay | 0.00 | step pin | 27.6 | 27.6 | n/a |
| line20 | 300 | pi-model sink slew | 0.00 | step sink1:A | 60.9 | 60.9 | 0 of 4 |
| line20 | 1000 | pi-model sink delay | 0.00 | ramp150 sink1:A | 137.7 | 137.7 | 0 of 4 |
| line20 | 1000 | D2M sink delay | 0.11 | ramp50 sink1:A | 122.8 | 123.5 | 0 of 4 |
| line20 | 1000 | Elmore sink delay | 0.63 | step sink1:A | 117.9 | 121.7 | n/a |
| line20 | 1000 | pi-model pin delay | 0.01 | step pin | 78.2 | 78.2 | n/a |
| line20 | 1000 | pi-model sink slew | 0.02 | step sink1:A | 218.6 | 218.5 | 0 of 4 |
| line20 | 2000 | pi-model sink delay | 0.01 | ramp150 sink1:A | 307.6 | 307.8 | 0 of 4 |
| line20 | 2000 | D2M sink delay | 0.37 | step sink1:A | 295.2 | 300.8 | 0 of 4 |
| line20 | 2000 | Elmore sink delay | 1.86 | step sink1:A | 272.7 | 300.8 | n/a |
| line20 | 2000 | pi-model pin delay | 0.18 | ramp50 pin | 118.7 | 119.7 | n/a |
| line20 | 2000 | pi-model sink slew | 0.03 | step sink1:A | 510.1 | 509.3 | 0 of 4 |
| branch3 | 100 | pi-model sink delay | 0.00 | step sink3:A | 15.5 | 15.5 | 4 of 12 |
| branch3 | 100 | D2M sink delay | 0.00 | step sink3:A | 15.5 | 15.5 | 0 of 12 |
| branch3 | 100 | Elmore sink delay | 0.00 | step sink1:A | 15.5 | 15.5 | n/a |
| branch3 | 100 | pi-model pin delay | 0.00 | step pin | 15.1 | 15.1 | n/a |
| branch3 | 100 | pi-model sink slew | 0.00 | step sink3:A | 30.9 | 30.9 | 4 of 12 |
| branch3 | 300 | pi-model sink delay | 0.00 | step sink2:A | 34.5 | 34.5 | 4 of 12 |
| branch3 | 300 | D2M sink delay | 0.00 | step sink3:A | 34.8 | 34.8 | 0 of 12 |
| branch3 | 300 | Elmore sink delay | 0.02 | step sink3:A | 34.8 | 34.8 | n/a |
| branch3 | 300 | pi-model pin delay | 0.00 | step pin | 32.2 | 32.2 | n/a |
| branch3 | 300 | pi-model sink slew | 0.00 | ramp50 sink2:A | 79.9 | 79.9 | 4 of 12 |
| branch3 | 1000 | pi-model sink delay | 0.03 | step sink2:A | 109.8 | 109.7 | 4 of 12 |
| branch3 | 1000 | D2M sink delay | 0.05 | ramp50 sink1:A | 109.2 | 109.5 | 0 of 12 |
| branch3 | 1000 | Elmore sink delay | 0.25 | step sink3:A | 111.5 | 112.9 | n/a |
| branch3 | 1000 | pi-model pin delay | 0.00 | step pin | 87.6 | 87.6 | n/a |
| branch3 | 1000 | pi-model sink slew | 0.04 | ramp50 sink2:A | 214.9 | 214.5 | 4 of 12 |
| branch3 | 2000 | pi-model sink delay | 0.07 | step sink2:A | 241.1 | 240.3 | 4 of 12 |
| branch3 | 2000 | D2M sink delay | 0.29 | step sink1:A | 229.3 | 232.7 | 0 of 12 |
| branch3 | 2000 | Elmore sink delay | 0.85 | step sink1:A | 222.8 | 232.7 | n/a |
| branch3 | 2000 | pi-model pin delay | 0.01 | ramp150 pin | 158.8 | 158.9 | n/a |
| branch3 | 2000 | pi-model sink slew | 0.11 | ramp150 sink2:A | 471.1 | 468.5 | 4 of 12 |
| line_buf8 | 100 | pi-model sink delay | 0.00 | step sink1:A | 15.9 | 15.9 | 0 of 4 |
| line_buf8 | 100 | D2M sink delay | 0.00 | step sink1:A | 15.9 | 15.9 | 0 of 4 |
| line_buf8 | 100 | Elmore sink delay | 0.01 | step sink1:A | 15.9 | 15.9 | n/a |
| line_buf8 | 100 | pi-model pin delay | 0.00 | ramp50 pin | 20.6 | 20.6 | n/a |
| line_buf8 | 100 | pi-model sink slew | 0.00 | step sink1:A | 31.4 | 31.4 | 0 of 4 |
| line_buf8 | 300 | pi-model sink delay | 0.00 | step sink1:A | 36.8 | 36.8 | 0 of 4 |
| line_buf8 | 300 | D2M sink delay | 0.00 | step sink1:A | 36.8 | 36.8 | 0 of 4 |
| line_buf8 | 300 | Elmore sink delay | 0.09 | step sink1:A | 36.6 | 36.8 | n/a |
| line_buf8 | 300 | pi-model pin delay | 0.00 | step pin | 31.6 | 31.6 | n/a |
| line_buf8 | 300 | pi-model sink slew | 0.00 | step sink1:A | 70.6 | 70.6 | 0 of 4 |
| line_buf8 | 1000 | pi-model sink delay | 0.01 | ramp150 sink1:A | 144.1 | 144.1 | 0 of 4 |
| line_buf8 | 1000 | D2M sink delay | 0.13 | ramp50 sink1:A | 129.7 | 130.6 | 0 of 4 |
| line_buf8 | 1000 | Elmore sink delay | 0.68 | step sink1:A | 124.5 | 128.8 | n/a |
| line_buf8 | 1000 | pi-model pin delay | 0.01 | step pin | 81.1 | 81.1 | n/a |
| line_buf8 | 1000 | pi-model sink slew | 0.02 | step sink1:A | 231.0 | 230.8 | 0 of 4 |
| line_buf8 | 2000 | pi-model sink delay | 0.01 | ramp150 sink1:A | 317.4 | 317.6 | 0 of 4 |
| line_buf8 | 2000 | D2M sink delay | 0.38 | step sink1:A | 304.9 | 310.8 | 0 of 4 |
| line_buf8 | 2000 | Elmore sink delay | 1.93 | step sink1:A | 280.8 | 310.8 | n/a |
| line_buf8 | 2000 | pi-model pin delay | 0.21 | ramp50 pin | 119.4 | 120.7 | n/a |
| line_buf8 | 2000 | pi-model sink slew | 0.03 | step sink1:A | 526.3 | 525.4 | 0 of 4 |

Fallbacks count the sink cases where the two-pole match fell back to the Elmore pole (pi-model rows) or where D2M was not below m1, so a pure delay stood in for the lognormal (D2M rows).

Misses:

- line20 at 2000 um, Elmore sink delay: ratio 1.86 at step sink1:A (272.7 ps against 300.8 ps)
- line_buf8 at 2000 um, Elmore sink delay: ratio 1.93 at step sink1:A (280.8 ps against 310.8 ps)

## OpenSTA driver and wire delays

These delays are computed by OpenSTA 3.1.0 from the sky130_fd_sc_hd__tt_025C_1v80 Liberty (tt corner, 1.80 V, 25 C) and the SPEF that lean-trace writes for each net. The input port switches at 0 ps with the given input slew, and the driver's side inputs are tied so that the arc is sensitised. The arc delay is looked up at OpenSTA's effective capacitance (Ceff) of the net's pi model. The wire delay is the sink pin's arrival less the driver output pin's. Times are in ps and capacitances in fF.

| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Arc delay (ps) | Output slew (ps) | Ceff (fF) | Sink | Wire delay (ps) | Sink arrival (ps) | Sink slew (ps) |
|---|---|---:|---|---:|---:|---:|---:|---|---:|---:|---:|
| inv_2 | line20 | 100 | rise | 50 | 43.13 | 29.59 | 10.53 | sink1 | 0.575 | 43.70 | 29.61 |
| inv_2 | line20 | 100 | fall | 50 | 68.13 | 55.47 | 10.78 | sink1 | 0.592 | 68.72 | 55.48 |
| inv_2 | line20 | 100 | rise | 150 | 66.22 | 49.95 | 10.59 | sink1 | 0.575 | 66.80 | 49.95 |
| inv_2 | line20 | 100 | fall | 150 | 109.08 | 70.60 | 10.80 | sink1 | 0.591 | 109.67 | 70.61 |
| inv_2 | line20 | 100 | rise | 400 | 92.83 | 88.10 | 10.64 | sink1 | 0.575 | 93.40 | 88.11 |
| inv_2 | line20 | 100 | fall | 400 | 181.74 | 118.78 | 10.82 | sink1 | 0.591 | 182.34 | 118.78 |
| inv_2 | line20 | 300 | rise | 50 | 69.27 | 64.02 | 26.34 | sink1 | 3.963 | 73.23 | 64.39 |
| inv_2 | line20 | 300 | fall | 50 | 119.51 | 129.85 | 27.21 | sink1 | 4.031 | 123.55 | 130.03 |
| inv_2 | line20 | 300 | rise | 150 | 101.44 | 80.47 | 26.61 | sink1 | 3.972 | 105.42 | 80.76 |
| inv_2 | line20 | 300 | fall | 150 | 164.02 | 136.63 | 27.23 | sink1 | 4.032 | 168.05 | 136.81 |
| inv_2 | line20 | 300 | rise | 400 | 152.67 | 130.14 | 27.00 | sink1 | 3.982 | 156.65 | 130.32 |
| inv_2 | line20 | 300 | fall | 400 | 259.41 | 179.87 | 27.36 | sink1 | 4.035 | 263.44 | 180.08 |
| inv_2 | line20 | 1000 | rise | 50 | 143.00 | 194.94 | 72.44 | sink1 | 38.006 | 181.01 | 207.26 |
| inv_2 | line20 | 1000 | fall | 50 | 286.11 | 397.32 | 80.54 | sink1 | 39.350 | 325.45 | 403.37 |
| inv_2 | line20 | 1000 | rise | 150 | 182.19 | 201.42 | 73.19 | sink1 | 38.096 | 220.28 | 213.33 |
| inv_2 | line20 | 1000 | fall | 150 | 330.03 | 396.88 | 80.60 | sink1 | 39.361 | 369.39 | 402.95 |
| inv_2 | line20 | 1000 | rise | 400 | 265.27 | 247.93 | 76.03 | sink1 | 38.585 | 303.86 | 257.60 |
| inv_2 | line20 | 1000 | fall | 400 | 441.52 | 413.11 | 80.95 | sink1 | 39.405 | 480.93 | 418.96 |
| inv_2 | line20 | 2000 | rise | 50 | 209.46 | 378.57 | 114.14 | sink1 | 148.421 | 357.88 | 471.09 |
| inv_2 | line20 | 2000 | fall | 50 | 486.62 | 776.80 | 145.20 | sink1 | 149.224 | 635.84 | 824.13 |
| inv_2 | line20 | 2000 | rise | 150 | 249.94 | 380.42 | 114.60 | sink1 | 148.061 | 398.00 | 472.46 |
| inv_2 | line20 | 2000 | fall | 150 | 529.89 | 779.97 | 145.21 | sink1 | 149.225 | 679.12 | 827.10 |
| inv_2 | line20 | 2000 | rise | 400 | 351.71 | 402.81 | 121.17 | sink1 | 144.206 | 495.92 | 489.47 |
| inv_2 | line20 | 2000 | fall | 400 | 642.97 | 777.00 | 145.45 | sink1 | 149.232 | 792.20 | 824.32 |
| inv_2 | branch3 | 100 | rise | 50 | 50.92 | 37.31 | 14.97 | sink1 | 0.344 | 51.26 | 37.31 |
| inv_2 | branch3 | 100 | rise | 50 | 50.92 | 37.31 | 14.97 | sink2 | 0.386 | 51.30 | 37.32 |
| inv_2 | branch3 | 100 | rise | 50 | 50.92 | 37.31 | 14.97 | sink3 | 0.441 | 51.36 | 37.33 |
| inv_2 | branch3 | 100 | fall | 50 | 83.12 | 76.11 | 15.57 | sink1 | 0.358 | 83.48 | 76.11 |
| inv_2 | branch3 | 100 | fall | 50 | 83.12 | 76.11 | 15.57 | sink2 | 0.402 | 83.52 | 76.12 |
| inv_2 | branch3 | 100 | fall | 50 | 83.12 | 76.11 | 15.57 | sink3 | 0.459 | 83.58 | 76.12 |
| inv_2 | branch3 | 100 | rise | 150 | 77.98 | 56.43 | 15.03 | sink1 | 0.344 | 78.33 | 56.43 |
| inv_2 | branch3 | 100 | rise | 150 | 77.98 | 56.43 | 15.03 | sink2 | 0.386 | 78.37 | 56.43 |
| inv_2 | branch3 | 100 | rise | 150 | 77.98 | 56.43 | 15.03 | sink3 | 0.440 | 78.42 | 56.43 |
| inv_2 | branch3 | 100 | fall | 150 | 126.55 | 86.72 | 15.58 | sink1 | 0.358 | 126.91 | 86.72 |
| inv_2 | branch3 | 100 | fall | 150 | 126.55 | 86.72 | 15.58 | sink2 | 0.402 | 126.95 | 86.72 |
| inv_2 | branch3 | 100 | fall | 150 | 126.55 | 86.72 | 15.58 | sink3 | 0.458 | 127.01 | 86.72 |
| inv_2 | branch3 | 100 | rise | 400 | 112.65 | 97.60 | 15.07 | sink1 | 0.344 | 113.00 | 97.60 |
| inv_2 | branch3 | 100 | rise | 400 | 112.65 | 97.60 | 15.07 | sink2 | 0.386 | 113.04 | 97.60 |
| inv_2 | branch3 | 100 | rise | 400 | 112.65 | 97.60 | 15.07 | sink3 | 0.441 | 113.09 | 97.60 |
| inv_2 | branch3 | 100 | fall | 400 | 208.63 | 134.32 | 15.61 | sink1 | 0.359 | 208.99 | 134.32 |
| inv_2 | branch3 | 100 | fall | 400 | 208.63 | 134.32 | 15.61 | sink2 | 0.403 | 209.03 | 134.32 |
| inv_2 | branch3 | 100 | fall | 400 | 208.63 | 134.32 | 15.61 | sink3 | 0.459 | 209.09 | 134.32 |
| inv_2 | branch3 | 300 | rise | 50 | 76.91 | 73.21 | 31.07 | sink1 | 2.054 | 78.97 | 73.29 |
| inv_2 | branch3 | 300 | rise | 50 | 76.91 | 73.21 | 31.07 | sink2 | 2.286 | 79.20 | 73.31 |
| inv_2 | branch3 | 300 | rise | 50 | 76.91 | 73.21 | 31.07 | sink3 | 2.623 | 79.53 | 73.34 |
| inv_2 | branch3 | 300 | fall | 50 | 134.87 | 151.68 | 32.12 | sink1 | 2.100 | 136.97 | 151.72 |
| inv_2 | branch3 | 300 | fall | 50 | 134.87 | 151.68 | 32.12 | sink2 | 2.339 | 137.21 | 151.74 |
| inv_2 | branch3 | 300 | fall | 50 | 134.87 | 151.68 | 32.12 | sink3 | 2.684 | 137.55 | 151.75 |
| inv_2 | branch3 | 300 | rise | 150 | 110.80 | 88.92 | 31.22 | sink1 | 2.055 | 112.85 | 89.00 |
| inv_2 | branch3 | 300 | rise | 150 | 110.80 | 88.92 | 31.22 | sink2 | 2.287 | 113.08 | 89.02 |
| inv_2 | branch3 | 300 | rise | 150 | 110.80 | 88.92 | 31.22 | sink3 | 2.625 | 113.42 | 89.05 |
| inv_2 | branch3 | 300 | fall | 150 | 179.78 | 156.09 | 32.13 | sink1 | 2.100 | 181.88 | 156.13 |
| inv_2 | branch3 | 300 | fall | 150 | 179.78 | 156.09 | 32.13 | sink2 | 2.339 | 182.12 | 156.14 |
| inv_2 | branch3 | 300 | fall | 150 | 179.78 | 156.09 | 32.13 | sink3 | 2.684 | 182.46 | 156.15 |
| inv_2 | branch3 | 300 | rise | 400 | 167.88 | 142.29 | 31.53 | sink1 | 2.058 | 169.94 | 142.33 |
| inv_2 | branch3 | 300 | rise | 400 | 167.88 | 142.29 | 31.53 | sink2 | 2.290 | 170.17 | 142.34 |
| inv_2 | branch3 | 300 | rise | 400 | 167.88 | 142.29 | 31.53 | sink3 | 2.629 | 170.51 | 142.35 |
| inv_2 | branch3 | 300 | fall | 400 | 280.35 | 198.76 | 32.21 | sink1 | 2.100 | 282.45 | 198.79 |
| inv_2 | branch3 | 300 | fall | 400 | 280.35 | 198.76 | 32.21 | sink2 | 2.339 | 282.69 | 198.79 |
| inv_2 | branch3 | 300 | fall | 400 | 280.35 | 198.76 | 32.21 | sink3 | 2.684 | 283.04 | 198.80 |
| inv_2 | branch3 | 1000 | rise | 50 | 157.83 | 204.56 | 81.74 | sink1 | 18.573 | 176.40 | 207.09 |
| inv_2 | branch3 | 1000 | rise | 50 | 157.83 | 204.56 | 81.74 | sink2 | 20.520 | 178.35 | 207.69 |
| inv_2 | branch3 | 1000 | rise | 50 | 157.83 | 204.56 | 81.74 | sink3 | 23.586 | 181.41 | 208.78 |
| inv_2 | branch3 | 1000 | fall | 50 | 307.71 | 417.76 | 87.46 | sink1 | 18.896 | 326.61 | 419.01 |
| inv_2 | branch3 | 1000 | fall | 50 | 307.71 | 417.76 | 87.46 | sink2 | 20.909 | 328.62 | 419.31 |
| inv_2 | branch3 | 1000 | fall | 50 | 307.71 | 417.76 | 87.46 | sink3 | 24.083 | 331.80 | 419.84 |
| inv_2 | branch3 | 1000 | rise | 150 | 196.55 | 209.88 | 81.96 | sink1 | 18.582 | 215.13 | 212.34 |
| inv_2 | branch3 | 1000 | rise | 150 | 196.55 | 209.88 | 81.96 | sink2 | 20.531 | 217.08 | 212.93 |
| inv_2 | branch3 | 1000 | rise | 150 | 196.55 | 209.88 | 81.96 | sink3 | 23.603 | 220.15 | 213.99 |
| inv_2 | branch3 | 1000 | fall | 150 | 351.30 | 417.34 | 87.50 | sink1 | 18.898 | 370.19 | 418.60 |
| inv_2 | branch3 | 1000 | fall | 150 | 351.30 | 417.34 | 87.50 | sink2 | 20.911 | 372.21 | 418.89 |
| inv_2 | branch3 | 1000 | fall | 150 | 351.30 | 417.34 | 87.50 | sink3 | 24.086 | 375.38 | 419.42 |
| inv_2 | branch3 | 1000 | rise | 400 | 280.36 | 253.50 | 83.62 | sink1 | 18.647 | 299.01 | 255.53 |
| inv_2 | branch3 | 1000 | rise | 400 | 280.36 | 253.50 | 83.62 | sink2 | 20.614 | 300.98 | 256.01 |
| inv_2 | branch3 | 1000 | rise | 400 | 280.36 | 253.50 | 83.62 | sink3 | 23.716 | 304.08 | 256.88 |
| inv_2 | branch3 | 1000 | fall | 400 | 462.75 | 431.36 | 87.64 | sink1 | 18.903 | 481.65 | 432.58 |
| inv_2 | branch3 | 1000 | fall | 400 | 462.75 | 431.36 | 87.64 | sink2 | 20.918 | 483.67 | 432.87 |
| inv_2 | branch3 | 1000 | fall | 400 | 462.75 | 431.36 | 87.64 | sink3 | 24.095 | 486.84 | 433.38 |
| inv_2 | branch3 | 2000 | rise | 50 | 246.43 | 393.61 | 137.32 | sink1 | 69.003 | 315.43 | 413.55 |
| inv_2 | branch3 | 2000 | rise | 50 | 246.43 | 393.61 | 137.32 | sink2 | 76.044 | 322.47 | 418.09 |
| inv_2 | branch3 | 2000 | rise | 50 | 246.43 | 393.61 | 137.32 | sink3 | 87.558 | 333.98 | 426.20 |
| inv_2 | branch3 | 2000 | fall | 50 | 529.83 | 797.76 | 159.23 | sink1 | 71.272 | 601.10 | 807.43 |
| inv_2 | branch3 | 2000 | fall | 50 | 529.83 | 797.76 | 159.23 | sink2 | 78.649 | 608.48 | 809.68 |
| inv_2 | branch3 | 2000 | fall | 50 | 529.83 | 797.76 | 159.23 | sink3 | 90.532 | 620.36 | 813.82 |
| inv_2 | branch3 | 2000 | rise | 150 | 286.15 | 393.81 | 137.27 | sink1 | 69.009 | 355.16 | 413.73 |
| inv_2 | branch3 | 2000 | rise | 150 | 286.15 | 393.81 | 137.27 | sink2 | 76.062 | 362.21 | 418.28 |
| inv_2 | branch3 | 2000 | rise | 150 | 286.15 | 393.81 | 137.27 | sink3 | 87.591 | 373.74 | 426.38 |
| inv_2 | branch3 | 2000 | fall | 150 | 573.42 | 800.82 | 159.24 | sink1 | 71.270 | 644.69 | 810.44 |
| inv_2 | branch3 | 2000 | fall | 150 | 573.42 | 800.82 | 159.24 | sink2 | 78.647 | 652.07 | 812.68 |
| inv_2 | branch3 | 2000 | fall | 150 | 573.42 | 800.82 | 159.24 | sink3 | 90.530 | 663.95 | 816.80 |
| inv_2 | branch3 | 2000 | rise | 400 | 384.31 | 415.42 | 141.38 | sink1 | 69.411 | 453.72 | 434.35 |
| inv_2 | branch3 | 2000 | rise | 400 | 384.31 | 415.42 | 141.38 | sink2 | 76.320 | 460.63 | 438.62 |
| inv_2 | branch3 | 2000 | rise | 400 | 384.31 | 415.42 | 141.38 | sink3 | 87.346 | 471.65 | 446.25 |
| inv_2 | branch3 | 2000 | fall | 400 | 685.84 | 800.84 | 159.37 | sink1 | 71.289 | 757.13 | 810.49 |
| inv_2 | branch3 | 2000 | fall | 400 | 685.84 | 800.84 | 159.37 | sink2 | 78.673 | 764.51 | 812.73 |
| inv_2 | branch3 | 2000 | fall | 400 | 685.84 | 800.84 | 159.37 | sink3 | 90.554 | 776.39 | 816.85 |
| inv_2 | line_buf8 | 100 | rise | 50 | 50.72 | 37.31 | 14.85 | sink1 | 0.972 | 51.69 | 37.35 |
| inv_2 | line_buf8 | 100 | fall | 50 | 83.36 | 76.90 | 15.64 | sink1 | 1.032 | 84.39 | 76.92 |
| inv_2 | line_buf8 | 100 | rise | 150 | 77.86 | 56.55 | 14.97 | sink1 | 0.973 | 78.84 | 56.57 |
| inv_2 | line_buf8 | 100 | fall | 150 | 126.86 | 87.29 | 15.68 | sink1 | 1.033 | 127.89 | 87.35 |
| inv_2 | line_buf8 | 100 | rise | 400 | 112.58 | 97.78 | 15.04 | sink1 | 0.974 | 113.55 | 97.83 |
| inv_2 | line_buf8 | 100 | fall | 400 | 209.16 | 134.92 | 15.73 | sink1 | 1.033 | 210.19 | 134.92 |
| inv_2 | line_buf8 | 300 | rise | 50 | 75.69 | 73.63 | 30.31 | sink1 | 5.140 | 80.83 | 74.17 |
| inv_2 | line_buf8 | 300 | fall | 50 | 134.20 | 152.55 | 31.91 | sink1 | 5.348 | 139.55 | 152.83 |
| inv_2 | line_buf8 | 300 | rise | 150 | 109.54 | 89.77 | 30.60 | sink1 | 5.149 | 114.69 | 90.20 |
| inv_2 | line_buf8 | 300 | fall | 150 | 179.10 | 157.17 | 31.92 | sink1 | 5.349 | 184.45 | 157.44 |
| inv_2 | line_buf8 | 300 | rise | 400 | 166.60 | 143.45 | 31.15 | sink1 | 5.166 | 171.77 | 143.75 |
| inv_2 | line_buf8 | 300 | fall | 400 | 279.76 | 200.36 | 32.08 | sink1 | 5.352 | 285.11 | 200.63 |
| inv_2 | line_buf8 | 1000 | rise | 50 | 147.78 | 204.69 | 75.44 | sink1 | 41.700 | 189.48 | 218.88 |
| inv_2 | line_buf8 | 1000 | fall | 50 | 299.11 | 419.75 | 84.71 | sink1 | 43.652 | 342.76 | 426.81 |
| inv_2 | line_buf8 | 1000 | rise | 150 | 186.90 | 211.18 | 76.07 | sink1 | 41.774 | 228.67 | 224.94 |
| inv_2 | line_buf8 | 1000 | fall | 150 | 342.88 | 419.14 | 84.77 | sink1 | 43.663 | 386.54 | 426.24 |
| inv_2 | line_buf8 | 1000 | rise | 400 | 271.33 | 258.29 | 79.08 | sink1 | 42.307 | 313.64 | 269.52 |
| inv_2 | line_buf8 | 1000 | fall | 400 | 454.64 | 434.04 | 85.09 | sink1 | 43.705 | 498.35 | 440.90 |
| inv_2 | line_buf8 | 2000 | rise | 50 | 211.65 | 387.78 | 115.51 | sink1 | 156.241 | 367.89 | 487.25 |
| inv_2 | line_buf8 | 2000 | fall | 50 | 496.97 | 799.10 | 148.57 | sink1 | 157.414 | 654.39 | 850.46 |
| inv_2 | line_buf8 | 2000 | rise | 150 | 252.31 | 389.70 | 116.08 | sink1 | 155.843 | 408.15 | 488.65 |
| inv_2 | line_buf8 | 2000 | fall | 150 | 540.33 | 802.40 | 148.58 | sink1 | 157.417 | 697.75 | 853.54 |
| inv_2 | line_buf8 | 2000 | rise | 400 | 354.26 | 411.96 | 122.75 | sink1 | 151.707 | 505.96 | 505.26 |
| inv_2 | line_buf8 | 2000 | fall | 400 | 653.22 | 798.89 | 148.78 | sink1 | 157.411 | 810.64 | 850.27 |
| clkbuf_4 | line20 | 100 | rise | 50 | 135.67 | 48.96 | 10.78 | sink1 | 0.592 | 136.26 | 48.97 |
| clkbuf_4 | line20 | 100 | fall | 50 | 145.56 | 39.20 | 10.58 | sink1 | 0.575 | 146.14 | 39.21 |
| clkbuf_4 | line20 | 100 | rise | 150 | 172.19 | 49.67 | 10.78 | sink1 | 0.591 | 172.78 | 49.68 |
| clkbuf_4 | line20 | 100 | fall | 150 | 190.77 | 39.48 | 10.59 | sink1 | 0.575 | 191.35 | 39.49 |
| clkbuf_4 | line20 | 100 | rise | 400 | 239.68 | 56.17 | 10.79 | sink1 | 0.592 | 240.27 | 56.18 |
| clkbuf_4 | line20 | 100 | fall | 400 | 289.09 | 44.92 | 10.60 | sink1 | 0.576 | 289.67 | 44.92 |
| clkbuf_4 | line20 | 300 | rise | 50 | 171.66 | 94.71 | 27.01 | sink1 | 4.028 | 175.68 | 94.98 |
| clkbuf_4 | line20 | 300 | fall | 50 | 173.25 | 68.32 | 26.53 | sink1 | 3.972 | 177.22 | 68.74 |
| clkbuf_4 | line20 | 300 | rise | 150 | 208.24 | 95.12 | 27.02 | sink1 | 4.028 | 212.27 | 95.45 |
| clkbuf_4 | line20 | 300 | fall | 150 | 218.42 | 68.47 | 26.54 | sink1 | 3.972 | 222.39 | 68.89 |
| clkbuf_4 | line20 | 300 | rise | 400 | 277.32 | 99.23 | 27.06 | sink1 | 4.029 | 281.35 | 99.45 |
| clkbuf_4 | line20 | 300 | fall | 400 | 318.35 | 72.96 | 26.62 | sink1 | 3.975 | 322.33 | 73.25 |
| clkbuf_4 | line20 | 1000 | rise | 50 | 274.67 | 263.80 | 77.35 | sink1 | 38.928 | 313.60 | 273.03 |
| clkbuf_4 | line20 | 1000 | fall | 50 | 239.44 | 175.71 | 71.78 | sink1 | 37.873 | 277.31 | 189.37 |
| clkbuf_4 | line20 | 1000 | rise | 150 | 311.23 | 264.07 | 77.45 | sink1 | 38.940 | 350.17 | 273.30 |
| clkbuf_4 | line20 | 1000 | fall | 150 | 284.59 | 175.79 | 71.78 | sink1 | 37.872 | 322.47 | 189.44 |
| clkbuf_4 | line20 | 1000 | rise | 400 | 381.14 | 264.99 | 77.53 | sink1 | 38.952 | 420.09 | 274.20 |
| clkbuf_4 | line20 | 1000 | fall | 400 | 386.41 | 177.94 | 72.16 | sink1 | 37.944 | 424.35 | 191.46 |
| clkbuf_4 | line20 | 2000 | rise | 50 | 382.91 | 505.25 | 131.16 | sink1 | 145.138 | 528.05 | 576.51 |
| clkbuf_4 | line20 | 2000 | fall | 50 | 289.42 | 325.64 | 108.38 | sink1 | 146.542 | 435.96 | 429.47 |
| clkbuf_4 | line20 | 2000 | rise | 150 | 418.59 | 504.33 | 131.07 | sink1 | 145.136 | 563.73 | 575.71 |
| clkbuf_4 | line20 | 2000 | fall | 150 | 334.64 | 325.99 | 108.37 | sink1 | 146.600 | 481.24 | 429.76 |
| clkbuf_4 | line20 | 2000 | rise | 400 | 488.25 | 505.95 | 131.08 | sink1 | 145.213 | 633.46 | 577.12 |
| clkbuf_4 | line20 | 2000 | fall | 400 | 437.03 | 327.99 | 109.14 | sink1 | 146.201 | 583.23 | 431.13 |
| clkbuf_4 | branch3 | 100 | rise | 50 | 147.56 | 61.38 | 15.55 | sink1 | 0.358 | 147.92 | 61.38 |
| clkbuf_4 | branch3 | 100 | rise | 50 | 147.56 | 61.38 | 15.55 | sink2 | 0.403 | 147.96 | 61.38 |
| clkbuf_4 | branch3 | 100 | rise | 50 | 147.56 | 61.38 | 15.55 | sink3 | 0.459 | 148.02 | 61.38 |
| clkbuf_4 | branch3 | 100 | fall | 50 | 154.83 | 47.59 | 15.00 | sink1 | 0.344 | 155.18 | 47.59 |
| clkbuf_4 | branch3 | 100 | fall | 50 | 154.83 | 47.59 | 15.00 | sink2 | 0.386 | 155.22 | 47.59 |
| clkbuf_4 | branch3 | 100 | fall | 50 | 154.83 | 47.59 | 15.00 | sink3 | 0.440 | 155.27 | 47.59 |
| clkbuf_4 | branch3 | 100 | rise | 150 | 184.11 | 62.02 | 15.55 | sink1 | 0.358 | 184.47 | 62.02 |
| clkbuf_4 | branch3 | 100 | rise | 150 | 184.11 | 62.02 | 15.55 | sink2 | 0.403 | 184.52 | 62.02 |
| clkbuf_4 | branch3 | 100 | rise | 150 | 184.11 | 62.02 | 15.55 | sink3 | 0.459 | 184.57 | 62.02 |
| clkbuf_4 | branch3 | 100 | fall | 150 | 200.02 | 47.84 | 15.00 | sink1 | 0.344 | 200.37 | 47.84 |
| clkbuf_4 | branch3 | 100 | fall | 150 | 200.02 | 47.84 | 15.00 | sink2 | 0.387 | 200.41 | 47.84 |
| clkbuf_4 | branch3 | 100 | fall | 150 | 200.02 | 47.84 | 15.00 | sink3 | 0.441 | 200.46 | 47.84 |
| clkbuf_4 | branch3 | 100 | rise | 400 | 252.63 | 67.55 | 15.56 | sink1 | 0.358 | 252.99 | 67.55 |
| clkbuf_4 | branch3 | 100 | rise | 400 | 252.63 | 67.55 | 15.56 | sink2 | 0.402 | 253.03 | 67.55 |
| clkbuf_4 | branch3 | 100 | rise | 400 | 252.63 | 67.55 | 15.56 | sink3 | 0.458 | 253.09 | 67.55 |
| clkbuf_4 | branch3 | 100 | fall | 400 | 299.06 | 52.96 | 15.01 | sink1 | 0.344 | 299.40 | 52.96 |
| clkbuf_4 | branch3 | 100 | fall | 400 | 299.06 | 52.96 | 15.01 | sink2 | 0.386 | 299.44 | 52.96 |
| clkbuf_4 | branch3 | 100 | fall | 400 | 299.06 | 52.96 | 15.01 | sink3 | 0.441 | 299.50 | 52.96 |
| clkbuf_4 | branch3 | 300 | rise | 50 | 181.99 | 107.57 | 31.97 | sink1 | 2.099 | 184.09 | 107.67 |
| clkbuf_4 | branch3 | 300 | rise | 50 | 181.99 | 107.57 | 31.97 | sink2 | 2.338 | 184.32 | 107.69 |
| clkbuf_4 | branch3 | 300 | rise | 50 | 181.99 | 107.57 | 31.97 | sink3 | 2.682 | 184.67 | 107.71 |
| clkbuf_4 | branch3 | 300 | fall | 50 | 180.44 | 75.75 | 31.19 | sink1 | 2.056 | 182.49 | 75.82 |
| clkbuf_4 | branch3 | 300 | fall | 50 | 180.44 | 75.75 | 31.19 | sink2 | 2.288 | 182.72 | 75.84 |
| clkbuf_4 | branch3 | 300 | fall | 50 | 180.44 | 75.75 | 31.19 | sink3 | 2.625 | 183.06 | 75.87 |
| clkbuf_4 | branch3 | 300 | rise | 150 | 218.57 | 107.98 | 31.97 | sink1 | 2.099 | 220.67 | 108.02 |
| clkbuf_4 | branch3 | 300 | rise | 150 | 218.57 | 107.98 | 31.97 | sink2 | 2.337 | 220.91 | 108.03 |
| clkbuf_4 | branch3 | 300 | rise | 150 | 218.57 | 107.98 | 31.97 | sink3 | 2.682 | 221.25 | 108.06 |
| clkbuf_4 | branch3 | 300 | fall | 150 | 225.60 | 75.86 | 31.19 | sink1 | 2.056 | 227.66 | 75.93 |
| clkbuf_4 | branch3 | 300 | fall | 150 | 225.60 | 75.86 | 31.19 | sink2 | 2.288 | 227.89 | 75.95 |
| clkbuf_4 | branch3 | 300 | fall | 150 | 225.60 | 75.86 | 31.19 | sink3 | 2.626 | 228.23 | 75.98 |
| clkbuf_4 | branch3 | 300 | rise | 400 | 287.79 | 111.62 | 32.00 | sink1 | 2.099 | 289.89 | 111.67 |
| clkbuf_4 | branch3 | 300 | rise | 400 | 287.79 | 111.62 | 32.00 | sink2 | 2.338 | 290.12 | 111.68 |
| clkbuf_4 | branch3 | 300 | rise | 400 | 287.79 | 111.62 | 32.00 | sink3 | 2.683 | 290.47 | 111.70 |
| clkbuf_4 | branch3 | 300 | fall | 400 | 325.77 | 80.15 | 31.25 | sink1 | 2.056 | 327.83 | 80.22 |
| clkbuf_4 | branch3 | 300 | fall | 400 | 325.77 | 80.15 | 31.25 | sink2 | 2.289 | 328.06 | 80.23 |
| clkbuf_4 | branch3 | 300 | fall | 400 | 325.77 | 80.15 | 31.25 | sink3 | 2.627 | 328.40 | 80.26 |
| clkbuf_4 | branch3 | 1000 | rise | 50 | 290.55 | 277.42 | 85.25 | sink1 | 18.830 | 309.38 | 279.35 |
| clkbuf_4 | branch3 | 1000 | rise | 50 | 290.55 | 277.42 | 85.25 | sink2 | 20.827 | 311.38 | 279.80 |
| clkbuf_4 | branch3 | 1000 | rise | 50 | 290.55 | 277.42 | 85.25 | sink3 | 23.969 | 314.52 | 280.62 |
| clkbuf_4 | branch3 | 1000 | fall | 50 | 252.13 | 183.39 | 81.08 | sink1 | 18.552 | 270.68 | 186.27 |
| clkbuf_4 | branch3 | 1000 | fall | 50 | 252.13 | 183.39 | 81.08 | sink2 | 20.493 | 272.62 | 186.95 |
| clkbuf_4 | branch3 | 1000 | fall | 50 | 252.13 | 183.39 | 81.08 | sink3 | 23.547 | 275.68 | 188.16 |
| clkbuf_4 | branch3 | 1000 | rise | 150 | 326.85 | 277.21 | 85.25 | sink1 | 18.830 | 345.68 | 279.15 |
| clkbuf_4 | branch3 | 1000 | rise | 150 | 326.85 | 277.21 | 85.25 | sink2 | 20.827 | 347.68 | 279.60 |
| clkbuf_4 | branch3 | 1000 | rise | 150 | 326.85 | 277.21 | 85.25 | sink3 | 23.970 | 350.82 | 280.42 |
| clkbuf_4 | branch3 | 1000 | fall | 150 | 297.31 | 183.47 | 81.07 | sink1 | 18.552 | 315.86 | 186.35 |
| clkbuf_4 | branch3 | 1000 | fall | 150 | 297.31 | 183.47 | 81.07 | sink2 | 20.493 | 317.80 | 187.03 |
| clkbuf_4 | branch3 | 1000 | fall | 150 | 297.31 | 183.47 | 81.07 | sink3 | 23.547 | 320.85 | 188.24 |
| clkbuf_4 | branch3 | 1000 | rise | 400 | 396.68 | 278.08 | 85.30 | sink1 | 18.833 | 415.52 | 280.01 |
| clkbuf_4 | branch3 | 1000 | rise | 400 | 396.68 | 278.08 | 85.30 | sink2 | 20.830 | 417.51 | 280.46 |
| clkbuf_4 | branch3 | 1000 | rise | 400 | 396.68 | 278.08 | 85.30 | sink3 | 23.974 | 420.66 | 281.27 |
| clkbuf_4 | branch3 | 1000 | fall | 400 | 398.91 | 185.55 | 81.29 | sink1 | 18.569 | 417.47 | 188.40 |
| clkbuf_4 | branch3 | 1000 | fall | 400 | 398.91 | 185.55 | 81.29 | sink2 | 20.514 | 419.42 | 189.08 |
| clkbuf_4 | branch3 | 1000 | fall | 400 | 398.91 | 185.55 | 81.29 | sink3 | 23.575 | 422.48 | 190.28 |
| clkbuf_4 | branch3 | 2000 | rise | 50 | 419.78 | 524.15 | 149.48 | sink1 | 70.477 | 490.25 | 539.16 |
| clkbuf_4 | branch3 | 2000 | rise | 50 | 419.78 | 524.15 | 149.48 | sink2 | 77.641 | 497.42 | 542.61 |
| clkbuf_4 | branch3 | 2000 | rise | 50 | 419.78 | 524.15 | 149.48 | sink3 | 89.106 | 508.88 | 548.82 |
| clkbuf_4 | branch3 | 2000 | fall | 50 | 322.11 | 341.31 | 132.31 | sink1 | 68.546 | 390.65 | 364.54 |
| clkbuf_4 | branch3 | 2000 | fall | 50 | 322.11 | 341.31 | 132.31 | sink2 | 75.553 | 397.66 | 369.68 |
| clkbuf_4 | branch3 | 2000 | fall | 50 | 322.11 | 341.31 | 132.31 | sink3 | 86.983 | 409.09 | 378.71 |
| clkbuf_4 | branch3 | 2000 | rise | 150 | 455.66 | 522.72 | 149.58 | sink1 | 70.466 | 526.13 | 537.77 |
| clkbuf_4 | branch3 | 2000 | rise | 150 | 455.66 | 522.72 | 149.58 | sink2 | 77.626 | 533.29 | 541.22 |
| clkbuf_4 | branch3 | 2000 | rise | 150 | 455.66 | 522.72 | 149.58 | sink3 | 89.085 | 544.75 | 547.45 |
| clkbuf_4 | branch3 | 2000 | fall | 150 | 367.38 | 341.63 | 132.31 | sink1 | 68.553 | 435.94 | 364.84 |
| clkbuf_4 | branch3 | 2000 | fall | 150 | 367.38 | 341.63 | 132.31 | sink2 | 75.564 | 442.95 | 369.97 |
| clkbuf_4 | branch3 | 2000 | fall | 150 | 367.38 | 341.63 | 132.31 | sink3 | 87.002 | 454.38 | 379.00 |
| clkbuf_4 | branch3 | 2000 | rise | 400 | 525.18 | 523.87 | 149.55 | sink1 | 70.460 | 595.64 | 538.86 |
| clkbuf_4 | branch3 | 2000 | rise | 400 | 525.18 | 523.87 | 149.55 | sink2 | 77.620 | 602.80 | 542.31 |
| clkbuf_4 | branch3 | 2000 | rise | 400 | 525.18 | 523.87 | 149.55 | sink3 | 89.076 | 614.26 | 548.53 |
| clkbuf_4 | branch3 | 2000 | fall | 400 | 469.26 | 343.15 | 132.69 | sink1 | 68.537 | 537.80 | 366.25 |
| clkbuf_4 | branch3 | 2000 | fall | 400 | 469.26 | 343.15 | 132.69 | sink2 | 75.522 | 544.78 | 371.36 |
| clkbuf_4 | branch3 | 2000 | fall | 400 | 469.26 | 343.15 | 132.69 | sink3 | 86.924 | 556.19 | 380.35 |
| clkbuf_4 | line_buf8 | 100 | rise | 50 | 147.73 | 61.64 | 15.62 | sink1 | 1.032 | 148.76 | 61.66 |
| clkbuf_4 | line_buf8 | 100 | fall | 50 | 154.63 | 47.75 | 14.90 | sink1 | 0.972 | 155.60 | 47.78 |
| clkbuf_4 | line_buf8 | 100 | rise | 150 | 184.28 | 62.29 | 15.62 | sink1 | 1.032 | 185.32 | 62.30 |
| clkbuf_4 | line_buf8 | 100 | fall | 150 | 199.83 | 48.00 | 14.91 | sink1 | 0.972 | 200.80 | 48.03 |
| clkbuf_4 | line_buf8 | 100 | rise | 400 | 252.84 | 67.84 | 15.64 | sink1 | 1.033 | 253.87 | 67.86 |
| clkbuf_4 | line_buf8 | 100 | fall | 400 | 298.88 | 53.13 | 14.93 | sink1 | 0.973 | 299.85 | 53.14 |
| clkbuf_4 | line_buf8 | 300 | rise | 50 | 181.24 | 108.57 | 31.61 | sink1 | 5.341 | 186.59 | 108.98 |
| clkbuf_4 | line_buf8 | 300 | fall | 50 | 179.41 | 76.43 | 30.53 | sink1 | 5.149 | 184.56 | 77.03 |
| clkbuf_4 | line_buf8 | 300 | rise | 150 | 217.83 | 108.98 | 31.62 | sink1 | 5.341 | 223.17 | 109.39 |
| clkbuf_4 | line_buf8 | 300 | fall | 150 | 224.59 | 76.54 | 30.53 | sink1 | 5.149 | 229.73 | 77.14 |
| clkbuf_4 | line_buf8 | 300 | rise | 400 | 287.08 | 112.57 | 31.67 | sink1 | 5.343 | 292.42 | 113.05 |
| clkbuf_4 | line_buf8 | 300 | fall | 400 | 324.78 | 80.88 | 30.63 | sink1 | 5.153 | 329.94 | 81.32 |
| clkbuf_4 | line_buf8 | 1000 | rise | 50 | 282.19 | 278.15 | 81.09 | sink1 | 43.135 | 325.32 | 288.95 |
| clkbuf_4 | line_buf8 | 1000 | fall | 50 | 243.20 | 184.18 | 74.53 | sink1 | 41.493 | 284.69 | 199.92 |
| clkbuf_4 | line_buf8 | 1000 | rise | 150 | 318.80 | 278.50 | 81.23 | sink1 | 43.149 | 361.95 | 289.30 |
| clkbuf_4 | line_buf8 | 1000 | fall | 150 | 288.35 | 184.27 | 74.53 | sink1 | 41.492 | 329.85 | 200.01 |
| clkbuf_4 | line_buf8 | 1000 | rise | 400 | 388.70 | 279.36 | 81.31 | sink1 | 43.162 | 431.86 | 290.13 |
| clkbuf_4 | line_buf8 | 1000 | fall | 400 | 390.19 | 186.35 | 74.92 | sink1 | 41.568 | 431.76 | 201.94 |
| clkbuf_4 | line_buf8 | 2000 | rise | 50 | 387.83 | 518.96 | 133.60 | sink1 | 153.251 | 541.08 | 596.25 |
| clkbuf_4 | line_buf8 | 2000 | fall | 50 | 290.87 | 333.06 | 109.44 | sink1 | 154.258 | 445.13 | 444.68 |
| clkbuf_4 | line_buf8 | 2000 | rise | 150 | 423.47 | 518.00 | 133.51 | sink1 | 153.252 | 576.73 | 595.42 |
| clkbuf_4 | line_buf8 | 2000 | fall | 150 | 336.10 | 333.43 | 109.44 | sink1 | 154.320 | 490.42 | 444.97 |
| clkbuf_4 | line_buf8 | 2000 | rise | 400 | 493.11 | 519.66 | 133.51 | sink1 | 153.346 | 646.46 | 596.87 |
| clkbuf_4 | line_buf8 | 2000 | fall | 400 | 438.51 | 335.45 | 110.22 | sink1 | 153.904 | 592.42 | 446.32 |
| nand3_2 | line20 | 100 | rise | 50 | 81.66 | 79.90 | 10.64 | sink1 | 0.576 | 82.23 | 79.91 |
| nand3_2 | line20 | 100 | fall | 50 | 80.61 | 68.19 | 10.80 | sink1 | 0.591 | 81.20 | 68.19 |
| nand3_2 | line20 | 100 | rise | 150 | 110.66 | 91.01 | 10.64 | sink1 | 0.576 | 111.24 | 91.04 |
| nand3_2 | line20 | 100 | fall | 150 | 123.96 | 78.84 | 10.81 | sink1 | 0.592 | 124.55 | 78.85 |
| nand3_2 | line20 | 100 | rise | 400 | 156.64 | 135.35 | 10.66 | sink1 | 0.576 | 157.22 | 135.40 |
| nand3_2 | line20 | 100 | fall | 400 | 209.02 | 128.06 | 10.83 | sink1 | 0.592 | 209.62 | 128.06 |
| nand3_2 | line20 | 300 | rise | 50 | 148.99 | 172.09 | 27.21 | sink1 | 3.989 | 152.97 | 172.23 |
| nand3_2 | line20 | 300 | fall | 50 | 137.63 | 149.54 | 27.30 | sink1 | 4.033 | 141.67 | 149.70 |
| nand3_2 | line20 | 300 | rise | 150 | 180.60 | 177.98 | 27.20 | sink1 | 3.989 | 184.59 | 178.11 |
| nand3_2 | line20 | 300 | fall | 150 | 182.54 | 153.37 | 27.32 | sink1 | 4.034 | 186.57 | 153.53 |
| nand3_2 | line20 | 300 | rise | 400 | 247.73 | 218.65 | 27.27 | sink1 | 3.990 | 251.72 | 218.76 |
| nand3_2 | line20 | 300 | fall | 400 | 286.97 | 193.31 | 27.40 | sink1 | 4.036 | 291.01 | 193.51 |
| nand3_2 | line20 | 1000 | rise | 50 | 369.17 | 504.17 | 81.84 | sink1 | 39.351 | 408.52 | 508.84 |
| nand3_2 | line20 | 1000 | fall | 50 | 321.93 | 440.38 | 81.28 | sink1 | 39.443 | 361.38 | 445.85 |
| nand3_2 | line20 | 1000 | rise | 150 | 401.18 | 504.69 | 81.85 | sink1 | 39.354 | 440.54 | 509.36 |
| nand3_2 | line20 | 1000 | fall | 150 | 365.90 | 441.04 | 81.34 | sink1 | 39.453 | 405.36 | 446.52 |
| nand3_2 | line20 | 1000 | rise | 400 | 483.25 | 522.14 | 81.97 | sink1 | 39.366 | 522.62 | 526.63 |
| nand3_2 | line20 | 1000 | fall | 400 | 480.30 | 451.49 | 81.49 | sink1 | 39.466 | 519.76 | 456.83 |
| nand3_2 | line20 | 2000 | rise | 50 | 644.23 | 984.11 | 150.28 | sink1 | 150.589 | 794.82 | 1021.17 |
| nand3_2 | line20 | 2000 | fall | 50 | 547.54 | 855.96 | 147.80 | sink1 | 150.101 | 697.64 | 898.95 |
| nand3_2 | line20 | 2000 | rise | 150 | 676.08 | 983.84 | 150.26 | sink1 | 150.583 | 826.66 | 1020.90 |
| nand3_2 | line20 | 2000 | fall | 150 | 592.44 | 860.30 | 147.91 | sink1 | 150.139 | 742.57 | 903.07 |
| nand3_2 | line20 | 2000 | rise | 400 | 761.88 | 991.12 | 150.95 | sink1 | 150.709 | 912.58 | 1027.95 |
| nand3_2 | line20 | 2000 | fall | 400 | 706.84 | 859.48 | 148.05 | sink1 | 150.167 | 857.00 | 902.31 |
| nand3_2 | branch3 | 100 | rise | 50 | 99.69 | 103.78 | 15.07 | sink1 | 0.345 | 100.03 | 103.78 |
| nand3_2 | branch3 | 100 | rise | 50 | 99.69 | 103.78 | 15.07 | sink2 | 0.387 | 100.08 | 103.78 |
| nand3_2 | branch3 | 100 | rise | 50 | 99.69 | 103.78 | 15.07 | sink3 | 0.441 | 100.13 | 103.78 |
| nand3_2 | branch3 | 100 | fall | 50 | 97.17 | 90.99 | 15.58 | sink1 | 0.358 | 97.53 | 90.99 |
| nand3_2 | branch3 | 100 | fall | 50 | 97.17 | 90.99 | 15.58 | sink2 | 0.403 | 97.57 | 90.99 |
| nand3_2 | branch3 | 100 | fall | 50 | 97.17 | 90.99 | 15.58 | sink3 | 0.459 | 97.63 | 90.99 |
| nand3_2 | branch3 | 100 | rise | 150 | 129.71 | 112.63 | 15.07 | sink1 | 0.344 | 130.06 | 112.67 |
| nand3_2 | branch3 | 100 | rise | 150 | 129.71 | 112.63 | 15.07 | sink2 | 0.387 | 130.10 | 112.67 |
| nand3_2 | branch3 | 100 | rise | 150 | 129.71 | 112.63 | 15.07 | sink3 | 0.441 | 130.15 | 112.67 |
| nand3_2 | branch3 | 100 | fall | 150 | 141.18 | 99.11 | 15.59 | sink1 | 0.358 | 141.54 | 99.11 |
| nand3_2 | branch3 | 100 | fall | 150 | 141.18 | 99.11 | 15.59 | sink2 | 0.402 | 141.58 | 99.11 |
| nand3_2 | branch3 | 100 | fall | 150 | 141.18 | 99.11 | 15.59 | sink3 | 0.458 | 141.64 | 99.11 |
| nand3_2 | branch3 | 100 | rise | 400 | 182.27 | 155.72 | 15.08 | sink1 | 0.344 | 182.62 | 155.72 |
| nand3_2 | branch3 | 100 | rise | 400 | 182.27 | 155.72 | 15.08 | sink2 | 0.387 | 182.66 | 155.72 |
| nand3_2 | branch3 | 100 | rise | 400 | 182.27 | 155.72 | 15.08 | sink3 | 0.441 | 182.71 | 155.72 |
| nand3_2 | branch3 | 100 | fall | 400 | 232.57 | 145.37 | 15.61 | sink1 | 0.358 | 232.93 | 145.37 |
| nand3_2 | branch3 | 100 | fall | 400 | 232.57 | 145.37 | 15.61 | sink2 | 0.402 | 232.97 | 145.37 |
| nand3_2 | branch3 | 100 | fall | 400 | 232.57 | 145.37 | 15.61 | sink3 | 0.458 | 233.03 | 145.37 |
| nand3_2 | branch3 | 300 | rise | 50 | 167.31 | 196.83 | 31.72 | sink1 | 2.059 | 169.37 | 196.86 |
| nand3_2 | branch3 | 300 | rise | 50 | 167.31 | 196.83 | 31.72 | sink2 | 2.292 | 169.61 | 196.87 |
| nand3_2 | branch3 | 300 | rise | 50 | 167.31 | 196.83 | 31.72 | sink3 | 2.632 | 169.95 | 196.88 |
| nand3_2 | branch3 | 300 | fall | 50 | 154.57 | 172.44 | 32.21 | sink1 | 2.100 | 156.67 | 172.48 |
| nand3_2 | branch3 | 300 | fall | 50 | 154.57 | 172.44 | 32.21 | sink2 | 2.339 | 156.91 | 172.49 |
| nand3_2 | branch3 | 300 | fall | 50 | 154.57 | 172.44 | 32.21 | sink3 | 2.684 | 157.26 | 172.51 |
| nand3_2 | branch3 | 300 | rise | 150 | 199.59 | 200.02 | 31.73 | sink1 | 2.059 | 201.65 | 200.05 |
| nand3_2 | branch3 | 300 | rise | 150 | 199.59 | 200.02 | 31.73 | sink2 | 2.293 | 201.88 | 200.06 |
| nand3_2 | branch3 | 300 | rise | 150 | 199.59 | 200.02 | 31.73 | sink3 | 2.632 | 202.22 | 200.07 |
| nand3_2 | branch3 | 300 | fall | 150 | 199.73 | 174.26 | 32.20 | sink1 | 2.101 | 201.83 | 174.29 |
| nand3_2 | branch3 | 300 | fall | 150 | 199.73 | 174.26 | 32.20 | sink2 | 2.340 | 202.07 | 174.30 |
| nand3_2 | branch3 | 300 | fall | 150 | 199.73 | 174.26 | 32.20 | sink3 | 2.685 | 202.41 | 174.32 |
| nand3_2 | branch3 | 300 | rise | 400 | 271.98 | 234.38 | 31.79 | sink1 | 2.061 | 274.04 | 234.41 |
| nand3_2 | branch3 | 300 | rise | 400 | 271.98 | 234.38 | 31.79 | sink2 | 2.294 | 274.28 | 234.42 |
| nand3_2 | branch3 | 300 | rise | 400 | 271.98 | 234.38 | 31.79 | sink3 | 2.633 | 274.62 | 234.43 |
| nand3_2 | branch3 | 300 | fall | 400 | 309.56 | 204.86 | 32.29 | sink1 | 2.102 | 311.66 | 204.88 |
| nand3_2 | branch3 | 300 | fall | 400 | 309.56 | 204.86 | 32.29 | sink2 | 2.341 | 311.90 | 204.89 |
| nand3_2 | branch3 | 300 | fall | 400 | 309.56 | 204.86 | 32.29 | sink3 | 2.686 | 312.24 | 204.90 |
| nand3_2 | branch3 | 1000 | rise | 50 | 393.46 | 527.00 | 87.87 | sink1 | 18.785 | 412.24 | 527.96 |
| nand3_2 | branch3 | 1000 | rise | 50 | 393.46 | 527.00 | 87.87 | sink2 | 20.785 | 414.24 | 528.19 |
| nand3_2 | branch3 | 1000 | rise | 50 | 393.46 | 527.00 | 87.87 | sink3 | 23.951 | 417.41 | 528.60 |
| nand3_2 | branch3 | 1000 | fall | 50 | 344.69 | 462.16 | 87.96 | sink1 | 18.912 | 363.60 | 463.30 |
| nand3_2 | branch3 | 1000 | fall | 50 | 344.69 | 462.16 | 87.96 | sink2 | 20.929 | 365.62 | 463.57 |
| nand3_2 | branch3 | 1000 | fall | 50 | 344.69 | 462.16 | 87.96 | sink3 | 24.110 | 368.80 | 464.05 |
| nand3_2 | branch3 | 1000 | rise | 150 | 425.39 | 527.51 | 87.88 | sink1 | 18.785 | 444.18 | 528.48 |
| nand3_2 | branch3 | 1000 | rise | 150 | 425.39 | 527.51 | 87.88 | sink2 | 20.786 | 446.18 | 528.70 |
| nand3_2 | branch3 | 1000 | rise | 150 | 425.39 | 527.51 | 87.88 | sink3 | 23.951 | 449.34 | 529.11 |
| nand3_2 | branch3 | 1000 | fall | 150 | 388.32 | 464.47 | 87.97 | sink1 | 18.913 | 407.23 | 465.60 |
| nand3_2 | branch3 | 1000 | fall | 150 | 388.32 | 464.47 | 87.97 | sink2 | 20.930 | 409.25 | 465.86 |
| nand3_2 | branch3 | 1000 | fall | 150 | 388.32 | 464.47 | 87.97 | sink3 | 24.111 | 412.43 | 466.34 |
| nand3_2 | branch3 | 1000 | rise | 400 | 508.45 | 538.49 | 87.97 | sink1 | 18.789 | 527.24 | 539.43 |
| nand3_2 | branch3 | 1000 | rise | 400 | 508.45 | 538.49 | 87.97 | sink2 | 20.790 | 529.24 | 539.66 |
| nand3_2 | branch3 | 1000 | rise | 400 | 508.45 | 538.49 | 87.97 | sink3 | 23.957 | 532.40 | 540.06 |
| nand3_2 | branch3 | 1000 | fall | 400 | 503.04 | 469.11 | 88.04 | sink1 | 18.916 | 521.96 | 470.24 |
| nand3_2 | branch3 | 1000 | fall | 400 | 503.04 | 469.11 | 88.04 | sink2 | 20.934 | 523.98 | 470.50 |
| nand3_2 | branch3 | 1000 | fall | 400 | 503.04 | 469.11 | 88.04 | sink3 | 24.117 | 527.16 | 470.98 |
| nand3_2 | branch3 | 2000 | rise | 50 | 691.67 | 1005.53 | 162.08 | sink1 | 71.233 | 762.90 | 1013.00 |
| nand3_2 | branch3 | 2000 | rise | 50 | 691.67 | 1005.53 | 162.08 | sink2 | 78.632 | 770.30 | 1014.75 |
| nand3_2 | branch3 | 2000 | rise | 50 | 691.67 | 1005.53 | 162.08 | sink3 | 90.596 | 782.26 | 1017.97 |
| nand3_2 | branch3 | 2000 | fall | 50 | 591.89 | 878.37 | 160.89 | sink1 | 71.398 | 663.29 | 887.13 |
| nand3_2 | branch3 | 2000 | fall | 50 | 591.89 | 878.37 | 160.89 | sink2 | 78.808 | 670.70 | 889.17 |
| nand3_2 | branch3 | 2000 | fall | 50 | 591.89 | 878.37 | 160.89 | sink3 | 90.756 | 682.65 | 892.92 |
| nand3_2 | branch3 | 2000 | rise | 150 | 723.53 | 1005.11 | 162.07 | sink1 | 71.231 | 794.76 | 1012.58 |
| nand3_2 | branch3 | 2000 | rise | 150 | 723.53 | 1005.11 | 162.07 | sink2 | 78.630 | 802.16 | 1014.32 |
| nand3_2 | branch3 | 2000 | rise | 150 | 723.53 | 1005.11 | 162.07 | sink3 | 90.594 | 814.12 | 1017.55 |
| nand3_2 | branch3 | 2000 | fall | 150 | 636.89 | 882.80 | 160.96 | sink1 | 71.403 | 708.29 | 891.52 |
| nand3_2 | branch3 | 2000 | fall | 150 | 636.89 | 882.80 | 160.96 | sink2 | 78.815 | 715.71 | 893.55 |
| nand3_2 | branch3 | 2000 | fall | 150 | 636.89 | 882.80 | 160.96 | sink3 | 90.765 | 727.66 | 897.28 |
| nand3_2 | branch3 | 2000 | rise | 400 | 807.13 | 1010.13 | 162.23 | sink1 | 71.246 | 878.37 | 1017.58 |
| nand3_2 | branch3 | 2000 | rise | 400 | 807.13 | 1010.13 | 162.23 | sink2 | 78.648 | 885.78 | 1019.32 |
| nand3_2 | branch3 | 2000 | rise | 400 | 807.13 | 1010.13 | 162.23 | sink3 | 90.616 | 897.74 | 1022.53 |
| nand3_2 | branch3 | 2000 | fall | 400 | 750.97 | 883.88 | 161.07 | sink1 | 71.416 | 822.38 | 892.61 |
| nand3_2 | branch3 | 2000 | fall | 400 | 750.97 | 883.88 | 161.07 | sink2 | 78.829 | 829.80 | 894.63 |
| nand3_2 | branch3 | 2000 | fall | 400 | 750.97 | 883.88 | 161.07 | sink3 | 90.783 | 841.75 | 898.36 |
| nand3_2 | line_buf8 | 100 | rise | 50 | 99.60 | 104.00 | 15.04 | sink1 | 0.973 | 100.58 | 104.02 |
| nand3_2 | line_buf8 | 100 | fall | 50 | 97.49 | 91.82 | 15.68 | sink1 | 1.033 | 98.53 | 91.84 |
| nand3_2 | line_buf8 | 100 | rise | 150 | 129.65 | 112.89 | 15.06 | sink1 | 0.974 | 130.62 | 112.90 |
| nand3_2 | line_buf8 | 100 | fall | 150 | 141.55 | 99.75 | 15.70 | sink1 | 1.032 | 142.58 | 99.80 |
| nand3_2 | line_buf8 | 100 | rise | 400 | 182.28 | 155.87 | 15.09 | sink1 | 0.974 | 183.25 | 155.88 |
| nand3_2 | line_buf8 | 100 | fall | 400 | 233.15 | 145.99 | 15.73 | sink1 | 1.033 | 234.18 | 146.00 |
| nand3_2 | line_buf8 | 300 | rise | 50 | 166.43 | 196.42 | 31.50 | sink1 | 5.178 | 171.61 | 196.62 |
| nand3_2 | line_buf8 | 300 | fall | 50 | 153.96 | 173.88 | 32.04 | sink1 | 5.353 | 159.32 | 174.13 |
| nand3_2 | line_buf8 | 300 | rise | 150 | 198.63 | 200.45 | 31.50 | sink1 | 5.179 | 203.81 | 200.65 |
| nand3_2 | line_buf8 | 300 | fall | 150 | 199.17 | 175.26 | 32.04 | sink1 | 5.353 | 204.53 | 175.51 |
| nand3_2 | line_buf8 | 300 | rise | 400 | 271.00 | 234.74 | 31.60 | sink1 | 5.183 | 276.18 | 234.92 |
| nand3_2 | line_buf8 | 300 | fall | 400 | 309.14 | 205.69 | 32.20 | sink1 | 5.359 | 314.50 | 205.92 |
| nand3_2 | line_buf8 | 1000 | rise | 50 | 384.93 | 529.06 | 85.75 | sink1 | 43.258 | 428.18 | 534.46 |
| nand3_2 | line_buf8 | 1000 | fall | 50 | 336.44 | 463.99 | 85.54 | sink1 | 43.763 | 380.21 | 470.41 |
| nand3_2 | line_buf8 | 1000 | rise | 150 | 416.89 | 529.65 | 85.76 | sink1 | 43.259 | 460.15 | 535.04 |
| nand3_2 | line_buf8 | 1000 | fall | 150 | 380.19 | 466.34 | 85.57 | sink1 | 43.767 | 423.96 | 472.71 |
| nand3_2 | line_buf8 | 1000 | rise | 400 | 499.83 | 541.18 | 85.92 | sink1 | 43.284 | 543.12 | 546.47 |
| nand3_2 | line_buf8 | 1000 | fall | 400 | 495.07 | 471.54 | 85.75 | sink1 | 43.792 | 538.87 | 477.88 |
| nand3_2 | line_buf8 | 2000 | rise | 50 | 657.46 | 1009.63 | 153.57 | sink1 | 158.134 | 815.59 | 1049.57 |
| nand3_2 | line_buf8 | 2000 | fall | 50 | 559.39 | 880.38 | 151.30 | sink1 | 158.379 | 717.77 | 927.05 |
| nand3_2 | line_buf8 | 2000 | rise | 150 | 689.30 | 1009.32 | 153.55 | sink1 | 158.127 | 847.43 | 1049.27 |
| nand3_2 | line_buf8 | 2000 | fall | 150 | 604.38 | 884.85 | 151.42 | sink1 | 158.421 | 762.80 | 931.29 |
| nand3_2 | line_buf8 | 2000 | rise | 400 | 773.46 | 1014.37 | 153.84 | sink1 | 158.225 | 931.68 | 1054.15 |
| nand3_2 | line_buf8 | 2000 | fall | 400 | 718.64 | 883.66 | 151.53 | sink1 | 158.443 | 877.08 | 930.18 |
| a21oi_1 | line20 | 100 | rise | 50 | 96.86 | 90.79 | 10.64 | sink1 | 0.576 | 97.43 | 90.80 |
| a21oi_1 | line20 | 100 | fall | 50 | 232.87 | 236.86 | 10.85 | sink1 | 0.592 | 233.46 | 236.86 |
| a21oi_1 | line20 | 100 | rise | 150 | 129.93 | 99.27 | 10.65 | sink1 | 0.576 | 130.50 | 99.27 |
| a21oi_1 | line20 | 100 | fall | 150 | 272.40 | 237.44 | 10.85 | sink1 | 0.592 | 272.99 | 237.51 |
| a21oi_1 | line20 | 100 | rise | 400 | 187.80 | 144.84 | 10.66 | sink1 | 0.576 | 188.37 | 144.84 |
| a21oi_1 | line20 | 100 | fall | 400 | 366.19 | 252.25 | 10.85 | sink1 | 0.592 | 366.78 | 252.25 |
| a21oi_1 | line20 | 300 | rise | 50 | 181.47 | 205.80 | 27.25 | sink1 | 3.990 | 185.46 | 205.91 |
| a21oi_1 | line20 | 300 | fall | 50 | 465.79 | 558.59 | 27.66 | sink1 | 4.042 | 469.83 | 558.63 |
| a21oi_1 | line20 | 300 | rise | 150 | 215.34 | 208.40 | 27.26 | sink1 | 3.990 | 219.34 | 208.52 |
| a21oi_1 | line20 | 300 | fall | 150 | 506.29 | 558.97 | 27.66 | sink1 | 4.042 | 510.33 | 559.01 |
| a21oi_1 | line20 | 300 | rise | 400 | 293.86 | 244.15 | 27.31 | sink1 | 3.991 | 297.85 | 244.24 |
| a21oi_1 | line20 | 300 | fall | 400 | 604.51 | 563.78 | 27.67 | sink1 | 4.042 | 608.56 | 563.82 |
| a21oi_1 | line20 | 1000 | rise | 50 | 460.17 | 614.88 | 82.67 | sink1 | 39.438 | 499.61 | 618.65 |
| a21oi_1 | line20 | 1000 | fall | 50 | 1278.00 | 1708.90 | 85.60 | sink1 | 39.851 | 1317.85 | 1710.22 |
| a21oi_1 | line20 | 1000 | rise | 150 | 494.12 | 614.82 | 82.67 | sink1 | 39.437 | 533.55 | 618.59 |
| a21oi_1 | line20 | 1000 | fall | 150 | 1304.73 | 1694.75 | 85.61 | sink1 | 39.852 | 1344.58 | 1696.09 |
| a21oi_1 | line20 | 1000 | rise | 400 | 581.56 | 621.10 | 82.67 | sink1 | 39.435 | 620.99 | 624.82 |
| a21oi_1 | line20 | 1000 | fall | 400 | 1402.84 | 1689.05 | 85.60 | sink1 | 39.850 | 1442.69 | 1690.39 |
| a21oi_1 | line20 | 2000 | rise | 50 | 819.98 | 1209.45 | 154.29 | sink1 | 151.680 | 971.66 | 1239.35 |
| a21oi_1 | line20 | 2000 | fall | 50 | 2403.45 | 3357.64 | 165.78 | sink1 | 154.607 | 2558.06 | 3368.02 |
| a21oi_1 | line20 | 2000 | rise | 150 | 853.74 | 1206.91 | 154.20 | sink1 | 151.650 | 1005.39 | 1236.86 |
| a21oi_1 | line20 | 2000 | fall | 150 | 2408.82 | 3326.46 | 165.78 | sink1 | 154.614 | 2563.44 | 3336.98 |
| a21oi_1 | line20 | 2000 | rise | 400 | 943.15 | 1190.89 | 153.21 | sink1 | 151.330 | 1094.48 | 1221.09 |
| a21oi_1 | line20 | 2000 | fall | 400 | 2505.51 | 3309.05 | 165.72 | sink1 | 154.599 | 2660.11 | 3319.59 |
| a21oi_1 | branch3 | 100 | rise | 50 | 119.72 | 120.50 | 15.07 | sink1 | 0.344 | 120.06 | 120.50 |
| a21oi_1 | branch3 | 100 | rise | 50 | 119.72 | 120.50 | 15.07 | sink2 | 0.387 | 120.11 | 120.50 |
| a21oi_1 | branch3 | 100 | rise | 50 | 119.72 | 120.50 | 15.07 | sink3 | 0.441 | 120.16 | 120.51 |
| a21oi_1 | branch3 | 100 | fall | 50 | 299.47 | 326.55 | 15.63 | sink1 | 0.358 | 299.83 | 326.55 |
| a21oi_1 | branch3 | 100 | fall | 50 | 299.47 | 326.55 | 15.63 | sink2 | 0.403 | 299.88 | 326.55 |
| a21oi_1 | branch3 | 100 | fall | 50 | 299.47 | 326.55 | 15.63 | sink3 | 0.459 | 299.93 | 326.55 |
| a21oi_1 | branch3 | 100 | rise | 150 | 153.70 | 125.48 | 15.07 | sink1 | 0.344 | 154.05 | 125.48 |
| a21oi_1 | branch3 | 100 | rise | 150 | 153.70 | 125.48 | 15.07 | sink2 | 0.387 | 154.09 | 125.48 |
| a21oi_1 | branch3 | 100 | rise | 150 | 153.70 | 125.48 | 15.07 | sink3 | 0.441 | 154.14 | 125.48 |
| a21oi_1 | branch3 | 100 | fall | 150 | 339.04 | 327.50 | 15.63 | sink1 | 0.358 | 339.40 | 327.50 |
| a21oi_1 | branch3 | 100 | fall | 150 | 339.04 | 327.50 | 15.63 | sink2 | 0.402 | 339.44 | 327.50 |
| a21oi_1 | branch3 | 100 | fall | 150 | 339.04 | 327.50 | 15.63 | sink3 | 0.459 | 339.50 | 327.50 |
| a21oi_1 | branch3 | 100 | rise | 400 | 221.42 | 169.06 | 15.09 | sink1 | 0.345 | 221.77 | 169.06 |
| a21oi_1 | branch3 | 100 | rise | 400 | 221.42 | 169.06 | 15.09 | sink2 | 0.387 | 221.81 | 169.06 |
| a21oi_1 | branch3 | 100 | rise | 400 | 221.42 | 169.06 | 15.09 | sink3 | 0.442 | 221.87 | 169.06 |
| a21oi_1 | branch3 | 100 | fall | 400 | 435.89 | 335.88 | 15.63 | sink1 | 0.359 | 436.25 | 335.88 |
| a21oi_1 | branch3 | 100 | fall | 400 | 435.89 | 335.88 | 15.63 | sink2 | 0.403 | 436.29 | 335.88 |
| a21oi_1 | branch3 | 100 | fall | 400 | 435.89 | 335.88 | 15.63 | sink3 | 0.459 | 436.35 | 335.88 |
| a21oi_1 | branch3 | 300 | rise | 50 | 204.39 | 235.37 | 31.77 | sink1 | 2.060 | 206.45 | 235.39 |
| a21oi_1 | branch3 | 300 | rise | 50 | 204.39 | 235.37 | 31.77 | sink2 | 2.293 | 206.68 | 235.40 |
| a21oi_1 | branch3 | 300 | rise | 50 | 204.39 | 235.37 | 31.77 | sink3 | 2.632 | 207.02 | 235.41 |
| a21oi_1 | branch3 | 300 | fall | 50 | 532.34 | 651.74 | 32.48 | sink1 | 2.102 | 534.44 | 651.75 |
| a21oi_1 | branch3 | 300 | fall | 50 | 532.34 | 651.74 | 32.48 | sink2 | 2.342 | 534.68 | 651.75 |
| a21oi_1 | branch3 | 300 | fall | 50 | 532.34 | 651.74 | 32.48 | sink3 | 2.687 | 535.02 | 651.75 |
| a21oi_1 | branch3 | 300 | rise | 150 | 238.19 | 237.35 | 31.77 | sink1 | 2.060 | 240.24 | 237.37 |
| a21oi_1 | branch3 | 300 | rise | 150 | 238.19 | 237.35 | 31.77 | sink2 | 2.293 | 240.48 | 237.38 |
| a21oi_1 | branch3 | 300 | rise | 150 | 238.19 | 237.35 | 31.77 | sink3 | 2.632 | 240.82 | 237.39 |
| a21oi_1 | branch3 | 300 | fall | 150 | 573.15 | 648.41 | 32.48 | sink1 | 2.102 | 575.25 | 648.42 |
| a21oi_1 | branch3 | 300 | fall | 150 | 573.15 | 648.41 | 32.48 | sink2 | 2.342 | 575.49 | 648.42 |
| a21oi_1 | branch3 | 300 | fall | 150 | 573.15 | 648.41 | 32.48 | sink3 | 2.688 | 575.84 | 648.42 |
| a21oi_1 | branch3 | 300 | rise | 400 | 320.55 | 265.62 | 31.82 | sink1 | 2.060 | 322.60 | 265.65 |
| a21oi_1 | branch3 | 300 | rise | 400 | 320.55 | 265.62 | 31.82 | sink2 | 2.294 | 322.84 | 265.65 |
| a21oi_1 | branch3 | 300 | rise | 400 | 320.55 | 265.62 | 31.82 | sink3 | 2.633 | 323.18 | 265.66 |
| a21oi_1 | branch3 | 300 | fall | 400 | 671.89 | 650.70 | 32.48 | sink1 | 2.103 | 673.99 | 650.71 |
| a21oi_1 | branch3 | 300 | fall | 400 | 671.89 | 650.70 | 32.48 | sink2 | 2.342 | 674.23 | 650.71 |
| a21oi_1 | branch3 | 300 | fall | 400 | 671.89 | 650.70 | 32.48 | sink3 | 2.688 | 674.57 | 650.72 |
| a21oi_1 | branch3 | 1000 | rise | 50 | 489.19 | 643.28 | 88.45 | sink1 | 18.800 | 507.99 | 644.06 |
| a21oi_1 | branch3 | 1000 | rise | 50 | 489.19 | 643.28 | 88.45 | sink2 | 20.803 | 510.00 | 644.24 |
| a21oi_1 | branch3 | 1000 | rise | 50 | 489.19 | 643.28 | 88.45 | sink3 | 23.976 | 513.17 | 644.57 |
| a21oi_1 | branch3 | 1000 | fall | 50 | 1351.74 | 1799.33 | 90.86 | sink1 | 18.986 | 1370.72 | 1799.61 |
| a21oi_1 | branch3 | 1000 | fall | 50 | 1351.74 | 1799.33 | 90.86 | sink2 | 21.021 | 1372.76 | 1799.68 |
| a21oi_1 | branch3 | 1000 | fall | 50 | 1351.74 | 1799.33 | 90.86 | sink3 | 24.233 | 1375.97 | 1799.79 |
| a21oi_1 | branch3 | 1000 | rise | 150 | 523.16 | 642.99 | 88.45 | sink1 | 18.800 | 541.96 | 643.77 |
| a21oi_1 | branch3 | 1000 | rise | 150 | 523.16 | 642.99 | 88.45 | sink2 | 20.804 | 543.97 | 643.95 |
| a21oi_1 | branch3 | 1000 | rise | 150 | 523.16 | 642.99 | 88.45 | sink3 | 23.976 | 547.14 | 644.28 |
| a21oi_1 | branch3 | 1000 | fall | 150 | 1377.07 | 1784.46 | 90.86 | sink1 | 18.987 | 1396.05 | 1784.74 |
| a21oi_1 | branch3 | 1000 | fall | 150 | 1377.07 | 1784.46 | 90.86 | sink2 | 21.022 | 1398.09 | 1784.81 |
| a21oi_1 | branch3 | 1000 | fall | 150 | 1377.07 | 1784.46 | 90.86 | sink3 | 24.234 | 1401.30 | 1784.92 |
| a21oi_1 | branch3 | 1000 | rise | 400 | 611.08 | 646.88 | 88.43 | sink1 | 18.799 | 629.88 | 647.65 |
| a21oi_1 | branch3 | 1000 | rise | 400 | 611.08 | 646.88 | 88.43 | sink2 | 20.802 | 631.88 | 647.83 |
| a21oi_1 | branch3 | 1000 | rise | 400 | 611.08 | 646.88 | 88.43 | sink3 | 23.974 | 635.05 | 648.16 |
| a21oi_1 | branch3 | 1000 | fall | 400 | 1475.16 | 1777.98 | 90.85 | sink1 | 18.986 | 1494.14 | 1778.26 |
| a21oi_1 | branch3 | 1000 | fall | 400 | 1475.16 | 1777.98 | 90.85 | sink2 | 21.021 | 1496.18 | 1778.32 |
| a21oi_1 | branch3 | 1000 | fall | 400 | 1475.16 | 1777.98 | 90.85 | sink3 | 24.234 | 1499.39 | 1778.44 |
| a21oi_1 | branch3 | 2000 | rise | 50 | 871.49 | 1232.72 | 164.55 | sink1 | 71.393 | 942.89 | 1238.73 |
| a21oi_1 | branch3 | 2000 | rise | 50 | 871.49 | 1232.72 | 164.55 | sink2 | 78.832 | 950.32 | 1240.13 |
| a21oi_1 | branch3 | 2000 | rise | 50 | 871.49 | 1232.72 | 164.55 | sink3 | 90.869 | 962.36 | 1242.72 |
| a21oi_1 | branch3 | 2000 | fall | 50 | 2502.51 | 3424.40 | 172.84 | sink1 | 72.110 | 2574.62 | 3426.52 |
| a21oi_1 | branch3 | 2000 | fall | 50 | 2502.51 | 3424.40 | 172.84 | sink2 | 79.692 | 2582.20 | 3427.01 |
| a21oi_1 | branch3 | 2000 | fall | 50 | 2502.51 | 3424.40 | 172.84 | sink3 | 91.966 | 2594.47 | 3427.90 |
| a21oi_1 | branch3 | 2000 | rise | 150 | 905.44 | 1229.71 | 164.48 | sink1 | 71.387 | 976.83 | 1235.73 |
| a21oi_1 | branch3 | 2000 | rise | 150 | 905.44 | 1229.71 | 164.48 | sink2 | 78.824 | 984.27 | 1237.12 |
| a21oi_1 | branch3 | 2000 | rise | 150 | 905.44 | 1229.71 | 164.48 | sink3 | 90.858 | 996.30 | 1239.72 |
| a21oi_1 | branch3 | 2000 | fall | 150 | 2505.66 | 3393.21 | 172.81 | sink1 | 72.112 | 2577.77 | 3395.37 |
| a21oi_1 | branch3 | 2000 | fall | 150 | 2505.66 | 3393.21 | 172.81 | sink2 | 79.694 | 2585.35 | 3395.86 |
| a21oi_1 | branch3 | 2000 | fall | 150 | 2505.66 | 3393.21 | 172.81 | sink3 | 91.968 | 2597.63 | 3396.76 |
| a21oi_1 | branch3 | 2000 | rise | 400 | 997.28 | 1208.57 | 163.77 | sink1 | 71.320 | 1068.60 | 1214.63 |
| a21oi_1 | branch3 | 2000 | rise | 400 | 997.28 | 1208.57 | 163.77 | sink2 | 78.742 | 1076.02 | 1216.03 |
| a21oi_1 | branch3 | 2000 | rise | 400 | 997.28 | 1208.57 | 163.77 | sink3 | 90.749 | 1088.03 | 1218.65 |
| a21oi_1 | branch3 | 2000 | fall | 400 | 2602.70 | 3374.66 | 172.79 | sink1 | 72.109 | 2674.81 | 3376.82 |
| a21oi_1 | branch3 | 2000 | fall | 400 | 2602.70 | 3374.66 | 172.79 | sink2 | 79.691 | 2682.39 | 3377.31 |
| a21oi_1 | branch3 | 2000 | fall | 400 | 2602.70 | 3374.66 | 172.79 | sink3 | 91.964 | 2694.66 | 3378.22 |
| a21oi_1 | line_buf8 | 100 | rise | 50 | 119.64 | 120.81 | 15.06 | sink1 | 0.973 | 120.61 | 120.82 |
| a21oi_1 | line_buf8 | 100 | fall | 50 | 301.48 | 329.81 | 15.77 | sink1 | 1.034 | 302.51 | 329.82 |
| a21oi_1 | line_buf8 | 100 | rise | 150 | 153.64 | 125.81 | 15.06 | sink1 | 0.974 | 154.61 | 125.82 |
| a21oi_1 | line_buf8 | 100 | fall | 150 | 341.06 | 330.76 | 15.77 | sink1 | 1.033 | 342.09 | 330.77 |
| a21oi_1 | line_buf8 | 100 | rise | 400 | 221.44 | 169.22 | 15.09 | sink1 | 0.974 | 222.42 | 169.22 |
| a21oi_1 | line_buf8 | 100 | fall | 400 | 437.93 | 339.09 | 15.77 | sink1 | 1.033 | 438.97 | 339.09 |
| a21oi_1 | line_buf8 | 300 | rise | 50 | 203.39 | 235.90 | 31.57 | sink1 | 5.180 | 208.57 | 236.07 |
| a21oi_1 | line_buf8 | 300 | fall | 50 | 533.38 | 655.41 | 32.55 | sink1 | 5.366 | 538.74 | 655.47 |
| a21oi_1 | line_buf8 | 300 | rise | 150 | 237.21 | 237.91 | 31.58 | sink1 | 5.181 | 242.39 | 238.07 |
| a21oi_1 | line_buf8 | 300 | fall | 150 | 574.18 | 652.01 | 32.55 | sink1 | 5.365 | 579.55 | 652.07 |
| a21oi_1 | line_buf8 | 300 | rise | 400 | 319.60 | 266.09 | 31.66 | sink1 | 5.183 | 324.78 | 266.24 |
| a21oi_1 | line_buf8 | 300 | fall | 400 | 672.92 | 654.28 | 32.55 | sink1 | 5.366 | 678.29 | 654.34 |
| a21oi_1 | line_buf8 | 1000 | rise | 50 | 480.29 | 645.94 | 86.68 | sink1 | 43.359 | 523.64 | 650.29 |
| a21oi_1 | line_buf8 | 1000 | fall | 50 | 1344.93 | 1804.93 | 90.37 | sink1 | 44.247 | 1389.18 | 1806.47 |
| a21oi_1 | line_buf8 | 1000 | rise | 150 | 514.23 | 645.74 | 86.67 | sink1 | 43.358 | 557.59 | 650.08 |
| a21oi_1 | line_buf8 | 1000 | fall | 150 | 1371.86 | 1780.79 | 90.48 | sink1 | 44.246 | 1416.10 | 1782.35 |
| a21oi_1 | line_buf8 | 1000 | rise | 400 | 601.93 | 650.64 | 86.64 | sink1 | 43.353 | 645.28 | 654.94 |
| a21oi_1 | line_buf8 | 1000 | fall | 400 | 1468.44 | 1783.40 | 90.36 | sink1 | 44.247 | 1512.68 | 1784.97 |
| a21oi_1 | line_buf8 | 2000 | rise | 50 | 837.75 | 1241.06 | 157.83 | sink1 | 159.331 | 997.08 | 1273.29 |
| a21oi_1 | line_buf8 | 2000 | fall | 50 | 2467.86 | 3454.33 | 170.37 | sink1 | 163.351 | 2631.21 | 3465.61 |
| a21oi_1 | line_buf8 | 2000 | rise | 150 | 871.49 | 1238.40 | 157.73 | sink1 | 159.297 | 1030.79 | 1270.68 |
| a21oi_1 | line_buf8 | 2000 | fall | 150 | 2472.01 | 3422.10 | 170.37 | sink1 | 163.358 | 2635.37 | 3433.53 |
| a21oi_1 | line_buf8 | 2000 | rise | 400 | 960.83 | 1221.42 | 156.66 | sink1 | 158.942 | 1119.77 | 1254.01 |
| a21oi_1 | line_buf8 | 2000 | fall | 400 | 2568.59 | 3404.05 | 170.31 | sink1 | 163.342 | 2731.93 | 3415.51 |
| mux2_1 | line20 | 100 | rise | 50 | 169.69 | 106.53 | 10.82 | sink1 | 0.592 | 170.28 | 106.53 |
| mux2_1 | line20 | 100 | fall | 50 | 329.15 | 91.11 | 10.64 | sink1 | 0.576 | 329.73 | 91.11 |
| mux2_1 | line20 | 100 | rise | 150 | 201.46 | 107.03 | 10.82 | sink1 | 0.592 | 202.05 | 107.04 |
| mux2_1 | line20 | 100 | fall | 150 | 367.87 | 90.80 | 10.64 | sink1 | 0.576 | 368.44 | 90.80 |
| mux2_1 | line20 | 100 | rise | 400 | 251.09 | 110.33 | 10.82 | sink1 | 0.591 | 251.68 | 110.33 |
| mux2_1 | line20 | 100 | fall | 400 | 475.80 | 91.48 | 10.64 | sink1 | 0.576 | 476.38 | 91.55 |
| mux2_1 | line20 | 300 | rise | 50 | 271.11 | 249.09 | 27.49 | sink1 | 4.038 | 275.14 | 249.19 |
| mux2_1 | line20 | 300 | fall | 50 | 403.04 | 160.94 | 27.19 | sink1 | 3.988 | 407.03 | 161.06 |
| mux2_1 | line20 | 300 | rise | 150 | 302.96 | 248.70 | 27.49 | sink1 | 4.039 | 307.00 | 248.79 |
| mux2_1 | line20 | 300 | fall | 150 | 442.23 | 160.40 | 27.18 | sink1 | 3.988 | 446.22 | 160.51 |
| mux2_1 | line20 | 300 | rise | 400 | 353.27 | 249.81 | 27.49 | sink1 | 4.038 | 357.31 | 249.99 |
| mux2_1 | line20 | 300 | fall | 400 | 550.29 | 160.85 | 27.19 | sink1 | 3.989 | 554.28 | 160.97 |
| mux2_1 | line20 | 1000 | rise | 50 | 610.63 | 762.88 | 83.76 | sink1 | 39.694 | 650.33 | 765.96 |
| mux2_1 | line20 | 1000 | fall | 50 | 592.58 | 415.79 | 80.60 | sink1 | 39.216 | 631.79 | 421.48 |
| mux2_1 | line20 | 1000 | rise | 150 | 642.12 | 760.98 | 83.73 | sink1 | 39.688 | 681.81 | 764.05 |
| mux2_1 | line20 | 1000 | fall | 150 | 631.94 | 415.79 | 80.59 | sink1 | 39.215 | 671.16 | 421.47 |
| mux2_1 | line20 | 1000 | rise | 400 | 691.99 | 759.60 | 83.75 | sink1 | 39.693 | 731.68 | 762.69 |
| mux2_1 | line20 | 1000 | fall | 400 | 740.03 | 415.52 | 80.59 | sink1 | 39.215 | 779.25 | 421.21 |
| mux2_1 | line20 | 2000 | rise | 50 | 1060.72 | 1500.27 | 158.35 | sink1 | 153.062 | 1213.78 | 1524.49 |
| mux2_1 | line20 | 2000 | fall | 50 | 806.79 | 802.36 | 144.81 | sink1 | 148.706 | 955.49 | 847.86 |
| mux2_1 | line20 | 2000 | rise | 150 | 1094.89 | 1500.96 | 158.28 | sink1 | 153.040 | 1247.93 | 1525.12 |
| mux2_1 | line20 | 2000 | fall | 150 | 845.63 | 803.05 | 144.59 | sink1 | 148.714 | 994.34 | 848.50 |
| mux2_1 | line20 | 2000 | rise | 400 | 1140.01 | 1495.34 | 158.32 | sink1 | 153.055 | 1293.06 | 1519.65 |
| mux2_1 | line20 | 2000 | fall | 400 | 953.91 | 805.24 | 144.71 | sink1 | 148.776 | 1102.69 | 850.57 |
| mux2_1 | branch3 | 100 | rise | 50 | 198.84 | 146.45 | 15.60 | sink1 | 0.358 | 199.20 | 146.45 |
| mux2_1 | branch3 | 100 | rise | 50 | 198.84 | 146.45 | 15.60 | sink2 | 0.402 | 199.24 | 146.45 |
| mux2_1 | branch3 | 100 | rise | 50 | 198.84 | 146.45 | 15.60 | sink3 | 0.458 | 199.30 | 146.45 |
| mux2_1 | branch3 | 100 | fall | 50 | 349.58 | 110.36 | 15.07 | sink1 | 0.344 | 349.92 | 110.36 |
| mux2_1 | branch3 | 100 | fall | 50 | 349.58 | 110.36 | 15.07 | sink2 | 0.387 | 349.96 | 110.36 |
| mux2_1 | branch3 | 100 | fall | 50 | 349.58 | 110.36 | 15.07 | sink3 | 0.441 | 350.02 | 110.36 |
| mux2_1 | branch3 | 100 | rise | 150 | 230.66 | 146.81 | 15.60 | sink1 | 0.358 | 231.02 | 146.81 |
| mux2_1 | branch3 | 100 | rise | 150 | 230.66 | 146.81 | 15.60 | sink2 | 0.402 | 231.06 | 146.81 |
| mux2_1 | branch3 | 100 | rise | 150 | 230.66 | 146.81 | 15.60 | sink3 | 0.459 | 231.12 | 146.81 |
| mux2_1 | branch3 | 100 | fall | 150 | 388.44 | 110.08 | 15.07 | sink1 | 0.344 | 388.78 | 110.08 |
| mux2_1 | branch3 | 100 | fall | 150 | 388.44 | 110.08 | 15.07 | sink2 | 0.387 | 388.83 | 110.08 |
| mux2_1 | branch3 | 100 | fall | 150 | 388.44 | 110.08 | 15.07 | sink3 | 0.441 | 388.88 | 110.08 |
| mux2_1 | branch3 | 100 | rise | 400 | 280.51 | 149.31 | 15.61 | sink1 | 0.358 | 280.86 | 149.31 |
| mux2_1 | branch3 | 100 | rise | 400 | 280.51 | 149.31 | 15.61 | sink2 | 0.403 | 280.91 | 149.31 |
| mux2_1 | branch3 | 100 | rise | 400 | 280.51 | 149.31 | 15.61 | sink3 | 0.459 | 280.97 | 149.31 |
| mux2_1 | branch3 | 100 | fall | 400 | 496.41 | 110.71 | 15.07 | sink1 | 0.345 | 496.76 | 110.71 |
| mux2_1 | branch3 | 100 | fall | 400 | 496.41 | 110.71 | 15.07 | sink2 | 0.387 | 496.80 | 110.71 |
| mux2_1 | branch3 | 100 | fall | 400 | 496.41 | 110.71 | 15.07 | sink3 | 0.441 | 496.85 | 110.71 |
| mux2_1 | branch3 | 300 | rise | 50 | 300.40 | 290.32 | 32.34 | sink1 | 2.101 | 302.50 | 290.34 |
| mux2_1 | branch3 | 300 | rise | 50 | 300.40 | 290.32 | 32.34 | sink2 | 2.341 | 302.74 | 290.35 |
| mux2_1 | branch3 | 300 | rise | 50 | 300.40 | 290.32 | 32.34 | sink3 | 2.686 | 303.09 | 290.36 |
| mux2_1 | branch3 | 300 | fall | 50 | 419.41 | 179.80 | 31.69 | sink1 | 2.060 | 421.47 | 179.82 |
| mux2_1 | branch3 | 300 | fall | 50 | 419.41 | 179.80 | 31.69 | sink2 | 2.293 | 421.71 | 179.82 |
| mux2_1 | branch3 | 300 | fall | 50 | 419.41 | 179.80 | 31.69 | sink3 | 2.632 | 422.05 | 179.84 |
| mux2_1 | branch3 | 300 | rise | 150 | 332.15 | 289.23 | 32.34 | sink1 | 2.102 | 334.25 | 289.33 |
| mux2_1 | branch3 | 300 | rise | 150 | 332.15 | 289.23 | 32.34 | sink2 | 2.341 | 334.49 | 289.34 |
| mux2_1 | branch3 | 300 | rise | 150 | 332.15 | 289.23 | 32.34 | sink3 | 2.686 | 334.84 | 289.35 |
| mux2_1 | branch3 | 300 | fall | 150 | 458.62 | 179.32 | 31.69 | sink1 | 2.059 | 460.68 | 179.34 |
| mux2_1 | branch3 | 300 | fall | 150 | 458.62 | 179.32 | 31.69 | sink2 | 2.292 | 460.91 | 179.35 |
| mux2_1 | branch3 | 300 | fall | 150 | 458.62 | 179.32 | 31.69 | sink3 | 2.631 | 461.25 | 179.36 |
| mux2_1 | branch3 | 300 | rise | 400 | 382.53 | 290.48 | 32.34 | sink1 | 2.102 | 384.63 | 290.49 |
| mux2_1 | branch3 | 300 | rise | 400 | 382.53 | 290.48 | 32.34 | sink2 | 2.341 | 384.87 | 290.50 |
| mux2_1 | branch3 | 300 | rise | 400 | 382.53 | 290.48 | 32.34 | sink3 | 2.686 | 385.22 | 290.50 |
| mux2_1 | branch3 | 300 | fall | 400 | 566.69 | 179.68 | 31.69 | sink1 | 2.059 | 568.75 | 179.70 |
| mux2_1 | branch3 | 300 | fall | 400 | 566.69 | 179.68 | 31.69 | sink2 | 2.293 | 568.98 | 179.71 |
| mux2_1 | branch3 | 300 | fall | 400 | 566.69 | 179.68 | 31.69 | sink3 | 2.632 | 569.32 | 179.72 |
| mux2_1 | branch3 | 1000 | rise | 50 | 646.27 | 798.33 | 89.67 | sink1 | 18.955 | 665.23 | 798.97 |
| mux2_1 | branch3 | 1000 | rise | 50 | 646.27 | 798.33 | 89.67 | sink2 | 20.983 | 667.25 | 799.12 |
| mux2_1 | branch3 | 1000 | rise | 50 | 646.27 | 798.33 | 89.67 | sink3 | 24.182 | 670.45 | 799.39 |
| mux2_1 | branch3 | 1000 | fall | 50 | 614.16 | 433.77 | 87.06 | sink1 | 18.760 | 632.92 | 434.94 |
| mux2_1 | branch3 | 1000 | fall | 50 | 614.16 | 433.77 | 87.06 | sink2 | 20.755 | 634.91 | 435.22 |
| mux2_1 | branch3 | 1000 | fall | 50 | 614.16 | 433.77 | 87.06 | sink3 | 23.910 | 638.07 | 435.72 |
| mux2_1 | branch3 | 1000 | rise | 150 | 678.11 | 796.38 | 89.65 | sink1 | 18.955 | 697.06 | 797.02 |
| mux2_1 | branch3 | 1000 | rise | 150 | 678.11 | 796.38 | 89.65 | sink2 | 20.982 | 699.09 | 797.17 |
| mux2_1 | branch3 | 1000 | rise | 150 | 678.11 | 796.38 | 89.65 | sink3 | 24.181 | 702.29 | 797.44 |
| mux2_1 | branch3 | 1000 | fall | 150 | 653.55 | 433.61 | 87.06 | sink1 | 18.760 | 672.31 | 434.95 |
| mux2_1 | branch3 | 1000 | fall | 150 | 653.55 | 433.61 | 87.06 | sink2 | 20.754 | 674.30 | 435.23 |
| mux2_1 | branch3 | 1000 | fall | 150 | 653.55 | 433.61 | 87.06 | sink3 | 23.909 | 677.46 | 435.72 |
| mux2_1 | branch3 | 1000 | rise | 400 | 727.49 | 794.99 | 89.66 | sink1 | 18.955 | 746.45 | 795.64 |
| mux2_1 | branch3 | 1000 | rise | 400 | 727.49 | 794.99 | 89.66 | sink2 | 20.983 | 748.48 | 795.79 |
| mux2_1 | branch3 | 1000 | rise | 400 | 727.49 | 794.99 | 89.66 | sink3 | 24.182 | 751.67 | 796.06 |
| mux2_1 | branch3 | 1000 | fall | 400 | 761.62 | 433.38 | 87.06 | sink1 | 18.761 | 780.39 | 434.72 |
| mux2_1 | branch3 | 1000 | fall | 400 | 761.62 | 433.38 | 87.06 | sink2 | 20.755 | 782.38 | 435.00 |
| mux2_1 | branch3 | 1000 | fall | 400 | 761.62 | 433.38 | 87.06 | sink3 | 23.910 | 785.53 | 435.49 |
| mux2_1 | branch3 | 2000 | rise | 50 | 1117.61 | 1537.47 | 167.78 | sink1 | 71.847 | 1189.46 | 1542.37 |
| mux2_1 | branch3 | 2000 | rise | 50 | 1117.61 | 1537.47 | 167.78 | sink2 | 79.368 | 1196.98 | 1543.50 |
| mux2_1 | branch3 | 2000 | rise | 50 | 1117.61 | 1537.47 | 167.78 | sink3 | 91.526 | 1209.14 | 1545.59 |
| mux2_1 | branch3 | 2000 | fall | 50 | 852.14 | 820.29 | 158.41 | sink1 | 70.949 | 923.09 | 829.46 |
| mux2_1 | branch3 | 2000 | fall | 50 | 852.14 | 820.29 | 158.41 | sink2 | 78.277 | 930.41 | 831.60 |
| mux2_1 | branch3 | 2000 | fall | 50 | 852.14 | 820.29 | 158.41 | sink3 | 90.103 | 942.24 | 835.58 |
| mux2_1 | branch3 | 2000 | rise | 150 | 1152.31 | 1537.97 | 167.73 | sink1 | 71.842 | 1224.15 | 1542.86 |
| mux2_1 | branch3 | 2000 | rise | 150 | 1152.31 | 1537.97 | 167.73 | sink2 | 79.362 | 1231.67 | 1543.98 |
| mux2_1 | branch3 | 2000 | rise | 150 | 1152.31 | 1537.97 | 167.73 | sink3 | 91.517 | 1243.83 | 1546.07 |
| mux2_1 | branch3 | 2000 | fall | 150 | 891.74 | 820.65 | 158.41 | sink1 | 70.949 | 962.69 | 829.81 |
| mux2_1 | branch3 | 2000 | fall | 150 | 891.74 | 820.65 | 158.41 | sink2 | 78.278 | 970.02 | 831.96 |
| mux2_1 | branch3 | 2000 | fall | 150 | 891.74 | 820.65 | 158.41 | sink3 | 90.104 | 981.85 | 835.93 |
| mux2_1 | branch3 | 2000 | rise | 400 | 1196.73 | 1532.55 | 167.76 | sink1 | 71.846 | 1268.58 | 1537.47 |
| mux2_1 | branch3 | 2000 | rise | 400 | 1196.73 | 1532.55 | 167.76 | sink2 | 79.366 | 1276.10 | 1538.61 |
| mux2_1 | branch3 | 2000 | rise | 400 | 1196.73 | 1532.55 | 167.76 | sink3 | 91.523 | 1288.25 | 1540.71 |
| mux2_1 | branch3 | 2000 | fall | 400 | 999.69 | 820.67 | 158.43 | sink1 | 70.949 | 1070.63 | 829.84 |
| mux2_1 | branch3 | 2000 | fall | 400 | 999.69 | 820.67 | 158.43 | sink2 | 78.278 | 1077.96 | 831.98 |
| mux2_1 | branch3 | 2000 | fall | 400 | 999.69 | 820.67 | 158.43 | sink3 | 90.105 | 1089.79 | 835.96 |
| mux2_1 | line_buf8 | 100 | rise | 50 | 199.56 | 147.93 | 15.72 | sink1 | 1.033 | 200.60 | 147.93 |
| mux2_1 | line_buf8 | 100 | fall | 50 | 349.48 | 110.67 | 15.05 | sink1 | 0.974 | 350.46 | 110.68 |
| mux2_1 | line_buf8 | 100 | rise | 150 | 231.39 | 148.29 | 15.72 | sink1 | 1.032 | 232.42 | 148.29 |
| mux2_1 | line_buf8 | 100 | fall | 150 | 388.34 | 110.39 | 15.05 | sink1 | 0.974 | 389.32 | 110.40 |
| mux2_1 | line_buf8 | 100 | rise | 400 | 281.25 | 150.76 | 15.72 | sink1 | 1.032 | 282.28 | 150.77 |
| mux2_1 | line_buf8 | 100 | fall | 400 | 496.32 | 111.03 | 15.05 | sink1 | 0.973 | 497.29 | 111.03 |
| mux2_1 | line_buf8 | 300 | rise | 50 | 300.19 | 291.82 | 32.31 | sink1 | 5.359 | 305.55 | 291.96 |
| mux2_1 | line_buf8 | 300 | fall | 50 | 418.56 | 179.69 | 31.46 | sink1 | 5.178 | 423.74 | 179.87 |
| mux2_1 | line_buf8 | 300 | rise | 150 | 331.93 | 290.96 | 32.31 | sink1 | 5.359 | 337.29 | 291.10 |
| mux2_1 | line_buf8 | 300 | fall | 150 | 457.76 | 179.21 | 31.45 | sink1 | 5.177 | 462.94 | 179.39 |
| mux2_1 | line_buf8 | 300 | rise | 400 | 382.33 | 292.25 | 32.31 | sink1 | 5.359 | 387.69 | 292.39 |
| mux2_1 | line_buf8 | 300 | fall | 400 | 565.83 | 179.58 | 31.45 | sink1 | 5.177 | 571.01 | 179.76 |
| mux2_1 | line_buf8 | 1000 | rise | 50 | 638.09 | 805.77 | 88.31 | sink1 | 44.061 | 682.15 | 809.37 |
| mux2_1 | line_buf8 | 1000 | fall | 50 | 605.08 | 436.11 | 84.34 | sink1 | 43.096 | 648.17 | 442.68 |
| mux2_1 | line_buf8 | 1000 | rise | 150 | 669.74 | 804.02 | 88.28 | sink1 | 44.055 | 713.80 | 807.61 |
| mux2_1 | line_buf8 | 1000 | fall | 150 | 644.45 | 436.12 | 84.34 | sink1 | 43.095 | 687.55 | 442.69 |
| mux2_1 | line_buf8 | 1000 | rise | 400 | 719.32 | 802.41 | 88.30 | sink1 | 44.059 | 763.38 | 806.02 |
| mux2_1 | line_buf8 | 1000 | fall | 400 | 752.53 | 435.87 | 84.33 | sink1 | 43.094 | 795.63 | 442.44 |
| mux2_1 | line_buf8 | 2000 | rise | 50 | 1085.74 | 1543.58 | 162.49 | sink1 | 161.656 | 1247.40 | 1569.88 |
| mux2_1 | line_buf8 | 2000 | fall | 50 | 816.67 | 822.80 | 147.77 | sink1 | 156.095 | 972.76 | 871.84 |
| mux2_1 | line_buf8 | 2000 | rise | 150 | 1120.06 | 1544.40 | 162.42 | sink1 | 161.618 | 1281.68 | 1570.65 |
| mux2_1 | line_buf8 | 2000 | fall | 150 | 856.24 | 823.15 | 147.77 | sink1 | 156.096 | 1012.34 | 872.18 |
| mux2_1 | line_buf8 | 2000 | rise | 400 | 1164.92 | 1538.52 | 162.46 | sink1 | 161.650 | 1326.57 | 1564.93 |
| mux2_1 | line_buf8 | 2000 | fall | 400 | 963.87 | 826.04 | 147.69 | sink1 | 156.165 | 1120.04 | 874.89 |

You can rebuild this section with `python -m leantrace.wires.sta table`.

## Driver and wire delays at tt and 25 C

Each driver model is integrated against the pi-model of the tree that the SPEF reader gives back, and its pin waveform is carried to each sink through the two-pole transfer (pi-model) or convolved with the D2M lognormal. Elmore adds the tree's m1 to the model's pin delay. ngspice runs the kit netlist of the driver on the full ladder with the kit's sink cells. Each sink pin carries the charge per volt that the sink cell takes up to its input delay threshold, under the input ramp that a first pass of the model gives it. Delays run from the input's 50% crossing, and slews are 20-80%. Times are in ps. The rows share their keys with the OpenSTA table above.

| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Sink | ngspice pin (ps) | Model pin (ps) | ngspice sink (ps) | pi-model (ps) | D2M (ps) | Elmore (ps) | ngspice slew (ps) | pi-model slew (ps) |
|---|---|---:|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_2 | line20 | 100 | rise | 50 | sink1 | 40.2 | 40.2 | 40.7 | 40.7 | 40.7 | 40.7 | 27.6 | 27.0 |
| inv_2 | branch3 | 100 | rise | 50 | sink1 | 45.5 | 45.4 | 45.8 | 45.7 | 45.7 | 45.7 | 34.5 | 32.5 |
| inv_2 | branch3 | 100 | rise | 50 | sink2 | 45.5 | 45.4 | 45.9 | 45.8 | 45.8 | 45.8 | 34.6 | 32.5 |
| inv_2 | branch3 | 100 | rise | 50 | sink3 | 45.5 | 45.4 | 45.9 | 45.8 | 45.8 | 45.8 | 34.6 | 32.5 |
| inv_2 | line_buf8 | 100 | rise | 50 | sink1 | 45.4 | 45.3 | 46.2 | 46.1 | 46.1 | 46.1 | 33.9 | 32.8 |
| inv_2 | line20 | 100 | rise | 150 | sink1 | 63.4 | 63.4 | 64.0 | 64.0 | 64.0 | 64.0 | 49.6 | 49.1 |
| inv_2 | branch3 | 100 | rise | 150 | sink1 | 73.1 | 73.1 | 73.4 | 73.4 | 73.4 | 73.4 | 57.6 | 54.9 |
| inv_2 | branch3 | 100 | rise | 150 | sink2 | 73.1 | 73.1 | 73.4 | 73.4 | 73.4 | 73.4 | 57.7 | 54.9 |
| inv_2 | branch3 | 100 | rise | 150 | sink3 | 73.1 | 73.1 | 73.5 | 73.4 | 73.4 | 73.4 | 57.7 | 54.9 |
| inv_2 | line_buf8 | 100 | rise | 150 | sink1 | 72.9 | 72.9 | 73.8 | 73.7 | 73.7 | 73.7 | 56.2 | 55.1 |
| inv_2 | line20 | 100 | rise | 400 | sink1 | 87.4 | 87.5 | 87.9 | 88.0 | 88.0 | 88.0 | 91.0 | 90.1 |
| inv_2 | branch3 | 100 | rise | 400 | sink1 | 104.1 | 104.2 | 104.5 | 104.5 | 104.5 | 104.5 | 105.9 | 99.6 |
| inv_2 | branch3 | 100 | rise | 400 | sink2 | 104.1 | 104.2 | 104.5 | 104.5 | 104.5 | 104.5 | 105.9 | 99.6 |
| inv_2 | branch3 | 100 | rise | 400 | sink3 | 104.1 | 104.2 | 104.5 | 104.6 | 104.6 | 104.6 | 106.0 | 99.6 |
| inv_2 | line_buf8 | 100 | rise | 400 | sink1 | 103.9 | 104.0 | 104.8 | 104.9 | 104.9 | 104.9 | 101.0 | 99.7 |
| inv_2 | line20 | 100 | fall | 50 | sink1 | 70.8 | 71.0 | 71.5 | 71.5 | 71.5 | 71.5 | 63.0 | 61.0 |
| inv_2 | branch3 | 100 | fall | 50 | sink1 | 85.8 | 85.8 | 86.2 | 86.1 | 86.1 | 86.1 | 86.9 | 81.6 |
| inv_2 | branch3 | 100 | fall | 50 | sink2 | 85.8 | 85.8 | 86.3 | 86.1 | 86.1 | 86.1 | 86.9 | 81.6 |
| inv_2 | branch3 | 100 | fall | 50 | sink3 | 85.8 | 85.8 | 86.3 | 86.2 | 86.2 | 86.2 | 86.9 | 81.6 |
| inv_2 | line_buf8 | 100 | fall | 50 | sink1 | 84.9 | 85.1 | 85.9 | 86.0 | 86.0 | 86.0 | 82.9 | 81.2 |
| inv_2 | line20 | 100 | fall | 150 | sink1 | 116.9 | 117.0 | 117.5 | 117.5 | 117.5 | 117.5 | 74.5 | 72.9 |
| inv_2 | branch3 | 100 | fall | 150 | sink1 | 132.1 | 132.1 | 132.5 | 132.4 | 132.4 | 132.4 | 94.3 | 89.2 |
| inv_2 | branch3 | 100 | fall | 150 | sink2 | 132.1 | 132.1 | 132.5 | 132.5 | 132.5 | 132.5 | 94.3 | 89.2 |
| inv_2 | branch3 | 100 | fall | 150 | sink3 | 132.1 | 132.1 | 132.6 | 132.5 | 132.5 | 132.5 | 94.3 | 89.2 |
| inv_2 | line_buf8 | 100 | fall | 150 | sink1 | 131.3 | 131.4 | 132.2 | 132.3 | 132.3 | 132.2 | 90.4 | 88.8 |
| inv_2 | line20 | 100 | fall | 400 | sink1 | 203.5 | 203.4 | 204.2 | 204.0 | 204.0 | 204.0 | 125.1 | 124.2 |
| inv_2 | branch3 | 100 | fall | 400 | sink1 | 230.4 | 230.0 | 230.9 | 230.3 | 230.3 | 230.3 | 145.5 | 141.0 |
| inv_2 | branch3 | 100 | fall | 400 | sink2 | 230.4 | 230.0 | 230.9 | 230.3 | 230.3 | 230.3 | 145.5 | 141.0 |
| inv_2 | branch3 | 100 | fall | 400 | sink3 | 230.4 | 230.0 | 231.0 | 230.4 | 230.4 | 230.4 | 145.5 | 141.0 |
| inv_2 | line_buf8 | 100 | fall | 400 | sink1 | 228.2 | 228.2 | 229.2 | 229.0 | 229.0 | 229.0 | 142.1 | 140.1 |
| clkbuf_4 | line20 | 100 | rise | 50 | sink1 | 105.6 | 105.8 | 106.2 | 106.3 | 106.3 | 106.3 | 40.8 | 39.6 |
| clkbuf_4 | branch3 | 100 | rise | 50 | sink1 | 113.5 | 113.7 | 113.9 | 114.0 | 114.0 | 114.0 | 52.3 | 48.7 |
| clkbuf_4 | branch3 | 100 | rise | 50 | sink2 | 113.5 | 113.7 | 114.0 | 114.0 | 114.0 | 114.0 | 52.3 | 48.7 |
| clkbuf_4 | branch3 | 100 | rise | 50 | sink3 | 113.5 | 113.7 | 114.0 | 114.1 | 114.1 | 114.1 | 52.3 | 48.7 |
| clkbuf_4 | line_buf8 | 100 | rise | 50 | sink1 | 113.4 | 113.6 | 114.3 | 114.5 | 114.5 | 114.5 | 49.0 | 49.0 |
| clkbuf_4 | line20 | 100 | rise | 150 | sink1 | 141.7 | 141.9 | 142.3 | 142.5 | 142.5 | 142.5 | 41.6 | 40.5 |
| clkbuf_4 | branch3 | 100 | rise | 150 | sink1 | 149.6 | 149.8 | 150.0 | 150.1 | 150.1 | 150.1 | 52.9 | 49.3 |
| clkbuf_4 | branch3 | 100 | rise | 150 | sink2 | 149.6 | 149.8 | 150.1 | 150.2 | 150.2 | 150.2 | 52.9 | 49.3 |
| clkbuf_4 | branch3 | 100 | rise | 150 | sink3 | 149.6 | 149.8 | 150.1 | 150.2 | 150.2 | 150.2 | 52.9 | 49.3 |
| clkbuf_4 | line_buf8 | 100 | rise | 150 | sink1 | 149.5 | 149.7 | 150.4 | 150.6 | 150.6 | 150.6 | 49.6 | 49.7 |
| clkbuf_4 | line20 | 100 | rise | 400 | sink1 | 199.1 | 199.8 | 199.7 | 200.3 | 200.3 | 200.3 | 48.9 | 48.5 |
| clkbuf_4 | branch3 | 100 | rise | 400 | sink1 | 207.9 | 208.6 | 208.3 | 208.9 | 208.9 | 208.9 | 59.3 | 56.3 |
| clkbuf_4 | branch3 | 100 | rise | 400 | sink2 | 207.9 | 208.6 | 208.4 | 208.9 | 208.9 | 208.9 | 59.3 | 56.3 |
| clkbuf_4 | branch3 | 100 | rise | 400 | sink3 | 207.9 | 208.6 | 208.4 | 209.0 | 209.0 | 209.0 | 59.3 | 56.3 |
| clkbuf_4 | line_buf8 | 100 | rise | 400 | sink1 | 207.7 | 208.4 | 208.6 | 209.3 | 209.3 | 209.3 | 56.1 | 56.5 |
| clkbuf_4 | line20 | 100 | fall | 50 | sink1 | 127.1 | 127.1 | 127.7 | 127.6 | 127.6 | 127.6 | 33.2 | 33.3 |
| clkbuf_4 | branch3 | 100 | fall | 50 | sink1 | 133.1 | 133.1 | 133.4 | 133.4 | 133.4 | 133.4 | 39.6 | 38.2 |
| clkbuf_4 | branch3 | 100 | fall | 50 | sink2 | 133.1 | 133.1 | 133.4 | 133.4 | 133.4 | 133.4 | 39.6 | 38.2 |
| clkbuf_4 | branch3 | 100 | fall | 50 | sink3 | 133.1 | 133.1 | 133.5 | 133.4 | 133.4 | 133.4 | 39.6 | 38.2 |
| clkbuf_4 | line_buf8 | 100 | fall | 50 | sink1 | 132.9 | 133.0 | 133.8 | 133.8 | 133.8 | 133.8 | 38.9 | 38.4 |
| clkbuf_4 | line20 | 100 | fall | 150 | sink1 | 173.3 | 173.1 | 173.8 | 173.7 | 173.7 | 173.7 | 33.4 | 33.4 |
| clkbuf_4 | branch3 | 100 | fall | 150 | sink1 | 179.2 | 179.1 | 179.5 | 179.4 | 179.4 | 179.4 | 39.7 | 38.4 |
| clkbuf_4 | branch3 | 100 | fall | 150 | sink2 | 179.2 | 179.1 | 179.5 | 179.4 | 179.4 | 179.4 | 39.8 | 38.4 |
| clkbuf_4 | branch3 | 100 | fall | 150 | sink3 | 179.2 | 179.1 | 179.6 | 179.5 | 179.5 | 179.5 | 39.8 | 38.4 |
| clkbuf_4 | line_buf8 | 100 | fall | 150 | sink1 | 179.0 | 179.0 | 179.9 | 179.8 | 179.8 | 179.8 | 39.0 | 38.6 |
| clkbuf_4 | line20 | 100 | fall | 400 | sink1 | 276.1 | 275.6 | 276.6 | 276.1 | 276.1 | 276.1 | 39.8 | 40.8 |
| clkbuf_4 | branch3 | 100 | fall | 400 | sink1 | 282.6 | 282.2 | 282.9 | 282.5 | 282.5 | 282.5 | 45.9 | 45.1 |
| clkbuf_4 | branch3 | 100 | fall | 400 | sink2 | 282.6 | 282.2 | 282.9 | 282.6 | 282.6 | 282.6 | 45.9 | 45.1 |
| clkbuf_4 | branch3 | 100 | fall | 400 | sink3 | 282.6 | 282.2 | 283.0 | 282.6 | 282.6 | 282.6 | 45.9 | 45.1 |
| clkbuf_4 | line_buf8 | 100 | fall | 400 | sink1 | 282.5 | 282.1 | 283.3 | 283.0 | 283.0 | 283.0 | 45.0 | 45.3 |
| nand3_2 | line20 | 100 | rise | 50 | sink1 | 69.8 | 70.0 | 70.3 | 70.5 | 70.5 | 70.5 | 68.5 | 65.2 |
| nand3_2 | branch3 | 100 | rise | 50 | sink1 | 82.5 | 82.7 | 82.8 | 83.0 | 83.0 | 83.0 | 92.5 | 82.0 |
| nand3_2 | branch3 | 100 | rise | 50 | sink2 | 82.5 | 82.7 | 82.8 | 83.0 | 83.0 | 83.0 | 92.5 | 82.0 |
| nand3_2 | branch3 | 100 | rise | 50 | sink3 | 82.5 | 82.7 | 82.9 | 83.1 | 83.1 | 83.1 | 92.5 | 82.0 |
| nand3_2 | line_buf8 | 100 | rise | 50 | sink1 | 82.3 | 82.5 | 83.1 | 83.3 | 83.3 | 83.3 | 85.5 | 82.2 |
| nand3_2 | line20 | 100 | rise | 150 | sink1 | 100.7 | 100.9 | 101.2 | 101.4 | 101.4 | 101.4 | 83.1 | 80.1 |
| nand3_2 | branch3 | 100 | rise | 150 | sink1 | 114.9 | 115.1 | 115.2 | 115.4 | 115.4 | 115.4 | 103.4 | 93.1 |
| nand3_2 | branch3 | 100 | rise | 150 | sink2 | 114.9 | 115.1 | 115.3 | 115.5 | 115.5 | 115.5 | 103.4 | 93.1 |
| nand3_2 | branch3 | 100 | rise | 150 | sink3 | 114.9 | 115.1 | 115.3 | 115.5 | 115.5 | 115.5 | 103.4 | 93.1 |
| nand3_2 | line_buf8 | 100 | rise | 150 | sink1 | 114.7 | 115.0 | 115.6 | 115.8 | 115.8 | 115.8 | 96.4 | 93.3 |
| nand3_2 | line20 | 100 | rise | 400 | sink1 | 142.4 | 142.6 | 142.9 | 143.1 | 143.1 | 143.1 | 131.4 | 128.6 |
| nand3_2 | branch3 | 100 | rise | 400 | sink1 | 165.5 | 165.8 | 165.9 | 166.1 | 166.1 | 166.1 | 156.3 | 144.3 |
| nand3_2 | branch3 | 100 | rise | 400 | sink2 | 165.5 | 165.8 | 165.9 | 166.1 | 166.1 | 166.1 | 156.3 | 144.3 |
| nand3_2 | branch3 | 100 | rise | 400 | sink3 | 165.5 | 165.8 | 166.0 | 166.1 | 166.1 | 166.1 | 156.3 | 144.3 |
| nand3_2 | line_buf8 | 100 | rise | 400 | sink1 | 165.3 | 165.5 | 166.2 | 166.4 | 166.4 | 166.4 | 147.5 | 144.4 |
| nand3_2 | line20 | 100 | fall | 50 | sink1 | 75.9 | 76.0 | 76.5 | 76.6 | 76.6 | 76.6 | 68.3 | 66.4 |
| nand3_2 | branch3 | 100 | fall | 50 | sink1 | 91.1 | 91.0 | 91.5 | 91.3 | 91.3 | 91.3 | 92.1 | 87.1 |
| nand3_2 | branch3 | 100 | fall | 50 | sink2 | 91.1 | 91.0 | 91.5 | 91.4 | 91.4 | 91.4 | 92.1 | 87.1 |
| nand3_2 | branch3 | 100 | fall | 50 | sink3 | 91.1 | 91.0 | 91.6 | 91.4 | 91.4 | 91.4 | 92.1 | 87.1 |
| nand3_2 | line_buf8 | 100 | fall | 50 | sink1 | 90.1 | 90.3 | 91.1 | 91.2 | 91.2 | 91.2 | 88.5 | 86.6 |
| nand3_2 | line20 | 100 | fall | 150 | sink1 | 121.5 | 121.5 | 122.1 | 122.1 | 122.1 | 122.1 | 78.1 | 76.5 |
| nand3_2 | branch3 | 100 | fall | 150 | sink1 | 136.6 | 136.5 | 137.0 | 136.9 | 136.9 | 136.9 | 98.2 | 93.3 |
| nand3_2 | branch3 | 100 | fall | 150 | sink2 | 136.6 | 136.5 | 137.0 | 136.9 | 136.9 | 136.9 | 98.2 | 93.3 |
| nand3_2 | branch3 | 100 | fall | 150 | sink3 | 136.6 | 136.5 | 137.1 | 137.0 | 137.0 | 137.0 | 98.2 | 93.3 |
| nand3_2 | line_buf8 | 100 | fall | 150 | sink1 | 135.7 | 135.8 | 136.6 | 136.7 | 136.7 | 136.7 | 94.7 | 92.9 |
| nand3_2 | line20 | 100 | fall | 400 | sink1 | 210.4 | 210.2 | 211.0 | 210.8 | 210.8 | 210.8 | 129.4 | 128.7 |
| nand3_2 | branch3 | 100 | fall | 400 | sink1 | 236.4 | 236.0 | 236.8 | 236.3 | 236.3 | 236.3 | 149.0 | 144.7 |
| nand3_2 | branch3 | 100 | fall | 400 | sink2 | 236.4 | 236.0 | 236.9 | 236.3 | 236.3 | 236.3 | 149.0 | 144.7 |
| nand3_2 | branch3 | 100 | fall | 400 | sink3 | 236.4 | 236.0 | 237.0 | 236.4 | 236.4 | 236.4 | 149.0 | 144.7 |
| nand3_2 | line_buf8 | 100 | fall | 400 | sink1 | 234.3 | 234.2 | 235.3 | 235.1 | 235.1 | 235.1 | 145.9 | 143.9 |
| a21oi_1 | line20 | 100 | rise | 50 | sink1 | 90.5 | 92.2 | 91.0 | 92.7 | 92.7 | 92.7 | 90.4 | 87.9 |
| a21oi_1 | branch3 | 100 | rise | 50 | sink1 | 108.3 | 110.1 | 108.6 | 110.4 | 110.4 | 110.4 | 123.8 | 111.2 |
| a21oi_1 | branch3 | 100 | rise | 50 | sink2 | 108.3 | 110.1 | 108.7 | 110.4 | 110.4 | 110.4 | 123.9 | 111.2 |
| a21oi_1 | branch3 | 100 | rise | 50 | sink3 | 108.3 | 110.1 | 108.7 | 110.4 | 110.4 | 110.4 | 123.9 | 111.2 |
| a21oi_1 | line_buf8 | 100 | rise | 50 | sink1 | 108.1 | 109.9 | 109.0 | 110.7 | 110.7 | 110.7 | 113.9 | 111.4 |
| a21oi_1 | line20 | 100 | rise | 150 | sink1 | 126.0 | 127.7 | 126.5 | 128.2 | 128.2 | 128.2 | 99.1 | 96.2 |
| a21oi_1 | branch3 | 100 | rise | 150 | sink1 | 143.7 | 145.5 | 144.1 | 145.8 | 145.8 | 145.8 | 129.4 | 116.5 |
| a21oi_1 | branch3 | 100 | rise | 150 | sink2 | 143.7 | 145.5 | 144.1 | 145.8 | 145.8 | 145.8 | 129.5 | 116.5 |
| a21oi_1 | branch3 | 100 | rise | 150 | sink3 | 143.7 | 145.5 | 144.2 | 145.8 | 145.8 | 145.8 | 129.5 | 116.5 |
| a21oi_1 | line_buf8 | 100 | rise | 150 | sink1 | 143.5 | 145.3 | 144.4 | 146.1 | 146.1 | 146.1 | 119.5 | 116.6 |
| a21oi_1 | line20 | 100 | rise | 400 | sink1 | 188.2 | 191.0 | 188.8 | 191.5 | 191.5 | 191.5 | 152.3 | 148.7 |
| a21oi_1 | branch3 | 100 | rise | 400 | sink1 | 215.7 | 218.2 | 216.0 | 218.5 | 218.5 | 218.5 | 182.7 | 168.1 |
| a21oi_1 | branch3 | 100 | rise | 400 | sink2 | 215.7 | 218.2 | 216.1 | 218.5 | 218.5 | 218.5 | 182.7 | 168.1 |
| a21oi_1 | branch3 | 100 | rise | 400 | sink3 | 215.7 | 218.2 | 216.1 | 218.6 | 218.6 | 218.6 | 182.7 | 168.1 |
| a21oi_1 | line_buf8 | 100 | rise | 400 | sink1 | 215.4 | 217.9 | 216.3 | 218.8 | 218.8 | 218.8 | 172.1 | 168.2 |
| a21oi_1 | line20 | 100 | fall | 50 | sink1 | 223.6 | 220.9 | 224.3 | 221.5 | 221.5 | 221.5 | 245.7 | 241.5 |
| a21oi_1 | branch3 | 100 | fall | 50 | sink1 | 294.0 | 287.8 | 294.6 | 288.2 | 288.2 | 288.2 | 338.4 | 332.2 |
| a21oi_1 | branch3 | 100 | fall | 50 | sink2 | 294.0 | 287.8 | 294.7 | 288.2 | 288.2 | 288.2 | 338.4 | 332.2 |
| a21oi_1 | branch3 | 100 | fall | 50 | sink3 | 294.0 | 287.8 | 294.7 | 288.3 | 288.3 | 288.3 | 338.4 | 332.2 |
| a21oi_1 | line_buf8 | 100 | fall | 50 | sink1 | 282.5 | 279.6 | 283.6 | 280.6 | 280.6 | 280.6 | 342.3 | 321.7 |
| a21oi_1 | line20 | 100 | fall | 150 | sink1 | 261.2 | 258.8 | 262.0 | 259.4 | 259.4 | 259.4 | 245.7 | 241.5 |
| a21oi_1 | branch3 | 100 | fall | 150 | sink1 | 331.7 | 325.8 | 332.3 | 326.2 | 326.2 | 326.2 | 338.4 | 332.2 |
| a21oi_1 | branch3 | 100 | fall | 150 | sink2 | 331.7 | 325.8 | 332.4 | 326.2 | 326.2 | 326.2 | 338.4 | 332.2 |
| a21oi_1 | branch3 | 100 | fall | 150 | sink3 | 331.7 | 325.8 | 332.4 | 326.3 | 326.3 | 326.3 | 338.4 | 332.2 |
| a21oi_1 | line_buf8 | 100 | fall | 150 | sink1 | 320.2 | 317.6 | 321.3 | 318.5 | 318.5 | 318.5 | 342.3 | 321.7 |
| a21oi_1 | line20 | 100 | fall | 400 | sink1 | 355.8 | 353.8 | 356.5 | 354.4 | 354.4 | 354.4 | 257.5 | 252.9 |
| a21oi_1 | branch3 | 100 | fall | 400 | sink1 | 426.1 | 420.8 | 426.7 | 421.2 | 421.2 | 421.2 | 344.8 | 337.8 |
| a21oi_1 | branch3 | 100 | fall | 400 | sink2 | 426.1 | 420.8 | 426.7 | 421.2 | 421.2 | 421.2 | 344.8 | 337.8 |
| a21oi_1 | branch3 | 100 | fall | 400 | sink3 | 426.1 | 420.8 | 426.8 | 421.3 | 421.3 | 421.3 | 344.8 | 337.8 |
| a21oi_1 | line_buf8 | 100 | fall | 400 | sink1 | 414.6 | 412.5 | 415.7 | 413.4 | 413.4 | 413.4 | 348.7 | 327.6 |
| mux2_1 | line20 | 100 | rise | 50 | sink1 | 156.5 | 158.0 | 157.1 | 158.5 | 158.5 | 158.5 | 121.4 | 119.1 |
| mux2_1 | branch3 | 100 | rise | 50 | sink1 | 187.9 | 188.9 | 188.3 | 189.2 | 189.2 | 189.2 | 168.3 | 162.1 |
| mux2_1 | branch3 | 100 | rise | 50 | sink2 | 187.9 | 188.9 | 188.4 | 189.2 | 189.2 | 189.2 | 168.3 | 162.1 |
| mux2_1 | branch3 | 100 | rise | 50 | sink3 | 187.9 | 188.9 | 188.4 | 189.3 | 189.3 | 189.3 | 168.3 | 162.1 |
| mux2_1 | line_buf8 | 100 | rise | 50 | sink1 | 184.8 | 186.4 | 185.8 | 187.3 | 187.3 | 187.3 | 166.3 | 159.3 |
| mux2_1 | line20 | 100 | rise | 150 | sink1 | 187.1 | 189.1 | 187.7 | 189.6 | 189.6 | 189.6 | 121.6 | 119.3 |
| mux2_1 | branch3 | 100 | rise | 150 | sink1 | 218.5 | 220.0 | 218.9 | 220.3 | 220.3 | 220.3 | 168.3 | 162.2 |
| mux2_1 | branch3 | 100 | rise | 150 | sink2 | 218.5 | 220.0 | 219.0 | 220.3 | 220.3 | 220.3 | 168.3 | 162.2 |
| mux2_1 | branch3 | 100 | rise | 150 | sink3 | 218.5 | 220.0 | 219.0 | 220.4 | 220.4 | 220.4 | 168.3 | 162.2 |
| mux2_1 | line_buf8 | 100 | rise | 150 | sink1 | 215.4 | 217.5 | 216.4 | 218.4 | 218.4 | 218.4 | 166.4 | 159.3 |
| mux2_1 | line20 | 100 | rise | 400 | sink1 | 226.7 | 230.6 | 227.3 | 231.1 | 231.1 | 231.1 | 123.3 | 120.9 |
| mux2_1 | branch3 | 100 | rise | 400 | sink1 | 258.3 | 261.6 | 258.7 | 261.9 | 261.9 | 261.9 | 170.1 | 163.7 |
| mux2_1 | branch3 | 100 | rise | 400 | sink2 | 258.3 | 261.6 | 258.8 | 262.0 | 262.0 | 262.0 | 170.1 | 163.7 |
| mux2_1 | branch3 | 100 | rise | 400 | sink3 | 258.3 | 261.6 | 258.9 | 262.0 | 262.0 | 262.0 | 170.1 | 163.7 |
| mux2_1 | line_buf8 | 100 | rise | 400 | sink1 | 255.1 | 259.1 | 256.2 | 260.0 | 260.0 | 260.0 | 168.2 | 160.8 |
| mux2_1 | line20 | 100 | fall | 50 | sink1 | 226.3 | 222.9 | 226.8 | 223.5 | 223.5 | 223.5 | 84.0 | 80.2 |
| mux2_1 | branch3 | 100 | fall | 50 | sink1 | 242.7 | 238.9 | 243.0 | 239.2 | 239.2 | 239.2 | 104.3 | 93.5 |
| mux2_1 | branch3 | 100 | fall | 50 | sink2 | 242.7 | 238.9 | 243.0 | 239.2 | 239.2 | 239.2 | 104.3 | 93.5 |
| mux2_1 | branch3 | 100 | fall | 50 | sink3 | 242.7 | 238.9 | 243.1 | 239.3 | 239.3 | 239.3 | 104.3 | 93.5 |
| mux2_1 | line_buf8 | 100 | fall | 50 | sink1 | 242.5 | 238.7 | 243.4 | 239.5 | 239.5 | 239.5 | 98.0 | 93.6 |
| mux2_1 | line20 | 100 | fall | 150 | sink1 | 266.1 | 262.7 | 266.6 | 263.3 | 263.3 | 263.3 | 84.1 | 80.3 |
| mux2_1 | branch3 | 100 | fall | 150 | sink1 | 282.5 | 278.7 | 282.8 | 279.0 | 279.0 | 279.0 | 104.3 | 93.6 |
| mux2_1 | branch3 | 100 | fall | 150 | sink2 | 282.5 | 278.7 | 282.9 | 279.0 | 279.0 | 279.0 | 104.4 | 93.6 |
| mux2_1 | branch3 | 100 | fall | 150 | sink3 | 282.5 | 278.7 | 282.9 | 279.1 | 279.1 | 279.1 | 104.4 | 93.6 |
| mux2_1 | line_buf8 | 100 | fall | 150 | sink1 | 282.3 | 278.5 | 283.2 | 279.3 | 279.3 | 279.3 | 98.0 | 93.7 |
| mux2_1 | line20 | 100 | fall | 400 | sink1 | 371.5 | 368.0 | 372.1 | 368.5 | 368.5 | 368.5 | 86.6 | 83.0 |
| mux2_1 | branch3 | 100 | fall | 400 | sink1 | 388.2 | 384.2 | 388.5 | 384.5 | 384.5 | 384.5 | 106.6 | 95.9 |
| mux2_1 | branch3 | 100 | fall | 400 | sink2 | 388.2 | 384.2 | 388.5 | 384.5 | 384.5 | 384.5 | 106.6 | 95.9 |
| mux2_1 | branch3 | 100 | fall | 400 | sink3 | 388.2 | 384.2 | 388.6 | 384.6 | 384.6 | 384.6 | 106.6 | 95.9 |
| mux2_1 | line_buf8 | 100 | fall | 400 | sink1 | 388.0 | 384.0 | 388.9 | 384.8 | 384.8 | 384.8 | 100.2 | 96.0 |
| inv_2 | line20 | 300 | rise | 50 | sink1 | 65.8 | 65.7 | 69.8 | 69.6 | 69.6 | 69.5 | 61.8 | 60.4 |
| inv_2 | branch3 | 300 | rise | 50 | sink1 | 71.7 | 71.5 | 73.7 | 73.4 | 73.4 | 73.4 | 70.3 | 66.8 |
| inv_2 | branch3 | 300 | rise | 50 | sink2 | 71.7 | 71.5 | 73.9 | 73.7 | 73.7 | 73.7 | 70.4 | 66.8 |
| inv_2 | branch3 | 300 | rise | 50 | sink3 | 71.7 | 71.5 | 74.2 | 74.0 | 74.0 | 74.0 | 70.5 | 66.8 |
| inv_2 | line_buf8 | 300 | rise | 50 | sink1 | 70.5 | 70.4 | 75.4 | 75.1 | 75.1 | 75.1 | 68.9 | 67.5 |
| inv_2 | line20 | 300 | rise | 150 | sink1 | 102.4 | 102.4 | 106.3 | 106.2 | 106.2 | 106.2 | 77.5 | 76.3 |
| inv_2 | branch3 | 300 | rise | 150 | sink1 | 109.1 | 109.1 | 111.1 | 111.0 | 111.0 | 111.0 | 84.3 | 80.9 |
| inv_2 | branch3 | 300 | rise | 150 | sink2 | 109.1 | 109.1 | 111.3 | 111.2 | 111.2 | 111.2 | 84.4 | 80.9 |
| inv_2 | branch3 | 300 | rise | 150 | sink3 | 109.1 | 109.1 | 111.6 | 111.5 | 111.5 | 111.5 | 84.4 | 80.9 |
| inv_2 | line_buf8 | 300 | rise | 150 | sink1 | 107.9 | 108.0 | 112.8 | 112.6 | 112.6 | 112.7 | 82.9 | 81.5 |
| inv_2 | line20 | 300 | rise | 400 | sink1 | 155.7 | 155.9 | 159.6 | 159.7 | 159.7 | 159.8 | 132.8 | 131.5 |
| inv_2 | branch3 | 300 | rise | 400 | sink1 | 166.7 | 166.9 | 168.7 | 168.9 | 168.9 | 168.9 | 142.7 | 137.6 |
| inv_2 | branch3 | 300 | rise | 400 | sink2 | 166.7 | 166.9 | 168.9 | 169.1 | 169.1 | 169.1 | 142.7 | 137.6 |
| inv_2 | branch3 | 300 | rise | 400 | sink3 | 166.7 | 166.9 | 169.2 | 169.4 | 169.4 | 169.4 | 142.8 | 137.6 |
| inv_2 | line_buf8 | 300 | rise | 400 | sink1 | 165.5 | 165.8 | 170.4 | 170.5 | 170.5 | 170.6 | 139.4 | 138.0 |
| inv_2 | line20 | 300 | fall | 50 | sink1 | 132.8 | 133.3 | 137.0 | 137.2 | 137.2 | 137.2 | 152.9 | 152.3 |
| inv_2 | branch3 | 300 | fall | 50 | sink1 | 148.6 | 149.2 | 151.0 | 151.2 | 151.2 | 151.2 | 176.1 | 173.6 |
| inv_2 | branch3 | 300 | fall | 50 | sink2 | 148.6 | 149.2 | 151.2 | 151.4 | 151.4 | 151.4 | 176.1 | 173.6 |
| inv_2 | branch3 | 300 | fall | 50 | sink3 | 148.6 | 149.2 | 151.6 | 151.8 | 151.8 | 151.8 | 176.1 | 173.6 |
| inv_2 | line_buf8 | 300 | fall | 50 | sink1 | 146.2 | 146.8 | 151.5 | 151.8 | 151.8 | 151.8 | 176.5 | 172.8 |
| inv_2 | line20 | 300 | fall | 150 | sink1 | 178.7 | 179.1 | 182.9 | 183.0 | 183.0 | 183.0 | 153.8 | 153.2 |
| inv_2 | branch3 | 300 | fall | 150 | sink1 | 194.5 | 194.9 | 196.8 | 197.0 | 197.0 | 197.0 | 176.4 | 173.8 |
| inv_2 | branch3 | 300 | fall | 150 | sink2 | 194.5 | 194.9 | 197.1 | 197.2 | 197.2 | 197.2 | 176.3 | 173.8 |
| inv_2 | branch3 | 300 | fall | 150 | sink3 | 194.5 | 194.9 | 197.5 | 197.5 | 197.5 | 197.5 | 176.3 | 173.8 |
| inv_2 | line_buf8 | 300 | fall | 150 | sink1 | 192.1 | 192.6 | 197.4 | 197.6 | 197.6 | 197.6 | 176.7 | 173.0 |
| inv_2 | line20 | 300 | fall | 400 | sink1 | 293.2 | 293.5 | 297.5 | 297.5 | 297.5 | 297.5 | 189.1 | 188.8 |
| inv_2 | branch3 | 300 | fall | 400 | sink1 | 311.1 | 311.5 | 313.5 | 313.5 | 313.5 | 313.5 | 207.2 | 204.7 |
| inv_2 | branch3 | 300 | fall | 400 | sink2 | 311.1 | 311.5 | 313.7 | 313.7 | 313.7 | 313.7 | 207.2 | 204.7 |
| inv_2 | branch3 | 300 | fall | 400 | sink3 | 311.1 | 311.5 | 314.1 | 314.1 | 314.1 | 314.1 | 207.2 | 204.7 |
| inv_2 | line_buf8 | 300 | fall | 400 | sink1 | 308.5 | 308.8 | 313.8 | 313.8 | 313.8 | 313.8 | 207.5 | 204.0 |
| clkbuf_4 | line20 | 300 | rise | 50 | sink1 | 137.8 | 138.1 | 141.9 | 142.1 | 142.1 | 142.0 | 83.8 | 83.4 |
| clkbuf_4 | branch3 | 300 | rise | 50 | sink1 | 145.7 | 146.1 | 147.9 | 148.1 | 148.1 | 148.1 | 95.1 | 93.0 |
| clkbuf_4 | branch3 | 300 | rise | 50 | sink2 | 145.7 | 146.1 | 148.2 | 148.3 | 148.3 | 148.3 | 95.1 | 93.0 |
| clkbuf_4 | branch3 | 300 | rise | 50 | sink3 | 145.7 | 146.1 | 148.5 | 148.6 | 148.6 | 148.6 | 95.1 | 93.0 |
| clkbuf_4 | line_buf8 | 300 | rise | 50 | sink1 | 144.3 | 144.7 | 149.5 | 149.7 | 149.7 | 149.6 | 94.3 | 93.6 |
| clkbuf_4 | line20 | 300 | rise | 150 | sink1 | 173.8 | 174.2 | 178.0 | 178.2 | 178.2 | 178.2 | 84.1 | 83.7 |
| clkbuf_4 | branch3 | 300 | rise | 150 | sink1 | 181.8 | 182.2 | 184.0 | 184.2 | 184.2 | 184.2 | 95.3 | 93.2 |
| clkbuf_4 | branch3 | 300 | rise | 150 | sink2 | 181.8 | 182.2 | 184.2 | 184.4 | 184.4 | 184.4 | 95.3 | 93.2 |
| clkbuf_4 | branch3 | 300 | rise | 150 | sink3 | 181.8 | 182.2 | 184.6 | 184.8 | 184.8 | 184.7 | 95.3 | 93.2 |
| clkbuf_4 | line_buf8 | 300 | rise | 150 | sink1 | 180.4 | 180.8 | 185.6 | 185.8 | 185.8 | 185.8 | 94.6 | 93.8 |
| clkbuf_4 | line20 | 300 | rise | 400 | sink1 | 233.1 | 233.9 | 237.2 | 237.9 | 237.9 | 237.9 | 88.1 | 87.8 |
| clkbuf_4 | branch3 | 300 | rise | 400 | sink1 | 241.1 | 242.0 | 243.3 | 244.0 | 244.0 | 244.0 | 98.8 | 96.8 |
| clkbuf_4 | branch3 | 300 | rise | 400 | sink2 | 241.1 | 242.0 | 243.6 | 244.2 | 244.2 | 244.2 | 98.8 | 96.9 |
| clkbuf_4 | branch3 | 300 | rise | 400 | sink3 | 241.1 | 242.0 | 243.9 | 244.6 | 244.6 | 244.5 | 98.8 | 96.9 |
| clkbuf_4 | line_buf8 | 300 | rise | 400 | sink1 | 239.8 | 240.6 | 244.9 | 245.6 | 245.6 | 245.6 | 98.1 | 97.4 |
| clkbuf_4 | line20 | 300 | fall | 50 | sink1 | 153.0 | 153.3 | 156.9 | 157.1 | 157.1 | 157.1 | 60.9 | 60.3 |
| clkbuf_4 | branch3 | 300 | fall | 50 | sink1 | 158.2 | 158.5 | 160.2 | 160.4 | 160.4 | 160.4 | 67.3 | 65.1 |
| clkbuf_4 | branch3 | 300 | fall | 50 | sink2 | 158.2 | 158.5 | 160.4 | 160.6 | 160.6 | 160.6 | 67.4 | 65.1 |
| clkbuf_4 | branch3 | 300 | fall | 50 | sink3 | 158.2 | 158.5 | 160.8 | 161.0 | 161.0 | 161.0 | 67.4 | 65.1 |
| clkbuf_4 | line_buf8 | 300 | fall | 50 | sink1 | 157.1 | 157.5 | 162.0 | 162.2 | 162.2 | 162.2 | 66.4 | 65.7 |
| clkbuf_4 | line20 | 300 | fall | 150 | sink1 | 199.1 | 199.3 | 203.0 | 203.1 | 203.1 | 203.1 | 61.0 | 60.5 |
| clkbuf_4 | branch3 | 300 | fall | 150 | sink1 | 204.3 | 204.5 | 206.3 | 206.5 | 206.5 | 206.5 | 67.4 | 65.2 |
| clkbuf_4 | branch3 | 300 | fall | 150 | sink2 | 204.3 | 204.5 | 206.5 | 206.7 | 206.7 | 206.7 | 67.5 | 65.2 |
| clkbuf_4 | branch3 | 300 | fall | 150 | sink3 | 204.3 | 204.5 | 206.9 | 207.0 | 207.0 | 207.0 | 67.5 | 65.2 |
| clkbuf_4 | line_buf8 | 300 | fall | 150 | sink1 | 203.2 | 203.5 | 208.1 | 208.2 | 208.2 | 208.2 | 66.5 | 65.8 |
| clkbuf_4 | line20 | 300 | fall | 400 | sink1 | 303.8 | 304.0 | 307.7 | 307.8 | 307.8 | 307.8 | 65.4 | 65.2 |
| clkbuf_4 | branch3 | 300 | fall | 400 | sink1 | 309.2 | 309.4 | 311.1 | 311.3 | 311.3 | 311.3 | 71.5 | 69.6 |
| clkbuf_4 | branch3 | 300 | fall | 400 | sink2 | 309.2 | 309.4 | 311.4 | 311.5 | 311.5 | 311.5 | 71.6 | 69.6 |
| clkbuf_4 | branch3 | 300 | fall | 400 | sink3 | 309.2 | 309.4 | 311.7 | 311.8 | 311.8 | 311.8 | 71.7 | 69.6 |
| clkbuf_4 | line_buf8 | 300 | fall | 400 | sink1 | 308.1 | 308.4 | 313.0 | 313.1 | 313.1 | 313.1 | 70.5 | 70.2 |
| nand3_2 | line20 | 300 | rise | 50 | sink1 | 133.0 | 133.5 | 136.9 | 137.4 | 137.4 | 137.4 | 157.1 | 153.4 |
| nand3_2 | branch3 | 300 | rise | 50 | sink1 | 146.1 | 146.7 | 148.1 | 148.6 | 148.6 | 148.6 | 180.2 | 169.8 |
| nand3_2 | branch3 | 300 | rise | 50 | sink2 | 146.1 | 146.7 | 148.3 | 148.8 | 148.8 | 148.8 | 180.2 | 169.8 |
| nand3_2 | branch3 | 300 | rise | 50 | sink3 | 146.1 | 146.7 | 148.7 | 149.2 | 149.2 | 149.2 | 180.2 | 169.8 |
| nand3_2 | line_buf8 | 300 | rise | 50 | sink1 | 144.8 | 145.5 | 149.8 | 150.2 | 150.2 | 150.2 | 174.7 | 170.6 |
| nand3_2 | line20 | 300 | rise | 150 | sink1 | 165.8 | 166.2 | 169.7 | 170.1 | 170.1 | 170.1 | 159.5 | 156.0 |
| nand3_2 | branch3 | 300 | rise | 150 | sink1 | 178.9 | 179.4 | 180.9 | 181.3 | 181.3 | 181.3 | 181.7 | 171.4 |
| nand3_2 | branch3 | 300 | rise | 150 | sink2 | 178.9 | 179.4 | 181.1 | 181.6 | 181.6 | 181.6 | 181.7 | 171.4 |
| nand3_2 | branch3 | 300 | rise | 150 | sink3 | 178.9 | 179.4 | 181.4 | 181.9 | 181.9 | 181.9 | 181.7 | 171.4 |
| nand3_2 | line_buf8 | 300 | rise | 150 | sink1 | 177.6 | 178.2 | 182.5 | 183.0 | 183.0 | 183.0 | 176.2 | 172.1 |
| nand3_2 | line20 | 300 | rise | 400 | sink1 | 240.5 | 241.1 | 244.4 | 244.9 | 244.9 | 244.9 | 205.6 | 202.4 |
| nand3_2 | branch3 | 300 | rise | 400 | sink1 | 256.7 | 257.3 | 258.7 | 259.2 | 259.2 | 259.2 | 224.7 | 214.5 |
| nand3_2 | branch3 | 300 | rise | 400 | sink2 | 256.7 | 257.3 | 258.9 | 259.4 | 259.4 | 259.4 | 224.7 | 214.5 |
| nand3_2 | branch3 | 300 | rise | 400 | sink3 | 256.7 | 257.3 | 259.2 | 259.8 | 259.8 | 259.8 | 224.7 | 214.5 |
| nand3_2 | line_buf8 | 300 | rise | 400 | sink1 | 255.4 | 256.2 | 260.3 | 260.9 | 260.9 | 260.9 | 219.1 | 215.2 |
| nand3_2 | line20 | 300 | fall | 50 | sink1 | 138.2 | 138.7 | 142.4 | 142.6 | 142.6 | 142.6 | 158.2 | 157.7 |
| nand3_2 | branch3 | 300 | fall | 50 | sink1 | 154.1 | 154.6 | 156.4 | 156.6 | 156.6 | 156.6 | 181.4 | 179.0 |
| nand3_2 | branch3 | 300 | fall | 50 | sink2 | 154.1 | 154.6 | 156.7 | 156.9 | 156.9 | 156.8 | 181.4 | 179.0 |
| nand3_2 | branch3 | 300 | fall | 50 | sink3 | 154.1 | 154.6 | 157.1 | 157.2 | 157.2 | 157.2 | 181.4 | 179.0 |
| nand3_2 | line_buf8 | 300 | fall | 50 | sink1 | 151.7 | 152.3 | 157.0 | 157.2 | 157.2 | 157.2 | 181.9 | 178.2 |
| nand3_2 | line20 | 300 | fall | 150 | sink1 | 183.6 | 184.0 | 187.9 | 188.0 | 188.0 | 188.0 | 158.7 | 158.2 |
| nand3_2 | branch3 | 300 | fall | 150 | sink1 | 199.6 | 200.0 | 201.9 | 202.0 | 202.0 | 202.0 | 181.5 | 179.0 |
| nand3_2 | branch3 | 300 | fall | 150 | sink2 | 199.6 | 200.0 | 202.2 | 202.3 | 202.3 | 202.3 | 181.5 | 179.0 |
| nand3_2 | branch3 | 300 | fall | 150 | sink3 | 199.6 | 200.0 | 202.5 | 202.6 | 202.6 | 202.6 | 181.4 | 179.0 |
| nand3_2 | line_buf8 | 300 | fall | 150 | sink1 | 197.2 | 197.7 | 202.5 | 202.7 | 202.7 | 202.6 | 182.0 | 178.2 |
| nand3_2 | line20 | 300 | fall | 400 | sink1 | 298.0 | 298.3 | 302.2 | 302.2 | 302.2 | 302.2 | 192.5 | 192.2 |
| nand3_2 | branch3 | 300 | fall | 400 | sink1 | 315.6 | 316.0 | 318.0 | 318.0 | 318.0 | 318.0 | 210.7 | 208.3 |
| nand3_2 | branch3 | 300 | fall | 400 | sink2 | 315.6 | 316.0 | 318.3 | 318.3 | 318.3 | 318.3 | 210.7 | 208.3 |
| nand3_2 | branch3 | 300 | fall | 400 | sink3 | 315.6 | 316.0 | 318.6 | 318.6 | 318.6 | 318.6 | 210.7 | 208.3 |
| nand3_2 | line_buf8 | 300 | fall | 400 | sink1 | 313.1 | 313.4 | 318.3 | 318.4 | 318.4 | 318.4 | 211.2 | 207.6 |
| a21oi_1 | line20 | 300 | rise | 50 | sink1 | 180.1 | 182.3 | 184.0 | 186.2 | 186.2 | 186.2 | 213.2 | 210.4 |
| a21oi_1 | branch3 | 300 | rise | 50 | sink1 | 198.4 | 200.7 | 200.4 | 202.6 | 202.6 | 202.6 | 245.7 | 233.7 |
| a21oi_1 | branch3 | 300 | rise | 50 | sink2 | 198.4 | 200.7 | 200.6 | 202.8 | 202.8 | 202.8 | 245.7 | 233.7 |
| a21oi_1 | branch3 | 300 | rise | 50 | sink3 | 198.4 | 200.7 | 200.9 | 203.1 | 203.1 | 203.1 | 245.8 | 233.7 |
| a21oi_1 | line_buf8 | 300 | rise | 50 | sink1 | 197.1 | 199.5 | 202.0 | 204.2 | 204.2 | 204.2 | 238.6 | 234.3 |
| a21oi_1 | line20 | 300 | rise | 150 | sink1 | 215.5 | 217.6 | 219.4 | 221.5 | 221.5 | 221.5 | 213.3 | 210.5 |
| a21oi_1 | branch3 | 300 | rise | 150 | sink1 | 233.8 | 236.0 | 235.8 | 237.9 | 237.9 | 237.9 | 245.7 | 233.7 |
| a21oi_1 | branch3 | 300 | rise | 150 | sink2 | 233.8 | 236.0 | 236.0 | 238.1 | 238.1 | 238.1 | 245.8 | 233.7 |
| a21oi_1 | branch3 | 300 | rise | 150 | sink3 | 233.8 | 236.0 | 236.3 | 238.4 | 238.4 | 238.4 | 245.8 | 233.7 |
| a21oi_1 | line_buf8 | 300 | rise | 150 | sink1 | 232.5 | 234.8 | 237.4 | 239.5 | 239.5 | 239.5 | 238.6 | 234.3 |
| a21oi_1 | line20 | 300 | rise | 400 | sink1 | 304.4 | 306.7 | 308.3 | 310.5 | 310.5 | 310.5 | 246.2 | 242.9 |
| a21oi_1 | branch3 | 300 | rise | 400 | sink1 | 323.5 | 325.7 | 325.5 | 327.6 | 327.6 | 327.6 | 274.2 | 261.5 |
| a21oi_1 | branch3 | 300 | rise | 400 | sink2 | 323.5 | 325.7 | 325.7 | 327.8 | 327.8 | 327.8 | 274.2 | 261.5 |
| a21oi_1 | branch3 | 300 | rise | 400 | sink3 | 323.5 | 325.7 | 326.0 | 328.1 | 328.1 | 328.2 | 274.2 | 261.5 |
| a21oi_1 | line_buf8 | 300 | rise | 400 | sink1 | 322.2 | 324.5 | 327.1 | 329.2 | 329.2 | 329.2 | 267.1 | 262.0 |
| a21oi_1 | line20 | 300 | fall | 50 | sink1 | 482.5 | 479.7 | 487.3 | 483.7 | 483.7 | 483.7 | 598.6 | 598.3 |
| a21oi_1 | branch3 | 300 | fall | 50 | sink1 | 556.6 | 550.2 | 559.4 | 552.3 | 552.3 | 552.3 | 690.6 | 693.6 |
| a21oi_1 | branch3 | 300 | fall | 50 | sink2 | 556.6 | 550.2 | 559.8 | 552.5 | 552.5 | 552.5 | 690.6 | 693.6 |
| a21oi_1 | branch3 | 300 | fall | 50 | sink3 | 556.6 | 550.2 | 560.2 | 552.9 | 552.9 | 552.9 | 690.6 | 693.6 |
| a21oi_1 | line_buf8 | 300 | fall | 50 | sink1 | 539.7 | 536.4 | 545.2 | 541.4 | 541.4 | 541.4 | 693.3 | 677.2 |
| a21oi_1 | line20 | 300 | fall | 150 | sink1 | 520.9 | 518.3 | 525.7 | 522.4 | 522.4 | 522.4 | 598.6 | 598.3 |
| a21oi_1 | branch3 | 300 | fall | 150 | sink1 | 595.1 | 589.0 | 597.9 | 591.1 | 591.1 | 591.1 | 690.6 | 693.6 |
| a21oi_1 | branch3 | 300 | fall | 150 | sink2 | 595.1 | 589.0 | 598.2 | 591.3 | 591.3 | 591.3 | 690.6 | 693.6 |
| a21oi_1 | branch3 | 300 | fall | 150 | sink3 | 595.1 | 589.0 | 598.7 | 591.7 | 591.7 | 591.7 | 690.6 | 693.6 |
| a21oi_1 | line_buf8 | 300 | fall | 150 | sink1 | 578.2 | 575.2 | 583.7 | 580.2 | 580.2 | 580.2 | 693.3 | 677.2 |
| a21oi_1 | line20 | 300 | fall | 400 | sink1 | 615.1 | 613.0 | 619.9 | 617.1 | 617.1 | 617.1 | 598.6 | 598.3 |
| a21oi_1 | branch3 | 300 | fall | 400 | sink1 | 689.4 | 683.8 | 692.2 | 685.8 | 685.8 | 685.8 | 690.6 | 693.6 |
| a21oi_1 | branch3 | 300 | fall | 400 | sink2 | 689.4 | 683.8 | 692.5 | 686.1 | 686.1 | 686.1 | 690.6 | 693.6 |
| a21oi_1 | branch3 | 300 | fall | 400 | sink3 | 689.4 | 683.8 | 693.0 | 686.4 | 686.4 | 686.4 | 690.6 | 693.6 |
| a21oi_1 | line_buf8 | 300 | fall | 400 | sink1 | 672.5 | 669.9 | 678.0 | 675.0 | 675.0 | 675.0 | 693.3 | 677.2 |
| mux2_1 | line20 | 300 | rise | 50 | sink1 | 281.4 | 283.6 | 285.9 | 287.6 | 287.6 | 287.6 | 299.7 | 300.0 |
| mux2_1 | branch3 | 300 | rise | 50 | sink1 | 314.9 | 316.6 | 317.5 | 318.7 | 318.7 | 318.7 | 346.1 | 345.7 |
| mux2_1 | branch3 | 300 | rise | 50 | sink2 | 314.9 | 316.6 | 317.9 | 318.9 | 318.9 | 318.9 | 346.1 | 345.7 |
| mux2_1 | branch3 | 300 | rise | 50 | sink3 | 314.9 | 316.6 | 318.3 | 319.2 | 319.2 | 319.2 | 346.1 | 345.7 |
| mux2_1 | line_buf8 | 300 | rise | 50 | sink1 | 309.1 | 311.4 | 314.5 | 316.4 | 316.4 | 316.4 | 349.3 | 340.8 |
| mux2_1 | line20 | 300 | rise | 150 | sink1 | 312.1 | 314.8 | 316.6 | 318.8 | 318.8 | 318.8 | 299.7 | 300.0 |
| mux2_1 | branch3 | 300 | rise | 150 | sink1 | 345.6 | 347.9 | 348.3 | 349.9 | 349.9 | 349.9 | 346.1 | 345.7 |
| mux2_1 | branch3 | 300 | rise | 150 | sink2 | 345.6 | 347.9 | 348.6 | 350.1 | 350.1 | 350.1 | 346.1 | 345.7 |
| mux2_1 | branch3 | 300 | rise | 150 | sink3 | 345.6 | 347.9 | 349.0 | 350.5 | 350.5 | 350.5 | 346.1 | 345.7 |
| mux2_1 | line_buf8 | 300 | rise | 150 | sink1 | 339.9 | 342.6 | 345.3 | 347.6 | 347.6 | 347.6 | 349.3 | 340.8 |
| mux2_1 | line20 | 300 | rise | 400 | sink1 | 352.5 | 356.9 | 357.0 | 360.9 | 360.9 | 360.9 | 300.9 | 300.9 |
| mux2_1 | branch3 | 300 | rise | 400 | sink1 | 386.1 | 389.9 | 388.7 | 392.0 | 392.0 | 392.0 | 347.2 | 346.5 |
| mux2_1 | branch3 | 300 | rise | 400 | sink2 | 386.1 | 389.9 | 389.1 | 392.2 | 392.2 | 392.2 | 347.2 | 346.5 |
| mux2_1 | branch3 | 300 | rise | 400 | sink3 | 386.1 | 389.9 | 389.5 | 392.5 | 392.5 | 392.5 | 347.2 | 346.5 |
| mux2_1 | line_buf8 | 300 | rise | 400 | sink1 | 380.3 | 384.7 | 385.7 | 389.7 | 389.7 | 389.7 | 350.3 | 341.6 |
| mux2_1 | line20 | 300 | fall | 50 | sink1 | 297.9 | 293.6 | 301.8 | 297.4 | 297.4 | 297.4 | 151.9 | 147.9 |
| mux2_1 | branch3 | 300 | fall | 50 | sink1 | 310.8 | 306.4 | 312.8 | 308.3 | 308.3 | 308.3 | 170.1 | 160.3 |
| mux2_1 | branch3 | 300 | fall | 50 | sink2 | 310.8 | 306.4 | 313.0 | 308.5 | 308.5 | 308.5 | 170.1 | 160.3 |
| mux2_1 | branch3 | 300 | fall | 50 | sink3 | 310.8 | 306.4 | 313.4 | 308.9 | 308.9 | 308.9 | 170.1 | 160.3 |
| mux2_1 | line_buf8 | 300 | fall | 50 | sink1 | 309.6 | 305.3 | 314.5 | 310.0 | 310.0 | 310.0 | 164.9 | 160.8 |
| mux2_1 | line20 | 300 | fall | 150 | sink1 | 337.8 | 333.4 | 341.7 | 337.3 | 337.3 | 337.3 | 151.9 | 147.9 |
| mux2_1 | branch3 | 300 | fall | 150 | sink1 | 350.7 | 346.2 | 352.7 | 348.2 | 348.2 | 348.2 | 170.1 | 160.3 |
| mux2_1 | branch3 | 300 | fall | 150 | sink2 | 350.7 | 346.2 | 352.9 | 348.4 | 348.4 | 348.4 | 170.1 | 160.3 |
| mux2_1 | branch3 | 300 | fall | 150 | sink3 | 350.7 | 346.2 | 353.2 | 348.7 | 348.7 | 348.7 | 170.2 | 160.3 |
| mux2_1 | line_buf8 | 300 | fall | 150 | sink1 | 349.5 | 345.1 | 354.4 | 349.8 | 349.8 | 349.8 | 164.9 | 160.8 |
| mux2_1 | line20 | 300 | fall | 400 | sink1 | 443.9 | 439.4 | 447.8 | 443.2 | 443.2 | 443.2 | 153.1 | 149.1 |
| mux2_1 | branch3 | 300 | fall | 400 | sink1 | 456.9 | 452.2 | 458.8 | 454.2 | 454.2 | 454.2 | 171.2 | 161.4 |
| mux2_1 | branch3 | 300 | fall | 400 | sink2 | 456.9 | 452.2 | 459.1 | 454.4 | 454.4 | 454.4 | 171.2 | 161.4 |
| mux2_1 | branch3 | 300 | fall | 400 | sink3 | 456.9 | 452.2 | 459.4 | 454.7 | 454.7 | 454.7 | 171.2 | 161.4 |
| mux2_1 | line_buf8 | 300 | fall | 400 | sink1 | 455.7 | 451.1 | 460.6 | 455.9 | 455.8 | 455.9 | 166.0 | 161.9 |
| inv_2 | line20 | 1000 | rise | 50 | sink1 | 140.0 | 139.6 | 180.1 | 179.5 | 179.2 | 178.9 | 199.9 | 197.3 |
| inv_2 | branch3 | 1000 | rise | 50 | sink1 | 153.0 | 152.7 | 171.8 | 171.3 | 171.2 | 171.1 | 204.1 | 198.8 |
| inv_2 | branch3 | 1000 | rise | 50 | sink2 | 153.0 | 152.7 | 173.8 | 173.3 | 173.2 | 173.1 | 204.2 | 199.1 |
| inv_2 | branch3 | 1000 | rise | 50 | sink3 | 153.0 | 152.7 | 177.0 | 176.4 | 176.3 | 176.2 | 204.3 | 198.9 |
| inv_2 | line_buf8 | 1000 | rise | 50 | sink1 | 143.3 | 143.1 | 186.7 | 185.9 | 185.5 | 185.3 | 208.9 | 205.4 |
| inv_2 | line20 | 1000 | rise | 150 | sink1 | 178.0 | 177.7 | 218.1 | 217.5 | 217.2 | 217.0 | 200.6 | 198.0 |
| inv_2 | branch3 | 1000 | rise | 150 | sink1 | 191.1 | 190.8 | 209.9 | 209.4 | 209.3 | 209.2 | 204.4 | 199.1 |
| inv_2 | branch3 | 1000 | rise | 150 | sink2 | 191.1 | 190.8 | 211.9 | 211.4 | 211.2 | 211.1 | 204.5 | 199.5 |
| inv_2 | branch3 | 1000 | rise | 150 | sink3 | 191.1 | 190.8 | 215.1 | 214.5 | 214.4 | 214.3 | 204.7 | 199.3 |
| inv_2 | line_buf8 | 1000 | rise | 150 | sink1 | 181.3 | 181.1 | 224.7 | 223.9 | 223.5 | 223.3 | 209.5 | 205.9 |
| inv_2 | line20 | 1000 | rise | 400 | sink1 | 273.9 | 274.0 | 312.2 | 312.0 | 311.8 | 313.3 | 237.1 | 234.8 |
| inv_2 | branch3 | 1000 | rise | 400 | sink1 | 286.6 | 286.6 | 304.7 | 304.6 | 304.5 | 305.0 | 239.8 | 234.9 |
| inv_2 | branch3 | 1000 | rise | 400 | sink2 | 286.6 | 286.6 | 306.7 | 306.5 | 306.5 | 307.0 | 239.9 | 235.2 |
| inv_2 | branch3 | 1000 | rise | 400 | sink3 | 286.6 | 286.6 | 309.9 | 309.7 | 309.6 | 310.1 | 240.1 | 235.0 |
| inv_2 | line_buf8 | 1000 | rise | 400 | sink1 | 278.0 | 278.1 | 319.2 | 318.9 | 318.7 | 320.4 | 244.4 | 241.1 |
| inv_2 | line20 | 1000 | fall | 50 | sink1 | 332.4 | 334.7 | 374.4 | 375.0 | 375.0 | 374.5 | 479.5 | 481.2 |
| inv_2 | branch3 | 1000 | fall | 50 | sink1 | 355.5 | 358.3 | 376.4 | 377.4 | 377.4 | 377.2 | 497.0 | 499.2 |
| inv_2 | branch3 | 1000 | fall | 50 | sink2 | 355.5 | 358.3 | 378.7 | 379.4 | 379.4 | 379.2 | 497.0 | 499.3 |
| inv_2 | branch3 | 1000 | fall | 50 | sink3 | 355.5 | 358.3 | 382.2 | 382.6 | 382.6 | 382.5 | 497.0 | 499.2 |
| inv_2 | line_buf8 | 1000 | fall | 50 | sink1 | 344.6 | 346.8 | 389.6 | 390.6 | 390.6 | 390.0 | 505.5 | 502.8 |
| inv_2 | line20 | 1000 | fall | 150 | sink1 | 378.5 | 380.6 | 420.5 | 420.9 | 420.9 | 420.5 | 479.5 | 481.2 |
| inv_2 | branch3 | 1000 | fall | 150 | sink1 | 401.6 | 404.3 | 422.5 | 423.4 | 423.4 | 423.2 | 497.0 | 499.2 |
| inv_2 | branch3 | 1000 | fall | 150 | sink2 | 401.6 | 404.3 | 424.8 | 425.4 | 425.4 | 425.2 | 497.0 | 499.3 |
| inv_2 | branch3 | 1000 | fall | 150 | sink3 | 401.6 | 404.3 | 428.3 | 428.6 | 428.6 | 428.4 | 497.0 | 499.2 |
| inv_2 | line_buf8 | 1000 | fall | 150 | sink1 | 390.7 | 392.8 | 435.6 | 436.5 | 436.5 | 436.0 | 505.5 | 502.8 |
| inv_2 | line20 | 1000 | fall | 400 | sink1 | 494.9 | 496.8 | 536.9 | 537.1 | 537.1 | 536.6 | 480.4 | 482.1 |
| inv_2 | branch3 | 1000 | fall | 400 | sink1 | 518.0 | 520.5 | 538.9 | 539.6 | 539.6 | 539.4 | 497.4 | 499.5 |
| inv_2 | branch3 | 1000 | fall | 400 | sink2 | 518.0 | 520.5 | 541.2 | 541.6 | 541.6 | 541.4 | 497.4 | 499.7 |
| inv_2 | branch3 | 1000 | fall | 400 | sink3 | 518.0 | 520.5 | 544.7 | 544.8 | 544.8 | 544.6 | 497.4 | 499.6 |
| inv_2 | line_buf8 | 1000 | fall | 400 | sink1 | 507.0 | 508.9 | 552.0 | 552.7 | 552.6 | 552.1 | 506.0 | 503.3 |
| clkbuf_4 | line20 | 1000 | rise | 50 | sink1 | 228.5 | 229.7 | 270.0 | 270.4 | 270.2 | 269.4 | 254.3 | 255.0 |
| clkbuf_4 | branch3 | 1000 | rise | 50 | sink1 | 243.0 | 244.6 | 263.0 | 263.7 | 263.6 | 263.4 | 259.5 | 259.6 |
| clkbuf_4 | branch3 | 1000 | rise | 50 | sink2 | 243.0 | 244.6 | 265.2 | 265.8 | 265.7 | 265.4 | 259.5 | 259.7 |
| clkbuf_4 | branch3 | 1000 | rise | 50 | sink3 | 243.0 | 244.6 | 268.5 | 268.9 | 268.9 | 268.6 | 259.5 | 259.6 |
| clkbuf_4 | line_buf8 | 1000 | rise | 50 | sink1 | 233.5 | 234.8 | 278.5 | 279.0 | 278.7 | 277.9 | 269.5 | 266.7 |
| clkbuf_4 | line20 | 1000 | rise | 150 | sink1 | 264.8 | 266.0 | 306.2 | 306.6 | 306.4 | 305.7 | 254.4 | 255.0 |
| clkbuf_4 | branch3 | 1000 | rise | 150 | sink1 | 279.2 | 280.8 | 299.2 | 300.0 | 299.9 | 299.6 | 259.5 | 259.6 |
| clkbuf_4 | branch3 | 1000 | rise | 150 | sink2 | 279.2 | 280.8 | 301.4 | 302.0 | 301.9 | 301.7 | 259.5 | 259.8 |
| clkbuf_4 | branch3 | 1000 | rise | 150 | sink3 | 279.2 | 280.8 | 304.8 | 305.2 | 305.2 | 304.8 | 259.5 | 259.6 |
| clkbuf_4 | line_buf8 | 1000 | rise | 150 | sink1 | 269.8 | 271.1 | 314.8 | 315.3 | 315.0 | 314.2 | 269.5 | 266.8 |
| clkbuf_4 | line20 | 1000 | rise | 400 | sink1 | 324.5 | 326.1 | 365.9 | 366.7 | 366.5 | 365.8 | 255.2 | 255.7 |
| clkbuf_4 | branch3 | 1000 | rise | 400 | sink1 | 338.9 | 340.9 | 358.8 | 360.0 | 359.9 | 359.7 | 260.2 | 260.2 |
| clkbuf_4 | branch3 | 1000 | rise | 400 | sink2 | 338.9 | 340.9 | 361.0 | 362.0 | 361.9 | 361.7 | 260.2 | 260.4 |
| clkbuf_4 | branch3 | 1000 | rise | 400 | sink3 | 338.9 | 340.9 | 364.4 | 365.2 | 365.2 | 364.9 | 260.2 | 260.3 |
| clkbuf_4 | line_buf8 | 1000 | rise | 400 | sink1 | 329.5 | 331.2 | 374.4 | 375.3 | 375.1 | 374.3 | 270.2 | 267.4 |
| clkbuf_4 | line20 | 1000 | fall | 50 | sink1 | 211.8 | 212.6 | 251.7 | 252.3 | 251.9 | 251.9 | 170.4 | 168.8 |
| clkbuf_4 | branch3 | 1000 | fall | 50 | sink1 | 223.4 | 224.3 | 242.2 | 242.9 | 242.8 | 242.7 | 172.0 | 168.5 |
| clkbuf_4 | branch3 | 1000 | fall | 50 | sink2 | 223.4 | 224.3 | 244.2 | 244.9 | 244.8 | 244.7 | 172.0 | 168.8 |
| clkbuf_4 | branch3 | 1000 | fall | 50 | sink3 | 223.4 | 224.3 | 247.4 | 248.0 | 247.9 | 247.8 | 172.3 | 168.6 |
| clkbuf_4 | line_buf8 | 1000 | fall | 50 | sink1 | 214.1 | 215.0 | 257.3 | 257.8 | 257.3 | 257.3 | 177.7 | 175.5 |
| clkbuf_4 | line20 | 1000 | fall | 150 | sink1 | 258.0 | 258.7 | 298.0 | 298.5 | 298.1 | 298.0 | 170.5 | 168.9 |
| clkbuf_4 | branch3 | 1000 | fall | 150 | sink1 | 269.6 | 270.5 | 288.4 | 289.1 | 288.9 | 288.9 | 172.0 | 168.5 |
| clkbuf_4 | branch3 | 1000 | fall | 150 | sink2 | 269.6 | 270.5 | 290.4 | 291.0 | 290.9 | 290.8 | 172.1 | 168.8 |
| clkbuf_4 | branch3 | 1000 | fall | 150 | sink3 | 269.6 | 270.5 | 293.6 | 294.2 | 294.1 | 294.0 | 172.3 | 168.6 |
| clkbuf_4 | line_buf8 | 1000 | fall | 150 | sink1 | 260.4 | 261.2 | 303.5 | 303.9 | 303.4 | 303.4 | 177.7 | 175.5 |
| clkbuf_4 | line20 | 1000 | fall | 400 | sink1 | 364.0 | 364.6 | 403.8 | 404.2 | 403.8 | 403.9 | 171.8 | 170.1 |
| clkbuf_4 | branch3 | 1000 | fall | 400 | sink1 | 375.5 | 376.2 | 394.2 | 394.8 | 394.6 | 394.6 | 173.2 | 169.6 |
| clkbuf_4 | branch3 | 1000 | fall | 400 | sink2 | 375.5 | 376.2 | 396.2 | 396.8 | 396.6 | 396.6 | 173.3 | 170.0 |
| clkbuf_4 | branch3 | 1000 | fall | 400 | sink3 | 375.5 | 376.2 | 399.4 | 399.9 | 399.8 | 399.7 | 173.5 | 169.8 |
| clkbuf_4 | line_buf8 | 1000 | fall | 400 | sink1 | 366.4 | 367.1 | 409.4 | 409.7 | 409.2 | 409.3 | 178.9 | 176.7 |
| nand3_2 | line20 | 1000 | rise | 50 | sink1 | 336.8 | 338.5 | 376.6 | 378.0 | 378.0 | 377.8 | 473.3 | 470.7 |
| nand3_2 | branch3 | 1000 | rise | 50 | sink1 | 357.0 | 358.8 | 375.7 | 377.3 | 377.3 | 377.3 | 491.2 | 482.2 |
| nand3_2 | branch3 | 1000 | rise | 50 | sink2 | 357.0 | 358.8 | 377.7 | 379.3 | 379.3 | 379.2 | 491.2 | 482.3 |
| nand3_2 | branch3 | 1000 | rise | 50 | sink3 | 357.0 | 358.8 | 380.9 | 382.4 | 382.4 | 382.4 | 491.3 | 482.2 |
| nand3_2 | line_buf8 | 1000 | rise | 50 | sink1 | 347.1 | 349.2 | 390.3 | 391.7 | 391.6 | 391.4 | 495.7 | 488.7 |
| nand3_2 | line20 | 1000 | rise | 150 | sink1 | 369.8 | 371.5 | 409.7 | 411.0 | 411.0 | 410.8 | 473.3 | 470.7 |
| nand3_2 | branch3 | 1000 | rise | 150 | sink1 | 390.1 | 391.9 | 408.8 | 410.4 | 410.4 | 410.3 | 491.2 | 482.2 |
| nand3_2 | branch3 | 1000 | rise | 150 | sink2 | 390.1 | 391.9 | 410.8 | 412.3 | 412.3 | 412.3 | 491.2 | 482.3 |
| nand3_2 | branch3 | 1000 | rise | 150 | sink3 | 390.1 | 391.9 | 414.0 | 415.5 | 415.5 | 415.4 | 491.3 | 482.2 |
| nand3_2 | line_buf8 | 1000 | rise | 150 | sink1 | 380.2 | 382.2 | 423.4 | 424.7 | 424.7 | 424.4 | 495.7 | 488.7 |
| nand3_2 | line20 | 1000 | rise | 400 | sink1 | 453.6 | 455.2 | 493.4 | 494.7 | 494.7 | 494.5 | 478.5 | 475.9 |
| nand3_2 | branch3 | 1000 | rise | 400 | sink1 | 473.8 | 475.5 | 492.5 | 494.0 | 494.0 | 493.9 | 495.5 | 486.5 |
| nand3_2 | branch3 | 1000 | rise | 400 | sink2 | 473.8 | 475.5 | 494.5 | 496.0 | 495.9 | 495.9 | 495.5 | 486.7 |
| nand3_2 | branch3 | 1000 | rise | 400 | sink3 | 473.8 | 475.5 | 497.7 | 499.1 | 499.1 | 499.0 | 495.6 | 486.6 |
| nand3_2 | line_buf8 | 1000 | rise | 400 | sink1 | 463.9 | 465.8 | 507.1 | 508.3 | 508.3 | 508.1 | 500.1 | 493.1 |
| nand3_2 | line20 | 1000 | fall | 50 | sink1 | 338.1 | 340.3 | 380.1 | 380.6 | 380.6 | 380.2 | 484.7 | 486.4 |
| nand3_2 | branch3 | 1000 | fall | 50 | sink1 | 361.0 | 363.9 | 381.9 | 383.0 | 383.0 | 382.8 | 502.2 | 504.5 |
| nand3_2 | branch3 | 1000 | fall | 50 | sink2 | 361.0 | 363.9 | 384.3 | 385.0 | 385.0 | 384.8 | 502.2 | 504.6 |
| nand3_2 | branch3 | 1000 | fall | 50 | sink3 | 361.0 | 363.9 | 387.8 | 388.2 | 388.2 | 388.0 | 502.2 | 504.5 |
| nand3_2 | line_buf8 | 1000 | fall | 50 | sink1 | 350.2 | 352.4 | 395.2 | 396.2 | 396.2 | 395.7 | 510.6 | 508.0 |
| nand3_2 | line20 | 1000 | fall | 150 | sink1 | 384.1 | 386.2 | 426.1 | 426.6 | 426.6 | 426.1 | 484.7 | 486.4 |
| nand3_2 | branch3 | 1000 | fall | 150 | sink1 | 407.1 | 409.9 | 428.0 | 428.9 | 428.9 | 428.8 | 502.2 | 504.5 |
| nand3_2 | branch3 | 1000 | fall | 150 | sink2 | 407.1 | 409.9 | 430.4 | 431.0 | 431.0 | 430.8 | 502.2 | 504.6 |
| nand3_2 | branch3 | 1000 | fall | 150 | sink3 | 407.1 | 409.9 | 433.9 | 434.2 | 434.2 | 434.0 | 502.2 | 504.5 |
| nand3_2 | line_buf8 | 1000 | fall | 150 | sink1 | 396.3 | 398.4 | 441.3 | 442.2 | 442.2 | 441.6 | 510.6 | 508.0 |
| nand3_2 | line20 | 1000 | fall | 400 | sink1 | 500.0 | 501.9 | 542.0 | 542.3 | 542.2 | 541.8 | 485.4 | 487.1 |
| nand3_2 | branch3 | 1000 | fall | 400 | sink1 | 523.1 | 525.6 | 544.0 | 544.7 | 544.7 | 544.5 | 502.5 | 504.7 |
| nand3_2 | branch3 | 1000 | fall | 400 | sink2 | 523.1 | 525.6 | 546.3 | 546.7 | 546.7 | 546.6 | 502.5 | 504.9 |
| nand3_2 | branch3 | 1000 | fall | 400 | sink3 | 523.1 | 525.6 | 549.9 | 549.9 | 550.0 | 549.8 | 502.5 | 504.8 |
| nand3_2 | line_buf8 | 1000 | fall | 400 | sink1 | 512.2 | 514.1 | 557.2 | 557.9 | 557.8 | 557.3 | 511.0 | 508.4 |
| a21oi_1 | line20 | 1000 | rise | 50 | sink1 | 476.9 | 480.9 | 516.6 | 520.3 | 520.3 | 520.2 | 649.9 | 648.2 |
| a21oi_1 | branch3 | 1000 | rise | 50 | sink1 | 502.1 | 506.2 | 520.9 | 524.7 | 524.7 | 524.7 | 677.9 | 667.4 |
| a21oi_1 | branch3 | 1000 | rise | 50 | sink2 | 502.1 | 506.2 | 522.9 | 526.7 | 526.7 | 526.6 | 677.9 | 667.5 |
| a21oi_1 | branch3 | 1000 | rise | 50 | sink3 | 502.1 | 506.2 | 526.1 | 529.8 | 529.8 | 529.8 | 678.0 | 667.4 |
| a21oi_1 | line_buf8 | 1000 | rise | 50 | sink1 | 492.4 | 496.8 | 535.5 | 539.1 | 539.1 | 539.0 | 684.3 | 672.9 |
| a21oi_1 | line20 | 1000 | rise | 150 | sink1 | 512.2 | 516.1 | 551.9 | 555.5 | 555.5 | 555.4 | 649.9 | 648.2 |
| a21oi_1 | branch3 | 1000 | rise | 150 | sink1 | 537.5 | 541.5 | 556.2 | 560.0 | 560.0 | 559.9 | 677.9 | 667.4 |
| a21oi_1 | branch3 | 1000 | rise | 150 | sink2 | 537.5 | 541.5 | 558.2 | 561.9 | 561.9 | 561.9 | 677.9 | 667.5 |
| a21oi_1 | branch3 | 1000 | rise | 150 | sink3 | 537.5 | 541.5 | 561.4 | 565.1 | 565.1 | 565.0 | 678.0 | 667.4 |
| a21oi_1 | line_buf8 | 1000 | rise | 150 | sink1 | 527.7 | 532.0 | 570.9 | 574.4 | 574.4 | 574.2 | 684.3 | 672.9 |
| a21oi_1 | line20 | 1000 | rise | 400 | sink1 | 601.2 | 604.9 | 640.9 | 644.3 | 644.3 | 644.2 | 650.0 | 648.3 |
| a21oi_1 | branch3 | 1000 | rise | 400 | sink1 | 626.5 | 630.3 | 645.3 | 648.8 | 648.8 | 648.7 | 677.9 | 667.4 |
| a21oi_1 | branch3 | 1000 | rise | 400 | sink2 | 626.5 | 630.3 | 647.3 | 650.7 | 650.7 | 650.7 | 677.9 | 667.5 |
| a21oi_1 | branch3 | 1000 | rise | 400 | sink3 | 626.5 | 630.3 | 650.4 | 653.9 | 653.9 | 653.8 | 678.0 | 667.4 |
| a21oi_1 | line_buf8 | 1000 | rise | 400 | sink1 | 616.7 | 620.8 | 659.9 | 663.1 | 663.1 | 663.0 | 684.3 | 673.0 |
| a21oi_1 | line20 | 1000 | fall | 50 | sink1 | 1361.5 | 1355.8 | 1402.6 | 1395.7 | 1395.7 | 1395.6 | 1843.4 | 1841.8 |
| a21oi_1 | branch3 | 1000 | fall | 50 | sink1 | 1444.7 | 1432.8 | 1463.9 | 1451.8 | 1451.8 | 1451.7 | 1930.8 | 1932.5 |
| a21oi_1 | branch3 | 1000 | fall | 50 | sink2 | 1444.7 | 1432.8 | 1465.9 | 1453.8 | 1453.8 | 1453.8 | 1930.8 | 1932.6 |
| a21oi_1 | branch3 | 1000 | fall | 50 | sink3 | 1444.7 | 1432.8 | 1469.1 | 1457.0 | 1457.0 | 1457.0 | 1930.7 | 1932.5 |
| a21oi_1 | line_buf8 | 1000 | fall | 50 | sink1 | 1418.1 | 1410.8 | 1465.2 | 1454.2 | 1454.2 | 1454.1 | 1937.6 | 1921.5 |
| a21oi_1 | line20 | 1000 | fall | 150 | sink1 | 1401.2 | 1395.7 | 1442.2 | 1435.6 | 1435.6 | 1435.5 | 1843.4 | 1841.8 |
| a21oi_1 | branch3 | 1000 | fall | 150 | sink1 | 1484.4 | 1472.7 | 1503.6 | 1491.7 | 1491.7 | 1491.7 | 1930.8 | 1932.5 |
| a21oi_1 | branch3 | 1000 | fall | 150 | sink2 | 1484.4 | 1472.7 | 1505.6 | 1493.8 | 1493.8 | 1493.7 | 1930.8 | 1932.6 |
| a21oi_1 | branch3 | 1000 | fall | 150 | sink3 | 1484.4 | 1472.7 | 1508.8 | 1497.0 | 1497.0 | 1496.9 | 1930.7 | 1932.5 |
| a21oi_1 | line_buf8 | 1000 | fall | 150 | sink1 | 1457.8 | 1450.8 | 1504.8 | 1494.1 | 1494.1 | 1494.0 | 1937.6 | 1921.5 |
| a21oi_1 | line20 | 1000 | fall | 400 | sink1 | 1496.5 | 1491.4 | 1537.5 | 1531.4 | 1531.4 | 1531.3 | 1843.4 | 1841.8 |
| a21oi_1 | branch3 | 1000 | fall | 400 | sink1 | 1579.7 | 1568.6 | 1598.9 | 1587.5 | 1587.5 | 1587.5 | 1930.8 | 1932.5 |
| a21oi_1 | branch3 | 1000 | fall | 400 | sink2 | 1579.7 | 1568.6 | 1600.9 | 1589.6 | 1589.6 | 1589.5 | 1930.8 | 1932.6 |
| a21oi_1 | branch3 | 1000 | fall | 400 | sink3 | 1579.7 | 1568.6 | 1604.1 | 1592.8 | 1592.8 | 1592.8 | 1930.7 | 1932.5 |
| a21oi_1 | line_buf8 | 1000 | fall | 400 | sink1 | 1553.1 | 1546.6 | 1600.2 | 1590.0 | 1590.0 | 1589.9 | 1937.6 | 1921.5 |
| mux2_1 | line20 | 1000 | rise | 50 | sink1 | 699.7 | 704.3 | 742.5 | 744.5 | 744.5 | 744.2 | 936.7 | 940.8 |
| mux2_1 | branch3 | 1000 | rise | 50 | sink1 | 742.3 | 745.2 | 763.6 | 764.2 | 764.2 | 764.1 | 977.8 | 983.9 |
| mux2_1 | branch3 | 1000 | rise | 50 | sink2 | 742.3 | 745.2 | 766.0 | 766.2 | 766.2 | 766.1 | 977.8 | 983.9 |
| mux2_1 | branch3 | 1000 | rise | 50 | sink3 | 742.3 | 745.2 | 769.5 | 769.4 | 769.4 | 769.3 | 977.7 | 983.9 |
| mux2_1 | line_buf8 | 1000 | rise | 50 | sink1 | 726.3 | 730.4 | 771.7 | 773.9 | 773.9 | 773.7 | 985.7 | 982.1 |
| mux2_1 | line20 | 1000 | rise | 150 | sink1 | 730.7 | 735.8 | 773.4 | 776.0 | 776.0 | 775.7 | 936.7 | 940.8 |
| mux2_1 | branch3 | 1000 | rise | 150 | sink1 | 773.3 | 776.7 | 794.6 | 795.7 | 795.7 | 795.6 | 977.8 | 983.8 |
| mux2_1 | branch3 | 1000 | rise | 150 | sink2 | 773.3 | 776.7 | 797.0 | 797.8 | 797.7 | 797.7 | 977.8 | 983.9 |
| mux2_1 | branch3 | 1000 | rise | 150 | sink3 | 773.3 | 776.7 | 800.5 | 801.0 | 801.0 | 800.9 | 977.7 | 983.9 |
| mux2_1 | line_buf8 | 1000 | rise | 150 | sink1 | 757.3 | 761.9 | 802.7 | 805.4 | 805.5 | 805.2 | 985.7 | 982.1 |
| mux2_1 | line20 | 1000 | rise | 400 | sink1 | 771.3 | 778.1 | 814.1 | 818.2 | 818.2 | 817.9 | 936.7 | 940.8 |
| mux2_1 | branch3 | 1000 | rise | 400 | sink1 | 813.9 | 818.9 | 835.3 | 837.9 | 837.9 | 837.8 | 977.8 | 983.8 |
| mux2_1 | branch3 | 1000 | rise | 400 | sink2 | 813.9 | 818.9 | 837.6 | 840.0 | 840.0 | 839.9 | 977.8 | 983.9 |
| mux2_1 | branch3 | 1000 | rise | 400 | sink3 | 813.9 | 818.9 | 841.1 | 843.2 | 843.2 | 843.1 | 977.7 | 983.9 |
| mux2_1 | line_buf8 | 1000 | rise | 400 | sink1 | 797.9 | 804.1 | 843.3 | 847.7 | 847.7 | 847.4 | 985.7 | 982.1 |
| mux2_1 | line20 | 1000 | fall | 50 | sink1 | 478.8 | 474.5 | 518.6 | 513.9 | 513.9 | 513.8 | 396.6 | 392.9 |
| mux2_1 | branch3 | 1000 | fall | 50 | sink1 | 496.9 | 492.6 | 515.7 | 511.1 | 511.1 | 511.0 | 411.1 | 402.0 |
| mux2_1 | branch3 | 1000 | fall | 50 | sink2 | 496.9 | 492.6 | 517.7 | 513.0 | 513.0 | 513.0 | 411.2 | 402.1 |
| mux2_1 | branch3 | 1000 | fall | 50 | sink3 | 496.9 | 492.6 | 520.9 | 516.2 | 516.2 | 516.1 | 411.3 | 402.1 |
| mux2_1 | line_buf8 | 1000 | fall | 50 | sink1 | 487.5 | 483.3 | 530.6 | 525.7 | 525.7 | 525.6 | 413.3 | 407.2 |
| mux2_1 | line20 | 1000 | fall | 150 | sink1 | 518.7 | 514.4 | 558.5 | 553.8 | 553.8 | 553.7 | 396.6 | 392.9 |
| mux2_1 | branch3 | 1000 | fall | 150 | sink1 | 536.8 | 532.5 | 555.6 | 551.0 | 550.9 | 550.9 | 411.1 | 402.0 |
| mux2_1 | branch3 | 1000 | fall | 150 | sink2 | 536.8 | 532.5 | 557.6 | 552.9 | 552.9 | 552.9 | 411.2 | 402.1 |
| mux2_1 | branch3 | 1000 | fall | 150 | sink3 | 536.8 | 532.5 | 560.7 | 556.1 | 556.1 | 556.0 | 411.3 | 402.1 |
| mux2_1 | line_buf8 | 1000 | fall | 150 | sink1 | 527.4 | 523.2 | 570.4 | 565.6 | 565.6 | 565.5 | 413.3 | 407.2 |
| mux2_1 | line20 | 1000 | fall | 400 | sink1 | 625.2 | 620.7 | 664.9 | 660.1 | 660.1 | 660.0 | 396.8 | 393.2 |
| mux2_1 | branch3 | 1000 | fall | 400 | sink1 | 643.3 | 638.8 | 662.0 | 657.3 | 657.3 | 657.2 | 411.4 | 402.3 |
| mux2_1 | branch3 | 1000 | fall | 400 | sink2 | 643.3 | 638.8 | 664.0 | 659.2 | 659.2 | 659.2 | 411.4 | 402.4 |
| mux2_1 | branch3 | 1000 | fall | 400 | sink3 | 643.3 | 638.8 | 667.2 | 662.4 | 662.4 | 662.3 | 411.5 | 402.3 |
| mux2_1 | line_buf8 | 1000 | fall | 400 | sink1 | 633.8 | 629.5 | 676.9 | 671.9 | 671.9 | 671.8 | 413.5 | 407.4 |
| inv_2 | line20 | 2000 | rise | 50 | sink1 | 205.7 | 204.8 | 365.1 | 363.6 | 360.4 | 359.0 | 431.6 | 428.2 |
| inv_2 | branch3 | 2000 | rise | 50 | sink1 | 243.7 | 243.0 | 316.7 | 315.6 | 314.2 | 314.2 | 410.6 | 404.5 |
| inv_2 | branch3 | 2000 | rise | 50 | sink2 | 243.7 | 243.0 | 324.3 | 323.2 | 321.9 | 321.6 | 410.8 | 406.5 |
| inv_2 | branch3 | 2000 | rise | 50 | sink3 | 243.7 | 243.0 | 336.6 | 335.4 | 334.3 | 333.8 | 411.4 | 405.1 |
| inv_2 | line_buf8 | 2000 | rise | 50 | sink1 | 207.2 | 206.3 | 373.1 | 371.2 | 367.9 | 366.4 | 444.9 | 438.3 |
| inv_2 | line20 | 2000 | rise | 150 | sink1 | 243.7 | 242.6 | 402.9 | 401.4 | 398.3 | 396.9 | 431.9 | 428.4 |
| inv_2 | branch3 | 2000 | rise | 150 | sink1 | 281.6 | 280.9 | 354.6 | 353.6 | 352.1 | 352.1 | 410.6 | 404.4 |
| inv_2 | branch3 | 2000 | rise | 150 | sink2 | 281.6 | 280.9 | 362.2 | 361.1 | 359.8 | 359.6 | 410.8 | 406.6 |
| inv_2 | branch3 | 2000 | rise | 150 | sink3 | 281.6 | 280.9 | 374.5 | 373.3 | 372.2 | 371.7 | 411.4 | 405.1 |
| inv_2 | line_buf8 | 2000 | rise | 150 | sink1 | 245.3 | 244.1 | 410.9 | 409.0 | 405.8 | 404.3 | 445.2 | 438.5 |
| inv_2 | line20 | 2000 | rise | 400 | sink1 | 343.1 | 342.3 | 497.9 | 496.5 | 494.1 | 496.6 | 441.3 | 437.7 |
| inv_2 | branch3 | 2000 | rise | 400 | sink1 | 377.0 | 376.5 | 450.0 | 449.1 | 447.6 | 447.7 | 418.5 | 412.4 |
| inv_2 | branch3 | 2000 | rise | 400 | sink2 | 377.0 | 376.5 | 457.6 | 456.6 | 455.3 | 455.1 | 418.8 | 415.0 |
| inv_2 | branch3 | 2000 | rise | 400 | sink3 | 377.0 | 376.5 | 469.9 | 468.9 | 467.7 | 467.3 | 419.9 | 413.6 |
| inv_2 | line_buf8 | 2000 | rise | 400 | sink1 | 344.7 | 343.9 | 505.8 | 504.2 | 501.6 | 504.0 | 454.2 | 447.2 |
| inv_2 | line20 | 2000 | fall | 50 | sink1 | 580.7 | 585.0 | 743.2 | 744.2 | 743.4 | 740.5 | 978.9 | 982.1 |
| inv_2 | branch3 | 2000 | fall | 50 | sink1 | 625.6 | 631.0 | 702.9 | 704.4 | 704.2 | 703.1 | 975.2 | 979.4 |
| inv_2 | branch3 | 2000 | fall | 50 | sink2 | 625.6 | 631.0 | 711.2 | 712.2 | 711.9 | 710.7 | 975.2 | 980.0 |
| inv_2 | branch3 | 2000 | fall | 50 | sink3 | 625.6 | 631.0 | 724.2 | 724.4 | 724.4 | 723.1 | 975.3 | 979.6 |
| inv_2 | line_buf8 | 2000 | fall | 50 | sink1 | 590.8 | 595.2 | 759.8 | 761.4 | 760.4 | 757.4 | 1006.3 | 1005.4 |
| inv_2 | line20 | 2000 | fall | 150 | sink1 | 626.9 | 631.0 | 789.3 | 790.2 | 789.3 | 786.4 | 978.9 | 982.1 |
| inv_2 | branch3 | 2000 | fall | 150 | sink1 | 671.9 | 677.1 | 749.2 | 750.5 | 750.3 | 749.3 | 975.2 | 979.4 |
| inv_2 | branch3 | 2000 | fall | 150 | sink2 | 671.9 | 677.1 | 757.5 | 758.3 | 758.0 | 756.9 | 975.2 | 980.0 |
| inv_2 | branch3 | 2000 | fall | 150 | sink3 | 671.9 | 677.1 | 770.5 | 770.6 | 770.5 | 769.2 | 975.3 | 979.6 |
| inv_2 | line_buf8 | 2000 | fall | 150 | sink1 | 637.0 | 641.1 | 806.0 | 807.3 | 806.4 | 803.3 | 1006.3 | 1005.4 |
| inv_2 | line20 | 2000 | fall | 400 | sink1 | 743.0 | 746.8 | 905.5 | 906.0 | 905.1 | 902.2 | 979.0 | 982.2 |
| inv_2 | branch3 | 2000 | fall | 400 | sink1 | 788.1 | 793.1 | 865.5 | 866.6 | 866.3 | 865.3 | 975.2 | 979.4 |
| inv_2 | branch3 | 2000 | fall | 400 | sink2 | 788.1 | 793.1 | 873.8 | 874.3 | 874.0 | 872.9 | 975.2 | 980.1 |
| inv_2 | branch3 | 2000 | fall | 400 | sink3 | 788.1 | 793.1 | 886.8 | 886.6 | 886.5 | 885.2 | 975.3 | 979.6 |
| inv_2 | line_buf8 | 2000 | fall | 400 | sink1 | 753.1 | 756.9 | 922.1 | 923.1 | 922.1 | 919.1 | 1006.3 | 1005.5 |
| clkbuf_4 | line20 | 2000 | rise | 50 | sink1 | 319.3 | 321.6 | 484.1 | 484.7 | 481.6 | 477.0 | 539.4 | 541.1 |
| clkbuf_4 | branch3 | 2000 | rise | 50 | sink1 | 357.2 | 360.5 | 433.6 | 435.2 | 434.0 | 432.7 | 518.1 | 520.0 |
| clkbuf_4 | branch3 | 2000 | rise | 50 | sink2 | 357.2 | 360.5 | 441.8 | 443.1 | 441.8 | 440.3 | 518.1 | 521.6 |
| clkbuf_4 | branch3 | 2000 | rise | 50 | sink3 | 357.2 | 360.5 | 454.7 | 455.3 | 454.5 | 452.6 | 518.4 | 520.4 |
| clkbuf_4 | line_buf8 | 2000 | rise | 50 | sink1 | 322.2 | 324.6 | 493.9 | 495.0 | 491.7 | 486.8 | 556.3 | 555.1 |
| clkbuf_4 | line20 | 2000 | rise | 150 | sink1 | 355.6 | 357.9 | 520.4 | 521.0 | 517.8 | 513.3 | 539.4 | 541.1 |
| clkbuf_4 | branch3 | 2000 | rise | 150 | sink1 | 393.5 | 396.9 | 469.9 | 471.6 | 470.3 | 469.0 | 518.1 | 520.0 |
| clkbuf_4 | branch3 | 2000 | rise | 150 | sink2 | 393.5 | 396.9 | 478.1 | 479.4 | 478.1 | 476.6 | 518.1 | 521.6 |
| clkbuf_4 | branch3 | 2000 | rise | 150 | sink3 | 393.5 | 396.9 | 491.0 | 491.7 | 490.8 | 488.9 | 518.4 | 520.4 |
| clkbuf_4 | line_buf8 | 2000 | rise | 150 | sink1 | 358.5 | 360.9 | 530.2 | 531.3 | 527.9 | 523.1 | 556.3 | 555.1 |
| clkbuf_4 | line20 | 2000 | rise | 400 | sink1 | 415.3 | 417.8 | 580.0 | 580.9 | 577.8 | 573.2 | 539.6 | 541.2 |
| clkbuf_4 | branch3 | 2000 | rise | 400 | sink1 | 453.2 | 456.9 | 529.6 | 531.5 | 530.3 | 529.0 | 518.3 | 520.1 |
| clkbuf_4 | branch3 | 2000 | rise | 400 | sink2 | 453.2 | 456.9 | 537.7 | 539.4 | 538.1 | 536.6 | 518.3 | 521.7 |
| clkbuf_4 | branch3 | 2000 | rise | 400 | sink3 | 453.2 | 456.9 | 550.6 | 551.6 | 550.8 | 548.9 | 518.5 | 520.5 |
| clkbuf_4 | line_buf8 | 2000 | rise | 400 | sink1 | 418.2 | 420.9 | 589.8 | 591.2 | 587.9 | 583.0 | 556.5 | 555.3 |
| clkbuf_4 | line20 | 2000 | fall | 50 | sink1 | 252.0 | 252.8 | 411.1 | 411.7 | 408.4 | 407.0 | 371.3 | 368.9 |
| clkbuf_4 | branch3 | 2000 | fall | 50 | sink1 | 287.2 | 289.1 | 360.6 | 362.0 | 360.1 | 360.2 | 343.7 | 339.6 |
| clkbuf_4 | branch3 | 2000 | fall | 50 | sink2 | 287.2 | 289.1 | 368.1 | 369.5 | 367.8 | 367.7 | 344.0 | 342.4 |
| clkbuf_4 | branch3 | 2000 | fall | 50 | sink3 | 287.2 | 289.1 | 380.5 | 381.8 | 380.3 | 379.9 | 344.8 | 340.6 |
| clkbuf_4 | line_buf8 | 2000 | fall | 50 | sink1 | 252.7 | 253.4 | 418.1 | 418.4 | 415.0 | 413.5 | 382.8 | 377.9 |
| clkbuf_4 | line20 | 2000 | fall | 150 | sink1 | 298.3 | 298.9 | 457.4 | 457.8 | 454.6 | 453.2 | 371.3 | 368.9 |
| clkbuf_4 | branch3 | 2000 | fall | 150 | sink1 | 333.6 | 335.3 | 406.9 | 408.2 | 406.3 | 406.4 | 343.7 | 339.6 |
| clkbuf_4 | branch3 | 2000 | fall | 150 | sink2 | 333.6 | 335.3 | 414.5 | 415.7 | 414.0 | 413.9 | 344.0 | 342.4 |
| clkbuf_4 | branch3 | 2000 | fall | 150 | sink3 | 333.6 | 335.3 | 426.8 | 428.0 | 426.5 | 426.1 | 344.8 | 340.6 |
| clkbuf_4 | line_buf8 | 2000 | fall | 150 | sink1 | 299.0 | 299.6 | 464.4 | 464.6 | 461.2 | 459.7 | 382.8 | 377.9 |
| clkbuf_4 | line20 | 2000 | fall | 400 | sink1 | 404.7 | 405.1 | 563.3 | 563.6 | 560.4 | 559.4 | 371.6 | 369.2 |
| clkbuf_4 | branch3 | 2000 | fall | 400 | sink1 | 439.5 | 441.1 | 512.8 | 513.9 | 512.1 | 512.2 | 343.9 | 339.8 |
| clkbuf_4 | branch3 | 2000 | fall | 400 | sink2 | 439.5 | 441.1 | 520.3 | 521.5 | 519.8 | 519.7 | 344.1 | 342.6 |
| clkbuf_4 | branch3 | 2000 | fall | 400 | sink3 | 439.5 | 441.1 | 532.7 | 533.7 | 532.3 | 531.9 | 345.0 | 340.8 |
| clkbuf_4 | line_buf8 | 2000 | fall | 400 | sink1 | 405.4 | 405.8 | 570.3 | 570.4 | 567.0 | 565.9 | 383.2 | 378.2 |
| nand3_2 | line20 | 2000 | rise | 50 | sink1 | 587.5 | 590.9 | 744.2 | 747.1 | 746.2 | 745.2 | 955.5 | 953.9 |
| nand3_2 | branch3 | 2000 | rise | 50 | sink1 | 632.0 | 635.7 | 704.3 | 707.4 | 707.2 | 706.8 | 953.2 | 945.4 |
| nand3_2 | branch3 | 2000 | rise | 50 | sink2 | 632.0 | 635.7 | 711.8 | 714.9 | 714.7 | 714.3 | 953.3 | 946.1 |
| nand3_2 | branch3 | 2000 | rise | 50 | sink3 | 632.0 | 635.7 | 724.1 | 727.1 | 727.0 | 726.5 | 953.6 | 945.7 |
| nand3_2 | line_buf8 | 2000 | rise | 50 | sink1 | 595.9 | 599.8 | 759.4 | 761.9 | 761.0 | 759.9 | 987.6 | 973.5 |
| nand3_2 | line20 | 2000 | rise | 150 | sink1 | 620.6 | 623.9 | 777.4 | 780.1 | 779.2 | 778.2 | 955.4 | 953.9 |
| nand3_2 | branch3 | 2000 | rise | 150 | sink1 | 665.2 | 668.8 | 737.5 | 740.5 | 740.3 | 739.9 | 953.2 | 945.4 |
| nand3_2 | branch3 | 2000 | rise | 150 | sink2 | 665.2 | 668.8 | 745.0 | 748.1 | 747.8 | 747.4 | 953.3 | 946.1 |
| nand3_2 | branch3 | 2000 | rise | 150 | sink3 | 665.2 | 668.8 | 757.3 | 760.2 | 760.1 | 759.6 | 953.6 | 945.7 |
| nand3_2 | line_buf8 | 2000 | rise | 150 | sink1 | 629.0 | 632.8 | 792.5 | 794.9 | 794.0 | 792.9 | 987.6 | 973.5 |
| nand3_2 | line20 | 2000 | rise | 400 | sink1 | 704.1 | 707.3 | 860.9 | 863.5 | 862.6 | 861.6 | 955.6 | 954.0 |
| nand3_2 | branch3 | 2000 | rise | 400 | sink1 | 748.8 | 752.2 | 821.1 | 824.0 | 823.7 | 823.4 | 953.2 | 945.4 |
| nand3_2 | branch3 | 2000 | rise | 400 | sink2 | 748.8 | 752.2 | 828.6 | 831.5 | 831.2 | 830.8 | 953.3 | 946.3 |
| nand3_2 | branch3 | 2000 | rise | 400 | sink3 | 748.8 | 752.2 | 840.9 | 843.7 | 843.5 | 843.0 | 953.6 | 945.7 |
| nand3_2 | line_buf8 | 2000 | rise | 400 | sink1 | 712.6 | 716.2 | 876.1 | 878.3 | 877.3 | 876.3 | 987.7 | 973.6 |
| nand3_2 | line20 | 2000 | fall | 50 | sink1 | 586.6 | 590.9 | 749.1 | 750.1 | 749.3 | 746.4 | 983.9 | 987.1 |
| nand3_2 | branch3 | 2000 | fall | 50 | sink1 | 631.3 | 636.7 | 708.7 | 710.1 | 709.9 | 708.9 | 980.3 | 984.5 |
| nand3_2 | branch3 | 2000 | fall | 50 | sink2 | 631.3 | 636.7 | 717.0 | 717.9 | 717.6 | 716.5 | 980.3 | 985.1 |
| nand3_2 | branch3 | 2000 | fall | 50 | sink3 | 631.3 | 636.7 | 730.0 | 730.2 | 730.1 | 728.8 | 980.4 | 984.7 |
| nand3_2 | line_buf8 | 2000 | fall | 50 | sink1 | 596.8 | 601.1 | 765.8 | 767.3 | 766.3 | 763.3 | 1011.3 | 1010.4 |
| nand3_2 | line20 | 2000 | fall | 150 | sink1 | 632.8 | 636.9 | 795.3 | 796.1 | 795.2 | 792.3 | 983.9 | 987.1 |
| nand3_2 | branch3 | 2000 | fall | 150 | sink1 | 677.6 | 682.9 | 755.0 | 756.3 | 756.1 | 755.0 | 980.3 | 984.5 |
| nand3_2 | branch3 | 2000 | fall | 150 | sink2 | 677.6 | 682.9 | 763.3 | 764.1 | 763.8 | 762.7 | 980.3 | 985.1 |
| nand3_2 | branch3 | 2000 | fall | 150 | sink3 | 677.6 | 682.9 | 776.3 | 776.3 | 776.3 | 775.0 | 980.4 | 984.7 |
| nand3_2 | line_buf8 | 2000 | fall | 150 | sink1 | 643.0 | 647.1 | 812.0 | 813.3 | 812.3 | 809.3 | 1011.3 | 1010.4 |
| nand3_2 | line20 | 2000 | fall | 400 | sink1 | 748.7 | 752.5 | 911.1 | 911.7 | 910.8 | 907.9 | 984.0 | 987.2 |
| nand3_2 | branch3 | 2000 | fall | 400 | sink1 | 793.7 | 798.7 | 871.1 | 872.1 | 871.9 | 870.9 | 980.3 | 984.6 |
| nand3_2 | branch3 | 2000 | fall | 400 | sink2 | 793.7 | 798.7 | 879.4 | 879.9 | 879.6 | 878.5 | 980.3 | 985.2 |
| nand3_2 | branch3 | 2000 | fall | 400 | sink3 | 793.7 | 798.7 | 892.4 | 892.1 | 892.1 | 890.8 | 980.4 | 984.7 |
| nand3_2 | line_buf8 | 2000 | fall | 400 | sink1 | 758.8 | 762.6 | 927.8 | 928.8 | 927.9 | 924.8 | 1011.3 | 1010.5 |
| a21oi_1 | line20 | 2000 | rise | 50 | sink1 | 861.0 | 867.5 | 1017.0 | 1022.8 | 1022.5 | 1021.8 | 1300.5 | 1300.0 |
| a21oi_1 | branch3 | 2000 | rise | 50 | sink1 | 910.2 | 916.8 | 982.2 | 988.3 | 988.2 | 987.9 | 1311.2 | 1302.2 |
| a21oi_1 | branch3 | 2000 | rise | 50 | sink2 | 910.2 | 916.8 | 989.8 | 995.8 | 995.7 | 995.4 | 1311.3 | 1302.6 |
| a21oi_1 | branch3 | 2000 | rise | 50 | sink3 | 910.2 | 916.8 | 1002.1 | 1008.0 | 1007.9 | 1007.6 | 1311.5 | 1302.4 |
| a21oi_1 | line_buf8 | 2000 | rise | 50 | sink1 | 874.6 | 881.6 | 1037.3 | 1042.8 | 1042.5 | 1041.7 | 1339.9 | 1326.0 |
| a21oi_1 | line20 | 2000 | rise | 150 | sink1 | 896.4 | 902.7 | 1052.3 | 1058.0 | 1057.7 | 1057.0 | 1300.5 | 1300.0 |
| a21oi_1 | branch3 | 2000 | rise | 150 | sink1 | 945.6 | 952.0 | 1017.6 | 1023.5 | 1023.4 | 1023.2 | 1311.2 | 1302.2 |
| a21oi_1 | branch3 | 2000 | rise | 150 | sink2 | 945.6 | 952.0 | 1025.2 | 1031.0 | 1030.9 | 1030.6 | 1311.3 | 1302.6 |
| a21oi_1 | branch3 | 2000 | rise | 150 | sink3 | 945.6 | 952.0 | 1037.5 | 1043.2 | 1043.2 | 1042.8 | 1311.5 | 1302.4 |
| a21oi_1 | line_buf8 | 2000 | rise | 150 | sink1 | 909.9 | 916.8 | 1072.7 | 1078.0 | 1077.7 | 1076.9 | 1339.9 | 1326.0 |
| a21oi_1 | line20 | 2000 | rise | 400 | sink1 | 985.1 | 991.2 | 1141.1 | 1146.5 | 1146.2 | 1145.4 | 1300.5 | 1300.0 |
| a21oi_1 | branch3 | 2000 | rise | 400 | sink1 | 1034.3 | 1040.5 | 1106.4 | 1112.0 | 1112.0 | 1111.7 | 1311.2 | 1302.2 |
| a21oi_1 | branch3 | 2000 | rise | 400 | sink2 | 1034.3 | 1040.5 | 1113.9 | 1119.5 | 1119.4 | 1119.1 | 1311.3 | 1302.7 |
| a21oi_1 | branch3 | 2000 | rise | 400 | sink3 | 1034.3 | 1040.5 | 1126.2 | 1131.7 | 1131.7 | 1131.3 | 1311.5 | 1302.4 |
| a21oi_1 | line_buf8 | 2000 | rise | 400 | sink1 | 998.7 | 1005.2 | 1161.4 | 1166.5 | 1166.1 | 1165.4 | 1339.9 | 1326.0 |
| a21oi_1 | line20 | 2000 | fall | 50 | sink1 | 2575.2 | 2568.9 | 2733.1 | 2725.0 | 2725.1 | 2724.4 | 3647.2 | 3643.1 |
| a21oi_1 | branch3 | 2000 | fall | 50 | sink1 | 2682.1 | 2668.6 | 2754.7 | 2741.0 | 2741.0 | 2740.7 | 3718.8 | 3718.2 |
| a21oi_1 | branch3 | 2000 | fall | 50 | sink2 | 2682.1 | 2668.6 | 2762.3 | 2748.6 | 2748.6 | 2748.4 | 3718.7 | 3718.3 |
| a21oi_1 | branch3 | 2000 | fall | 50 | sink3 | 2682.1 | 2668.6 | 2774.6 | 2760.9 | 2761.0 | 2760.7 | 3718.7 | 3718.2 |
| a21oi_1 | line_buf8 | 2000 | fall | 50 | sink1 | 2630.9 | 2622.0 | 2803.2 | 2784.9 | 2785.0 | 2784.2 | 3742.2 | 3724.2 |
| a21oi_1 | line20 | 2000 | fall | 150 | sink1 | 2615.0 | 2609.0 | 2773.0 | 2765.1 | 2765.2 | 2764.4 | 3647.2 | 3643.1 |
| a21oi_1 | branch3 | 2000 | fall | 150 | sink1 | 2722.1 | 2708.9 | 2794.7 | 2781.3 | 2781.3 | 2781.1 | 3718.8 | 3718.2 |
| a21oi_1 | branch3 | 2000 | fall | 150 | sink2 | 2722.1 | 2708.9 | 2802.3 | 2788.9 | 2788.9 | 2788.7 | 3718.7 | 3718.3 |
| a21oi_1 | branch3 | 2000 | fall | 150 | sink3 | 2722.1 | 2708.9 | 2814.6 | 2801.2 | 2801.3 | 2801.0 | 3718.7 | 3718.2 |
| a21oi_1 | line_buf8 | 2000 | fall | 150 | sink1 | 2670.8 | 2662.1 | 2843.1 | 2825.0 | 2825.1 | 2824.3 | 3742.2 | 3724.2 |
| a21oi_1 | line20 | 2000 | fall | 400 | sink1 | 2711.0 | 2705.4 | 2869.0 | 2861.6 | 2861.6 | 2860.9 | 3647.2 | 3643.1 |
| a21oi_1 | branch3 | 2000 | fall | 400 | sink1 | 2818.2 | 2805.4 | 2890.7 | 2877.8 | 2877.8 | 2877.6 | 3718.8 | 3718.2 |
| a21oi_1 | branch3 | 2000 | fall | 400 | sink2 | 2818.2 | 2805.4 | 2898.3 | 2885.4 | 2885.4 | 2885.2 | 3718.7 | 3718.3 |
| a21oi_1 | branch3 | 2000 | fall | 400 | sink3 | 2818.2 | 2805.4 | 2910.7 | 2897.8 | 2897.8 | 2897.5 | 3718.7 | 3718.2 |
| a21oi_1 | line_buf8 | 2000 | fall | 400 | sink1 | 2766.8 | 2758.6 | 2939.1 | 2921.5 | 2921.5 | 2920.8 | 3742.2 | 3724.2 |
| mux2_1 | line20 | 2000 | rise | 50 | sink1 | 1260.2 | 1268.6 | 1421.2 | 1425.9 | 1425.9 | 1424.1 | 1876.5 | 1883.0 |
| mux2_1 | branch3 | 2000 | rise | 50 | sink1 | 1324.8 | 1330.6 | 1401.0 | 1403.4 | 1403.4 | 1402.8 | 1898.9 | 1907.7 |
| mux2_1 | branch3 | 2000 | rise | 50 | sink2 | 1324.8 | 1330.6 | 1408.7 | 1411.1 | 1411.1 | 1410.4 | 1898.9 | 1907.9 |
| mux2_1 | branch3 | 2000 | rise | 50 | sink3 | 1324.8 | 1330.6 | 1421.3 | 1423.4 | 1423.5 | 1422.8 | 1898.9 | 1907.8 |
| mux2_1 | line_buf8 | 2000 | rise | 50 | sink1 | 1285.2 | 1292.8 | 1455.2 | 1457.0 | 1457.0 | 1455.0 | 1926.6 | 1925.9 |
| mux2_1 | line20 | 2000 | rise | 150 | sink1 | 1291.2 | 1300.1 | 1452.2 | 1457.4 | 1457.4 | 1455.5 | 1876.5 | 1883.0 |
| mux2_1 | branch3 | 2000 | rise | 150 | sink1 | 1355.9 | 1362.2 | 1432.1 | 1435.0 | 1435.0 | 1434.4 | 1898.9 | 1907.7 |
| mux2_1 | branch3 | 2000 | rise | 150 | sink2 | 1355.9 | 1362.2 | 1439.8 | 1442.7 | 1442.6 | 1442.0 | 1898.9 | 1907.9 |
| mux2_1 | branch3 | 2000 | rise | 150 | sink3 | 1355.9 | 1362.2 | 1452.4 | 1455.0 | 1455.0 | 1454.3 | 1898.9 | 1907.8 |
| mux2_1 | line_buf8 | 2000 | rise | 150 | sink1 | 1316.2 | 1324.3 | 1486.2 | 1488.5 | 1488.5 | 1486.5 | 1926.6 | 1925.9 |
| mux2_1 | line20 | 2000 | rise | 400 | sink1 | 1331.9 | 1342.4 | 1492.9 | 1499.7 | 1499.7 | 1497.8 | 1876.5 | 1883.0 |
| mux2_1 | branch3 | 2000 | rise | 400 | sink1 | 1396.6 | 1404.5 | 1472.8 | 1477.3 | 1477.3 | 1476.7 | 1898.9 | 1907.7 |
| mux2_1 | branch3 | 2000 | rise | 400 | sink2 | 1396.6 | 1404.5 | 1480.5 | 1485.0 | 1485.0 | 1484.3 | 1898.9 | 1907.9 |
| mux2_1 | branch3 | 2000 | rise | 400 | sink3 | 1396.6 | 1404.5 | 1493.1 | 1497.3 | 1497.3 | 1496.6 | 1898.9 | 1907.8 |
| mux2_1 | line_buf8 | 2000 | rise | 400 | sink1 | 1356.9 | 1366.6 | 1526.9 | 1530.7 | 1530.7 | 1528.8 | 1926.6 | 1925.9 |
| mux2_1 | line20 | 2000 | fall | 50 | sink1 | 683.0 | 678.0 | 839.9 | 834.3 | 833.1 | 832.3 | 788.4 | 782.8 |
| mux2_1 | branch3 | 2000 | fall | 50 | sink1 | 725.0 | 720.1 | 797.3 | 791.9 | 791.5 | 791.2 | 785.9 | 774.9 |
| mux2_1 | branch3 | 2000 | fall | 50 | sink2 | 725.0 | 720.1 | 804.9 | 799.4 | 799.1 | 798.7 | 786.1 | 775.9 |
| mux2_1 | branch3 | 2000 | fall | 50 | sink3 | 725.0 | 720.1 | 817.2 | 811.6 | 811.4 | 810.9 | 786.5 | 775.3 |
| mux2_1 | line_buf8 | 2000 | fall | 50 | sink1 | 689.7 | 684.9 | 853.2 | 847.2 | 845.9 | 845.1 | 816.1 | 798.9 |
| mux2_1 | line20 | 2000 | fall | 150 | sink1 | 723.0 | 717.9 | 879.8 | 874.2 | 873.0 | 872.2 | 788.4 | 782.8 |
| mux2_1 | branch3 | 2000 | fall | 150 | sink1 | 764.9 | 760.0 | 837.3 | 831.8 | 831.4 | 831.1 | 785.9 | 774.9 |
| mux2_1 | branch3 | 2000 | fall | 150 | sink2 | 764.9 | 760.0 | 844.8 | 839.3 | 839.0 | 838.6 | 786.1 | 775.9 |
| mux2_1 | branch3 | 2000 | fall | 150 | sink3 | 764.9 | 760.0 | 857.1 | 851.5 | 851.3 | 850.8 | 786.5 | 775.3 |
| mux2_1 | line_buf8 | 2000 | fall | 150 | sink1 | 729.6 | 724.8 | 893.1 | 887.1 | 885.8 | 885.0 | 816.1 | 798.9 |
| mux2_1 | line20 | 2000 | fall | 400 | sink1 | 829.5 | 824.2 | 986.3 | 980.5 | 979.3 | 978.5 | 788.5 | 782.9 |
| mux2_1 | branch3 | 2000 | fall | 400 | sink1 | 871.5 | 866.3 | 943.8 | 938.1 | 937.8 | 937.5 | 786.0 | 775.0 |
| mux2_1 | branch3 | 2000 | fall | 400 | sink2 | 871.5 | 866.3 | 951.3 | 945.7 | 945.3 | 944.9 | 786.1 | 776.0 |
| mux2_1 | branch3 | 2000 | fall | 400 | sink3 | 871.5 | 866.3 | 963.6 | 957.8 | 957.6 | 957.1 | 786.5 | 775.3 |
| mux2_1 | line_buf8 | 2000 | fall | 400 | sink1 | 836.1 | 831.2 | 999.6 | 993.4 | 992.1 | 991.3 | 816.2 | 798.9 |

## Worst ratios by corner and temperature

These are the figures of the wires bench: the worst of abs(model - ngspice) / max(5% of ngspice, 2 ps) over the drivers, edges, slews, trees and sinks at each corner, temperature and length. The pi-model and D2M rows gate at 1.0. Elmore, pin and slew are reported only.

| Corner | Temp (C) | Length (um) | pi-model | D2M | Elmore | Pin | Slew | Worst pi-model case |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| tt | 27 | 100 | 0.44 | 0.44 | 0.44 | 0.42 | 2.28 | a21oi_1 fall 50 ps branch3 sink3:A (287.5 against 293.9 ps) |
| tt | 27 | 300 | 0.30 | 0.30 | 0.30 | 0.29 | 1.16 | mux2_1 fall 50 ps line20 sink1:A (297.5 against 302.0 ps) |
| tt | 27 | 1000 | 0.18 | 0.19 | 0.19 | 0.18 | 0.53 | mux2_1 fall 50 ps line_buf8 sink1:A (526.5 against 531.3 ps) |
| tt | 27 | 2000 | 0.14 | 0.27 | 0.36 | 0.19 | 0.42 | mux2_1 fall 50 ps line_buf8 sink1:A (848.7 against 854.8 ps) |
| tt | 150 | 100 | 0.59 | 0.59 | 0.59 | 0.59 | 2.32 | mux2_1 fall 50 ps line20 sink1:A (219.7 against 226.4 ps) |
| tt | 150 | 300 | 0.46 | 0.46 | 0.46 | 0.46 | 1.28 | mux2_1 fall 50 ps line20 sink1:A (303.7 against 310.9 ps) |
| tt | 150 | 1000 | 0.25 | 0.25 | 0.25 | 0.25 | 0.53 | mux2_1 fall 50 ps line_buf8 sink1:A (569.2 against 576.3 ps) |
| tt | 150 | 2000 | 0.19 | 0.26 | 0.49 | 0.19 | 0.55 | mux2_1 fall 50 ps line_buf8 sink1:A (940.7 against 949.7 ps) |
| ss | 27 | 100 | 0.32 | 0.32 | 0.32 | 0.33 | 2.15 | a21oi_1 rise 50 ps line20 sink1:A (107.6 against 105.9 ps) |
| ss | 27 | 300 | 0.27 | 0.27 | 0.27 | 0.25 | 1.20 | a21oi_1 fall 50 ps branch3 sink3:A (675.0 against 684.4 ps) |
| ss | 27 | 1000 | 0.19 | 0.19 | 0.19 | 0.19 | 0.41 | a21oi_1 fall 50 ps branch3 sink1:A (1790.7 against 1807.8 ps) |
| ss | 27 | 2000 | 0.10 | 0.11 | 0.21 | 0.12 | 0.34 | a21oi_1 fall 50 ps branch3 sink1:A (3388.8 against 3406.0 ps) |
| ss | 150 | 100 | 0.48 | 0.48 | 0.48 | 0.48 | 2.34 | mux2_1 fall 50 ps branch3 sink3:A (308.3 against 315.9 ps) |
| ss | 150 | 300 | 0.40 | 0.40 | 0.40 | 0.40 | 1.19 | mux2_1 fall 50 ps line20 sink1:A (387.5 against 395.4 ps) |
| ss | 150 | 1000 | 0.20 | 0.20 | 0.20 | 0.19 | 0.51 | a21oi_1 fall 50 ps branch3 sink3:A (1526.4 against 1541.8 ps) |
| ss | 150 | 2000 | 0.12 | 0.17 | 0.37 | 0.11 | 0.47 | a21oi_1 fall 50 ps branch3 sink3:A (2896.6 against 2914.2 ps) |
| ff | 27 | 100 | 0.52 | 0.52 | 0.52 | 0.51 | 2.24 | a21oi_1 fall 50 ps branch3 sink3:A (252.2 against 259.0 ps) |
| ff | 27 | 300 | 0.37 | 0.37 | 0.37 | 0.37 | 1.12 | mux2_1 fall 50 ps line20 sink1:A (240.7 against 245.2 ps) |
| ff | 27 | 1000 | 0.19 | 0.19 | 0.20 | 0.22 | 0.47 | mux2_1 fall 50 ps line_buf8 sink1:A (436.9 against 441.1 ps) |
| ff | 27 | 2000 | 0.14 | 0.27 | 0.45 | 0.24 | 0.37 | mux2_1 rise 400 ps line20 sink1:A (1396.9 against 1387.2 ps) |
| ff | 150 | 100 | 0.71 | 0.71 | 0.71 | 0.70 | 2.10 | mux2_1 fall 50 ps line20 sink1:A (177.2 against 183.7 ps) |
| ff | 150 | 300 | 0.49 | 0.49 | 0.49 | 0.49 | 1.14 | mux2_1 fall 50 ps line20 sink1:A (247.4 against 253.6 ps) |
| ff | 150 | 1000 | 0.21 | 0.21 | 0.22 | 0.21 | 0.50 | mux2_1 fall 50 ps line20 sink1:A (460.1 against 465.0 ps) |
| ff | 150 | 2000 | 0.14 | 0.24 | 0.41 | 0.11 | 0.52 | a21oi_1 fall 50 ps line_buf8 sink1:A (2272.9 against 2288.9 ps) |

## Driver-only figure

Each driver model drives a lumped capacitor of 10, 30, 90 and 180 fF against ngspice of the kit netlist into the same capacitor, under both input edges and the three input slews. The ratio is taken on the pin delay as above. A wire miss with a small driver-only ratio lies in the wire model.

| Corner | Temp (C) | Driver | Cases | Worst ratio | Where | Model (ps) | ngspice (ps) |
|---|---:|---|---:|---:|---|---:|---:|
| tt | 25 | inv_2 | 24 | 0.07 | rise 50 ps, 180 fF | 312.8 | 313.9 |
| tt | 25 | clkbuf_4 | 24 | 0.10 | fall 50 ps, 180 fF | 356.6 | 354.9 |
| tt | 25 | nand3_2 | 24 | 0.09 | rise 50 ps, 180 fF | 718.9 | 715.6 |
| tt | 25 | a21oi_1 | 24 | 0.39 | rise 50 ps, 10 fF | 91.9 | 90.2 |
| tt | 25 | mux2_1 | 24 | 0.35 | rise 400 ps, 10 fF | 227.3 | 223.4 |
| tt | 27 | inv_2 | 24 | 0.07 | rise 50 ps, 180 fF | 313.7 | 314.8 |
| tt | 27 | clkbuf_4 | 24 | 0.10 | fall 50 ps, 180 fF | 357.1 | 355.4 |
| tt | 27 | nand3_2 | 24 | 0.09 | rise 50 ps, 180 fF | 721.8 | 718.5 |
| tt | 27 | a21oi_1 | 24 | 0.39 | rise 50 ps, 10 fF | 92.2 | 90.4 |
| tt | 27 | mux2_1 | 24 | 0.35 | rise 400 ps, 10 fF | 227.1 | 223.2 |
| tt | 150 | inv_2 | 24 | 0.07 | rise 50 ps, 180 fF | 366.0 | 367.2 |
| tt | 150 | clkbuf_4 | 24 | 0.12 | fall 400 ps, 10 fF | 226.6 | 227.9 |
| tt | 150 | nand3_2 | 24 | 0.05 | fall 50 ps, 180 fF | 617.0 | 615.5 |
| tt | 150 | a21oi_1 | 24 | 0.40 | fall 50 ps, 10 fF | 181.3 | 185.0 |
| tt | 150 | mux2_1 | 24 | 0.59 | fall 50 ps, 10 fF | 218.0 | 224.6 |
| ss | 27 | inv_2 | 24 | 0.07 | rise 400 ps, 10 fF | 109.0 | 109.4 |
| ss | 27 | clkbuf_4 | 24 | 0.06 | fall 50 ps, 180 fF | 443.8 | 442.4 |
| ss | 27 | nand3_2 | 24 | 0.04 | rise 400 ps, 10 fF | 170.2 | 170.6 |
| ss | 27 | a21oi_1 | 24 | 0.33 | rise 50 ps, 10 fF | 107.1 | 105.3 |
| ss | 27 | mux2_1 | 24 | 0.27 | rise 400 ps, 10 fF | 289.9 | 286.0 |
| ss | 150 | inv_2 | 24 | 0.12 | rise 400 ps, 10 fF | 106.4 | 107.0 |
| ss | 150 | clkbuf_4 | 24 | 0.08 | fall 50 ps, 10 fF | 144.5 | 145.1 |
| ss | 150 | nand3_2 | 24 | 0.05 | rise 400 ps, 10 fF | 181.7 | 182.1 |
| ss | 150 | a21oi_1 | 24 | 0.33 | rise 50 ps, 10 fF | 128.6 | 126.5 |
| ss | 150 | mux2_1 | 24 | 0.47 | fall 50 ps, 10 fF | 284.0 | 290.8 |
| ff | 27 | inv_2 | 24 | 0.12 | fall 50 ps, 180 fF | 662.0 | 658.1 |
| ff | 27 | clkbuf_4 | 24 | 0.11 | fall 400 ps, 10 fF | 230.5 | 231.8 |
| ff | 27 | nand3_2 | 24 | 0.12 | fall 50 ps, 180 fF | 666.9 | 663.1 |
| ff | 27 | a21oi_1 | 24 | 0.41 | fall 50 ps, 10 fF | 181.7 | 185.5 |
| ff | 27 | mux2_1 | 24 | 0.42 | rise 400 ps, 10 fF | 184.7 | 180.8 |
| ff | 150 | inv_2 | 24 | 0.14 | fall 400 ps, 10 fF | 130.5 | 129.6 |
| ff | 150 | clkbuf_4 | 24 | 0.21 | fall 50 ps, 10 fF | 115.2 | 116.4 |
| ff | 150 | nand3_2 | 24 | 0.13 | fall 400 ps, 10 fF | 130.7 | 129.8 |
| ff | 150 | a21oi_1 | 24 | 0.65 | fall 50 ps, 10 fF | 168.5 | 174.2 |
| ff | 150 | mux2_1 | 24 | 0.70 | fall 50 ps, 10 fF | 175.2 | 181.6 |
