# Device table

This table was made by `lean-trace devices --jobs 2` on 2026-12-22 18:00 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). Each row is one device at W = 1.0 um, one process corner and one temperature, fitted to its own ngspice sweeps. The figures are measured on the held-out quarter of the bias points (seed 1481) and on the IOFF point, which the fit never sees.

The current error is the worst relative error over held-out points with |VGS| above VTH0 (limit 5%). The IOFF error is |log10(IOFF model / IOFF ngspice)| at VGS = 0 and |VDS| = 1.8 V (limit 0.15 decade). A part that misses either limit is left out of its CSV and must be listed in signoff/pending as left-out:devices/DEVICE/PROCESS/TEMP with its error.

IOFF is the channel's subthreshold leakage at the source terminal. Junction leakage and GIDL are not part of it.

The kit's models cover -40 to 125 C. Rows at 150 C lie outside that range and are extrapolated.

| Device | Process | Temp (C) | VTH0 (V) | alpha | ID0 (uA/um) | lambda (1/V) | IOFF (nA/um) | Current error (%) | IOFF error (decade) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | ff | -40 | 0.764 | 1.270 | 600.5 | 0.150 | 8.699e-06 | 4.39 | 0.075 | written |
| nfet_01v8 | ff | 27 | 0.721 | 1.275 | 552.5 | 0.117 | 0.001753 | 3.81 | 0.056 | written |
| nfet_01v8 | ff | 110 | 0.684 | 1.148 | 499.9 | 0.074 | 0.09427 | 4.04 | 0.042 | written |
| nfet_01v8 | ff | 150 | 0.669 | 1.130 | 477.5 | 0.064 | 0.366 | 3.93 | 0.038 | written |
| nfet_01v8 | ss | -40 | 0.825 | 1.664 | 454.9 | 0.104 | 2.309e-08 | 3.79 | 0.069 | written |
| nfet_01v8 | ss | 27 | 0.771 | 1.662 | 409.0 | 0.089 | 2.071e-05 | 3.37 | 0.048 | written |
| nfet_01v8 | ss | 110 | 0.711 | 1.350 | 362.4 | 0.054 | 0.00345 | 3.03 | 0.035 | written |
| nfet_01v8 | ss | 150 | 0.685 | 1.252 | 343.5 | 0.047 | 0.0198 | 3.13 | 0.030 | written |
| nfet_01v8 | tt | -40 | 0.794 | 1.636 | 523.3 | 0.123 | 5.096e-07 | 4.08 | 0.073 | written |
| nfet_01v8 | tt | 27 | 0.744 | 1.497 | 475.5 | 0.104 | 0.0002095 | 3.51 | 0.052 | written |
| nfet_01v8 | tt | 110 | 0.694 | 1.236 | 425.4 | 0.062 | 0.0193 | 3.54 | 0.038 | written |
| nfet_01v8 | tt | 150 | 0.674 | 1.172 | 404.5 | 0.053 | 0.0903 | 3.53 | 0.033 | written |
| nfet_01v8_lvt | ff | -40 | 0.644 | 1.400 | 691.7 | 0.049 | 0.0002333 | 3.68 | 0.004 | written |
| nfet_01v8_lvt | ff | 27 | 0.599 | 1.393 | 635.6 | 0.044 | 0.02702 | 3.44 | 0.008 | written |
| nfet_01v8_lvt | ff | 110 | 0.555 | 1.466 | 568.0 | 0.045 | 0.9463 | 3.46 | 0.010 | written |
| nfet_01v8_lvt | ff | 150 | 0.536 | 1.424 | 536.7 | 0.046 | 3.162 | 3.33 | 0.009 | written |
| nfet_01v8_lvt | ss | -40 | 0.743 | 1.352 | 514.1 | 0.048 | 1.453e-06 | 3.12 | 0.001 | written |
| nfet_01v8_lvt | ss | 27 | 0.702 | 1.298 | 466.3 | 0.037 | 0.0005177 | 3.23 | 0.002 | written |
| nfet_01v8_lvt | ss | 110 | 0.661 | 1.302 | 413.2 | 0.026 | 0.04249 | 3.16 | 0.001 | written |
| nfet_01v8_lvt | ss | 150 | 0.643 | 1.267 | 390.0 | 0.026 | 0.1887 | 3.33 | 0.003 | written |
| nfet_01v8_lvt | tt | -40 | 0.695 | 1.392 | 594.9 | 0.048 | 1.542e-05 | 3.36 | 0.002 | written |
| nfet_01v8_lvt | tt | 27 | 0.652 | 1.324 | 543.1 | 0.042 | 0.003256 | 3.30 | 0.003 | written |
| nfet_01v8_lvt | tt | 110 | 0.610 | 1.298 | 483.2 | 0.035 | 0.1786 | 3.29 | 0.007 | written |
| nfet_01v8_lvt | tt | 150 | 0.592 | 1.333 | 456.4 | 0.033 | 0.6955 | 3.36 | 0.006 | written |
| pfet_01v8 | ff | -40 | 0.842 | 0.825 | 182.1 | -0.039 | 0.02084 | 6.11 | 0.201 | left out, listed |
| pfet_01v8 | ff | 27 | 0.694 | 0.881 | 196.4 | -0.016 | 2.465 | 3.68 | 0.075 | written |
| pfet_01v8 | ff | 110 | 0.532 | 1.117 | 213.4 | -0.048 | 92.95 | 3.79 | 0.012 | written |
| pfet_01v8 | ff | 150 | 0.464 | 1.307 | 221.0 | -0.056 | 328.7 | 3.84 | 0.014 | written |
| pfet_01v8 | ss | -40 | 0.927 | 1.021 | 145.5 | -0.022 | 3.659e-05 | 5.46 | 0.182 | left out, listed |
| pfet_01v8 | ss | 27 | 0.782 | 1.096 | 157.0 | 0.011 | 0.02928 | 4.93 | 0.008 | written |
| pfet_01v8 | ss | 110 | 0.614 | 1.122 | 170.9 | 0.036 | 3.397 | 4.24 | 0.030 | written |
| pfet_01v8 | ss | 150 | 0.538 | 1.135 | 177.2 | 0.034 | 16.13 | 4.15 | 0.018 | written |
| pfet_01v8 | tt | -40 | 0.886 | 0.948 | 170.8 | -0.047 | 0.000861 | 5.30 | 0.052 | left out, listed |
| pfet_01v8 | tt | 27 | 0.739 | 0.911 | 183.3 | 0.015 | 0.2594 | 4.22 | 0.087 | written |
| pfet_01v8 | tt | 110 | 0.573 | 0.971 | 197.9 | 0.010 | 15.83 | 4.00 | 0.026 | written |
| pfet_01v8 | tt | 150 | 0.500 | 1.062 | 204.3 | -0.002 | 64.33 | 3.87 | 0.005 | written |
| pfet_01v8_hvt | ff | -40 | 0.929 | 1.038 | 136.4 | 0.251 | 3.385e-08 | 4.35 | 0.145 | written |
| pfet_01v8_hvt | ff | 27 | 0.796 | 1.935 | 142.5 | 0.187 | 0.0003512 | 4.39 | 0.105 | written |
| pfet_01v8_hvt | ff | 110 | 0.647 | 1.211 | 140.6 | 0.134 | 0.3328 | 3.27 | 0.055 | written |
| pfet_01v8_hvt | ff | 150 | 0.581 | 1.123 | 134.8 | 0.120 | 3.261 | 3.15 | 0.040 | written |
| pfet_01v8_hvt | ss | -40 | 1.050 | 0.896 | 99.8 | 0.219 | 9.363e-12 | 4.49 | 0.072 | written |
| pfet_01v8_hvt | ss | 27 | 0.921 | 1.522 | 109.6 | 0.176 | 3.894e-07 | 3.82 | 0.060 | written |
| pfet_01v8_hvt | ss | 110 | 0.769 | 1.713 | 121.9 | 0.141 | 0.001128 | 3.51 | 0.034 | written |
| pfet_01v8_hvt | ss | 150 | 0.699 | 1.920 | 127.7 | 0.131 | 0.01696 | 3.52 | 0.023 | written |
| pfet_01v8_hvt | tt | -40 | 0.991 | 1.022 | 121.7 | 0.251 | 2.787e-10 | 4.48 | 0.088 | written |
| pfet_01v8_hvt | tt | 27 | 0.859 | 1.354 | 134.1 | 0.172 | 6.943e-06 | 3.75 | 0.079 | written |
| pfet_01v8_hvt | tt | 110 | 0.705 | 1.511 | 147.1 | 0.155 | 0.01298 | 3.57 | 0.041 | written |
| pfet_01v8_hvt | tt | 150 | 0.635 | 1.545 | 152.3 | 0.129 | 0.1684 | 2.81 | 0.033 | written |
| pfet_01v8_lvt | ff | -40 | 0.517 | 1.787 | 205.0 | 0.198 | 1.271 | 5.68 | 0.170 | left out, listed |
| pfet_01v8_lvt | ff | 27 | 0.435 | 1.776 | 195.7 | 0.129 | 63.98 | 4.84 | 0.068 | written |
| pfet_01v8_lvt | ff | 110 | 0.338 | 1.572 | 189.0 | 0.065 | 731.8 | 3.93 | 0.030 | written |
| pfet_01v8_lvt | ff | 150 | 0.293 | 1.553 | 187.1 | 0.055 | 1430 | 3.84 | 0.017 | written |
| pfet_01v8_lvt | ss | -40 | 0.638 | 1.738 | 132.1 | 0.235 | 0.0002355 | 4.80 | 0.107 | written |
| pfet_01v8_lvt | ss | 27 | 0.539 | 1.740 | 130.2 | 0.183 | 0.1708 | 4.67 | 0.088 | written |
| pfet_01v8_lvt | ss | 110 | 0.424 | 1.835 | 129.9 | 0.125 | 18.77 | 4.33 | 0.050 | written |
| pfet_01v8_lvt | ss | 150 | 0.371 | 1.770 | 130.2 | 0.108 | 79.14 | 4.04 | 0.031 | written |
| pfet_01v8_lvt | tt | -40 | 0.572 | 1.614 | 167.3 | 0.232 | 0.01946 | 4.97 | 0.149 | written |
| pfet_01v8_lvt | tt | 27 | 0.481 | 1.951 | 161.7 | 0.163 | 4.256 | 4.93 | 0.097 | written |
| pfet_01v8_lvt | tt | 110 | 0.376 | 1.764 | 158.4 | 0.110 | 148.7 | 4.36 | 0.037 | written |
| pfet_01v8_lvt | tt | 150 | 0.327 | 1.469 | 157.7 | 0.089 | 418.1 | 3.83 | 0.027 | written |

