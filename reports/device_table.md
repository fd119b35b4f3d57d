# Device table

This table was made by `lean-trace devices` on 2026-12-22 16:54 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). Each row is one device at W = 1.0 um, one process corner and one temperature, fitted to its own ngspice sweeps. The figures are measured on the held-out quarter of the bias points (seed 1481) and on the IOFF point, which the fit never sees.

The current error is the worst relative error over held-out points with |VGS| above VTH0 (limit 5%). The IOFF error is |log10(IOFF model / IOFF ngspice)| at VGS = 0 and |VDS| = 1.8 V (limit 0.15 decade). A part that misses either limit is left out of its CSV and must be listed in signoff/pending as left-out:devices/DEVICE/PROCESS/TEMP with its error.

IOFF is the channel's subthreshold leakage at the source terminal. Junction leakage and GIDL are not part of it.

The kit's models cover -40 to 125 C. Rows at 150 C lie outside that range and are extrapolated.

| Device | Process | Temp (C) | VTH0 (V) | alpha | ID0 (uA/um) | lambda (1/V) | IOFF (nA/um) | Current error (%) | IOFF error (decade) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | ff | -40 | 0.764 | 1.344 | 600.5 | 0.153 | 8.681e-06 | 4.29 | 0.075 | written |
| nfet_01v8 | ff | 27 | 0.721 | 1.280 | 552.5 | 0.118 | 0.001751 | 3.89 | 0.056 | written |
| nfet_01v8 | ff | 110 | 0.684 | 1.240 | 499.9 | 0.074 | 0.09399 | 4.07 | 0.043 | written |
| nfet_01v8 | ff | 150 | 0.669 | 1.235 | 477.5 | 0.065 | 0.3645 | 3.95 | 0.040 | written |
| nfet_01v8 | ss | -40 | 0.825 | 1.728 | 454.9 | 0.106 | 2.309e-08 | 3.68 | 0.069 | written |
| nfet_01v8 | ss | 27 | 0.771 | 1.683 | 409.0 | 0.094 | 2.068e-05 | 3.49 | 0.049 | written |
| nfet_01v8 | ss | 110 | 0.711 | 1.431 | 362.4 | 0.052 | 0.003448 | 3.11 | 0.035 | written |
| nfet_01v8 | ss | 150 | 0.685 | 1.193 | 343.5 | 0.047 | 0.0198 | 3.14 | 0.030 | written |
| nfet_01v8 | tt | -40 | 0.794 | 1.681 | 523.3 | 0.127 | 5.087e-07 | 3.98 | 0.074 | written |
| nfet_01v8 | tt | 27 | 0.744 | 1.494 | 475.5 | 0.102 | 0.0002093 | 3.65 | 0.052 | written |
| nfet_01v8 | tt | 110 | 0.694 | 1.322 | 425.4 | 0.062 | 0.01927 | 3.56 | 0.038 | written |
| nfet_01v8 | tt | 150 | 0.674 | 1.273 | 404.5 | 0.054 | 0.09011 | 3.56 | 0.034 | written |
| pfet_01v8_hvt | ff | -40 | 0.929 | 1.105 | 136.4 | 0.249 | 3.391e-08 | 4.32 | 0.145 | written |
| pfet_01v8_hvt | ff | 27 | 0.796 | 2.058 | 142.5 | 0.189 | 0.0003511 | 4.41 | 0.105 | written |
| pfet_01v8_hvt | ff | 110 | 0.647 | 1.234 | 140.6 | 0.136 | 0.3327 | 3.29 | 0.054 | written |
| pfet_01v8_hvt | ff | 150 | 0.581 | 1.148 | 134.8 | 0.123 | 3.26 | 3.17 | 0.040 | written |
| pfet_01v8_hvt | ss | -40 | 1.050 | 0.800 | 99.8 | 0.221 | 9.352e-12 | 4.53 | 0.071 | written |
| pfet_01v8_hvt | ss | 27 | 0.921 | 1.443 | 109.6 | 0.177 | 3.897e-07 | 3.98 | 0.060 | written |
| pfet_01v8_hvt | ss | 110 | 0.769 | 1.809 | 121.9 | 0.141 | 0.001129 | 3.74 | 0.034 | written |
| pfet_01v8_hvt | ss | 150 | 0.699 | 2.086 | 127.7 | 0.131 | 0.01697 | 3.81 | 0.023 | written |
| pfet_01v8_hvt | tt | -40 | 0.991 | 0.949 | 121.7 | 0.249 | 2.787e-10 | 4.45 | 0.088 | written |
| pfet_01v8_hvt | tt | 27 | 0.859 | 1.320 | 134.1 | 0.171 | 6.946e-06 | 3.72 | 0.079 | written |
| pfet_01v8_hvt | tt | 110 | 0.705 | 1.627 | 147.1 | 0.155 | 0.01298 | 3.59 | 0.041 | written |
| pfet_01v8_hvt | tt | 150 | 0.635 | 1.649 | 152.3 | 0.128 | 0.1685 | 3.22 | 0.033 | written |

