# Device table

This table was made by `lean-trace devices --jobs 5` on 2026-12-24 20:40 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). Each row is one device at W = 1.0 um, one process corner and one fit temperature. A device's card is fitted at once to its sweeps at every fit temperature, with each parameter a straight line in temperature. The figures are measured on two held-out sets that the fit never sees: a quarter of the points of the training curves, drawn with seed 1481, together with the ID0 and IOFF points, and whole held-out curves at gate, drain and body biases between the training curves.

The current error is the worst relative error over held-out points with |VGS| above VTH0 (limit 5%). The IOFF error is |log10(IOFF card / IOFF ngspice)| at VGS = 0 and |VDS| = 1.8 V, and on the held-out curves at VGS = 0 without body bias (limit 0.15 decade). Each figure is the worse of its two parts, and the table gives both. A part that misses either limit is left out of its CSV and must be listed in signoff/pending as left-out:devices/DEVICE/PROCESS/TEMP with its error.

VTH0, alpha, ID0, lambda and IOFF have the meaning of (3.1): VTH0 by extrapolation at peak gm at |VDS| = 0.05 V less VDS/2, ID0 and IOFF the ngspice currents at VGS = VDS = 1.8 V and at VGS = 0, |VDS| = 1.8 V, alpha fitted to the saturation currents above 1.5 VTH0, and lambda the slope of the saturation current at VGS = 1.8 V from 1.2 to 1.8 V. IOFF is the channel's subthreshold leakage at the source terminal. Junction leakage and GIDL are not part of it.

The kit's models cover -40 to 125 C. Rows at 150 C lie outside that range and are extrapolated.

