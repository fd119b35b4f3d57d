# Domino delay claim

This report was made by `lean-trace domino --jobs 4` on 2026-12-23 05:28 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). It recomputes on sky130 the comparison of Section 3.9 of the reference thesis (Low-energy deep-submicron CMOS design), whose delay model of conventional wide fan-in domino gates (Section 3.7.3, with the keeper of Section 3.7.1 and the dynamic node capacitance of Section 3.7.2) met its simulations within 6%. The figure is reported and is never a pass mark.

| | Thesis | lean-trace |
|---|---|---|
| Process | 0.13 um | sky130A (L = 0.15 um) |
| Simulator | HSPICE | ngspice 45 |
| Keeper sized at | fast split, 110 C | ff at 110 C and at 150 C |
| Delay judged at | slow split, 110 C | ss at 110 C and at 150 C |
| Input noise for the keeper | 10% of VDD on every input | the same |

The gate sizes are in doc/domino.md. One pulldown switches, with a 100 ps input ramp. The model's delay runs from the input's 50% crossing to the dynamic node at VDD/2, as (3.17) gives it, and ngspice's from the input's 50% crossing to the output's 50% crossing; the error is taken between these two, as Section 3.7.3 defines the delay. ngspice's time to the dynamic node at VDD/2 is given beside, so that the part of the error that lies in the output inverter shows. The keeper width of (3.10) is built at the kit's narrowest pfet_01v8_hvt, 0.42 um, where it comes out narrower. Capacitances are in fF, times in ps.

| Fan-in | Pulldown | Condition | Keeper sized at | Keeper (3.10) (um) | Keeper built (um) | C_D (3.13) | C_D measured | Model (ps) | ngspice (ps) | Error (%) | ngspice, node at VDD/2 (ps) |
|---:|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| 4 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0005 | 0.420 | 6.60 | 6.71 | 37.3 | 99.9 | 62.6 | 34.3 |
| 8 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0010 | 0.420 | 7.98 | 8.09 | 41.4 | 105.9 | 60.9 | 38.5 |
| 16 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0020 | 0.420 | 10.74 | 10.85 | 48.7 | 117.4 | 58.5 | 45.7 |
| 32 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0039 | 0.420 | 16.26 | 16.37 | 61.9 | 139.6 | 55.7 | 58.1 |
| 4 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0001 | 0.420 | 6.86 | 6.97 | 44.1 | 108.4 | 59.4 | 41.8 |
| 8 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0001 | 0.420 | 8.49 | 8.61 | 48.9 | 116.2 | 57.9 | 46.7 |
| 16 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0002 | 0.420 | 11.77 | 11.88 | 58.0 | 131.4 | 55.9 | 55.1 |
| 32 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0005 | 0.420 | 18.32 | 18.43 | 76.3 | 160.8 | 52.6 | 71.8 |
| 4 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0013 | 0.420 | 6.68 | 6.80 | 38.6 | 99.1 | 61.0 | 35.5 |
| 8 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0027 | 0.420 | 8.07 | 8.18 | 42.9 | 105.3 | 59.3 | 39.7 |
| 16 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0054 | 0.420 | 10.83 | 10.95 | 50.3 | 117.2 | 57.1 | 47.2 |
| 32 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0108 | 0.420 | 16.36 | 16.48 | 64.5 | 139.9 | 53.9 | 60.3 |
| 4 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0002 | 0.420 | 6.94 | 7.05 | 45.4 | 107.7 | 57.8 | 42.9 |
| 8 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0004 | 0.420 | 8.58 | 8.69 | 50.4 | 115.7 | 56.4 | 47.9 |
| 16 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0007 | 0.420 | 11.85 | 11.97 | 60.1 | 131.3 | 54.3 | 56.7 |
| 32 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0014 | 0.420 | 18.40 | 18.52 | 79.6 | 161.3 | 50.6 | 74.5 |


The worst error is 62.6% (OR4, nfet_01v8_lvt, ss, 110 C), beside the thesis's 6%.

Against ngspice's time to the dynamic node at VDD/2, where (3.17) itself ends, the worst error is 8.9% (OR4, nfet_01v8_lvt, ss, 150 C). The rest of the error above is the output inverter's delay, which (3.17) leaves out.