## Fits at the cells' widths

These fits feed the ring and driver models and are not table rows.

| Device | W (um) | Process | Temp (C) | Current error (%) | IOFF error (decade) | Status |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | ff | -40 | 5.54 | 0.070 | left out, listed |
| nfet_01v8 | 0.42 | ff | 27 | 5.56 | 0.065 | left out, listed |
| nfet_01v8 | 0.42 | ff | 110 | 4.28 | 0.083 | written |
| nfet_01v8 | 0.42 | ff | 150 | 4.19 | 0.063 | written |
| nfet_01v8 | 0.42 | ss | -40 | 4.73 | 0.075 | written |
| nfet_01v8 | 0.42 | ss | 27 | 4.06 | 0.058 | written |
| nfet_01v8 | 0.42 | ss | 110 | 3.67 | 0.041 | written |
| nfet_01v8 | 0.42 | ss | 150 | 3.34 | 0.036 | written |
| nfet_01v8 | 0.42 | tt | -40 | 4.66 | 0.085 | written |
| nfet_01v8 | 0.42 | tt | 27 | 4.28 | 0.063 | written |
| nfet_01v8 | 0.42 | tt | 110 | 3.62 | 0.045 | written |
| nfet_01v8 | 0.42 | tt | 150 | 3.56 | 0.039 | written |
| nfet_01v8 | 0.65 | ff | -40 | 5.11 | 0.058 | left out, listed |
| nfet_01v8 | 0.65 | ff | 27 | 4.50 | 0.055 | written |
| nfet_01v8 | 0.65 | ff | 110 | 3.55 | 0.038 | written |
| nfet_01v8 | 0.65 | ff | 150 | 4.40 | 0.058 | written |
| nfet_01v8 | 0.65 | ss | -40 | 3.62 | 0.081 | written |
| nfet_01v8 | 0.65 | ss | 27 | 3.37 | 0.055 | written |
| nfet_01v8 | 0.65 | ss | 110 | 3.54 | 0.040 | written |
| nfet_01v8 | 0.65 | ss | 150 | 3.63 | 0.035 | written |
| nfet_01v8 | 0.65 | tt | -40 | 4.08 | 0.074 | written |
| nfet_01v8 | 0.65 | tt | 27 | 3.73 | 0.053 | written |
| nfet_01v8 | 0.65 | tt | 110 | 3.56 | 0.038 | written |
| nfet_01v8 | 0.65 | tt | 150 | 3.56 | 0.033 | written |
| pfet_01v8_hvt | 0.42 | ff | -40 | 4.08 | 0.096 | written |
| pfet_01v8_hvt | 0.42 | ff | 27 | 3.58 | 0.055 | written |
| pfet_01v8_hvt | 0.42 | ff | 110 | 3.63 | 0.026 | written |
| pfet_01v8_hvt | 0.42 | ff | 150 | 3.62 | 0.018 | written |
| pfet_01v8_hvt | 0.42 | ss | -40 | 4.95 | 0.048 | written |
| pfet_01v8_hvt | 0.42 | ss | 27 | 4.61 | 0.035 | written |
| pfet_01v8_hvt | 0.42 | ss | 110 | 4.15 | 0.014 | written |
| pfet_01v8_hvt | 0.42 | ss | 150 | 4.03 | 0.009 | written |
| pfet_01v8_hvt | 0.42 | tt | -40 | 4.81 | 0.087 | written |
| pfet_01v8_hvt | 0.42 | tt | 27 | 4.29 | 0.040 | written |
| pfet_01v8_hvt | 0.42 | tt | 110 | 3.67 | 0.017 | written |
| pfet_01v8_hvt | 0.42 | tt | 150 | 3.93 | 0.014 | written |