| Device | Process | Temp (C) | VTH0 (V) | alpha | ID0 (uA/um) | lambda (1/V) | IOFF (nA/um) | Current error, quarter (%) | Current error, curves (%) | IOFF error, quarter (decade) | IOFF error, curves (decade) | (3.1) alone, above VTH0 (%) | (3.1) alone, above 1.5 VTH0 (%) | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | ff | -40 | 0.764 | 1.058 | 600.5 | 0.152 | 1.033e-05 | 1.85 | 1.92 | 0.001 | 0.001 | 1213.9 | 35.7 | written |
| nfet_01v8 | ff | 27 | 0.721 | 1.111 | 552.5 | 0.156 | 0.001993 | 1.62 | 1.62 | 0.000 | 0.000 | 823.4 | 39.5 | written |
| nfet_01v8 | ff | 110 | 0.684 | 1.146 | 499.9 | 0.161 | 0.1039 | 1.74 | 1.62 | 0.001 | 0.001 | 534.2 | 41.9 | written |
| nfet_01v8 | ff | 150 | 0.669 | 1.157 | 477.5 | 0.162 | 0.3995 | 1.71 | 1.79 | 0.000 | 0.001 | 459.9 | 42.0 | written |
| nfet_01v8 | ss | -40 | 0.825 | 1.168 | 454.9 | 0.116 | 2.705e-08 | 1.58 | 1.77 | 0.000 | 0.001 | 1457.9 | 25.4 | written |
| nfet_01v8 | ss | 27 | 0.771 | 1.232 | 409.0 | 0.118 | 2.315e-05 | 1.51 | 1.58 | 0.000 | 0.000 | 932.0 | 29.4 | written |
| nfet_01v8 | ss | 110 | 0.711 | 1.275 | 362.4 | 0.121 | 0.003736 | 1.45 | 1.35 | 0.000 | 0.000 | 691.9 | 33.1 | written |
| nfet_01v8 | ss | 150 | 0.685 | 1.285 | 343.5 | 0.122 | 0.02122 | 1.51 | 1.50 | 0.000 | 0.000 | 604.0 | 34.6 | written |
| nfet_01v8 | tt | -40 | 0.794 | 1.115 | 523.3 | 0.132 | 6.03e-07 | 1.75 | 1.69 | 0.000 | 0.001 | 1388.7 | 29.6 | written |
| nfet_01v8 | tt | 27 | 0.744 | 1.176 | 475.5 | 0.136 | 0.000236 | 1.44 | 1.70 | 0.000 | 0.001 | 920.9 | 34.6 | written |
| nfet_01v8 | tt | 110 | 0.694 | 1.213 | 425.4 | 0.139 | 0.02105 | 1.71 | 1.90 | 0.000 | 0.000 | 642.7 | 37.0 | written |
| nfet_01v8 | tt | 150 | 0.674 | 1.222 | 404.5 | 0.140 | 0.09744 | 1.82 | 1.89 | 0.000 | 0.001 | 545.8 | 37.8 | written |
| nfet_01v8_lvt | ff | -40 | 0.644 | 1.034 | 691.7 | 0.138 | 0.0002355 | 1.97 | 1.90 | 0.003 | 0.002 | 706.4 | 43.0 | written |
| nfet_01v8_lvt | ff | 27 | 0.599 | 1.066 | 635.6 | 0.148 | 0.0275 | 2.14 | 1.87 | 0.001 | 0.002 | 528.0 | 50.5 | written |
| nfet_01v8_lvt | ff | 110 | 0.555 | 1.077 | 568.0 | 0.157 | 0.9694 | 1.96 | 1.90 | 0.003 | 0.004 | 350.3 | 59.2 | written |
| nfet_01v8_lvt | ff | 150 | 0.536 | 1.078 | 536.7 | 0.160 | 3.227 | 1.97 | 2.28 | 0.003 | 0.004 | 331.2 | 65.8 | written |
| nfet_01v8_lvt | ss | -40 | 0.743 | 1.109 | 514.1 | 0.110 | 1.457e-06 | 2.43 | 2.30 | 0.004 | 0.003 | 1409.8 | 28.4 | written |
| nfet_01v8_lvt | ss | 27 | 0.702 | 1.135 | 466.3 | 0.118 | 0.0005198 | 2.64 | 2.46 | 0.002 | 0.003 | 792.7 | 31.4 | written |
| nfet_01v8_lvt | ss | 110 | 0.661 | 1.142 | 413.2 | 0.125 | 0.04262 | 2.72 | 2.62 | 0.005 | 0.005 | 491.1 | 37.2 | written |
| nfet_01v8_lvt | ss | 150 | 0.643 | 1.142 | 390.0 | 0.128 | 0.19 | 2.71 | 2.80 | 0.005 | 0.005 | 394.6 | 41.5 | written |
| nfet_01v8_lvt | tt | -40 | 0.695 | 1.077 | 594.9 | 0.122 | 1.549e-05 | 2.01 | 2.07 | 0.004 | 0.003 | 1147.2 | 33.8 | written |
| nfet_01v8_lvt | tt | 27 | 0.652 | 1.106 | 543.1 | 0.130 | 0.003277 | 2.62 | 2.30 | 0.001 | 0.003 | 656.1 | 39.0 | written |
| nfet_01v8_lvt | tt | 110 | 0.610 | 1.116 | 483.2 | 0.139 | 0.1813 | 2.50 | 2.38 | 0.004 | 0.005 | 347.1 | 46.8 | written |
| nfet_01v8_lvt | tt | 150 | 0.592 | 1.117 | 456.4 | 0.142 | 0.7057 | 2.38 | 2.46 | 0.004 | 0.004 | 324.7 | 52.2 | written |
| pfet_01v8 | ff | -40 | 0.842 | 1.103 | 182.1 | 0.430 | 0.03315 | 1.41 | 1.46 | 0.000 | 0.001 | 1307.2 | 45.7 | written |
| pfet_01v8 | ff | 27 | 0.694 | 1.176 | 196.4 | 0.374 | 2.929 | 1.12 | 1.41 | 0.000 | 0.001 | 670.2 | 62.4 | written |
| pfet_01v8 | ff | 110 | 0.532 | 1.215 | 213.4 | 0.332 | 90.5 | 1.16 | 1.25 | 0.001 | 0.001 | 318.6 | 81.9 | written |
| pfet_01v8 | ff | 150 | 0.464 | 1.215 | 221.0 | 0.321 | 318.4 | 1.17 | 1.21 | 0.000 | 0.001 | 280.1 | 87.3 | written |
| pfet_01v8 | ss | -40 | 0.927 | 1.325 | 145.5 | 0.369 | 2.408e-05 | 1.08 | 0.82 | 0.000 | 0.000 | 1087.3 | 30.7 | written |
| pfet_01v8 | ss | 27 | 0.782 | 1.385 | 157.0 | 0.336 | 0.02877 | 1.11 | 0.90 | 0.000 | 0.000 | 595.5 | 34.6 | written |
| pfet_01v8 | ss | 110 | 0.614 | 1.422 | 170.9 | 0.313 | 3.637 | 0.82 | 0.92 | 0.000 | 0.000 | 365.5 | 47.1 | written |
| pfet_01v8 | ss | 150 | 0.538 | 1.422 | 177.2 | 0.308 | 16.83 | 0.89 | 1.01 | 0.000 | 0.000 | 292.4 | 53.3 | written |
| pfet_01v8 | tt | -40 | 0.886 | 1.231 | 170.8 | 0.415 | 0.0009709 | 1.14 | 0.86 | 0.000 | 0.000 | 1184.5 | 35.0 | written |
| pfet_01v8 | tt | 27 | 0.739 | 1.297 | 183.3 | 0.369 | 0.3168 | 1.08 | 0.87 | 0.000 | 0.000 | 633.7 | 46.7 | written |
| pfet_01v8 | tt | 110 | 0.573 | 1.335 | 197.9 | 0.336 | 16.83 | 0.78 | 0.74 | 0.000 | 0.000 | 324.1 | 61.8 | written |
| pfet_01v8 | tt | 150 | 0.500 | 1.337 | 204.3 | 0.327 | 65.03 | 0.93 | 1.11 | 0.000 | 0.000 | 277.7 | 64.4 | written |
| pfet_01v8_hvt | ff | -40 | 0.929 | 1.113 | 136.4 | 0.352 | 2.427e-08 | 1.46 | 1.62 | 0.000 | 0.001 | 1012.6 | 33.2 | written |
| pfet_01v8_hvt | ff | 27 | 0.796 | 1.170 | 142.5 | 0.304 | 0.0002755 | 1.67 | 1.28 | 0.001 | 0.000 | 514.7 | 47.8 | written |
| pfet_01v8_hvt | ff | 110 | 0.647 | 1.167 | 140.6 | 0.259 | 0.2935 | 1.34 | 0.88 | 0.000 | 0.000 | 339.8 | 69.6 | written |
| pfet_01v8_hvt | ff | 150 | 0.581 | 1.136 | 134.8 | 0.238 | 2.976 | 1.32 | 1.32 | 0.000 | 0.000 | 267.6 | 78.1 | written |
| pfet_01v8_hvt | ss | -40 | 1.050 | 1.419 | 99.8 | 0.221 | 7.937e-12 | 0.93 | 0.90 | 0.000 | 0.000 | 1044.1 | 20.5 | written |
| pfet_01v8_hvt | ss | 27 | 0.921 | 1.491 | 109.6 | 0.219 | 3.395e-07 | 0.75 | 0.73 | 0.000 | 0.000 | 547.1 | 21.9 | written |
| pfet_01v8_hvt | ss | 110 | 0.769 | 1.548 | 121.9 | 0.223 | 0.001044 | 0.70 | 0.72 | 0.000 | 0.000 | 305.1 | 23.9 | written |
| pfet_01v8_hvt | ss | 150 | 0.698 | 1.563 | 127.7 | 0.227 | 0.0161 | 0.83 | 0.84 | 0.000 | 0.000 | 245.6 | 25.6 | written |
| pfet_01v8_hvt | tt | -40 | 0.991 | 1.312 | 121.7 | 0.279 | 2.274e-10 | 1.09 | 1.15 | 0.000 | 0.000 | 959.4 | 24.6 | written |
| pfet_01v8_hvt | tt | 27 | 0.859 | 1.392 | 134.1 | 0.266 | 5.791e-06 | 1.07 | 1.05 | 0.000 | 0.000 | 477.1 | 28.0 | written |
| pfet_01v8_hvt | tt | 110 | 0.705 | 1.443 | 147.1 | 0.257 | 0.01181 | 0.96 | 0.95 | 0.000 | 0.000 | 278.9 | 36.8 | written |
| pfet_01v8_hvt | tt | 150 | 0.635 | 1.448 | 152.3 | 0.254 | 0.1561 | 1.06 | 1.10 | 0.000 | 0.000 | 231.8 | 41.1 | written |
| pfet_01v8_lvt | ff | -40 | 0.518 | 1.362 | 205.0 | 0.200 | 0.8602 | 1.99 | 1.45 | 0.001 | 0.002 | 99.4 | 47.5 | written |
| pfet_01v8_lvt | ff | 27 | 0.435 | 1.354 | 195.7 | 0.217 | 54.72 | 1.08 | 0.93 | 0.009 | 0.008 | 98.7 | 48.7 | written |
| pfet_01v8_lvt | ff | 110 | 0.338 | 1.306 | 189.0 | 0.255 | 683.2 | 1.64 | 1.33 | 0.002 | 0.002 | 99.7 | 56.8 | written |
| pfet_01v8_lvt | ff | 150 | 0.293 | 1.274 | 187.1 | 0.280 | 1374 | 1.47 | 1.35 | 0.002 | 0.002 | 97.9 | 61.5 | written |
| pfet_01v8_lvt | ss | -40 | 0.638 | 1.347 | 132.1 | 0.184 | 0.0001843 | 1.07 | 0.92 | 0.000 | 0.000 | 332.4 | 41.3 | written |
| pfet_01v8_lvt | ss | 27 | 0.539 | 1.393 | 130.2 | 0.186 | 0.1395 | 0.87 | 0.69 | 0.000 | 0.000 | 154.7 | 46.2 | written |
| pfet_01v8_lvt | ss | 110 | 0.424 | 1.390 | 129.9 | 0.201 | 16.74 | 0.68 | 0.65 | 0.000 | 0.000 | 132.0 | 49.3 | written |
| pfet_01v8_lvt | ss | 150 | 0.371 | 1.373 | 130.2 | 0.214 | 73.61 | 0.64 | 0.65 | 0.000 | 0.000 | 121.8 | 51.2 | written |
| pfet_01v8_lvt | tt | -40 | 0.571 | 1.367 | 167.3 | 0.190 | 0.01379 | 1.11 | 1.07 | 0.000 | 0.000 | 138.7 | 45.0 | written |
| pfet_01v8_lvt | tt | 27 | 0.481 | 1.382 | 161.7 | 0.199 | 3.403 | 0.90 | 0.81 | 0.001 | 0.001 | 105.3 | 46.3 | written |
| pfet_01v8_lvt | tt | 110 | 0.376 | 1.354 | 158.4 | 0.225 | 136.5 | 0.89 | 0.83 | 0.000 | 0.001 | 99.0 | 51.9 | written |
| pfet_01v8_lvt | tt | 150 | 0.327 | 1.332 | 157.7 | 0.244 | 392.8 | 0.94 | 0.83 | 0.000 | 0.001 | 99.4 | 55.0 | written |