## Fits at the cells' widths

These fits feed the ring and driver models and are not table rows.

| Device | W (um) | Process | Temp (C) | Current error (%) | IOFF error (decade) | Status |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | ff | -40 | 5.54 | 0.071 | left out, listed |
| nfet_01v8 | 0.42 | ff | 27 | 5.57 | 0.064 | left out, listed |
| nfet_01v8 | 0.42 | ff | 110 | 4.45 | 0.087 | written |
| nfet_01v8 | 0.42 | ff | 150 | 4.28 | 0.065 | written |
| nfet_01v8 | 0.42 | ss | -40 | 4.72 | 0.075 | written |
| nfet_01v8 | 0.42 | ss | 27 | 4.13 | 0.059 | written |
| nfet_01v8 | 0.42 | ss | 110 | 3.61 | 0.041 | written |
| nfet_01v8 | 0.42 | ss | 150 | 3.62 | 0.035 | written |
| nfet_01v8 | 0.42 | tt | -40 | 4.36 | 0.086 | written |
| nfet_01v8 | 0.42 | tt | 27 | 4.22 | 0.062 | written |
| nfet_01v8 | 0.42 | tt | 110 | 3.91 | 0.045 | written |
| nfet_01v8 | 0.42 | tt | 150 | 3.81 | 0.039 | written |
| nfet_01v8 | 0.65 | ff | -40 | 5.11 | 0.058 | left out, listed |
| nfet_01v8 | 0.65 | ff | 27 | 4.51 | 0.056 | written |
| nfet_01v8 | 0.65 | ff | 110 | 3.60 | 0.039 | written |
| nfet_01v8 | 0.65 | ff | 150 | 4.47 | 0.062 | written |
| nfet_01v8 | 0.65 | ss | -40 | 3.56 | 0.081 | written |
| nfet_01v8 | 0.65 | ss | 27 | 3.24 | 0.055 | written |
| nfet_01v8 | 0.65 | ss | 110 | 3.75 | 0.041 | written |
| nfet_01v8 | 0.65 | ss | 150 | 3.79 | 0.036 | written |
| nfet_01v8 | 0.65 | tt | -40 | 3.96 | 0.075 | written |
| nfet_01v8 | 0.65 | tt | 27 | 3.77 | 0.053 | written |
| nfet_01v8 | 0.65 | tt | 110 | 3.58 | 0.039 | written |
| nfet_01v8 | 0.65 | tt | 150 | 3.58 | 0.034 | written |
| pfet_01v8_hvt | 0.42 | ff | -40 | 4.12 | 0.096 | written |
| pfet_01v8_hvt | 0.42 | ff | 27 | 3.68 | 0.056 | written |
| pfet_01v8_hvt | 0.42 | ff | 110 | 3.62 | 0.025 | written |
| pfet_01v8_hvt | 0.42 | ff | 150 | 3.62 | 0.018 | written |
| pfet_01v8_hvt | 0.42 | ss | -40 | 5.53 | 0.048 | left out, listed |
| pfet_01v8_hvt | 0.42 | ss | 27 | 4.96 | 0.036 | written |
| pfet_01v8_hvt | 0.42 | ss | 110 | 4.33 | 0.015 | written |
| pfet_01v8_hvt | 0.42 | ss | 150 | 4.47 | 0.009 | written |
| pfet_01v8_hvt | 0.42 | tt | -40 | 5.06 | 0.087 | left out, listed |
| pfet_01v8_hvt | 0.42 | tt | 27 | 4.57 | 0.040 | written |
| pfet_01v8_hvt | 0.42 | tt | 110 | 4.04 | 0.017 | written |
| pfet_01v8_hvt | 0.42 | tt | 150 | 3.90 | 0.014 | written |