## Temperature law

Between the fit temperatures VTH0 follows (4.7), a straight line in temperature, and ID0 follows the mobility law (4.6), a power of absolute temperature, each fitted to the four W = 1.0 um fits of its device and corner. The two neighbouring fits, each moved to the law's VTH0 and ID0, are blended in log current, linearly in temperature. The fitted parameters trade against each other from one temperature to the next, so a card with each parameter interpolated on its own was tried first and missed the ring by up to 26% at ff, 1.2 V, 0 C. The law serves -40 to 150 C and refuses any temperature outside. Its 150 C end is extrapolated from the kit's models, as are the 150 C rows above. The thesis gives kappa = 1.8 mV/K and M = 1.5 as typical values. A negative M means that ID0 rises with temperature, because the threshold falls faster than the mobility.

| Device | Process | VTH0 at 300 K (V) | kappa (mV/K) | ID0 at 300 K (uA/um) | M |
|---|---|---|---|---|---|
| nfet_01v8 | ff | 0.727 | 0.50 | 547.9 | 0.38 |
| nfet_01v8 | ss | 0.774 | 0.74 | 405.9 | 0.47 |
| nfet_01v8 | tt | 0.749 | 0.63 | 471.7 | 0.43 |
| nfet_01v8_lvt | ff | 0.603 | 0.57 | 627.0 | 0.42 |
| nfet_01v8_lvt | ss | 0.705 | 0.52 | 460.9 | 0.46 |
| nfet_01v8_lvt | tt | 0.656 | 0.54 | 536.3 | 0.44 |
| pfet_01v8 | ff | 0.703 | 1.99 | 197.2 | -0.33 |
| pfet_01v8 | ss | 0.786 | 2.04 | 157.7 | -0.33 |
| pfet_01v8 | tt | 0.745 | 2.03 | 183.9 | -0.30 |
| pfet_01v8_hvt | ff | 0.802 | 1.83 | 138.6 | 0.01 |
| pfet_01v8_hvt | ss | 0.924 | 1.85 | 110.3 | -0.41 |
| pfet_01v8_hvt | tt | 0.863 | 1.87 | 133.9 | -0.38 |
| pfet_01v8_lvt | ff | 0.437 | 1.18 | 196.6 | 0.15 |
| pfet_01v8_lvt | ss | 0.542 | 1.41 | 130.8 | 0.02 |
| pfet_01v8_lvt | tt | 0.484 | 1.29 | 162.6 | 0.10 |