## Fits at the cells' widths

These fits feed the ring and driver models, and the pfet_01v8_hvt widths past 0.42 um the domino keepers; they are not table rows.

| Device | W (um) | Process | Temp (C) | Current error, quarter (%) | Current error, curves (%) | IOFF error, quarter (decade) | IOFF error, curves (decade) | Status |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | ff | -40 | 1.81 | 2.31 | 0.001 | 0.001 | written |
| nfet_01v8 | 0.42 | ff | 27 | 1.81 | 1.67 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.42 | ff | 110 | 1.65 | 1.77 | 0.000 | 0.001 | written |
| nfet_01v8 | 0.42 | ff | 150 | 1.98 | 2.11 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.42 | ss | -40 | 1.78 | 1.92 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.42 | ss | 27 | 1.57 | 1.61 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.42 | ss | 110 | 1.60 | 1.67 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.42 | ss | 150 | 1.77 | 1.71 | 0.000 | 0.001 | written |
| nfet_01v8 | 0.42 | tt | -40 | 1.83 | 2.18 | 0.001 | 0.001 | written |
| nfet_01v8 | 0.42 | tt | 27 | 1.54 | 1.53 | 0.000 | 0.001 | written |
| nfet_01v8 | 0.42 | tt | 110 | 1.84 | 1.71 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.42 | tt | 150 | 1.96 | 2.00 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | ff | -40 | 1.83 | 2.08 | 0.001 | 0.000 | written |
| nfet_01v8 | 0.65 | ff | 27 | 1.94 | 1.89 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | ff | 110 | 1.61 | 1.94 | 0.000 | 0.001 | written |
| nfet_01v8 | 0.65 | ff | 150 | 1.90 | 1.80 | 0.000 | 0.001 | written |
| nfet_01v8 | 0.65 | ss | -40 | 1.67 | 1.46 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | ss | 27 | 1.69 | 1.27 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | ss | 110 | 1.44 | 1.54 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | ss | 150 | 1.54 | 1.34 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | tt | -40 | 1.78 | 1.96 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | tt | 27 | 1.67 | 1.86 | 0.000 | 0.000 | written |
| nfet_01v8 | 0.65 | tt | 110 | 1.73 | 1.86 | 0.000 | 0.001 | written |
| nfet_01v8 | 0.65 | tt | 150 | 1.76 | 2.00 | 0.000 | 0.001 | written |
| pfet_01v8_hvt | 0.42 | ff | -40 | 0.98 | 0.72 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | ff | 27 | 1.01 | 0.84 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | ff | 110 | 1.04 | 0.75 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | ff | 150 | 1.08 | 0.98 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | ss | -40 | 1.17 | 0.97 | 0.001 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | ss | 27 | 1.05 | 1.02 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | ss | 110 | 1.09 | 1.03 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | ss | 150 | 1.12 | 1.23 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | tt | -40 | 1.02 | 0.91 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | tt | 27 | 1.18 | 0.80 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | tt | 110 | 0.91 | 0.75 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.42 | tt | 150 | 1.06 | 1.15 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | ff | -40 | 1.17 | 1.08 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | ff | 27 | 1.16 | 1.02 | 0.001 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | ff | 110 | 1.03 | 1.11 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | ff | 150 | 1.11 | 1.04 | 0.000 | 0.001 | written |
| pfet_01v8_hvt | 0.549 | ss | -40 | 1.10 | 1.04 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | ss | 27 | 1.11 | 0.77 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | ss | 110 | 1.04 | 0.81 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | ss | 150 | 1.02 | 1.05 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | tt | -40 | 1.10 | 1.18 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | tt | 27 | 1.11 | 0.88 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | tt | 110 | 1.07 | 0.90 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.549 | tt | 150 | 1.09 | 1.07 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | ff | -40 | 1.30 | 1.32 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | ff | 27 | 1.06 | 1.12 | 0.001 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | ff | 110 | 1.17 | 0.89 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | ff | 150 | 1.05 | 0.96 | 0.000 | 0.001 | written |
| pfet_01v8_hvt | 0.55 | ss | -40 | 1.35 | 1.14 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | ss | 27 | 1.16 | 0.95 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | ss | 110 | 1.19 | 0.91 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | ss | 150 | 1.07 | 1.04 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | tt | -40 | 1.10 | 1.19 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | tt | 27 | 1.11 | 0.86 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | tt | 110 | 1.08 | 0.90 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.55 | tt | 150 | 1.08 | 1.06 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ff | -40 | 1.40 | 1.21 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ff | 27 | 1.35 | 1.14 | 0.001 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ff | 110 | 1.01 | 0.88 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ff | 150 | 1.16 | 1.04 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ss | -40 | 0.93 | 0.74 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ss | 27 | 1.04 | 0.89 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ss | 110 | 0.88 | 0.70 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | ss | 150 | 0.91 | 0.91 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | tt | -40 | 1.19 | 1.05 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | tt | 27 | 1.17 | 1.02 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | tt | 110 | 1.01 | 0.90 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.75 | tt | 150 | 1.11 | 1.10 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | ff | -40 | 1.54 | 1.63 | 0.000 | 0.001 | written |
| pfet_01v8_hvt | 0.999 | ff | 27 | 1.72 | 1.28 | 0.001 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | ff | 110 | 1.37 | 0.93 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | ff | 150 | 1.37 | 1.35 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | ss | -40 | 0.91 | 0.88 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | ss | 27 | 0.78 | 0.77 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | ss | 110 | 0.71 | 0.71 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | ss | 150 | 0.84 | 0.85 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | tt | -40 | 1.09 | 1.15 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | tt | 27 | 1.07 | 1.05 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | tt | 110 | 0.96 | 0.96 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 0.999 | tt | 150 | 1.06 | 1.10 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | ff | -40 | 1.65 | 1.69 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | ff | 27 | 1.55 | 1.74 | 0.001 | 0.001 | written |
| pfet_01v8_hvt | 2 | ff | 110 | 1.36 | 1.46 | 0.000 | 0.001 | written |
| pfet_01v8_hvt | 2 | ff | 150 | 1.96 | 1.87 | 0.001 | 0.001 | written |
| pfet_01v8_hvt | 2 | ss | -40 | 0.99 | 0.89 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | ss | 27 | 0.84 | 0.79 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | ss | 110 | 0.76 | 0.88 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | ss | 150 | 0.97 | 1.05 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | tt | -40 | 1.18 | 1.19 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | tt | 27 | 1.18 | 1.06 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | tt | 110 | 1.04 | 0.97 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2 | tt | 150 | 1.13 | 1.15 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | ff | -40 | 2.86 | 2.18 | 0.001 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | ff | 27 | 2.21 | 2.41 | 0.001 | 0.001 | written |
| pfet_01v8_hvt | 2.999 | ff | 110 | 2.26 | 2.04 | 0.002 | 0.001 | written |
| pfet_01v8_hvt | 2.999 | ff | 150 | 2.13 | 2.06 | 0.002 | 0.002 | written |
| pfet_01v8_hvt | 2.999 | ss | -40 | 1.00 | 0.90 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | ss | 27 | 0.88 | 0.82 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | ss | 110 | 0.83 | 1.05 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | ss | 150 | 1.04 | 1.18 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | tt | -40 | 1.20 | 1.13 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | tt | 27 | 1.19 | 1.08 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | tt | 110 | 1.04 | 0.96 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 2.999 | tt | 150 | 1.13 | 1.13 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | ff | -40 | 2.91 | 2.21 | 0.001 | 0.001 | written |
| pfet_01v8_hvt | 3 | ff | 27 | 2.28 | 2.46 | 0.001 | 0.000 | written |
| pfet_01v8_hvt | 3 | ff | 110 | 2.28 | 2.08 | 0.002 | 0.002 | written |
| pfet_01v8_hvt | 3 | ff | 150 | 2.15 | 2.07 | 0.003 | 0.002 | written |
| pfet_01v8_hvt | 3 | ss | -40 | 1.01 | 0.90 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | ss | 27 | 0.88 | 0.81 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | ss | 110 | 0.84 | 1.07 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | ss | 150 | 1.04 | 1.19 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | tt | -40 | 1.20 | 1.13 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | tt | 27 | 1.19 | 1.08 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | tt | 110 | 1.05 | 0.97 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3 | tt | 150 | 1.13 | 1.14 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | ff | -40 | 3.54 | 3.42 | 0.002 | 0.002 | written |
| pfet_01v8_hvt | 3.5 | ff | 27 | 2.45 | 2.60 | 0.000 | 0.001 | written |
| pfet_01v8_hvt | 3.5 | ff | 110 | 2.76 | 2.79 | 0.002 | 0.003 | written |
| pfet_01v8_hvt | 3.5 | ff | 150 | 2.38 | 2.31 | 0.002 | 0.004 | written |
| pfet_01v8_hvt | 3.5 | ss | -40 | 0.96 | 0.90 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | ss | 27 | 0.90 | 0.88 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | ss | 110 | 0.78 | 0.79 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | ss | 150 | 1.01 | 1.05 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | tt | -40 | 1.22 | 1.08 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | tt | 27 | 1.18 | 1.07 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | tt | 110 | 1.06 | 0.97 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 3.5 | tt | 150 | 1.12 | 1.15 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | ff | -40 | 2.78 | 3.27 | 0.001 | 0.001 | written |
| pfet_01v8_hvt | 4 | ff | 27 | 2.57 | 2.44 | 0.001 | 0.001 | written |
| pfet_01v8_hvt | 4 | ff | 110 | 2.09 | 1.88 | 0.001 | 0.002 | written |
| pfet_01v8_hvt | 4 | ff | 150 | 2.59 | 2.45 | 0.001 | 0.002 | written |
| pfet_01v8_hvt | 4 | ss | -40 | 0.91 | 0.89 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | ss | 27 | 0.93 | 0.92 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | ss | 110 | 0.88 | 0.80 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | ss | 150 | 0.93 | 0.94 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | tt | -40 | 1.28 | 1.04 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | tt | 27 | 1.16 | 1.05 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | tt | 110 | 1.06 | 0.96 | 0.000 | 0.000 | written |
| pfet_01v8_hvt | 4 | tt | 150 | 1.11 | 1.15 | 0.000 | 0.000 | written |

## Temperature law

The card carries its own temperature law. Its threshold falls by kappa per kelvin, as in (4.7), its current prefactor follows the mobility law (4.6) as (T / 300 K)^-M, and every other parameter is a straight line in temperature. The first two columns are the card's; the next four fit (4.7) and (4.6) to the table's extracted VTH0 and ID0. The thesis gives kappa = 1.8 mV/K and M = 1.5 as typical values. A negative M means that the current rises with temperature. The card serves -40 to 150 C and refuses any temperature outside.

| Device | Process | kappa of the card (mV/K) | M of the card | kappa of the rows (mV/K) | M of the rows | VTH0 at 300 K, rows (V) | ID0 at 300 K, rows (uA/um) |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | ff | 0.686 | 0.654 | 0.497 | 0.384 | 0.727 | 547.9 |
| nfet_01v8 | ss | 0.788 | 0.754 | 0.736 | 0.471 | 0.774 | 405.9 |
| nfet_01v8 | tt | 0.739 | 1.101 | 0.632 | 0.432 | 0.749 | 471.7 |
| nfet_01v8_lvt | ff | 0.883 | 0.766 | 0.566 | 0.424 | 0.603 | 627.0 |
| nfet_01v8_lvt | ss | 0.818 | 1.155 | 0.521 | 0.462 | 0.705 | 460.9 |
| nfet_01v8_lvt | tt | 0.836 | 1.031 | 0.540 | 0.443 | 0.656 | 536.3 |
| pfet_01v8 | ff | 2.439 | 0.592 | 1.991 | -0.326 | 0.703 | 197.2 |
| pfet_01v8 | ss | 2.251 | 0.539 | 2.044 | -0.331 | 0.786 | 157.7 |
| pfet_01v8 | tt | 2.344 | 0.372 | 2.033 | -0.301 | 0.745 | 183.9 |
| pfet_01v8_hvt | ff | 2.203 | 0.573 | 1.834 | 0.009 | 0.802 | 138.6 |
| pfet_01v8_hvt | ss | 1.969 | 0.192 | 1.852 | -0.414 | 0.924 | 110.3 |
| pfet_01v8_hvt | tt | 2.089 | 0.079 | 1.874 | -0.377 | 0.863 | 133.9 |
| pfet_01v8_lvt | ff | 2.047 | 0.169 | 1.180 | 0.154 | 0.437 | 196.6 |
| pfet_01v8_lvt | ss | 2.067 | 0.178 | 1.405 | 0.024 | 0.542 | 130.8 |
| pfet_01v8_lvt | tt | 2.060 | 0.132 | 1.284 | 0.100 | 0.484 | 162.6 |