## Held-out temperatures

The cards from the law at 70 and 125 C, which no fit saw, are compared with ngspice at those temperatures on the same held-out bias points and with the same rules. The held-out-temperature worst current error is 19.19% (pfet_01v8_hvt/tt/70 w=0.42). This figure is reported and is not a limit of the table. Near VTH0 a threshold error of 2 mV moves the current by about 5%, so the table gives the VTH0 of the law beside the VTH0 extracted from the held-out temperature's own training points.

| Device | W (um) | Process | Temp (C) | VTH0 of the law (V) | VTH0 extracted (V) | Current error (%) | IOFF error (decade) |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | tt | 70 | 0.7130 | 0.7084 | 15.43 | 0.097 |
| nfet_01v8 | 0.42 | tt | 125 | 0.6710 | 0.6706 | 3.68 | 0.046 |
| nfet_01v8 | 0.65 | tt | 70 | 0.7118 | 0.7068 | 14.40 | 0.091 |
| nfet_01v8 | 0.65 | tt | 125 | 0.6737 | 0.6733 | 3.66 | 0.040 |
| nfet_01v8 | 1 | tt | 70 | 0.7213 | 0.7164 | 15.07 | 0.092 |
| nfet_01v8 | 1 | tt | 125 | 0.6865 | 0.6862 | 3.60 | 0.040 |
| nfet_01v8_lvt | 1 | tt | 70 | 0.6328 | 0.6289 | 6.43 | 0.040 |
| nfet_01v8_lvt | 1 | tt | 125 | 0.6031 | 0.6030 | 3.43 | 0.008 |
| pfet_01v8 | 1 | tt | 70 | 0.6578 | 0.6504 | 5.92 | 0.145 |
| pfet_01v8 | 1 | tt | 125 | 0.5459 | 0.5448 | 4.00 | 0.025 |
| pfet_01v8_hvt | 0.42 | tt | 70 | 0.7583 | 0.7558 | 19.19 | 0.034 |
| pfet_01v8_hvt | 0.42 | tt | 125 | 0.6677 | 0.6674 | 3.57 | 0.009 |
| pfet_01v8_hvt | 1 | tt | 70 | 0.7821 | 0.7776 | 7.34 | 0.017 |
| pfet_01v8_hvt | 1 | tt | 125 | 0.6791 | 0.6786 | 3.50 | 0.031 |
| pfet_01v8_lvt | 1 | tt | 70 | 0.4284 | 0.4260 | 6.46 | 0.015 |
| pfet_01v8_lvt | 1 | tt | 125 | 0.3577 | 0.3575 | 5.16 | 0.036 |