## The form of (3.1) alone

The two columns headed (3.1) alone give the worst error of (3.1) with the table's VTH0, alpha, ID0, lambda and the saturation voltage VD0 ((VGS - VTH0) / (VDD - VTH0))^(alpha/2), with no DIBL, body term or subthreshold current, on the same held-out points: over every point above VTH0, and over those above 1.5 VTH0 without body bias, where Section 3.6 uses (3.1). They show what the thesis's form reaches on sky130 and gate nothing.

## Beside Table 3.3

Table 3.3 of the thesis gives its pulldown devices at the slow split and 110 C for five thresholds, and the sky130 rows at ss and 110 C follow. The sky130 devices run at 1.8 V with a 0.15 um channel (0.35 um for pfet_01v8_lvt) and have higher thresholds (0.42 to 0.77 V against 0.25 to 0.43 V). Their IOFF spans 0.00104 to 16.7 nA/um against the thesis's 2.11 to 151.4 nA, which it gives without a width. The nfets' alpha is 1.14 to 1.28 against the thesis's 1.13 to 1.19, and their lambda 0.12 to 0.13 per volt against 0.24 to 0.25. The pfets, which the table does not hold, give alpha 1.39 to 1.55.

| Source | Device | VTH0 (V) | alpha | ID0 (uA/um) | lambda (1/V) | IOFF |
|---|---|---|---|---|---|---|
| Table 3.3 | 1 | 0.247 | 1.13 | 419 | 0.24 | 151.4 nA |
| Table 3.3 | 2 | 0.269 | 1.14 | 403 | 0.24 | 85.02 nA |
| Table 3.3 | 3 | 0.310 | 1.16 | 367 | 0.25 | 27.36 nA |
| Table 3.3 | 4 | 0.380 | 1.17 | 330 | 0.25 | 7.22 nA |
| Table 3.3 | 5 | 0.432 | 1.19 | 300 | 0.25 | 2.11 nA |
| sky130, ss, 110 C | nfet_01v8 | 0.711 | 1.28 | 362 | 0.12 | 0.00374 nA/um |
| sky130, ss, 110 C | nfet_01v8_lvt | 0.661 | 1.14 | 413 | 0.13 | 0.0426 nA/um |
| sky130, ss, 110 C | pfet_01v8 | 0.614 | 1.42 | 171 | 0.31 | 3.64 nA/um |
| sky130, ss, 110 C | pfet_01v8_hvt | 0.769 | 1.55 | 122 | 0.22 | 0.00104 nA/um |
| sky130, ss, 110 C | pfet_01v8_lvt | 0.424 | 1.39 | 130 | 0.20 | 16.7 nA/um |

## Card columns on a bound

| Device | W (um) | Process | Column | Value | Bound |
|---|---|---|---|---|---|
| nfet_01v8 | 0.65 | ff | vclm_gate_slope | -5 | -5 |
| nfet_01v8 | 1 | ff | vclm_gate_slope | -5 | -5 |
| nfet_01v8 | 1 | ss | vclm_gate_slope | -5 | -5 |
| nfet_01v8 | 1 | ss | prwg_slope | 5 | 5 |
| nfet_01v8_lvt | 1 | ff | vclm_gate_slope | -5 | -5 |
| nfet_01v8_lvt | 1 | ss | vclm_gate_slope | -4.99999 | -5 |
| nfet_01v8_lvt | 1 | tt | vclm_gate_slope | -5 | -5 |
| pfet_01v8_hvt | 2.999 | ff | abulk_body_slope | 5 | 5 |
| pfet_01v8_hvt | 3 | ff | abulk_body_slope | 5 | 5 |
| pfet_01v8_hvt | 3.5 | ff | abulk_body_slope | 5 | 5 |
| pfet_01v8_hvt | 0.42 | ss | esat_l_slope | 5 | 5 |
| pfet_01v8_hvt | 0.55 | ss | esat_l_slope | -5 | -5 |
| pfet_01v8_lvt | 1 | ff | esat_l_slope | -5 | -5 |
| pfet_01v8_lvt | 1 | ss | esat_l_slope | 5 | 5 |

## The law at temperatures no fit sees

The cards are judged at 0, 85, 125 C, grade temperatures of under-hood parts, on their own sweeps with the same held-out quarter and curves (limits 5% and 0.15 decade). A part that misses is listed as left-out:law/DEVICE/PROCESS/TEMP[/wW].

| Device | W (um) | Process | Temp (C) | Current error, quarter (%) | Current error, curves (%) | IOFF error, quarter (decade) | IOFF error, curves (decade) | Status |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | ff | 0 | 2.04 | 2.10 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.42 | ff | 85 | 1.63 | 1.81 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.42 | ff | 125 | 1.68 | 1.82 | 0.001 | 0.001 | meets |
| nfet_01v8 | 0.42 | ss | 0 | 1.57 | 1.64 | 0.001 | 0.001 | meets |
| nfet_01v8 | 0.42 | ss | 85 | 1.62 | 1.67 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.42 | ss | 125 | 1.54 | 1.67 | 0.000 | 0.001 | meets |
| nfet_01v8 | 0.42 | tt | 0 | 1.39 | 1.73 | 0.001 | 0.001 | meets |
| nfet_01v8 | 0.42 | tt | 85 | 1.84 | 1.72 | 0.000 | 0.001 | meets |
| nfet_01v8 | 0.42 | tt | 125 | 1.80 | 1.71 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.65 | ff | 0 | 1.92 | 2.03 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.65 | ff | 85 | 1.65 | 1.80 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.65 | ff | 125 | 1.66 | 1.95 | 0.000 | 0.001 | meets |
| nfet_01v8 | 0.65 | ss | 0 | 2.26 | 2.23 | 0.004 | 0.005 | meets |
| nfet_01v8 | 0.65 | ss | 85 | 1.29 | 1.37 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.65 | ss | 125 | 1.52 | 1.54 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.65 | tt | 0 | 1.53 | 1.94 | 0.000 | 0.000 | meets |
| nfet_01v8 | 0.65 | tt | 85 | 1.74 | 1.76 | 0.000 | 0.001 | meets |
| nfet_01v8 | 0.65 | tt | 125 | 1.73 | 1.92 | 0.000 | 0.001 | meets |
| nfet_01v8 | 1 | ff | 0 | 1.64 | 1.76 | 0.001 | 0.001 | meets |
| nfet_01v8 | 1 | ff | 85 | 1.55 | 1.52 | 0.001 | 0.001 | meets |
| nfet_01v8 | 1 | ff | 125 | 1.82 | 1.65 | 0.000 | 0.001 | meets |
| nfet_01v8 | 1 | ss | 0 | 1.50 | 1.65 | 0.000 | 0.001 | meets |
| nfet_01v8 | 1 | ss | 85 | 1.47 | 1.37 | 0.000 | 0.001 | meets |
| nfet_01v8 | 1 | ss | 125 | 1.39 | 1.39 | 0.001 | 0.001 | meets |
| nfet_01v8 | 1 | tt | 0 | 1.44 | 1.83 | 0.000 | 0.001 | meets |
| nfet_01v8 | 1 | tt | 85 | 1.67 | 1.84 | 0.000 | 0.001 | meets |
| nfet_01v8 | 1 | tt | 125 | 1.74 | 1.91 | 0.000 | 0.001 | meets |
| nfet_01v8_lvt | 1 | ff | 0 | 2.07 | 1.91 | 0.001 | 0.002 | meets |
| nfet_01v8_lvt | 1 | ff | 85 | 2.06 | 1.91 | 0.002 | 0.004 | meets |
| nfet_01v8_lvt | 1 | ff | 125 | 1.92 | 2.04 | 0.003 | 0.004 | meets |
| nfet_01v8_lvt | 1 | ss | 0 | 2.29 | 2.46 | 0.000 | 0.004 | meets |
| nfet_01v8_lvt | 1 | ss | 85 | 2.74 | 2.82 | 0.004 | 0.005 | meets |
| nfet_01v8_lvt | 1 | ss | 125 | 2.71 | 2.67 | 0.005 | 0.006 | meets |
| nfet_01v8_lvt | 1 | tt | 0 | 2.44 | 2.28 | 0.001 | 0.003 | meets |
| nfet_01v8_lvt | 1 | tt | 85 | 2.58 | 2.39 | 0.003 | 0.004 | meets |
| nfet_01v8_lvt | 1 | tt | 125 | 2.45 | 2.40 | 0.004 | 0.005 | meets |
| pfet_01v8 | 1 | ff | 0 | 1.32 | 1.34 | 0.000 | 0.001 | meets |
| pfet_01v8 | 1 | ff | 85 | 1.24 | 1.46 | 0.000 | 0.001 | meets |
| pfet_01v8 | 1 | ff | 125 | 1.11 | 1.28 | 0.001 | 0.001 | meets |
| pfet_01v8 | 1 | ss | 0 | 0.91 | 0.80 | 0.000 | 0.000 | meets |
| pfet_01v8 | 1 | ss | 85 | 0.97 | 0.86 | 0.000 | 0.000 | meets |
| pfet_01v8 | 1 | ss | 125 | 0.83 | 0.95 | 0.000 | 0.000 | meets |
| pfet_01v8 | 1 | tt | 0 | 1.09 | 0.91 | 0.001 | 0.000 | meets |
| pfet_01v8 | 1 | tt | 85 | 0.89 | 0.76 | 0.000 | 0.000 | meets |
| pfet_01v8 | 1 | tt | 125 | 0.82 | 0.83 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | ff | 0 | 1.03 | 0.87 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | ff | 85 | 1.06 | 0.72 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | ff | 125 | 1.01 | 0.82 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | ss | 0 | 1.54 | 1.28 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | ss | 85 | 1.15 | 1.12 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | ss | 125 | 0.97 | 1.02 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | tt | 0 | 1.02 | 0.67 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | tt | 85 | 1.08 | 0.83 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.42 | tt | 125 | 0.82 | 0.81 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | ff | 0 | 1.04 | 1.03 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | ff | 85 | 1.11 | 1.14 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | ff | 125 | 1.03 | 1.08 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | ss | 0 | 0.88 | 0.69 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | ss | 85 | 0.99 | 0.81 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | ss | 125 | 1.01 | 0.84 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | tt | 0 | 0.93 | 0.80 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | tt | 85 | 1.01 | 0.88 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.549 | tt | 125 | 1.04 | 0.93 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | ff | 0 | 1.13 | 1.10 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | ff | 85 | 1.05 | 0.96 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | ff | 125 | 1.18 | 0.87 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | ss | 0 | 1.00 | 0.88 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | ss | 85 | 1.08 | 0.94 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | ss | 125 | 1.16 | 0.91 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | tt | 0 | 0.93 | 0.78 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | tt | 85 | 1.03 | 0.87 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.55 | tt | 125 | 1.03 | 0.93 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | ff | 0 | 1.47 | 1.31 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | ff | 85 | 1.18 | 0.83 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | ff | 125 | 0.92 | 0.89 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | ss | 0 | 0.91 | 0.75 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | ss | 85 | 0.87 | 0.81 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | ss | 125 | 0.79 | 0.68 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | tt | 0 | 1.15 | 1.03 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | tt | 85 | 1.08 | 1.00 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.75 | tt | 125 | 0.92 | 0.94 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | ff | 0 | 1.76 | 1.45 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | ff | 85 | 1.44 | 0.94 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | ff | 125 | 1.32 | 1.04 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | ss | 0 | 0.84 | 0.83 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | ss | 85 | 0.66 | 0.64 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | ss | 125 | 0.75 | 0.76 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | tt | 0 | 1.11 | 1.10 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | tt | 85 | 0.94 | 0.92 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 0.999 | tt | 125 | 0.92 | 1.01 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 1 | ff | 0 | 1.76 | 1.47 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 1 | ff | 85 | 1.43 | 0.94 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 1 | ff | 125 | 1.27 | 0.99 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 1 | ss | 0 | 0.81 | 0.80 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 1 | ss | 85 | 0.66 | 0.67 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 1 | ss | 125 | 0.75 | 0.77 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 1 | tt | 0 | 1.11 | 1.10 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 1 | tt | 85 | 0.94 | 0.92 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 1 | tt | 125 | 0.92 | 1.01 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2 | ff | 0 | 2.22 | 1.57 | 0.000 | 0.002 | meets |
| pfet_01v8_hvt | 2 | ff | 85 | 1.36 | 1.50 | 0.001 | 0.000 | meets |
| pfet_01v8_hvt | 2 | ff | 125 | 1.48 | 1.51 | 0.000 | 0.001 | meets |
| pfet_01v8_hvt | 2 | ss | 0 | 0.91 | 0.85 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2 | ss | 85 | 0.73 | 0.84 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2 | ss | 125 | 0.79 | 0.93 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2 | tt | 0 | 1.21 | 1.10 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2 | tt | 85 | 1.00 | 0.98 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2 | tt | 125 | 1.01 | 1.03 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2.999 | ff | 0 | 2.54 | 2.62 | 0.001 | 0.001 | meets |
| pfet_01v8_hvt | 2.999 | ff | 85 | 2.33 | 2.14 | 0.002 | 0.001 | meets |
| pfet_01v8_hvt | 2.999 | ff | 125 | 2.02 | 1.83 | 0.002 | 0.002 | meets |
| pfet_01v8_hvt | 2.999 | ss | 0 | 0.92 | 0.87 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2.999 | ss | 85 | 0.80 | 0.99 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2.999 | ss | 125 | 0.82 | 1.09 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2.999 | tt | 0 | 1.18 | 1.10 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2.999 | tt | 85 | 1.03 | 0.99 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 2.999 | tt | 125 | 0.99 | 1.01 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3 | ff | 0 | 2.63 | 2.70 | 0.002 | 0.001 | meets |
| pfet_01v8_hvt | 3 | ff | 85 | 2.40 | 2.18 | 0.002 | 0.002 | meets |
| pfet_01v8_hvt | 3 | ff | 125 | 2.10 | 1.84 | 0.003 | 0.002 | meets |
| pfet_01v8_hvt | 3 | ss | 0 | 0.91 | 0.87 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3 | ss | 85 | 0.82 | 1.01 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3 | ss | 125 | 0.82 | 1.11 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3 | tt | 0 | 1.18 | 1.10 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3 | tt | 85 | 1.03 | 0.99 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3 | tt | 125 | 0.99 | 1.01 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3.5 | ff | 0 | 2.59 | 2.45 | 0.005 | 0.008 | meets |
| pfet_01v8_hvt | 3.5 | ff | 85 | 3.05 | 3.26 | 0.000 | 0.003 | meets |
| pfet_01v8_hvt | 3.5 | ff | 125 | 2.29 | 2.56 | 0.002 | 0.004 | meets |
| pfet_01v8_hvt | 3.5 | ss | 0 | 0.94 | 0.91 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3.5 | ss | 85 | 0.76 | 0.71 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3.5 | ss | 125 | 0.85 | 0.85 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3.5 | tt | 0 | 1.14 | 1.06 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3.5 | tt | 85 | 1.04 | 0.99 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 3.5 | tt | 125 | 1.05 | 1.01 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 4 | ff | 0 | 2.95 | 3.16 | 0.007 | 0.008 | meets |
| pfet_01v8_hvt | 4 | ff | 85 | 2.20 | 2.21 | 0.001 | 0.002 | meets |
| pfet_01v8_hvt | 4 | ff | 125 | 1.85 | 1.98 | 0.001 | 0.002 | meets |
| pfet_01v8_hvt | 4 | ss | 0 | 0.96 | 0.95 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 4 | ss | 85 | 0.80 | 0.75 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 4 | ss | 125 | 0.91 | 0.85 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 4 | tt | 0 | 1.08 | 1.02 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 4 | tt | 85 | 1.03 | 0.97 | 0.000 | 0.000 | meets |
| pfet_01v8_hvt | 4 | tt | 125 | 1.08 | 0.99 | 0.000 | 0.000 | meets |
| pfet_01v8_lvt | 1 | ff | 0 | 1.62 | 0.99 | 0.020 | 0.020 | meets |
| pfet_01v8_lvt | 1 | ff | 85 | 1.58 | 1.30 | 0.000 | 0.002 | meets |
| pfet_01v8_lvt | 1 | ff | 125 | 1.61 | 1.28 | 0.003 | 0.003 | meets |
| pfet_01v8_lvt | 1 | ss | 0 | 0.95 | 0.73 | 0.000 | 0.000 | meets |
| pfet_01v8_lvt | 1 | ss | 85 | 0.73 | 0.66 | 0.000 | 0.000 | meets |
| pfet_01v8_lvt | 1 | ss | 125 | 0.65 | 0.65 | 0.000 | 0.000 | meets |
| pfet_01v8_lvt | 1 | tt | 0 | 0.91 | 0.80 | 0.001 | 0.001 | meets |
| pfet_01v8_lvt | 1 | tt | 85 | 0.91 | 0.82 | 0.000 | 0.001 | meets |
| pfet_01v8_lvt | 1 | tt | 125 | 0.89 | 0.87 | 0.000 | 0.001 | meets |

No law miss touches the ring's cards (nfet_01v8 at 0.65 um, pfet_01v8_hvt at 1.0 um).
